Jial line regulation
.param vref=1.2 iload=50u ccol=0 vtop=3.3

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k

* REGULATOR AND LOAD
.include benches/regulator.inc
.include benches/nodeset.inc
iload vout 0 {iload}
ccol vout 0 {ccol}

* First point of the sweep: Newton from the nodesets of benches/nodeset.inc, then gmin and source
* stepping, then a 1 ms transient (optran). The other benches start from that transient alone,
* with VIN held at its supply by .ic, but in a dc analysis ngspice's transient ignores .ic and
* the supply's step through rsup fails its first step.
.control
optran 1 1 1 500n 1m 0
save v(vout)
dc vsup 3.3 3.0 -0.01
wrdata line.txt v(vout)
.endc
.end
