* Jial regulator
.subckt jial_ldo VIN VSS VREF VOUT PD

xcore VIN VSS FB VREF GATE PD jial_core
xpass VIN VOUT GATE PD VSS jial_pass
xdivider VOUT FB VSS jial_divider
xcout VOUT VSS jial_cout

* WIRE LOADS
* GATE runs along the 960 um pass device, FB from the divider to the core, PD to the core and
* along the pass device to its discharge switch
cw_gate GATE VSS 150f
cw_fb FB VSS 40f
cw_vref VREF VSS 40f
cw_pd PD VSS 150f
.ends
