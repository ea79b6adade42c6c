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
C {sg13g2_pr/sg13_hv_nmos.sym} 820 0 0 0 {name=M3A
w=4u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 800 0 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 840 30 0 0 {name=l11 lab=Y1}
C {lab_pin.sym} 840 0 0 0 {name=l12 lab=VSS}
T {three in series act as l=30u, low gm/ID so the load adds little offset} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 0 0 0 {name=M3B
w=4u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=Y1}
C {lab_pin.sym} 1160 0 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 1200 30 0 0 {name=l15 lab=Y2}
C {lab_pin.sym} 1200 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=M3C
w=4u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l17 lab=Y2}
C {lab_pin.sym} 80 200 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 120 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 200 0 0 {name=M4A
w=4u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l21 lab=X}
C {lab_pin.sym} 440 200 0 0 {name=l22 lab=Y}
C {lab_pin.sym} 480 230 0 0 {name=l23 lab=X1}
C {lab_pin.sym} 480 200 0 0 {name=l24 lab=VSS}
T {matched to M3} 520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 200 0 0 {name=M4B
w=4u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l25 lab=X1}
C {lab_pin.sym} 800 200 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 840 230 0 0 {name=l27 lab=X2}
C {lab_pin.sym} 840 200 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 200 0 0 {name=M4C
w=4u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l29 lab=X2}
C {lab_pin.sym} 1160 200 0 0 {name=l30 lab=Y}
C {lab_pin.sym} 1200 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1200 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 400 0 0 {name=M5
w=8u
l=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 430 0 0 {name=l33 lab=TP}
C {lab_pin.sym} 80 400 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 120 370 0 0 {name=l35 lab=VIN}
C {lab_pin.sym} 120 400 0 0 {name=l36 lab=VIN}
T {4 uA, two PB units} 160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 400 0 0 {name=M6A
w=4u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 440 400 0 0 {name=l38 lab=X}
C {lab_pin.sym} 480 430 0 0 {name=l39 lab=O1}
C {lab_pin.sym} 480 400 0 0 {name=l40 lab=VSS}
T {copy of M3 at the same current, no systematic offset} 520 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 400 0 0 {name=M6B
w=4u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l41 lab=O1}
C {lab_pin.sym} 800 400 0 0 {name=l42 lab=X}
C {lab_pin.sym} 840 430 0 0 {name=l43 lab=O2}
C {lab_pin.sym} 840 400 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 400 0 0 {name=M6C
w=4u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l45 lab=O2}
C {lab_pin.sym} 1160 400 0 0 {name=l46 lab=X}
C {lab_pin.sym} 1200 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1200 400 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 600 0 0 {name=M7
w=4u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 630 0 0 {name=l49 lab=OUT}
C {lab_pin.sym} 80 600 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 120 570 0 0 {name=l51 lab=VIN}
C {lab_pin.sym} 120 600 0 0 {name=l52 lab=VIN}
T {2 uA load, one PB unit} 160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 600 0 0 {name=CM1
model=cap_cmim
w=57u
l=57u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l53 lab=X}
C {lab_pin.sym} 460 630 0 0 {name=l54 lab=OUT}
T {C_M of 9.8 pF on the OpAmp's own output, two units under the 8 pF cell limit} 520 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 600 0 0 {name=CM2
model=cap_cmim
w=57u
l=57u
m=1
spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l55 lab=X}
C {lab_pin.sym} 820 630 0 0 {name=l56 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 600 0 0 {name=M8
w=10u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l57 lab=MIR}
C {lab_pin.sym} 1160 600 0 0 {name=l58 lab=OUT}
C {lab_pin.sym} 1200 630 0 0 {name=l59 lab=SA}
C {lab_pin.sym} 1200 600 0 0 {name=l60 lab=VSS}
T {injector, weak inversion for headroom} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 800 0 0 {name=M9
w=10u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l61 lab=GATE}
C {lab_pin.sym} 80 800 0 0 {name=l62 lab=VREF}
C {lab_pin.sym} 120 830 0 0 {name=l63 lab=SB}
C {lab_pin.sym} 120 800 0 0 {name=l64 lab=VSS}
T {injector reference side} 160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 460 800 0 0 {name=RD
w=0.5u
l=150u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 770 0 0 {name=l65 lab=SA}
C {lab_pin.sym} 460 830 0 0 {name=l66 lab=SB}
T {400 kOhm sets gm_inj near 4 uS, a tenth of the mirror gm} 520 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 800 0 0 {name=M10
w=8u
l=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 840 770 0 0 {name=l67 lab=SA}
C {lab_pin.sym} 800 800 0 0 {name=l68 lab=NB}
C {lab_pin.sym} 840 830 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 840 800 0 0 {name=l70 lab=VSS}
T {1 uA, half an NB unit, bounds the injection} 880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 800 0 0 {name=M11
w=8u
l=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l71 lab=SB}
C {lab_pin.sym} 1160 800 0 0 {name=l72 lab=NB}
C {lab_pin.sym} 1200 830 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1200 800 0 0 {name=l74 lab=VSS}
T {matched to M10} 1240 840 0 0 0.2 0.2 {}
