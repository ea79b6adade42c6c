Jial supply current in power-down
.param vref=1.2 ccol=0

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k

* POWER-DOWN
* PD rises in 1 us at 2 us on a regulating output and stays high, driven through 1 kOhm.
vpdsrc pdsrc 0 pwl(0 0 2u 0 3u {vdd})
rpd pdsrc pd 1k

* REGULATOR, NO LOAD
.include benches/regulator.inc
ccol vout 0 {ccol}

* Operating point from a 1 ms transient from rest in 100 ns steps, VIN held at its supply by
* .ic, without Newton or stepping (design notes, operating points at VIN 3.0 V).
.ic v(vin)={vdd}
.control
optran 0 0 0 100n 1m 0
save i(vsup) v(vout)
tran 100n 200u
wrdata pd.txt i(vsup) v(vout)
.endc
.end
