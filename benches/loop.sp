Jial loop gain with a Tian probe
.param vref=1.2 iload=50u ccol=0 vtop={vdd}

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k
vpd pd 0 0

* REGULATOR, OPENED AT THE TOP OF THE DIVIDER
* The blocks and wire loads are those of jial_ldo, with the probe between VOUT and the divider,
* through which every global feedback path runs.
xcore vin 0 fb vref gate pd nb jial_core
xpass vin vout gate pd nb 0 jial_pass
xdivider vfbtop fb 0 jial_divider
xcout vout 0 jial_cout
cw_gate gate 0 300f
cw_fb fb 0 40f
cw_vref vref 0 40f
cw_pd pd 0 200f
cw_nb nb 0 60f
iload vout 0 {iload}
ccol vout 0 {ccol}

* TIAN PROBE
vprobe vout vfbtop dc 0 ac 1
iprobe 0 vout dc 0 ac 0

* Operating point from a 1 ms transient from rest in 100 ns steps, VIN held at its supply by
* .ic, without Newton or stepping (design notes, operating points at VIN 3.0 V).
.ic v(vin)={vtop}
.control
optran 0 0 0 100n 1m 0
save v(vout) i(vprobe)
ac dec 40 1 1g
set tianrun1 = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g
wrdata tian.txt {$tianrun1}.v(vout) {$tianrun1}.i(vprobe) v(vout) i(vprobe)
.endc
.end
