v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Generated from jial_pass.cell by cells/draw.py} 0 -160 0 0 0.3 0.3 {}
T {Pass device and Miller capacitor} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VOUT}
C {ipin.sym} -200 80 0 0 {name=p2 lab=GATE}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MP
w=960u
l=0.5u
ng=96
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=VIN}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VIN}
T {VDSAT 0.31 V at 5 mA on every corner, Cgg 1.5 pF} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=CC1
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l5 lab=GATE}
C {lab_pin.sym} 460 30 0 0 {name=l6 lab=VOUT}
T {Cc of 29 pF in four units sets f_u with the OTA's Gm} 520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 0 0 0 {name=CC2
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=GATE}
C {lab_pin.sym} 820 30 0 0 {name=l8 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1180 0 0 0 {name=CC3
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l9 lab=GATE}
C {lab_pin.sym} 1180 30 0 0 {name=l10 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=CC4
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l11 lab=GATE}
C {lab_pin.sym} 100 230 0 0 {name=l12 lab=VOUT}
