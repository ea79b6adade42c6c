v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Generated from jial_ota.cell by cells/draw.py} 0 -160 0 0 0.3 0.3 {}
T {OTA: NMOS pair, PMOS mirror, NMOS tail} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=FB}
C {ipin.sym} -200 120 0 0 {name=p3 lab=VREF}
C {iopin.sym} -200 160 0 0 {name=p4 lab=MIR}
C {opin.sym} -200 200 0 0 {name=p5 lab=GATE}
C {ipin.sym} -200 240 0 0 {name=p6 lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1
w=8u
l=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=MIR}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=FB}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
T {gm/ID near 10, VGS leaves the tail 0.2 V at ss -20 C} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=M2
w=8u
l=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=GATE}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
T {matched to M1} 520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 0 0 0 {name=M3
w=32u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 840 30 0 0 {name=l9 lab=MIR}
C {lab_pin.sym} 800 0 0 0 {name=l10 lab=MIR}
C {lab_pin.sym} 840 -30 0 0 {name=l11 lab=VIN}
C {lab_pin.sym} 840 0 0 0 {name=l12 lab=VIN}
T {VDSAT near 0.25 V so GATE can rise to VIN - 0.4 V at no load} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 0 0 0 {name=M4
w=32u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1200 30 0 0 {name=l13 lab=GATE}
C {lab_pin.sym} 1160 0 0 0 {name=l14 lab=MIR}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 lab=VIN}
C {lab_pin.sym} 1200 0 0 0 {name=l16 lab=VIN}
T {matched to M3} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=M5
w=40u
l=4u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 80 200 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 120 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l20 lab=VSS}
T {10 uA, five NB units} 160 240 0 0 0.2 0.2 {}
