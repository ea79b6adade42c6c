Jial supply rejection
.param vref=1.2 iload=5m ccol=0 vtop={vdd}

* SUPPLY AND REFERENCE
vsup vsrc 0 dc {vdd} ac 1
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k

* REGULATOR AND LOAD
.include benches/regulator.inc
iload vout 0 {iload}
ccol vout 0 {ccol}

* Operating point from a 1 ms transient (optran) that starts from rest with VIN at its supply,
* long enough for the loop to settle to within 0.1 uV of the DC solution. Newton, gmin and source
* stepping are off: on the extracted core at VIN 3.0 V they fail and leave NaN behind, and the
* default 10 us transient stops unsettled. With VIN at zero too, the supply's step through rsup
* can fail the transient's first step.
.ic v(vin)={vtop}
.control
optran 0 0 0 500n 1m 0
save v(vout)
ac dec 20 10 10meg
wrdata psrr.txt v(vout)
.endc
.end
