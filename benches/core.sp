Jial core alone, bias reference current
.param vref=1.2

* SUPPLY AND INPUTS
* VIN ramps in 10 us, because an operating point of a self-biased reference can land in either
* state. FB sits at the reference through its own 1 kOhm, and GATE is loaded by about the pass
* device's gate capacitance and a resistor to VIN, so the amplifier rests at one of its rails.
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k
rfb vrsrc fb 1k
xcore vin 0 fb vref gate pd nb jial_core
vpd pd 0 0
rgate gate vin 1meg
cgate gate 0 2p

* REFERENCE CURRENT REPLICA
.include benches/sense.inc
xsmn1 xcore.xbias.nref sense_mn1

.control
save @n.xsmn1.xm.nsg13_hv_nmos[ids]
tran 100n 60u
let ids = @n.xsmn1.xm.nsg13_hv_nmos[ids]
let ibias = 1e6 * ids[length(ids) - 1]
echo "ibias_ua = $&ibias"
.endc
.end
