CZT readout channel, datasheet
==============================

The channel turns the charge of one CZT pixel into a unipolar pulse of
100 mV/fC peaking at 1 us, on a trimmed 300 mV baseline, into a 2 pF load. It is
a hard analog macro on sg13_hv devices, rppd resistors and cap_cmim capacitors,
DC-coupled to a 2 pF pixel with 1 to 10 nA of leakage, and runs from one 3.0 to
3.6 V supply over 0 to 70 C. All six blocks are drawn (the core, the shaper,
the buffer, the bias, the baseline DAC and the servo, ``layout/*.py``) and every
channel bench simulates them as extracted.

Each figure below names the run that made it and its view: extracted (every
block from its layout, with each device's parallel fingers joined; where a
figure is older than the drawing of a block, the run it names says which blocks
were then extracted) or schematic (every block from its schematic), or model
(readout/model.py, whose parameters come from block runs at the same corner).
The macro has no clocked or synthesised logic, so no logic bench, flow or logic
fault applies. The records outside CI (schematic run, baseline shift,
crossings, mismatch record, model parameters and the long model records) were
run again on 2026-12-23 with every block drawn and extracted; each table names
its run. The drawing of 2026-12-24 differs from theirs in three places only: a
1 um Metal5 pad under the baseline DAC's one TopVia1, 0.9 um2 more vdd Metal5
under a wall of the core's vdd shield, and the servo's TopMetal2 straps above
its rows, 1.8 to 2.3 um higher. The servo's extracted wiring is 0.8 fF more in
all, with 1.3 fF more from vint to vss (86.9 against 85.6 fF), and the core's
and the DAC's differ by under 0.05 fF each (extractions of both drawings, ``make
layout``). The CI run of 2026-12-24 on the new drawing reads every figure
that these pages print from the CI run of 2026-12-23 the same, to the digits
printed, but the worst PSRR at tt (36.0 against 36.1 dB), the start-up at slow_cold (9.04
against 9.05 ms), the excursion and gain after 150 fC at slow_cold and the
recovery, whose bench runs at ``reltol=1e-5`` in the CI run of 2026-12-24 and
at ``1e-4`` in the runs of 2026-12-23.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Use
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V; vss is the reference of in, test and every bias
   * - in
     - analog input
     - detector anode, DC-coupled; signal electrons and leakage leave the node
   * - test
     - analog input
     - a negative step dV injects Ct_nom x dV (Ct_nom = 50 fF)
   * - out
     - analog output
     - positive pulse on a 300 mV baseline, 1.2 V full scale at 12 fC, into 2 pF
   * - iref
     - bias input
     - 10 uA sourced into the pin by the reference
   * - gain0 to gain4
     - static logic, vdd levels
     - gain code, binary, 0 to 31
   * - base0 to base4
     - static logic, vdd levels
     - baseline code, binary, 0 to 31

Operation
---------

A negative step dV on ``test`` injects Ct_nom x dV through the 50 fF test
capacitor. The preamplifier holds ``in`` at the VGS of its input device, and its
reset PMOS (W = 1 um, L = 200 um as four series devices) carries
the detector leakage. Ten replica units of the feedback pair hand the input
current to stage 2, and five replica units of stage 2 hand 50 times the input
current to the shaper, with both feedback poles cancelled. The shaper
(tau = 465 ns, gains 1, -2 and -4) and the buffer form the pulse, and the
baseline holder holds the output baseline at VBL between pulses.

The holder amplifies OUT against VBL with a gain near 15 (4 uA pair, 705 kOhm
load) at node A, which falls as OUT rises. An NMOS follower with a 5 nA sink
into 2 pF follows A down at no more than 2.5 mV/us and up at full strength, so
a pulse barely moves its output F, while a slow move of the baseline, or any
move of OUT downward, passes at the loop's full gain. A degenerated OTA
integrates F against a matched reference follower into 22 pF, and a long PMOS
turns the integrator's level into the current into SUM1. The loop crosses at
about 160 Hz with 84 deg of margin (servo block at tt). A second follower, 100
times slower, fires a 50 nA pull-down on the integrator only when OUT has been
high for milliseconds, as at power-up.

Production trim
---------------

The trim runs at 27 C, 3.3 V and 1 nA (readout/trim.py). Each reading is the
mean of a number of pulses (or baseline readings) chosen from the stated reading
noise, so that the averaged noise stays under a quarter of a code step: 13
pulses for the 2.7 mV rms of one reading on silicon against a 3 mV gain step, 5
baseline readings against a 5 mV step. The transistor bench has no noise, states
0 mV and reads each code once. The baseline is read with the pulser idle for at
least 5 ms after the last return of the test step, and a reading taken sooner is
refused, because the holder lifts the baseline by about 0.5 mV at each return
and remembers it for about 1 ms. With the baseline code
at 31 it reads a 5 fC pulse at gain code 16, predicts the code for 100 mV/fC from
the nominal step of 0.6 mV/fC per code, reads it, and from then on predicts from
the step measured between its last two readings. It stops when two adjacent
codes bracket 100 mV/fC, or an end code falls short, and keeps the nearer. The
baseline code is found the same way from the baseline read at code 31, with a
nominal step of 5 mV per code; the baseline at code 31 is an idle reading of its
own. A reading is refused when its pre-pulse baseline
lies outside 200 to 500 mV, when the pulse is not back within 10 mV of it by the
end of the window, or when a reading falls as the code rises. The gain is
referred to Ct_nom x dV.

Figures at every corner
-----------------------

Extracted (ext.) figures are from the CI sign-off run of 2026-12-24 with all
six blocks drawn and extracted (.ci/run on a fresh clone; the model rows from
its model bench; the lowest OUT2 from its linearity bench's post-processing
log). Schematic (sch.) figures are from the schematic run of 2026-12-23
(``make schematic``: the channel configuration with every block's schematic in
place of its layout, started from the schematics' own seeds; the lowest OUT2
from its linearity bench's post-processing log).
Corners: tt (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, rppd, MIM and
HBT wcs) and fast_hot (ff, 3.6 V, 70 C, bcs).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt ext.
     - tt sch.
     - slow_cold ext.
     - slow_cold sch.
     - fast_hot ext.
     - fast_hot sch.
   * - Peaking time (ns)
     - 750 to 1250 (900 to 1100 at tt)
     - 975.6
     - 974.7
     - 1165.5
     - 1164.4
     - 806.9
     - 806.4
   * - Trimmed gain (mV/fC)
     - 98 to 102
     - 99.71
     - 100.02
     - 99.86
     - 99.71
     - 100.05
     - 100.16
   * - Trimmed baseline at 27 C, 3.3 V (mV)
     - 290 to 310
     - 298.3
     - 298.3
     - 300.2
     - 300.2
     - 300.3
     - 300.2
   * - Gain change, 1 to 10 nA (%)
     - at most 2
     - 0.66
     - 0.48
     - 0.54
     - 0.37
     - 0.81
     - 0.63
   * - Tail five peaking times after the peak (%)
     - at most 1
     - 0.107
     - 0.106
     - 0.113
     - 0.097
     - 0.105
     - 0.109
   * - INL, 0.5 to 12 fC at 1 nA (% of 12 fC)
     - at most 1
     - 0.033
     - 0.027
     - 0.039
     - 0.032
     - 0.041
     - 0.032
   * - INL at 10 nA (% of 12 fC)
     - at most 1
     - 0.011
     - 0.009
     - 0.016
     - 0.015
     - 0.017
     - 0.015
   * - Lowest OUT2, 12 fC at 10 nA (V)
     - at least 0.25
     - 0.456
     - 0.458
     - 0.542
     - 0.543
     - 0.365
     - 0.366
   * - ENC, 2 pF at 1 nA (e- rms)
     - at most 400 (250 stretch)
     - 154.8
     - 154.8
     - 161.2
     - 161.2
     - 151.5
     - 151.3
   * - PSRR, worst DC to 1 MHz (dB)
     - at least 20
     - 36.0
     - 44.6
     - 33.2
     - 41.4
     - 34.9
     - 43.1
   * - PSRR at 1 MHz (dB)
     - at least 30 (stretch)
     - 48.6
     - 61.5
     - 52.2
     - 60.3
     - 45.4
     - 80.7
   * - Smallest loop phase margin (deg)
     - at least 45
     - 65.4
     - 65.5
     - 64.2
     - 64.3
     - 66.8
     - 67.0
   * - Start-up settling (ms)
     - at most 20
     - 7.59
     - 7.53
     - 9.04
     - 8.94
     - 5.83
     - 5.00
   * - Power (mW)
     - at most 8 at tt
     - 2.80
     - 2.80
     - not bounded
     - not bounded
     - not bounded
     - not bounded
   * - Model against transistors, 5 fC peak (%)
     - at most 3
     - 0.021
     - 0.046
     - 0.028
     - 0.000
     - 0.042
     - 0.114
   * - Model gain change, 1 to 10 nA (%)
     - at most 2 (project row)
     - 0.74
     - 0.56
     - 0.66
     - 0.49
     - 0.85
     - 0.66
   * - Model tail, 1 to 10 nA (%)
     - at most 1 (project row)
     - 0.151
     - 0.078
     - 0.149
     - 0.085
     - 0.151
     - 0.070

The ENC is referred to charge drawn from ``in`` (noise bench, 5 fC current
pulse). Its schematic figures, the model rows' among them, come from the
schematic run of 2026-12-23, whose model bench runs its block runs on the
schematics.

Over the ten mismatch samples at tt of the sign-off (CI run of 2026-12-24,
every block extracted), the trimmed gain spans 99.67 to 100.23 mV/fC, the
trimmed baseline 298.8 to 302.5 mV, the gain change with leakage reaches
0.83 % and the tail 0.34 %. On the schematic (schematic run of 2026-12-23) the
same samples give 99.75 to 100.25 mV/fC, 297.8 to 302.5 mV, 0.61 % and
0.26 %, and every sample gave its figures.

The extraction puts 0.59 fF of wiring between ``test`` and ``in`` beside Ct, so
Ct is drawn 49.39 fF and the two make 49.98 fF, 0.038 % under Ct_nom (row
core_test_cap, extracted). A 5 fC current pulse at IN and the same charge through
Ct read within 0.04 % at tt (pulse and noise benches, extracted). On the
schematic, which holds the drawn Ct without its wiring, the test path injects
1.2 % less than Ct_nom x dV. With
every block extracted the gain change with leakage grows by 29 to 46 % and the
tail by up to 16 %, both below half of their limits. The PSRR at 1 MHz falls
from 61.5 to 48.6 dB at tt, and its worst point from DC to 1 MHz from 44.6 to
36.0 dB at tt and to 33.2 dB at slow_cold, above its 20 dB at every corner
(every-corner table).

Loops
-----

Phase margin and crossing of every loop from its loop gain at the operating
point (stability bench, Tian's double injection, CI run of 2026-12-24), with the
open-loop unity-gain frequency of each shaper opamp. The probed rig is built
from the schematic inner cells, with the extracted bias, baseline DAC and servo
beside them, and the stability rig configuration holds its operating point to
the macro's within 1 mV (schematic, same CI run). The buffer alone (its
schematic) and the overshoot rows of the extracted core come from the same CI
run. A1 and A2 inside the flat extracted core are judged by the overshoot of OUT1 and OUT2
after a 0.5 fC step with a 1 ns edge, read as the phase margin of the
second-order loop with that overshoot (core_step bench, core configuration, CI
run of 2026-12-24, extracted). At tt the two methods agree within 1 degree for
A1.

.. list-table::
   :header-rows: 1

   * - Loop
     - tt
     - slow_cold
     - fast_hot
   * - A1 with Cf1, M1 and the 2 pF detector, probed (schematic rig)
     - 65.4 deg at 15.5 MHz
     - 64.2 deg at 16.5 MHz
     - 66.8 deg at 14.0 MHz
   * - A1 in the extracted core, from the OUT1 overshoot
     - 64.6 deg (5.0 %)
     - 63.3 deg (6.0 %)
     - 66.1 deg (3.9 %)
   * - A2 with Cf2 and M2, probed (schematic rig)
     - 85.7 deg at 12.8 MHz
     - 90.4 deg at 12.6 MHz
     - 80.4 deg at 12.6 MHz
   * - A2 in the extracted core, from the OUT2 overshoot
     - no overshoot, at least 76.3 deg
     - no overshoot
     - no overshoot
   * - S1 (opamp unity gain)
     - 90.0 deg at 11.4 MHz (30.9 MHz)
     - 91.4 deg at 11.0 MHz (30.8 MHz)
     - 88.2 deg at 11.5 MHz (30.9 MHz)
   * - S2 (opamp unity gain)
     - 85.3 deg at 40.2 MHz (39.9 MHz)
     - 90.3 deg at 39.9 MHz (39.7 MHz)
     - 79.7 deg at 39.2 MHz (38.7 MHz)
   * - S3 (opamp unity gain)
     - 95.4 deg at 42.5 MHz (45.3 MHz)
     - 99.9 deg at 42.2 MHz (45.0 MHz)
     - 90.5 deg at 41.4 MHz (44.3 MHz)
   * - Buffer into 2 pF
     - 76.8 deg at 22.9 MHz
     - 81.2 deg at 22.3 MHz
     - 72.1 deg at 22.3 MHz
   * - Buffer alone into 2.2 pF at 0.3 and 1.5 V
     - 78.5 and 78.6 deg
     - 82.9 and 83.2 deg
     - 73.7 and 73.4 deg
   * - Servo
     - 85.6 deg at 127 Hz
     - 86.4 deg at 141 Hz
     - 76.1 deg at 128 Hz

Drawn core
----------

.. image:: core_layout.png

The core is 374.9 x 214.1 um (80,277 um2 of drawn area), drawn from the kit's
PCells by layout/core.py, which takes every device size from cells/core.sp. The
preamplifier sits at the lower left and stage 2 to its right. Above them run the
two matched rows:

- M1 and the ten PMOS replica units, each unit four series 1/50 um devices with
  its 100 fF Cf1 below them, stand in one row of thirteen with the feedback unit
  in the middle and a dummy unit at each end. All units share one n-well on
  OUT1, each unit has its own track segment for its plate net, and vss strips
  run between the caps. The dummies sit on OUT1.
- M2 and the five NMOS replica units with their 600 fF Cf2 form the second row
  of eight, feedback unit third of the six units (six cannot put it in the
  middle), a dummy at each end on vss.
- The A1 input device is one 80-finger device with its gate bar at the top,
  and the A2 input pair is split into four 5-finger parts placed A B B A in one
  n-well on its tail, with identical drain wiring.
- IN is a Metal5 stub about 14.5 um long from the Cf1 plate straight down to
  the input gate bar, over a vss roof. Ct hangs beside it and ``test`` leaves
  to the left on TopMetal1. The A1 load-gate wire runs on TopMetal1 between vdd
  walls over a vdd floor.

No run can see placement: LVS drops the shorted dummies and the mismatch samples
ignore where a device sits, so the rows above are read from the layout.

From the extraction of the core configuration (``signoff run
signoff/core.toml`` in the CI run of 2026-12-24, extracted; the A1 load-gate
row, which that run does not print, from the extraction of 2026-12-22):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Extracted
   * - Capacitance from vdd to IN (fF)
     - at most 0.05
     - 0.0000 (none extracted)
   * - Cf1 against one PMOS replica unit, devices and wiring (%)
     - within 1
     - -0.0042
   * - Cf2 against one NMOS replica unit, devices and wiring (%)
     - within 1
     - +0.0040
   * - The same, wiring alone, PMOS and NMOS (%)
     - not a row
     - -0.32 and +1.32
   * - Wiring capacitance in all (fF)
     - not a row
     - 1988
   * - A1 load gate to every net but vdd (fF)
     - not a row
     - 9.9 (2.5 to vss)

The wiring alone across Cf2 differs by 1.3 % because 0.022 fF of stage 2's
own in2 to OUT2 coupling lands across the feedback unit only. Against the
600 fF unit it is a ratio error of 0.004 %, which is what the tail sees.

Drawn blocks
------------

Each block besides the core is drawn as one cell by its script in layout/ and
signed off alone in its own configuration (signoff/BLOCK.toml): DRC with no
error, LVS against its schematic, its simulated netlist holding the
schematic's MOS count once the fingers are joined, and one row from its block
bench on the extracted block at every corner. Figures from the CI run of
2026-12-24 (extracted); the areas are the cells' bounding boxes.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Block row
     - tt
     - slow_cold
     - fast_hot
   * - Core
     - 374.9 x 214.1
     - 80,277
     - core_function, peaking time (ns)
     - 975.9
     - 1165.8
     - 807.5
   * - Shaper
     - 439.0 x 95.3
     - 41,832
     - shaper_peaking, S1 to S3 alone (ns)
     - 946
     - 1136
     - 778
   * - Buffer
     - 131.0 x 38.5
     - 5,046
     - buffer_margin, loop margin into 2.2 pF (deg)
     - 78.2
     - 82.5
     - 73.1
   * - Bias
     - 449.0 x 163.7
     - 73,501
     - bias_sinks, largest sink error against IREF (%)
     - 0.020
     - 0.043
     - 0.006
   * - Baseline DAC
     - 299.0 x 90.0
     - 26,922
     - baseline_dac_step, VBL per code (mV)
     - 5.01
     - 5.48
     - 4.55
   * - Servo
     - 482.0 x 272.6
     - 131,374
     - servo_holder_gain, G_d at rest (V/V)
     - 14.97
     - 17.52
     - 12.00

The six cells add up to 358,952 um2, 0.359 mm2 against the plan's 0.5 mm2
budget, before the macro's own placement and wiring. The shaper, the baseline
DAC and the core each carry a planted layout fault that their configurations
catch (C1's plates swapped, the LSB cell's output on the bit 1 track, a
replica gate on OUT1), and the buffer a Miller plate on the wrong node.

Trim records
------------

The trim bench prints what it started from and what it chose (CI run of
2026-12-24, every block extracted; the absolute gain from the schematic run of
2026-12-23). Untrimmed means codes 16 and 16 at 27 C and 3.3 V; readings
counts every pulse and baseline reading that the trim took.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed gain (mV/fC)
     - Untrimmed baseline (mV)
     - Gain code
     - Baseline code
     - Readings
     - Absolute gain, schematic (mV/fC)
   * - tt
     - 101.02
     - 303.3
     - 14
     - 15
     - 8
     - 102.4
   * - slow_cold
     - 100.68
     - 333.3
     - 15
     - 10
     - 9
     - 93.0
   * - fast_hot
     - 101.40
     - 273.2
     - 14
     - 22
     - 9
     - 113.7

The absolute gain is against the charge that left the test source, which
carries the cap_cmim corner, so it spreads by about +-10 % (schematic run).
On the extracted core that charge also includes 6.9 fF of test wiring to vss,
which never reaches ``in``, so the extracted trim bench reads 81.8 to
97.2 mV/fC there, and that figure is not a gain against true charge.

Baseline shift
--------------

The output baseline at codes 16 and 16 from the pulse bench, one condition moved
at a time from tt, 3.3 V and 27 C (``make baseline-shift`` on 2026-12-23 and
the leakage and trim benches of the CI run of the same day, every block
extracted).

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Baseline
     - Shift
   * - Leakage (leakage bench)
     - 1 to 10 nA
     - 303.37 to 303.65 mV
     - +0.28 mV (+0.28 at slow_cold, +0.31 at fast_hot)
   * - Supply
     - 3.0, 3.3, 3.6 V
     - 302.86, 303.37, 303.90 mV
     - -0.51 and +0.53 mV
   * - Temperature
     - 0, 27, 70 C
     - 301.77, 303.37, 305.74 mV
     - -1.60 and +2.37 mV
   * - Corner supply and temperature against 27 C and 3.3 V, trimmed codes (trim bench)
     - slow_cold, fast_hot
     - 
     - -2.1 and +2.6 mV

The untrimmed baseline sits at 303 mV at tt, 331 mV at slow_cold and 276 mV at
fast_hot (leakage bench at 1 nA), because VBL is I x rppd and follows the rppd corner.

Crossings
---------

The crossings that the specification's ranges allow and the sign-off corners
leave out were run once by ``make crossings`` on 2026-12-23: the channel's pulse,
linearity (1 and 10 nA) and psrr benches with every block extracted, and the
shortest bench of each block configuration on the schematic. Trim codes are 16
and 16. The tables below list the figures that each run printed in its folder
under build/crossings. The corners are those of signoff/crossings.corners.toml:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - rppd, MIM and HBT
   * - slow_cold_bcs
     - ss
     - 3.0 V
     - 0 C
     - bcs
   * - fast_hot_3v0_bcs
     - ff
     - 3.0 V
     - 70 C
     - bcs
   * - fast_hot_3v0_wcs
     - ff
     - 3.0 V
     - 70 C
     - wcs

Channel, every block extracted:

================  ==============  ================  ========================  =============  ================  ================
block or channel  bench           figure            limit                     slow_cold_bcs  fast_hot_3v0_bcs  fast_hot_3v0_wcs
================  ==============  ================  ========================  =============  ================  ================
channel           pulse           peaking_ns        750 to 1250 ns            791.5          807               1187
channel           pulse           gain_mv_fc        none (mid codes)          101.3          101.3             100.6
channel           pulse           baseline_mv       none (mid codes)          271.4          274.3             335.9
channel           linearity 1nA   inl_pct           at most 1 %               0.04235        0.04253           0.03
channel           linearity 1nA   ileak_na          1 nA set                  1              1                 1
channel           linearity 1nA   out1_max_v        none                      1.874          1.911             2.308
channel           linearity 1nA   out2_min_v        at least 0.25 V           0.5945         0.606             0.7932
channel           linearity 10nA  inl_pct           at most 1 %               0.01566        0.0171            0.03391
channel           linearity 10nA  ileak_na          10 nA set                 10             10                10
channel           linearity 10nA  out1_max_v        none                      2.141          2.194             2.578
channel           linearity 10nA  out2_min_v        at least 0.25 V           0.3594         0.3555            0.5436
channel           psrr            psrr_db           at least 20 dB            35.66          34.05             35.05
channel           psrr            psrr_ac_worst_hz  none                      3.981e+04      199.5             1.778e+04
channel           psrr            psrr_1mhz_db      at least 30 dB (stretch)  45.66          45.45             54.62
================  ==============  ================  ========================  =============  ================  ================


Blocks, schematic:

================  ============  =====================  =================  =============  ================  ================
block or channel  bench         figure                 limit              slow_cold_bcs  fast_hot_3v0_bcs  fast_hot_3v0_wcs
================  ============  =====================  =================  =============  ================  ================
core              core_devices  vsg_m1_1n              none               0.8209         0.6446            0.6446
core              core_devices  vgs_m2_10n             none               0.9862         0.8263            0.8263
core              core_devices  gmid_m1_1n             none               13.59          11.99             11.99
shaper            shaper_trim   g3_code16              none               3.997          3.998             4
shaper            shaper_trim   step_min_pct           none               0.5793         0.5789            0.5747
shaper            shaper_trim   step_max_pct           none               0.6998         0.6996            0.6949
shaper            shaper_trim   monotonic              1                  1              1                 1
shaper            shaper_trim   condition_drift_pct    none               0.1774         0.1056            0.08686
support           bias_devices  rppd_ohm_sq            none               230.9          233.8             285.6
support           bias_devices  n4_vgs_10n             none               0.7846         0.6308            0.6308
support           bias_devices  p4_vsg_1n              none               0.7738         0.5886            0.5886
core_psrr         core_psrr     g250                   none               6.902e-05      0.002845          0.005884
core_psrr         core_psrr     g1m                    none               0.0001632      0.003083          0.002263
core_psrr_a1      core_psrr_a1  op_ok_cell             1                  1              1                 1
core_psrr_a1      core_psrr_a1  in_uv_per_v_251k_cell  at most 31.6 uV/V  4.26           10.51             7.694
core_psrr_a1      core_psrr_a1  in_uv_per_v_1m_cell    none               17.97          26.77             28.08
================  ============  =====================  =================  =============  ================  ================


No block stops working and no row is missed at a crossing. The lowest OUT2, with
12 fC at 10 nA, is 0.356 V at fast_hot_3v0_bcs, above the 0.25 V that the
follower's sink needs (design review, case 4), so the tracking VG2 holds. The
A1 input-referred supply figure stays within its 31.6 uV/V budget. The one
block bench that stopped, bias_devices at slow_cold_bcs (and at slow_cold), did
so in its own sweep: the PMOS stack carried about 1e-17 A at the start, and the
sweep now starts at 0.3 V, below every point it measures. signoff/crossings.toml
holds the function, inl and psrr rows at these corners and runs in CI, since
they are short.

Mismatch record
---------------

``make mismatch`` ran 100 fixed-seed mismatch samples at tt of the leakage and
trim benches on 2026-12-23, with every block extracted (about 65 min on
8 cores, shared with other runs). Every trim sample and 99 of the 100 leakage
samples gave their figures, and every figure meets its limit. Leakage sample 48
gave no figure: its operating point at 10 nA was not found (ngspice's
transient fallback stopped with its time step too small), and the bench's
fresh starts, made for an operating point that moved, then had no data to
start from; its runs at 1, 2 and 5 nA were made. The CI's ten samples are
other draws and all pass. This sample stands as a listed miss of this record,
outside CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Least
     - Greatest
     - Mean
     - Sigma
   * - Trimmed gain (mV/fC)
     - 98 to 102
     - 99.67
     - 100.30
     - 99.97
     - 0.17
   * - Trimmed baseline (mV)
     - 290 to 310
     - 297.6
     - 302.5
     - 300.3
     - 1.44
   * - Gain change, 1 to 10 nA (%)
     - at most 2
     - 0.39
     - 0.89
     - 0.66
     - 0.094
   * - Tail five peaking times after the peak (%)
     - at most 1
     - 0.009
     - 0.347
     - 0.165
     - 0.075
   * - Untrimmed gain, codes 16 and 16 (mV/fC)
     - none
     - 100.4
     - 101.6
     - 101.0
     - 0.29
   * - Untrimmed baseline, codes 16 and 16 (mV)
     - none
     - 297.0
     - 313.4
     - 303.6
     - 3.36
   * - Gain code
     - 0 to 31
     - 14
     - 15
     - 14.5
     - 0.50
   * - Baseline code
     - 0 to 31
     - 13
     - 17
     - 15.3
     - 0.74
   * - Trim readings
     - none
     - 7
     - 8
     - 7.8
     - 0.38

The chosen gain codes lie 14 or more codes from either end and the baseline
codes 13 or more, so the trim ranges keep a wide margin at 100 samples. With a
sigma of 0.075 % and a mean of 0.165 %, the tail stays near 0.39 % at three
sigma against its 1 % limit. The gain change and tail are over the 99 leakage
samples with figures.

Model against the transistors
-----------------------------

The model (readout/model.py) computes the pulse from the equations of the blocks
(charge ratio N with the pole-zero error of each reset stage, S1 as R1 || C1,
S2 and S3 as -G2 and -G3 with their time constants and amplifier delays, the
buffer, the servo and each stage's static transfer). The model bench
(readout/model_bench.py) measures every parameter in block runs at the corner:
the core alone with its bias at 1, 2, 5 and 10 nA (DC sweep, AC and two noise
runs), the shaper and buffer alone (DC sweep, AC and noise, and once more with
the servo closed), the gain trim and the baseline DAC over their codes. It then
runs the whole channel with 5 fC at 1 nA and mid codes, and compares peaks.
Figures from the model bench at each corner (``make model-parameters``,
2026-12-23, every block extracted in every block run), with the leakage and
noise benches of the CI run of 2026-12-23 beside them. The model bench of that
CI run printed the same peak errors, gain changes, tails, ENC, code gains, C1
and N at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Peak of 5 fC test charge, model and transistors (mV)
     - 505.00 and 505.11
     - 502.74 and 502.88
     - 506.91 and 506.70
   * - Model against transistors (%)
     - -0.021
     - -0.028
     - +0.042
   * - Gain change 1 to 10 nA, model and leakage bench (%)
     - 0.74 and 0.66
     - 0.66 and 0.54
     - 0.85 and 0.81
   * - Tail at 1 nA, model and leakage bench (%)
     - 0.151 and 0.107
     - 0.149 and 0.113
     - 0.151 and 0.097
   * - Tail at 10 nA, model and leakage bench (%)
     - 0.087 and 0.099
     - 0.096 and 0.084
     - 0.073 and 0.105
   * - ENC at 1 nA, model and noise bench (e- rms)
     - 150.2 and 154.8
     - 156.4 and 161.2
     - 146.9 and 151.5
   * - Model gain at codes 0, 16 and 31, test-referred (mV/fC)
     - 91.7, 101.0, 111.6
     - 91.3, 100.5, 111.1
     - 92.0, 101.4, 112.1
   * - Charge ratio N at 1 and 10 nA
     - 49.80 and 50.37
     - 49.83 and 50.36
     - 49.77 and 50.39
   * - Pole-zero errors e1 and e2 at 1 nA (%)
     - -0.07 and +0.46
     - -0.10 and +0.42
     - -0.06 and +0.51
   * - Reset time constants at 1 nA (us)
     - 7.8 and 3.6
     - 8.1 and 3.9
     - 7.6 and 3.4
   * - C1 (pF), R1 (kohm), G2, G3 at code 16
     - 1.044, 433.1, 2.00, 3.97
     - 1.153, 474.1, 2.00, 3.96
     - 0.934, 393.1, 2.00, 3.97

The model's ENC runs 2.9 to 3.0 % below the noise bench at every corner. The
model's ENC parts at tt and 1 nA are 85.5 e- of leakage shot noise, 74.2 e- of
other parallel noise (M1 and the replicas), 72.3 e- of series 1/f noise,
40.0 e- of series white noise and 54.0 e- from the shaper. The model's tail
and the bench's differ by up to 0.05 points, the model's higher at 1 nA,
because the core's response near 20 kHz is not a single pole per stage (design
notes). With the PMOS replica units drawn at L = 45 um in place of 50 um
(planted fault), the model's tail rises to 4.28 % at tt and its row fails
(model bench on the patched copy, every block extracted; the fault check of
the CI run of 2026-12-24).

Long records (model)
--------------------

Made by ``make records`` on 2026-12-23 from the model bench's parameter sets at
each corner and the spread bench over 20 mismatch samples at tt (both with
every block extracted). Every figure in this section is a model figure unless
it says transistors.

Linearity from 0.1 to 12 fC in 0.1 fC steps at 1 nA, mid codes, as deviation
from the best straight line in percent of the 12 fC output, with the linearity
bench of the CI run of 2026-12-23 (transistors, every block extracted) beside
it:

.. list-table::
   :header-rows: 1

   * - Charge (fC)
     - tt model
     - tt transistors
     - slow_cold model
     - slow_cold transistors
     - fast_hot model
     - fast_hot transistors
   * - 0.1
     - +0.015
     - 
     - +0.034
     - 
     - +0.016
     - 
   * - 0.5
     - +0.010
     - +0.027
     - +0.024
     - +0.033
     - +0.009
     - +0.034
   * - 1
     - +0.006
     - +0.016
     - +0.015
     - +0.019
     - +0.005
     - +0.019
   * - 2
     - -0.000
     - -0.003
     - +0.002
     - -0.004
     - -0.001
     - -0.003
   * - 4
     - -0.004
     - -0.026
     - -0.011
     - -0.032
     - -0.004
     - -0.031
   * - 6
     - -0.005
     - -0.030
     - -0.013
     - -0.036
     - -0.004
     - -0.036
   * - 8
     - -0.002
     - -0.020
     - -0.006
     - -0.023
     - -0.002
     - -0.025
   * - 10
     - +0.002
     - +0.002
     - +0.005
     - +0.003
     - +0.001
     - +0.002
   * - 12
     - +0.007
     - +0.033
     - +0.021
     - +0.039
     - +0.006
     - +0.041
   * - INL over the range
     - 0.015
     - 0.033
     - 0.034
     - 0.039
     - 0.016
     - 0.041

The model carries the static transfers of S1, S2, S3 and the buffer and holds
the core linear, so it shows the same bow as the transistors at a third to a half
of its size. The rest comes from the core.

ENC against leakage (2 pF detector) and against detector capacitance (1 nA),
with the line width (FWHM) that the electronics alone set in CZT at 4.64 eV
per electron-hole pair, at tt:

.. list-table::
   :header-rows: 1

   * - Leakage (nA)
     - ENC (e- rms)
     - FWHM (eV)
     - At 59.5 keV (%)
     - At 122 keV (%)
   * - 1
     - 150.2
     - 1641
     - 2.76
     - 1.34
   * - 2
     - 184.7
     - 2018
     - 3.39
     - 1.65
   * - 3
     - 212.6
     - 2323
     - 3.90
     - 1.90
   * - 5
     - 254.0
     - 2775
     - 4.66
     - 2.27
   * - 7
     - 289.3
     - 3161
     - 5.31
     - 2.59
   * - 10
     - 332.3
     - 3631
     - 6.10
     - 2.98

.. list-table::
   :header-rows: 1

   * - Detector (pF)
     - ENC at tt (e- rms)
     - ENC at slow_cold
     - ENC at fast_hot
     - FWHM at tt (eV)
   * - 1
     - 143.6
     - 150.9
     - 138.6
     - 1569
   * - 2
     - 150.2
     - 156.4
     - 146.9
     - 1641
   * - 3
     - 157.5
     - 162.6
     - 156.1
     - 1721
   * - 4
     - 165.4
     - 169.3
     - 166.0
     - 1807

At 10 nA the ENC is 358 e- at slow_cold and 309 e- at fast_hot. From about
5 nA the ENC passes the 250 e- stretch figure (254 e- at tt), as the leakage
shot noise grows, so the specification's 1 nA operating point is where the
stretch holds.

Trim yield over 10,000 model parts at each corner (seed 1). Each part's charge
ratio, test capacitance, C1, G2, G3, buffer gain, trim-ladder ratio, servo
offset and DAC step are drawn from normal spreads whose sigmas come from the
spread bench's 20 mismatch samples (relative sigma 0.18 % for N, 0.10 % for C1,
0.13 % for G2 and 0.17 % for G3, 2.5 mV for the baseline at rest). At tt the
kit's rppd sheet tolerance (sigma 3.3 %, one third of the bcs to wcs span)
scales VBL and the kit's cap_cmim tolerance (sigma 3.3 %) scales Ct; at
slow_cold and fast_hot both sit at their corner values. Each part is trimmed by
readout/trim.py itself, reading the part's model through a tester model: each
pulse peak and each baseline reading carries 2.7 mV rms of the channel's noise
at 100 mV/fC, scaled with the part's gain, and each return of the test step
lifts the baseline by 0.5 mV, fading over 1.1 ms, as the holder does. Each
part is read with the same corner's parameters.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Untrimmed gain, codes 16 and 16 (mV/fC)
     - 100.99, sigma 0.36
     - 100.53, sigma 0.36
     - 101.38, sigma 0.36
   * - Untrimmed baseline (mV)
     - 302.6, sigma 10.6 (260.9 to 340.4)
     - 330.3, sigma 4.1
     - 274.8, sigma 3.7
   * - Trimmed gain (mV/fC)
     - 99.40 to 100.67, sigma 0.21
     - 99.40 to 100.62, sigma 0.21
     - 99.45 to 100.59, sigma 0.21
   * - Trimmed baseline (mV)
     - 295.0 to 304.9, sigma 1.7
     - 294.6 to 304.8, sigma 1.8
     - 294.8 to 304.9, sigma 1.6
   * - Parts the trim refused
     - 23
     - 9
     - 47
   * - Parts within 98 to 102 mV/fC and 290 to 310 mV (%)
     - 99.77
     - 99.91
     - 99.53
   * - Parts whose gain or baseline code differs from the noiseless trim's
     - 1380 and 1367
     - 1347 and 1270
     - 1324 and 1441
   * - Gain against true charge (mV/fC)
     - 100.14, sigma 3.38 (87.9 to 114.7)
     - 91.21
     - 110.78

Every part the trim accepts lands within both limits; the parts outside are
those it refuses, where a reading does not rise from one code to the next under
the reading noise (14 of 3,000 parts at fast_hot, at steps between codes 12
and 23, in a run of the same record), which this record counts as lost. The trim takes
out the untrimmed spread, so the absolute gain against the charge at ``in``
spreads only with cap_cmim: about +-10 % at three sigma at tt, and -8.8 % and
+10.8 % at the slow_cold and fast_hot corners. The model's untrimmed gain sigma
(0.36 mV/fC) stands near the 100-sample transistor record above (0.29 mV/fC),
and its trimmed baseline sigma (1.7 mV) above that record's 1.44 mV, since the
transistor trim reads noiselessly. Its untrimmed baseline sigma at tt is larger
than the transistor record's 3.36 mV because it adds the rppd sheet tolerance,
which a mismatch run does not draw.

Baseline holder
---------------

Transistor figures come from the CI run of 2026-12-24 (.ci/run on a fresh clone,
every block extracted, the rate, overload, events, recovery, startup and model
benches at each corner). The rate bench draws 10 fC (1 V at OUT) as 10 ns
current pulses from IN, 1 nA, mid codes, for 600 us after 20 us of rest. It
reads the level 20 ns before each pulse, averages it over 100 us intervals, and
takes the steady level from the holder integrator's remaining error (follower
against reference) and its slope against the level over the train; settle is
the change over the last two intervals. The overload bench steps 60 fC through
Ct between two 5 fC pulses; the events bench draws 150 fC or 1 pC from IN as a
100 ns current pulse between two 5 fC current pulses 2.02 ms apart. The
recovery bench draws 99 nA more from IN for 4 ms, which pins OUT at its rail
and fires the start-up boost, then returns to 1 nA, where the integrator at its
low end leaves OUT on its floor until the release boost and the OTA bring it
back. A return later than a run's window is printed as the window's end.

.. list-table::
   :header-rows: 1

   * - Figure (transistors, every block extracted)
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Steady shift, 100 kcps (mV)
     - within 5
     - -3.28
     - -3.66
     - -3.38
   * - Change over the last two intervals, 100 kcps (mV)
     - at most 0.5
     - 0.21
     - 0.25
     - 0.19
   * - Steady shift, 200 kcps (mV)
     - within 5 (pending)
     - -14.8
     - +48.2 (not settled)
     - -10.7
   * - Change over the last two intervals, 200 kcps (mV)
     - at most 0.5 (pending)
     - 1.02
     - 2.15
     - 0.62
   * - Back within 1 mV after 60 fC through Ct (us)
     - at most 50
     - 8.2
     - 8.8
     - 8.9
   * - Deepest excursion from 50 us after 150 fC (mV)
     - within 10
     - -0.22
     - -1.19
     - 0.15
   * - Back within 1 mV after 150 fC (us)
     - at most 1000
     - 16
     - 58
     - 14
   * - 5 fC gain after 150 fC against before (%)
     - within 0.2
     - -0.000
     - -0.000
     - 0.001
   * - Deepest excursion from 50 us after 1 pC (mV)
     - within 10 (pending)
     - -16.4
     - +2244 (still clipped)
     - -15.8
   * - Back within 1 mV after 1 pC (us)
     - at most 1000
     - 212
     - 255
     - 207
   * - 5 fC gain after 1 pC against before (%)
     - within 0.2
     - 0.000
     - 0.000
     - 0.001
   * - Back within 10 mV of the baseline after leakage beyond the range, from the return to 1 nA (ms)
     - at most 20
     - 7.13
     - 7.41
     - 5.24
   * - Start-up settling from a 10 us supply ramp (ms)
     - at most 20
     - 7.59
     - 9.04
     - 5.83
   * - Follower shift over 20 pulses at 100 kcps, model against transistors (mV)
     - at most 1
     - 0.27
     - 0.09
     - 0.31

The schematic run of 2026-12-23 (``make schematic``, every block on its
schematic) meets every holder row that the extracted run meets but one: after
1 pC at fast_hot OUT stays 1.0 to 1.3 mV above its baseline from 0.5 to 2 ms
after the event, so it is not back within 1 mV in the run's 2 ms, where the
extracted channel stays 0.5 to 0.7 mV above and is back in 207 us. The lift
is the holder's answer to the event's return; at 1 mV the row has little
margin over it on either view.

At 200 kcps the 600 us train does not settle at slow_cold, where the follower's
rise of about 5 mV/us no longer brings F back between pulses; the 5 ms record at
tt (``make rate-long``, 2026-12-23, servo schematic, core, buffer and bias
extracted) settles at -11.33 mV, 0.014 mV over its last two intervals.

Baseline shift over leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The leakage bench holds no noise, so its baseline moves only by the holder's
static error from 1 to 10 nA. The follower rides the lower envelope of G_d
times OUT's noise, which grows with the leakage's shot noise, so the held
baseline rises by the noise-envelope offset G_d sigma^2 / (2 n U_T) referred to
OUT, with the follower's answer to noise peaks clipped at its drain source
(the model's follower current is min(I_EKV, I_drain)). Figures from the same CI
run: the noiseless move from its leakage bench, the noise and offset from the
model bench at each corner, where row leakage_baseline_noise is the move of
the offset alone (the model's integrator holds the noiseless baseline
exactly), and the total, the two moves added. The trim takes out the share at
1 nA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Baseline at 1 nA, no noise (mV, leakage bench)
     - 303.37
     - 331.08
     - 275.62
   * - Move of the baseline, 1 to 10 nA, no noise (mV, leakage bench)
     - +0.28
     - +0.28
     - +0.31
   * - OUT noise at 1 nA / 10 nA (mV rms, model)
     - 2.43 / 5.42
     - 2.30 / 5.29
     - 2.64 / 5.60
   * - Noise-envelope offset at 1 nA / 10 nA (mV, model)
     - 0.60 / 2.10
     - 0.62 / 2.17
     - 0.54 / 1.96
   * - Move of the offset, 1 to 10 nA (mV, model, row leakage_baseline_noise, limit 2)
     - +1.50
     - +1.55
     - +1.42
   * - Total move of the baseline, 1 to 10 nA (mV)
     - +1.78
     - +1.83
     - +1.73

The transistor record of the same move under seeded shot noise at 10 nA
(``make leakage-noise``, two 10 ms transients at tt, about 40 minutes on one
core with the core alone extracted) was started on 2026-12-23 with every block
extracted and stopped at its bench's 120-minute limit, on a machine shared
with the schematic, mismatch and crossing runs; it has no figure, so the
model's offset is not yet checked against the transistors here. An earlier
record, with the holder before its follower's drain source and the core alone
extracted, saw OUT's mean rise by 0.33 mV at 1 nA and by 2.4 mV at 10 nA under
the shot noise (mean over 6 to 8 ms, still rising).

The model's rate record (``make records`` on 2026-12-23, on the model bench's
parameter sets with every block extracted; periodic and Poisson trains of 10 fC
at 1 nA, 10 ms each, the shift averaged over the second half, Poisson seed 1)
gives the holder's mean shift of OUT against rate, beside the rate bench's
steady shift of the CI run of 2026-12-23 (transistors, every block extracted).
The noise-envelope offset, G_d sigma^2 / (2 n U_T) referred to OUT with the
follower's answer clipped at its drain source, is +0.60, +0.62 and +0.54 mV at
tt, slow_cold and fast_hot; the trim takes out its share at 1 nA.

.. list-table::
   :header-rows: 1

   * - Rate (kcps)
     - tt periodic (mV)
     - tt Poisson (mV)
     - slow_cold periodic (mV)
     - slow_cold Poisson (mV)
     - fast_hot periodic (mV)
     - fast_hot Poisson (mV)
     - rate bench, tt / slow_cold / fast_hot (mV)
   * - 1
     - -0.02
     - -0.01
     - -0.02
     - -0.01
     - -0.02
     - -0.01
     - -
   * - 2
     - -0.04
     - -0.05
     - -0.04
     - -0.05
     - -0.04
     - -0.05
     - -
   * - 5
     - -0.09
     - -0.09
     - -0.09
     - -0.09
     - -0.10
     - -0.10
     - -
   * - 10
     - -0.19
     - -0.21
     - -0.19
     - -0.21
     - -0.21
     - -0.24
     - -
   * - 20
     - -0.38
     - -0.38
     - -0.38
     - -0.38
     - -0.42
     - -0.42
     - -
   * - 50
     - -1.05
     - -0.91
     - -1.07
     - -0.91
     - -1.13
     - -0.99
     - -
   * - 100
     - -2.73
     - -2.19
     - -3.10
     - -2.27
     - -2.71
     - -2.33
     - -3.3 / -3.7 / -3.4
   * - 200
     - -52.30
     - -5.61
     - -102.18
     - -8.10
     - -20.65
     - -4.89
     - -14.8 / +48.2 / -10.7
   * - 500
     - -476.71
     - -289.89
     - -434.94
     - -357.43
     - -459.34
     - -178.81
     - -

Up to 100 kcps the model and the rate bench agree within 0.7 mV. At 200 kcps
periodic they part: the model reads -52.3 mV at tt and -102.2 mV at slow_cold,
where the rate bench's projection reads -14.8 and +48.2 mV (not settled) and
the 5 ms transient at tt settles at -11.3 mV. The model's follower climbs back
at most at the rise it was given, a constant, while on transistors F's climb
after each pulse depends on its deficit and on the charge that FD returns
through xcfd (3.9 to 7.2 mV/us at slow_cold for deficits of 42 to 105 mV,
direct runs of the model bench's servo deck); the model's holder_agreement row
is judged at 100 kcps only, and no model figure at 200 kcps periodic is relied
on. Periodic trains at 500 kcps keep OUT above rest at every instant between
pulses and the held level runs away (still falling 150 mV over the second half
of the train at tt); Poisson trains at 500 kcps fall too (-290 mV at tt, still
falling 44 mV over the second half). The rate bench's figures are the level
between pulses at steady state, the model's the mean shift of the holder's
share of OUT.

A 59.5 keV line has 1641 eV FWHM of electronic noise at 1 nA (model, tt). The
held baseline's wander adds in quadrature and its mean shift moves the line:
at 100 kcps, Poisson with a pile-up inspector that keeps a pulse with no other
arrival from 8 us before to 2 us after, the line moves by -462 eV and widens by
1 eV to 1642 eV FWHM; at 200 kcps by -975 eV to 1645 eV (at slow_cold -1267 eV
to 1728 eV from 1709 eV).

Plots
-----

doc/plots.py (``make plots``) draws every plot below from the run folders of a
whole sign-off run of signoff/channel.toml, here the CI run of 2026-12-24
(every block extracted), and the PNGs are committed as generated files. The
ENC and rate plots draw the model from the parameter sets that the model bench
left in that run, with the noise bench's figure at 1 nA and the rate bench's
steady shifts. doc/layout_plot.py draws the block layouts.

.. image:: pulse.png
.. image:: leakage.png
.. image:: linearity.png
.. image:: noise.png
.. image:: enc.png
.. image:: psrr.png
.. image:: rate.png
.. image:: events.png
