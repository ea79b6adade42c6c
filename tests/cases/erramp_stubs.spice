* Linear stand-ins for the regulator's cells, for the two-port check of benches/erramp.sp.
* The core's transconductance has one pole at 2 MHz and its output a conductance and a
* capacitance, which the bench's two runs must take out. Feedback is negative: FB up, GATE up.
.param vdd=3.3
.subckt jial_core VIN VSS FB VREF GATE PD NB
g1 VSS n1 FB VREF 1
r1 n1 VSS 1
c1 n1 VSS {1/(2*3.14159265358979*2meg)}
g2 VSS GATE n1 VSS 40u
ro GATE VSS 20k
co GATE VSS 2p
rnb NB VSS 1meg
.ends
.subckt jial_pass VIN VOUT GATE PD NB VSS
gp VIN VOUT VIN GATE 1m
cgd GATE VOUT 1p
.ends
.subckt jial_divider VOUT FB VSS
rt VOUT FB 1.08meg
rb FB VSS 1meg
.ends
.subckt jial_cout VOUT VSS
c1 VOUT VSS 300p
.ends
