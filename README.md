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
pin, and a slow servo holds the output at a trimmed baseline.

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
    +---------------------------[servo: integrates out - vbl]--------------------------+
                                                   ^
                                   baseline DAC: vbl = I_DAC x rppd

  iref --[bias]-- mirrored currents, vref, vref2, vg1, vg2
```

## Results

Every locked row of the specification at the typical corner (tt, 3.3 V, 27 C)
and at its worst corner, with the core drawn and extracted ("extracted": the
core from build/layout/core.gds, every other block as transistors from its
schematic), from the CI sign-off runs of 2026-12-22 (.ci/run on a fresh clone; the last
three runs gave the same figures).
The schematic column is the same configuration with the core's schematic in
place of its layout (schematic run of 2026-12-22, as `make schematic` runs it).
The figures at every corner are in doc/datasheet.rst. signoff/pending is
empty: every row of the specification is met, and `make check` applies the
release bars (`signoff run --release`). The model rows are model figures,
parameterised from block runs of the extracted core and the other blocks.

| row | limit | extracted at tt | extracted, worst corner | schematic at tt |
| --- | --- | --- | --- | --- |
| function_tt (peaking time) | 900 to 1100 ns | 976 ns | tt only | 975 ns |
| function (peaking time) | 750 to 1250 ns | 976 ns | 808 ns (fast_hot), 1166 ns (slow_cold) | 975 ns |
| gain (trimmed) | 98 to 102 mV/fC | 100.12 mV/fC | 99.72 mV/fC (fast_hot) | 100.01 mV/fC |
| gain_mismatch (10 samples) | 98 to 102 mV/fC | 99.71 to 100.28 mV/fC | tt only | 99.77 to 100.23 mV/fC |
| baseline (trimmed) | 290 to 310 mV | 298.2 mV | 298.2 to 300.3 mV over the corners | 298.2 mV |
| baseline_mismatch (10 samples) | 290 to 310 mV | 297.5 to 302.0 mV | tt only | 297.5 to 302.1 mV |
| leakage_gain (1 to 10 nA) | at most 2 % | 0.65 % | 0.80 % (fast_hot) | 0.48 % |
| leakage_gain_mismatch (10 samples) | at most 2 % | 0.84 % worst | tt only | 0.61 % worst (9 samples) |
| tail (five peaking times after the peak) | at most 1 % | 0.13 % | 0.13 % (slow_cold) | 0.10 % |
| tail_mismatch (10 samples) | at most 1 % | 0.43 % worst | tt only | 0.26 % worst (9 samples) |
| inl (0.5 to 12 fC) | at most 1 % | 0.035 % | 0.041 % (fast_hot) | 0.026 % |
| enc (2 pF, 1 nA) | at most 400 e- rms | 154.9 e- rms | 161.9 e- rms (slow_cold) | 154.8 e- rms |
| enc_stretch | at most 250 e- rms | 154.9 e- rms | 161.9 e- rms (slow_cold) | 154.8 e- rms |
| psrr (DC to 1 MHz) | at least 20 dB | 41.9 dB | 39.5 dB (fast_hot) | 42.9 dB |
| psrr_stretch (1 MHz) | at least 30 dB | 44.3 dB | 41.0 dB (fast_hot) | 61.4 dB |
| power | at most 8 mW | 2.76 mW | tt only | 2.76 mW |
| stability (smallest phase margin) | at least 45 deg | 65.5 deg | 64.3 deg (slow_cold) | 65.5 deg |
| startup (settling after a 10 us vdd ramp) | at most 20 ms | 6.6 ms | 7.1 ms (slow_cold) | 6.6 ms |
| core_function (core configuration) | 750 to 1250 ns | 976 ns | 808 ns (fast_hot), 1166 ns (slow_cold) | not a schematic row |
| model (peak of the model against the transistors) | at most 3 % | 0.020 % (model) | 0.081 % (fast_hot) | not a schematic row |
| model_gain_change (project row) | at most 2 % | 0.74 % (model) | 0.84 % (fast_hot) | not a schematic row |
| model_tail (project row) | at most 1 % | 0.141 % (model) | 0.145 % (fast_hot) | not a schematic row |

In the schematic run, one of the ten leakage samples found no operating point
at 2 nA (datasheet). The schematic ENC comes from the noise bench alone on
the schematic configuration, run after the bench began to refer the ENC to
charge drawn from `in`. The stability row probes every loop in a rig built from
the schematic inner cells, since no probe can break a loop inside the flat
extracted core. On the
extracted core, A1 and A2 show an equivalent phase margin of at least 63.3 deg
from their step overshoot (row core_loops of the core configuration). The
drawn core itself passes the kit's DRC with no error, matches its schematic in
LVS, has no extracted capacitance from vdd to IN (limit 0.05 fF), and its
feedback and replica units agree within 0.005 % in extracted capacitance.

![Core layout](doc/core_layout.png)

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

    make            # draws the core, then runs every channel bench at the typical corner
    make check      # runs the unit tests, then the whole sign-off on each configuration in signoff/

`make check` is the test command of the project and of CI (.ci/run). It needs
ngspice, Magic, Netgen, KLayout, the IHP SG13G2 kit under PDK_ROOT, a Python
with the klayout module for the layout script (PYTHON_EXE), Python 3 with the
packages in requirements.txt, and `signoff`, the sign-off tool that this project
is judged by. The last line of a `signoff run` is its verdict, and only SIGNOFF
PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason.

The last whole CI run (.ci/run on a fresh clone with nothing beside it,
2026-12-22, 8-core machine) took 21 min 7 s and about 124 CPU-minutes; every
configuration ended SIGNOFF PASS under the release bars. With no locked limits
folder beside that clone, its lock check was not applicable; the run before it,
on a clone with the locked limits beside it, passed the lock check of each
configuration with the same figures. By configuration, as the sum of the
durations of its single-threaded simulator runs (read from the run folders'
file times):

| configuration | what it holds | CPU-minutes | verdict |
| --- | --- | --- | --- |
| signoff/channel.toml | every locked row, three corners and ten mismatch samples, the model bench, the planted circuit faults | 104 | PASS |
| signoff/core.toml | the drawn core: DRC, LVS, extraction, core_function and the core's own rows, the layout fault | 7 | PASS |
| signoff/crossings.toml | function, inl at 1 and 10 nA, and psrr at the three crossings | 12 | PASS |
| signoff/stability_rig.toml | the stability rig's operating point against the macro, on the schematic | 1 | PASS |

Other targets:

- `make layout` draws the core (layout/core.py) into build/layout/core.gds.
  The GDS is built from source and never committed.
- `make blocks` runs the block benches in benches/blocks at one corner
  (CORNER=tt by default).
- `make crossings` runs the pulse, linearity and psrr benches and the shortest
  bench of each block configuration at the three crossings of
  signoff/crossings.corners.toml (ss at 0 C with bcs passives, ff at 70 C with
  bcs and with wcs passives, all at 3.0 V), each run in its own folder under
  build/crossings. It stays outside CI, and its table is in the datasheet.
- `make schematic` runs every row of signoff/channel.toml with the core's
  schematic in place of its layout, for the datasheet's side-by-side figures.
- `make mismatch` runs 100 mismatch samples of the leakage and trim benches and
  prints their spread. It stays outside CI, and its record is in the datasheet.
- `make model-parameters` runs the model bench at the three corners and keeps
  each parameter set in build/model; `make model-spread` runs the model's block
  runs over 20 mismatch samples; `make records` makes the model's long records
  from both (linearity from 0.1 to 12 fC, ENC against leakage and detector
  capacitance with the line widths, trim yield over 10,000 parts a corner).
  They stay outside CI, and their records are in the datasheet.
- `make overload` runs a 60 fC overload on transistors at the three corners,
  and `make baseline-shift` moves the supply and temperature of the pulse bench
  at tt. Both stay outside CI, with their records in the datasheet.
- `make plots RUNS=FOLDER` redraws the datasheet plots from the run folders of
  a whole sign-off run of signoff/channel.toml (default
  build/signoff/channel/spec). It needs matplotlib, listed in
  requirements-plots.txt, which CI does not install. `$PYTHON_EXE
  doc/layout_plot.py` redraws the core layout picture.

## Layout of the project

| path | contents |
| --- | --- |
| cells/ | one SPICE subcircuit file per block; shaper.sp and channel.sp are the levels above the leaves |
| layout/ | the klayout.db script that draws the core from the kit's PCells |
| benches/ | channel benches (plain ngspice decks) and the shared fixture; benches/blocks holds the block benches, benches/records.toml the long records outside CI |
| readout/ | measurement code, bench post-processing, the production trim procedure, the channel model and its records (Python) |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| tests/ | unit tests of the measurement and trim code, test cases and planted faults |
| doc/ | datasheet, design review, design notes and plots |
