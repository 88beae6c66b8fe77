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

CORNER_TABLES

Plots
-----

The plots are drawn by doc/plots.py from the typical-corner runs of ``make``
(schematic).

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
