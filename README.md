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

Every locked row of the specification at the typical corner (tt, 3.3 V, 27 C),
from the sign-off run named in the last column, on the schematic (every block
as transistors, estimated wire loads). The figures at the other corners and the
open rows are in doc/datasheet.rst and signoff/pending.

| row | limit | figure at tt | run | view |
| --- | --- | --- | --- | --- |
| function_tt (peaking time) | 900 to 1100 ns | 975 ns | sign-off run, 2026-12-22 | schematic |
| function (peaking time, every corner) | 750 to 1250 ns | 975 ns (807 to 1165 over the corners) | sign-off run, 2026-12-22 | schematic |
| gain (trimmed) | 98 to 102 mV/fC | 100.01 mV/fC | sign-off run, 2026-12-22 | schematic |
| gain_mismatch (10 samples) | 98 to 102 mV/fC | 99.78 to 100.24 mV/fC | sign-off run, 2026-12-22 | schematic |
| baseline (trimmed) | 290 to 310 mV | 298.2 mV | sign-off run, 2026-12-22 | schematic |
| baseline_mismatch (10 samples) | 290 to 310 mV | 297.5 to 302.1 mV | sign-off run, 2026-12-22 | schematic |
| leakage_gain (1 to 10 nA) | at most 2 % | 0.48 % | sign-off run, 2026-12-22 | schematic |
| leakage_gain_mismatch (10 samples) | at most 2 % | 0.61 % worst | sign-off run, 2026-12-22 | schematic |
| tail (five peaking times after the peak) | at most 1 % | 0.10 % | sign-off run, 2026-12-22 | schematic |
| tail_mismatch (10 samples) | at most 1 % | 0.26 % worst | sign-off run, 2026-12-22 | schematic |
| inl (0.5 to 12 fC) | at most 1 % | 0.026 % | sign-off run, 2026-12-22 | schematic |
| enc (2 pF, 1 nA) | at most 400 e- rms | 155 e- rms | sign-off run, 2026-12-22 | schematic |
| enc_stretch | at most 250 e- rms | 155 e- rms | sign-off run, 2026-12-22 | schematic |
| psrr (DC to 1 MHz) | at least 20 dB | 42.9 dB | sign-off run, 2026-12-22 | schematic |
| psrr_stretch (1 MHz) | at least 30 dB | 61.3 dB | sign-off run, 2026-12-22 | schematic |
| power | at most 8 mW | 2.76 mW | sign-off run, 2026-12-22 | schematic |
| stability (smallest phase margin) | at least 45 deg | 65.5 deg | sign-off run, 2026-12-22 | schematic |
| startup (settling after a 10 us vdd ramp) | at most 20 ms | 6.6 ms | sign-off run, 2026-12-22 | schematic |
| model (peak error of the model) | at most 3 % | not built, in signoff/pending | none | none |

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

    make            # runs every channel bench at the typical corner and prints its figures
    make check      # runs the unit tests, then the whole sign-off on each configuration in signoff/

`make check` is the test command of the project and of CI (.ci/run). It needs
ngspice, the IHP SG13G2 kit under PDK_ROOT, Python 3 with the packages in
requirements.txt, and `signoff`, the sign-off tool that this project is judged
by. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason. A whole CI run (.ci/run on a fresh clone) took
12 min 24 s on an 8-core machine, about 76 CPU-minutes, most of it in the trim
bench at every corner and on ten mismatch samples.

Other targets: `make blocks` runs the block benches in benches/blocks at one
corner (CORNER=tt by default), `make mismatch` runs 100 mismatch samples of the
leakage and trim benches, and `make plots` redraws the datasheet plots from the
runs that `make` leaves in build/ (it needs matplotlib, listed in
requirements-plots.txt).

`make crossings` runs the pulse, linearity and psrr benches and the shortest
bench of each block configuration at the three crossings of
signoff/crossings.corners.toml, which pair process, passives, supply and
temperature in ways that the sign-off corners do not (ss at 0 C with bcs
passives, ff at 70 C with bcs and with wcs passives, all at 3.0 V). Each run
keeps its folder under build/crossings. It stays outside CI. CI runs
signoff/crossings.toml, which holds the specification's function, inl (at 1 and
10 nA) and psrr rows at the same corners and took 8.4 CPU-minutes with the
extracted core.

## Layout of the project

| path | contents |
| --- | --- |
| cells/ | one SPICE subcircuit file per block; shaper.sp and channel.sp are the levels above the leaves |
| benches/ | channel benches (plain ngspice decks) and the shared fixture; benches/blocks holds the block benches |
| readout/ | measurement code, bench post-processing and the production trim procedure (Python) |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | unit tests of the measurement and trim code, test cases and planted faults |
| doc/ | datasheet, design review, design notes and plots |
