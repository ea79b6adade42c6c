v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA, NMOS pair with PMOS mirror load and NMOS tail} -200 -500 0 0 0.4 0.4 {}
T {gm/ID about 10, VGS leaves the tail
0.2 V at ss and -20 C} 120 -125 0 1 0.2 0.2 {}
T {matched to M1} 520 -125 0 0 0.2 0.2 {}
T {VDSAT 0.12 to 0.21 V, VIN - GATE
0.38 to 0.62 V at no load} 100 -335 0 1 0.2 0.2 {}
T {matched to M3} 540 -340 0 0 0.2 0.2 {}
T {power-down pull-ups,
L 0.5 um for 3.3 V of VGS} 720 -345 0 0 0.2 0.2 {}
T {10 uA, five NB units} 400 -45 0 0 0.2 0.2 {}
N -200 -380 -20 -380 {lab=VIN}
N -20 -380 20 -380 {lab=VIN}
N 20 -380 120 -380 {lab=VIN}
N 120 -380 180 -380 {lab=VIN}
N 180 -380 460 -380 {lab=VIN}
N 460 -380 520 -380 {lab=VIN}
N 180 -380 180 -330 {lab=VIN}
N 460 -380 460 -330 {lab=VIN}
N 120 -300 180 -300 {lab=VIN}
N 120 -380 120 -300 {lab=VIN}
N 460 -300 520 -300 {lab=VIN}
N 520 -380 520 -300 {lab=VIN}
N 220 -300 260 -300 {lab=MIR}
N 260 -300 420 -300 {lab=MIR}
N 260 -300 260 -240 {lab=MIR}
N 180 -270 180 -240 {lab=MIR}
N 180 -240 260 -240 {lab=MIR}
N 180 -240 180 -210 {lab=MIR}
N 180 -210 180 -170 {lab=MIR}
N -200 -210 -20 -210 {lab=MIR}
N -20 -210 180 -210 {lab=MIR}
N 460 -270 460 -240 {lab=GATE}
N 460 -240 460 -170 {lab=GATE}
N 460 -240 600 -240 {lab=GATE}
N 600 -240 700 -240 {lab=GATE}
N 700 -270 700 -240 {lab=GATE}
N 520 -380 700 -380 {lab=VIN}
N 700 -380 700 -330 {lab=VIN}
N 700 -300 760 -300 {lab=VIN}
N 760 -380 760 -300 {lab=VIN}
N 700 -380 760 -380 {lab=VIN}
N -20 -380 -20 -330 {lab=VIN}
N -20 -300 20 -300 {lab=VIN}
N 20 -380 20 -300 {lab=VIN}
N -20 -270 -20 -210 {lab=MIR}
N -200 -300 -60 -300 {lab=PDN}
N -200 -140 140 -140 {lab=FB}
N 500 -140 600 -140 {lab=VREF}
N 180 -140 220 -140 {lab=VSS}
N 420 -140 460 -140 {lab=VSS}
N 180 -110 180 -80 {lab=TAIL}
N 460 -110 460 -80 {lab=TAIL}
N 180 -80 320 -80 {lab=TAIL}
N 320 -80 460 -80 {lab=TAIL}
N 320 -80 320 -50 {lab=TAIL}
N -200 -20 280 -20 {lab=NB}
N 320 -20 380 -20 {lab=VSS}
N 380 -20 380 60 {lab=VSS}
N 320 10 320 60 {lab=VSS}
N -200 60 320 60 {lab=VSS}
N 320 60 380 60 {lab=VSS}
C {iopin.sym} -200 -380 0 1 {name=p1 lab=VIN}
C {iopin.sym} -200 60 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=FB}
C {ipin.sym} 600 -140 0 1 {name=p4 lab=VREF}
C {iopin.sym} -200 -210 0 1 {name=p5 lab=MIR}
C {opin.sym} 600 -240 0 0 {name=p6 lab=GATE}
C {ipin.sym} -200 -20 0 0 {name=p7 lab=NB}
C {ipin.sym} -200 -300 0 0 {name=p8 lab=PDN}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -300 0 0 {name=MPM
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -300 0 0 {name=MPG
w=4u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 -300 0 0 {name=l4 lab=PDN}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 1 {name=M3
w=32u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -300 0 0 {name=M4
w=32u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -140 0 0 {name=M1
w=8u
l=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -140 0 1 {name=M2
w=8u
l=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -20 0 0 {name=M5
w=40u
l=4u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -140 2 0 {name=l1 lab=VSS}
C {lab_pin.sym} 420 -140 0 0 {name=l2 lab=VSS}
C {lab_wire.sym} 260 -80 0 0 {name=l3 lab=TAIL}
T {end fingers of the M1/M2 row,
gated off} 200 180 0 0 0.2 0.2 {}
T {end fingers of the M3/M4 row,
gated off} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 200 0 0 {name=MDP
w=8u
l=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 180 170 0 0 {name=l20 lab=MIR}
C {lab_pin.sym} 140 200 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 180 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 180 200 2 0 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 200 0 0 {name=MDM
w=16u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l24 lab=VIN}
C {lab_pin.sym} 420 200 0 0 {name=l25 lab=VIN}
C {lab_pin.sym} 460 230 0 0 {name=l26 lab=MIR}
C {lab_pin.sym} 460 200 2 0 {name=l27 lab=VIN}
