v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass device and load-switched Miller capacitor} -300 -320 0 0 0.4 0.4 {}
T {VDSAT at most 0.25 V at 5 mA,
Cgg 2.3 to 3.5 pF, wide so that the
5 mA step needs little more drive} 540 -120 0 0 0.2 0.2 {}
T {discharges VOUT in power-down,
L 1 um for 3.3 V of VGS} 780 60 0 0 0.2 0.2 {}
T {Cc_b, 29 pF in four units, sets f_u
with the OTA Gm up to about 3 mA} 240 70 0 0 0.2 0.2 {}
T {Cc_a, 2 pF, alone above about 3.5 mA,
so f_u rises tenfold at 5 mA} -420 170 0 0 0.2 0.2 {}
T {about 1 kOhm with CTL at VSS,
off once CTL nears VOUT - 0.8 V} 500 470 0 0 0.2 0.2 {}
T {1/320 of MP} 960 -150 0 0 0.2 0.2 {}
T {150 kOhm, CTL 2.4 V at 5 mA
and below 1.5 V at 3 mA} 960 40 0 0 0.2 0.2 {}
T {strong PMOS, weak NMOS, so CTLB
falls only once MSW is off} 1160 -150 0 0 0.2 0.2 {}
T {shorts Cc_b while MSW is open, so Cc_b
holds no charge from an earlier load} 500 570 0 0 0.2 0.2 {}
N -300 -200 440 -200 {lab=VIN}
N 440 -200 520 -200 {lab=VIN}
N 440 -200 440 -130 {lab=VIN}
N 440 -100 520 -100 {lab=VIN}
N 520 -200 520 -100 {lab=VIN}
N -300 -100 -140 -100 {lab=GATE}
N -140 -100 400 -100 {lab=GATE}
N -140 -100 -140 -30 {lab=GATE}
N -140 -30 -140 70 {lab=GATE}
N -140 70 -140 170 {lab=GATE}
N -140 170 -140 270 {lab=GATE}
N -140 -30 200 -30 {lab=GATE}
N -140 70 200 70 {lab=GATE}
N -140 170 200 170 {lab=GATE}
N -140 270 200 270 {lab=GATE}
N 440 -70 440 -30 {lab=VOUT}
N 440 -30 440 390 {lab=VOUT}
N 320 30 320 480 {lab=CB}
N 320 480 440 480 {lab=CB}
N 440 450 440 480 {lab=CB}
N 440 420 480 420 {lab=VIN}
N 340 420 400 420 {lab=CTL}
N 520 -200 900 -200 {lab=VIN}
N 900 -200 900 -130 {lab=VIN}
N 900 -200 940 -200 {lab=VIN}
N 940 -200 940 -100 {lab=VIN}
N 900 -100 940 -100 {lab=VIN}
N 840 -100 860 -100 {lab=GATE}
N 900 -70 900 -10 {lab=CTL}
N 900 -40 960 -40 {lab=CTL}
N 900 50 900 80 {lab=VSS}
N -260 40 -260 70 {lab=GATE}
N 1100 -200 1200 -200 {lab=VIN}
N 1200 -200 1200 -130 {lab=VIN}
N 1200 -100 1240 -100 {lab=VIN}
N 1240 -200 1240 -100 {lab=VIN}
N 1200 -200 1240 -200 {lab=VIN}
N 1140 -100 1160 -100 {lab=CTL}
N 1140 -100 1140 0 {lab=CTL}
N 1140 0 1160 0 {lab=CTL}
N 1200 -70 1200 -30 {lab=CTLB}
N 1200 -50 1280 -50 {lab=CTLB}
N 1200 30 1200 60 {lab=VSS}
N 1200 0 1240 0 {lab=VSS}
N 1240 0 1240 60 {lab=VSS}
N 1200 60 1240 60 {lab=VSS}
N 440 560 440 600 {lab=GATE}
N 440 480 440 500 {lab=CB}
N 440 530 480 530 {lab=VIN}
N 360 530 400 530 {lab=CTLB}
N -260 130 -260 160 {lab=VOUT}
N 440 -30 600 -30 {lab=VOUT}
N 200 30 320 30 {lab=CB}
N 200 130 320 130 {lab=CB}
N 200 230 320 230 {lab=CB}
N 200 330 320 330 {lab=CB}
N 600 -30 720 -30 {lab=VOUT}
N 720 -30 720 70 {lab=VOUT}
N 560 100 680 100 {lab=PD}
N 720 130 720 180 {lab=VSS}
N 720 100 760 100 {lab=VSS}
N 760 100 760 180 {lab=VSS}
N 720 180 760 180 {lab=VSS}
N 760 180 820 180 {lab=VSS}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=VIN}
C {iopin.sym} 600 -30 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=GATE}
C {ipin.sym} 560 100 0 0 {name=p4 lab=PD}
C {iopin.sym} 820 180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MND
w=4u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -100 0 0 {name=MP
w=1920u
l=0.5u
ng=192
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CC1
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=CC2
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CC3
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CC4
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -260 100 0 0 {name=CCA
model=cap_cmim
w=37u
l=37u
m=1
spiceprefix=X}
C {lab_pin.sym} -260 40 0 0 {name=l1 lab=GATE}
C {lab_pin.sym} -260 160 0 0 {name=l2 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 420 0 0 {name=MSW
w=10u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 340 420 0 0 {name=l3 lab=CTL}
C {lab_pin.sym} 480 420 2 0 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -100 0 0 {name=MREP
w=6u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 840 -100 0 0 {name=l5 lab=GATE}
C {lab_pin.sym} 960 -40 2 0 {name=l6 lab=CTL}
C {sg13g2_pr/rhigh.sym} 900 20 0 0 {name=RCTL
w=0.5u
l=55u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 80 0 0 {name=l7 lab=VSS}
C {lab_wire.sym} 380 480 0 0 {name=l8 lab=CB}
C {lab_pin.sym} 1100 -200 0 0 {name=l9 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -100 0 0 {name=MPI
w=4u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 0 0 0 {name=MNI
w=1u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1140 -50 0 0 {name=l10 lab=CTL}
C {lab_pin.sym} 1280 -50 2 0 {name=l11 lab=CTLB}
C {lab_pin.sym} 1240 60 2 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 530 0 0 {name=MSH
w=10u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 600 0 0 {name=l13 lab=GATE}
C {lab_pin.sym} 480 530 2 0 {name=l14 lab=VIN}
C {lab_pin.sym} 360 530 0 0 {name=l15 lab=CTLB}
