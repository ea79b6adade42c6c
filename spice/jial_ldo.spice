* Jial regulator
.subckt jial_ldo VIN VSS VREF VOUT PD

xcore VIN VSS FB VREF GATE PD NB jial_core
xpass VIN VOUT GATE PD NB VSS jial_pass
xdivider VOUT FB VSS jial_divider
xcout VOUT VSS jial_cout

* WIRE LOADS
* GATE: straps along both gate ends of the 1920 um pass device's rows, its spine, and the runs to
* the core and to MC and MSRC, about 1.5 mm at 0.2 fF/um with its neighbours. PD: from the core
* across the pass cell to MND and MVPD, about 1 mm. NB: from the core's edge to the feedforward.
* FB: from the divider to the core.
cw_gate GATE VSS 300f
cw_fb FB VSS 40f
cw_vref VREF VSS 40f
cw_pd PD VSS 200f
cw_nb NB VSS 60f
.ends
