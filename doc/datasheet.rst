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

Every figure in this datasheet names the run that made it and whether it comes from the
extracted core, the schematic or the model. In the sign-off runs the error amplifier and its
bias (jial_core) are simulated from the netlist extracted from their layout, while the pass
device, the divider and the output capacitor are simulated from their schematics, because the
specification asks only for the core to be drawn. Such figures are called "extracted core"
below.

Block diagram
-------------

::

                VIN ───────────────┬───────────────────────────┐
                                   │                           │
                           ┌───────┴────────┐            ┌─────┴─────┐
      VREF ───────┬───────►│ OTA            │  GATE      │ pass      │
                  │   FB ─►│  MIR ◄─ inject ├───────────►│ 1920/0.5  ├──┬──────────┬─── VOUT
                  │        └───────▲────────┘     ┌──Cc──┤ PMOS      │  │          │
                  │                │              │      └───────────┘  │          │
                  │        ┌───────┴────────┐     └─────────────────────┤     300 pF cap_cmim
                  └───────►│ Miller OpAmp   │                           │     + column load
                      FB ─►│ + injector     │                       27 units
                           └───────▲────────┘                       rhigh
                                   │ NB, PB                             ├──── FB
                           ┌───────┴────────┐                       25 units
        PD ───────────────►│ beta-multiplier│                           │
                           │ bias, start-up │                          VSS
                           └────────────────┘

The blocks are these:

- jial_ota: NMOS pair at the reference with a PMOS mirror (M3, M4) and a 10 uA tail. Its
  output is GATE, which a PMOS pulls to VIN in power-down, as another pulls MIR.
- jial_opamp: a two-stage Miller OpAmp with a PMOS input pair and C_M of 9.8 pF on its own
  output node, followed by a degenerated NMOS injector whose drains go to MIR and GATE. An
  NMOS diode across C_M limits the OpAmp's wind-up.
- jial_bias: a self-biased beta multiplier in weak inversion with an rhigh resistor, its
  start-up, the mirrors to the tails, and the power-down switches with their inverter.
- jial_pass: the sg13_hv PMOS pass device (1920 um by 0.5 um), Cc (29.4 pF, four cap_cmim
  units from GATE to VOUT) and the 4/1 NMOS that discharges VOUT in power-down.
- jial_divider: 52 rhigh units of 14 um by 24 um, 27 over 25, interdigitated.
- jial_cout: the 300 pF cap_cmim output capacitor.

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
430 pF at slow.

Electrical characteristics
--------------------------

The tables below are generated from the spec tables of the sign-off runs, one row for each
figure that ``signoff/jial.toml`` and ``signoff/jial_core.toml`` hold. The minimum and maximum
are taken over the three corners and every load and column load of the row, and the typical
value over the row's points at tt. A row marked stretch gates nothing and is printed as it is.
Rows of the specification are the binding ones. The project's own rows cover stability,
headroom, transients, the output noise and two layout rules, whose limits are this datasheet's own maxima. On
the extracted core Newton's operating point does not converge at VIN of 3.0 V, so every bench
takes its operating point from a 1 ms transient from rest, which agrees with a temperature
sweep's solution within 40 nV at ss 85 C and 50 uA.

.. include:: datasheet_tables.rst

Main curves
-----------

The curves are drawn from the run folders of the last whole ``signoff run
signoff/jial.toml`` (R1 in the tables), with the extracted core.

.. figure:: loop_gain.png

   Loop gain from the Tian probe at 400 pF (300 pF inside plus 100 pF of column load), at 50 uA
   and 5 mA and every corner.

The crossover is 114 to 117 kHz at tt from 50 uA to 5 mA, 81 to 82 kHz at slow and 164 to
171 kHz at fast (R1, ``loop.ugf_hz`` of the same runs). The phase margin is at least 65.2 deg
over 300 to 400 pF and at least 48.8 deg with the divider as the only load. Below the
crossover the phase comes within 2.6 deg of -180 deg without crossing it (slow, 500 uA,
100 pF), which is where the OpAmp's gain stacks on the OTA's.

.. figure:: startup.png

   Output during start-up from a 10 us supply ramp with VREF already present, 400 pF.

.. figure:: psrr.png

   Supply rejection at 50 uA and 5 mA, 400 pF, every corner.

The supply rejection is 58.0 dB at 1 kHz at slow, at 50 uA as at 5 mA, and falls to a few dB
near the crossover. At 1 MHz it is -0.20 to -0.11 dB at 5 mA; at 50 uA it climbs again above
about 400 kHz, to 3.1 to 5.6 dB at 1 MHz (0.8 to 4.5 dB at 100 kHz), because the pass device's gds is small there and
the output capacitance takes the ripple. The start-up curve shows the consequence, which the
limits of the design below describe.

.. figure:: loadstep.png

   Output for a column load stepped from 50 uA to 5 mA at 10 us and back at 50 us, 1 us
   edges, with 0 and 100 pF of column load beside the 300 pF inside.

The load is drawn as a column would draw it: a 1:1 sg13_hv NMOS mirror (w = 200 um, l = 2 um)
from VOUT, fed a reference current of 50 uA stepped to 5 mA. Because the mirror's output
sits at 2.5 V and its diode at one VGS, it draws 54.7 to 55.2 uA at the low end and 5.05 mA
at the high end (R1, ``benches/loadstep.sp``). The output falls by 220.1 to 260.0 mV when
the load rises and rises by 263.2 to 279.2 mV when it falls (slow being the most), inside the
300 mV of the own binding rows at every corner and outside their 150 mV stretch rows. The
model's undershoot for the same step, 219.5 to 257.6 mV, is within 1% of the transistors' at
each corner (the model table below). The overshoot is the larger: the loop has pulled GATE down
for 5 mA and must slew it back up by about 0.3 to 0.4 V through Cc on the OTA's tail current while
the pass device still sources 5 mA into a load of 50 uA.

.. figure:: vinstep.png

   Output for VIN stepped from 3.0 V to 3.3 V at 10 us and back at 50 us, 1 us edges,
   through 1 Ohm of supply resistance, 300 pF.

A 0.3 V supply step inside the operating range moves the output by 181.1 to 236.4 mV on the
rising edge and 184.6 to 244.7 mV on the falling one (R1, slow at 5 mA the most), against the
50 mV own stretch row. This is the supply rejection near the crossover in the time domain:
GATE follows VOUT through Cc rather than VIN, so most of the step reaches the pass device's
VSG, and the output stays within 1% from 4.4 to 12.7 us after the edge starts (read from the
same waveforms).

.. figure:: wakeup.png

   Output after PD falls, having been high for 50 us on a regulating output, 400 pF.

.. figure:: model_loadstep.png

   Undershoot and overshoot of the Verilog-A model, fitted at tt, for load steps from 50 uA
   with 1 us edges (``make sweeps``).

.. figure:: jial_core.png

   Layout of jial_core, drawn from the GDS that ``layout/jial_core.py`` writes.

The drawn core measures 152.6 um by 157.5 um (24,038 um2, from ``signoff run
signoff/jial_core.toml``, R2), and R2 passes its DRC, LVS and extraction. Every matched set
is drawn common-centroid in one active area per row, with gated-off dummies as the row's end
fingers: the OTA pair (ABBA), the OTA mirror (ABBAABBA), the OpAmp pair (ABBA, in its own
NWell), the OpAmp's three-high load stacks (two rows crossed under one gate bar), the
injector pair and its tails, the bias mirror MP1/MP2 (ABBA) and the beta multiplier, whose
five MN1 fingers sit between two runs of 20 MN2 fingers in each of two mirrored rows. RD has a
dummy resistor and a substrate tie row beside it, and its returns run beside its body.
``layout/centroid.py`` finds each set's centroids and row ends on the GDS, and every set
passes. The pass device, Cc, the divider and the output capacitor
are not drawn.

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

The 40 fixed-seed mismatch samples of the offset bench at tt (R1, extracted core) measure
these parts directly. Each sample prints the offset V(FB) - VREF and the output error VOUT -
2.496 V.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - figure, 40 samples at tt
     - mean
     - sigma
   * - offset of the compound amplifier
     - 0.20 mV
     - 0.85 mV
   * - its share of the output, 2.08 times the offset
     - 0.41 mV
     - 1.76 mV
   * - the rest of the output error, chiefly the divider's ratio
     - -0.06 mV
     - 0.89 mV
   * - output error VOUT - 2.496 V
     - 0.35 mV
     - 1.97 mV

The amplifier's offset sigma is 0.85 mV against the specification's 2 mV and a budget of
0.75 mV. A sigma taken from 40 samples is uncertain by about 11%, and 200 samples of the
same bench at tt (a scratch configuration of the offset row, not committed) give 0.74 mV,
within the budget. The divider's part lands where it was budgeted. The output's mean plus
and minus three sigma is -5.57 to +6.26 mV, inside the own row of plus and minus 7.5 mV
(0.3%). Without mismatch VOUT reads 2.496 V at every corner and load (R1), and at every
crossing point of ``make crossings`` (``doc/crossings.csv``). The load and line regulation
are at most 7.3e-6 % and 9.5e-5 %/V (both fast), so neither adds to the spread.

Output noise
------------

The output noise is simulated by ngspice's .noise on the regulator at its operating point,
with the extracted core (``benches/noise.sp``, the noise bench of R1 at tt, slow and fast). The reference is a 1.2 V source behind a noiseless 1 kOhm,
so the reference's own noise is not included. Below the crossover it reaches the output times
2.08 and adds in quadrature to the figures below.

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
     - 217.2
     - 176.5
     - 48.1
   * - tt
     - 5 mA
     - 217.2
     - 176.6
     - 46.8
   * - slow
     - 50 uA
     - 205.9
     - 189.4
     - 45.8
   * - slow
     - 5 mA
     - 206.0
     - 189.6
     - 44.6
   * - fast
     - 50 uA
     - 239.2
     - 161.8
     - 50.3
   * - fast
     - 5 mA
     - 239.2
     - 161.9
     - 49.2

Each entry is the larger of the runs with 0 and 100 pF of column load, which differ by at most
0.35 uV in the integral and 0.06 nV/sqrt(Hz) in the densities. The load hardly matters,
because the loop holds the pass device's own noise down and the error amplifier's noise reaches
the output times 2.08 at any load. The datasheet maxima are 300 nV/sqrt(Hz) at 1 kHz,
250 nV/sqrt(Hz) at 10 kHz and 65 uV rms, about a quarter above the worst corner.

A run of the same deck on the schematic at tt and 50 uA, with ngspice's totals for each
device, splits the 47.8 uV as follows (powers add). It was made with the 960 um pass device
and the PMOS wind-up clamp of an earlier build, whose integral was within 0.1 uV of today's:

- the OTA, 36.4 uV (58% of the power), the largest part because above the compound zero at
  14 kHz, which is most of the band, the OTA acts alone
- the OpAmp with its injector, 25.6 uV (29%)
- the divider, 15.6 uV (11%), which is the thermal noise of its 30.6 kOhm at FB times 2.08
- the bias, 7.6 uV (3%), and the pass device, under 1 uV

By mechanism, the MOS flicker noise gives 44% of the power and the channel thermal noise 36%.
At tt the spectrum falls as 1/f from 2.1 uV/sqrt(Hz) at 10 Hz to about 3 kHz, stays between
160 and 180 nV/sqrt(Hz) up to 30 kHz, and falls above the crossover (108 nV/sqrt(Hz) at
100 kHz, 9 nV/sqrt(Hz) at 1 MHz).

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

When PD falls, the beta multiplier restarts through its own start-up, the OTA pulls GATE down
from VIN, and VOUT climbs while the OTA's tail slews Cc. FB stays far below VREF during the
climb, so the OpAmp saturates. Its wind-up clamp MCL keeps the first stage from running to
its rail, which lets the OpAmp come back within the row once VOUT arrives. The figures below
are from R1 with the extracted core, and each range covers 50 uA and 5 mA with 0 and 100 pF.
The switches are in the same run's mismatch samples, whose output spread (-5.57 to +6.26 mV)
stays inside its row, so they do not move the output's accuracy.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 22

   * - figure
     - tt
     - slow
     - fast
     - limit
   * - supply current with PD high, no load (nA)
     - 0.46
     - 0.02
     - 31.7
     - at most 1000
   * - output while PD is high (mV)
     - 0.0003
     - 0.00004
     - 0.026
     - at most 25
   * - entry into 5% after PD falls (us)
     - 9.6 to 10.7
     - 15.8 to 17.7
     - 6.0 to 6.6
     -
   * - wake-up into 1% after 50 us of PD (us)
     - 26.2 to 27.4
     - 44.8 to 46.9
     - 14.7 to 15.5
     - at most 50
   * - wake-up after PD pulses of 2 us and 20 us (us)
     - 26.1 to 27.4
     - 44.5 to 46.9
     - 14.6 to 15.5
     - at most 50
   * - peak above 2.496 V after PD falls (mV)
     - 68.1 to 73.8
     - 57.3 to 60.5
     - 54.2 to 66.2
     - at most 125 (own stretch row)

The supply current with PD high is almost all the pass device's leakage at 85 C (29.0 nA for
the device alone at ff 85 C in the design review's run). Wake-up is slowest at slow with
5 mA. VOUT is within 5% after 17.7 us, and the rest is the OpAmp's recovery and the compound
zero's settling. PD pulses of 2 us and 20 us give the same wake-up as 50 us within 0.4 us.

Behavioural model
-----------------

``model/jial_ldo.va`` is a Verilog-A model of the whole regulator, compiled by OpenVAF
(``make model``). Its ports are those of jial_ldo (VIN, VSS, VREF, VOUT, PD), with the
divider's top as an optional sixth port for a loop probe. It holds the OTA's
transconductance bounded by its tail current, its output resistance and the capacitance at
GATE, the OpAmp path as an integrator that leaks at fz / (1 + ratio) with its injector
bounded, an EKV-style pass device, Cc, the output capacitor and the divider. With PD high
the model turns its amplifiers off and pulls GATE to VIN and VOUT to VSS through 10 kOhm
each. The bias restart after PD falls is not modelled.

The model bench (``signoff sim signoff/jial.toml model``) fits every parameter at each
corner from block runs on the extracted core and from jial_pass itself, then runs the Tian
probe on the model and on the transistors at 50 uA and 5 mA with 0 and 100 pF. From R1:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - slow
     - fast
   * - model crossover (kHz)
     - 114.2 to 116.3
     - 79.6 to 81.0
     - 164.1 to 170.6
   * - transistors' crossover (kHz)
     - 114.0 to 116.6
     - 80.5 to 80.9
     - 163.6 to 170.8
   * - largest crossover error (%), at most 20
     - 0.24
     - 1.54
     - 0.35
   * - undershoot, 50 uA to 5 mA in 1 us (mV), at most 300 (stretch)
     - 240.1
     - 257.6
     - 219.5
   * - OTA tail, fitted (uA)
     - 9.6
     - 5.8
     - 18.3
   * - compound zero fz, fitted (kHz)
     - 14.4
     - 9.9
     - 23.2

``make sweeps`` runs the model fitted at tt from 100 uA to 5 mA and at 300 and 400 pF, for
the load steps in the curve above and for the supply rejection (``doc/model_loadstep.csv``,
``doc/model_psrr.csv``). It also runs the same 5 mA step and the same PSRR on the extracted
regulator (``doc/model_check.csv``). There the model's undershoot is 238.7 mV against
241.1 mV, its overshoot 270.7 mV against 276.5 mV, its settling into 1% 9.81 us against
9.80 us, and its PSRR 64.1 dB against 64.3 dB at 1 kHz and 3.02 dB against 2.99 dB at
100 kHz. The undershoot grows with the step because the pass device needs more gate drive,
which Cc takes from the output's dip while the OTA's tail slews GATE.

Limits of the design
--------------------

The supply rejection above the crossover is low, 1.6 to 5.1 dB at 100 kHz and 5 mA against
the 20 dB stretch row (R1, slow with 100 pF being the least), and 2.4 to 4.9 dB at the
crossings; at 1 MHz and 5 mA it is about 0 dB (-0.20 to -0.11 dB, R1) against the own 20 dB
stretch row. Above the crossover Cc holds GATE to VOUT rather than to VIN, so the pass device
sees the supply's ripple as gate drive and the loop has no gain left to fight it.

The same hole lets a fast supply edge through to the output:

- A 0.3 V step of VIN inside the operating range, 3.0 V to 3.3 V and back in 1 us, moves the
  output by up to 244.7 mV (slow, 5 mA, R1) against the own stretch row of 50 mV, at 50 uA as
  at 5 mA.

- Start-up with VREF already present. During a 10 us ramp of VIN the output follows VIN once
  it passes 2.496 V and peaks up to 427 mV high (tt, 50 uA, 100 pF, R1), and up to 467 mV at
  the crossings (ff, 3.3 V, 85 C, res wcs). The OTA's 10 uA slews the 29.4 pF of Cc at about
  0.3 V/us, no faster than the ramp. The output is back within 1% after at most 29.9 us (slow,
  5 mA, 100 pF), inside the 50 us row.
- A VIN step from 2.3 V to 3.0 V in 1 us at 5 mA. The output peaks up to 474 mV high (tt, R1),
  479 mV at the crossings, and is back within 1% after at most 36.0 us (slow, R1).

A load step of 50 uA to 5 mA in 1 us moves the output by up to 260.0 mV down and, on the way
back, 279.2 mV up (slow, R1), inside the own binding rows of 300 mV and outside the own
stretch rows of 150 mV. The undershoot is set by the pass device's gate drive, which Cc takes
from the output's dip while the OTA slews GATE; the overshoot by the same slew in the other
direction.

The quiescent current with no load is 50.8 uA at tt, 32.9 uA at slow and 86.9 uA at fast
(R1, every corner within the own row of 150 uA). The fast corner's divider alone takes
about 31 uA, and the beta multiplier's PTAT current rises with temperature.

Loads that cannot take 2.9 V for a few microseconds need a slower supply edge, or VREF to
ramp with VIN, which kept the start-up peak at 130 mV in the first form of the start-up bench
(schematic).

Both overshoot rows are own stretch rows and stand in the pending list with their best
figures. A dead-zone boost that pulls GATE up once FB is 20 to 40 mV above VREF was tried. It
lowered the tt peak by about 250 mV in scratch runs on the schematic, but it left about
200 mV and added a high-gain path, so it is not in this build. Three attempts at a
load-following OTA bias reached 20.4 dB at 100 kHz at tt and 19.8 dB at slow, and each broke
another row.

A second round tried one more load-following bias and a load-switched Miller capacitor, which
leaves 2 pF of Cc in place above about 3 mA so that the crossover rises to 1 to 2 MHz at
5 mA. In a whole run on the extracted core (commit f0e0ffd) the switched capacitor met the
100 kHz row at every corner (20.08 dB at slow, 23.31 dB at tt, 26.74 dB at fast) and cut the
load step to 175 to 210 mV down and 70 to 216 mV up and the 0.3 V supply step at 5 mA to 36
to 135 mV. It is not in this build. Closing the switch at 3.0 V puts 0.3 to 0.4 V of charge
onto GATE, so a falling load dips the output by up to 292.5 mV at slow, and near the switch's
threshold the reduced circuit of the design review holds a limit cycle of about 370 mV. The
threshold also spreads from 2 mA to beyond 5 mA over the corners, which the model cannot
follow. The design notes give these attempts in full, and the design review its findings.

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
the 300 mV stretch row, and it is 257.6 mV now (R1). The headroom is 0.29 V and the dropout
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
5.03 mA in the device) the pass device's transconductance grows from 1.59 mS to 32.7 mS and
its output conductance from 6.1 uS to 224 uS (the device simulated alone at tt in the same
review). Uncompensated, the
output pole at 300 pF moves from about 7.6 kHz to 123 kHz with a current-sink load
(sixteen-fold), and from 18 kHz to 1.2 MHz with a resistive one. With Cc in place the pole
that remains at the output is gm_pass * Cc / (2 pi Cout (Cc + Cgate)), by hand 0.59 to
0.78 MHz at 50 uA (400 and 300 pF) and 12 to 16 MHz at 5 mA. The phase margin follows it,
from 65.2 deg at fast with 50 uA and 100 pF to 81.5 deg at 5 mA (R1).

Miller capacitor Cc from the pass gate to the output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The paper sets pole splitting with a Miller capacitor across the pass device aside, because
the capacitor must be large, it gives supply spikes a path to the output, and it pushes the
first stage's pole low (section II). Jial uses it anyway, with 29.4 pF of cap_cmim in the pass
cell, because the pass device is small enough that Cc dominates its gate. The loop's crossover
becomes f_u = beta * gm_ota / (2 pi Cc) with beta = 1/2.08. It is set by the OTA and does not
move with load (114 to 117 kHz at tt from 50 uA to 5 mA, R1), so the OTA keeps control of the
unity-gain frequency as in the published design. The paper's second objection holds here: the
supply rejection above the crossover and the overshoot in the limits of the design above are
its price.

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
The compound transconductance at 100 kHz is at least 35.0 uS (slow, R1).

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

The published amplifier's behaviour in saturation is not described. In Jial the OpAmp
saturates during start-up, dropout and wake-up, and the bound of the injector keeps that from
holding the loop. Without a clamp the first wake-up took 51 to 54 us at tt (schematic),
because the OpAmp's first-stage node X ran up to 2.06 V while its output sat near VSS, and
came back through C_M on a fraction of a microampere. MCL, an NMOS diode of 20 um by 0.6 um
from X to the OpAmp's output, now caps that swing. In regulation its source sits at 1.2 V,
so the body effect lifts its threshold to about 0.8 V against the 0.11 V across it, and it
leaks femtoamperes. When the output falls towards VSS its threshold drops to about 0.5 V and
it conducts. A first clamp, a PMOS from X to VSS with its gate on the output, leaked about
1 nA at fast and cost nearly three decades of the DC loop gain there. Earlier, for start-up, a small
diode clamp across C_M (two NMOS of 1 um by 1 um) and an NMOS clamp at the OpAmp's output
did not shorten settling at slow. The design notes give each of these runs.

Self-biased reference with start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The published OTA is biased by a given current I_Bias (section III). Jial has its own beta
multiplier in weak inversion with an rhigh resistor, so the branch current is 2.37 uA at slow
and 7.37 uA at fast (0.60 and 1.85 times tt, R1), with the headroom of every tail set for that
range. A self-biased reference needs a start-up. Its kick device is w=0.3u l=10u, which keeps
the start's peak under 2.7 times the final current, and the start from the zero-current state
at a fixed VIN is a row at every corner (at least 2.37 uA, R1).
