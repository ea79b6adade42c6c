Jial supply step, 3.0 V to 3.3 V and back
.param vref=1.2 iload=50u ccol=0

* SUPPLY AND REFERENCE
* VIN steps from 3.0 V to 3.3 V at 10 us and back at 50 us, each in 1 us, at every corner.
vsup vsrc 0 pwl(0 3.0 10u 3.0 11u 3.3 50u 3.3 51u 3.0)
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k
vpd pd 0 0

* REGULATOR AND LOAD
.include benches/regulator.inc
iload vout 0 {iload}
ccol vout 0 {ccol}

* Operating point from a 1 ms transient from rest in 100 ns steps, VIN held at its supply by
* .ic, without Newton or stepping (design notes, operating points at VIN 3.0 V).
.ic v(vin)=3.0
.control
optran 0 0 0 100n 1m 0
save v(vout) v(vin)
tran 20n 90u
wrdata vinstep.txt v(vout) v(vin)
.endc
.end
