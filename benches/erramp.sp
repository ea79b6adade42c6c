Jial compound error amplifier transconductance
.param vref=1.2 iload=5m ccol=0 vtop={vdd}

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k
vpd pd 0 0

* ERROR AMPLIFIER IN THE CLOSED REGULATOR
* The loop stays closed, so the operating point is the regulator's own. vinj, in series between
* the divider and the amplifier's FB input, and iinj, a current into GATE, drive it in turn.
* vsense carries the amplifier's output current. With VIN and VREF quiet the amplifier is a
* two-port, i = Gm v(fbin) - Yo v(gate), and the two runs give Gm with GATE at AC ground,
* the short-circuit transconductance.
xcore vin 0 fbin vref gout pd nb jial_core
vsense gout gate 0
xpass vin vout gate pd nb 0 jial_pass
xdivider vout fb 0 jial_divider
xcout vout 0 jial_cout
iload vout 0 {iload}
ccol vout 0 {ccol}
vinj fbin fb dc 0 ac 1
iinj 0 gate dc 0 ac 0

cw_gate gate 0 300f

* Operating point from a 1 ms transient from rest in 100 ns steps, VIN held at its supply by
* .ic, without Newton or stepping (design notes, operating points at VIN 3.0 V).
.ic v(vin)={vtop}
.control
optran 0 0 0 100n 1m 0
save i(vsense) v(fbin) v(gate)
ac dec 20 10 10meg
let ia = i(vsense)
let va = v(fbin)
let ga = v(gate)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 10meg
let ib = i(vsense)
let vb = v(fbin)
let gb = v(gate)
let gm = (ac1.ia * gb - ib * ac1.ga) / (ac1.va * gb - vb * ac1.ga)
wrdata gm.txt gm
.endc
.end
