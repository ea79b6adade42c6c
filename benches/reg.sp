Jial regulation at one load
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

* OPERATING-POINT REPLICAS
.include benches/sense.inc
xsmn1 xcore.xbias.nref sense_mn1
xstail nb xcore.xerramp.xota.tail sense_tail
xsm4 vin xcore.xerramp.mir gate sense_m4
xsoptail vin xcore.pb xcore.xerramp.xopamp.tp sense_optail
xsrd xcore.xerramp.xopamp.sa xcore.xerramp.xopamp.sb sense_rd
xsinj nb xcore.xerramp.xopamp.sa sense_injtail

* Operating point from a 1 ms transient from rest in 100 ns steps, VIN held at its supply by
* .ic, without Newton or stepping (design notes, operating points at VIN 3.0 V).
.ic v(vin)={vtop}
.control
optran 0 0 0 100n 1m 0
op
echo "vout_v = $&v(vout)"
let tail = v(xcore.xerramp.xota.tail) - @n.xstail.xm.nsg13_hv_nmos[vdss]
echo "ota_tail_headroom_v = $&tail"
let mirror = v(vin) - v(gate) - @n.xsm4.xm.nsg13_hv_pmos[vdss]
echo "mirror_headroom_v = $&mirror"
let optail = v(vin) - v(xcore.xerramp.xopamp.tp) - @n.xsoptail.xm.nsg13_hv_pmos[vdss]
echo "opamp_tail_headroom_v = $&optail"
let headroom = v(vin) - v(vout) - @n.xpass.xmp.nsg13_hv_pmos[vdss]
echo "pass_headroom_v = $&headroom"
let ibias = 1e6 * @n.xsmn1.xm.nsg13_hv_nmos[ids]
echo "ibias_ua = $&ibias"
* The injector's output is twice the current in RD, and its bound twice one tail's current.
let share = abs(i(v.xsrd.vrd)) / @n.xsinj.xm.nsg13_hv_nmos[ids]
echo "injector_share = $&share"
.endc
.end
