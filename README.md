# CZT readout channel on IHP SG13G2

A charge readout channel for one CZT gamma-spectroscopy pixel, built as a hard
analog macro on the IHP SG13G2 kit from sg13_hv devices, rppd resistors and
cap_cmim capacitors. It gives 100 mV/fC at 1 us peaking, is DC-coupled to a 2 pF
detector pixel with 1 to 10 nA of leakage, drives a 2 pF load from a 300 mV
baseline, and runs from one 3.0 to 3.6 V supply over 0 to 70 C. Gain and
baseline are trimmed in production through static code pins.

The charge amplifier rests on a compensated continuous reset. A long, narrow
PMOS across the feedback capacitor carries the leakage, and a scaled replica of
that stage (a PMOS stage, then an NMOS stage) hands N = 50 times the detector
current to the shaper with the feedback pole and its nonlinearity cancelled. A
third-order real-pole shaper forms the pulse, a unity-gain buffer drives the
pin, and a baseline holder keeps the output at a trimmed baseline between
pulses: an amplifier of gain near 15 on OUT against VBL, a follower that
passes a fall at once but a rise only at a few mV/us, and a slow integrator
that feeds SUM1. A pulse train or a large event therefore barely moves it.

## Block diagram

```
            test --||-- Ct 50 fF
  detector 2 pF,         |
  1 to 10 nA ------ in --+--[A1 cascode, PMOS follower]-- out1 --+--[10 x (Cf1 || M1)]--> in2
                         |                                        |
                         +---------------[Cf1 || M1]--------------+

  in2 --[A2 OTA, NMOS follower]-- out2 --+--[5 x (Cf2 || M2)]--> sum1
   |                                     |
   +--------------[Cf2 || M2]------------+

  sum1 --[S1: R1 || C1]-- v1 --[S2: x -2]-- v2 --[S3: x -4, gain trim]-- v3 --[buffer]-- out (2 pF)
    ^                                                                                  |
    +-------[holder: gain 15 on out - vbl, slew-limited follower, integrator]----------+
                                                   ^
                                   baseline DAC: vbl = I_DAC x rppd

  iref --[bias]-- mirrored currents, vref, vref2, vg1, vg2
```

## Results

Every row at the typical corner (tt, 3.3 V, 27 C) and at its worst corner, with
all six blocks drawn and extracted ("extracted": the core, the shaper, the
buffer, the bias, the baseline DAC and the servo from their GDS in build/layout,
each device's parallel fingers joined),
from the CI run of 2026-12-24 (.ci/run on a fresh clone). The stability row probes
its loops in a rig whose amplifiers and reset units come from their schematics
(no probe can break a loop inside a flat extracted netlist), with the extracted
bias, DAC and servo beside them. The figures at every corner are in
doc/datasheet.rst. The model rows are model figures, parameterised from block
runs.

Every row of the specification is met. Three of the holder's own rows are not
met at some corner after three recorded attempts each (signoff/attempts):
rate_200k and rate_200k_settled at 1 us peaking, and events_1p, whose excursion
is the core's own. They stand in signoff/pending with their reasons and best
figures, and the release bars let only such rows stand.

| row | limit | extracted at tt | extracted, worst corner |
| --- | --- | --- | --- |
| function_tt (peaking time) | 900 to 1100 ns | 976 ns | tt only |
| function (peaking time) | 750 to 1250 ns | 976 ns | 807 ns (fast_hot), 1166 ns (slow_cold) |
| gain (trimmed) | 98 to 102 mV/fC | 99.71 mV/fC | 99.86 mV/fC (slow_cold) |
| gain_mismatch (10 samples) | 98 to 102 mV/fC | 99.67 to 100.23 mV/fC | tt only |
| baseline (trimmed) | 290 to 310 mV | 298.3 mV | 298.3 to 300.3 mV over the corners |
| baseline_mismatch (10 samples) | 290 to 310 mV | 298.8 to 302.5 mV | tt only |
| leakage_gain (1 to 10 nA) | at most 2 % | 0.66 % | 0.81 % (fast_hot) |
| leakage_gain_mismatch (10 samples) | at most 2 % | 0.83 % worst | tt only |
| tail (five peaking times after the peak) | at most 1 % | 0.11 % | 0.11 % (slow_cold) |
| tail_mismatch (10 samples) | at most 1 % | 0.34 % worst | tt only |
| inl (0.5 to 12 fC) | at most 1 % | 0.033 % | 0.041 % (fast_hot) |
| inl_10na (project row, 0.5 to 12 fC at 10 nA) | at most 1 % | 0.011 % | 0.017 % (fast_hot) |
| enc (2 pF, 1 nA) | at most 400 e- rms | 154.8 e- rms | 161.2 e- rms (slow_cold) |
| enc_stretch | at most 250 e- rms | 154.8 e- rms | 161.2 e- rms (slow_cold) |
| psrr (DC to 1 MHz) | at least 20 dB | 36.0 dB | 33.2 dB (slow_cold) |
| psrr_stretch (1 MHz) | at least 30 dB | 48.6 dB | 45.4 dB (fast_hot) |
| power | at most 8 mW | 2.80 mW | tt only |
| stability (smallest phase margin, the holder's loop included) | at least 45 deg | 65.4 deg | 64.2 deg (slow_cold) |
| startup (settling after a 10 us vdd ramp) | at most 20 ms | 7.59 ms | 9.04 ms (slow_cold) |
| model (peak of the model against the transistors) | at most 3 % | 0.021 % (model) | 0.042 % (fast_hot) |
| model_gain_change (project row) | at most 2 % | 0.74 % (model) | 0.85 % (fast_hot) |
| model_tail (project row) | at most 1 % | 0.151 % (model) | 0.151 % (fast_hot) |
| rate_100k (project row, 10 fC at 100 kcps, steady shift) | within 5 mV | -3.28 mV | -3.66 mV (slow_cold) |
| rate_100k_settled (project row) | at most 0.5 mV | 0.21 mV | 0.25 mV (slow_cold) |
| rate_200k (project row) | within 5 mV | -14.8 mV, pending | 48.2 mV (slow_cold) |
| rate_200k_settled (project row) | at most 0.5 mV | 1.02 mV, pending | 2.15 mV (slow_cold) |
| overload (project row, 60 fC, back within 1 mV) | at most 50 us | 8.2 us | 8.9 us (fast_hot) |
| events_150f (project row, excursion from 50 us) | within 10 mV | -0.22 mV | -1.19 mV (slow_cold) |
| events_150f_return (project row) | at most 1 ms | 16 us | 58 us (slow_cold) |
| events_150f_gain (project row) | within 0.2 % | 0.000 % | 0.001 % (fast_hot) |
| events_1p (project row) | within 10 mV | -16.4 mV, pending | still clipped at 50 us (slow_cold) |
| events_1p_return (project row) | at most 1 ms | 212 us | 255 us (slow_cold) |
| events_1p_gain (project row) | within 0.2 % | 0.000 % | 0.001 % (fast_hot) |
| recovery (project row, back within 10 mV after leakage beyond the range) | at most 20 ms | 7.13 ms | 7.41 ms (slow_cold) |
| holder_agreement (project row, model against transistors) | at most 1 mV | 0.27 mV (model) | 0.31 mV (fast_hot) |
| leakage_baseline_noise (project row, baseline move 1 to 10 nA with the noise-envelope offset) | within 2 mV | 1.50 mV (model) | 1.55 mV (slow_cold) |
| core_devices (project row, simulated MOS less schematic MOS) | exactly 0 | 0 | 0 at every corner |
| core_test_cap (project row, Ct with its wiring against 50 fF) | within 0.25 % | 0.038 % (under) | the same at every corner |
| shaper_peaking, buffer_margin, bias_sinks, baseline_dac_step, servo_holder_gain (block configurations) | see Block areas and doc/datasheet.rst | met | met at every corner |

The 1 pC excursion is the core's own recovery after its preamplifier clips (IN
comes back 3 mV high and decays over 60 us), described with its attempts in
doc/design_notes.rst. The holder's planted faults (its follower's 2 pF left
out, and its release boost's output device left out) are caught by rate_100k
and recovery, and the earlier faults are still caught: the buffer's missing
Miller capacitor by its loop margin, and the short replica by the tail row and,
aimed at the model bench, by the model's tail. Each fault but the buffer's aims
at a row held at the typical corner alone (tail_tt, model_tail_tt,
rate_100k_tt, recovery_tt), so that its copy runs one bench at one corner.

The stability row probes every loop in a rig built from the schematic inner
cells, since no probe can break a loop inside the flat extracted core. On the
extracted core, A1 and A2 show an equivalent phase margin of at least 63.3 deg
from their step overshoot (row core_loops of the core configuration). The
drawn core itself passes the kit's DRC with no error, matches its schematic in
LVS, has no extracted capacitance from vdd to IN (limit 0.05 fF), its feedback
and replica units agree within 0.005 % in extracted capacitance, and Ct with
its wiring makes 49.98 fF.

![Core layout](doc/core_layout.png)

The output buffer is drawn too (131 x 38.5 um, 5,046 um2), with its input pair
and its mirror each in ABBA order and Cc over xm7. It passes DRC and LVS, and
its extracted netlist, which every channel bench now simulates, holds its eight
MOS. As a follower into 2.2 pF it keeps a loop phase margin of 78.2 deg at tt,
82.5 deg at slow_cold and 73.1 deg at fast_hot (row buffer_margin of the buffer
configuration), taken from its closed-loop response since its loop is closed
inside the flat netlist.

![Buffer layout](doc/buffer_layout.png)

The bias is drawn as well (449 x 163.7 um, 73,501 um2). Its two 40 pF filters
are five MIM pieces each, joined on TopMetal1, and they sit with the two 5 pF
caps over the mirrors, the PMOS rows and the rppd and pseudo-resistor strings,
which are wired below Metal5. Every bottom plate is on vss, a vss roof on
TopMetal2 covers the caps and the references, and no vdd wire runs above them
(the extracted netlist has 0.52 fF from vdd to VREF2 and 0.04 fF to VREF). The
tracking units of M1 and M2 are drawn like the core's units at the north edge,
which faces the core, and the eight sinks stand in one row with xn0 among them.
The cell passes DRC and LVS, where the five pieces of a filter merge into the
schematic's single cap_cmim, and its extracted netlist holds the schematic's 59
MOS. Its sinks copy IREF within 0.043 % at every corner (row bias_sinks of the
bias configuration). With the bias extracted, the pulse bench at tt reads
100.14 mV/fC, 976 ns and 303.1 mV, and the psrr bench 44.3 dB at worst and
46.6 dB at 1 MHz, against 42.0 and 44.4 dB with the bias schematic.

![Bias layout](doc/bias_layout.png)

The shaper is drawn as one cell (439 x 95.3 um, 41,832 um2): S1, S2, S3 and the code buffers west to east on one vss rail, one
channel of tracks above them, and C1, C2 and C3 side by side beside one array
of the 430 kOhm units with two dummies at each end, the trim ladder and its
switches next to it. sum1 enters on the west edge, v3 leaves on the east edge,
and the codes, biases and vref enter from the south. vss runs on TopMetal2
over sum1, vref and Cq, and vss tracks shield the channel from the vdd rail
and v1 from its neighbours. It passes DRC and LVS against the shaper's
hierarchy, its simulated netlist holds its 49 MOS, and alone it peaks at
946 ns at tt, 1136 ns at slow_cold and 778 ns at fast_hot (row
shaper_peaking of the shaper configuration, 948, 1136 and 778 ns on the
schematic).

![Shaper layout](doc/shaper_layout.png)

The baseline DAC is drawn as one cell (299 x 90.0 um, 26,922 um2). Its current
cells are upright series strings of 1u/8u fingers, one column each, in mirror
order about the single LSB column with two dummies at each end, and the
reference mirror is drawn as the same columns; the steering switches and code
inverters sit south of the array, and the 10 pF filter cap lies over it with its
bottom plate on vss. It passes DRC and LVS, its simulated netlist holds the
schematic's 62 MOS (466 fingers joined), and alone, with 10 uA into ib, VBL
steps by 5.01 mV per code at tt, 5.48 mV at slow_cold and 4.55 mV at
fast_hot, the rppd spread of the untrimmed baseline (row baseline_dac_step of
the baseline DAC configuration), with the carry from code 15 to 16 within
0.01 % of one step. A layout fault that puts the LSB cell's output on the bit 1
track is caught by LVS.

![Baseline DAC layout](doc/baseline_dac_layout.png)

The servo, the baseline holder with its integrator and V-to-I, is drawn as one
cell (482 x 272.6 um, 131,374 um2). The OTA loads cross over two rows, the
amplifier loads and the reference copies run in ABCDE EDCBA order about xma,
and the degeneration units, the load and the reference string share one rppd
array with dummies. The 22 pF integrator cap, the one cap with its bottom plate
on vdd, closes the block to the north under vdd straps only; the follower and
reference caps sit over the sinks with their bottom plates on vss, under a
TopMetal2 vss roof, and A, F and FR keep an empty track on each side. It passes
DRC and LVS, its simulated netlist holds the schematic's 95 MOS (303 fingers
joined), and alone, with SUM1 held at 1.3 V and VBL at 0.3 V, the holder
amplifier's gain G_d is 14.97 at tt, 17.52 at slow_cold and 12.00 at fast_hot
(row servo_holder_gain of the servo configuration).

![Servo layout](doc/servo_layout.png)

### Block areas

Bounding boxes of the drawn cells (`make gds`, build/layout/CELL.gds), before
the macro's own placement and wiring, which come with the macro:

| block | size (um) | area (um2) |
| --- | --- | --- |
| core | 374.9 x 214.1 | 80,277 |
| shaper | 439.0 x 95.3 | 41,832 |
| buffer | 131.0 x 38.5 | 5,046 |
| bias | 449.0 x 163.7 | 73,501 |
| baseline DAC | 299.0 x 90.0 | 26,922 |
| servo | 482.0 x 272.6 | 131,374 |
| sum | | 358,952 (0.359 mm2, 72 % of the plan's 0.5 mm2 budget) |

## Ports

| port | kind | use |
| --- | --- | --- |
| vdd, vss | supply | 3.0 to 3.6 V; vss is the reference of in, test and every bias |
| in | analog input | detector anode, DC-coupled; signal electrons and leakage leave the node |
| test | analog input | a negative step dV injects Ct_nom x dV (50 fF) |
| out | analog output | positive pulse on a 300 mV baseline, 1.2 V full scale at 12 fC, into 2 pF |
| iref | bias input | 10 uA sourced into the pin by the reference |
| gain0..gain4 | static logic, vdd levels | gain code, binary, 0 to 31 |
| base0..base4 | static logic, vdd levels | baseline code, binary, 0 to 31 |

## Use

    make            # draws the six blocks, then runs every channel bench at the typical corner
    make check      # runs the unit tests, then the whole sign-off on each configuration in signoff/

`make check` is the test command of the project and of CI (.ci/run). It needs
ngspice, Magic, Netgen, KLayout, the IHP SG13G2 kit under PDK_ROOT, a Python
with the klayout module for the layout script (PYTHON_EXE), Python 3 with the
packages in requirements.txt, and `signoff`, the sign-off tool that this project
is judged by. The last line of a `signoff run` is its verdict, and only SIGNOFF
PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason.

The last two whole CI runs (`HOME=$(mktemp -d) CI=true time bash .ci/run` on a
fresh clone of main in a temporary folder, with the locked limits beside the
clone, 2026-12-25, 8-core AMD EPYC machine, all six blocks drawn and extracted,
on two commits that simulate the same decks) took 26 min 4 s and 161.2
CPU-minutes (9,600 s user, 74 s sys), and 26 min 8 s and 165.5 CPU-minutes
(9,858 s user, 75 s sys). Both passed: every block configuration, the
crossings and the stability rig ended SIGNOFF PASS, and the channel SIGNOFF
OPEN on the three rows that stand in signoff/pending, with all five of its
planted faults caught. The channel's reports of the two runs hold the same
figures, and the worst figure for each row of the table above is the one
that the table prints.

That is within the project's 30 minutes but over its 150 CPU-minutes, the
budget that lets a 2-core machine land within CI's 120 minutes (at 165.5
CPU-minutes a 2-core machine that keeps both cores busy needs about 83
minutes), and ci:budget stands in signoff/pending. The same sign-off took
22 min 29 s and 140.9 CPU-minutes in the CI run of 2026-12-23, on the machine
of that day, and 51 min 39 s and 331.8 CPU-minutes in the CI run of 2026-12-24
on an 8-core machine with Xeon cores at 2.0 GHz: the CPU time moves with the
machine by more than the budget's margin. `make signoff` runs the channel's
configuration beside the others, which take two cores one after another, and
each planted fault of the channel but the buffer's aims at a row held at the
typical corner alone, so that its copy runs one bench at one corner. Every
channel run simulates the drawn resistors as Magic writes them, one rppd model
with a thermal node for each straight segment (558 in the drawn blocks against
34 in the schematics), which doubles the time of each run; joined, they leave
three operating points in a false state (Design notes, Block layouts).

Other targets:

- `make gds` draws the core (layout/core.py), the shaper (layout/shaper.py),
  the output buffer (layout/buffer.py), the bias (layout/bias.py), the
  baseline DAC (layout/baseline_dac.py) and the servo (layout/servo.py) into
  build/layout, and `make layout` then extracts each and joins the parallel
  fingers of each device into one (readout/fingers.py), folding the floating
  rppd body nets that Magic writes into the capacitances between their
  neighbours. This writes build/layout/CELL.spice, the netlists that every
  channel bench simulates. The GDS and the netlists are built from
  source and never committed.
- `make layout-xor REF=<revision>` draws the core with the layout scripts of
  another revision and with the working tree's, and fails unless the two GDS
  are the same on every layer. It stays outside CI.
- `make seeds` rewrites benches/seeds_corners.sp and benches/seeds_rig.sp, the
  operating point of every node at each corner that the benches start Newton
  from, after any change of a cell or of the layout, and the same from the
  schematics' own operating point for `make schematic`
  (benches/seeds_schematic.sp and benches/seeds_rig_schematic.sp). All four
  are generated files.
- `make blocks` runs the block benches in benches/blocks at one corner
  (CORNER=tt by default).
- `make crossings` runs the pulse, linearity and psrr benches and the shortest
  bench of each block configuration at the three crossings of
  signoff/crossings.corners.toml (ss at 0 C with bcs passives, ff at 70 C with
  bcs and with wcs passives, all at 3.0 V), each run in its own folder under
  build/crossings. It stays outside CI, and its table is in the datasheet.
- `make schematic` runs every row of signoff/channel.toml with the schematics
  of the drawn blocks in place of their layouts, from copies of the benches
  that read the schematic seeds, for the datasheet's side-by-side figures.
- `make mismatch` runs 100 mismatch samples of the leakage and trim benches and
  prints their spread. It stays outside CI, and its record is in the datasheet.
- `make model-parameters` runs the model bench at the three corners and keeps
  each parameter set in build/model; `make model-spread` runs the model's block
  runs over 20 mismatch samples; `make records` makes the model's long records
  from both (linearity from 0.1 to 12 fC, ENC against leakage and detector
  capacitance with the line widths, trim yield over 10,000 parts a corner with
  each reading's noise, and baseline shift and line width against count rate
  from 1 to 500 kcps, with RATE_RUNS naming a sign-off run's rate folder for
  the transistor figures). They stay outside CI, and their records are in the
  datasheet.
- `make baseline-shift` moves the supply and temperature of the pulse bench at
  tt. It stays outside CI, with its record in the datasheet.
- `make plots RUNS=FOLDER` redraws the datasheet plots from the run folders of
  a whole sign-off run of signoff/channel.toml (default
  build/signoff/channel/spec). It needs matplotlib, listed in
  requirements-plots.txt, which CI installs for the plot script's unit test. `$PYTHON_EXE
  doc/layout_plot.py [CELL]` redraws the layout picture of the core or of
  another drawn cell (doc/CELL_layout.png).

## Layout of the project

| path | contents |
| --- | --- |
| cells/ | one SPICE subcircuit file per block; shaper.sp and channel.sp are the levels above the leaves |
| layout/ | the klayout.db scripts that draw the blocks from the kit's PCells, on the shared drawing primitives of layout/draw.py |
| benches/ | channel benches (plain ngspice decks) and the shared fixture; benches/blocks holds the block benches, benches/records.toml the long records outside CI |
| readout/ | measurement code, bench post-processing, the production trim procedure, the channel model and its records (Python) |
| signoff/ | the sign-off configurations, the locked limits, the list of open items and the records of the attempts at the rows out of reach |
| tests/ | unit tests of the measurement and trim code, test cases and planted faults |
| doc/ | datasheet, design review, design notes and plots |
