Design notes
============

Each design failure met while building the regulator, with its cause and its fix.
Figures come from ``signoff sim`` or ``signoff run`` on ``signoff/jial.toml`` unless a note
says otherwise. The notes "Operating points on the extracted core", "Drawing the core" and those after
it use the core's netlist extracted from its layout, with the pass device, divider and
output capacitor from their schematics; the others use the schematic.

Compound zero above its budget
------------------------------

The first injector had 270 kOhm (rhigh 0.5 um by 100 um) between its sources, which put
the compound zero at 20.4 kHz at tt against the 16.7 kHz budget (a sixth of the 100 kHz
crossover). The injector's transconductance was about 6 uS. The resistor was lengthened to
150 um (400 kOhm), which gives about 4.5 uS and a zero of 14 kHz at tt, 9.7 kHz at slow and
22 kHz at fast. The phase margin at 50 uA rose by about 3 deg.

Offset of a degenerated OpAmp pair
----------------------------------

The plan lowered the OpAmp's first-stage gm by degenerating its input pair with rhigh. Worked
through, the resistor mismatch adds I*R times its spread to the offset: for the gm the plan
asked for, 0.5 V across resistors of 0.6% spread gives about 3 mV, which alone breaks the 2 mV
row. An NMOS pair with that drop would also leave its tail under 0.2 V at ss -20 C. The design
keeps the OpAmp pair undegenerated and PMOS (no body effect, 4.5 mV um against 7 mV um), loaded it
with a long, low-gm/ID NMOS mirror, and put the degeneration in the injector instead, where
no DC current flows through the resistor at balance. The 40-sample offset sigma is 0.81 mV.

Devices beyond the kit's cell limits
------------------------------------

The first OpAmp load used l=32u and the first output capacitor used 74.5 um units (8.34 pF),
with C_M as one 80 um unit (9.6 pF). The kit's cells stop at l=10u for hv MOS and at 8 pF for
cap_cmim, so none of these could have been drawn. The loads are now three series devices of
l=10u, the output capacitor 40 units of 70.7 um (7.5 pF) and C_M two units of 57 um.

In plain ngspice runs of the bias cell alone, a single always-on pull-up of w=0.3u l=200u and an MN2 of 160 fingers hit the
same limits. The pull-up is eight series devices of l=10u (0.24 to 0.46 uA over the corners)
and MN2 is two instances of 80 fingers.

Start-up kick too strong
------------------------

In the same runs of the bias cell, a kick device of w=1u l=1u pulled 100 uA out of the mirror line in the zero-state start, 25
times the branch current. At w=0.3u l=10u the peak stays under 2.7 times the final current
at every corner and the reference settles within 1.3 us.

Dropout sweep too short
-----------------------

The dropout deck first swept VIN from 3.3 V down to 2.6 V, as the plan's port table gives.
The output still held 2.496 V at 2.6 V, so no 1% point existed and the bench printed nothing.
The 960 um pass device had about 10 Ohm of on-resistance at 5 mA with the gate pulled low.
The sweep now reaches 2.3 V. The dropout at slow was 48 mV, and is 24 mV with the 1920 um
device of the load-step note below.

Zero-state start did not converge
---------------------------------

In the start-up bench, the copy of the regulator that starts from the zero-current state has
its reference gate lines held off by ``.ic`` for the operating point. With no bias, the
amplifier's inner nodes have no DC path, and at tt with 50 uA and 100 pF the operating point
failed (gmin and source stepping both gave up). The deck now sets ``rshunt=1e12``, which ties
every node to ground through 1 TOhm. That draws picoamperes, far below the 1 uA row, and the
planted start-up fault still leaves the reference dead.

Start-up and line-step overshoot
--------------------------------

The first start-up bench ramped VREF together with VIN, and the output peaked at most 130 mV
high. With VREF already present, as a reference from elsewhere on the chip would be, the
output follows VIN once it passes 2.496 V and peaks 442 to 492 mV high at tt and fast with
50 uA (54 mV at slow with 5 mA). A VIN step from 2.3 V to 3.0 V in 1 us gives about 450 mV.
The cause is the supply rejection above the crossover, 1.5 to 5 dB at 100 kHz. This note first
said that Cc holds the gate to VOUT rather than to VIN. The mechanism is the other way round
(supply rejection at 100 kHz, below): GATE follows VIN, and the current that Cc then needs must
come from the OTA, whose 10 uA slews the 29 pF of Cc at about 0.3 V/us, no faster than the
10 us ramp. The locked start-up rows are still met, because the output
settles within 35 us. Three changes were tried in scratch runs of the start-up bench with VREF
present, at tt and fast with 50 uA and 100 pF:

- A dead-zone boost: an NMOS pair at FB and VREF on one 2 uA NB unit, whose FB-side current
  above 1.5 uA is mirrored 40 times into GATE, so it acts once FB is about 40 mV above VREF.
  The tt peak fell from 2.94 V to 2.76 V and the fast one from 2.99 V to 2.82 V.
- The same boost with its threshold lowered to about 20 mV (1.25 uA): 2.69 V at tt and
  2.74 V at fast.
- The lower threshold with a mirror ratio of 80: 2.71 V at tt and 2.73 V at fast.

Even the best boost leaves about 200 mV, and it adds a high-gain path that needs its own
stability work, so it is not in this build. The two overshoot rows are own stretch rows and
stand in ``signoff/pending`` with their best figures.

Settling at slow
----------------

At slow and 5 mA the output enters 1% 34.8 us after the ramp starts. While the OpAmp is
saturated the injector holds its full 2 uA against the OTA, which leaves the output about
2% high, and once the OpAmp is linear the rest decays with the compound zero's time constant
(about 16 us at slow). Tried at slow and 5 mA:

- A diode clamp across C_M (two NMOS, w=1u l=1u): settling stayed at 34.8 us, and recovery
  from 2.3 V slowed from 24.1 us to 28.9 us.
- With the first bench form (VREF ramped with VIN, 43.0 us): an NMOS clamp at the OpAmp's
  output with its gate at VREF gave 43.0 us, and half the C_M with twice the injector
  resistor gave 43.7 us. Injector tails of 0.5 uA lowered the plateau to about 1% but
  lengthened settling to 61 us, because the zero moved down with the injector's gm.

The design keeps the 1 uA tails and no clamp.

OTA tail and mirror near the triode edge
----------------------------------------

Read as VDS minus VDSAT from the operating point, the OTA tail (five NB units of w=2u
l=4u, W/L of 2.5) came within 0.023 V of the triode edge at fast, where it carries 18 uA
with a VDSAT of 0.35 V. The mirror's output device M4 (w=8u l=2u) had 0.081 V left at fast
with no load, because GATE then sits only one pass-device VSG below VIN. Every NB unit is
now four times wider (w=8u l=4u, so the tail is w=40u in five fingers and the injector
tails w=8u l=8u), and so are M3 and M4 (w=32u l=2u in four fingers). The currents
are unchanged. From ``signoff sim`` of the reg bench on the schematic, the tail keeps
0.156 V at fast and 0.195 V at tt, and M4 0.205 V at fast with no load.

Supply rejection at 100 kHz
---------------------------

This note first read: above the crossover Cc holds GATE to VOUT, so the pass device sees the
whole supply ripple as VSG and the loop has no gain left to fight it. That diagnosis was wrong.
Above about 1 kHz the loop holds VSG nearly constant, so GATE follows VIN: on the schematic at
5 mA, GATE/VIN is 1.008 at 100 kHz and VSG/VIN 0.010 (review runs of the psrr bench, 1.007 to
1.015 at 5 mA and 1.07 to 1.08 at 50 uA over the corners). Cc then carries s*Cc*vin into VOUT,
and only the OTA can return that current to GATE, by letting FB carry an error, so::

    vout/vin = sCc / (sCc + Gm*beta) = 1 / (1 + T)

at every load, gds and column load below the output pole (tt, 5 mA: |1 + 1.17 at -100 deg|
gives 2.9 dB, as measured). A longer pass device (3840/2 um gave 2.90 dB against 2.98 dB at
tt) and a 10 pF capacitor from GATE to VIN (2.96 dB) leave it unchanged, as the formula says.
Reaching 20 dB at 100 kHz and 5 mA therefore needs either a loop gain of about ten there,
which is a crossover near 1 MHz at 5 mA, or the current s*Cc*vin delivered to GATE from
elsewhere (supply-ripple feedforward, below). The attempts of this note and the next took the
first way. The output pole at
5 mA lies near 13 MHz, so the room is there. Three attempts were made, each from scratch runs
of the psrr and loop benches on the schematic (``signoff sim``), first at tt and then at all
three corners:

- A load-following OTA tail. A replica of the pass device (w=12u l=0.5u, 1/80) fed an NMOS
  mirror in parallel with the tail, which was cut to 6 uA, and the pair grew to w=80u l=2u
  so that it stays near weak inversion at 30 uA a side. At tt the 100 kHz rejection rose to
  20.3 dB with 65.7 dB at 1 kHz and 65.7 deg of margin at 5 mA. At 500 uA the phase below
  the crossover fell to 30 deg under -180 deg (pm_low of -30 deg). The replica makes the
  tail current a function of GATE, and any imbalance of the pair multiplies it, which puts
  a conductance of either sign on GATE. It was negative there, so the OTA path gained a
  right-half-plane pole near 1 Hz.
- The same, with M4 6% wider than M3 so that the imbalance, and with it the conductance,
  always has the restoring sign, and injector tails of 2 uA to carry the extra injection.
  pm_low stayed above 7 deg at every corner and load, and the rejection at 100 kHz was
  20.4 dB at tt, 19.8 dB at slow and 21.1 dB at fast. At slow and 5 mA the injection needed
  exceeded its bound, so the OpAmp saturated, VOUT sat 1.6 mV low and the compound zero
  could no longer be measured.
- The same, with injector tails that also follow the replica (a tenth of the OTA's
  load-following current), which kept the OpAmp linear at slow (compound zero 8.1 kHz).
  The tails' common-mode current then reaches GATE through the wider M4, and pm_low fell
  to -85 deg at tt and -88 deg at slow with 5 mA. The no-load operating point at slow did
  not converge.

None of the three keeps every other row, so the design keeps the fixed 10 uA tail. The best
figure is 20.4 dB at tt and 19.8 dB at slow (the second attempt), and the row stays pending.
A load-following bias still looks like the way to this row, but it needs an injector whose
range scales with the tail without adding a common-mode path to GATE.

Supply rejection at 100 kHz, second round
-----------------------------------------

Once the specification was built, three more attempts were made. Each started from scratch
runs of one bench at one corner on the schematic (``signoff sim ... --schematic``), and the
third was run through the whole ``signoff run signoff/jial.toml`` on the extracted core.

- A load-following bias that scales every current reaching MIR and GATE together. A second
  bias line took 2 uA from the bias mirror plus the current of a 1/320 replica of the pass
  device (w=6u l=0.5u) and fed the OTA tail and the injector tails alike, with l=1u units for
  headroom and the OTA pair widened to w=32u. At tt the crossover at 5 mA rose to 816 kHz and
  the rejection at 100 kHz to 18.4 dB, but pm_low fell to -74 deg at 500 uA and -83 deg at
  5 mA. Scaling cannot cancel the conductance that the tail puts on GATE, because the
  degenerated injector's differential current is set by its input over RD and not by its
  tail. With the injector tails left on NB the figures were the same. With RD shorted the
  injector swamped the OTA (crossover 168 kHz at 5 mA).
- A load-switched Miller capacitor. Cc was split into Cc_a (2.05 pF, 37 um by 37 um) from
  GATE to VOUT and Cc_b (the four 29.4 pF units) from GATE to a plate CB, which a PMOS switch
  MSW (w=10u l=0.5u) tied to VOUT. A 1/320 replica of the pass device fed rhigh (w=0.5u
  l=55u) at the switch's gate, so MSW opened at heavy load. A capacitor carries no DC
  current, so the control put no conductance on GATE, and every device sat in jial_pass.
  In scratch runs the crossover at 5 mA rose to 0.99, 1.41 and 1.99 MHz at slow, tt and
  fast, with 51.7 deg of margin and 11.3 dB of gain margin at fast, and the rejection at
  100 kHz reached 20.1, 23.4 and 26.7 dB. The load step improved to 174 to 210 mV down and
  68 to 165 mV up. But CB floated while MSW was open and kept the charge that Cc_b had when
  it opened. When MSW closed on a falling load, Cc_b put the difference onto GATE. A load
  drop 60 us after waking into 5 mA moved VOUT by 1.41 to 1.62 V at tt, and the dip after a
  50 uA to 5 mA step fell back was 196 to 205 mV. A 2 MOhm bleed from CB to VOUT still left
  0.93 to 0.99 V and cut the rejection at slow to 19.96 dB.
- The same, with a second PMOS MSH (w=10u l=0.5u) that shorted CB to GATE while MSW was
  open, driven through an inverter from the switch's gate. Cc_b then held no charge from an
  earlier load, and at tt the load drop after waking fell to 211 to 216 mV (present circuit
  271 to 276 mV). The whole run on the extracted core gave 20.08, 23.31 and 26.74 dB at
  100 kHz and 5 mA at slow, tt and fast, 175 to 210 mV of undershoot and 70 to 216 mV of
  overshoot for the load step, and 36 to 135 mV for the 0.3 V supply step at 5 mA. It failed
  three rows. The dip after the load fell back reached 292.5 mV at slow, because at 3.0 V
  Cc_b closes onto GATE with 0.3 to 0.4 V across it. The model's crossover error reached
  98.9% at fast, where the switch's threshold sits at the edge of 5 mA and the fitted
  threshold does not. The model's undershoot at slow rose to 364 mV. The review of this
  plan also showed a limit cycle of about 370 mV peak to peak near the threshold at 3.0 V
  (doc/design_review.rst, M1) and a threshold that spreads from 2.0 mA to above 5 mA over
  the corners (M2).

None of the three is kept. The best figure for the 100 kHz row is 20.08 dB at slow, from the
third attempt. A switched Miller capacitor would need a threshold set by comparing the
replica's current with a bias current, hysteresis wider than the recovery's excursion, and a
closing that spreads Cc_b's charge over tens of microseconds, each proved by benches at
3.0 V that step, ramp, wake and leave dropout into the threshold load.

Operating points on the extracted core
--------------------------------------

The reg, start-up and offset benches read the OTA tail's and M4's VDSAT and MN1's current
from device probes. Extraction renumbers the core's devices, so those probes no longer
exist, while its nets keep their schematic names. Each bench now holds replicas of these
devices (``benches/sense.inc``), sized as the originals, whose terminals are driven by
voltage-controlled sources from the core's nets. MN1 is a diode, so its replica carries
exactly the reference current. A test in ``tests/test_benches.py`` holds the replicas to the
sizes in the schematics.

Output accuracy row
-------------------

The first form of the VOUT accuracy row printed VOUT itself in mV with a limit of 7.5 mV on
its 3-sigma spread. The 3sigma statistic judges the mean plus and minus 3 sigma against the
row's limits, so it read 2490.9 to 2502.1 mV against 7.5 mV. The offset bench now prints
VOUT less 2.496 V, and the row holds that band within plus and minus 7.5 mV, which is the
accuracy a user sees (the mean's own error included).

Leaf schematics redrawn
-----------------------

The leaf cells were first written as grids of unconnected symbols from text descriptions.
jial_ota, jial_opamp, jial_bias and jial_pass are now drawn by hand in xschem, and
``cells/arrays.py`` writes the divider and capacitor arrays directly as schematics. The
new netlists were checked once against those of the generated schematics, saved before the
change. A script compared each ``build/CELL.spice`` line by line: the ``.subckt`` line and
port order, and for every device its name, terminal nets, model and parameters. All six
cells match device for device and net for net (142 devices), and sorted line by line every
netlist and the core's LVS netlist are identical. Only the order of the device lines
changed.

Drawing the core
----------------

The core is drawn by ``layout/jial_core.py`` in 152.6 um by 157.5 um (24,038 um2, the
figure ``jial_core.area_um2`` of ``signoff run signoff/jial_core.toml``). The beta
multiplier's array takes the bottom 57 um, the OTA, injector and OpAmp sit above it, the
two 57 um C_M units lie side by side on top, and RD runs along the top edge between its
Metal2 returns and a dummy. These problems were met on the way to a clean DRC and an LVS
match in the first drawing:

- Dummy fingers first had their gates unconnected, and LVS counted them as extra devices.
  Gate, drain and source of every dummy were then joined to its rail on Metal1, and LVS
  dropped them as shorted. Those island dummies gave one half of each pair every row end
  (design review, E1); the dummies are now gated-off end fingers of the same active area,
  their inner strip on a device net, so they stand in the schematics.
- PMOS cells placed 0.6 um apart left a pSD gap under 0.31 um (pSD.b). The gap is filled
  with pSD.
- The inner source and drain strips of the 0.3 um pull-up stack were too small for the
  Metal1 area rule (M1.d, seven errors). They are lengthened to 0.6 um.
- A via placed 0.2 um beside a strip of its own net left a 0.06 um notch (M1.b, M2.b). Vias
  now sit on the strip itself.
- The VIN riser's via missed the ntap1 Metal1, which starts 0.16 um in from the tap's end,
  so LVS found the OTA's NWell as a net of its own. The via sits on the tap's metal now.
- A finger's outer strip lies outside the poly span, so a gate bar drawn only over the poly
  missed the diode joins. Gate bars span the strips of the fingers they join.
- The ntap1 cell draws nBuLay around itself, so it is made 1 um wide (NBL.a).
- One ThickGateOx shape covers every device and tap, which keeps the TGO spacing rules out
  of play.
- RD (0.5 um by 150 um) was first fifteen 10 um rhigh segments in series, which LVS merges
  back into one resistor. It is now one straight resistor (see the operating point of the
  extracted core below).

Matching redraw of the core
---------------------------

The core was redrawn once for the settled circuit to repair the matching findings E1 to E7
of the design review: dummies as end fingers of each matched row, the OpAmp's load stacks
crossed over two rows, MN1 inside the beta multiplier's rows, RD with a dummy, a tie row and
returns beside it, the OpAmp pair's risers mirrored, and the injector pair and its tails
drawn as common-centroid sets. The area grew by 1.8% (23,609 to 24,038 um2), most of it the
dummy resistor and tie row above RD. Met on the way:

- A VIN strip of the OTA mirror ended 0.07 um from the end of the ntap1's Metal1 (M1.b).
  The tap is 0.5 um longer.
- Two vias 0.1 um apart on the 0.3 um OUT line left a notch between their pads (M2.b), and
  the VREF via stack of the OTA pair met its bus through a 0.3 um stub (M4.b). Both lines
  are as wide as a via pad, 0.38 um.
- The centroid check found the upper stack row's VSS strip on a net of its own: it reached
  a tie row that met VSS only through the substrate. Magic joins the two through the
  substrate and LVS passed, but the tie row is now on VSS by Metal1 too.
- The stacks' second branches (Y3, Y4, X3, X4, O3, O4) get the same nodesets as the first.
  The stacks' inner nodes are shared diffusion with no wire, so the extracted netlist names
  none of them, and ngspice ignores those nodesets on the extracted core, as it did for the
  first branches in the drawing before.

Earlier layout changes (dummy gates, a segmented RD) had made Newton fail on the extracted
core, so the redraw was checked bench by bench. The whole ``signoff run
signoff/jial.toml`` on the redrawn core reads SIGNOFF PASS, and a whole run of the previous
drawing (commit ca283eb, in a separate checkout on this machine) was made beside it. Their
ngspice logs agree on how every one of the 170 runs reached its operating point: the same
benches take the 1 ms transient start, and the dropout sweep at slow falls back from Newton
through gmin and source stepping to the transient in both. The one change is the load sweep
at slow, which needed that fallback on the previous drawing and now converges by Newton from
the nodesets. No run stopped.

The figures moved within their noise (phase margin 65.14 to 65.21 deg, load-step fall 260.0
mV in both, quiescent current 50.85 to 50.79 uA, LU.b distance 11.5 to 11.36 um), except the
offset's sigma of 40 samples, which rose from 0.755 to 0.847 mV. A sigma from 40 samples is
uncertain by about 11%, and the same seeds now draw for a different set of devices (the
stacks and the injector have more fingers). A scratch configuration of the offset row with
200 samples at tt, not committed, gave 0.740 mV on the redrawn core and 0.724 mV on the
previous drawing, 2% apart against a 5% sampling error, so the redraw did not change the
offset.

``make crossings`` on the redrawn core gives all 748 figures, none missing, and the same
rows miss as before: PSRR at 100 kHz (2.4 to 4.9 dB, as before) and 1 MHz (-0.24 to -0.10
dB, was -0.11 at the top), the start-up overshoot (up to 467 mV, was 470) and the step's
peak (up to 479 mV, as before); the compound-zero entries are not judged there.

LU.b and wide-metal space on the core
-------------------------------------

``layout/rulecheck.py`` measures two of the kit's rules on the core's GDS. The signoff
command takes a command bench's figures only when the command reads the netlist it
simulates, and this script reads the GDS, so its two rows in ``signoff/jial_core.toml`` stay
open with a reason starting 'tool:'. ``tests/test_layout_rules.py`` holds the same limits on
the built GDS, and ``.ci/run`` prints the figures. On the drawn core the farthest N+ point
lies 11.5 um from a substrate tie (LU.b allows 20 um), and no space beside a wide line is
under its rule.

Operating point of the extracted core
-------------------------------------

The first sign-off run on the extracted core failed about half of its DC and AC rows (load
regulation 6% at slow, line regulation 3%/V at tt, 11.6 deg of phase margin at tt with no
load and 100 pF) while the transients passed. Newton's operating point did not converge, and
ngspice fell back to a transient operating point that leaves the compound amplifier
unsettled. A full set of node voltages from the schematic's solution, given as ``.nodeset``,
made the extracted core converge to the same solution as the schematic (50.65 deg against
50.59 deg), so the circuit is the same and only the start was missing. Two changes followed:

- The benches that take an operating point place the regulator's blocks at the top level
  (``benches/regulator.inc``, which a test holds equal to jial_ldo), because the signoff
  command renames the extracted core's inner nets only below an instance of the core in the
  deck, and included ``benches/nodeset.inc``, the schematic's tt solution as a start, with
  the nets that follow VIN set from the supply of the analysis' first point, so the line
  sweep runs from 3.3 V down to 3.0 V. Only the DC sweeps still start from the nodesets;
  the other benches start from a transient (see operating points at VIN 3.0 V below).
- RD was first drawn as fifteen 10 um rhigh segments. The extracted segments made Newton
  fail more often (two segments failed too, three and five did not), so RD is one straight
  150 um rhigh along the top edge of the core, as in the schematic.

Operating points at VIN 3.0 V
-----------------------------

``make crossings`` on the extracted core first reported VOUT at 2.516 V (ff, 3.0 V, -20 C,
50 uA), 2.559 V (fs, 3.0 V, -20 C, 5 mA) and 2.563 V (ss, 3.0 V, -20 C, res bcs, 5 mA), PSRR
at 1 kHz of 40.8 dB at fs -20 C, and no value at all at ss 85 C with 50 uA. At VIN 3.0 V
Newton, gmin stepping and source stepping all fail on the extracted core, and ngspice falls
back to a transient operating point of 10 us, too short for the loop to settle. In a plain
ngspice run at ss, 3.0 V, 27 C and 50 uA that fallback returned VOUT 2.5076 V with FB 5.6 mV
above VREF; a 100 us transient started from that point settles to 2.4960 V, so it was not a
second equilibrium. At ss 85 C the failed stepping left NaN behind and the fallback failed
too, while a temperature sweep from 27 C to 85 C reached 2.49600 V. The solution exists and
only the start failed. Taking the four shorted dummy devices out of the extracted netlist
let gmin stepping complete, but the dummies are drawn because the pairs' matching needs them.

Every bench that takes an operating point now asks ngspice for it by a 1 ms transient from
rest (``optran 0 0 0 100n 1m 0``) and skips Newton and the stepping, whose failure leaves NaN
for the transient to start from. At ss 85 C and 50 uA the 1 ms transient gives 2.4960025 V
against the temperature sweep's 2.4960025 V (40 nV apart); stopped at 100 us it was 46 uV
short. At tt and 50 uA, where Newton converges from the nodesets, the two starts give
VOUT 2.4960042268 V and 2.4960042277 V. The signoff command notes for each of these benches
that its operating point came from the transient, which it flags because a node may float or
be unsettled; the run's length and these comparisons are the answer to that note. Three further failures were met on the way:

- The nodesets of ``benches/nodeset.inc``, which give Newton its start, are applied at the
  transient's first point too, where they hold GATE and the amplifier's nets near their final
  values while VIN is still at zero, and the first step failed ("timestep too small, trouble
  with node vin"). The benches that start from the transient do without them.
- From all nodes at zero, the supply's step through the bench's 1 Ohm rsup still failed the
  first step in some runs, depending only on the step size (1 us failed where 500 ns passed
  in one deck, the other way round in another). Each bench now starts the transient with VIN
  at its supply (``.ic v(vin)``), and all three test decks then passed at 100 ns, 200 ns,
  500 ns and 1 us.
- With the 1920 um pass device and the NMOS wind-up clamp, 500 ns steps stopped single runs
  of the loop, wake-up and power-down benches with a timestep too small (fast at 500 uA
  without column load, and slow), and two of the 40 mismatch samples had stopped the same
  way before. Every such bench and the model bench now step at 100 ns.
- ngspice's own source ramp for this transient (its sixth argument) left the 50 uA load
  source off at the end: the supply current read 64 uA against 114 uA and VOUT 2.4955 V.
  It is not used.
- In a dc analysis ngspice's transient start ignores ``.ic``, and the load, line and dropout
  sweeps failed their first point at tt. Their first point comes from Newton from the
  nodesets, as before, with gmin and source stepping and then the 1 ms transient behind it;
  Newton converges directly at the three corners.

The error amplifier bench broke the loop for AC with a 1 GH inductor and a 1 F capacitor at
FB and held GATE at AC ground with a second 1 F capacitor. A transient cannot settle through
those, so the bench now keeps the regulator's loop closed and drives it twice, once with a
source in series with the amplifier's FB input and once with a current into GATE. With VIN
and VREF quiet the amplifier is a two-port, i = Gm v(FB) - Yo v(GATE), and the two runs give
Gm with GATE at AC ground, the same figure as before: the compound zero at tt reads 14.10 kHz
in both forms. A case in ``tests/test_benches.py`` runs the bench on linear stand-ins
(``tests/cases/erramp_stubs.spice``) whose core has a known Gm with a 2 MHz pole behind an
output conductance and capacitance, and holds the bench's figure to that Gm within 0.1%; the
single-run ratio i/v(FB) misses it.

With the transient start, ``make crossings`` gives a value at every crossing (704 figures in
``doc/crossings.csv``, none missing, rerun with the 1920 um pass device and the NMOS clamp).
VOUT reads 2.496 V at all 22 points, PSRR at 1 kHz 61.4 dB at the least, and the phase margin
65.2 deg. Only the rows already listed in ``signoff/pending`` miss: PSRR at 100 kHz (2.4 to
4.9 dB), the start-up overshoot (up to 470 mV, ff, 3.3 V, 85 C, res wcs) and the peak after
the VIN step (up to 479 mV, ff, 3.0 V,
-20 C). The compound-zero rows name the corner they bind at, so their entries at the
crossings are not judged.


Output noise
------------

The noise bench (``benches/noise.sp``) runs .noise at VOUT from 1 Hz to 10 MHz on the
extracted core, from the same transient operating point as the other benches. Two things
stopped its first runs:

- A ``save`` line in the control block left .noise with nothing to store ("no data saved for
  Noise analysis"), so the deck saves nothing.
- After .noise the current plot holds the integrated totals, not the spectra, and ``wrdata``
  found no ``onoise_spectrum``. The deck selects the spectra's plots by name.

The post step integrates the density from 10 Hz to 100 kHz as a power law between samples,
which is exact for white and 1/f noise. At tt and 50 uA it gives 47.823 uV, against 47.813 uV
from ngspice's own ``onoise_total`` for a sweep of exactly that band (one-off run). One rhigh
divider unit fed from a noiseless current source gives 6.2496 nV/sqrt(Hz) against 6.2496
nV/sqrt(Hz) for sqrt(4kTR) at 27 C, so the kit's rhigh makes thermal noise in .noise, and the
bench keeps that check as its row ``rhigh_noise``.

Verilog-A model
---------------

``model/jial_ldo.va`` holds the regulator as its equations: the OTA's transconductance
bounded by its tail current, the admittance at GATE, the OpAmp path as an integrator that
leaks at fz / (1 + ratio), the injector bounded to iinj at GATE, an EKV-style pass device, Cc,
the supply feedforward, the output capacitor and the divider. The model bench
(``python3 -m jialmeas.model``, bench ``model``) simulates the blocks at each corner on the
extracted core and fits every parameter from them:

- The compound amplifier in the closed regulator at 5 mA, driven in three runs at FB, at GATE
  and at VIN and swept from 10 mHz, gives Gm(f) and so gm, ratio and fz, the admittance at
  GATE (to VIN and to VSS), and the capacitance of FB's pin and its coupling to VIN. The
  same runs at 50 uA give the conductances at light load; the model runs each conductance
  linear between the GATE voltages of the two loads.
- The core alone, with GATE held and FB stepped 0.6 V and 10 mV either side of VREF, gives
  the tail and injector bounds and the supply current.
- The pass device without Cc (XMP and the discharge device XMND) at 50 uA, 500 uA and 5 mA
  with its drain at 2.496 V gives kp, vth, n and lambda, and its gate capacitances. Cc is
  taken as the capacitors from GATE to VOUT, by their nets, since CX is a cap_cmim of the same
  cell. Cc alone, jial_cout and jial_divider give cc, cout, rtop and rbot.
- The feedforward alone (the rest of jial_pass), with the core supplying NB, GATE and VOUT
  held and VIN driven, gives the current into GATE, which is fitted from 1 kHz to 100 kHz to
  j*2*pi*f*cff / (1 + j*f/fff). The pass device's gate-to-source capacitance is not in this
  run, because in the loop GATE follows VIN and it carries almost nothing (design review, F1).

The bench then runs the Tian probe on the transistors and on the model at 50 uA and 5 mA
with 0 and 100 pF of column load, and a 50 uA to 5 mA step with a 1 us edge on the model.
The model takes the divider's top as an optional sixth port so that the probe can sit where
the transistor bench puts it. It also runs the supply rejection at 5 mA on both and prints the
larger difference at 1 kHz and 100 kHz (own row ``model_psrr``, at most 2 dB). From the model
bench of run R (the whole ``signoff run signoff/jial.toml`` at commit 3a4a88a, with the
feedforward):

======  ===========  ===============  ===============  ==============  ===========  ============
corner  ugf error %  model ugf kHz    transistor kHz   undershoot mV   PSRR err dB  cff, fff
======  ===========  ===============  ===============  ==============  ===========  ============
tt      0.24         114.0 to 116.3   113.8 to 116.5   244.1           0.57         30.3 pF,
                                                                                    1.63 MHz
slow    0.19         80.6 to 81.0     80.5 to 80.8     261.2           0.80         33.4 pF,
                                                                                    1.12 MHz
fast    1.94         155.5 to 170.6   158.6 to 170.8   240.5           0.50         27.3 pF,
                                                                                    2.43 MHz
======  ===========  ===============  ===============  ==============  ===========  ============

The bench takes about 2.5 minutes at tt and 6 at slow with three ngspice runs at a time. With
XCC4 left out of jial_pass (``tests/faults/cc_unit.patch``) the crossover at tt reads 148.4 to
154.0 kHz in run R, outside the 70 to 130 kHz of ``model_ugf_tt``.

``make sweeps`` fits the model at tt and at slow, runs its load-step and supply-rejection sweeps
at tt into ``doc/model_loadstep.csv``, ``doc/model_psrr.csv`` and their pictures, and checks
the model against the extracted regulator at both corners in ``doc/model_check.csv``: the
PSRR at 1 kHz and 100 kHz at 50 uA and 5 mA within 2 dB, and the 50 uA to 5 mA step's
undershoot, overshoot and settling within 10%. A figure outside its bound is marked missed and
fails the target. In ``make sweeps`` at commit abd59ab (the tree differed only in
``doc/crossings.csv``, which ``make crossings`` was writing at the time) every figure is
within its bound, the largest differences being 0.80 dB (PSRR at 1 kHz, slow, 5 mA) and 4.3%
(settling at slow). Earlier checks of the same
kind, without bounds, read the undershoot within 2.4 mV at commit 65b9091 (1920 um pass
device) and the PSRR within 0.4 dB at commit 4ae2812 (960 um).

These problems were met on the way:

- The first Gm fit solved the single-pole form linearly (Sanathanan and Koerner). With an
  OTA pole at 3 MHz added to a synthetic amplifier it settled on a 711 kHz pole and missed
  the data by 91%. It is now a damped Gauss-Newton fit of the complex logarithm, which
  recovers gm and fz within 1% of that case.
- The model's first operating point put GATE at -273 V, because nothing stopped the OTA's
  current sources at the rails. A conductance now turns on past each rail. A second
  solution with VOUT at 13 V came from (1 + lambda VSD) changing sign for VOUT above VIN, so
  the model uses the magnitude of VSD.
- The injector bound first read 0.81 uA at tt. The 10 mV steps were reached from the
  opposite side, and at 10 mV the OpAmp had not slewed to its rail within the 50 us plateau.
  Each small step now follows the large step of its sign, and the bound reads 2.05 uA at
  tt, 1.25 uA at slow and 3.68 uA at fast (tail 9.9, 5.8 and 19.0 uA).
- With equal weights on current, gm and gds, the pass device law missed the current at
  50 uA by 18%. The fit now weighs the current three times and gds 0.3 times, which leaves
  the currents within 0.5% and gm within 3%. gds is missed by up to 26%, since one lambda
  cannot follow it from 50 uA to 5 mA, and only the DC loop gain depends on it.
- The first OpAmp path limited its swing by a tanh in its drive, which also limited its slew
  to its swing times fz / (1 + ratio), about 0.25 V/s. After the 5 mA step the model's
  output then sat 5 mV low for the whole 40 us, while the transistors came back through a
  30 mV overshoot. The path is now an integrator with a clamp at twice the injector's linear
  range, and its step follows the extracted regulator within 7 mV.

- With only the feedforward term added, the model read 101.9 dB at 1 kHz at tt against
  85.6 dB on the transistors. Near 90 dB the figure rests on small couplings, so the model
  gained the admittance at GATE to VIN and to VSS, measured at 5 mA and 50 uA and run
  linear between the two loads' GATE voltages, and FB's pin capacitance with its coupling to
  VIN (about 9 fF, worth 1 dB at slow).
- Those conductances first carried a current of their own at the operating point, and at
  fast they put 4 uA of false DC current on GATE, which saturated the OpAmp path and read
  51 dB. Their current is now zero at the 5 mA point, where only the conductances were
  measured.
- A fit of the feedforward from 10 kHz to 300 kHz put cff 0.34 pF low at slow, which cost
  2 dB at 1 kHz. It is fitted from 1 kHz to 100 kHz after the low-frequency conductance is
  taken off.
- Newton fails on the model at 5 mA, and ngspice's short fallback left VOUT at 2.501 V with
  the OpAmp path unsettled. The model decks now take their operating point from the same
  1 ms transient as the transistor decks.
- The settling comparison is fragile at slow, where the overshoot peaks within about 1 mV of
  the 1% band's edge. In one fit the model peaked 2 mV lower and settled in 4.6 us against
  12.6 us, although the two waveforms stayed within 5 mV of each other.

The model does not include the bias restart time after PD falls. The undershoot stretch row
read 326.5 mV at slow with the 960 um pass device, and the note on the load-step undershoot
below gives how it came inside.

Load-step undershoot
--------------------

With the 960 um pass device the model's undershoot for the 50 uA to 5 mA step with a 1 us
edge read 300.0 mV at tt, 326.5 mV at slow and 265.0 mV at fast, against the 300 mV stretch
row. The extracted regulator gave 300.5 mV for the same step at tt, so the model was not the
cause. Cc couples about 0.95 of the output's dip to GATE, and the OTA's tail slews Cc at
only 0.2 V/us at slow, so the output must fall by about the extra gate drive that the pass
device needs at 5 mA. That drive is 0.41 V at slow with 960 um.

A wider device needs less. The model bench at slow on the schematic
(``signoff sim signoff/jial.toml model --corner slow --schematic``) gave:

=========  ============  ==============
pass W     undershoot    at tt and fast
=========  ============  ==============
960 um     326.5 mV
1440 um    281.9 mV
1920 um    257.3 mV      239.2, 218.8 mV
=========  ============  ==============

The pass device is now 1920 um by 0.5 um (ng=192). Its gate capacitance grows from about 1.8
to 3.5 pF at 5 mA, which Cc of 29 pF still dominates, so the crossover stays where it was and
the no-load phase margin moves from 48.3 to 48.7 deg. The dropout at slow falls from 47.7 to
23.8 mV and the power-down current at fast rises from 17.2 to 31.7 nA. Recovery after the
VIN step from 2.3 V grows from 30.9 to 35.1 us, inside the 50 us row, and the step's peak
from 450 to 474 mV, a stretch row that was already missed. Figures are from the whole
``signoff run signoff/jial.toml`` before and after the change, with the extracted core.

In the first whole run with the wider device the loop bench at fast, 500 uA and no column
load stopped with a timestep too small in its 1 ms transient to the operating point. The
loop bench now steps that transient at 100 ns, as the offset bench already did, and so does every
bench that takes its operating point from it (operating points at VIN 3.0 V).

Power-down and wake-up
----------------------

PD (active high at VIN level) turns the bias off through NMOS switches on S, NREF and NB and
PMOS switches on PMIR and PB, gates the start-up pull-up's top device, pulls GATE and MIR to
VIN, and discharges VOUT through a 4/1 NMOS in jial_pass. An inverter in jial_bias makes PDN.

The first wake-up runs (schematic, tt) took 51 to 54 us against the 50 us row. VOUT entered
5% after 9 to 10 us, then sat 72 mV high for 30 us. During the climb FB is far below VREF, so
the OpAmp's first-stage node X ran up to 2.06 V (the pair's common source) while OUT sat at
0.07 V. With the injector at its bound the OTA balances it only with FB 35 mV above VREF, and X
had to come back by 1 V through C_M on a fraction of a microampere. MCL was added, a PMOS from X
to VSS with its gate on OUT and its NWell on X. It is off while OUT sits near VREF, and
conducts once OUT falls below X - VTP, which holds X near its working value. At 2/1 it gave
28 us at tt and 49 us at slow. At 20/0.5 OUT stays higher and wake-up is 23 to 24 us at tt,
42 to 44 us at slow and 10 to 11 us at fast (``signoff sim signoff/jial.toml wakeup``,
schematic). Parking X during power-down would not help, because the climb saturates the
OpAmp within about 4 us from any start.

That PMOS clamp cost most of the DC loop gain at fast. In regulation X sits only 0.11 V above
OUT (1.31 V and 1.20 V at ff 85 C), and VTP there is 0.51 V, so the 20/0.5 device leaked
1.3 nA with 27.5 nS of transconductance. Its gate is on OUT, which moves by the second
stage's gain of about 700 against X, so X saw about 19 uS against its own 14 nS. The model
fit showed it first, with an OpAmp-to-OTA gain ratio of 40 at fast against 41,800 at tt, and
the load regulation at fast read 0.0037% against 3.8e-6% at tt. A longer PMOS (20/2) still
leaked 3 nS, and an NWell on VIN, which raised VTP to 1.14 V, let OUT fall too far and made
wake-up at slow 65 us. A source follower from VIN (gate X, source OUT) gave 66 us.

MCL is now an NMOS diode from X to OUT (20/0.6, four fingers, gate and drain on X). Its
source sits on OUT at 1.2 V in regulation, so the body effect lifts VTN to 0.79 V at ff
85 C and it leaks 28 fA. During the climb OUT falls towards VSS, VTN drops back to about
0.5 V, and the diode caps X - OUT much as the PMOS did. Wake-up at slow (schematic) was 47.3,
46.4, 46.3 and 45.8 us at 10, 20, 40 and 80 um, so the width matters little and 20 um fits
the PMOS's place in the core. On the extracted core the load regulation at fast is 6.3e-6%
and wake-up at slow 46.5 us (``signoff sim signoff/jial.toml load --corner fast`` and
``wakeup --corner slow``). With the NMOS the wake-up bench's 1 ms transient to the operating
point stopped at slow with a timestep too small in 500 ns steps, so it steps at 100 ns.

PD's falling edge stopped some 5 mA runs with a timestep too small on VIN, so the wake-up
bench caps the step at 10 ns. The power-down current bench takes no rshunt, because its
picoamps would add to the leakage it measures.

Supply-ripple feedforward
-------------------------

Above about 1 kHz GATE follows VIN, and Cc needs the current s*Cc*vin to let it (supply
rejection at 100 kHz, above). The feedforward delivers that current from a copy of the
supply's slope, so the OTA no longer has to, and the loop itself is unchanged. A capacitor CX
from VIN to a node S drives a common-gate NMOS buffer MC whose drain is GATE. A rise of VIN
pushes s*CX*vin into S, MC then draws that much less from GATE, and GATE gains the current
that Cc needs. Every new device sits in jial_pass beside Cc. The pass cell takes the core's
NMOS bias line NB as a new port, and the core brings NB out on its Metal4 bus, extended to
the core's edge and labelled (no device moved, and DRC, LVS and extraction were run again).

We chose the common-gate form over a mirror (a PMOS diode on CX and a mirror of n times it
into GATE). In a mirror the gm that sets the pole also sets the noise, and noise power into
GATE grows as (n + 1) times the pole times Cc. A first cut of that form (n = 4, pole 1.7 MHz
at tt) put about 295 nV/sqrt(Hz) at VOUT at 10 kHz against the 250 nV/sqrt(Hz) row. In the
common-gate form the impedance of CX at S suppresses MC's own noise below the buffer's pole,
so only the devices that carry its DC current reach GATE.

The devices, with I_u the current of one NB unit (1.2, 2.0 and 3.7 uA at slow, tt and fast):

=======  ==================================  ===================  ==========================
device   size                                nets                 role
=======  ==================================  ===================  ==========================
CX       four 70 um cap_cmim units and one   S (top plates),      s*CX*vin into S
         28 um unit, Cc plus 3.5%            VIN
MC       NMOS 160/0.6 um, 16 fingers         GATE, VC, S          common-gate buffer
MS       NMOS 4/10 um, 8 fingers             S, NF, VSS           sink, 8 I_u
MSRC     PMOS 8/8 um, 8 fingers              GATE, PF, VIN        returns MS's current
MNG      NMOS 8/4 um, one NB unit            PF, NB, VSS          reference I_u
MPD      PMOS 8/8 um, diode                  PF                   PMOS line
MPC      PMOS 8/8 um, 5 fingers              VC, PF, VIN          5 I_u into MVC and MNF
MVC      NMOS 100/0.6 um, 10 fingers, diode  VC, NF               MC at 5/8 of its current
MNF      NMOS 4/10 um, 5 fingers, diode      NF                   NMOS line for MS
MSC      PMOS 8/1 um, NWell on S             S, NF, VSS           clamp on S
MVPD     NMOS 1/0.6 um                       VC, PD, VSS          MC off in power-down
=======  ==================================  ===================  ==========================

The cancelling fraction is CX over the current to cancel, which is Cc plus the pass device's
Cgd and GATE's wiring to VSS, 3 to 4% at 5 mA. A sweep of the trim unit's side from 20 to
36 um moved the rejection at 100 kHz by less than 0.2 dB at slow and 0.7 dB at tt and fast,
because the buffer's pole, not the ratio, bounds it there. 26 to 32 um gave the best
rejection at 1 kHz at slow, and 28 um is used. MVC copies MC at the same current density, so S sits within 10 mV of NF and MS keeps
VDS equal to its VGS at every corner. MNG's and MPD's errors and noise reach MSRC and MS
alike and cancel in the difference at GATE. What is left goes into GATE and is absorbed by
the OpAmp's injector: in a scratch run a 1 uA current forced into GATE moved VOUT by less
than 10 uV at tt and slow, and the injector's share of its bound rose to 0.44 and 0.81. The
own row ``injector_share`` holds the nominal share at every corner and load to 0.34, which is
half the bound less 4 sigma of the balance's mismatch at slow (0.16 of the bound, from 300
mismatch samples in the review's decks). The bias is off in power-down (NB at VSS), so the
feedforward draws nothing there.

The buffer's pole is gm of MC over CX plus the capacitance at S, about 1.7, 2.5 and 4 MHz at
slow, tt and fast with 7 I_u in MS (the review's decks). The current is the trade. More current raises the pole and the slew rate
at S, and it adds noise at GATE through MS, MSRC, MPC and MNF, with no change to the supply
current of the core. These scratch runs (``signoff sim`` with the extracted core and the pass
cell as a schematic) set the sizes:

- Sinks and sources of NB units (8/4 and 4/4 um) with a separate PMOS generator at 4 I_u and
  7 I_u in MS: 21.3 dB at 100 kHz at slow, but 257 nV/sqrt(Hz) at 10 kHz and 69 uV
  integrated. MNG, seen at a ratio of 1.75, was a fifth of the noise.
- The local lines of the table, with long 4/10 um NMOS and 8/8 um PMOS units and 7 I_u in MS:
  21.7 dB at slow, 217.8 nV/sqrt(Hz) at 10 kHz and 61.3 uV, and 136 uA of supply current at
  fast. MPC and MNF at 5 I_u are now the largest part of the added noise.
- The same with 8 I_u in MS (the table): 22.3 dB at slow and 63.4 uV integrated.
- rhigh degeneration of MS and MNF raised the integrated noise to 98 uV and cut the rejection
  at slow to 15.9 dB. 16/8 um PMOS units lowered MSRC's saturation voltage but added 1.3 uV
  of integrated noise; 8/10 um units left MSRC 1 uA short of MS at fast with no load.

VIN less GATE is only 0.376 V at fast with no load, where the pass device is in weak
inversion, and MSRC's VDSAT is about 0.39 V there, so it falls short of MS. The injector's
share of its bound is 0.200 there in run R, the most of any corner and load, inside the row.

Two failures were met on the way:

- Start-up settling at slow rose from 29.9 to 48.8 us. During the 10 us ramp CX pushes S up
  faster than MS can pull it down (0.3 V/us times 33.5 pF is 10 uA against 8.6 uA), so S
  followed VIN to 2.5 V and MC stayed off. After the ramp MS took 6 us to bring S back, while
  MSRC's current held GATE up, and VOUT fell 0.33 V before it rose. The PMOS clamp MSC from S
  to VSS with its gate on NF is off in regulation (its VSG is S less NF, about 10 mV, and it
  leaks 23 pA) and holds S near NF plus 0.8 V during the ramp. Settling is now 42.7 us at
  slow. The rest is the OpAmp's wind-up during the ramp, as before.
- With the wider wire load on GATE (below) the rejection at slow fell from 21.7 to 21.6 dB,
  short of the 22 dB aim, which is why MS grew from 7 to 8 I_u.

The VIN step of 0.3 V in 1 us is a slew case for the buffer at slow. MC can give GATE at most
its own DC current, 8 I_u, against 10 uA for the step's 0.3 V/us. Three attempts were made
on the own stretch row of 50 mV, each checked against the noise rows at slow:

- 9 I_u in MS: 42.8 mV, but 65.6 uV integrated against the 65 uV row. Not kept.
- 8 I_u in MS, kept: 50.4 mV at slow and 50 uA, 45.2 mV at 5 mA.
- 9 I_u with 6/10 um units in MS and MNF: 41.1 mV and 23.8 dB at slow, but 65.2 uV
  integrated. Not kept.

The row stays in ``signoff/pending`` with its best figure. The integrated noise from 10 Hz to
100 kHz bounds it: the sink current that the slew needs at slow brings the noise at GATE up
with it, and MPC and MNF, seen at their ratio of 1.6, already carry about two thirds of the
added noise at 30 kHz.

Run R (the whole ``signoff run signoff/jial.toml`` at commit 3a4a88a, extracted core, pass
cell as a schematic) reads SIGNOFF PASS with both circuit faults caught:

=====================================  ===========  ===========  ===========  ================
figure                                 slow         tt           fast         before
=====================================  ===========  ===========  ===========  ================
PSRR at 100 kHz, 5 mA (dB)             22.31        26.79        31.71        1.6 to 5.1
PSRR at 1 kHz, 5 mA (dB)               93.94        87.80        90.43        58.0 at least
PSRR at 1 MHz, 5 mA (dB)               6.88         9.65         12.60        -0.20 at least
supply current, no load (uA)           50.0         79.7         139.9        86.9 at fast
noise at 10 kHz (nV/sqrt(Hz))          223.8        199.5        174.2        189.6 at most
noise, 10 Hz to 100 kHz (uV)           63.4         63.4         62.5         50.3 at most
injector share, most                   0.047        0.062        0.200        0.041 at most
start-up settling (us)                 42.7         26.9         17.5         29.9 at most
start-up overshoot (mV)                61.4         75.1         69.5         427 at most
VIN step 3.0 to 3.3 V (mV)             50.4         28.9         18.8         244.7 at most
wake-up (us)                           47.1         27.4         15.2         46.5 at most
=====================================  ===========  ===========  ===========  ================

``make crossings`` on the same circuit gives all 781 figures, none missing. Only two stretch
rows miss there, PSRR at 1 MHz (8.3 to 12.4 dB) and the peak after leaving dropout (up to
479 mV). PSRR at 100 kHz and 5 mA is 24.9 to 30.7 dB, the start-up overshoot at most 75.2 mV
and start-up settling at most 32.8 us (fs, -20 C, 5 mA); the compound-zero entries are not
judged there.

The column "before" gives the worst over the corners of the last whole run of the build
without the feedforward (the README at commit 1ef8440), and for the share a scratch run of the
reg bench with the share's probe added to that build.

The model follows with a feedforward term into its gate node (Verilog-A model, below).
