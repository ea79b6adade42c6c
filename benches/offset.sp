Jial error amplifier offset, one mismatch sample
.param vref=1.2 iload=50u ccol=0
.include spice/jial_ldo.spice

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k

* REGULATOR AND LOAD
xdut vin 0 vref vout jial_ldo
iload vout 0 {iload}
ccol vout 0 {ccol}

* REFERENCE CURRENT REPLICA
.include benches/sense.inc
xsmn1 xdut.xcore.xbias.nref sense_mn1

.control
op
let vos = 1000 * (v(xdut.fb) - v(vref))
echo "vos_mv = $&vos"
let verr = 1000 * v(vout) - 2496
echo "vout_err_mv = $&verr"
let ibias = 1e6 * @n.xsmn1.xm.nsg13_hv_nmos[ids]
echo "ibias_ua = $&ibias"
.endc
.end
