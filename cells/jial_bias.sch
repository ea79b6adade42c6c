v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias reference in weak inversion, with start-up} -600 -620 0 0 0.4 0.4 {}
T {pull-up of about 0.4 uA, off while PD is high,
eight in series because the pcell
stops at w=0.3u and l=10u} -280 -300 0 0 0.2 0.2 {}
T {half of MN1, holds S near VSS
against the pull-up} -480 370 0 1 0.2 0.2 {}
T {pulls PMIR down while S is high,
weak to keep the start-up
overshoot under 3x} -85 270 0 0 0.2 0.2 {}
T {4 uA at VSG near 0.9 V} 90 -420 0 1 0.2 0.2 {}
T {matched to MP1} 520 -420 0 0 0.2 0.2 {}
T {W/L of 100 keeps 4 uA near
weak inversion, 20 um fingers} 90 -60 0 1 0.2 0.2 {}
T {K = 8 with MN2B, 40 fingers each,
one in each row of the drawn array} 200 20 0 0 0.2 0.2 {}
T {matched to MN2A} 680 -20 0 0 0.2 0.2 {}
T {PTAT drop of about 60 mV
sets 4 uA at tt} 525 360 0 1 0.2 0.2 {}
T {2 uA into NB, half of MP2} 830 -470 0 1 0.2 0.2 {}
T {one NB unit} 910 -60 0 0 0.2 0.2 {}
T {NB unit copy, 2 uA into PB} 1180 -120 0 0 0.2 0.2 {}
T {one PB unit} 1180 -420 0 0 0.2 0.2 {}
T {PD inverter, PDN low in power-down} 1300 -560 0 0 0.2 0.2 {}
T {power-down switches, L 0.5 um on PMOS
and 0.6 um on NMOS for 3.3 V of VGS} 1640 -560 0 0 0.2 0.2 {}
N -600 -500 -380 -500 {lab=VIN}
N -380 -500 -300 -500 {lab=VIN}
N -300 -500 100 -500 {lab=VIN}
N 100 -500 180 -500 {lab=VIN}
N 180 -500 420 -500 {lab=VIN}
N 420 -500 500 -500 {lab=VIN}
N 500 -500 900 -500 {lab=VIN}
N 900 -500 960 -500 {lab=VIN}
N 960 -500 1080 -500 {lab=VIN}
N 1080 -500 1160 -500 {lab=VIN}
N -600 460 -460 460 {lab=VSS}
N -460 460 -380 460 {lab=VSS}
N -380 460 -180 460 {lab=VSS}
N -180 460 -100 460 {lab=VSS}
N -100 460 100 460 {lab=VSS}
N 100 460 180 460 {lab=VSS}
N 180 460 540 460 {lab=VSS}
N 540 460 820 460 {lab=VSS}
N 820 460 900 460 {lab=VSS}
N 900 460 1080 460 {lab=VSS}
N 1080 460 1160 460 {lab=VSS}
N -380 -500 -380 -470 {lab=VIN}
N -380 -410 -380 -370 {lab=STACK1}
N -380 -310 -380 -270 {lab=STACK2}
N -380 -210 -380 -170 {lab=STACK3}
N -380 -110 -380 -70 {lab=STACK4}
N -380 -10 -380 30 {lab=STACK5}
N -380 90 -380 130 {lab=STACK6}
N -380 190 -380 230 {lab=STACK7}
N -500 -440 -420 -440 {lab=PD}
N -460 -340 -420 -340 {lab=VSS}
N -460 -240 -420 -240 {lab=VSS}
N -460 -140 -420 -140 {lab=VSS}
N -460 -40 -420 -40 {lab=VSS}
N -460 60 -420 60 {lab=VSS}
N -460 160 -420 160 {lab=VSS}
N -460 260 -420 260 {lab=VSS}
N -460 -340 -460 -240 {lab=VSS}
N -460 -240 -460 -140 {lab=VSS}
N -460 -140 -460 -40 {lab=VSS}
N -460 -40 -460 60 {lab=VSS}
N -460 60 -460 160 {lab=VSS}
N -460 160 -460 260 {lab=VSS}
N -460 260 -460 380 {lab=VSS}
N -460 380 -460 460 {lab=VSS}
N -380 -440 -300 -440 {lab=VIN}
N -380 -340 -300 -340 {lab=VIN}
N -380 -240 -300 -240 {lab=VIN}
N -380 -140 -300 -140 {lab=VIN}
N -380 -40 -300 -40 {lab=VIN}
N -380 60 -300 60 {lab=VIN}
N -380 160 -300 160 {lab=VIN}
N -380 260 -300 260 {lab=VIN}
N -300 -500 -300 -440 {lab=VIN}
N -300 -440 -300 -340 {lab=VIN}
N -300 -340 -300 -240 {lab=VIN}
N -300 -240 -300 -140 {lab=VIN}
N -300 -140 -300 -40 {lab=VIN}
N -300 -40 -300 60 {lab=VIN}
N -300 60 -300 160 {lab=VIN}
N -300 160 -300 260 {lab=VIN}
N -380 290 -380 320 {lab=S}
N -380 320 -380 350 {lab=S}
N -380 320 -220 320 {lab=S}
N -380 380 -460 380 {lab=VSS}
N -380 410 -380 460 {lab=VSS}
N -340 380 -300 380 {lab=NREF}
N -180 290 -180 250 {lab=PMIR}
N -180 350 -180 460 {lab=VSS}
N -180 320 -100 320 {lab=VSS}
N -100 320 -100 460 {lab=VSS}
N 180 -500 180 -430 {lab=VIN}
N 180 -400 100 -400 {lab=VIN}
N 100 -400 100 -500 {lab=VIN}
N 420 -500 420 -430 {lab=VIN}
N 420 -400 500 -400 {lab=VIN}
N 500 -400 500 -500 {lab=VIN}
N 220 -400 300 -400 {lab=PMIR}
N 300 -400 380 -400 {lab=PMIR}
N 300 -400 300 -340 {lab=PMIR}
N 300 -340 420 -340 {lab=PMIR}
N 420 -370 420 -340 {lab=PMIR}
N 420 -340 420 -300 {lab=PMIR}
N 420 -300 420 -160 {lab=PMIR}
N 420 -160 420 -130 {lab=PMIR}
N 420 -160 660 -160 {lab=PMIR}
N 660 -160 660 -130 {lab=PMIR}
N 420 -300 840 -300 {lab=PMIR}
N 840 -300 840 -400 {lab=PMIR}
N 840 -400 860 -400 {lab=PMIR}
N 180 -370 180 -180 {lab=NREF}
N 180 -180 180 -130 {lab=NREF}
N 180 -180 300 -180 {lab=NREF}
N 300 -180 300 -100 {lab=NREF}
N 220 -100 300 -100 {lab=NREF}
N 300 -100 380 -100 {lab=NREF}
N 600 -100 620 -100 {lab=NREF}
N 180 -100 100 -100 {lab=VSS}
N 100 -100 100 460 {lab=VSS}
N 180 -70 180 460 {lab=VSS}
N 420 -100 460 -100 {lab=VSS}
N 660 -100 700 -100 {lab=VSS}
N 420 -70 420 -40 {lab=NR}
N 660 -70 660 -40 {lab=NR}
N 420 -40 540 -40 {lab=NR}
N 540 -40 660 -40 {lab=NR}
N 540 -40 540 400 {lab=NR}
N 900 -500 900 -430 {lab=VIN}
N 900 -400 960 -400 {lab=VIN}
N 960 -400 960 -500 {lab=VIN}
N 900 -370 900 -180 {lab=NB}
N 900 -180 900 -130 {lab=NB}
N 900 -180 980 -180 {lab=NB}
N 980 -180 980 -100 {lab=NB}
N 940 -100 980 -100 {lab=NB}
N 980 -100 1040 -100 {lab=NB}
N 900 -100 820 -100 {lab=VSS}
N 820 -100 820 460 {lab=VSS}
N 900 -70 900 460 {lab=VSS}
N 1080 -100 1160 -100 {lab=VSS}
N 1160 -100 1160 460 {lab=VSS}
N 1080 -70 1080 460 {lab=VSS}
N 1080 -500 1080 -430 {lab=VIN}
N 1080 -400 1160 -400 {lab=VIN}
N 1160 -400 1160 -500 {lab=VIN}
N 1080 -370 1080 -320 {lab=PB}
N 1080 -320 1080 -250 {lab=PB}
N 1080 -250 1080 -130 {lab=PB}
N 1080 -320 1000 -320 {lab=PB}
N 1000 -320 1000 -400 {lab=PB}
N 1000 -400 1040 -400 {lab=PB}
N 1080 -250 1260 -250 {lab=PB}
N 1160 -500 1420 -500 {lab=VIN}
N 1420 -500 1460 -500 {lab=VIN}
N 1420 -500 1420 -430 {lab=VIN}
N 1420 -400 1460 -400 {lab=VIN}
N 1460 -500 1460 -400 {lab=VIN}
N 1420 -370 1420 -350 {lab=PDN}
N 1420 -350 1420 -330 {lab=PDN}
N 1420 -350 1520 -350 {lab=PDN}
N 1380 -400 1380 -350 {lab=PD}
N 1380 -350 1380 -300 {lab=PD}
N 1300 -350 1380 -350 {lab=PD}
N 1160 460 1420 460 {lab=VSS}
N 1420 460 1460 460 {lab=VSS}
N 1420 -270 1420 460 {lab=VSS}
N 1420 -300 1460 -300 {lab=VSS}
N 1460 -300 1460 460 {lab=VSS}
N 1720 -130 1720 -150 {lab=S}
N 1720 -70 1720 -50 {lab=VSS}
N 1680 -100 1640 -100 {lab=PD}
N 1720 -100 1760 -100 {lab=VSS}
N 1720 10 1720 -10 {lab=NREF}
N 1720 70 1720 90 {lab=VSS}
N 1680 40 1640 40 {lab=PD}
N 1720 40 1760 40 {lab=VSS}
N 1720 150 1720 130 {lab=NB}
N 1720 210 1720 230 {lab=VSS}
N 1680 180 1640 180 {lab=PD}
N 1720 180 1760 180 {lab=VSS}
N 1920 -430 1920 -450 {lab=VIN}
N 1920 -370 1920 -350 {lab=PMIR}
N 1880 -400 1840 -400 {lab=PDN}
N 1920 -400 1960 -400 {lab=VIN}
N 1920 -290 1920 -310 {lab=VIN}
N 1920 -230 1920 -210 {lab=PB}
N 1880 -260 1840 -260 {lab=PDN}
N 1920 -260 1960 -260 {lab=VIN}
C {iopin.sym} -600 -500 0 1 {name=p1 lab=VIN}
C {iopin.sym} -600 460 0 1 {name=p2 lab=VSS}
C {opin.sym} 1260 -180 0 0 {name=p3 lab=NB}
C {opin.sym} 1260 -250 0 0 {name=p4 lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -440 0 0 {name=MPU1
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -340 0 0 {name=MPU2
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -240 0 0 {name=MPU3
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -140 0 0 {name=MPU4
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -40 0 0 {name=MPU5
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 60 0 0 {name=MPU6
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 160 0 0 {name=MPU7
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 260 0 0 {name=MPU8
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 380 0 1 {name=MSD
w=100u
l=2u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 320 0 0 {name=MKICK
w=0.3u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 1 {name=MP1
w=8u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MP2
w=8u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 1 {name=MN1
w=200u
l=2u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MN2A
w=800u
l=2u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -100 0 0 {name=MN2B
w=800u
l=2u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 540 430 0 0 {name=R1
w=2u
l=21.6u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -400 0 0 {name=MP3
w=4u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -100 0 1 {name=MNB
w=8u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -100 0 0 {name=MN3
w=8u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -400 0 0 {name=MPB
w=4u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} -380 -390 0 0 {name=l1 lab=STACK1}
C {lab_pin.sym} -380 -290 0 0 {name=l2 lab=STACK2}
C {lab_pin.sym} -380 -190 0 0 {name=l3 lab=STACK3}
C {lab_pin.sym} -380 -90 0 0 {name=l4 lab=STACK4}
C {lab_pin.sym} -380 10 0 0 {name=l5 lab=STACK5}
C {lab_pin.sym} -380 110 0 0 {name=l6 lab=STACK6}
C {lab_pin.sym} -380 210 0 0 {name=l7 lab=STACK7}
C {lab_wire.sym} -300 320 0 0 {name=l8 lab=S}
C {lab_pin.sym} -300 380 2 0 {name=l9 lab=NREF}
C {lab_pin.sym} -180 250 0 0 {name=l10 lab=PMIR}
C {lab_wire.sym} 260 -180 0 0 {name=l11 lab=NREF}
C {lab_wire.sym} 620 -300 0 0 {name=l12 lab=PMIR}
C {lab_pin.sym} 460 -100 2 0 {name=l13 lab=VSS}
C {lab_pin.sym} 600 -100 0 0 {name=l14 lab=NREF}
C {lab_pin.sym} 700 -100 2 0 {name=l15 lab=VSS}
C {lab_wire.sym} 480 -40 0 0 {name=l16 lab=NR}
C {lab_wire.sym} 1020 -100 0 0 {name=l17 lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MPI
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=MNI
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {ipin.sym} 1300 -350 0 0 {name=p5 lab=PD}
C {opin.sym} 1520 -350 0 0 {name=p6 lab=PDN}
C {lab_pin.sym} -500 -440 0 0 {name=l18 lab=PD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -100 0 0 {name=MSPD
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1720 -150 0 0 {name=l19 lab=S}
C {lab_pin.sym} 1720 -50 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1640 -100 0 0 {name=l21 lab=PD}
C {lab_pin.sym} 1760 -100 2 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 40 0 0 {name=MNPD
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1720 -10 0 0 {name=l23 lab=NREF}
C {lab_pin.sym} 1720 90 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1640 40 0 0 {name=l25 lab=PD}
C {lab_pin.sym} 1760 40 2 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 180 0 0 {name=MNBPD
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1720 130 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 1720 230 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1640 180 0 0 {name=l29 lab=PD}
C {lab_pin.sym} 1760 180 2 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 0 0 {name=MPPD1
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1920 -450 0 0 {name=l31 lab=VIN}
C {lab_pin.sym} 1920 -350 0 0 {name=l32 lab=PMIR}
C {lab_pin.sym} 1840 -400 0 0 {name=l33 lab=PDN}
C {lab_pin.sym} 1960 -400 2 0 {name=l34 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -260 0 0 {name=MPPD2
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1920 -310 0 0 {name=l35 lab=VIN}
C {lab_pin.sym} 1920 -210 0 0 {name=l36 lab=PB}
C {lab_pin.sym} 1840 -260 0 0 {name=l37 lab=PDN}
C {lab_pin.sym} 1960 -260 2 0 {name=l38 lab=VIN}
T {end fingers of the MP1/MP2 row,
gated off} 240 540 0 0 0.2 0.2 {}
T {row ends and the MN1 borders
on VSS, gated off} 540 540 0 0 0.2 0.2 {}
T {MN1 borders on NREF,
gated off} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 560 0 0 {name=MDP
w=8u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l50 lab=VIN}
C {lab_pin.sym} 180 560 0 0 {name=l51 lab=VIN}
C {lab_pin.sym} 220 590 0 0 {name=l52 lab=NREF}
C {lab_pin.sym} 220 560 2 0 {name=l53 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 560 0 0 {name=MDN1
w=120u
l=2u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 520 530 0 0 {name=l54 lab=NR}
C {lab_pin.sym} 480 560 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 520 590 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 520 560 2 0 {name=l57 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 560 0 0 {name=MDN2
w=40u
l=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l58 lab=NREF}
C {lab_pin.sym} 780 560 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 820 590 0 0 {name=l60 lab=NR}
C {lab_pin.sym} 820 560 2 0 {name=l61 lab=VSS}
