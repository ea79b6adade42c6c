Jial compound error amplifier transconductance
.param vref=1.2 iload=5m ccol=0 vtop={vdd}

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k

* ERROR AMPLIFIER IN THE REGULATOR
* The loop is closed at DC through lbreak and opened for AC at the amplifier's FB input.
* cshort holds GATE at AC ground, so its current is the amplifier's output current.
xcore vin 0 fbin vref gate jial_core
xpass vin vout gate jial_pass
xdivider vout fb 0 jial_divider
xcout vout 0 jial_cout
iload vout 0 {iload}
ccol vout 0 {ccol}

.include benches/nodeset.inc
.nodeset v(fbin)=1.2
cw_gate gate 0 150f

lbreak fb fbin 1g
cinject fbin acin 1
vinject acin 0 dc 0 ac 1
cshort gate gate_ac 1
vsense gate_ac 0 0

.control
save i(vsense)
ac dec 20 10 10meg
let gm = i(vsense)
wrdata gm.txt gm
.endc
.end
