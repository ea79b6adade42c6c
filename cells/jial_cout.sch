v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Generated from jial_cout.cell by cells/draw.py} 0 -160 0 0 0.3 0.3 {}
T {Output capacitor, 300 pF of cap_cmim} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VOUT}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=VSS}
T {units under 75 um a side and 8 pF} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=C2
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l3 lab=VOUT}
C {lab_pin.sym} 460 30 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 820 0 0 0 {name=C3
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=VOUT}
C {lab_pin.sym} 820 30 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1180 0 0 0 {name=C4
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l7 lab=VOUT}
C {lab_pin.sym} 1180 30 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=C5
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l9 lab=VOUT}
C {lab_pin.sym} 100 230 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 200 0 0 {name=C6
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l11 lab=VOUT}
C {lab_pin.sym} 460 230 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 820 200 0 0 {name=C7
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l13 lab=VOUT}
C {lab_pin.sym} 820 230 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1180 200 0 0 {name=C8
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l15 lab=VOUT}
C {lab_pin.sym} 1180 230 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=C9
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l17 lab=VOUT}
C {lab_pin.sym} 100 430 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 400 0 0 {name=C10
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l19 lab=VOUT}
C {lab_pin.sym} 460 430 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 820 400 0 0 {name=C11
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l21 lab=VOUT}
C {lab_pin.sym} 820 430 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1180 400 0 0 {name=C12
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l23 lab=VOUT}
C {lab_pin.sym} 1180 430 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=C13
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l25 lab=VOUT}
C {lab_pin.sym} 100 630 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 600 0 0 {name=C14
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l27 lab=VOUT}
C {lab_pin.sym} 460 630 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 820 600 0 0 {name=C15
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l29 lab=VOUT}
C {lab_pin.sym} 820 630 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1180 600 0 0 {name=C16
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 1180 570 0 0 {name=l31 lab=VOUT}
C {lab_pin.sym} 1180 630 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 800 0 0 {name=C17
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=l33 lab=VOUT}
C {lab_pin.sym} 100 830 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 800 0 0 {name=C18
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 770 0 0 {name=l35 lab=VOUT}
C {lab_pin.sym} 460 830 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 820 800 0 0 {name=C19
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l37 lab=VOUT}
C {lab_pin.sym} 820 830 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1180 800 0 0 {name=C20
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 1180 770 0 0 {name=l39 lab=VOUT}
C {lab_pin.sym} 1180 830 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=C21
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 970 0 0 {name=l41 lab=VOUT}
C {lab_pin.sym} 100 1030 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 1000 0 0 {name=C22
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 970 0 0 {name=l43 lab=VOUT}
C {lab_pin.sym} 460 1030 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 820 1000 0 0 {name=C23
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l45 lab=VOUT}
C {lab_pin.sym} 820 1030 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1180 1000 0 0 {name=C24
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 1180 970 0 0 {name=l47 lab=VOUT}
C {lab_pin.sym} 1180 1030 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 1200 0 0 {name=C25
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 1170 0 0 {name=l49 lab=VOUT}
C {lab_pin.sym} 100 1230 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 1200 0 0 {name=C26
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l51 lab=VOUT}
C {lab_pin.sym} 460 1230 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 820 1200 0 0 {name=C27
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l53 lab=VOUT}
C {lab_pin.sym} 820 1230 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1180 1200 0 0 {name=C28
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 1180 1170 0 0 {name=l55 lab=VOUT}
C {lab_pin.sym} 1180 1230 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 1400 0 0 {name=C29
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 1370 0 0 {name=l57 lab=VOUT}
C {lab_pin.sym} 100 1430 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 1400 0 0 {name=C30
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 1370 0 0 {name=l59 lab=VOUT}
C {lab_pin.sym} 460 1430 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 820 1400 0 0 {name=C31
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l61 lab=VOUT}
C {lab_pin.sym} 820 1430 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1180 1400 0 0 {name=C32
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 1180 1370 0 0 {name=l63 lab=VOUT}
C {lab_pin.sym} 1180 1430 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 1600 0 0 {name=C33
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 1570 0 0 {name=l65 lab=VOUT}
C {lab_pin.sym} 100 1630 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 1600 0 0 {name=C34
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 1570 0 0 {name=l67 lab=VOUT}
C {lab_pin.sym} 460 1630 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 820 1600 0 0 {name=C35
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l69 lab=VOUT}
C {lab_pin.sym} 820 1630 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1180 1600 0 0 {name=C36
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 1180 1570 0 0 {name=l71 lab=VOUT}
C {lab_pin.sym} 1180 1630 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 1800 0 0 {name=C37
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 1770 0 0 {name=l73 lab=VOUT}
C {lab_pin.sym} 100 1830 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 1800 0 0 {name=C38
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 460 1770 0 0 {name=l75 lab=VOUT}
C {lab_pin.sym} 460 1830 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 820 1800 0 0 {name=C39
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l77 lab=VOUT}
C {lab_pin.sym} 820 1830 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1180 1800 0 0 {name=C40
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 1180 1770 0 0 {name=l79 lab=VOUT}
C {lab_pin.sym} 1180 1830 0 0 {name=l80 lab=VSS}
