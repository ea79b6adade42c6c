Jial quiescent current with no load
.param vref=1.2 iload=0 ccol=0
.include spice/jial_ldo.spice

* SUPPLY AND REFERENCE
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vin 1
vrefsrc vrsrc 0 pwl(0 0 10u {vref})
rref vrsrc vref 1k
vpd pd 0 0

* REGULATOR, NO LOAD
xdut vin 0 vref vout pd jial_ldo
ccol vout 0 {ccol}

.control
save i(vsup) v(vout)
tran 50n 200u
wrdata iq.txt i(vsup)
let vend = v(vout)[length(v(vout)) - 1]
echo "vout_end_v = $&vend"
.endc
.end
