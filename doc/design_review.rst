Design review
=============

The channel plan was reviewed before any circuit was drawn, by reviewers who had
only the requirements and the plan. Each line below is a fault they showed with a
failing case, restated here, with the fix as it stands in the circuits and the row,
bench or run that covers it. A second reading of the plan added case 7.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Covered by
   * - 1
     - With tau set for 1.0 us on passives alone, the slow_cold corner (rppd and
       MIM both +10 %) plus 50 to 100 ns of amplifier delay puts the peak at 1.25
       to 1.30 us, past the 1.25 us limit, and at tt near the 1.1 us limit.
     - serious
     - tau is 465 ns (R1 = 430 kohm, C1 = 1.08 pF) and the amplifiers are held
       to a delay budget (A1 and A2 together 20 ns, shaper 70 ns, buffer 10 ns,
       every shaper opamp at 30 MHz or more at slow_cold).
     - rows function_tt and function (pulse bench); the stability bench prints
       each shaper opamp's unity-gain frequency
   * - 2
     - Supply ripple enters every block from one vdd and the shares add in
       phase. Sized one at a time, they sum to 0.25 at 225 kHz (12 dB against
       the 20 dB limit), and 0.3 fF from vdd to IN alone used the preamp's share.
     - blocker
     - One summed budget of 0.064 (24 dB): input NMOS source on vss, cascoded
       loads with gates decoupled to vdd, second stages and compensation
       referred to vss, references made from IREF into elements to vss. The
       wire load on IN is vss-referred in the schematic. The 0.05 fF limit from
       vdd-tied shapes to IN can only be judged on the drawn core (case 7).
     - rows psrr and psrr_stretch (psrr bench); block PSRR decks in
       benches/blocks
   * - 3
     - With the servo holding V1, shaper and buffer offsets reached the output
       multiplied by up to 12 and, with the rppd spread, exceeded the +-80 mV
       baseline trim at slow_cold.
     - serious
     - The servo senses OUT against VBL, and VBL = I_DAC x rppd. Shaper and
       buffer offsets and the leakage sit inside the loop, so only the rppd
       spread and the servo's own offset are left to trim.
     - rows baseline and baseline_mismatch; the trim bench prints the untrimmed
       baseline and the chosen code
   * - 4
     - At ss transistors with bcs rppd, 0 C, 3.0 V, 10 nA and 12 fC, a VG2 made
       only as I x rppd drops 0.17 V while VGS of M2 does not, so OUT2 falls to
       0.15 to 0.23 V and the follower's sink leaves saturation.
     - serious
     - VG1 and VG2 each track a diode-connected unit of M1 or M2 run at the
       minimum current; Cf2 is 600 fF, so the 12 fC swing at OUT2 is 200 mV.
     - the linearity bench prints the lowest OUT2; the crossing runs are not
       built yet and stand in signoff/pending
   * - 5
     - The tail five peaking times after the peak was counted for stage 1 only.
       Through three poles both reset stages add to it, and with W = 0.5 um the
       replica mismatch alone reaches 1.04 % at 3 sigma (1.21 % with the servo
       undershoot), which ten seeds would not show.
     - serious
     - M1 and M2 are 1 um wide (M1 200 um long, M2 60 um), every replica unit a
       separate instance with its own mismatch draw. A 100-seed run is a make
       target.
     - rows tail and tail_mismatch (leakage bench); ``make mismatch``
   * - 6
     - A part whose untrimmed baseline sits near the output floor reads a
       clipped pulse during the gain search and is trimmed 4 % high; a test
       step that returns inside the window drives the output below its floor.
     - serious
     - The trim holds the baseline code at its top during the gain search,
       refuses a reading whose pre-pulse baseline lies outside 200 to 500 mV or
       whose pulse is not back within 10 mV, and no bench returns the test step
       inside a measurement window.
     - rows gain and gain_mismatch (trim bench); unit tests of the trim with
       clipped, unreturned and garbled readings
   * - 7
     - No planned run judges the drawn core after extraction. A 1 fF coupling
       from a vdd-tied shape to IN adds about 0.14 at the output (PSRR near
       17 dB) while the schematic still reads above 20 dB, and unequal wiring
       across Cf1 and its replica units adds to the tail unseen.
     - serious
     - Not built yet. The drawn core will get its own configuration of kind
       analog (DRC, LVS, extraction), and the pulse, leakage and psrr benches
       will run with the extracted core in the channel against the same limits.
     - pending (core_layout in signoff/pending)
