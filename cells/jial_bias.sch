v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Generated from jial_bias.cell by cells/draw.py} 0 -160 0 0 0.3 0.3 {}
T {Weak-inversion beta-multiplier bias reference with start-up} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {opin.sym} -200 80 0 0 {name=p2 lab=NB}
C {opin.sym} -200 120 0 0 {name=p3 lab=PB}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MN1
w=200u
l=2u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=NREF}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=NREF}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
T {W/L 100 keeps 4 uA near weak inversion, 20 um fingers} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=MN2A
w=800u
l=2u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=PMIR}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=NREF}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=NR}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
T {K = 8 with MN2B, split because the pcell takes at most 100 fingers} 520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 0 0 0 {name=MN2B
w=800u
l=2u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l9 lab=PMIR}
C {lab_pin.sym} 800 0 0 0 {name=l10 lab=NREF}
C {lab_pin.sym} 840 30 0 0 {name=l11 lab=NR}
C {lab_pin.sym} 840 0 0 0 {name=l12 lab=VSS}
T {matched to MN2A} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1180 0 0 0 {name=R1
w=2u
l=21.6u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=NR}
C {lab_pin.sym} 1180 30 0 0 {name=l14 lab=VSS}
T {PTAT drop of about 60 mV sets 4 uA at tt} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=MP1
w=8u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 230 0 0 {name=l15 lab=NREF}
C {lab_pin.sym} 80 200 0 0 {name=l16 lab=PMIR}
C {lab_pin.sym} 120 170 0 0 {name=l17 lab=VIN}
C {lab_pin.sym} 120 200 0 0 {name=l18 lab=VIN}
T {4 uA at VSG near 0.9 V} 160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 200 0 0 {name=MP2
w=8u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l19 lab=PMIR}
C {lab_pin.sym} 440 200 0 0 {name=l20 lab=PMIR}
C {lab_pin.sym} 480 170 0 0 {name=l21 lab=VIN}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=VIN}
T {matched to MP1} 520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 200 0 0 {name=MP3
w=4u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 840 230 0 0 {name=l23 lab=NB}
C {lab_pin.sym} 800 200 0 0 {name=l24 lab=PMIR}
C {lab_pin.sym} 840 170 0 0 {name=l25 lab=VIN}
C {lab_pin.sym} 840 200 0 0 {name=l26 lab=VIN}
T {2 uA into NB, half of MP2} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 200 0 0 {name=MNB
w=8u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 1160 200 0 0 {name=l28 lab=NB}
C {lab_pin.sym} 1200 230 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1200 200 0 0 {name=l30 lab=VSS}
T {one NB unit} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MN3
w=8u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 80 400 0 0 {name=l32 lab=NB}
C {lab_pin.sym} 120 430 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 120 400 0 0 {name=l34 lab=VSS}
T {NB unit copy, 2 uA into PB} 160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 400 0 0 {name=MPB
w=4u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 480 430 0 0 {name=l35 lab=PB}
C {lab_pin.sym} 440 400 0 0 {name=l36 lab=PB}
C {lab_pin.sym} 480 370 0 0 {name=l37 lab=VIN}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=VIN}
T {one PB unit} 520 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 400 0 0 {name=MPU1
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 840 430 0 0 {name=l39 lab=STACK1}
C {lab_pin.sym} 800 400 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 840 370 0 0 {name=l41 lab=VIN}
C {lab_pin.sym} 840 400 0 0 {name=l42 lab=VIN}
T {always-on pull-up, eight in series for about 0.4 uA because the pcell stops at w=0.3u and l=10u} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 400 0 0 {name=MPU2
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1200 430 0 0 {name=l43 lab=STACK2}
C {lab_pin.sym} 1160 400 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1200 370 0 0 {name=l45 lab=STACK1}
C {lab_pin.sym} 1200 400 0 0 {name=l46 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 600 0 0 {name=MPU3
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 630 0 0 {name=l47 lab=STACK3}
C {lab_pin.sym} 80 600 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 120 570 0 0 {name=l49 lab=STACK2}
C {lab_pin.sym} 120 600 0 0 {name=l50 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 600 0 0 {name=MPU4
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 480 630 0 0 {name=l51 lab=STACK4}
C {lab_pin.sym} 440 600 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 480 570 0 0 {name=l53 lab=STACK3}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 600 0 0 {name=MPU5
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 840 630 0 0 {name=l55 lab=STACK5}
C {lab_pin.sym} 800 600 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 840 570 0 0 {name=l57 lab=STACK4}
C {lab_pin.sym} 840 600 0 0 {name=l58 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 600 0 0 {name=MPU6
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1200 630 0 0 {name=l59 lab=STACK6}
C {lab_pin.sym} 1160 600 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1200 570 0 0 {name=l61 lab=STACK5}
C {lab_pin.sym} 1200 600 0 0 {name=l62 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 800 0 0 {name=MPU7
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 830 0 0 {name=l63 lab=STACK7}
C {lab_pin.sym} 80 800 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 120 770 0 0 {name=l65 lab=STACK6}
C {lab_pin.sym} 120 800 0 0 {name=l66 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 800 0 0 {name=MPU8
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 480 830 0 0 {name=l67 lab=S}
C {lab_pin.sym} 440 800 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 480 770 0 0 {name=l69 lab=STACK7}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 800 0 0 {name=MSD
w=100u
l=2u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 840 770 0 0 {name=l71 lab=S}
C {lab_pin.sym} 800 800 0 0 {name=l72 lab=NREF}
C {lab_pin.sym} 840 830 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 840 800 0 0 {name=l74 lab=VSS}
T {half of MN1, holds S near VSS against the pull-up} 880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 800 0 0 {name=MKICK
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l75 lab=PMIR}
C {lab_pin.sym} 1160 800 0 0 {name=l76 lab=S}
C {lab_pin.sym} 1200 830 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1200 800 0 0 {name=l78 lab=VSS}
T {pulls PMIR down while S is high, weak to hold the start-up overshoot under 3x} 1240 840 0 0 0.2 0.2 {}
