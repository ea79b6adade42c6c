Jial datasheet
==============

Jial is an on-chip low-dropout regulator for the column readout supply of an image sensor on
IHP SG13G2. It takes a 3.0 to 3.3 V rail and delivers 2.496 V, which is the 1.2 V reference
times the divider's gain of 2.08, to loads of 50 uA to 5 mA from -20 to 85 C. It needs no
external capacitor. The output is held by a 300 pF cap_cmim inside the IP plus 0 to 100 pF of
column load. Every device is sg13_hv, and the divider has no trim, so the output accuracy is
what the matching of the error amplifier and the divider gives.

The error amplifier is the compound OTA-OpAmp of "New Error Amplifier Topology for Low Dropout
Voltage Regulators Using Compound OTA-OPAMP" (sections III and IV). A single-stage OTA drives
the pass gate and sets the loop's crossover. A two-stage Miller OpAmp shares its inputs and
injects a bounded current at the OTA's mirror, which gives the loop its DC gain. A Miller
capacitor Cc from the pass gate to the output splits the poles, so the crossover stays put
while the load moves the output pole.

Above about 1 kHz the loop holds the pass device's VSG, so GATE follows VIN, and Cc then needs
the current s*Cc*vin into GATE. Without help only the OTA can deliver it, by letting FB carry
an error, which leaves vout/vin at 1/(1+T) and the rejection near the crossover at a few dB.
A supply-ripple feedforward in the pass cell delivers that current instead. A capacitor CX
from VIN, about as large as Cc, drives a common-gate NMOS buffer whose drain is GATE, so the
loop itself is unchanged and the OTA is left only the residue of the cancellation.

Every figure in this datasheet names the run that made it and whether it comes from the
extracted core, the schematic or the model. In the sign-off runs the error amplifier and its
bias (jial_core) are simulated from the netlist extracted from their layout, while the pass
cell with its feedforward, the divider and the output capacitor are simulated from their
schematics, because the specification asks only for the core to be drawn. Such figures are
called "extracted core" below. The nets outside the drawn core carry estimated wire loads:
300 fF on GATE, 200 fF on PD, 60 fF on NB and 40 fF each on FB and VREF.

Block diagram
-------------

::

                VIN ──────────────┬────────────────────┬──────────────────┐
                                  │                    │                  │
                                  │             ┌──────┴──────┐     ┌─────┴─────┐
                                  │             │ feedforward │     │ pass      │
                                  │             │ CX 30.5 pF, │     │ PMOS      │
                                  │             │ common-gate │     │ 1920/0.5  │
                                  │             │ MC, s*Cc*vin│     └──┬─────┬──┘
                                  │             └──┬───────▲──┘   gate │     │ drain
                          ┌───────┴────────┐       │       │ NB        │     │
      VREF ──────┬───────►│ OTA            │ GATE  │       │           │     │
                 │   FB ─►│  MIR ◄─ inject ├───────┴───────┼───────────┘     ├─────┬─────── VOUT
                 │        └───────▲────────┘       │       │                 │     │
                 │                │                └─── Cc 29.4 pF ──────────┤  300 pF cap_cmim
                 │        ┌───────┴────────┐               │                 │  + column load
                 └───────►│ Miller OpAmp   │               │              27 units
                     FB ─►│ + injector     │               │              rhigh
                          └───────▲────────┘               │                 ├──── FB
                                  │ NB, PB                 │              25 units
                          ┌───────┴────────┐               │                 │
        PD ──────────────►│ beta-multiplier├───────────────┘                VSS
                          │ bias, start-up │ NB
                          └────────────────┘

The blocks are these:

- jial_ota: NMOS pair at the reference with a PMOS mirror (M3, M4) and a 10 uA tail. Its
  output is GATE, which a PMOS pulls to VIN in power-down, as another pulls MIR.
- jial_opamp: a two-stage Miller OpAmp with a PMOS input pair and C_M of 9.8 pF on its own
  output node, followed by a degenerated NMOS injector whose drains go to MIR and GATE. An
  NMOS diode across C_M limits the OpAmp's wind-up.
- jial_bias: a self-biased beta multiplier in weak inversion with an rhigh resistor, its
  start-up, the mirrors to the tails, and the power-down switches with their inverter. Its
  NMOS bias line NB also leaves the core, on the core's Metal4 bus, for the feedforward.
- jial_pass: the sg13_hv PMOS pass device (1920 um by 0.5 um), Cc (29.4 pF, four cap_cmim
  units from GATE to VOUT), the supply-ripple feedforward and the 4/1 NMOS that discharges
  VOUT in power-down.
- jial_divider: 52 rhigh units of 14 um by 24 um, 27 over 25, interdigitated.
- jial_cout: the 300 pF cap_cmim output capacitor.

The feedforward in jial_pass is built from these parts:

- CX, four 70 um cap_cmim units and one 28 um unit (about 30.5 pF, Cc plus 3.5%), from VIN to
  a node S. The margin over Cc covers the pass device's Cgd and the wiring from GATE to VSS.
- MC, an NMOS common-gate buffer of 160 um by 0.6 um with its source on S and its drain on
  GATE. A rise of VIN pushes s*CX*vin into S, so MC draws that much less from GATE.
- MS, an NMOS sink of eight 4/10 um fingers that takes MC's DC current from S, and MSRC, eight
  8/8 um PMOS fingers that return the same current to GATE from VIN.
- The local bias lines: MNG copies NB into the PMOS diode MPD, and MPC feeds the diodes MVC
  (MC's gate line) and MNF (MS's gate line). MNG's and MPD's errors and noise reach MS and
  MSRC alike, so they cancel in the current left at GATE.
- MSC, a PMOS clamp that holds S during fast supply edges and is off in regulation, and MVPD,
  which holds MC's gate low in power-down.

Inside jial_ldo the core and the pass cell share NB besides GATE, PD and the supplies. Their
ports are these:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - cell
     - ports, in order
   * - jial_core
     - VIN VSS FB VREF GATE PD NB
   * - jial_pass
     - VIN VOUT GATE PD NB VSS

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 24 54

   * - pin
     - direction
     - range
     - function
   * - VIN
     - supply
     - 3.0 to 3.3 V
     - input rail, and the supply of every block
   * - VSS
     - ground
     - 0 V
     - ground, also the substrate
   * - VREF
     - input
     - 1.2 V
     - reference from elsewhere on the chip, draws gate leakage only
   * - VOUT
     - output
     - 2.496 V, 50 uA to 5 mA
     - regulated output, 300 pF inside, 0 to 100 pF of column load outside
   * - PD
     - input
     - 0 V or VIN
     - power-down, active high at VIN level

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - condition
     - range
     - sign-off corners
   * - VIN
     - 3.0 to 3.3 V
     - 3.3 V (tt, fast), 3.0 V (slow)
   * - temperature
     - -20 to 85 C
     - 27 C (tt), -20 C (slow), 85 C (fast)
   * - load current
     - 50 uA to 5 mA
     - 0, 50 uA, 500 uA and 5 mA, by figure
   * - column load
     - 0 to 100 pF
     - 0 and 100 pF
   * - VREF
     - 1.2 V behind 1 kOhm
     - 1.2 V

The tt corner uses typical devices, resistors and capacitors. The slow corner is ss with
resistors and capacitors at wcs, and the fast corner is ff with both at bcs. The capacitor
corner scales the 300 pF array as well, so the output sees 270 to 370 pF at fast and 330 to
430 pF at slow. It scales Cc and CX alike (Cc is 26.5 pF at fast and 32.4 pF at slow in the
model bench's fit, R1).

Electrical characteristics
--------------------------

The tables below are generated from the spec tables of the sign-off runs, one row for each
figure that ``signoff/jial.toml`` and ``signoff/jial_core.toml`` hold. The minimum and maximum
are taken over the three corners and every load and column load of the row, and the typical
value over the row's points at tt. A row marked stretch gates nothing and is printed as it is.
Rows of the specification are the binding ones. The project's own rows cover stability,
headroom, transients, power-down, the injector's share of its bound, the output noise, the
model and two layout rules, and the noise rows' limits are this datasheet's own maxima. On
the extracted core Newton's operating point does not converge at VIN of 3.0 V, so every bench
takes its operating point from a 1 ms transient from rest. Before the feedforward, that start
agreed with a temperature sweep's solution within 40 nV at ss 85 C and 50 uA (design notes,
section "Operating points at VIN 3.0 V").

R1 is the whole ``signoff run signoff/jial.toml`` at commit 3a4a88a, which reads SIGNOFF PASS,
and R2 is ``signoff run signoff/jial_core.toml`` on the same drawing of the core.

.. include:: datasheet_tables.rst

Main curves
-----------

The curves are drawn from the run folders of R1, with the extracted core.

.. figure:: loop_gain.png

   Loop gain from the Tian probe at 400 pF (300 pF inside plus 100 pF of column load), at 50 uA
   and 5 mA and every corner.

The crossover is 113.8 to 116.5 kHz at tt from 50 uA to 5 mA, 80.5 to 81.5 kHz at slow and
158.6 to 170.8 kHz at fast (R1, ``loop.ugf_hz`` of the same runs). The phase margin is at
least 65.7 deg over 300 to 400 pF (fast, 50 uA, 100 pF) and at least 50.7 deg with the
divider as the only load (tt, 100 pF), and the gain margin is at least 27.1 dB. Below the
crossover the phase comes within 2.86 deg of -180 deg without crossing it (slow, 500 uA,
100 pF), which is where the OpAmp's gain stacks on the OTA's. The feedforward is driven by
VIN alone, so it adds nothing to the loop but its small conductance at GATE.

.. figure:: psrr.png

   Supply rejection at 50 uA and 5 mA, 400 pF, every corner.

At 5 mA the supply rejection is 87.8 to 93.9 dB at 1 kHz (tt the least) and 22.3 dB at 100 kHz
at slow, 26.8 dB at tt and 31.7 dB at fast. It is 6.9 to 12.6 dB at 1 MHz and reaches its
least, 0.5 to 1.4 dB, between 4 and 8 MHz (read from the same curves). At 50 uA it is 82.1 to
94.4 dB at 1 kHz (fast the least), 20.6 to 30.0 dB at 100 kHz (slow with 100 pF the least) and
9.4 to 14.9 dB at 1 MHz, and it climbs again above 0.5 to 2.5 MHz, because the pass device's
gds is small there and the output capacitance takes the ripple. All figures are from R1
(``psrr`` bench).

Below the buffer's pole the feedforward leaves the OTA only the residue of the cancellation,
so the rejection falls by about 20 dB a decade as the loop gain does, from 56 to 66 dB at
10 kHz to the figures at 100 kHz. The slow corner is the least at 100 kHz because its buffer
pole is the lowest (fitted at 1.12 MHz, against 1.63 MHz at tt and 2.43 MHz at fast, model
bench of R1). Above that pole the buffer's current falls away, and the rejection falls
towards the 1/(1+T) of the plain loop.

.. figure:: startup.png

   Output during start-up from a 10 us supply ramp with VREF already present, 400 pF.

During the ramp the feedforward gives Cc its current, so the OTA no longer has to slew Cc
behind VIN and the output stops close to its set point. It overshoots by 52.1 to 75.1 mV (R1,
tt with 50 uA and 100 pF the most), and it enters 1% and stays there 16.8 to 42.7 us after the
ramp starts (slow with 5 mA the longest). The ramp pushes about 10 uA through CX at slow, at
the edge of the 9.8 uA that MS sinks, and the clamp MSC keeps S from following VIN (design
notes, section "Supply-ripple feedforward"). What is left of the settling at slow is the
OpAmp's recovery from its wind-up during the ramp.

.. figure:: loadstep.png

   Output for a column load stepped from 50 uA to 5 mA at 10 us and back at 50 us, 1 us
   edges, with 0 and 100 pF of column load beside the 300 pF inside.

The load is drawn as a column would draw it: a 1:1 sg13_hv NMOS mirror (w = 200 um, l = 2 um)
from VOUT, fed a reference current of 50 uA stepped to 5 mA. Because the mirror's output
sits at 2.5 V and its diode at one VGS, it draws 54.7 to 55.2 uA at the low end and 5.05 mA
at the high end (R1, ``loadstep`` bench). The output falls by 225.8 to 262.1 mV when the load
rises and rises by 266.4 to 280.9 mV when it falls (slow being the most), inside the 300 mV of
the own binding rows at every corner and outside their 150 mV stretch rows. The overshoot is
the larger, because the loop has pulled GATE down for 5 mA and must slew it back up by about
0.33 to 0.39 V (the fitted VSG at 50 uA and 5 mA, model bench of R1) through Cc on the OTA's
tail current while the pass device still sources 5 mA into a load of 50 uA. The feedforward
responds to VIN only and takes no part in a load step.

.. figure:: vinstep.png

   Output for VIN stepped from 3.0 V to 3.3 V at 10 us and back at 50 us, 1 us edges,
   through 1 Ohm of supply resistance, 300 pF.

A 0.3 V supply step inside the operating range moves the output by 14.9 to 50.4 mV on the
rising edge and 13.5 to 32.6 mV on the falling one (R1, slow at 50 uA the most), against the
50 mV own stretch row. The rising edge is the harder one. MC can give GATE at most its own DC
current, eight NB units or about 9.8 uA at slow, while CX takes about 10 uA from the 0.3 V/us
edge, so the buffer slews. The output is back within 1% at most 1.3 us after the edge starts and
within 1 mV after 3.9 to 8.1 us (read from the same waveforms).

.. figure:: wakeup.png

   Output after PD falls, having been high for 50 us on a regulating output, 400 pF.

.. figure:: model_loadstep.png

   Undershoot and overshoot of the Verilog-A model, fitted at tt, for load steps from 50 uA
   with 1 us edges (``make sweeps``).

.. figure:: model_psrr.png

   Supply rejection of the Verilog-A model, fitted at tt, at 1 kHz and 100 kHz from 50 uA to
   5 mA with 300 and 400 pF (``make sweeps``).

.. figure:: jial_core.png

   Layout of jial_core, drawn from the GDS that ``layout/jial_core.py`` writes.

The drawn core measures 152.6 um by 157.5 um (24,038 um2, ``jial_core.area_um2`` of R2), and
R2 passes its DRC, LVS and extraction. The core brings NB out as a port on its Metal4 bus,
which runs to the core's edge, and no device moved for it. Every matched set is drawn
common-centroid in one active area per row, with gated-off dummies as the row's end fingers:
the OTA pair (ABBA), the OTA mirror (ABBAABBA), the OpAmp pair (ABBA, in its own NWell), the
OpAmp's three-high load stacks (two rows crossed under one gate bar), the injector pair and
its tails, the bias mirror MP1/MP2 (ABBA) and the beta multiplier, whose five MN1 fingers sit
between two runs of 20 MN2 fingers in each of two mirrored rows. RD has a dummy resistor and a
substrate tie row beside it, and its returns run beside its body. ``layout/centroid.py`` finds
each set's centroids and row ends on the GDS, and every set passes. The pass cell with Cc and
the feedforward, the divider and the output capacitor are not drawn.

Output accuracy
---------------

The divider has no trim, so the output's spread is the error amplifier's offset times 2.08
plus the divider's ratio error, in quadrature. Its budget at tt, one sigma, is as follows.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - part
     - input-referred
     - at VOUT
   * - OpAmp input pair
     - 0.46 mV
     -
   * - OpAmp load mirror
     - 0.55 mV
     -
   * - OTA and the MIR path, divided by the OpAmp's gain
     - 0.2 mV
     -
   * - compound amplifier
     - 0.75 mV
     - 1.55 mV
   * - divider ratio, 52 units of 336 um2
     -
     - 1.0 mV
   * - total
     -
     - 1.84 mV (0.07%)

The pair and load rows use the operating point at tt of a schematic run (a scratch deck on the
pattern of ``benches/reg.sp``, not committed), where the pair's gm/ID is 6.7 and spans 4.6 at
fast to 9.1 at slow. Both rows count the kit's threshold and current-factor mismatch on both
sides, and the load stack's gm is 0.54 times the pair's.

The 40 fixed-seed mismatch samples of the offset bench at tt and at slow (R1, extracted core)
measure these parts directly. Each sample prints the offset V(FB) - VREF and the output error
VOUT - 2.496 V. The split below is taken from the samples in the run folders.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - figure, 40 samples
     - tt mean
     - tt sigma
     - slow mean
     - slow sigma
   * - offset of the compound amplifier
     - 0.20 mV
     - 0.85 mV
     - 0.19 mV
     - 0.82 mV
   * - its share of the output, 2.08 times the offset
     - 0.41 mV
     - 1.76 mV
     - 0.40 mV
     - 1.71 mV
   * - the rest of the output error, chiefly the divider's ratio
     - -0.18 mV
     - 1.03 mV
     - -0.18 mV
     - 1.03 mV
   * - output error VOUT - 2.496 V
     - 0.23 mV
     - 2.23 mV
     - 0.22 mV
     - 2.19 mV

The amplifier's offset sigma is 0.85 mV at tt and 0.82 mV at slow (own row ``offset_slow``)
against the specification's 2 mV and a budget of 0.75 mV. A sigma taken from 40 samples is
uncertain by about 11%. On the build before the feedforward, 200 samples of the same bench at
tt (a scratch configuration of the offset row, not committed) gave 0.74 mV, within the budget.
The divider's part lands where it was budgeted. The output's mean plus and minus three sigma
is -6.47 to +6.93 mV at tt and -6.36 to +6.80 mV at slow (own row ``vout_spread_slow``), inside
the own rows of plus and minus 7.5 mV (0.3%).

The slow corner has rows of its own because the feedforward's DC balance at GATE lands on the
OpAmp's injector, whose bound is least there (1.22 uA fitted at slow, against 2.00 uA at tt,
model bench of R1). MSRC returns to GATE what MS sinks, and any difference between the two is
taken up by the injector. The own row ``injector_share`` holds the injector's output to at
most 0.34 of its bound, which is half the bound less 4 sigma of the balance's mismatch at
slow. R1 reads 0.0008 to 0.200, the most at fast with no load. There VIN less GATE is only
about 0.38 V, below MSRC's VDSAT of about 0.39 V, so MSRC returns about 0.5 uA less than MS
sinks (design notes, section "Supply-ripple feedforward").

Without mismatch VOUT reads 2.496 V at every corner and load (R1), and at every crossing
point of ``make crossings`` on the same circuit (``doc/crossings.csv``, 781 figures, none
missing, where PSRR at 100 kHz and 5 mA is 24.9 to 30.7 dB). The load and line regulation are at most 1.6e-5 % and 9.7e-5 %/V (R1, both fast), so
neither adds to the spread.

Output noise
------------

The output noise is simulated by ngspice's .noise on the regulator at its operating point,
with the extracted core (``benches/noise.sp``, the noise bench of R1 at tt, slow and fast). The
reference is a 1.2 V source behind a noiseless 1 kOhm, so the reference's own noise is not
included. Below the crossover it reaches the output times 2.08 and adds in quadrature to the
figures below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - corner
     - load
     - at 1 kHz (nV/sqrt(Hz))
     - at 10 kHz (nV/sqrt(Hz))
     - 10 Hz to 100 kHz (uV rms)
   * - tt
     - 50 uA
     - 218.5
     - 199.3
     - 63.4
   * - tt
     - 5 mA
     - 218.6
     - 199.5
     - 61.2
   * - slow
     - 50 uA
     - 208.5
     - 223.7
     - 63.4
   * - slow
     - 5 mA
     - 208.6
     - 223.8
     - 61.0
   * - fast
     - 50 uA
     - 239.8
     - 173.7
     - 62.5
   * - fast
     - 5 mA
     - 239.8
     - 174.2
     - 61.0

Each entry is the larger of the runs with 0 and 100 pF of column load, which differ by at most
0.6 uV in the integral and 0.07 nV/sqrt(Hz) in the densities. The load moves the integral by
about 2 uV, because the loop holds the pass device's own noise down and the error amplifier's
noise reaches the output times 2.08 at any load. The datasheet maxima are 300 nV/sqrt(Hz) at
1 kHz, 250 nV/sqrt(Hz) at 10 kHz and 65 uV rms. These maxima hold at the three sign-off corners
only. At 85 C with typical or slow devices the integral from 10 Hz to 100 kHz exceeds 65 uV, and
with slow devices the density at 10 kHz reaches 250 nV/sqrt(Hz). The integral is the tight one,
63.4 uV at the most of the three corners (tt and slow, 50 uA, 100 pF), and it is what bounds the
feedforward's current.

At tt and 50 uA the spectrum falls as 1/f from 2.1 uV/sqrt(Hz) at 10 Hz to about
181 nV/sqrt(Hz) at 3 kHz, rises again to about 212 nV/sqrt(Hz) near 20 kHz, and falls above
the crossover (173 nV/sqrt(Hz) at 100 kHz, 32 nV/sqrt(Hz) at 1 MHz). At slow the hump peaks
near 228 nV/sqrt(Hz) at 14 kHz (R1, read from the noise bench's spectra). The hump is the
feedforward's. Its DC devices (MS, MSRC, MPC and MNF) put their current noise into GATE, where
it counts as an input voltage of that current over the compound transconductance. Below the
compound zero the OpAmp's gain holds it down, above it only the OTA's transconductance stands
against it, and above the crossover the loop no longer passes it. MS, MSRC, MPC and MNF are
therefore now a large part of the noise from 10 to 100 kHz, and MPC and MNF, seen at their
ratio of 1.6, carry about two thirds of the added noise at 30 kHz (design notes, section
"Supply-ripple feedforward"). MC's own noise is held down by CX's impedance at S below the
buffer's pole.

No split by device has been run on the present build. A run of the same deck on the schematic
at tt and 50 uA, with ngspice's totals for each device, was made on an earlier build, with the
960 um pass device, the PMOS wind-up clamp and no feedforward, whose integral was 47.8 uV. It
split that figure as follows (powers add):

- the OTA, 36.4 uV (58% of the power), the largest part because above the compound zero at
  14 kHz, which is most of the band, the OTA acts alone
- the OpAmp with its injector, 25.6 uV (29%)
- the divider, 15.6 uV (11%), which is the thermal noise of its 30.6 kOhm at FB times 2.08
- the bias, 7.6 uV (3%), and the pass device, under 1 uV

By mechanism, the MOS flicker noise gave 44% of the power there and the channel thermal noise
36%. The blocks it names are unchanged in the present build apart from the pass device and
the clamp, and the feedforward's noise adds to theirs in power.

The divider's part only counts if the kit's rhigh makes thermal noise in .noise. The noise
bench therefore also feeds one divider unit from a noiseless current source and prints its
output noise times its input-referred noise over 4kT at 100 kHz. This ratio is 1.000 at every
corner (own row ``rhigh_noise``, R1), and ``tests/test_measure.py`` runs the same check on its
own deck with the kit's models at tt. Such a unit measures 2356 Ohm and 6.25 nV/sqrt(Hz),
exactly sqrt(4kTR) at 27 C.

Power-down
----------

PD is active high at VIN level. While it is high the bias is off, GATE and MIR are pulled to
VIN, and a 4/1 NMOS in jial_pass discharges VOUT. An inverter in jial_bias makes PDN for the
switches that need it. Every switch sees the full rail at its gate, so it keeps L of at least
0.5 um (PMOS) or 0.6 um (NMOS), as the process specification allows for 3.3 V of VGS.

The feedforward is off with the bias. NB sits at VSS and its local lines carry no current, and
MVPD holds MC's gate at VSS, so the feedforward draws nothing in power-down. S is then held
only by leakage and sinks slowly, to 0.43 V at fast after 200 us (design review, section
"Review of the supply-ripple feedforward", F6), so on waking MC draws CX's charge from GATE.
The own row ``long_pd_wakeup`` covers this with 500 us of power-down. A falling VIN in
power-down pulls S below VSS through its junctions, about 10 uA for a 10 us ramp-down by the
same review's estimate, far below the currents that trigger latch-up.

When PD falls, the beta multiplier restarts through its own start-up, the feedforward's bias
with it, the OTA pulls GATE down from VIN, and VOUT climbs while the OTA's tail slews Cc. FB
stays far below VREF during the climb, so the OpAmp saturates. Its wind-up clamp MCL keeps the
first stage from running to its rail, which lets the OpAmp come back within the row once VOUT
arrives. The figures below are from R1 with the extracted core, and each range covers 50 uA
and 5 mA with 0 and 100 pF unless the row names its load. The switches are in the same run's
mismatch samples, whose output spread (-6.47 to +6.93 mV at tt) stays inside its row, so they
do not move the output's accuracy.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 22

   * - figure
     - tt
     - slow
     - fast
     - limit
   * - supply current with PD high, no load, 100 pF (nA)
     - 17.7
     - 2.2
     - 54.1
     - at most 1000
   * - output while PD is high, 100 pF (mV)
     - 0.0003
     - 0.00004
     - 0.026
     - at most 25
   * - entry into 5% after PD falls (us)
     - 9.6 to 10.6
     - 16.2 to 17.8
     - 5.6 to 6.2
     -
   * - wake-up into 1% after 50 us of PD (us)
     - 26.3 to 27.4
     - 45.0 to 47.1
     - 15.0 to 15.2
     - at most 50
   * - wake-up after PD pulses of 2 us and 20 us, 100 pF (us)
     - 26.3 to 27.5
     - 44.6 to 47.0
     - 15.1 to 15.6
     - at most 50
   * - wake-up after 500 us of PD, 50 uA, 100 pF (us)
     -
     -
     - 14.6
     - at most 50
   * - peak above 2.496 V after PD falls (mV)
     - 69.1 to 75.9
     - 57.6 to 61.4
     - 56.1 to 74.2
     - at most 125 (own stretch row)

The supply current row averages the second half of a 200 us run, and the current is still
falling there: at fast it reads 57.8 nA from 100 to 150 us and 50.4 nA from 150 to 200 us (read
from the same waveforms). S is still falling at that time, and the run does not split the
current by device. The pass device alone leaks 29.0 nA at ff 85 C (design review, section
"Wider pass device"). Wake-up is slowest at slow with 5 mA. VOUT is within 5% after 17.8 us,
and the rest is the OpAmp's recovery and the compound zero's settling, with about 3 us left to
the 50 us row. PD pulses of 2 us and 20 us give the same wake-up as 50 us within 0.4 us, and
500 us of power-down at fast wakes in 14.6 us.

Behavioural model
-----------------

``model/jial_ldo.va`` is a Verilog-A model of the whole regulator, compiled by OpenVAF
(``make model``). Its ports are those of jial_ldo (VIN, VSS, VREF, VOUT, PD), with the
divider's top as an optional sixth port for a loop probe. It holds the OTA's
transconductance bounded by its tail current, the OpAmp path as an integrator that leaks at
fz / (1 + ratio) with its injector bounded, an EKV-style pass device, Cc, the output capacitor
and the divider, and these terms for the feedforward and what surrounds it:

- the feedforward, a current into GATE of j*2*pi*f*cff / (1 + j*f/fff) times the supply's
  ripple, where cff is CX as its current reaches GATE and fff the common-gate buffer's pole
- the admittance at GATE besides the pass device and Cc: a conductance to VIN and one to VSS,
  each running linear in its own voltage between the GATE voltages of light and heavy load,
  and a capacitance to VIN and one to VSS, the wire included
- at FB, the capacitance of the wire and the amplifiers' inputs and its coupling to VIN

With PD high the model turns its amplifiers and the feedforward off and pulls GATE to VIN and
VOUT to VSS through 10 kOhm each. The bias restart after PD falls is not modelled.

The model bench (``signoff sim signoff/jial.toml model``) fits every parameter at each
corner from block runs on the extracted core and on jial_pass:

- The compound amplifier in the closed regulator at 5 mA and at 50 uA, driven in three runs at
  FB, at GATE and at VIN, gives gm, ratio and fz, the admittance at GATE and the terms at FB.
- The core alone, with GATE held and FB stepped, gives the tail and injector bounds and the
  supply current.
- The pass device alone at 50 uA, 500 uA and 5 mA gives its law and gate capacitances. Cc is
  taken as the capacitors from GATE to VOUT, picked by their nets.
- The feedforward alone, with the core supplying NB, GATE and VOUT held at the 5 mA operating
  point and VIN driven, gives the current into GATE, which is fitted from 1 kHz to 100 kHz to
  the form above. The pass device's gate-to-source capacitance is left out of this run,
  because in the loop GATE follows VIN and that capacitance carries almost nothing. Counted
  in, it made the model's rejection read 4 to 5 dB low at 100 kHz (design review, section
  "Review of the supply-ripple feedforward", F1).

The bench then runs the Tian probe on the transistors and on the model at 50 uA and 5 mA with
0 and 100 pF, a 50 uA to 5 mA current step with a 1 us edge on the model, and the supply
rejection at 5 mA with no column load on both. It prints the larger difference of the two
rejections at 1 kHz and 100 kHz as the own row ``model_psrr`` (at most 2 dB). From R1:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - slow
     - fast
   * - model crossover (kHz)
     - 114.0 to 116.3
     - 80.6 to 81.0
     - 155.5 to 170.6
   * - transistors' crossover (kHz)
     - 113.8 to 116.5
     - 80.5 to 80.8
     - 158.6 to 170.8
   * - largest crossover error (%), at most 20
     - 0.24
     - 0.19
     - 1.94
   * - rejection at 1 kHz, 5 mA, model and transistors (dB)
     - 88.4, 87.8
     - 93.1, 93.9
     - 90.9, 90.4
   * - rejection at 100 kHz, 5 mA, model and transistors (dB)
     - 26.7, 26.8
     - 22.3, 22.3
     - 31.7, 31.7
   * - larger rejection error (dB), at most 2
     - 0.57
     - 0.80
     - 0.50
   * - undershoot, 50 uA to 5 mA in 1 us (mV), at most 300 (stretch)
     - 244.1
     - 261.2
     - 240.5
   * - OTA tail, fitted (uA)
     - 9.6
     - 5.8
     - 18.3
   * - compound zero fz, fitted (kHz)
     - 14.4
     - 9.9
     - 23.2
   * - Cc, read from jial_pass (pF)
     - 29.4
     - 32.4
     - 26.5
   * - feedforward cff, fitted (pF)
     - 30.3
     - 33.4
     - 27.3
   * - feedforward pole fff, fitted (MHz)
     - 1.63
     - 1.12
     - 2.43

The fitted cff is 1.03 times Cc at every corner, and the feedforward's fit misses
its data by at most 0.2% rms. The crossover error is largest at fast with 50 uA, where the
model's crossover sits 1.9% below the transistors'.

``make sweeps`` fits the model at tt and at slow and checks it against the extracted regulator
at both corners, with no column load, for the supply rejection at 50 uA and 5 mA and for the
same 50 uA to 5 mA current step on both. The rejection must agree within 2 dB at 1 kHz and
100 kHz, and the step's undershoot, overshoot and settling into 1% within 10% of the
transistors'. A figure outside its bound fails the target. In ``make sweeps`` at commit abd59ab every
figure was within its bound:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - figure, model and transistors
     - tt
     - slow
     - largest difference
     - bound
   * - rejection at 1 kHz, 50 uA (dB)
     - 94.1, 94.4
     - 87.1, 86.9
     - 0.35 dB
     - 2 dB
   * - rejection at 100 kHz, 50 uA (dB)
     - 24.7, 24.8
     - 20.7, 20.8
     - 0.12 dB
     - 2 dB
   * - rejection at 1 kHz, 5 mA (dB)
     - 88.4, 87.8
     - 93.1, 93.9
     - 0.80 dB
     - 2 dB
   * - rejection at 100 kHz, 5 mA (dB)
     - 26.7, 26.8
     - 22.3, 22.3
     - 0.08 dB
     - 2 dB
   * - undershoot (mV)
     - 242.8, 243.7
     - 260.4, 262.9
     - 0.9%
     - 10%
   * - overshoot (mV)
     - 274.8, 278.7
     - 277.0, 281.6
     - 1.6%
     - 10%
   * - settling into 1% (us)
     - 9.90, 9.66
     - 13.18, 12.64
     - 4.3%
     - 10%

The same target runs the model fitted at tt from 50 uA to 5 mA at 300 and 400 pF for the load
steps and the supply rejection in the curves above. The rejection at 100 kHz rises from
24.5 dB at 50 uA (400 pF) to 26.7 dB at 5 mA, and at 1 kHz it falls from 94.1 to 88.4 dB. The
undershoot grows with the step, from 19.6 mV for a step to 100 uA to 242.8 mV for one to
5 mA, because the pass device needs more gate drive, which Cc takes from the output's dip
while the OTA's tail slews GATE.

Limits of the design
--------------------

With the feedforward the supply rejection at 100 kHz meets its 20 dB row at every corner, 22.3
dB at slow, 26.8 dB at tt and 31.7 dB at fast at 5 mA, and 20.6 dB at the least at 50 uA (slow,
100 pF). The start-up overshoot with VREF present, 52.1 to 75.1 mV, and the peak after wake-up,
56.1 to 75.9 mV, are inside their own stretch rows of 125 mV. All figures are from R1. The slow
corner has 2.3 dB to spare at 100 kHz, and the figure depends on the capacitance at S, whose
wiring is estimated at 0.1 pF until the pass cell is drawn. A scratch run with 1 pF on S gave
22.04 dB at slow (design review, section "Review of the supply-ripple feedforward", F8).

Five own stretch rows are still missed and stand in the pending list:

.. list-table::
   :header-rows: 1
   :widths: 26 34 16 24

   * - row
     - figure (R1, extracted core)
     - limit
     - worst at
   * - ``recovery_peak``
     - 106.3 to 474.1 mV above 2.496 V after VIN steps to 3.0 V in 1 us
     - at most 125 mV
     - tt, 5 mA, from 2.3 V
   * - ``psrr_1m``
     - 6.9 to 12.6 dB at 1 MHz and 5 mA
     - at least 20 dB
     - slow, 100 pF
   * - ``load_undershoot_stretch``
     - 225.8 to 262.1 mV for 50 uA to 5 mA in 1 us
     - at most 150 mV
     - slow, 100 pF
   * - ``load_overshoot_stretch``
     - 266.4 to 280.9 mV for 5 mA to 50 uA in 1 us
     - at most 150 mV
     - slow, no column load
   * - ``vin_step``
     - 14.9 to 50.4 mV for VIN of 3.0 to 3.3 V and back in 1 us
     - at most 50 mV
     - slow, 50 uA

Their causes are these:

- Recovery from dropout. At VIN of 2.3 V the loop has pulled GATE close to VSS, and when VIN
  steps to 3.0 V, GATE must rise by about 1.9 V. The feedforward gives about 0.7 V of it and
  the OTA must slew the rest through Cc, so the output peaks up to 474 mV high at every
  corner from 2.3 V (472.7 to 474.1 mV) and 106 to 156 mV from 2.6 V. It is back within 1%
  after at most 35.4 us (slow), inside the 50 us row. The row waits for a gate-swing clamp
  that keeps GATE near its working range in dropout. The dead-zone boosts of the design notes
  (section "Start-up and line-step overshoot") were run on the start-up bench only, before
  the feedforward, and the best of them left about 200 mV there and added a high-gain path.
  A load that cannot take 2.97 V for a few microseconds when the supply returns from dropout
  needs a slower supply edge, which no run covers.
- Supply rejection at 1 MHz. Above the buffer's pole (fitted at 1.12 to 2.43 MHz) the
  feedforward's current falls away. A higher pole needs more current in MC, which brings up
  the noise at GATE through MS, MSRC, MPC and MNF, and the integrated noise has 1.6 uV left
  to its row.
- Load steps. The output's dip and rise are set by the pass device's change of gate drive,
  about 0.33 to 0.39 V, which Cc takes from the output while the OTA's tail slews GATE. The
  feedforward does not act on a load step. The binding 300 mV rows are met. A load-switched
  Miller capacitor, which leaves 2 pF of Cc in place above about 3 mA so that the crossover
  rises to 1 to 2 MHz at 5 mA, reached 174.8 to 209.7 mV down and 69.7 to 215.9 mV up in a
  whole run on the extracted core before the feedforward (commit f0e0ffd). It is not in this
  build. Closing its switch at 3.0 V puts 0.3 to 0.4 V of charge onto GATE, so a falling load
  dipped the output by up to 292.5 mV at slow, and near the switch's threshold the design
  review's reduced circuit holds a limit cycle of about 370 mV. The threshold also spreads
  from 2 mA to beyond 5 mA over the corners, which the model cannot follow.
- Supply step. On the rising edge the buffer slews at slow, because MC can give GATE at most
  MS's 9.8 uA while CX takes about 10 uA at 0.3 V/us. More sink current shortens it but costs
  noise. In scratch runs at slow, 9 NB units in MS gave 42.8 mV with 65.6 uV of
  integrated noise, and 9 units with 6/10 um devices in MS and MNF gave 41.1 mV with 65.2 uV,
  both against the 65 uV row, so neither is kept (design notes, section "Supply-ripple
  feedforward").

The quiescent current with no load is 79.7 uA at tt, 50.0 uA at slow and 139.9 uA at fast (R1),
inside the row of 150 uA at every corner but with only 10 uA to spare at fast. The feedforward
takes 14 NB units (8 through MSRC, MC and MS, 5 through MPC and 1 through MNG), by hand about
28 uA at tt and 52 uA at fast with the unit currents of the design notes. The fast corner's
divider alone takes about 31 uA, and the beta multiplier's PTAT current rises with temperature.
The start-up settling (42.7 us) and the wake-up (47.1 us) at slow are also within a few
microseconds of their 50 us rows.

Changes from the published design
---------------------------------

The published regulator is the LDO part of a battery charger in a 0.8 um high-voltage process.
It regulates 4.2 V from 4.5 to 16 V at up to 1.38 A and was measured with a 10 uF ceramic
output capacitor (sections II and V). Jial keeps its error amplifier and changes most of what
surrounds it.

Small pass device and its gate capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The published pass device is 123,000 um by 1.8 um with about 0.6 nF of gate capacitance
(section II). Its gate pole, at the OTA's output resistance times that capacitance, is the
OTA's dominant pole f_p2 (section IV). Jial needs at most 5 mA, so its pass device is 1920 um
by 0.5 um. The first build's 960 um already met the headroom row (at least 0.15 V of VDS -
VDSAT at slow, 3.0 V and 5 mA), and the width was doubled because the 5 mA load step then
needs less extra gate drive. With 960 um the model's undershoot was 326.5 mV at slow against
the 300 mV stretch row, and it is 261.2 mV in R1. The headroom is 0.29 V and the dropout
23.9 mV at slow against 300 mV (R1). The gate capacitance is 2.3 pF at 70 uA and 3.5 pF at
5 mA (the device simulated alone at tt with VSD of 0.8 V in the review of the wider pass
device), about 200 times less than the published one. With a 2 MOhm OTA output the gate pole
would sit at 23 to 35 kHz and move with the device's bias, so the gate capacitance can no
longer serve as the compensation.

No external capacitor and no ESR zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The published design relies on an external capacitor whose series resistance places a zero
between the two low-frequency poles (section II), and the paper names the drawbacks of that
scheme (ESR poorly specified, dependent on temperature, and larger overshoot with large ESR).
Jial is on-chip and has no pin for a capacitor. Its output capacitance is 300 pF of cap_cmim
plus 0 to 100 pF of column load, with no useful series resistance, so there is no ESR zero.
Both plain compensations were worked by hand, with the operating points of the next section.
With the output pole dominant the crossover at 5 mA would lie at several hundred megahertz,
far above the gate pole. With the gate pole dominant the crossover would have to stay below
the output pole, 5.5 kHz at 50 uA and 400 pF with a current-sink load, which needs about 65 nF
at the gate for the OTA's 45 uS. Neither closes, which is why Cc is used.

Output pole that moves with load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The published design serves loads from microamperes to 1.38 A behind 10 uF. Jial's load spans
two decades, and the divider's 20 uA is the only minimum load. From 50 uA to 5 mA (70 uA to
5.03 mA in the device) the pass device's transconductance grows from 1.59 mS to 32.7 mS and its
output conductance from 6.1 uS to 224 uS (the device simulated alone at tt in the same review).
Uncompensated, the output pole at 300 pF moves from about 7.6 kHz to 123 kHz with a
current-sink load (sixteen-fold), and from 18 kHz to 1.2 MHz with a resistive one. With Cc in
place the pole that remains at the output is gm_pass * Cc / (2 pi Cout (Cc + Cgate)), by hand
0.59 to 0.78 MHz at 50 uA (400 and 300 pF) and 12 to 16 MHz at 5 mA. The phase margin follows
it, from 65.7 deg at fast with 50 uA and 100 pF to 81.4 deg at 5 mA (R1).

Miller capacitor Cc from the pass gate to the output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The paper sets pole splitting with a Miller capacitor across the pass device aside, because
the capacitor must be large, it gives supply spikes a path to the output, and it pushes the
first stage's pole low (section II). Jial uses it anyway, with 29.4 pF of cap_cmim in the pass
cell, because the pass device is small enough that Cc dominates its gate. The loop's crossover
becomes f_u = beta * gm_ota / (2 pi Cc) with beta = 1/2.08. It is set by the OTA and does not
move with load (113.8 to 116.5 kHz at tt from 50 uA to 5 mA, R1), so the OTA keeps control of
the unity-gain frequency as in the published design. The paper's second objection holds here
as well. Above about 1 kHz the loop holds the pass device's VSG, so GATE follows VIN, and Cc
then passes s*Cc*vin from GATE to VOUT. Unless that current reaches GATE from elsewhere, the
OTA must supply it by letting FB carry an error, and the rejection becomes 1/(1+T), a few dB
near the crossover. The supply-ripple feedforward of the next section supplies it.

Supply-ripple feedforward
~~~~~~~~~~~~~~~~~~~~~~~~~

The published design has no feedforward and needs none. Its pass device's 0.6 nF of gate
capacitance lies mostly between the gate and the source, which is the supply, so the current
that lets the gate follow the supply flows through the device's own capacitance, and no Miller
capacitor ties the gate to the output. The 10 uF output capacitor then shunts what ripple the
pass device lets through. Jial has neither. Its gate capacitance is 2.3 to 3.5 pF against the
29.4 pF of Cc to VOUT, and its output holds 300 to 400 pF.

Jial therefore copies the supply's slope into GATE. CX (about 30.5 pF, Cc plus 3.5%) runs from
VIN to the node S and drives the common-gate NMOS MC, whose drain is GATE. A rise of VIN pushes
s*CX*vin into S, MC then draws that much less from GATE, and GATE gains the current that Cc
needs. The margin over Cc covers the pass device's Cgd and GATE's wiring to VSS, and the fit
of the model reads the current that reaches GATE as 1.03 times Cc at every corner (R1). MS
sinks MC's DC current from S and MSRC returns it to GATE, on local bias lines from the core's
NB, so the core needs only one more port. The rejection at 100 kHz is then bounded by the
buffer's pole, gm of MC over the capacitance at S, and that pole is set by the current in MS.

The buffer is common-gate rather than a mirror (a PMOS diode on CX and a mirror of n times its
current into GATE) because of noise. In a mirror the gm that sets the pole also sets the
noise, and the noise power into GATE grows as (n + 1) times the pole times Cc. A first cut of
that form (n = 4, pole 1.7 MHz at tt) put about 295 nV/sqrt(Hz) at VOUT at 10 kHz against the
250 nV/sqrt(Hz) row (design notes, section "Supply-ripple feedforward"). In the common-gate
form the impedance of CX at S holds MC's own noise down below the buffer's pole, so only the
devices that carry its DC current reach GATE, and their current is the one trade left between
the pole, the supply step's slew and the noise.

Injector into the OTA's mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the published design the OpAmp drives the OTA's diode-connected mirror device T3 directly,
and the zero of the compound amplifier lies at the OpAmp's gain-bandwidth (section IV). In
Jial the OpAmp keeps C_M (9.8 pF) on an output node of its own. A degenerated NMOS pair, the
injector, turns that node's voltage, taken against VREF, into current. One drain goes to MIR,
where the mirror copies the current to GATE, and the other goes to GATE directly, so both act
with the same sign. Two reasons led to this:

- With C_M hung on MIR, the OpAmp's second-stage device acts as a diode beside the mirror
  device above the OpAmp's pole, and the first stage's current feeds through C_M with the
  wrong sign. The compound transconductance could then invert.
- The zero is set where the injected current equals the OTA's, f_z = gm_inj * gm_op1 / (2 pi
  C_M gm_ota). A 400 kOhm rhigh between the injector's sources sets gm_inj near 4.5 uS, which
  puts the zero at 14.1 kHz at tt, 9.8 kHz at slow and 22.1 kHz at fast (R1), below a sixth of
  the crossover at each corner with a C_M that fits the core. The first injector, with 270
  kOhm, put it at 20.4 kHz.

The injector's two 1 uA tails bound its current to 2 uA either side of the operating point,
well below the OTA's tail at every corner, so a saturated OpAmp can never hold the mirror off.
The injector also takes up what is left of the feedforward's DC balance at GATE, at most 0.200
of its bound in R1 (output accuracy, above). The compound transconductance at 100 kHz is at
least 35.0 uS (slow, R1).

Undegenerated PMOS OpAmp pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first plan lowered the OpAmp's first-stage transconductance by degenerating its input
pair with rhigh. The resistors' mismatch then adds their drop times their spread to the
offset, about 3 mV for the transconductance that was needed, which alone breaks the 2 mV row.
The OpAmp's pair is therefore PMOS and undegenerated (no body effect, and 4.5 mV um of
mismatch against 7 mV um for hv NMOS), loaded by a long, low-gm/ID NMOS mirror of three
10 um devices in series. The degeneration moved into the injector, where no DC current flows
through the resistor at balance.

Wind-up clamp on the OpAmp
~~~~~~~~~~~~~~~~~~~~~~~~~~

The published amplifier's behaviour in saturation is not described. In Jial the OpAmp saturates
during start-up, dropout and wake-up, and the bound of the injector keeps that from holding the
loop. Without a clamp the first wake-up took 51 to 54 us at tt (schematic), because the OpAmp's
first-stage node X ran up to 2.06 V while its output sat near VSS, and came back through C_M on
a fraction of a microampere. MCL, an NMOS diode of 20 um by 0.6 um from X to the OpAmp's
output, now caps that swing. In regulation its source sits at 1.2 V, so the body effect lifts
its threshold to about 0.8 V against the 0.11 V across it, and it leaks femtoamperes. When the
output falls towards VSS its threshold drops to about 0.5 V and it conducts. A first clamp, a
PMOS from X to VSS with its gate on the output, leaked about 1 nA at fast and cost nearly three
decades of the DC loop gain there. Earlier, for start-up, a small diode clamp across C_M (two
NMOS of 1 um by 1 um) and an NMOS clamp at the OpAmp's output did not shorten settling at slow.
The design notes give each of these runs.

Self-biased reference with start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The published OTA is biased by a given current I_Bias (section III). Jial has its own beta
multiplier in weak inversion with an rhigh resistor, so the branch current is 2.37 uA at slow
and 7.37 uA at fast (0.60 and 1.85 times tt, R1), with the headroom of every tail set for that
range. A self-biased reference needs a start-up. Its kick device is w=0.3u l=10u, which keeps
the start's peak under 2.7 times the final current, and the start from the zero-current state
at a fixed VIN is a row at every corner (at least 2.37 uA, R1).
