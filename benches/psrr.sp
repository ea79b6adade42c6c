Jial supply rejection
.param vref=1.2 iload=5m ccol=0 vtop={vdd}

* SUPPLY AND REFERENCE
vsup vsrc 0 dc {vdd} ac 1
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
.ic v(vin)={vtop}
.control
optran 0 0 0 100n 1m 0
save v(vout)
ac dec 20 10 10meg
wrdata psrr.txt v(vout)
.endc
.end
