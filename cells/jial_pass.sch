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
T {Supply-ripple feedforward, a common-gate
buffer returning the current that Cc needs} 960 -420 0 0 0.4 0.4 {}
T {CX, Cc plus 3.5% for the Cgd of MP
and GATE's wiring, top plates on S} 1850 -60 0 0 0.2 0.2 {}
T {weak inversion, gm sets the
buffer pole near 1.2 MHz at slow} 1540 -60 0 0 0.2 0.2 {}
T {long 4/10 units, low gm/ID
for noise, 8 over 5 of MNF} 1540 240 0 0 0.2 0.2 {}
T {8/8 units keep MSRC saturated
with 0.38 V across it at fast} 1580 -260 0 0 0.2 0.2 {}
T {one NB unit} 880 340 0 0 0.2 0.2 {}
T {copy of MC at 5/8 of its
current, so S sits at NF} 1040 40 0 1 0.2 0.2 {}
T {clamps S on a fast supply
edge, off in regulation} 1780 180 0 0 0.2 0.2 {}
T {holds MC off in power-down} 1240 340 0 1 0.2 0.2 {}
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
N 960 -300 1020 -300 {lab=VIN}
N 1020 -300 1060 -300 {lab=VIN}
N 1060 -300 1220 -300 {lab=VIN}
N 1220 -300 1260 -300 {lab=VIN}
N 1260 -300 1520 -300 {lab=VIN}
N 1520 -300 1560 -300 {lab=VIN}
N 1560 -300 1850 -300 {lab=VIN}
N 1850 -300 1950 -300 {lab=VIN}
N 1950 -300 2050 -300 {lab=VIN}
N 2050 -300 2150 -300 {lab=VIN}
N 2150 -300 2250 -300 {lab=VIN}
N 1020 -300 1020 -250 {lab=VIN}
N 1060 -300 1060 -220 {lab=VIN}
N 1020 -220 1060 -220 {lab=VIN}
N 1220 -300 1220 -250 {lab=VIN}
N 1260 -300 1260 -220 {lab=VIN}
N 1220 -220 1260 -220 {lab=VIN}
N 1520 -300 1520 -250 {lab=VIN}
N 1560 -300 1560 -220 {lab=VIN}
N 1520 -220 1560 -220 {lab=VIN}
N 1850 -300 1850 -230 {lab=VIN}
N 1950 -300 1950 -230 {lab=VIN}
N 2050 -300 2050 -230 {lab=VIN}
N 2150 -300 2150 -230 {lab=VIN}
N 2250 -300 2250 -230 {lab=VIN}
N 960 420 1020 420 {lab=VSS}
N 1020 420 1060 420 {lab=VSS}
N 1060 420 1220 420 {lab=VSS}
N 1220 420 1260 420 {lab=VSS}
N 1260 420 1360 420 {lab=VSS}
N 1360 420 1400 420 {lab=VSS}
N 1400 420 1520 420 {lab=VSS}
N 1520 420 1560 420 {lab=VSS}
N 1560 420 1720 420 {lab=VSS}
N 980 -220 960 -220 {lab=PF}
N 960 -220 960 -140 {lab=PF}
N 960 -140 1020 -140 {lab=PF}
N 1020 -190 1020 -140 {lab=PF}
N 1020 -140 1020 270 {lab=PF}
N 1020 -140 1160 -140 {lab=PF}
N 1160 -140 1460 -140 {lab=PF}
N 1180 -220 1160 -220 {lab=PF}
N 1160 -220 1160 -140 {lab=PF}
N 1480 -220 1460 -220 {lab=PF}
N 1460 -220 1460 -140 {lab=PF}
N 900 300 980 300 {lab=NB}
N 1020 330 1020 420 {lab=VSS}
N 1020 300 1060 300 {lab=VSS}
N 1060 300 1060 420 {lab=VSS}
N 1220 -190 1220 -60 {lab=VC}
N 1220 -60 1220 -30 {lab=VC}
N 1180 0 1160 0 {lab=VC}
N 1160 0 1160 -60 {lab=VC}
N 1160 -60 1220 -60 {lab=VC}
N 1220 -60 1360 -60 {lab=VC}
N 1360 -60 1440 -60 {lab=VC}
N 1440 -60 1440 0 {lab=VC}
N 1440 0 1480 0 {lab=VC}
N 1360 -60 1360 270 {lab=VC}
N 1220 0 1260 0 {lab=VSS}
N 1260 0 1260 200 {lab=VSS}
N 1220 200 1260 200 {lab=VSS}
N 1260 200 1260 420 {lab=VSS}
N 1220 30 1220 120 {lab=NF}
N 1220 120 1220 170 {lab=NF}
N 1180 200 1160 200 {lab=NF}
N 1160 200 1160 120 {lab=NF}
N 1160 120 1220 120 {lab=NF}
N 1220 230 1220 420 {lab=VSS}
N 1220 120 1440 120 {lab=NF}
N 1440 120 1440 200 {lab=NF}
N 1440 200 1480 200 {lab=NF}
N 1440 200 1440 260 {lab=NF}
N 1440 260 1660 260 {lab=NF}
N 1660 260 1660 200 {lab=NF}
N 1660 200 1680 200 {lab=NF}
N 1300 300 1320 300 {lab=PD}
N 1360 330 1360 420 {lab=VSS}
N 1360 300 1400 300 {lab=VSS}
N 1400 300 1400 420 {lab=VSS}
N 1520 -190 1520 -100 {lab=GATE}
N 1520 -100 1520 -30 {lab=GATE}
N 1520 0 1560 0 {lab=VSS}
N 1560 0 1560 200 {lab=VSS}
N 1520 200 1560 200 {lab=VSS}
N 1560 200 1560 420 {lab=VSS}
N 1520 230 1520 420 {lab=VSS}
N 1520 30 1520 100 {lab=S}
N 1520 100 1520 170 {lab=S}
N 1520 100 1720 100 {lab=S}
N 1720 100 1760 100 {lab=S}
N 1760 100 1800 100 {lab=S}
N 1800 100 1800 -120 {lab=S}
N 1800 -120 1850 -120 {lab=S}
N 1850 -120 1950 -120 {lab=S}
N 1950 -120 2050 -120 {lab=S}
N 2050 -120 2150 -120 {lab=S}
N 2150 -120 2250 -120 {lab=S}
N 1850 -120 1850 -170 {lab=S}
N 1950 -120 1950 -170 {lab=S}
N 2050 -120 2050 -170 {lab=S}
N 2150 -120 2150 -170 {lab=S}
N 2250 -120 2250 -170 {lab=S}
N 1720 100 1720 170 {lab=S}
N 1720 200 1760 200 {lab=S}
N 1760 200 1760 100 {lab=S}
N 1720 230 1720 420 {lab=VSS}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=VIN}
C {iopin.sym} 600 -30 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=GATE}
C {ipin.sym} 560 100 0 0 {name=p4 lab=PD}
C {ipin.sym} 900 300 0 0 {name=p5 lab=NB}
C {iopin.sym} 820 180 0 0 {name=p6 lab=VSS}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -220 0 0 {name=MPD
w=8u
l=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MNG
w=8u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -220 0 0 {name=MPC
w=40u
l=8u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MVC
w=100u
l=0.6u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNF
w=20u
l=10u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 300 0 0 {name=MVPD
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -220 0 0 {name=MSRC
w=64u
l=8u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MC
w=160u
l=0.6u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MS
w=32u
l=10u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 200 0 0 {name=MSC
w=8u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1850 -200 2 0 {name=CX1
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1950 -200 2 0 {name=CX2
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2050 -200 2 0 {name=CX3
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2150 -200 2 0 {name=CX4
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2250 -200 2 0 {name=CXT
model=cap_cmim
w=28u
l=28u
m=1
spiceprefix=X}
C {lab_pin.sym} 960 -300 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 960 420 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -100 0 1 {name=l3 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1300 300 0 0 {name=l4 sig_type=std_logic lab=PD}
C {lab_pin.sym} 960 -140 0 0 {name=l5 sig_type=std_logic lab=PF}
C {lab_pin.sym} 1440 -60 0 1 {name=l6 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1160 120 0 0 {name=l7 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1800 -120 0 0 {name=l8 sig_type=std_logic lab=S}
