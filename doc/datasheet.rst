CZT readout channel, datasheet
==============================

The channel turns the charge of one CZT pixel into a unipolar pulse of
100 mV/fC peaking at 1 us, on a trimmed 300 mV baseline, into a 2 pF load. It is
a hard analog macro on sg13_hv devices, rppd resistors and cap_cmim capacitors,
DC-coupled to a 2 pF pixel with 1 to 10 nA of leakage, and runs from one 3.0 to
3.6 V supply over 0 to 70 C. All six blocks are drawn (the core, the shaper,
the buffer, the bias, the baseline DAC and the servo, layout/*.py) and every
channel bench simulates them as extracted.

Each figure below names the run that made it and its view: extracted (every
block from its layout, with each device's parallel fingers joined; where a
figure is older than the drawing of a block, the run it names says which blocks
were then extracted) or schematic (every block from its schematic), or model
(readout/model.py, whose parameters come from block runs at the same corner).
The macro has no clocked or synthesised logic, so no logic bench, flow or logic
fault applies. The records outside CI (trim records, baseline shift,
crossings, mismatch record, model against the transistors and the long model
records other than the rate record) were made with the linear servo that the
baseline holder replaced, on the extracted core alone, and have not been run
again with the holder or the other blocks drawn; the tables in this datasheet
that come from them say so.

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

Extracted (ext.) figures are from the CI sign-off run of 2026-12-23 with all
six blocks drawn and extracted (.ci/run on a fresh clone; the model rows from
its model bench), except the lowest OUT2, which is from the run of 2026-12-22
with the linear servo and the core alone extracted. Schematic (sch.) figures
are from the schematic run of 2026-12-22 (``make schematic``: the channel
configuration with the core's schematic in place of its layout), made with the
linear servo and not run again with the holder or the other blocks drawn.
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
     - 974.9
     - 1165.5
     - 1164.6
     - 806.9
     - 806.6
   * - Trimmed gain (mV/fC)
     - 98 to 102
     - 99.71
     - 100.01
     - 99.86
     - 99.68
     - 100.05
     - 100.16
   * - Trimmed baseline at 27 C, 3.3 V (mV)
     - 290 to 310
     - 298.3
     - 298.2
     - 300.2
     - 300.3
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
     - 0.104
     - 0.113
     - 0.096
     - 0.105
     - 0.109
   * - INL, 0.5 to 12 fC at 1 nA (% of 12 fC)
     - at most 1
     - 0.033
     - 0.026
     - 0.039
     - 0.031
     - 0.041
     - 0.033
   * - INL at 10 nA (% of 12 fC)
     - at most 1
     - 0.011
     - 0.008
     - 0.016
     - 0.015
     - 0.017
     - 0.015
   * - Lowest OUT2, 12 fC at 10 nA (V)
     - at least 0.25
     - 0.453
     - 0.454
     - 0.539
     - 0.541
     - 0.362
     - 0.363
   * - ENC, 2 pF at 1 nA (e- rms)
     - at most 400 (250 stretch)
     - 154.8
     - 154.8
     - 161.2
     - 161.3
     - 151.5
     - 151.3
   * - PSRR, worst DC to 1 MHz (dB)
     - at least 20
     - 36.1
     - 42.9
     - 33.2
     - 42.6
     - 34.9
     - 39.5
   * - PSRR at 1 MHz (dB)
     - at least 30 (stretch)
     - 48.6
     - 61.4
     - 52.2
     - 60.3
     - 45.4
     - 78.2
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
     - 6.62
     - 9.05
     - 7.11
     - 5.83
     - 6.14
   * - Power (mW)
     - at most 8 at tt
     - 2.80
     - 2.76
     - not bounded
     - not bounded
     - not bounded
     - not bounded
   * - Model against transistors, 5 fC peak (%)
     - at most 3
     - 0.021
     - not run
     - 0.028
     - not run
     - 0.042
     - not run
   * - Model gain change, 1 to 10 nA (%)
     - at most 2 (project row)
     - 0.74
     - not run
     - 0.66
     - not run
     - 0.85
     - not run
   * - Model tail, 1 to 10 nA (%)
     - at most 1 (project row)
     - 0.151
     - not run
     - 0.149
     - not run
     - 0.151
     - not run

The ENC is referred to charge drawn from ``in`` (noise bench, 5 fC current
pulse). Its schematic figures come from the noise bench alone on the schematic
configuration (``signoff sim``, 2026-12-22), run after the bench took this
reference. The three model rows come from the model bench, whose block runs
simulate the extracted core, so the schematic run does not make them.

Over the ten mismatch samples at tt of the sign-off, extracted, the trimmed gain
spans 99.71 to 100.28 mV/fC, the trimmed baseline 297.5 to 302.0 mV, the gain
change with leakage reaches 0.84 % and the tail 0.43 %. On the schematic the
same samples give 99.77 to 100.23 mV/fC, 297.5 to 302.1 mV, 0.61 % and
0.26 %. In the schematic run, sample 3 gave no leakage figures: at 2 nA every
start, the retries included, ended in the transient fallback's dead state (OUT
at 104 mV), which the bench refuses. That sample is not in the CI
configuration, which simulates the extracted core, where all ten samples and
the 100-sample record below converged.

The extraction puts 0.59 fF of wiring between ``test`` and ``in`` beside Ct, so
Ct is drawn 49.39 fF and the two make 49.98 fF, 0.038 % under Ct_nom (row
core_test_cap, extracted). A 5 fC current pulse at IN and the same charge through
Ct read within 0.04 % at tt (pulse and noise benches, extracted). On the
schematic, which holds the drawn Ct without its wiring, the test path injects
1.2 % less than Ct_nom x dV. The
gain change with leakage and the tail grow by 25 to 60 % on the extracted core
and stay below half of their limits. The PSRR at 1 MHz falls from 61 to 44 dB
at tt on the extracted core, and its worst point from DC to 1 MHz stays above
39 dB at every corner.

Loops
-----

Phase margin and crossing of every loop from its loop gain at the operating
point (stability bench, Tian's double injection, CI run of 2026-12-23), with the
open-loop unity-gain frequency of each shaper opamp. The probed rig is built
from the schematic inner cells, with the extracted bias, baseline DAC and servo
beside them, and the stability rig configuration holds its operating point to
the macro's within 1 mV (schematic, same CI run). The buffer alone, the
overshoot rows of the extracted core and the A2 overshoot come from the CI run
of 2026-12-22. A1 and A2 inside the flat extracted core are judged by the overshoot of OUT1 and OUT2
after a 0.5 fC step with a 1 ns edge, read as the phase margin of the
second-order loop with that overshoot (core_step bench, core configuration, CI
run of 2026-12-22, extracted). At tt the two methods agree within 1 degree for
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
signoff/core.toml``, 2026-12-22, extracted):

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
     - 1994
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
2026-12-23 (extracted); the areas are the cells' bounding boxes.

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
2026-12-22, extracted). Untrimmed means codes 16 and 16 at 27 C and 3.3 V.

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
     - 101.39
     - 303.2
     - 14
     - 15
     - 7
     - 101.1
   * - slow_cold
     - 101.13
     - 333.3
     - 14
     - 10
     - 8
     - 91.8
   * - fast_hot
     - 101.67
     - 273.2
     - 13
     - 22
     - 8
     - 112.4

The absolute gain is against the charge that left the test source, which
carries the cap_cmim corner, so it spreads by about +-10 % (schematic run).
On the extracted core that charge also includes 6.9 fF of test wiring to vss,
which never reaches ``in``, so the extracted trim bench reads 80.8 to
95.8 mV/fC there, and that figure is not a gain against true charge.

Baseline shift
--------------

The output baseline at codes 16 and 16 from the pulse bench, one condition moved
at a time from tt, 3.3 V and 27 C (``make baseline-shift`` and the leakage
bench of the CI run, 2026-12-22, extracted).

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Baseline
     - Shift
   * - Leakage (leakage bench)
     - 1 to 10 nA
     - 303.24 to 303.79 mV
     - +0.55 mV (+0.57 at slow_cold, +0.61 at fast_hot)
   * - Supply
     - 3.0, 3.3, 3.6 V
     - 302.61, 303.24, 304.43 mV
     - -0.63 and +1.19 mV
   * - Temperature
     - 0, 27, 70 C
     - 301.71, 303.24, 305.98 mV
     - -1.53 and +2.74 mV
   * - Corner supply and temperature against 27 C and 3.3 V, trimmed codes (trim bench)
     - slow_cold, fast_hot
     - 
     - -2.1 and +3.8 mV

The untrimmed baseline sits at 303 mV at tt, 331 mV at slow_cold and 277 mV at
fast_hot (pulse bench), because VBL is I x rppd and follows the rppd corner.

Crossings
---------

The crossings that the specification's ranges allow and the sign-off corners
leave out were run once by ``make crossings`` on 2026-12-22: the channel's pulse,
linearity (1 and 10 nA) and psrr benches with the core extracted, and the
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

Channel, extracted core:

================  ==============  ================  ========================  =============  ================  ================
block or channel  bench           figure            limit                     slow_cold_bcs  fast_hot_3v0_bcs  fast_hot_3v0_wcs
================  ==============  ================  ========================  =============  ================  ================
channel           pulse           peaking_ns        750 to 1250 ns            791.7          807.8             1188
channel           pulse           gain_mv_fc        none (mid codes)          101.6          101.5             101
channel           pulse           baseline_mv       none (mid codes)          271            274.6             335.4
channel           linearity 1nA   inl_pct           at most 1 %               0.0437         0.0444            0.0304
channel           linearity 1nA   ileak_na          1 nA set                  1              1                 1
channel           linearity 1nA   out1_max_v        none                      1.877          1.915             2.313
channel           linearity 1nA   out2_min_v        at least 0.25 V           0.5879         0.6006            0.7884
channel           linearity 10nA  inl_pct           at most 1 %               0.0182         0.02              0.0342
channel           linearity 10nA  ileak_na          10 nA set                 10             10                10
channel           linearity 10nA  out1_max_v        none                      2.142          2.195             2.581
channel           linearity 10nA  out2_min_v        at least 0.25 V           0.3553         0.3521            0.5408
channel           psrr            psrr_db           at least 20 dB            40.54          39.71             43.78
channel           psrr            psrr_ac_worst_hz  none                      6.31e+05       6.31e+05          3.55e+05
channel           psrr            psrr_1mhz_db      at least 30 dB (stretch)  41.82          41.13             48.36
================  ==============  ================  ========================  =============  ================  ================


Blocks, schematic:

================  ============  =====================  =================  =============  ================  ================
block or channel  bench         figure                 limit              slow_cold_bcs  fast_hot_3v0_bcs  fast_hot_3v0_wcs
================  ============  =====================  =================  =============  ================  ================
core              core_devices  vsg_m1_1n              none               0.8209         0.6446            0.6446
core              core_devices  vgs_m2_10n             none               0.9862         0.8263            0.8263
core              core_devices  gmid_m1_1n             none               13.59          11.99             11.99
shaper            shaper_trim   g3_code16              none               3.997          3.998             4
shaper            shaper_trim   step_min_pct           none               0.579          0.579             0.575
shaper            shaper_trim   step_max_pct           none               0.7            0.7               0.695
shaper            shaper_trim   monotonic              1                  1              1                 1
shaper            shaper_trim   condition_drift_pct    none               0.177          0.106             0.0869
support           bias_devices  rppd_ohm_sq            none               230.9          233.8             285.6
support           bias_devices  n4_vgs_10n             none               0.7846         0.6308            0.6308
support           bias_devices  p4_vsg_1n              none               0.7738         0.5886            0.5886
core_psrr         core_psrr     g250                   none               0.000778       0.00285           0.00589
core_psrr         core_psrr     g1m                    none               0.00214        0.00309           0.00226
core_psrr_a1      core_psrr_a1  op_ok_cell             1                  1              1                 1
core_psrr_a1      core_psrr_a1  in_uv_per_v_251k_cell  at most 31.6 uV/V  4.262          10.51             7.696
core_psrr_a1      core_psrr_a1  in_uv_per_v_1m_cell    none               17.97          26.77             28.08
================  ============  =====================  =================  =============  ================  ================


No block stops working and no row is missed at a crossing. The lowest OUT2, with
12 fC at 10 nA, is 0.352 V at fast_hot_3v0_bcs, above the 0.25 V that the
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
trim benches on 2026-12-22, with the core extracted (76 min on 8 cores, shared
with other runs, 486 CPU-minutes). Every sample gave its figures and every one
meets its limit, so no sample stands in signoff/pending. One leakage sample
(95) needed two fresh starts at 10 nA before its operating point was at rest.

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
     - 100.28
     - 99.99
     - 0.18
   * - Trimmed baseline (mV)
     - 290 to 310
     - 297.5
     - 302.4
     - 300.0
     - 1.36
   * - Gain change, 1 to 10 nA (%)
     - at most 2
     - 0.39
     - 0.84
     - 0.65
     - 0.091
   * - Tail five peaking times after the peak (%)
     - at most 1
     - 0.030
     - 0.456
     - 0.189
     - 0.082
   * - Untrimmed gain, codes 16 and 16 (mV/fC)
     - none
     - 100.6
     - 102.3
     - 101.4
     - 0.30
   * - Untrimmed baseline, codes 16 and 16 (mV)
     - none
     - 290.6
     - 315.8
     - 302.4
     - 5.1
   * - Gain code
     - 0 to 31
     - 12
     - 15
     - 13.7
     - 0.56
   * - Baseline code
     - 0 to 31
     - 13
     - 18
     - 15.5
     - 1.07
   * - Trim readings
     - none
     - 7
     - 7
     - 7
     - 0

The chosen gain codes lie 12 or more codes from either end and the baseline
codes 13 or more, so the trim ranges keep a wide margin at 100 samples (about
2.5 sigma). With a sigma of 0.082 % and a mean of 0.19 %, the tail stays near
0.43 % at three sigma against its 1 % limit.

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
2026-12-22, extracted core in every block run), with the leakage and noise
benches of the CI run beside them. The model bench of the last CI run (the same
day) printed the same peak errors, gain changes, tails, ENC, code gains, C1 and
N at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Peak of 5 fC test charge, model and transistors (mV)
     - 507.05 and 506.95
     - 505.10 and 505.21
     - 508.33 and 507.92
   * - Model against transistors (%)
     - +0.020
     - -0.023
     - +0.081
   * - Gain change 1 to 10 nA, model and leakage bench (%)
     - 0.74 and 0.65
     - 0.65 and 0.53
     - 0.84 and 0.80
   * - Tail at 1 nA, model and leakage bench (%)
     - 0.141 and 0.129
     - 0.134 and 0.134
     - 0.145 and 0.119
   * - Tail at 10 nA, model and leakage bench (%)
     - 0.067 and 0.111
     - 0.074 and 0.094
     - 0.056 and 0.119
   * - ENC at 1 nA, model and noise bench (e- rms)
     - 150.9 and 154.9
     - 157.8 and 161.9
     - 146.5 and 150.5
   * - Model gain at codes 0, 16 and 31, test-referred (mV/fC)
     - 92.0, 101.4, 112.1
     - 91.7, 101.0, 111.6
     - 92.3, 101.7, 112.4
   * - Charge ratio N at 1 and 10 nA
     - 49.82 and 50.38
     - 49.85 and 50.37
     - 49.79 and 50.39
   * - Pole-zero errors e1 and e2 at 1 nA (%)
     - -0.19 and +0.55
     - -0.21 and +0.51
     - -0.19 and +0.61
   * - Reset time constants at 1 nA (us)
     - 7.5 and 3.5
     - 7.8 and 3.8
     - 7.4 and 3.3
   * - C1 (pF), R1 (kohm), G2, G3 at code 16
     - 1.057, 429.7, 2.00, 3.99
     - 1.166, 470.7, 2.00, 3.98
     - 0.946, 389.8, 2.00, 3.99

The model's ENC runs 2.6 to 2.7 % below the noise bench at every corner,
because its output noise integrates 2.5 % lower. The model's ENC parts at tt and 1 nA are 85.7 e- of leakage shot noise, 75.6 e-
of other parallel noise (M1 and the replicas), 75.3 e- of series 1/f noise,
33.4 e- of series white noise and 54.2 e- from the shaper. The model's tail
runs lower than the bench's at 10 nA because the core's response near 20 kHz
is not a single pole per stage (design notes). With the PMOS replica units
drawn at L = 45 um in place of 50 um (planted fault), the model's tail rises to
4.3 % at tt and its row fails.

Long records (model)
--------------------

Made by ``make records`` on 2026-12-22 from the model bench's parameter sets at
each corner and the spread bench over 20 mismatch samples at tt (both with the
core extracted). Every figure in this section is a model figure unless it says
transistors.

Linearity from 0.1 to 12 fC in 0.1 fC steps at 1 nA, mid codes, as deviation
from the best straight line in percent of the 12 fC output, with the linearity
bench of the CI run (transistors, extracted) beside it:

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
     - +0.030
     - +0.025
     - +0.037
     - +0.009
     - +0.036
   * - 1
     - +0.006
     - +0.017
     - +0.016
     - +0.019
     - +0.005
     - +0.019
   * - 2
     - +0.000
     - -0.005
     - +0.002
     - -0.006
     - -0.000
     - -0.006
   * - 4
     - -0.004
     - -0.027
     - -0.011
     - -0.033
     - -0.004
     - -0.033
   * - 6
     - -0.004
     - -0.032
     - -0.013
     - -0.036
     - -0.004
     - -0.036
   * - 8
     - -0.002
     - -0.021
     - -0.006
     - -0.023
     - -0.002
     - -0.024
   * - 10
     - +0.002
     - +0.002
     - +0.005
     - +0.004
     - +0.002
     - +0.002
   * - 12
     - +0.007
     - +0.035
     - +0.021
     - +0.040
     - +0.006
     - +0.041
   * - INL over the range
     - 0.015
     - 0.035
     - 0.034
     - 0.040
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
     - 150.9
     - 1649
     - 2.77
     - 1.35
   * - 2
     - 185.4
     - 2026
     - 3.41
     - 1.66
   * - 3
     - 213.4
     - 2332
     - 3.92
     - 1.91
   * - 5
     - 254.9
     - 2785
     - 4.68
     - 2.28
   * - 7
     - 290.4
     - 3173
     - 5.33
     - 2.60
   * - 10
     - 333.5
     - 3644
     - 6.12
     - 2.99

.. list-table::
   :header-rows: 1

   * - Detector (pF)
     - ENC at tt (e- rms)
     - ENC at slow_cold
     - ENC at fast_hot
     - FWHM at tt (eV)
   * - 1
     - 145.0
     - 152.7
     - 139.1
     - 1584
   * - 2
     - 150.9
     - 157.8
     - 146.5
     - 1649
   * - 3
     - 157.4
     - 163.4
     - 154.7
     - 1720
   * - 4
     - 164.5
     - 169.4
     - 163.5
     - 1798

At 10 nA the ENC is 359 e- at slow_cold and 309 e- at fast_hot. Above about
6 nA the leakage shot noise alone passes the 250 e- stretch figure, so the
specification's 1 nA operating point is where the stretch holds.

Trim yield over 10,000 model parts at each corner (seed 1). Each part's charge
ratio, test capacitance, C1, G2, G3, buffer gain, trim-ladder ratio, servo
offset and DAC step are drawn from normal spreads whose sigmas come from the
spread bench's 20 mismatch samples (relative sigma 0.16 % for N, 0.11 % for C1,
G2 and G3, 3.8 mV for the baseline at rest). At tt the kit's rppd sheet
tolerance (sigma 3.3 %, one third of the bcs to wcs span) scales VBL and the
kit's cap_cmim tolerance (sigma 3.3 %) scales Ct; at slow_cold and fast_hot both
sit at their corner values. Each part is trimmed by readout/trim.py itself,
reading the part's model, and read with the same corner's parameters.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Untrimmed gain, codes 16 and 16 (mV/fC)
     - 101.40, sigma 0.30
     - 101.00, sigma 0.30
     - 101.67, sigma 0.30
   * - Untrimmed baseline (mV)
     - 302.4, sigma 10.9 (259.2 to 340.7)
     - 330.3, sigma 4.9
     - 275.8, sigma 4.6
   * - Trimmed gain (mV/fC)
     - 99.69 to 100.31
     - 99.68 to 100.32
     - 99.69 to 100.31
   * - Trimmed baseline (mV)
     - 297.3 to 302.8
     - 297.2 to 302.8
     - 297.7 to 302.3
   * - Parts within 98 to 102 mV/fC and 290 to 310 mV (%)
     - 100.0
     - 100.0
     - 100.0
   * - Gain against true charge (mV/fC)
     - 98.96, sigma 3.34 (87.3 to 113.7)
     - 90.12
     - 109.46

The trim takes out the untrimmed spread entirely, so the absolute gain against
the charge at ``in`` spreads only with cap_cmim: about +-10 % at three sigma
at tt, and -9.9 % and +9.5 % at the slow_cold and fast_hot corners. The model's
untrimmed gain sigma (0.30 mV/fC) and trimmed baseline sigma (1.4 mV) agree with
the 100-sample transistor record above (0.30 mV/fC and 1.36 mV). Its untrimmed
baseline sigma is larger than the transistor record's 5.1 mV because it adds
the rppd sheet tolerance, which a mismatch run does not draw.

Baseline holder
---------------

Transistor figures come from the CI run of 2026-12-23 (.ci/run on a fresh clone,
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
     - -1.17
     - 0.15
   * - Back within 1 mV after 150 fC (us)
     - at most 1000
     - 16
     - 58
     - 14
   * - 5 fC gain after 150 fC against before (%)
     - within 0.2
     - -0.000
     - -0.106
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
     - 6.96
     - 7.38
     - 5.23
   * - Start-up settling from a 10 us supply ramp (ms)
     - at most 20
     - 7.59
     - 9.05
     - 5.83
   * - Follower shift over 20 pulses at 100 kcps, model against transistors (mV)
     - at most 1
     - 0.27
     - 0.09
     - 0.31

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
core) has not been run with the final servo or with every block drawn, so the
model's offset is not yet checked against the transistors here. An earlier
record, with the holder before its follower's drain source and the core alone
extracted, saw OUT's mean rise by 0.33 mV at 1 nA and by 2.4 mV at 10 nA under
the shot noise (mean over 6 to 8 ms, still rising).

The model's rate record (``make records`` on the parameter sets of the CI run of
2026-12-22, core alone extracted, not run again since; periodic and Poisson trains of 10 fC
at 1 nA, 10 ms each, the shift averaged over the second half, Poisson seed 1)
gives the holder's mean shift of OUT against rate. The noise-envelope offset,
G_d sigma^2 / (2 n U_T) referred to OUT, is +1.02, +1.11 and +0.88 mV at tt,
slow_cold and fast_hot; the trim takes out its share at 1 nA.

.. list-table::
   :header-rows: 1

   * - Rate (kcps)
     - tt periodic (mV)
     - tt Poisson (mV)
     - slow_cold periodic (mV)
     - slow_cold Poisson (mV)
     - rate bench, tt / slow_cold / fast_hot (mV)
   * - 1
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
     - -
   * - 5
     - -0.09
     - -0.09
     - -0.09
     - -0.09
     - -
   * - 10
     - -0.19
     - -0.21
     - -0.18
     - -0.21
     - -
   * - 20
     - -0.38
     - -0.38
     - -0.37
     - -0.37
     - -
   * - 50
     - -1.03
     - -0.89
     - -1.05
     - -0.88
     - -
   * - 100
     - -2.59
     - -2.06
     - -2.88
     - -2.06
     - -3.258 / -3.670 / -3.351
   * - 200
     - -15.19
     - -3.95
     - -45.06
     - -4.19
     - -13.249 / +104.320 / -10.305
   * - 500
     - -469.41
     - -18.89
     - -445.63
     - -98.05
     - -

Periodic trains at 500 kcps keep OUT above rest at every instant between pulses,
and the held level runs away (still falling 92 mV over the second half of the
train at tt); Poisson trains leave gaps and hold. The rate bench's figures are
the level between pulses at steady state, the model's the mean shift of the
holder's share of OUT, so the two differ by the pile-up between pulses at
200 kcps.

A 59.5 keV line has 1645 eV FWHM of electronic noise at 1 nA (model, tt). The
held baseline's wander adds in quadrature and its mean shift moves the line:
at 100 kcps, Poisson with a pile-up inspector that keeps a pulse with no other
arrival from 8 us before to 2 us after, the line moves by -460 eV and widens by
1 eV to 1646 eV FWHM; at 200 kcps by -874 eV to 1647 eV.

Plots
-----

doc/plots.py (``make plots``) draws every plot below from the run folders of a
whole sign-off run of signoff/channel.toml, here the CI run of 2026-12-22
(extracted), and the PNGs are committed as generated files. The ENC plot draws
the model from the parameter sets that the model bench left in that run, with
the noise bench's figure at 1 nA. doc/layout_plot.py draws the core layout.

.. image:: pulse.png
.. image:: leakage.png
.. image:: linearity.png
.. image:: noise.png
.. image:: enc.png
.. image:: psrr.png
.. image:: rate.png
.. image:: events.png
