Jial output noise
.param vref=1.2 iload=50u ccol=0 vtop={vdd}

* SUPPLY AND REFERENCE
* The reference comes from outside the IP, so its own noise is not included: the 1 kOhm source
* resistance is made noiseless, and a user adds 2.08 times the reference's noise below the crossover.
vsup vsrc 0 dc {vdd} ac 1
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k noisy=0
vpd pd 0 0

* REGULATOR AND LOAD
.include benches/regulator.inc
iload vout 0 {iload}
ccol vout 0 {ccol}

* RHIGH THERMAL NOISE CHECK
* One divider unit alone, fed by a noiseless current source, so that its output noise times its
* input-referred noise is 4kT if the kit's rhigh makes thermal noise in .noise.
irhigh 0 rhigh dc 0 ac 1
xrhigh rhigh 0 0 rhigh w=14u l=24u m=1 b=0

* Operating point from a 1 ms transient from rest in 100 ns steps, VIN held at its supply by
* .ic, without Newton or stepping (design notes, operating points at VIN 3.0 V). KLU must stay
* off, as it breaks .noise.
.ic v(vin)={vtop}
.control
optran 0 0 0 100n 1m 0

* No .save here, because it keeps .noise from storing its spectra.
* Each noise run leaves its spectra in one plot and the totals in the next, so the spectra of the
* two runs are in noise1 and noise3.
noise v(vout) vsup dec 20 1 10meg
noise v(rhigh) irhigh dec 5 10k 1meg
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise3
wrdata rhigh.txt onoise_spectrum inoise_spectrum
.endc
.end
