# Jial

Jial is an on-chip low-dropout regulator for the column readout supply of an image sensor on
IHP SG13G2. It turns a 3.0 to 3.3 V rail into 2.496 V (the 1.2 V reference times 2.08) for
loads of 50 uA to 5 mA from -20 to 85 C. It needs no external capacitor: the output is held
by a 300 pF cap_cmim inside the IP plus 0 to 100 pF of column load. Every device is sg13_hv.

Its error amplifier is the compound OTA-OpAmp of Kayal, Vaucher and Deval ("New Error
Amplifier Topology for Low Dropout Voltage Regulators Using Compound OTA-OPAMP", sections
III and IV). A single-stage OTA drives the pass gate and sets the loop's crossover. A
two-stage Miller OpAmp shares its inputs and injects a bounded current at the OTA's mirror,
which gives the loop its DC gain and the output its untrimmed accuracy. A Miller capacitor Cc
from the pass gate to the output splits the poles, so the crossover does not move with load.
Above about 1 kHz the loop holds the pass device's VSG, so GATE follows VIN, and Cc then needs
the current s*Cc*vin. A supply-ripple feedforward in the pass cell delivers it: a capacitor CX
from VIN drives a common-gate buffer into GATE, so the OTA no longer has to, and the supply
rejection at 100 kHz rises from a few dB to above 20 dB.

```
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
```

## Results

Every figure below comes from the whole `signoff run signoff/jial.toml` at commit 3a4a88a (run
R) at the tt, slow (ss, 3.0 V, -20 C, res and cap wcs) and fast (ff, 3.3 V, 85 C, bcs) corners,
with the extracted core: jial_core (the OTA, the OpAmp with its injector and C_M, and the bias
with its start-up) is drawn, and every bench simulates the netlist that Magic extracts from
its GDS. The pass cell (pass device, Cc and the supply feedforward), the divider and the
output capacitor are simulated from their schematics, as the specification asks for only the
error amplifier and its bias to be drawn. The sign-off command words every row "met on the
schematic" because those three cells carry no layout; the core's own part of each figure is
extracted. Run R reads SIGNOFF PASS. The worst value over the corners and the row's loads is
given.

| figure | value | unit | limit | where |
|---|---|---|---|---|
| output voltage, tt | 2.4960 | V | 2.4898 to 2.5022 | tt, 50 uA and 5 mA |
| output voltage, every corner | 2.4960 | V | 2.4835 to 2.5085 | all |
| offset of the compound amplifier, sigma of 40 samples | 0.85 | mV | at most 2 | tt |
| the same at slow (own row) | 0.82 | mV | at most 2 | slow |
| output accuracy, mean plus and minus 3 sigma of VOUT less 2.496 V, 40 samples (own row) | -6.47 to +6.93 | mV | -7.5 to +7.5 | tt |
| the same at slow (own row) | -6.36 to +6.80 | mV | -7.5 to +7.5 | slow |
| injector's share of its bound, with the feedforward's balance (own row) | 0.200 | | at most 0.34 | fast, no load |
| phase margin, 300 to 400 pF | 65.7 | deg | at least 45 | fast, 50 uA, 100 pF |
| gain margin | 27.1 | dB | at least 10 | fast, 50 uA |
| load regulation, 50 uA to 5 mA | 1.6e-5 | % | at most 0.1 | fast |
| line regulation, 3.0 to 3.3 V | 9.7e-5 | %/V | at most 0.1 | fast, 5 mA |
| dropout at 5 mA | 23.9 | mV | at most 300 | slow |
| PSRR at 1 kHz, 5 mA | 87.8 | dB | at least 46 | tt |
| PSRR at 1 kHz, 50 uA (own row) | 82.1 | dB | at least 46 | fast, 100 pF |
| PSRR at 100 kHz, 5 mA (stretch) | 22.3 | dB | at least 20 | slow, 100 pF |
| PSRR at 1 MHz, 5 mA (own stretch row) | 6.9 | dB | at least 20, unmet | slow, 100 pF |
| quiescent current, no load | 79.7 | uA | at most 150 | tt |
| quiescent current, no load, every corner (own row) | 139.9 | uA | at most 150 | fast |
| bias current, lesser of two starts | 2.37 | uA | at least 1 | slow |
| output 100 us after a 10 us ramp | 2.4964 | V | 2.4835 to 2.5085 | slow, 5 mA |
| settling into 1% after the ramp starts | 42.7 | us | at most 50 | slow, 5 mA |
| model crossover error against the transistors | 1.94 | % | at most 20 | fast |
| model PSRR error at 1 kHz and 100 kHz, 5 mA (own row) | 0.80 | dB | at most 2 | slow |
| model undershoot, 50 uA to 5 mA in 1 us (stretch) | 261.2 | mV | at most 300 | slow |
| phase margin at no load (own row) | 50.7 | deg | at least 30 | tt, 100 pF |
| least phase plus 180 deg below the crossover (own row) | 2.86 | deg | above 0 | slow, 500 uA, 100 pF |
| OTA tail VDS - VDSAT (own row) | 0.156 | V | at least 0.1 | fast, 5 mA |
| mirror device M4 VDS - VDSAT (own row) | 0.169 | V | at least 0.1 | fast, no load |
| OpAmp tail VDS - VDSAT (own row) | 0.645 | V | at least 0.1 | slow, 5 mA |
| pass device VDS - VDSAT at 5 mA (own row) | 0.29 | V | at least 0.15 | slow |
| compound Gm at 100 kHz (own row) | 35.0 | uS | at least 20 | slow |
| compound zero (own rows, one a corner) | 14.1 / 9.8 / 22.1 | kHz | at most 16.7 / 11.7 / 28.3 | tt / slow / fast |
| recovery after VIN steps to 3.0 V from 2.3 V and 2.6 V (own row) | 35.4 | us | at most 50 | slow, from 2.3 V |
| peak after that step (own stretch row) | 474 | mV | at most 125, unmet | tt, from 2.3 V |
| start-up overshoot, VREF present (own stretch row) | 75.1 | mV | at most 125 | tt, 50 uA, 100 pF |
| fall after a load step, 50 uA to 5 mA in 1 us, on transistors (own row) | 262.1 | mV | at most 300 | slow, 100 pF |
| rise after the load steps back to 50 uA (own row) | 280.9 | mV | at most 300 | slow, no column load |
| the same two against 150 mV (own stretch rows) | 262.1 / 280.9 | mV | at most 150, unmet | slow |
| largest move after VIN steps 3.0 to 3.3 V and back in 1 us (own stretch row) | 50.4 | mV | at most 50, unmet | slow, 50 uA |
| output noise at 1 kHz, 10 kHz, and 10 Hz to 100 kHz (own rows) | 239.8 / 223.8 / 63.4 | nV/sqrt(Hz), uV | at most 300 / 250 / 65 | fast / slow / tt |
| farthest N+ from a substrate tie in the drawn core, LU.b (own row) | 11.4 | um | at most 20 | layout |
| places below the kit's wide-line space in the drawn core (own row) | 0 | | at most 0 | layout |

The drawn core measures 152.6 um by 157.5 um (24,038 um2, from `signoff run
signoff/jial_core.toml` at the same commit, which reads SIGNOFF PASS: it passes its DRC, LVS
and extraction and catches the planted layout fault). Its NB bias line is a port, extended to
the core's edge for the feedforward. The two layout rules of the project's own, LU.b's tie
distance and the wide-line space, are measured on the same GDS by `layout/rulecheck.py` as
the `rules` bench of `signoff/jial.toml`, beside the kit's DRC deck, which runs them too.

Every matched set is common-centroid and each of its rows is one active area. The rows end in
gated-off dummies, except in the crossed load stacks, where each device owns one end of each
row, so no half of a set holds more of the row ends than the other. `layout/centroid.py`
measures both on the GDS and `tests/test_centroid.py` holds them.

| set | drawing |
|---|---|
| OTA input pair M1/M2 | ABBA, one dummy at each end, in a substrate ring |
| OTA mirror M3/M4 | ABBAABBA, one dummy at each end |
| OpAmp input pair M1/M2 | ABBA, one dummy at each end, in its own NWell ring on TP |
| OpAmp load M3/M4 (three-high stacks) | two rows of 2 um fingers under one Y bar, the upper mirrored, so the stacks cross |
| injector pair M8/M9 | dummy, A, dummy, B, B, dummy, A, dummy in one row |
| injector tails M10/M11 | two rows crossed under one NB bar, dummies at the ends |
| bias mirror MP1/MP2 | ABBA, one dummy at each end |
| beta multiplier MN1/MN2 (1:8) | two mirrored rows of dummy, 20 MN2, dummy, 5 MN1, dummy, 20 MN2, dummy |

RD runs along the top edge with its SA and SB returns beside it on Metal2, each over one half,
and a dummy resistor and a substrate tie row above it. The picture is drawn from the GDS by
`layout/picture.py`.

![Layout of jial_core](doc/jial_core.png)

Rows that are not met, and parts not built yet, are listed in `signoff/pending`; it holds no
row against the sign-off command itself. The
compound zero sits well below the crossover of 100 to 170 kHz. The main curves below are
drawn by `doc/plots.py` from the same run, with the extracted core.

![Loop gain](doc/loop_gain.png)

![Start-up](doc/startup.png)

![Supply rejection](doc/psrr.png)

![Load step](doc/loadstep.png)

![Supply step](doc/vinstep.png)

With the feedforward the supply rejection at 5 mA is 87.8 to 93.9 dB at 1 kHz and 22.3 to
31.7 dB at 100 kHz, and it falls to 6.9 to 12.6 dB at 1 MHz, above the feedforward's buffer
pole. A 10 us start-up ramp with the reference present lifts VOUT by at most 75 mV (427 mV
without the feedforward), and a 0.3 V supply step in 1 us moves it by at most 50.4 mV (slow,
50 uA), just outside the own 50 mV stretch row (244.7 mV without). At slow the buffer slews on
that step, and more sink current would break the integrated noise row. After VIN steps from
2.3 V to 3.0 V the output still peaks 474 mV high, because on leaving dropout GATE needs about
1.9 V and the feedforward gives about 0.7 V. A load step of 50 uA to 5 mA and back in 1 us,
drawn through an NMOS mirror as a column would draw it, moves VOUT by up to 262 mV down and
281 mV up, inside the 300 mV of the own binding rows and outside the 150 mV stretch rows.
`doc/design_notes.rst` gives the feedforward's design, its three attempts on the supply step
and the earlier attempts at the supply rejection, and `doc/design_review.rst` the review
findings and their tests.

`make crossings` runs the short benches on the extracted core at eleven process, supply,
temperature and resistor crossings outside the signed-off corners and writes every figure to
`doc/crossings.csv` (781 figures on the circuit of commit 3a4a88a, none missing). Only two stretch rows miss
there: PSRR at 1 MHz (8.3 to 12.4 dB) and the peak after the step out of dropout (up to
479 mV). PSRR at 100 kHz is 24.9 to 30.7 dB, the start-up overshoot at most 75.2 mV and
start-up settling at most 32.8 us. The compound-zero rows are judged only at the corner each
names. The benches take their operating point from a 1 ms transient, because Newton does not
converge on the extracted core at VIN 3.0 V; the sign-off command notes this for each bench,
and the design notes give the check against Newton's solution.

## Power-down

PD, active high at VIN level, is a port of jial_ldo after VOUT. While it is high the pass
device is held off, the bias, both amplifiers and the feedforward draw no current and VOUT is
discharged. The switches sit in the drawn core, except the discharge device beside the pass
device and the feedforward's switch MVPD. A wind-up clamp on the OpAmp's first stage keeps
the wake-up short (`doc/design_notes.rst`, power-down and wake-up). From run R with the
extracted core:

| figure | value | unit | limit | where |
|---|---|---|---|---|
| supply current with PD high, no load (own row) | 54.1 | nA | at most 1000 | fast |
| VOUT while PD is high (own row) | 0.026 | mV | at most 25 | fast |
| wake-up into 1% from PD's falling edge, PD high for 50 us (own row) | 47.1 | us | at most 50 | slow, 5 mA |
| the same after PD pulses of 2 and 20 us (own row) | 47.0 | us | at most 50 | slow, 5 mA |
| the same after 500 us of PD (own row) | 14.6 | us | at most 50 | fast, 50 uA, 100 pF |
| peak above 2.496 V after wake-up (own stretch row) | 75.9 | mV | at most 125 | tt, 50 uA, 100 pF |

![Wake-up](doc/wakeup.png)

## Model

`model/jial_ldo.va` models the regulator in Verilog-A with the ports of jial_ldo, the supply
feedforward included. The model bench fits its parameters at each corner from block runs on
the extracted core and on jial_pass. In run R its crossover is within 1.94% of the
transistors' at every corner and its supply rejection within 0.80 dB at 1 kHz and 100 kHz
(5 mA). `make sweeps` fits the model at tt and slow, runs its load-step and supply-rejection
sweeps at tt, and checks it against the extracted regulator at both corners within bounds
(PSRR within 2 dB at 50 uA and 5 mA, the load step within 10%); it fails on a miss.
In `make sweeps` at commit abd59ab every figure of `doc/model_check.csv` is within its bound
(at most 0.80 dB and 4.3% apart).

![Model load steps](doc/model_loadstep.png)

The datasheet (`doc/datasheet.rst`) gives every row with its corners, the output accuracy
budget, the noise, power-down and the model, and the changes from the published design.

## Use

The project needs ngspice, xschem, KLayout with its Python module, Magic, netgen, OpenVAF,
the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy and pytest, and the `signoff`
command, which is the project's sign-off. Only a last line of `SIGNOFF PASS` from `signoff
run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Run the regulator at tt (builds the netlists from the schematics and the core's GDS first):

    make tt

Run the tests (builds the netlists, then runs pytest on the measurement code):

    make test

`make signoff` runs both sign-off configurations, the drawn core (`signoff/jial_core.toml`)
and the regulator (`signoff/jial.toml`), about 24 minutes on 8 cores. `make
crossings` runs the short benches at the crossings (about 40 minutes), and `make pictures`
redraws the layout picture and the plots from the last sign-off run (it needs matplotlib).
`make sweeps` fits the Verilog-A model at tt and slow, runs its load-step and supply-rejection
sweeps over load and output capacitance into `doc/model_*.csv` and `doc/model_*.png`, and
checks it against the transistors, about 15 minutes (it needs matplotlib and OpenVAF, which
`make` uses to compile the model). `make help` lists every target.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics: jial_ota, jial_opamp, jial_bias and jial_pass drawn by hand, jial_divider and jial_cout written by `cells/arrays.py` |
| `spice/` | `jial_erramp`, `jial_core` and `jial_ldo`, hand-written SPICE; jial_ldo carries the estimated wire loads of the nets outside the drawn core |
| `layout/` | `jial_core.py`, the KLayout script of the drawn core (`make` writes `build/gds/jial_core.gds`), `rulecheck.py`, which measures LU.b and the wide-metal space on its GDS, `centroid.py`, which judges the matched sets' centroids and row ends on it, and `picture.py`, which draws `doc/jial_core.png` |
| `benches/` | one ngspice deck a bench, and the crossing runs |
| `model/` | `jial_ldo.va`, the Verilog-A model of the regulator, compiled by OpenVAF into `build/jial_ldo.osdi` |
| `jialmeas/` | measurement code read by the benches' post scripts, the model bench and its fitting code, and the model sweeps |
| `signoff/` | the sign-off configurations (`jial.toml` for the regulator, `jial_core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | pytest cases and the planted faults |
| `doc/` | design notes, the review table, the crossing results, and the datasheet with its tables written by `doc/datasheet_tables.py` (`make datasheet`) |
