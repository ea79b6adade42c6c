rhigh thermal noise against 4kTR
.lib KIT_MODELS/cornerRES.lib res_typ
.temp 27

* One divider unit fed by a noiseless current source with no DC current, so no flicker noise
irhigh 0 rhigh dc 0 ac 1
xrhigh rhigh 0 0 rhigh w=14u l=24u m=1 b=0

.control
noise v(rhigh) irhigh dec 5 10k 1meg
setplot noise1
wrdata rhigh.txt onoise_spectrum inoise_spectrum
.endc
.end
