v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass device and Miller capacitor} -300 -320 0 0 0.4 0.4 {}
T {VDSAT at most 0.25 V at 5 mA,
Cgg 2.3 to 3.5 pF, wide so that the
5 mA step needs little more drive} 540 -120 0 0 0.2 0.2 {}
T {discharges VOUT in power-down,
L 1 um for 3.3 V of VGS} 780 60 0 0 0.2 0.2 {}
T {Cc of 29 pF in four units,
sets f_u with the OTA Gm} 280 70 0 0 0.2 0.2 {}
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
N 440 -30 440 30 {lab=VOUT}
N 440 30 440 130 {lab=VOUT}
N 440 130 440 230 {lab=VOUT}
N 440 230 440 330 {lab=VOUT}
N 440 -30 600 -30 {lab=VOUT}
N 200 30 440 30 {lab=VOUT}
N 200 130 440 130 {lab=VOUT}
N 200 230 440 230 {lab=VOUT}
N 200 330 440 330 {lab=VOUT}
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
