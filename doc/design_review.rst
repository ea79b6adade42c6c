Design review
=============

The plan was reviewed before design work, and again after the first build changed it (a
PMOS OpAmp pair without degeneration, a differential injector into MIR and GATE, no
first-stage clamp, the benches' forms). Each review was given only the specification and the
plan, and reported faults with a failing case. The table keeps every finding, the fix or the
reason for none, and the test or run that covers it. Figures are from the schematic, from
``signoff run signoff/jial.toml`` unless the last column names another run.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run
   * - R1
     - high
     - An OTA pair of 13 uS at 5 uA a side has gm/ID of 2.6 and needs VGS near 1.5 V at the
       1.2 V reference, so its tail would sit below ground.
     - Pair w=8u l=2u ng=2 at gm/ID near 10. Tail VDS is 0.36 V at tt, 0.335 V at slow and
       0.30 V at ss -20 C with res bcs. Cc of 29.4 pF sets the crossover near 110 kHz at tt.
     - Row ``ota_tail_headroom`` at every corner (VDS minus VDSAT since the review of the
       first build, D4), rows ``pm`` and ``gain_margin``, crossing run (``make crossings``).
   * - R2
     - high
     - C_M hung on MIR turns the second-stage device into a diode beside the mirror and feeds
       the first-stage current through with the wrong sign.
     - C_M (9.8 pF) sits on the OpAmp's own output. A degenerated injector of about 4.5 uS,
       a tenth of the mirror device's gm, turns that node into current at MIR.
     - Row ``erramp_gm`` (35 to 61 uS at 100 kHz), row ``pm``.
   * - R3
     - high
     - f_z at most f_u/6 with a microampere first stage on MIR needs 190 to 670 pF of C_M.
     - The injector's 400 kOhm degeneration sets the zero. f_z is 14 kHz at tt, 9.7 kHz at
       slow and 22 kHz at fast with C_M of 9.8 pF.
     - Rows ``erramp_fz_tt``, ``erramp_fz_slow``, ``erramp_fz_fast``, row ``pm``.
   * - R4
     - high
     - In start-up and dropout the OpAmp saturates, and an unbounded push into MIR could hold
       the mirror off for 100 to 250 us.
     - The injector's two 1 uA tails bound its current at GATE to 2 uA either side of the
       operating point, against an OTA tail of 10 uA (6 uA at slow). There is no separate
       clamp, see C4.
     - Start-up rows at every corner (settling at most 34.8 us), row ``recovery`` from
       2.3 V and 2.6 V (at most 25.5 us).
   * - R5
     - medium
     - Settling against the last sample reads about 10 us when VOUT rides at 3 V.
     - Settling is taken into 2.496 V plus or minus 1% to the end of the run, and no value is
       printed when the last sample is outside.
     - ``test_settle_rides_high_gives_none`` in ``tests/test_measure.py``, row
       ``startup_settle``.
   * - R6
     - medium
     - A 0.33 V/us ramp can start the beta multiplier through its capacitances, so a missing
       start-up would pass.
     - The start-up bench also starts a second regulator from the zero-current state at a
       fixed VIN and reports the lesser branch current at 60 us.
     - Row ``startup_bias``. The planted fault ``tests/faults/startup_dead.patch`` fails it
       (check ``faults``). A 10 ms ramp of VIN and VREF at tt and 50 uA, run once outside
       CI, starts the reference at 3 ms (VIN near 1.0 V) and reaches 2.4960 V with no
       overshoot.
   * - R7
     - medium
     - A model fed with a stand-alone OTA's Gm reads the crossover 33 to 100% high.
     - Not built yet. The model will take the Gm of the erramp bench, which has the OpAmp
       attached.
     - Row ``model_ugf``, pending.
   * - R8
     - medium
     - A 400 um pass device leaves too little VDS - VDSAT at slow, 3.0 V and 5 mA.
     - 960 um by 0.5 um, VDSAT 0.31 V. VDS - VDSAT is 0.22 V at slow and 0.17 V at ss 85 C.
     - Row ``pass_headroom``, row ``psrr_1k`` (57.8 dB at slow), crossing run.
   * - R9
     - low
     - A strong-inversion beta multiplier scales 0.39 to 3.1 times over the corners.
     - MN1 at W/L 100 in weak inversion. The branch current is 2.37 uA at slow (0.60 of tt)
       and 7.37 uA at fast (1.85 of tt).
     - Rows ``bias_current`` and ``startup_bias`` at every corner, row ``iq`` (50.5 uA).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run
   * - Q1
     - high
     - Phase margin, load and line regulation and PSRR bind on the extracted core, but a
       configuration of kind models judges them on the schematic. A layout that costs 7 deg
       would go unseen.
     - Fixed. jial_core is drawn and ``signoff/jial.toml`` gives it its layout key, so every
       bench simulates its extracted netlist; pass device, divider and output capacitor stay
       schematics, as the specification has it. ``signoff/jial_core.toml`` holds DRC, LVS
       and extraction of the core.
     - Rows ``pm``, ``load_reg``, ``line_reg``, ``psrr_1k`` in ``signoff run
       signoff/jial.toml``; ``signoff run signoff/jial_core.toml``.
   * - Q2
     - medium
     - The crossings left out ff 85 C at 3.0 V, ss -20 C with res bcs (bias back near tt while
       the thresholds stay high) and ff with res wcs.
     - All three are crossing corners. At ss -20 C with res bcs the OTA tail keeps 0.30 V
       and the OpAmp tail 0.78 V. Every binding row holds at every crossing.
     - ``make crossings``, results in ``doc/crossings.csv``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run
   * - C1
     - high
     - With VREF present while VIN ramps in 10 us, the OTA cannot slew Cc as fast as the
       supply rises, so VOUT follows VIN after it reaches 2.496 V.
     - Confirmed: the peak is 442 to 492 mV above 2.496 V at tt and fast with 50 uA. Above
       the crossover the supply reaches VOUT almost unattenuated (PSRR of 1.5 to 5 dB at
       100 kHz). A dead-zone boost pulling GATE up with 20 to 40 uA once FB is 20 to 40 mV
       above VREF lowered the tt peak from 2.94 V to 2.69 V in scratch runs. It is not in
       this build, so the own stretch row stays unmet. The locked start-up rows are met.
     - Own stretch row ``startup_overshoot``, listed in ``signoff/pending``.
   * - C2
     - medium
     - The start-up bench ramped VREF with VIN, which hides C1.
     - Fixed. The ramped start holds VREF at 1.2 V behind 1 kOhm.
     - Start-up rows.
   * - C3
     - medium
     - The recovery bench starts at 2.6 V, which is still in regulation, so recovery from
       dropout was never run.
     - Fixed. The recovery row runs from 2.3 V (in dropout) and from 2.6 V, and the peak
       after the step is an own stretch row. From 2.3 V the output is back within 1% after
       24.1 us at slow and peaks 450 mV high.
     - Rows ``recovery`` and ``recovery_peak``.
   * - C4
     - medium
     - With no clamp the OpAmp output falls outside the injector's range, and its recovery
       at slow was estimated at 31 us against the 25 us budget.
     - The output enters 1% 34.8 us after the ramp starts at slow and 5 mA, within the 50 us
       row. The tail is the compound zero's time constant (about 16 us at slow), not the
       charge on C_M. A diode clamp across C_M left start-up settling at 34.8 us and slowed
       recovery from 2.3 V from 24.1 to 28.9 us, so it was not kept.
     - Rows ``startup_settle`` and ``recovery`` at every corner.
   * - C5
     - low
     - In the zero-state start GATE floats at the operating point, so VOUT starts near VIN.
     - Fixed. That copy starts with GATE at VIN and VOUT at 0 V.
     - Row ``startup_bias``.

Review of the first build
-------------------------

The first build was read against the specification after it regulated at every corner. Five
faults were found, each with a failing case. Figures in the fix column are from ``signoff
run signoff/jial.toml`` on the extracted core unless the text says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run
   * - D1
     - high
     - The leaf schematics were written by a script from text descriptions as grids of
       unconnected symbols, each pin with a net label, so the real source was a home-made
       netlist format and the script a general schematic writer.
     - Fixed. jial_ota, jial_opamp, jial_bias and jial_pass are drawn by hand in xschem;
       ``cells/arrays.py`` writes only the regular divider and capacitor arrays, and says so
       in their first text line. The new netlists were compared once with the old, device
       for device and net for net (``doc/design_notes.rst``, leaf schematics redrawn).
     - ``tests/test_cells.py``; LVS of the drawn core against these netlists.
   * - D2
     - high
     - Below the crossover the loop's phase came within 2.8 deg of -180 deg (tt, 500 uA,
       near 355 Hz, magnitude of T 82 dB). When the OpAmp saturates its gain falls, and the crossover
       could move into that band: the loop is close to conditional stability.
     - The least phase plus 180 deg below the crossover is printed as ``loop.pm_low_deg``
       and held above 0 at every corner, load and capacitance. It reads 2.76 to 6.18 deg
       (least at tt, 500 uA, 100 pF). The loop itself is unchanged; the row holds it on
       the extracted core.
     - Row ``pm_low``; ``tests/test_measure.py`` cases on loops with a known dip below
       -180 deg.
   * - D3
     - high
     - Accuracy is the product's selling point, but the offset row saw only the amplifier:
       the divider's mismatch and the mean error of VOUT were in no row.
     - VOUT less 2.496 V over 40 fixed-seed mismatch samples at tt, divider and every block
       included, held within plus and minus 7.5 mV (0.3%) at its mean plus and minus 3
       sigma. It reads -5.47 to +5.98 mV.
     - Row ``vout_spread``.
   * - D4
     - high
     - The OTA tail's VDSAT is 0.26 V at tt and 0.35 V at fast, so a row on VDS above 0.2 V
       let the tail sit 0.023 V from the triode edge at fast with 50 uA, and M4 0.081 V at
       fast with no load.
     - Every NB unit and M3, M4 four times wider at the same currents. VDS minus VDSAT of
       the tail is at least 0.155 V (fast, 5 mA) and of M4 at least 0.205 V (fast, no load).
     - Rows ``ota_tail_headroom`` and ``mirror_headroom`` from 0 to 5 mA at every corner;
       crossing run (``make crossings``).
   * - D5
     - medium
     - Supply rejection at 100 kHz and 5 mA is 1.5 to 5.1 dB against the 20 dB stretch row,
       and the same hole lets a fast supply edge through to VOUT.
     - Three attempts with a load-following OTA bias, recorded in ``doc/design_notes.rst``
       (supply rejection at 100 kHz). The best reached 20.4 dB at tt and 19.8 dB at slow in
       scratch runs on the schematic, but each broke another row (pm_low, or the injector's
       range at slow), so none is kept and the architecture is unchanged.
     - Stretch row ``psrr_100k``, listed in ``signoff/pending`` with its best figure.

Power-down pin
--------------

The PD pin changed the architecture, so the plan with its power-down section was reviewed
again, by a reviewer given only the specification and the changed plan. The reviewer worked
PD during start-up, PD at VIN 3.0 V and the slow corner, short PD pulses with VOUT still
charged, and leakage at 85 C, by hand and with switch-level ngspice runs on the kit's devices.
No high fault was found. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 22

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - test or run that covers it
   * - P1
     - medium
     - Wake-up at slow had no budget. The OTA tail (about 6 uA) must swing Cc from +3.0 V to
       -0.6 V before VOUT arrives (16 to 20 us), and the saturated OpAmp then holds VOUT
       about 70 mV high until it recovers. The first schematic run confirmed it: 51 to 54 us
       at tt, with VOUT parked 72 mV high while the OpAmp's first-stage node X came back
       from 2.06 V.
     - A wind-up clamp MCL (PMOS 20/0.5, source and NWell on X, gate on OUT, drain to VSS)
       holds X once OUT falls below X - VTP, so the OpAmp winds up less during the climb.
       Wake-up is 24 us at tt, 44 us at slow and 11 us at fast on the schematic. Parking
       the first stage during power-down was tried in reasoning and dropped, because the
       climb itself saturates the OpAmp within about 4 us whatever its start. The PMOS
       leaked enough at fast to cost most of the DC loop gain, so MCL is now an NMOS diode
       (20/0.6) from X to OUT, and wake-up at slow is 46.5 us on the extracted core.
     - Rows ``wakeup`` and ``pdpulse_wakeup`` at every corner; the bench also prints the
       entry into 5% (``coarse_us``) so the climb and the recovery show apart.
   * - P2
     - low
     - The OpAmp's first-stage nodes do not decay in power-down on any practical time
       scale (C_M against picoamps), so a wake-up from a long power-down covers one start
       state of many.
     - The plan's wording is corrected. The wake-up bench now asserts PD on a regulating
       output, so the amplifiers wake from the state that a real power-down leaves.
     - Row ``pdpulse_wakeup`` with PD high for 2 us and 20 us.
   * - P3
     - low
     - No bench applied a PD rising edge to a running regulator.
     - Every wake-up run starts regulating and asserts PD at 2 us; the bench prints the
       output's peak while PD is high (``assert_peak_mv``).
     - ``benches/wakeup.sp``.
   * - P4
     - low
     - The plan's mismatch budget (2.7 mV sigma at VOUT) puts 3 sigma at 0.32%, above the
       0.3% of the spread row.
     - None needed for the switches, which add microvolts. The spread row is judged from
       the fixed-seed Monte Carlo run itself, which reads -5.47 to +5.98 mV before PD and
       is rerun with the switches in every sign-off.
     - Row ``vout_spread``.
   * - P5
     - low
     - PDN had no defined route through the hierarchy.
     - jial_bias VIN VSS NB PB PD PDN, jial_ota with PDN last, jial_erramp with PDN last,
       jial_core with PD last, jial_pass VIN VOUT GATE PD VSS, jial_ldo with PD after VOUT.
       Every bench holds PD low through its own source.
     - ``tests/test_cells.py`` port lists; ``tests/test_benches.py`` compares the bench
       include with jial_ldo; LVS of jial_core.

Checked and found sound in that review: the power-down current at ff 85 C (about 16 to 20 nA
by hand and switch-level runs, the pass device's 14.6 nA being most of it), the discharge
of VOUT (within 25 mV of 0 V 2.7 to 2.8 us after PD starts to rise), the inverter's switching
point (1.37 to 1.58 V over the corners), the order of the switches on both edges, the bias
restart (S reaches 2 V 1.1 us after PD starts to fall at ss -20 C), PD high or toggled during
the 10 us supply ramp, leakage into GATE and MIR at 85 C (about 30 pA and 16 pA), the
switches' capacitance on GATE and MIR (1.8 fF and 0.5 fF), and the gate-length rule for 3.3 V
of VGS.

Wider pass device
-----------------

Doubling the pass device to 1920 um by 0.5 um changed a block budget of the plan (W about
800 um, Cgate about 2 pF), so the change was reviewed by a reviewer given only the
specification and the changed plan. The reviewer characterised the kit's sg13_hv_pmos alone
at both widths and ran a reduced regulator (the OTA as a current-limited transconductor, Cc,
Cout and the divider as ideal elements), which reproduced 326 mV and 257 mV of undershoot at
slow for 960 and 1920 um. No high fault was found.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 22

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - test or run that covers it
   * - W1
     - medium
     - The undershoot row is judged on the model, whose crossover check cannot see the pass
       width, so a model that kept the old pass parameters would still pass that check and
       print about 326 mV.
     - None needed in the model. The model bench fits kp, vth, n, lambda and the gate
       capacitances from runs of jial_pass itself at 50 uA, 500 uA and 5 mA at each corner,
       so its undershoot follows the width (326.5 mV at 960 um, 257.3 mV at 1920 um, slow).
       ``make sweeps`` steps the extracted regulator beside the model.
     - Row ``undershoot`` at every corner; ``doc/model_check.csv`` (tt, 5 mA step).
   * - W2
     - low
     - Capacitance on GATE eats the undershoot margin, about 7.7 mV per pF at slow in the
       reduced regulator, so about 5.5 pF would use up the 43 mV left.
     - None needed. The model's GATE capacitance is fitted from the extracted core's output
       admittance, and the bench adds the 150 fF wire load of the top level.
     - Row ``undershoot`` on the extracted core.
   * - W3
     - low
     - The plan's figures for the pass cell (W about 800 um, Cgate about 2 pF, 0.94 of the
       output's step at GATE, 0.45 V more gate drive at 5 mA) no longer hold. At 1920 um Cgg
       is 2.0 to 3.6 pF, the coupling 0.91 to 0.94 and the extra drive 0.31 V at slow and
       0.37 V at fast.
     - The datasheet's section on the small pass device and the design note on the
       load-step undershoot give the new figures.
     - ``doc/datasheet.rst``, ``doc/design_notes.rst``.
   * - W4
     - low
     - With only the divider's current the gate sits 0.35 to 0.37 V below VIN at fast,
       against 0.39 to 0.41 V at 960 um, which is the headroom that pulls GATE up at no
       load.
     - None needed. M4 keeps 0.170 V of VDS - VDSAT at fast with no load (0.205 V before),
       and the no-load phase margin is 48.7 deg.
     - Rows ``mirror_headroom`` and ``pm_noload``; ``make crossings`` holds the ff 85 C
       crossings with res wcs.
   * - W5
     - low
     - The power-down leakage doubles, 14.5 nA to 29.0 nA at ff 85 C in the device alone.
     - None needed, against 1 uA.
     - Row ``pd_current``, 31.7 nA at fast.
   * - W6
     - low
     - In dropout the gate capacitance doubles to about 4.4 pF, so the gate's slew back from
       0.6 V at 5.8 uA takes 8.8 us instead of 7.6 us, by hand.
     - None needed.
     - Row ``recovery``, 36.0 us at slow from 2.3 V against 50 us.

The reviewer also found the second pole at fast, 80 uA and 370 pF unchanged (577 kHz before,
610 kHz after, by hand from simulated device figures), the reduced regulator's phase margin
at 57 to 74 deg at fast, no change in the supply rejection at 1 kHz and 100 kHz or in a
3.0 to 3.3 V line step, and the reverse step's overshoot down from 326 to 262 mV at slow.

Review of the signed-off build
------------------------------

After the specification was signed off (commit 4ae6bec), the build was read again: the
operating points of a schematic run at every corner, the sign-off configurations and the
drawn core's GDS. The findings E1 to E7 concern the matching of the drawn core and have their
own table below (matching of the drawn core). The next table holds the other findings. Figures are from the whole
``signoff run signoff/jial.toml`` on the extracted core, and from ``signoff run
signoff/jial_core.toml`` for E8.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run
   * - E8
     - medium
     - The two layout rules of the project's own (LU.b tie distance and the wide-line space)
       stood as 'tool:' rows in signoff/jial_core.toml, because a bench of kind analog needs
       a cell and must then read $SIGNOFF_NETLIST, which holds no layout. So
       ``signoff run signoff/jial_core.toml`` could never read SIGNOFF PASS.
     - Fixed. The rules bench, a command bench with no cell and ``no_corners``, and its two
       rows moved into signoff/jial.toml, whose kind takes such a command's figures as
       printed, each row at tt with the reason that a layout figure is the same at every
       corner. The 'tool:' rows left signoff/pending. layout/rulecheck.py and its
       known-answer tests stay.
     - Rows ``latchup_tie_distance`` (11.5 um against 20 um) and ``wide_line_space`` (0
       places) in ``signoff run signoff/jial.toml``; ``signoff run
       signoff/jial_core.toml`` reads SIGNOFF PASS; ``tests/test_layout_rules.py``.
   * - E11
     - medium
     - The own row ``opamp_tail`` judged the VDS of the OpAmp's PMOS tail alone, while that
       device's VDSAT is 0.20 V at slow and 0.38 V at fast, so a tail in triode would have
       passed.
     - Fixed. A replica of the tail (``sense_optail`` in benches/sense.inc, the same
       device, gate and source as XM5 of jial_opamp) prints VDS minus VDSAT, and the row
       asks for at least 0.1 V, as for the OTA's tail.
     - Row ``opamp_tail`` (0.645 V at slow, 5 mA, the least); ``tests/test_benches.py``
       holds the replica's device, gate and source to those of XM5.
   * - E12
     - low
     - Two comments that the operating point contradicts: the OpAmp pair's "gm/ID about 13"
       (6.7 at tt, 9.1 at slow, 4.6 at fast), which the datasheet's offset budget for the
       pair and its load used; and the OTA mirror's "VDSAT about 0.25 V" (0.12 to 0.21 V
       since the mirror was widened fourfold).
     - Fixed. The comments in cells/jial_opamp.sch and cells/jial_ota.sch give the measured
       ranges. The datasheet's budget now reads 0.46 mV for the pair, 0.55 mV for its load
       and 0.75 mV for the compound amplifier, the sigma that the offset bench measures.
     - Row ``offset`` (0.755 mV sigma of 40 samples at tt); ``doc/datasheet.rst``, output
       accuracy.

The same reading found the weakness that the product's use exposes most, the supply
rejection above the crossover, and that no transistor bench measured the load step at slow
and fast, its overshoot, a supply step inside the operating range, or the quiescent current
away from tt. Those benches and rows are now in signoff/jial.toml (``loadstep``,
``vinstep``, ``iq_corners``, ``psrr_1m``, ``psrr_1k_light``); their figures are in the
datasheet, and the stretch rows they miss are in signoff/pending.

Matching of the drawn core
--------------------------

The same reading measured the drawn core on the GDS of 4ae6bec, every finger traced to its
device and net. The centroids of the pairs coincided, but the fingers' surroundings did not,
and the kit's sg13_hv models take no edge distance, so neither extraction nor a bench could
show it. The core was redrawn once for the settled circuit. Figures are from ``signoff run
signoff/jial_core.toml`` (SIGNOFF PASS, with its planted via fault caught), from the netlist
that it extracts, and from ``python3 layout/centroid.py build/gds/jial_core.gds``, which
passes every set.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run
   * - E1
     - high
     - Dummies stood as islands 0.6 um from their rows, so one half of each matched row owned
       every end finger. In the OTA pair FB's fingers had 0.34 um of diffusion outside against
       at least 2.72 um for VREF's, in the OpAmp pair VREF's owned the ends, the OTA mirror
       had no dummies with M3 at both ends, and MP1 held both ends of MP1/MP2.
     - Fixed. Each of these rows is one active area whose end fingers are dummies, gated off
       (NMOS on VSS, PMOS on VIN, the OpAmp pair's on TP) with the outer strip on the same
       rail. The dummies are in the schematics (MDP and MDM in jial_ota, MDP in jial_opamp,
       MDP in jial_bias), each with a one-line comment, and LVS matches them.
     - ``tests/test_centroid.py``: every set of the core shows 0 end fingers for both
       halves; LVS of ``signoff run signoff/jial_core.toml``.
   * - E2
     - high
     - The OpAmp's NMOS mirror load lay as AAA|BBB, its two centroids 31 um apart, on the load
       whose mismatch reaches the offset.
     - Fixed. M3, M4 and M6 are each two three-high stacks of 2 um fingers in parallel
       (M3A-C and M3D-F, likewise M4 and M6). The two mirror rows share one Y bar, the upper
       one mirrored, so the stacks cross and each device owns one end of each row. M6 stays a
       copy of M3, in a third row.
     - Centroid distance 0 um; ``test_uncrossed_load_mirror_is_caught`` builds the layout
       with the upper row wired like the lower (``tests/faults/stacks_uncrossed.patch``),
       which passes DRC and LVS, and the check fails it at 31.1 um.
   * - E3
     - high
     - Every MN1 finger of the beta multiplier was a one-finger island with 0.34 um of
       diffusion each side, while MN2's fingers sat in 4- and 8-finger actives, so their
       stress differed and shifted the PTAT drop that sets the bias.
     - Fixed. Each of the two rows is one active area of 49 fingers: dummy, 20 MN2, dummy,
       5 MN1, dummy, 20 MN2, dummy, the second row mirrored. MN1's fingers now have gate
       neighbours at the same pitch and the same diffusion as MN2's, and the dummies
       (MDN1, MDN2 in jial_bias) share a VSS bar on top.
     - Centroids of MN1 and MN2 coincide, 0 of 10 and 0 of 80 fingers at a row end; row
       ``core_bias`` of ``signoff/jial_core.toml``, 2.373, 3.982 and 7.367 uA at slow, tt
       and fast, as before the redraw (the kit's models hold no stress term, so the row
       cannot show the repair itself).
   * - E4
     - medium
     - RD formed the core's top edge with no dummy, its nearest substrate tie 70 um away, and
       SB's Metal2 return lay on its body for 104 um (SB 21.4 fF against SA 13.6 fF of
       wiring in a degenerated pair).
     - Fixed. A dummy rhigh of the same size lies above RD at a 1.4 um pitch, both ends on VSS
       (RDD in jial_opamp) and a substrate tie row above it. The injector moved under the
       middle of RD, so SA and SB each return on Metal2 0.55 um beside RD's body over one
       half of its length.
     - Extracted wiring SA 24.4 fF, SB 22.9 fF.
   * - E5
     - medium
     - At the OpAmp pair X's Metal3 riser covered an FB finger while Y's sat over a dummy; FB
       ran 1 um from OUT for 46 um (2.5 fF) and VREF 1.5 um from GATE (2.2 fF).
     - Fixed. Y, TP and X each cross the whole pair row on Metal2, and Y and X leave on Metal3
       over the two end dummies, mirrored about the row's centre. FB runs along the top of
       the band and OUT across the middle, and GATE runs 6 um from VREF.
     - Extracted coupling FB to OUT 0.41 fF, VREF to GATE 1.24 fF.
   * - E6
     - medium
     - The injector pair M8/M9 was two single-finger islands with no dummies, mirrored in
       current direction.
     - Fixed. M8 and M9 are two fingers each in one row of eight: dummy, M8, dummy, M9, M9,
       dummy, M8, dummy, so both halves share a centroid and each has one finger of each
       current direction. The tails M10/M11 are crossed over two rows in the same way.
     - Centroid distance 0 um for both sets; dummies MDI1, MDI2, MDT1 and MDT2 in
       jial_opamp.
   * - E7
     - medium
     - Nothing guarded the common-centroid property: an ABBA row swapped to AABB passed DRC,
       LVS and every simulation.
     - Fixed. ``layout/centroid.py`` reads the GDS, labels of the internal nets included,
       finds each finger with its gate and diffusion nets, and for each matched set compares
       the two halves' centroids (within 0.01 um, or half a pitch for odd counts) and their
       shares of the row-end fingers.
     - ``tests/test_centroid.py``: known-answer layouts typed in tests/cases/centroid (ABBA
       passes, AABB fails, island dummies fail, 27 to 25 passes within half a pitch, a
       one-row stack fails and a crossed one passes, an unlabelled net is not judged) and
       the planted uncrossed mirror.

Review of the load-switched Miller capacitor
--------------------------------------------

The plan to split Cc and open its larger part at heavy load (design notes, supply rejection at
100 kHz, second round) was reviewed twice, each time by a reviewer given the specification,
the plan and the pass cell's netlist before and after. The first reviewer's copy of the plan
was empty, because the section was cut from the notes at the wrong heading, so that review
worked from the two netlists and the stated figures of the present design (K1 to K7). The
second reviewer was given the plan in full, with the switch that shorts Cc_b added in answer
to K2 (M1 to M7). Both ran reduced circuits of their own: the kit's devices for the pass
cell, an ideal transconductor for the OTA and a bounded integrator for the OpAmp. The change
is not kept, so no row of signoff/jial.toml covers these findings. The last column names
the run that showed each fault.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 25 22

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run
   * - K1
     - high
     - The plan given to the first reviewer was empty.
     - The second review was given the plan in full.
     - The second review (M1 to M7).
   * - K2
     - high
     - CB floats while MSW is open. Waking into 5 mA and then dropping to 50 uA lets Cc_b lift
       GATE to its clamp, and VOUT falls 380 to 1406 mV over the corners (reduced circuit).
     - MSH, which shorts CB to GATE while MSW is open.
     - Scratch load-drop runs at tt: 1407 to 1623 mV without MSH, 211 to 216 mV with it.
   * - K3
     - medium
     - A load drop 24 us after VIN leaves dropout: CB is clamped by MSW's drain junction at
       VIN plus 0.4 V and loses charge, and VOUT overshoots 502 mV at tt and slow.
     - As K2.
     - Scratch load-drop run at tt with MSH: 256 to 265 mV.
   * - K4
     - medium
     - With MSW open, the drain junction's leakage lets CB drift up to 0.33 V above VOUT
       within about 10 ms at 85 C, and the next load drop overshoots 484 to 487 mV.
     - As K2, since MSH holds CB at GATE.
     - Not rerun with MSH.
   * - K5
     - medium
     - The threshold set by the replica's current times rhigh against MSW's threshold voltage
       spreads from 1.8 mA to 4.7 mA over the crossings.
     - A threshold from a current comparison. Not built.
     - Whole run R of the third attempt: the model's crossover error of 98.9% at fast.
   * - K6
     - low
     - A short heavy pulse: MSW opens during the undershoot and CB keeps that error, so VOUT
       dips 141 to 212 mV when the pulse ends.
     - As K2.
     - Whole run R of the third attempt: the dip reaches 292.5 mV at slow (M1).
   * - K7
     - low
     - A 0.3 V supply step at the threshold load moves VOUT 10 mV more than the present
       circuit's worst.
     - None needed.
     - Not rerun.
   * - M1
     - high
     - At 3.0 V Cc_b closes onto GATE with 0.28 to 0.38 V across it. After a fall from 5 mA to
       a load just below the threshold, VOUT dips 197 to 339 mV, and at slow with 1.9 mA it
       swings between 2.171 and 2.539 V with a period near 10 us for as long as the load
       stays. At ff, 85 C and 3.0 V it keeps swinging at 5 mA after leaving dropout.
     - Hysteresis wider than the recovery's excursion and a closing spread over tens of
       microseconds. Not built.
     - Whole run R of the third attempt: release dip 292.5 mV at slow against the 150 mV own
       row.
   * - M2
     - high
     - RCTL is 178 kOhm at tt, not 150 kOhm, and MSW passes 1 MOhm at 2.07 mA at slow,
       2.9 mA at tt and 4.98 mA at fast. At ff, 85 C and 3.0 V it is still 256 kOhm at
       4.93 mA. The crossover is already 1.26 MHz at 3 mA at tt.
     - As K5.
     - Whole run R of the third attempt: crossover 1.43 MHz at 3 mA at tt.
   * - M3
     - medium
     - The dip after a falling load depends on the corner, 150 to 298 mV over slow, fast and
       ff at -20 C with 3.0 V, against the 24 to 25 mV quoted at tt.
     - As M1.
     - Whole run R of the third attempt.
   * - M4
     - medium
     - Below 3.0 V the inverter's trip falls with VIN while MSW's off point does not, so both
       switches conduct and carry up to 3.6 uA from VOUT to GATE at 2.6 V. VOUT falls to
       2.402 V at fast and 4.07 mA.
     - Set the inverter's trip above MSW's off point at the lowest regulating VIN. Not
       built.
     - Reduced circuit only.
   * - M5
     - medium
     - At 85 C with bcs, CTLB stays above 2.87 V up to 5 mA, so MSH never closes, and at tt
       from 2.9 to 3.85 mA neither switch conducts.
     - As M4.
     - Reduced circuit only.
   * - M6
     - low
     - The start-up overshoot at slow rises from 44 to 264 mV to 465 to 504 mV in the reduced
       circuit, which has no bias start-up.
     - None taken, as the change is not kept.
     - Whole run R of the third attempt: startup_overshoot 228 to 433 mV, against 59 to
       429 mV for the present circuit.
   * - M7
     - low
     - The model's crossover jumps about twelvefold between 2 and 5 mA, so the 20% match is
       ill defined where the switch's state is uncertain.
     - As K5.
     - Whole run R of the third attempt: model_ugf 98.9% at fast.

R is ``signoff run signoff/jial.toml`` at commit f0e0ffd, on the extracted core. The
crossover rows of the model stay as they were: they were to be split into one at 50 uA and
one at 5 mA, since the switched Cc moved the crossover at 5 mA, and with the change not kept
the single crossover budget near 100 kHz holds at every load again.

Review of the supply-ripple feedforward
---------------------------------------

Two reviews this round, each by a reviewer who had no part in the plan. A reading of the
signed-off build found the mechanism of the missing rejection and the faults of a first plan
for its repair (C1 to C6). The plan of the common-gate feedforward (design notes,
supply-ripple feedforward) was then given, with the specification alone, to a second
reviewer, who worked it through with small ngspice decks of the kit's devices (an ideal
source for one NB unit, GATE held at the pass device's VSG, 300 mismatch samples) and
reported F1 to F8. No high fault was found in the second review. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 25 22

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run
   * - C1
     - high
     - The earlier budget had Cc pin GATE to VOUT. On the schematic at 5 mA GATE/VIN is 1.008
       at 100 kHz and VSG/VIN 0.010, so vout/vin = 1/(1 + T) at any gds: 2.90 dB with a
       3840/2 um pass device against 2.98 dB at tt.
     - s*Cc*vin delivered to GATE by the feedforward. The design notes state the corrected
       mechanism where the old one stood.
     - psrr_100k at every corner (R: 22.31 to 31.72 dB).
   * - C2
     - high
     - A mirror feedforward (n = 4, pole 1.7 MHz at tt) puts about 295 nV/sqrt(Hz) at VOUT at
       10 kHz against the 250 nV/sqrt(Hz) row.
     - The common-gate form, whose own noise CX suppresses below its pole, with long 4/10 um
       and 8/8 um DC devices on local lines whose generators cancel.
     - noise_10k, noise_rms and iq_corners at every corner (R: 223.8 nV/sqrt(Hz) at 10 kHz, 63.4 uV integrated, 139.9 uA at fast).
   * - C3
     - high
     - A source and sink of 10 NB units leave up to 1.37 uA at GATE at slow with mismatch,
       past the injector's 1.22 uA bound, and the OTA then carries the rest.
     - MSRC and MS copied from one local reference, so NB's and MNG's errors cancel;
       systematic plus 4 sigma within half the bound.
     - injector_share at every corner and load; offset_slow and vout_spread_slow, 40 samples
       (R: share at most 0.200, offset sigma 0.820 mV and output band -6.36 to +6.80 mV at slow).
   * - C4
     - medium-high
     - The 10 us ramp drives about 10 uA through CX against the OTA's 5.8 uA tail at slow.
       With the first cut S followed VIN, MSRC held GATE up after the ramp, and settling took
       48.8 us at slow.
     - The clamp MSC holds S near NF plus 0.8 V during a fast edge and is off in regulation.
     - startup_settle and recovery at every corner (R: settling at most 42.7 us, wake-up 47.1 us, recovery 35.4 us, all at slow); scratch run at ss, -20 C
       and 3.3 V: 41.5 us.
   * - C5
     - high
     - doc/model_check.csv marked a row "ok" with no bound, and model_ugf cannot see the
       feedforward, so a model without the term would pass.
     - The model's feedforward term; bounds on the model check; ``make sweeps`` fails on a
       miss; the model bench prints its PSRR error.
     - model.psrr_err_db at every corner (R: 0.50 to 0.80 dB); tests/test_model.py (a model
       without the term fails the check); ``make sweeps``.
   * - C6
     - medium-high
     - The Kelvin sense of the drawn top cell cannot be checked by LVS or extraction, and a
       merged-finger netlist written by hand would keep the planted faults from the benches.
     - Belongs to the drawing of the whole regulator, which comes next. The feedforward's
       devices sit in jial_pass, so the core is not drawn again for them.
     - Not in this step.
   * - F1
     - medium
     - A fit of the model's term from a run with GATE and VOUT held and VIN driven counts the
       pass device's gate-to-source capacitance (2.97 to 3.40 pF at 5 mA), which carries
       almost nothing in the loop because GATE follows VIN, and at fast with no load MSRC's
       triode conductance. The model's rejection would read 4 to 5 dB low at 100 kHz.
     - The term is fitted from the feedforward's own devices, split from the pass device and
       Cc by their nets, with GATE and VOUT held at the 5 mA operating point, so neither the
       pass device's gate capacitance nor the light-load conductance is in it; cff carries
       no mirror factor.
     - model_psrr at every corner (R: 0.50 to 0.80 dB); doc/model_check.csv at 50 uA and
       5 mA at tt and slow, every figure within its bound; a known-answer case of the fit
       in tests/test_model.py.
   * - F2
     - medium
     - Start-up, wake-up and recovery were budgeted at slow only; at ss, -20 C and 3.3 V the
       ramp's 0.33 V/us drives 11.1 uA through CX against 8.9 uA in MS.
     - The locked start-up rows and the own wake-up and recovery rows run at every corner.
     - startup_settle, wakeup and recovery (R: settling at most 42.7 us, wake-up 47.1 us, recovery 35.4 us, all at slow); scratch start-up at ss, -20 C and
       3.3 V: 40.6 to 41.5 us.
   * - F3
     - low
     - MSRC is in triode at fast with no load (VIN less GATE 0.354 to 0.376 V against a
       VDSAT of 0.39 V), so it sinks 0.88 uA less than MS in the review's deck, 0.24 of the
       bound, 0.34 with 4 sigma.
     - None taken. Three times wider PMOS units would cure it, but 16/8 um units already
       added 1.3 uV to the integrated noise, whose row has about 1.6 uV to spare.
     - injector_share at fast with no load (R: 0.200).
   * - F4
     - low
     - The balance's 4 sigma is largest at slow (0.16 of the bound), not at fast, so a share
       limit of 0.35 set from fast would allow 0.51 at slow.
     - The share row's limit is 0.34 at every corner.
     - injector_share.
   * - F5
     - low
     - The plan's supply-current figures did not agree with its own unit counts, and it did
       not say whether the feedforward draws current in power-down.
     - Figures taken from one run. The bias is off in power-down, and the feedforward with
       it.
     - iq, iq_corners and pd_current (R: 79.7 uA at tt, at most 139.9 uA, at most 54.1 nA in power-down).
   * - F6
     - low
     - In power-down S is held by leakage only and falls to 0.43 V at fast after 200 us,
       so MC draws up to 29 pC from GATE on waking. A falling VIN in power-down pulls S
       below VSS through its junctions, about 10 uA for a 10 us ramp-down.
     - Wake-up after a long power-down is a row. The junction current is far below the
       currents that trigger latch-up, so no fix is taken.
     - long_pd_wakeup, 500 us of power-down at fast (R: 14.6 us).
   * - F7
     - low
     - The plan's port list left out PD, which MVPD needs, and extending the NB bus changes
       the drawn core.
     - PD was a port of jial_pass already. The core's DRC, LVS and extraction were run again.
     - ``signoff run signoff/jial_core.toml`` (R: SIGNOFF PASS).
   * - F8
     - low
     - The rejection at 100 kHz at slow depends on the capacitance at S, which the pass
       cell's schematic does not hold; the review estimated 0.8 dB per pF.
     - S's wiring is estimated at 0.1 pF until the pass cell is drawn. A scratch run with
       0.1 pF and 1 pF on S gave 22.28 and 22.04 dB at slow against 22.31 dB.
     - psrr_100k after the pass cell is drawn.

R is ``signoff run signoff/jial.toml`` at commit 3a4a88a, on the extracted core with the pass
cell, divider and output capacitor as schematics. Also found sound in the second review:
headroom of MC, MS, MPC and MSRC at slow (MSRC keeps 0.42 V), the balance in the dropout
sweep to 2.3 V and after the VIN step from 2.3 V, the cancellation of MPD's and MNG's errors,
MSC's leakage in regulation (at most 23 pA), no node that can latch, no new local loop of
significant gain, and the noise at GATE (2.4 to 4.2 pA/sqrt(Hz) at 10 kHz).

Repairs from the same reading of the signed-off build:

- The design notes state the corrected mechanism where the old diagnosis stood (supply
  rejection at 100 kHz; start-up and line-step overshoot), with the runs that show it.
- The wire loads of jial_ldo were written for the 960 um pass device. GATE is now 300 fF,
  PD 200 fF and the new NB 60 fF, with the working in spice/jial_ldo.spice, and the benches'
  and the model bench's copies follow (tests/test_benches.py holds benches/regulator.inc equal
  to jial_ldo).
- The comment on MN2A in jial_bias gave a 100-finger cell limit for a device of two times 40
  fingers, and the power-down note gave MCL eight fingers where the netlist has four. Both
  are corrected.
- A missing or wrong PDK_ROOT now stops every goal that needs the kit with one line naming
  PDK_ROOT, ``make help`` lists the targets, ``make sweeps`` checks its imports first and writes
  its files together at the end, and a failed model fit fails it (tests/test_make.py).
- The README's wake-up and model figures and doc/model_check.csv came from runs before the
  core's matching redraw. Every figure now comes from run R or from ``make sweeps`` after it.
