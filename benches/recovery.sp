Jial recovery from dropout at 5 mA
.param vref=1.2 iload=5m ccol=0 vlow=2.6
.include spice/jial_ldo.spice

* SUPPLY AND REFERENCE
* VIN sits at vlow, then steps to 3.0 V at 20 us with a 1 us edge. At 2.3 V the pass device is
* in dropout and the OpAmp saturated; 2.6 V is still in regulation.
vsup vsrc 0 pwl(0 {vlow} 20u {vlow} 21u 3.0)
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k
vpd pd 0 0

* REGULATOR AND LOAD
xdut vin 0 vref vout pd jial_ldo
iload vout 0 {iload}
ccol vout 0 {ccol}

* Operating point from a 1 ms transient from rest in 100 ns steps, VIN held at its supply by
* .ic, without Newton or stepping (design notes, operating points at VIN 3.0 V).
.ic v(vin)={vlow}
.control
optran 0 0 0 100n 1m 0
save v(vout)
tran 50n 100u
wrdata recovery.txt v(vout)
.endc
.end
