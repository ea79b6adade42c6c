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
                  │   FB ─►│  MIR ◄─ inject ├───────────►│ 960/0.5   ├──┬──────────┬─── VOUT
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
  output is GATE.
- jial_opamp: a two-stage Miller OpAmp with a PMOS input pair and C_M of 9.8 pF on its own
  output node, followed by a degenerated NMOS injector whose drains go to MIR and GATE.
- jial_bias: a self-biased beta multiplier in weak inversion with an rhigh resistor, its
  start-up, and the mirrors to the tails.
- jial_pass: the sg13_hv PMOS pass device (960 um by 0.5 um) and Cc (29.4 pF, four cap_cmim
  units from GATE to VOUT).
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
headroom, transients and the output noise, whose limits are this datasheet's own maxima. On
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

The crossover is 115 to 117 kHz at tt from 50 uA to 5 mA, 80 to 82 kHz at slow and 164 to
172 kHz at fast (R1, ``loop.ugf_hz`` of the same runs). The phase margin is at least 64.2 deg
over 300 to 400 pF and at least 48.3 deg with the divider as the only load. Below the
crossover the phase comes within 2.8 deg of -180 deg without crossing it (tt, 500 uA, 100 pF),
which is where the OpAmp's gain stacks on the OTA's.

.. figure:: startup.png

   Output during start-up from a 10 us supply ramp with VREF already present, 400 pF.

.. figure:: psrr.png

   Supply rejection at 5 mA and 400 pF.

The supply rejection is 58.0 dB at 1 kHz at slow and falls to a few dB near the crossover.
The start-up curve shows the consequence, which the limits of the design below describe.

Output accuracy
---------------

The divider has no trim, so the output's spread is the error amplifier's offset times 2.08
plus the divider's ratio error, in quadrature. We budgeted it as follows at tt, one sigma.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - part
     - input-referred
     - at VOUT
   * - OpAmp input pair
     - 1.0 mV
     -
   * - OpAmp load mirror
     - 0.6 mV
     -
   * - OTA and the MIR path, divided by the OpAmp's gain
     - 0.2 mV
     -
   * - compound amplifier
     - 1.2 mV
     - 2.5 mV
   * - divider ratio, 52 units of 336 um2
     -
     - 1.0 mV
   * - total
     -
     - 2.7 mV (0.11%)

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
     - 0.72 mV
   * - its share of the output, 2.08 times the offset
     - 0.41 mV
     - 1.50 mV
   * - the rest of the output error, chiefly the divider's ratio
     - -0.16 mV
     - 1.08 mV
   * - output error VOUT - 2.496 V
     - 0.26 mV
     - 1.91 mV

The amplifier's offset sigma is 0.72 mV against the specification's 2 mV, well inside its own
budget of 1.2 mV, and the divider's part lands where we budgeted it. The output's mean plus
and minus three sigma is -5.47 to +5.98 mV, inside the own row of plus and minus 7.5 mV
(0.3%). Without mismatch VOUT reads 2.496 V at every corner and load (R1), and at all 22
crossing points of ``make crossings`` (``doc/crossings.csv``). The load and line regulation
are at most 7.4e-6 % and 8.9e-5 %/V (both fast), so neither adds to the spread.

Output noise
------------

The output noise is simulated by ngspice's .noise on the regulator at its operating point,
with the extracted core (``benches/noise.sp``, ``signoff sim signoff/jial.toml noise`` at tt,
slow and fast, R3 in the tables). The reference is a 1.2 V source behind a noiseless 1 kOhm,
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
     - 217.8
     - 176.4
     - 48.2
   * - tt
     - 5 mA
     - 217.8
     - 176.6
     - 46.8
   * - slow
     - 50 uA
     - 206.4
     - 189.3
     - 46.0
   * - slow
     - 5 mA
     - 206.5
     - 189.7
     - 44.5
   * - fast
     - 50 uA
     - 239.8
     - 161.9
     - 50.3
   * - fast
     - 5 mA
     - 239.9
     - 162.1
     - 49.2

Each entry is the larger of the runs with 0 and 100 pF of column load, which differ by at most
0.38 uV in the integral and 0.07 nV/sqrt(Hz) in the densities. The load hardly matters,
because the loop holds the pass device's own noise down and the error amplifier's noise reaches
the output times 2.08 at any load. The datasheet maxima are 300 nV/sqrt(Hz) at 1 kHz,
250 nV/sqrt(Hz) at 10 kHz and 65 uV rms, about a quarter above the worst corner.

A run of the same deck on the schematic at tt and 50 uA, with ngspice's totals for each
device, splits the 47.8 uV as follows (powers add):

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
corner (own row ``rhigh_noise``, R3), and ``tests/test_measure.py`` runs the same check on its
own deck with the kit's models at tt. Such a unit measures 2356 Ohm and 6.25 nV/sqrt(Hz),
exactly sqrt(4kTR) at 27 C.

Power-down
----------

PD is active high at VIN level and turns the regulator off. Its switches see the full rail at
their gates, so they keep L of at least 0.5 um (PMOS) and 0.6 um (NMOS), as the process
specification allows for 3.3 V of VGS. During power-down the OpAmp's first-stage node is
parked near its operating voltage, so that wake-up does not repeat the OpAmp's recovery from
saturation that start-up goes through. The wake-up time and the other figures of PD appear in
the tables once their rows are measured.

Limits of the design
--------------------

The supply rejection above the crossover is low, 1.5 to 5.1 dB at 100 kHz and 5 mA against
the 20 dB stretch row (R1, slow with 100 pF being the least), and 2.3 to 4.8 dB at the
crossings. Above the crossover Cc holds GATE to VOUT rather than to VIN, so the pass device
sees the supply's ripple as gate drive and the loop has no gain left to fight it.

The same hole lets a fast supply edge through to the output:

- Start-up with VREF already present. During a 10 us ramp of VIN the output follows VIN once
  it passes 2.496 V and peaks up to 432 mV high (tt, 50 uA, 100 pF, R1), and up to 473 mV at
  the crossings (ff, 3.3 V, 85 C, res wcs). The OTA's 10 uA slews the 29.4 pF of Cc at about
  0.3 V/us, no faster than the ramp. The output is back within 1% after at most 33.3 us (slow,
  5 mA, 100 pF), inside the 50 us row.
- A VIN step from 2.3 V to 3.0 V in 1 us at 5 mA. The output peaks up to 450 mV high (tt, R1),
  460 mV at the crossings, and is back within 1% after at most 25.6 us.

Loads that cannot take 2.9 V for a few microseconds need a slower supply edge, or VREF to
ramp with VIN, which kept the start-up peak at 130 mV in the first form of the start-up bench
(schematic).
Both overshoot rows are own stretch rows and stand in the pending list with their best
figures. We tried a dead-zone boost that pulls GATE up once FB is 20 to 40 mV above VREF. It
lowered the tt peak by about 250 mV in scratch runs on the schematic, but it left about 200 mV
and added a
high-gain path, so it is not in this build. Three attempts at a load-following OTA bias
reached 20.4 dB at 100 kHz at tt and 19.8 dB at slow, and each broke another row. The design
notes give these attempts in full.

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
OTA's dominant pole f_p2 (section IV). Jial needs at most 5 mA, so its pass device is 960 um by
0.5 um, sized for at least 0.15 V of VDS - VDSAT at slow, 3.0 V and 5 mA (0.22 V measured,
R1) and for the dropout (47.7 mV at slow against 300 mV, R1). Its gate capacitance is 0.93 pF
at 50 uA and 1.47 pF at 5 mA (operating point at tt on the schematic), about 400 times less
than the published one. With a 2 MOhm OTA output the gate pole would sit near 50 kHz and move
with the device's bias, so the gate capacitance can no longer serve as the compensation.

No external capacitor and no ESR zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The published design relies on an external capacitor whose series resistance places a zero
between the two low-frequency poles (section II), and the paper names the drawbacks of that
scheme (ESR poorly specified, dependent on temperature, and larger overshoot with large ESR).
Jial is on-chip and has no pin for a capacitor. Its output capacitance is 300 pF of cap_cmim
plus 0 to 100 pF of column load, with no useful series resistance, so there is no ESR zero.
We worked both plain compensations by hand, with the operating points of the next section.
With the output pole dominant the crossover at 5 mA would lie at several hundred megahertz,
far above the gate pole. With the gate pole dominant the crossover would have to stay below
the output pole, 5.5 kHz at 50 uA and 400 pF with a current-sink load, which needs about 65 nF
at the gate for the OTA's 45 uS. Neither closes, which is why Cc is used.

Output pole that moves about thirty-fold over load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The published design serves loads from microamperes to 1.38 A behind 10 uF. Jial's load spans
two decades, and the divider's 20 uA is the only minimum load. From 50 uA to 5 mA the pass
device's transconductance grows from 1.44 mS to 23.8 mS and its output conductance from 5.6
uS to 256 uS (tt, schematic operating point). Uncompensated, the output pole at 300 pF moves
from about 7 kHz to 140 kHz with a current-sink load (twenty-fold), and about seventy-fold
with a resistive one. With Cc in place the pole that remains at the output is gm_pass * Cc /
(2 pi Cout (Cc + Cgate)), by hand 0.55 to 0.74 MHz at 50 uA (400 and 300 pF) and near 12 MHz
at 5 mA. The phase margin follows it, from 64.2 deg at fast with 50 uA and 100 pF to 81.3 deg
at 5 mA (R1).

Miller capacitor Cc from the pass gate to the output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The paper sets pole splitting with a Miller capacitor across the pass device aside, because
the capacitor must be large, it gives supply spikes a path to the output, and it pushes the
first stage's pole low (section II). Jial uses it anyway, with 29.4 pF of cap_cmim in the pass
cell, because the pass device is small enough that Cc dominates its gate. The loop's crossover
becomes f_u = beta * gm_ota / (2 pi Cc) with beta = 1/2.08. It is set by the OTA and does not
move with load (115 to 117 kHz at tt from 50 uA to 5 mA, R1), so the OTA keeps control of the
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
The compound transconductance at 100 kHz is at least 35.1 uS (slow, R1).

Undegenerated PMOS OpAmp pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We first planned to lower the OpAmp's first-stage transconductance by degenerating its input
pair with rhigh. The resistors' mismatch then adds their drop times their spread to the
offset, about 3 mV for the transconductance that was needed, which alone breaks the 2 mV row.
The OpAmp's pair is therefore PMOS and undegenerated (no body effect, and 4.5 mV um of
mismatch against 7 mV um for hv NMOS), loaded by a long, low-gm/ID NMOS mirror of three
10 um devices in series. The degeneration moved into the injector, where no DC current flows
through the resistor at balance.

No clamp on the OpAmp
~~~~~~~~~~~~~~~~~~~~~

The published amplifier's behaviour in saturation is not described. In Jial the OpAmp
saturates during start-up and dropout, and the bound of the injector is what keeps that from
holding the loop. A diode clamp across C_M and an NMOS clamp at the OpAmp's output were both
tried. Neither shortened start-up settling at slow, and the diode clamp slowed recovery from
2.3 V from 24.1 us to 28.9 us, so the design has no clamp.

Self-biased reference with start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The published OTA is biased by a given current I_Bias (section III). Jial has its own beta
multiplier in weak inversion with an rhigh resistor, so the branch current is 2.37 uA at slow
and 7.37 uA at fast (0.60 and 1.85 times tt, R1), with the headroom of every tail set for that
range. A self-biased reference needs a start-up. Its kick device is w=0.3u l=10u, which keeps
the start's peak under 2.7 times the final current, and the start from the zero-current state
at a fixed VIN is a row at every corner (at least 2.37 uA, R1).
