Jial start-up, from a supply ramp and from the zero-current state
.param vref=1.2 iload=50u ccol=0

* The blocks and wire loads of jial_ldo are placed at the top level for both starts, so that the
* core's inner nets can be reached by their schematic names on the extracted core as well; the
* zero-state copy writes them out with its own node names.

* RAMP START
* VIN rises from 0 in 10 us while VREF is already present, which gives the larger overshoot.
* The load is a resistor drawing iload at 2.496 V.
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k
vpd pd 0 0
.include benches/regulator.inc
rload vout 0 {2.496 / iload}
ccol vout 0 {ccol}

* ZERO-CURRENT START
* VIN is steady from t = 0 and the reference's gate lines are held off for the operating point,
* so only the start-up circuit can bring the reference on.
vsupz vsrcz 0 {vdd}
rsupz vsrcz vinz 1
vrefz vrsrcz 0 {vref}
rrefz vrsrcz vrefz 1k
xcorez vinz 0 fbz vrefz gatez pd nbz jial_core
xpassz vinz voutz gatez pd nbz 0 jial_pass
xdividerz voutz fbz 0 jial_divider
xcoutz voutz 0 jial_cout
cw_gatez gatez 0 300f
cw_fbz fbz 0 40f
cw_nbz nbz 0 60f
cw_vrefz vrefz 0 40f
rloadz voutz 0 {2.496 / iload}
ccolz voutz 0 {ccol}
.ic v(xcorez.xbias.nref)=0 v(xcorez.xbias.pmir)={vdd}
.ic v(nbz)=0 v(xcorez.pb)={vdd}
.ic v(gatez)={vdd} v(voutz)=0

* With the reference held off, the zero-state copy's amplifier nodes float at the operating point,
* which then fails to converge. 1 TOhm to ground on every node gives them a value and draws pA.
.option rshunt=1e12

* REFERENCE CURRENT REPLICAS
.include benches/sense.inc
xsmn1 xcore.xbias.nref sense_mn1
xsmn1z xcorez.xbias.nref sense_mn1

.control
save v(vout) @n.xsmn1.xm.nsg13_hv_nmos[ids] @n.xsmn1z.xm.nsg13_hv_nmos[ids]
tran 50n 100u
wrdata startup.txt v(vout) @n.xsmn1.xm.nsg13_hv_nmos[ids]
wrdata zero.txt @n.xsmn1z.xm.nsg13_hv_nmos[ids]
.endc
.end
