Jial error amplifier offset, one mismatch sample
.param vref=1.2 iload=50u ccol=0 vtop={vdd}

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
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
op
let vos = 1000 * (v(fb) - v(vref))
echo "vos_mv = $&vos"
let verr = 1000 * v(vout) - 2496
echo "vout_err_mv = $&verr"
.endc
.end
