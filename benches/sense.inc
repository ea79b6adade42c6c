* Replicas that read a device's operating point from its terminal voltages. The drawn core's
* devices are renumbered by extraction, so its nets are probed and these copies, sized as
* the devices they stand for, give the current or saturation voltage.

* MN1 of the bias reference, diode connected
.subckt sense_mn1 nref
egate g 0 nref 0 1
xm g g 0 0 sg13_hv_nmos w=200u l=2u ng=10
.ends

* OTA tail M5
.subckt sense_tail nb tail
egate g 0 nb 0 1
edrain d 0 tail 0 1
xm d g 0 0 sg13_hv_nmos w=40u l=4u ng=5
.ends

* OTA mirror output M4
.subckt sense_m4 vin mir gate
esource s 0 vin 0 1
egate g 0 mir 0 1
edrain d 0 gate 0 1
xm d g s s sg13_hv_pmos w=32u l=2u ng=4
.ends

* OpAmp tail M5
.subckt sense_optail vin pb tp
esource s 0 vin 0 1
egate g 0 pb 0 1
edrain d 0 tp 0 1
xm d g s s sg13_hv_pmos w=8u l=4u ng=2
.ends

* OpAmp injector's degeneration RD, its current from SA to SB in vrd
.subckt sense_rd sa sb
ea a 0 sa 0 1
eb b 0 sb 0 1
vrd a r 0
xr r b 0 rhigh w=0.5u l=150u m=1 b=0
.ends

* OpAmp injector tail M10
.subckt sense_injtail nb sa
egate g 0 nb 0 1
edrain d 0 sa 0 1
xm d g 0 0 sg13_hv_nmos w=8u l=8u ng=2
.ends
