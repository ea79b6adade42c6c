Jial load regulation
.param vref=1.2 iload=50u ccol=0 vtop={vdd}

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k
vpd pd 0 0

* REGULATOR AND LOAD
.include benches/regulator.inc
.include benches/nodeset.inc
iload vout 0 {iload}
ccol vout 0 {ccol}

* First point of the sweep from Newton and the nodesets, then stepping, then a 1 ms transient;
* a dc analysis's transient ignores .ic (design notes, operating points at VIN 3.0 V).
.control
optran 1 1 1 500n 1m 0
save v(vout)
dc iload 50u 5m 50u
wrdata load.txt v(vout)
.endc
.end
