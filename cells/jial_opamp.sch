v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Generated from jial_opamp.cell by cells/draw.py} 0 -160 0 0 0.3 0.3 {}
T {Miller OpAmp with bounded injector into MIR} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=FB}
C {ipin.sym} -200 120 0 0 {name=p3 lab=VREF}
C {iopin.sym} -200 160 0 0 {name=p4 lab=MIR}
C {iopin.sym} -200 200 0 0 {name=p5 lab=GATE}
C {ipin.sym} -200 240 0 0 {name=p6 lab=NB}
C {ipin.sym} -200 280 0 0 {name=p7 lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=M1
w=20u
l=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l1 lab=Y}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VREF}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=TP}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=TP}
T {200 um2 for 0.32 mV sigma, gm/ID near 13} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=M2
w=20u
l=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 480 30 0 0 {name=l5 lab=X}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=FB}
C {lab_pin.sym} 480 -30 0 0 {name=l7 lab=TP}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=TP}
T {matched to M1, FB on the output side for the loop sign} 520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 0 0 0 {name=M3
w=4u
l=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 800 0 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 840 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 840 0 0 0 {name=l12 lab=VSS}
T {low gm/ID so the load adds little offset} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 0 0 0 {name=M4
w=4u
l=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=X}
C {lab_pin.sym} 1160 0 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 1200 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1200 0 0 0 {name=l16 lab=VSS}
T {matched to M3} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=M5
w=8u
l=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 230 0 0 {name=l17 lab=TP}
C {lab_pin.sym} 80 200 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 120 170 0 0 {name=l19 lab=VIN}
C {lab_pin.sym} 120 200 0 0 {name=l20 lab=VIN}
T {4 uA, two PB units} 160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 200 0 0 {name=M6
w=4u
l=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 440 200 0 0 {name=l22 lab=X}
C {lab_pin.sym} 480 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l24 lab=VSS}
T {copy of M3 at the same current, no systematic offset} 520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 200 0 0 {name=M7
w=4u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 840 230 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 800 200 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 840 170 0 0 {name=l27 lab=VIN}
C {lab_pin.sym} 840 200 0 0 {name=l28 lab=VIN}
T {2 uA load, one PB unit} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 200 0 0 {name=CM
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l29 lab=X}
C {lab_pin.sym} 1180 230 0 0 {name=l30 lab=OUT}
T {Miller capacitor on the OpAmp's own output} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=M8
w=10u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l31 lab=MIR}
C {lab_pin.sym} 80 400 0 0 {name=l32 lab=OUT}
C {lab_pin.sym} 120 430 0 0 {name=l33 lab=SA}
C {lab_pin.sym} 120 400 0 0 {name=l34 lab=VSS}
T {injector, weak inversion for headroom} 160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 400 0 0 {name=M9
w=10u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l35 lab=GATE}
C {lab_pin.sym} 440 400 0 0 {name=l36 lab=VREF}
C {lab_pin.sym} 480 430 0 0 {name=l37 lab=SB}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=VSS}
T {injector reference side} 520 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 820 400 0 0 {name=RD
w=0.5u
l=100u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 820 370 0 0 {name=l39 lab=SA}
C {lab_pin.sym} 820 430 0 0 {name=l40 lab=SB}
T {degeneration sets gm_inj} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 400 0 0 {name=M10
w=2u
l=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l41 lab=SA}
C {lab_pin.sym} 1160 400 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 1200 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1200 400 0 0 {name=l44 lab=VSS}
T {1 uA, half an NB unit, bounds the injection} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=M11
w=2u
l=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l45 lab=SB}
C {lab_pin.sym} 80 600 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 120 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 120 600 0 0 {name=l48 lab=VSS}
T {matched to M10} 160 640 0 0 0.2 0.2 {}
