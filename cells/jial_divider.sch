v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Generated from jial_divider.cell by cells/draw.py} 0 -160 0 0 0.3 0.3 {}
T {Feedback divider, 27 over 25 rhigh units} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VOUT}
C {opin.sym} -200 40 0 0 {name=p1 lab=FB}
C {iopin.sym} -200 80 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rhigh.sym} 100 0 0 0 {name=RT1
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=T1}
T {unit of 336 um2, ratio error 0.04% sigma over 52 units} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 460 0 0 0 {name=RT2
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 -30 0 0 {name=l3 lab=T1}
C {lab_pin.sym} 460 30 0 0 {name=l4 lab=T2}
C {sg13g2_pr/rhigh.sym} 820 0 0 0 {name=RT3
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=T2}
C {lab_pin.sym} 820 30 0 0 {name=l6 lab=T3}
C {sg13g2_pr/rhigh.sym} 1180 0 0 0 {name=RT4
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1180 -30 0 0 {name=l7 lab=T3}
C {lab_pin.sym} 1180 30 0 0 {name=l8 lab=T4}
C {sg13g2_pr/rhigh.sym} 100 200 0 0 {name=RT5
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 170 0 0 {name=l9 lab=T4}
C {lab_pin.sym} 100 230 0 0 {name=l10 lab=T5}
C {sg13g2_pr/rhigh.sym} 460 200 0 0 {name=RT6
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 170 0 0 {name=l11 lab=T5}
C {lab_pin.sym} 460 230 0 0 {name=l12 lab=T6}
C {sg13g2_pr/rhigh.sym} 820 200 0 0 {name=RT7
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 820 170 0 0 {name=l13 lab=T6}
C {lab_pin.sym} 820 230 0 0 {name=l14 lab=T7}
C {sg13g2_pr/rhigh.sym} 1180 200 0 0 {name=RT8
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1180 170 0 0 {name=l15 lab=T7}
C {lab_pin.sym} 1180 230 0 0 {name=l16 lab=T8}
C {sg13g2_pr/rhigh.sym} 100 400 0 0 {name=RT9
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 370 0 0 {name=l17 lab=T8}
C {lab_pin.sym} 100 430 0 0 {name=l18 lab=T9}
C {sg13g2_pr/rhigh.sym} 460 400 0 0 {name=RT10
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 370 0 0 {name=l19 lab=T9}
C {lab_pin.sym} 460 430 0 0 {name=l20 lab=T10}
C {sg13g2_pr/rhigh.sym} 820 400 0 0 {name=RT11
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 820 370 0 0 {name=l21 lab=T10}
C {lab_pin.sym} 820 430 0 0 {name=l22 lab=T11}
C {sg13g2_pr/rhigh.sym} 1180 400 0 0 {name=RT12
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1180 370 0 0 {name=l23 lab=T11}
C {lab_pin.sym} 1180 430 0 0 {name=l24 lab=T12}
C {sg13g2_pr/rhigh.sym} 100 600 0 0 {name=RT13
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 570 0 0 {name=l25 lab=T12}
C {lab_pin.sym} 100 630 0 0 {name=l26 lab=T13}
C {sg13g2_pr/rhigh.sym} 460 600 0 0 {name=RT14
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 570 0 0 {name=l27 lab=T13}
C {lab_pin.sym} 460 630 0 0 {name=l28 lab=T14}
C {sg13g2_pr/rhigh.sym} 820 600 0 0 {name=RT15
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 820 570 0 0 {name=l29 lab=T14}
C {lab_pin.sym} 820 630 0 0 {name=l30 lab=T15}
C {sg13g2_pr/rhigh.sym} 1180 600 0 0 {name=RT16
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1180 570 0 0 {name=l31 lab=T15}
C {lab_pin.sym} 1180 630 0 0 {name=l32 lab=T16}
C {sg13g2_pr/rhigh.sym} 100 800 0 0 {name=RT17
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 770 0 0 {name=l33 lab=T16}
C {lab_pin.sym} 100 830 0 0 {name=l34 lab=T17}
C {sg13g2_pr/rhigh.sym} 460 800 0 0 {name=RT18
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 770 0 0 {name=l35 lab=T17}
C {lab_pin.sym} 460 830 0 0 {name=l36 lab=T18}
C {sg13g2_pr/rhigh.sym} 820 800 0 0 {name=RT19
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 820 770 0 0 {name=l37 lab=T18}
C {lab_pin.sym} 820 830 0 0 {name=l38 lab=T19}
C {sg13g2_pr/rhigh.sym} 1180 800 0 0 {name=RT20
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1180 770 0 0 {name=l39 lab=T19}
C {lab_pin.sym} 1180 830 0 0 {name=l40 lab=T20}
C {sg13g2_pr/rhigh.sym} 100 1000 0 0 {name=RT21
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 970 0 0 {name=l41 lab=T20}
C {lab_pin.sym} 100 1030 0 0 {name=l42 lab=T21}
C {sg13g2_pr/rhigh.sym} 460 1000 0 0 {name=RT22
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 970 0 0 {name=l43 lab=T21}
C {lab_pin.sym} 460 1030 0 0 {name=l44 lab=T22}
C {sg13g2_pr/rhigh.sym} 820 1000 0 0 {name=RT23
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 820 970 0 0 {name=l45 lab=T22}
C {lab_pin.sym} 820 1030 0 0 {name=l46 lab=T23}
C {sg13g2_pr/rhigh.sym} 1180 1000 0 0 {name=RT24
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1180 970 0 0 {name=l47 lab=T23}
C {lab_pin.sym} 1180 1030 0 0 {name=l48 lab=T24}
C {sg13g2_pr/rhigh.sym} 100 1200 0 0 {name=RT25
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 1170 0 0 {name=l49 lab=T24}
C {lab_pin.sym} 100 1230 0 0 {name=l50 lab=T25}
C {sg13g2_pr/rhigh.sym} 460 1200 0 0 {name=RT26
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 1170 0 0 {name=l51 lab=T25}
C {lab_pin.sym} 460 1230 0 0 {name=l52 lab=T26}
C {sg13g2_pr/rhigh.sym} 820 1200 0 0 {name=RT27
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 820 1170 0 0 {name=l53 lab=T26}
C {lab_pin.sym} 820 1230 0 0 {name=l54 lab=FB}
C {sg13g2_pr/rhigh.sym} 1180 1200 0 0 {name=RB1
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1180 1170 0 0 {name=l55 lab=FB}
C {lab_pin.sym} 1180 1230 0 0 {name=l56 lab=B1}
C {sg13g2_pr/rhigh.sym} 100 1400 0 0 {name=RB2
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 1370 0 0 {name=l57 lab=B1}
C {lab_pin.sym} 100 1430 0 0 {name=l58 lab=B2}
C {sg13g2_pr/rhigh.sym} 460 1400 0 0 {name=RB3
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 1370 0 0 {name=l59 lab=B2}
C {lab_pin.sym} 460 1430 0 0 {name=l60 lab=B3}
C {sg13g2_pr/rhigh.sym} 820 1400 0 0 {name=RB4
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 820 1370 0 0 {name=l61 lab=B3}
C {lab_pin.sym} 820 1430 0 0 {name=l62 lab=B4}
C {sg13g2_pr/rhigh.sym} 1180 1400 0 0 {name=RB5
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1180 1370 0 0 {name=l63 lab=B4}
C {lab_pin.sym} 1180 1430 0 0 {name=l64 lab=B5}
C {sg13g2_pr/rhigh.sym} 100 1600 0 0 {name=RB6
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 1570 0 0 {name=l65 lab=B5}
C {lab_pin.sym} 100 1630 0 0 {name=l66 lab=B6}
C {sg13g2_pr/rhigh.sym} 460 1600 0 0 {name=RB7
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 1570 0 0 {name=l67 lab=B6}
C {lab_pin.sym} 460 1630 0 0 {name=l68 lab=B7}
C {sg13g2_pr/rhigh.sym} 820 1600 0 0 {name=RB8
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 820 1570 0 0 {name=l69 lab=B7}
C {lab_pin.sym} 820 1630 0 0 {name=l70 lab=B8}
C {sg13g2_pr/rhigh.sym} 1180 1600 0 0 {name=RB9
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1180 1570 0 0 {name=l71 lab=B8}
C {lab_pin.sym} 1180 1630 0 0 {name=l72 lab=B9}
C {sg13g2_pr/rhigh.sym} 100 1800 0 0 {name=RB10
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 1770 0 0 {name=l73 lab=B9}
C {lab_pin.sym} 100 1830 0 0 {name=l74 lab=B10}
C {sg13g2_pr/rhigh.sym} 460 1800 0 0 {name=RB11
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 1770 0 0 {name=l75 lab=B10}
C {lab_pin.sym} 460 1830 0 0 {name=l76 lab=B11}
C {sg13g2_pr/rhigh.sym} 820 1800 0 0 {name=RB12
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 820 1770 0 0 {name=l77 lab=B11}
C {lab_pin.sym} 820 1830 0 0 {name=l78 lab=B12}
C {sg13g2_pr/rhigh.sym} 1180 1800 0 0 {name=RB13
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1180 1770 0 0 {name=l79 lab=B12}
C {lab_pin.sym} 1180 1830 0 0 {name=l80 lab=B13}
C {sg13g2_pr/rhigh.sym} 100 2000 0 0 {name=RB14
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 1970 0 0 {name=l81 lab=B13}
C {lab_pin.sym} 100 2030 0 0 {name=l82 lab=B14}
C {sg13g2_pr/rhigh.sym} 460 2000 0 0 {name=RB15
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 1970 0 0 {name=l83 lab=B14}
C {lab_pin.sym} 460 2030 0 0 {name=l84 lab=B15}
C {sg13g2_pr/rhigh.sym} 820 2000 0 0 {name=RB16
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 820 1970 0 0 {name=l85 lab=B15}
C {lab_pin.sym} 820 2030 0 0 {name=l86 lab=B16}
C {sg13g2_pr/rhigh.sym} 1180 2000 0 0 {name=RB17
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1180 1970 0 0 {name=l87 lab=B16}
C {lab_pin.sym} 1180 2030 0 0 {name=l88 lab=B17}
C {sg13g2_pr/rhigh.sym} 100 2200 0 0 {name=RB18
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 2170 0 0 {name=l89 lab=B17}
C {lab_pin.sym} 100 2230 0 0 {name=l90 lab=B18}
C {sg13g2_pr/rhigh.sym} 460 2200 0 0 {name=RB19
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 2170 0 0 {name=l91 lab=B18}
C {lab_pin.sym} 460 2230 0 0 {name=l92 lab=B19}
C {sg13g2_pr/rhigh.sym} 820 2200 0 0 {name=RB20
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 820 2170 0 0 {name=l93 lab=B19}
C {lab_pin.sym} 820 2230 0 0 {name=l94 lab=B20}
C {sg13g2_pr/rhigh.sym} 1180 2200 0 0 {name=RB21
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1180 2170 0 0 {name=l95 lab=B20}
C {lab_pin.sym} 1180 2230 0 0 {name=l96 lab=B21}
C {sg13g2_pr/rhigh.sym} 100 2400 0 0 {name=RB22
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 2370 0 0 {name=l97 lab=B21}
C {lab_pin.sym} 100 2430 0 0 {name=l98 lab=B22}
C {sg13g2_pr/rhigh.sym} 460 2400 0 0 {name=RB23
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 2370 0 0 {name=l99 lab=B22}
C {lab_pin.sym} 460 2430 0 0 {name=l100 lab=B23}
C {sg13g2_pr/rhigh.sym} 820 2400 0 0 {name=RB24
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 820 2370 0 0 {name=l101 lab=B23}
C {lab_pin.sym} 820 2430 0 0 {name=l102 lab=B24}
C {sg13g2_pr/rhigh.sym} 1180 2400 0 0 {name=RB25
w=14u
l=24u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1180 2370 0 0 {name=l103 lab=B24}
C {lab_pin.sym} 1180 2430 0 0 {name=l104 lab=VSS}
