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

* REGULATOR AND LOAD
xdut vin 0 vref vout jial_ldo
iload vout 0 {iload}
ccol vout 0 {ccol}

* Operating point from a 1 ms transient (optran) that starts from rest with VIN at its supply,
* long enough for the loop to settle to within 0.1 uV of the DC solution. Newton, gmin and source
* stepping are off: on the extracted core at VIN 3.0 V they fail and leave NaN behind, and the
* default 10 us transient stops unsettled. With VIN at zero too, the supply's step through rsup
* can fail the transient's first step.
.ic v(vin)={vlow}
.control
optran 0 0 0 500n 1m 0
save v(vout)
tran 50n 100u
wrdata recovery.txt v(vout)
.endc
.end
