Design review
=============

The channel plan was reviewed before any circuit was drawn, by reviewers who had
only the requirements and the plan. Each line below is a fault they showed with a
failing case, restated here, with the fix as it stands in the circuits and the row,
bench or run that covers it. A second reading of the plan added case S1.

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
     - the linearity bench prints the lowest OUT2 and runs at 1 and 10 nA (row
       inl_10na); signoff/crossings.toml holds the inl row at both leakages on
       the three crossings
   * - 5
     - The tail five peaking times after the peak was counted for stage 1 only.
       Through three poles both reset stages add to it, and with W = 0.5 um the
       replica mismatch alone reaches 1.04 % at 3 sigma (1.21 % with the servo
       undershoot), which ten seeds would not show.
     - serious
     - M1 and M2 are 1 um wide (M1 200 um long, M2 60 um), every replica unit a
       separate instance with its own mismatch draw. A 100-seed run is a make
       target.
     - rows tail and tail_mismatch (leakage bench); ``make mismatch``, whose
       100-sample record is in the datasheet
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
   * - S1
     - No planned run judges the drawn core after extraction. A 1 fF coupling
       from a vdd-tied shape to IN adds about 0.14 at the output (PSRR near
       17 dB) while the schematic still reads above 20 dB, and unequal wiring
       across Cf1 and its replica units adds to the tail unseen.
     - serious
     - The core is drawn (layout/core.py) and signed off in its own
       configuration of kind analog: zero DRC errors, an LVS match and
       core_function at every corner on the extracted netlist. The channel
       configuration simulates the extracted core in every channel bench, so
       psrr, tail and the rest are judged with it. The extraction shows no
       capacitance from vdd to IN, and Cf1 and one replica unit agree within
       0.005 %. The first channel run on the extracted core did read 16.8 dB of
       PSRR, from 44 fF of wiring between the A1 load gate and vss; that wire
       now runs between vdd walls and the channel reads 39.5 dB at worst.
       The plate fringe and test lead add 0.59 fF across Ct, so Ct is drawn
       at 49.39 fF and the two make Ct_nom within 0.04 %.
     - rows core_function, core_in_coupling, core_pmos_balance,
       core_nmos_balance and core_test_cap (core configuration); every channel
       row, psrr among them, on the extracted core

Review of the drawn-core and model plan
---------------------------------------

A second review read the plan for the drawn core and the model, the locked
rows and the first sign-off logs. Its cases and where they stand:

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Covered by
   * - 7
     - Once the channel simulates the extracted core, a planted fault that
       patches cells/core.sp alone leaves the old GDS in place, so the replica
       fault moves nothing and is not caught.
     - blocker
     - layout/core.py reads every device size from cells/core.sp, and the
       fault entries that patch the core rebuild the layout first
       (``build = "make layout"``). The replica fault reads a 7.4 % tail at tt
       on the extracted core.
     - fault check of the channel configuration (replica_short_l)
   * - 8
     - core_function cannot run on a pulse bench that only includes the levels
       above the leaves, because the core configuration lists the core alone.
     - serious
     - benches/pulse.sp includes every leaf file itself; signoff drops the
       deck's copy of each listed cell, so the channel configuration is not
       affected.
     - row core_function
   * - 9
     - Extraction, a second channel in every stability sweep and three more
       configurations bring CI to 25 to 30 minutes on 8 cores.
     - serious
     - The trim predicts each code from a measured step and carries the
       operating point across codes, so it takes 7 or 8 readings and converges
       on the first try at slow_cold. The stability rig's operating point is
       checked in an op-only run of its own. The buffer fault aims at a
       buffer-loop row.
     - CI time in the README
   * - 10
     - Case 4 (ss with bcs passives, 0 C, 3.0 V, 10 nA with 12 fC) is run by
       nothing.
     - serious
     - The linearity bench runs at 1 and 10 nA in the channel configuration
       and prints the lowest OUT2, and the crossings run at 10 nA as well.
     - row inl_10na; the crossings configuration and table
   * - 11
     - A model with only the stage gains and ratios is linear by
       construction and would read 0.000 % INL.
     - minor
     - The model carries the static transfer of S1, S2, S3 and the buffer,
       each from a block DC sweep at the corner and applied at the stage's
       output, and holds the core linear. In the linearity record of
       ``make records`` its INL is 0.015, 0.034 and 0.016 % at tt, slow_cold
       and fast_hot (model), against 0.035, 0.040 and 0.041 % from the
       linearity bench (extracted). It shows the transistors'
       bow at a smaller size, and the rest comes from the core.
     - the model's linearity record in the datasheet; unit tests of the model
       and of the record with a bent static transfer

Review of the plan beyond the specification
-------------------------------------------

A third review read the plan for the baseline holder, the CI time and the
drawn macro, with the servo, bias, shaper and channel netlists of the time and
the locked rows. Its cases are fixed in the plan. The checks that cover them now
run in CI, except the records, which run with ``make records``; the rows that
the holder misses are in signoff/pending with their attempts.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix as planned
     - Covered by
   * - 12
     - A slew-limited follower on OUT itself, biased at a few nA, works in weak
       inversion and settles on a soft minimum of its input. With 10 fC at
       100 kcps a 1 V pulse stays above n U_T for 4.1 us, so the held level
       rises by about 18 mV (30 mV or more at 200 kcps) against the 5 mV goal,
       whatever I_P/C_P is.
     - serious
     - A differential amplifier of gain near 10 on OUT - VBL comes before the
       follower, and the integrator is rescaled to keep the 150 Hz crossing
       (built with a gain near 15 at node A).
       The floor falls to about 2.7 mV at 100 kcps. The model carries the
       noise-envelope offset, about 1 mV at 1 nA and 3.6 mV at 10 nA.
     - rows rate_100k and rate_200k with their settled rows (rate bench,
       every corner); rate_200k is out of reach and pending; the model's
       rate record (``make records``)
   * - 13
     - A model holder written as a hard slew clamp and a linear pole predicts
       about 2 mV at 100 kcps where the transistors give 14 to 18 mV, and the
       only model check is one pulse's peak, which the holder does not touch.
       The rate and line-width records would publish a pass that the
       transistors miss.
     - serious
     - The model's follower obeys its device law, with n and V_0 from two DC
       points of the servo block, and an agreement row sets the follower's mean
       shift over 20 pulses at 100 kcps on the servo block, model against
       transistors, within 1 mV.
     - row holder_agreement (model bench, every corner)
   * - 14
     - The goal of 1 mV within 20 us after 60 fC fails on mismatch alone. A 1 %
       replica error, allowed by the locked matching and by the 1 % wiring
       balance, leaves a stage-1 tail of 1.3 mV at 20 us (3.9 mV at 3 sigma),
       so about 40 % of samples fail whatever the holder does.
     - serious
     - The goal becomes 50 us, which the tail allowed by the locked 1 % row
       reaches in 27 to 36 us, and the event rows read from 50 us after the
       event.
     - rows overload, events_150f and events_1p with their return and gain
       rows; the 1 pC excursion and the 1 pC return at fast_hot are pending
   * - 15
     - Magic writes each finger as its own device. The five blocks still to
       draw hold about 250 MOS instances but 1,150 fingers, so a channel
       simulation grows from about 520 to about 1,430 MOS and CI passes
       120 minutes on a 2-core machine.
     - blocker
     - Each drawn cell's simulated netlist joins parallel fingers into the
       schematic's devices. Tried on the core, 273 MOS become 88 and the
       matrix load per iteration falls from 3.75 to 2.6 ms, with LVS and
       extraction passing and the same pulse. Operating points need fewer
       iterations, and CI is timed after the first new block.
     - the joined core netlist (``make layout``) and row core_devices; CI
       time and CPU-minutes in the README
   * - 16
     - On silicon the trim averages pulses and returns the test step between
       readings. The holder passes each negative return at full gain, about
       0.5 mV of baseline per return with a 1.1 ms memory, so at 20 kHz of
       pulsing the baseline code is chosen on a reading 10.6 mV high and the
       part ships at 289 mV. No bench returns the step inside a window.
     - serious
     - The production trim averages its pulse readings and reads the baseline
       with the pulser idle for at least 5 ms after the last return, refusing
       a reading taken sooner. The model's trim-yield record draws each
       reading's noise.
     - unit tests of the trim, among them a return 1 ms before the baseline
       reading, which is refused; the trim-yield record (``make records``)

A fourth review read the holder as built, its open cases and the plan for the
drawn macro. Cases 17, 19, 20 and 21 are fixed in the circuits and layouts; case
18 belongs to the macro's configuration and its abstract, which come next.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Covered by
   * - 17
     - Leakage of 100 nA for 2 ms, then back to 1 nA, leaves the integrator
       near its high-current end and OUT on its floor, and only the OTA brings
       it back at about 14 mV/ms. A bound on the integrator's swing alone cannot
       meet 20 ms.
     - serious
     - A release boost, the mirror of the start-up boost, pushes the
       integrator up at 20 nA once OUT has sat about 37 mV low for about 3 ms.
       It does not fire on 60 fC, 150 fC or 1 pC at any corner, and start-up
       from zero runs with both boosts.
     - row recovery (recovery bench, every corner) and its planted fault
       holder_no_release, caught at tt through row recovery_tt; rows startup,
       overload and the event rows
   * - 18
     - A per-shape LEF abstract leaves tracks over the macro open to the chip's
       router; vss bounce against the detector's return reaches OUT; the codes
       at vdd levels cannot be driven by 1.2 V logic.
     - serious
     - Not built yet: the macro's configuration, its LEF abstract with every
       routing layer obstructed, the integration table and the ground-path row
       come with the drawn macro.
     - the macro's configuration (not built yet)
   * - 19
     - The follower's rise limit was withdrawn because the stability rig
       found no operating point at tt, and the model's follower did not clip
       noise peaks as a rise limit does.
     - serious
     - The rig's tt search started FD at 0 V from its rough seeds; FD and FRD
       are now seeded just below vdd, where they rest. The follower's drain
       comes from a 15 nA source (5 mV/us up), with 55 fF from FD to F so
       that FD cannot snap and holds no charge for F. The model's follower
       current is min(I_EKV, I_drain), with the rise from the same block run.
     - rows stability, overload and events_150f_return at every corner; row
       leakage_baseline_noise (model, every corner); the shot-noise record in
       the datasheet
   * - 20
     - holder_agreement at slow_cold had two causes, the follower leaving weak
       inversion and node A's large-signal return, and the EKV law mends only
       the first.
     - moderate
     - The follower takes the EKV law from three DC points, and a run drives
       the model's follower with the transistors' own A(t). With these the row
       is met at every corner, and the split shows most of what remains in the
       follower, so no large-signal law of the amplifier was added.
     - row holder_agreement (model bench, every corner); the model bench
       prints holder_follower_alone_mv
   * - 21
     - vdd straps over VREF2's 40 pF, the bias between core and shaper across
       SUM1, and OUT past S2's input node n2 would each cost the PSRR or the
       gain.
     - moderate
     - Each drawn block keeps vss on upper metal over its references, SUM1
       and every capacitor with its bottom plate on vss, and runs vdd only over
       vdd-referred capacitors and plain circuitry; the bias pins face the core
       from the north and the shaper's n2 track lies farthest from v3. The
       placement of the blocks and OUT's route to the servo come with the
       macro.
     - row psrr on the extracted blocks (every corner); the macro's PSRR row
       (not built yet)

Repairs after the review of the first-cut channel
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Finding
     - Repair
     - Covered by
   * - A run log was committed at the root of the project.
     - Removed; run logs are ignored by git.
     - .gitignore
   * - The stability bench builds the channel by hand and could drift from
       cells/channel.sp unseen.
     - The probed rig is one include shared by the stability bench and an
       op-only bench that sets the macro from cells/channel.sp beside it.
     - row stability_op of the stability rig configuration (OUT, OUT1, OUT2,
       SUM1, V1 to V3, VG1 and VG2 within 1 mV, on the schematic)
   * - Linearity ran only at 1 nA and leakage only at 5 fC.
     - The linearity bench takes its leakage from the row and prints it with
       the lowest OUT2 and highest OUT1.
     - row inl_10na
   * - CI took 59 CPU-minutes before extraction, most of it in trim retries
       at slow_cold.
     - Trim by prediction and confirmation, operating point carried across
       codes, op-only rig check, short buffer fault row.
     - CI time and CPU-minutes in the README
