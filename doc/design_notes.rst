Design notes
============

Each failure met while the circuits were designed, with its cause and the fix now
in the circuit or bench. Block figures quoted here come from the block benches in
benches/blocks, run on the schematic.

Shaper
------

- S3 rejected vdd by only 46.5 dB at 1 MHz (code 16). The first gain-trim ladder
  had its switches at the virtual-ground end with gates on raw vdd, and their
  channel charge coupled vdd into n3. We moved the switched segments to the V2
  end and run the code inverters from vdd filtered by 860 kohm and 2 pF, which
  gave 84 dB at 1 MHz.
- S3 rejection fell to 47 dB at low frequency at code 31, slow_cold. The ladder
  carries about 1.2 uA of DC to set the V3 baseline, so a switch resistance that
  moves with vdd moves V3. The switches are four times wider now (on-resistance
  about 0.75 % of each segment), giving 56 dB. The heavier load on V2 took S2's
  phase margin from 86 to 80 degrees at tt (75 at fast_hot).
- The rppd resistors came out 1.2 % low, because the model widens w by 6 nm on
  each side, so l = 836.6 um gave 425 kohm. The unit is now l = 846.5 um for
  430 kohm, and the ladder lengths were recomputed the same way.

Benches
-------

- In an ngspice control block, ``<`` inside ``let`` is read as a file redirect.
  Comparisons use ``lt`` inside ``if``.
- A relative ``wrdata`` path lands in the run folder, which the next run of the
  same bench empties first. Post-processing reads the tables from there, in the
  same run.
