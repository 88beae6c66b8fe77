CZT readout channel, datasheet
==============================

The channel turns the charge of one CZT pixel into a unipolar pulse of
100 mV/fC peaking at 1 us, on a trimmed 300 mV baseline, into a 2 pF load. Every
figure below is from the schematic (every block as sg13_hv transistors, rppd and
cap_cmim, with estimated wire loads), simulated in ngspice by the channel
benches. The run that made each table is named above it. No figure here comes
from the model or from an extracted layout yet, because neither exists.

Operation
---------

A negative step dV on ``test`` injects Ct_nom x dV through the 50 fF test
capacitor. The preamplifier holds ``in`` at the VGS of its input device, about
0.6 V, and its reset PMOS (W = 1 um, L = 200 um) carries the detector leakage.
Ten replica units of the feedback pair hand the input current to stage 2, and
five replica units of stage 2 hand 50 times the input current to the shaper,
with both feedback poles cancelled. The shaper (tau = 465 ns, gains 1, -2, -4)
and the buffer form the pulse, and the servo holds the output baseline at VBL.

Production trim
---------------

The trim runs at 27 C, 3.3 V and 1 nA. With the baseline code at 31 it reads
5 fC pulses and picks the gain code nearest to 100 mV/fC by binary search, then
picks the baseline code nearest to 300 mV. A reading is refused when its
pre-pulse baseline lies outside 200 to 500 mV or when the pulse is not back
within 10 mV of it by the end of the window. The gain is referred to Ct_nom x dV.
The absolute gain against the charge that really crossed Ct (integrated from the
test source current) is printed beside it, and moves with the cap_cmim corner.

Figures at every corner
-----------------------

From the sign-off run of 2026-12-22 (``make check``), schematic. Corners:
tt (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, rppd, MIM and HBT wcs) and
fast_hot (ff, 3.6 V, 70 C, bcs). Mismatch rows are ten fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Peaking time (ns)
     - 750 to 1250 (900 to 1100 at tt)
     - 975
     - 1165
     - 807
   * - Trimmed gain (mV/fC)
     - 98 to 102
     - 100.01
     - 99.68
     - 100.17
   * - Trimmed baseline at 27 C, 3.3 V (mV)
     - 290 to 310
     - 298.2
     - 300.3
     - 300.3
   * - Gain change, 1 to 10 nA (%)
     - at most 2
     - 0.48
     - 0.37
     - 0.63
   * - Tail five peaking times after the peak (%)
     - at most 1
     - 0.104
     - 0.096
     - 0.108
   * - INL, 0.5 to 12 fC (% of 12 fC)
     - at most 1
     - 0.026
     - 0.031
     - 0.033
   * - ENC, 2 pF at 1 nA (e- rms)
     - at most 400 (250 stretch)
     - 155
     - 147
     - 168
   * - PSRR, worst DC to 1 MHz (dB)
     - at least 20
     - 42.9
     - 42.6
     - 39.5
   * - PSRR at 1 MHz (dB)
     - at least 30 (stretch)
     - 61.3
     - 60.3
     - 78.3
   * - Smallest loop phase margin (deg)
     - at least 45
     - 65.5
     - 64.3
     - 67.0
   * - Start-up settling (ms)
     - at most 20
     - 6.6
     - 7.1
     - 6.1
   * - Power (mW)
     - at most 8 at tt
     - 2.76
     - not bounded
     - not bounded

Over the ten mismatch samples the trimmed gain spans 99.78 to 100.24 mV/fC, the
trimmed baseline 297.5 to 302.1 mV, the gain change with leakage reaches 0.61 %
and the tail 0.26 %.

Loops
-----

Phase margin and crossing of every loop from its loop gain at the operating
point (stability bench, Tian's double injection), with the open-loop unity-gain
frequency of each shaper opamp.

.. list-table::
   :header-rows: 1

   * - Loop
     - tt
     - slow_cold
     - fast_hot
   * - A1 with Cf1, M1 and the 2 pF detector
     - 65.5 deg at 15.5 MHz
     - 64.3 deg at 16.5 MHz
     - 67.0 deg at 14.0 MHz
   * - A2 with Cf2 and M2
     - 85.7 deg at 12.8 MHz
     - 90.4 deg at 12.6 MHz
     - 80.4 deg at 12.6 MHz
   * - S1 (opamp unity gain)
     - 89.7 deg at 11.4 MHz (30.4 MHz)
     - 91.1 deg at 10.9 MHz (30.3 MHz)
     - 87.9 deg at 11.4 MHz (30.3 MHz)
   * - S2 (opamp unity gain)
     - 84.4 deg at 39.4 MHz (39.1 MHz)
     - 89.4 deg at 39.2 MHz (39.0 MHz)
     - 78.8 deg at 38.4 MHz (37.9 MHz)
   * - S3 (opamp unity gain)
     - 94.4 deg at 41.0 MHz (44.3 MHz)
     - 98.8 deg at 40.7 MHz (44.0 MHz)
     - 89.6 deg at 39.9 MHz (43.3 MHz)
   * - Buffer into 2 pF
     - 78.6 deg at 23.1 MHz
     - 83.0 deg at 22.5 MHz
     - 73.9 deg at 22.6 MHz
   * - Servo
     - 88.7 deg at 125 Hz
     - 88.7 deg at 121 Hz
     - 88.6 deg at 124 Hz

The lowest OUT2 in the linearity run, with 12 fC at 1 nA, is 695 mV at tt,
776 mV at slow_cold and 616 mV at fast_hot, well above the 250 mV floor of its
follower.

Trim records
------------

The trim bench prints what it started from and what it chose. Untrimmed means
codes 16 and 16 at 27 C and 3.3 V. The absolute gain is against the charge that
crossed Ct in the simulation, so it carries the cap_cmim corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed gain (mV/fC)
     - Untrimmed baseline (mV)
     - Gain code
     - Baseline code
     - Injected charge (fC)
     - Absolute gain (mV/fC)
   * - tt
     - 100.65
     - 303.2
     - 15
     - 15
     - 4.944
     - 101.1
   * - slow_cold
     - 100.44
     - 333.3
     - 15
     - 10
     - 5.429
     - 91.8
   * - fast_hot
     - 100.86
     - 273.2
     - 15
     - 22
     - 4.459
     - 112.3

The baseline shift over leakage is 0.6 mV from 1 to 10 nA at tt (leakage bench,
303.2 to 303.8 mV at codes 16 and 16). Over supply and temperature, the trimmed
baseline read at the corner's own supply and temperature moves by -2.1 mV at
slow_cold and +3.7 mV at fast_hot from its value at 27 C and 3.3 V (trim bench
records). At slow_cold the trim bench found no operating point for four of its twelve
readings (the gain search at baseline code 31) and took them from a power-up
start instead. No tt run and no mismatch sample needed that.

Plots
-----

The plots are drawn by doc/plots.py (``make plots``) from the typical-corner
runs of the pulse, leakage and linearity benches that ``make`` leaves in build/,
on the schematic, and are committed as generated files.

.. image:: pulse.png
.. image:: leakage.png
.. image:: linearity.png

What is not shown yet
---------------------

- The model of gain error, leakage dependence and ENC is not built, so the
  model row has no figure.
- The crossing runs (slow transistors with fast passives and the reverse) are
  not built.
- The core is not drawn, so nothing here is extracted.
- The 100-seed mismatch run of the leakage and trim benches has not been
  recorded; the ten-sample runs of the sign-off stand in.
- The baseline shift over count rate is outside this release.
