v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Miller OpAmp with a bounded injector into MIR} -300 -720 0 0 0.4 0.4 {}
T {200 um2 for 0.32 mV sigma,
gm/ID 6.7 at tt, 4.6 to 9.1 over corners} 60 -385 0 1 0.2 0.2 {}
T {matched to M1, FB on the
output side for the loop sign} 470 -385 0 0 0.2 0.2 {}
T {4 uA, two PB units} 370 -540 0 0 0.2 0.2 {}
T {three in series act as l=30u, twice over
in parallel (M3D-F), low gm/ID keeps
the load offset small} 20 -110 0 1 0.2 0.2 {}
T {matched to M3} 510 -110 0 0 0.2 0.2 {}
T {copy of M3 at the same current,
so no systematic offset} 940 -110 0 0 0.2 0.2 {}
T {2 uA load, one PB unit} 940 -540 0 0 0.2 0.2 {}
T {Miller C of 9.8 pF in two units,
each under the 8 pF cell limit} 860 -380 0 0 0.2 0.2 {}
T {injector, weak inversion
for headroom} 1180 -310 0 0 0.2 0.2 {}
T {injector reference side} 1540 -300 0 0 0.2 0.2 {}
T {400 kOhm sets gm_inj near 4 uS,
a tenth of the mirror gm} 1240 -70 0 0 0.2 0.2 {}
T {1 uA, half an NB unit,
bounds the injection} 1210 55 0 0 0.2 0.2 {}
T {matched to M10} 1540 -20 0 0 0.2 0.2 {}
T {wind-up clamp, conducts once X - OUT
passes VTN; OUT as source lifts VTN to
0.8 V at VSB 1.2 V, so it leaks fA in use} 680 230 0 0 0.2 0.2 {}
N -300 -600 270 -600 {lab=VIN}
N 270 -600 350 -600 {lab=VIN}
N 350 -600 840 -600 {lab=VIN}
N 840 -600 920 -600 {lab=VIN}
N 270 -600 270 -550 {lab=VIN}
N 270 -520 350 -520 {lab=VIN}
N 350 -600 350 -520 {lab=VIN}
N 840 -600 840 -550 {lab=VIN}
N 840 -520 920 -520 {lab=VIN}
N 920 -600 920 -520 {lab=VIN}
N -300 -520 230 -520 {lab=PB}
N 760 -520 800 -520 {lab=PB}
N 270 -490 270 -460 {lab=TP}
N 120 -460 200 -460 {lab=TP}
N 200 -460 270 -460 {lab=TP}
N 270 -460 340 -460 {lab=TP}
N 340 -460 420 -460 {lab=TP}
N 120 -460 120 -430 {lab=TP}
N 420 -460 420 -430 {lab=TP}
N 120 -400 200 -400 {lab=TP}
N 200 -460 200 -400 {lab=TP}
N 340 -400 420 -400 {lab=TP}
N 340 -460 340 -400 {lab=TP}
N -300 -400 80 -400 {lab=VREF}
N 460 -400 500 -400 {lab=FB}
N 120 -370 120 -240 {lab=Y}
N 120 -240 120 -190 {lab=Y}
N 120 -240 270 -240 {lab=Y}
N 270 -240 270 -160 {lab=Y}
N 270 -160 270 -60 {lab=Y}
N 270 -60 270 40 {lab=Y}
N 160 -160 270 -160 {lab=Y}
N 270 -160 380 -160 {lab=Y}
N 160 -60 270 -60 {lab=Y}
N 270 -60 380 -60 {lab=Y}
N 160 40 270 40 {lab=Y}
N 270 40 380 40 {lab=Y}
N 120 -130 120 -90 {lab=Y1}
N 120 -30 120 10 {lab=Y2}
N 420 -370 420 -240 {lab=X}
N 420 -240 420 -190 {lab=X}
N 420 -240 660 -240 {lab=X}
N 420 -130 420 -90 {lab=X1}
N 420 -30 420 10 {lab=X2}
N 660 -490 660 -370 {lab=X}
N 660 -370 660 -240 {lab=X}
N 660 -240 660 -160 {lab=X}
N 660 -160 660 -60 {lab=X}
N 660 -60 660 40 {lab=X}
N 660 -490 760 -490 {lab=X}
N 660 -370 760 -370 {lab=X}
N 660 -160 800 -160 {lab=X}
N 660 -60 800 -60 {lab=X}
N 660 40 800 40 {lab=X}
N 760 -430 840 -430 {lab=OUT}
N 760 -310 840 -310 {lab=OUT}
N 840 -490 840 -430 {lab=OUT}
N 840 -430 840 -310 {lab=OUT}
N 840 -310 840 -230 {lab=OUT}
N 840 -230 840 -190 {lab=OUT}
N 840 -230 1120 -230 {lab=OUT}
N 840 -130 840 -90 {lab=O1}
N 840 -30 840 10 {lab=O2}
N 40 -160 120 -160 {lab=VSS}
N 40 -60 120 -60 {lab=VSS}
N 40 40 120 40 {lab=VSS}
N 40 -160 40 -60 {lab=VSS}
N 40 -60 40 40 {lab=VSS}
N 40 40 40 120 {lab=VSS}
N 420 -160 500 -160 {lab=VSS}
N 420 -60 500 -60 {lab=VSS}
N 420 40 500 40 {lab=VSS}
N 500 -160 500 -60 {lab=VSS}
N 500 -60 500 40 {lab=VSS}
N 500 40 500 120 {lab=VSS}
N 840 -160 920 -160 {lab=VSS}
N 840 -60 920 -60 {lab=VSS}
N 840 40 920 40 {lab=VSS}
N 920 -160 920 -60 {lab=VSS}
N 920 -60 920 40 {lab=VSS}
N 920 40 920 120 {lab=VSS}
N 120 70 120 120 {lab=VSS}
N 420 70 420 120 {lab=VSS}
N 840 70 840 120 {lab=VSS}
N 1160 -260 1160 -420 {lab=MIR}
N 1160 -420 1760 -420 {lab=MIR}
N 1520 -260 1520 -340 {lab=GATE}
N 1520 -340 1760 -340 {lab=GATE}
N 1160 -230 1240 -230 {lab=VSS}
N 1520 -230 1600 -230 {lab=VSS}
N 1440 -230 1480 -230 {lab=VREF}
N 1160 -200 1160 -100 {lab=SA}
N 1160 -100 1160 10 {lab=SA}
N 1160 -100 1280 -100 {lab=SA}
N 1520 -200 1520 -100 {lab=SB}
N 1520 -100 1520 10 {lab=SB}
N 1340 -100 1520 -100 {lab=SB}
N 1200 40 1480 40 {lab=NB}
N 1160 40 1080 40 {lab=VSS}
N 1080 40 1080 120 {lab=VSS}
N 1520 40 1600 40 {lab=VSS}
N 1600 40 1600 120 {lab=VSS}
N 1160 70 1160 120 {lab=VSS}
N 1520 70 1520 120 {lab=VSS}
N -300 120 40 120 {lab=VSS}
N 40 120 120 120 {lab=VSS}
N 120 120 420 120 {lab=VSS}
N 420 120 500 120 {lab=VSS}
N 500 120 840 120 {lab=VSS}
N 840 120 920 120 {lab=VSS}
N 920 120 1080 120 {lab=VSS}
N 1080 120 1160 120 {lab=VSS}
N 1160 120 1520 120 {lab=VSS}
N 1520 120 1600 120 {lab=VSS}
N 620 230 620 210 {lab=X}
N 620 290 620 310 {lab=VSS}
N 580 260 540 260 {lab=OUT}
N 620 260 660 260 {lab=X}
C {iopin.sym} -300 -600 0 1 {name=p1 lab=VIN}
C {iopin.sym} -300 120 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=FB}
C {ipin.sym} -300 -400 0 0 {name=p4 lab=VREF}
C {iopin.sym} 1760 -420 0 0 {name=p5 lab=MIR}
C {iopin.sym} 1760 -340 0 0 {name=p6 lab=GATE}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=NB}
C {ipin.sym} -300 -520 0 0 {name=p8 lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -520 0 0 {name=M5
w=8u
l=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=M1
w=20u
l=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -400 0 1 {name=M2
w=20u
l=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -160 0 1 {name=M3A
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -60 0 1 {name=M3B
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 40 0 1 {name=M3C
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -160 0 0 {name=M4A
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -60 0 0 {name=M4B
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 40 0 0 {name=M4C
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -520 0 0 {name=M7
w=4u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -160 0 0 {name=M6A
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -60 0 0 {name=M6B
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 40 0 0 {name=M6C
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 -460 0 0 {name=CM1
model=cap_cmim
w=57u
l=57u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 -340 0 0 {name=CM2
model=cap_cmim
w=57u
l=57u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -230 0 0 {name=M8
w=10u
l=1u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -230 0 0 {name=M9
w=10u
l=1u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1310 -100 3 0 {name=RD
w=0.5u
l=150u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 40 0 1 {name=M10
w=8u
l=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 40 0 0 {name=M11
w=8u
l=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 500 -400 2 0 {name=l1 lab=FB}
C {lab_pin.sym} 760 -520 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 1240 -230 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 1600 -230 2 0 {name=l4 lab=VSS}
C {lab_pin.sym} 1440 -230 0 0 {name=l5 lab=VREF}
C {lab_wire.sym} 320 -460 0 0 {name=l6 lab=TP}
C {lab_wire.sym} 220 -240 0 0 {name=l7 lab=Y}
C {lab_wire.sym} 560 -240 0 0 {name=l8 lab=X}
C {lab_wire.sym} 1000 -230 0 0 {name=l9 lab=OUT}
C {lab_wire.sym} 120 -110 3 0 {name=l10 lab=Y1}
C {lab_wire.sym} 120 -10 3 0 {name=l11 lab=Y2}
C {lab_wire.sym} 420 -110 3 0 {name=l12 lab=X1}
C {lab_wire.sym} 420 -10 3 0 {name=l13 lab=X2}
C {lab_wire.sym} 840 -110 3 0 {name=l14 lab=O1}
C {lab_wire.sym} 840 -10 3 0 {name=l15 lab=O2}
C {lab_wire.sym} 1220 -100 0 0 {name=l16 lab=SA}
C {lab_wire.sym} 1400 -100 0 0 {name=l17 lab=SB}
C {lab_wire.sym} 1310 40 0 0 {name=l18 lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=MCL
w=20u
l=0.6u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l40 lab=X}
C {lab_pin.sym} 620 310 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 540 260 0 0 {name=l42 lab=X}
C {lab_pin.sym} 660 260 2 0 {name=l43 lab=VSS}
T {second stacks of M3, M4 and M6,
drawn crossed with the first} 1000 170 0 0 0.2 0.2 {}
N 980 280 980 320 {lab=Y3}
N 980 380 980 420 {lab=Y4}
N 1180 280 1180 320 {lab=X3}
N 1180 380 1180 420 {lab=X4}
N 1420 280 1420 320 {lab=O3}
N 1420 380 1420 420 {lab=O4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 250 0 1 {name=M3D
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 350 0 1 {name=M3E
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 450 0 1 {name=M3F
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 980 220 0 0 {name=l60 lab=Y}
C {lab_pin.sym} 1020 250 2 0 {name=l61 lab=Y}
C {lab_pin.sym} 1020 350 2 0 {name=l62 lab=Y}
C {lab_pin.sym} 1020 450 2 0 {name=l63 lab=Y}
C {lab_pin.sym} 980 250 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 980 350 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 980 450 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 980 480 0 0 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 250 0 0 {name=M4D
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 350 0 0 {name=M4E
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 450 0 0 {name=M4F
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 220 2 0 {name=l68 lab=X}
C {lab_pin.sym} 1140 250 0 0 {name=l69 lab=Y}
C {lab_pin.sym} 1140 350 0 0 {name=l70 lab=Y}
C {lab_pin.sym} 1140 450 0 0 {name=l71 lab=Y}
C {lab_pin.sym} 1180 250 2 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1180 350 2 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1180 450 2 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1180 480 2 0 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 250 0 0 {name=M6D
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 350 0 0 {name=M6E
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 450 0 0 {name=M6F
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1420 220 2 0 {name=l76 lab=OUT}
C {lab_pin.sym} 1380 250 0 0 {name=l77 lab=X}
C {lab_pin.sym} 1380 350 0 0 {name=l78 lab=X}
C {lab_pin.sym} 1380 450 0 0 {name=l79 lab=X}
C {lab_pin.sym} 1420 250 2 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1420 350 2 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1420 450 2 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1420 480 2 0 {name=l83 lab=VSS}
T {end fingers of the M1/M2 row,
off on TP} -160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 250 0 0 {name=MDP
w=20u
l=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} -180 220 0 0 {name=l84 lab=TP}
C {lab_pin.sym} -220 250 0 0 {name=l85 lab=TP}
C {lab_pin.sym} -180 280 0 0 {name=l86 lab=Y}
C {lab_pin.sym} -180 250 2 0 {name=l87 lab=TP}
T {end fingers of the M8/M9 row} 140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 250 0 0 {name=MDI1
w=10u
l=1u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l88 lab=SA}
C {lab_pin.sym} 80 250 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 120 280 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 120 250 2 0 {name=l91 lab=VSS}
T {dummies between M8 and M9} 140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MDI2
w=10u
l=1u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l92 lab=MIR}
C {lab_pin.sym} 80 400 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 120 430 0 0 {name=l94 lab=GATE}
C {lab_pin.sym} 120 400 2 0 {name=l95 lab=VSS}
T {end fingers beside M10} 390 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 250 0 0 {name=MDT1
w=8u
l=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 370 220 0 0 {name=l96 lab=SA}
C {lab_pin.sym} 330 250 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 370 280 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 370 250 2 0 {name=l99 lab=VSS}
T {end fingers beside M11} 390 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 400 0 0 {name=MDT2
w=8u
l=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 370 370 0 0 {name=l100 lab=SB}
C {lab_pin.sym} 330 400 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 370 430 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 370 400 2 0 {name=l103 lab=VSS}
T {dummy beside RD, both ends on VSS} 660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 420 3 0 {name=RDD
w=0.5u
l=150u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 670 420 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 730 420 2 0 {name=l105 lab=VSS}
C {lab_wire.sym} 980 300 3 0 {name=l106 lab=Y3}
C {lab_wire.sym} 980 400 3 0 {name=l107 lab=Y4}
C {lab_wire.sym} 1180 300 3 0 {name=l108 lab=X3}
C {lab_wire.sym} 1180 400 3 0 {name=l109 lab=X4}
C {lab_wire.sym} 1420 300 3 0 {name=l110 lab=O3}
C {lab_wire.sym} 1420 400 3 0 {name=l111 lab=O4}
