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

Core
----

- A plain NMOS cascode over the 0.5 um input device gave A1 only 56 dB of gain,
  which lost 4.7 % of the charge and left a 0.95 % tail at 10 nA. The cascode is
  now regulated by a local booster, which brought the gain to 106 dB, the charge
  ratio to 50.1 and the tail to 0.02 % (core_pulse block bench, tt).
- The 1:18 mirror that biases the A1 load multiplied the noise of its 10 uA
  reference to about four times that of the input device. The load gate is
  filtered to vdd and the load runs at 0.9 V of overdrive.
- A2 noise reaches IN scaled by about 0.06. The A2 pair now runs at 20 uA a side
  with a long, strongly inverted mirror, at the cost of about 1 mV of offset.
- M1 contributes about 96 e- of ENC at tt against the 60 e- planned, because the
  200 um channel has its cutoff near 6 kHz, below the shaper band, so its channel
  noise rises above 2qI there. The channel still meets the ENC row (noise bench).
- The reset loop rings after a leakage step (period near 20 us, damping about
  0.27, from the 26 us transit time of M1 at 1 nA). The replicas cancel it in the
  signal, and the leakage bench starts each run from its own operating point.

Bias, baseline DAC, servo and buffer
------------------------------------

- The VREF noise was 2.99 nV/rtHz at 30 kHz, because the pseudo-resistor
  conducted 1.6 times its I/UT estimate. Halving its bias to 0.25 nA gave
  1.96 nV/rtHz, at the cost of a slower settling of VREF at power-up (13.6 ms to
  1 mV on its own).
- The baseline DAC filter came out at 1 us instead of the intended 10 us
  (200 kohm with 5 pF). It is 900 kohm with 10 pF now.
- The first servo had a 1 Mohm rppd-degenerated PMOS as its V-to-I with the well
  on vdd. Body effect put VSG at 1.42 V, leaving the integrator 0.68 V at 1.2 uA.
  The V-to-I is now a long PMOS far into strong inversion, its own degeneration.
- A linear Gm-C servo slews at only about 60 V/s, so start-up was slow. A boost
  pair now pulls the integrator down only while the filtered OUT stands more than
  about 0.5 V above VBL.
- In the buffer, DC following held past the point where the tail current
  collapses, so an input-range test by DC error read too wide. The range is now
  judged by the tail current.

Channel integration
-------------------

- The channel operating point failed at tt from a zero start, ending in NaN at
  every node, through the nA pseudo-resistors of the references and the servo
  integrator. Seeds on the nodes that those loops set, scaled with the leakage
  and the baseline code, and a 1 Tohm shunt on every node (``.option
  rshunt=1e12``, 1 pA per volt, about the junction leakage of a small node when
  hot) now converge. With a 10 Tohm shunt the operating point of a copy with the
  planted replica fault fell to the transient fallback, where 1 Tohm converged
  directly. A 10 Gohm shunt moved the output baseline by 170 mV through the
  servo's nA integrator. The 1 Tohm shunt moves the baseline by about 2 mV.
- ``reltol=1e-4`` made the operating point fail, so the benches keep the default
  tolerance for it.
- At 10 nA and in some mismatch samples the stand-alone ``op`` converged to a
  dead state with OUT at 105 mV and IN far below vss, while the transient's own
  operating point was the true one. The benches now take the operating point from
  the transient's first sample and refuse a run whose baseline leaves it by more
  than 1 mV, or whose output sits outside 150 to 550 mV.
- The start-up transient stopped with 'timestep too small' at 1 to 500 us. A
  tighter truncation error (``trtol=1``) with ``reltol=1e-4`` ran the whole
  25 ms at tt, but stopped at 72 us at slow_cold whatever the maximum step.
  ``reltol=1e-5`` with ``trtol=1`` runs all three corners in about 35 s each. The bench reference follows vdd with a 10 us
  delay, as a reference with its own start-up. The startup deck carries no seeds,
  because with them the cold start began from the seeded voltages (OUT read
  0.29 V 12.5 ns after a start from zero).
- The first channel PSRR run read 6 dB at 251 kHz against the 20 dB row. A split
  of the supply by block (core_psrr block bench) showed that the preamp alone
  caused it: the gate of its PMOS load was filtered by a 2 Mohm rppd whose
  substrate capacitance to vss let the gate lag vdd by 1.4 %, which puts about
  5 uA/V into the high-impedance node. The filter resistor is now a PMOS
  pseudo-resistor biased at zero VDS by a 50 nA replica, both in an n-well on
  ib, so every parasitic on the gate is vdd-referred. The cascode gate
  capacitor went from 1 to 4 pF and the PMOS cascode to half width. The
  channel now reads 43 dB (worst, at 71 Hz, where the servo loop sets it) and
  61 dB at 1 MHz at tt (psrr bench, schematic).
- A first pseudo-resistor with its gate on the cascode bias was so large that
  the simulator's node shunt pulled the load gate to zero and A1 drew 924 uA.
  With the replica and the pseudo-resistor in a well on vdd, body effect lifted
  their threshold above ib at slow_cold and starved the replica. At 100 Mohm the
  operating point search failed. The pseudo-resistor is now sized for 3.4 to
  3.7 Mohm over the corners.
- The trim bench runs a dozen decks a corner, and at slow_cold some codes sent
  the operating point to the transient fallback from the fixed seeds. Each
  reading now tries, in turn, the node voltages of the previous reading, the
  fixed seeds alone and the node voltages of the first reading. When all of
  them fail it powers the channel up from zero as the startup bench does,
  waits 14 ms and then steps the test input, so no reading rests on a false
  operating point. The rest check before the step then compares the last
  0.2 ms with the output 1 ms earlier.
- The planted replica fault at 40 um segments (25 % mismatch) sent the leakage
  bench's operating point to the dead state, so the fault gave no figure. At
  45 um segments (11 %) the bench reads a 7.6 % tail at tt, which the fault
  check needs.

- The trim bench spent 343 s at slow_cold against 92 to 99 s elsewhere,
  because many readings fell to the transient fallback and then to the 14 ms
  power-up. The seed from the last reading carried the code decoders at the old
  logic levels, and the fixed seeds sit far from the slow_cold levels (VREF
  1.43 V against 1.3 V). Leaving the decoders out of the seed helped at some
  codes and not at others. Each reading at new codes now starts from the
  operating point of the last reading, carried over in a DC sweep in which a
  current into each changed code pin moves it from its old to its new level.
  In the sign-off (three corners and ten mismatch samples) no reading needed a
  second start, and the reading that follows a step finds its operating point
  in one Newton pass. The trim also predicts
  each code from a measured step and confirms it with its neighbour, so it
  takes 7 or 8 readings in place of 14 (72 s at slow_cold, schematic).

Core layout
-----------

The capacitances in this section come from the extraction of the core
configuration (``signoff extract``, extracted), and the other figures from the
run each bullet names.

- The 10 pF load-gate capacitor (81.6 um square) broke MIM.g, which allows at
  most 5625 um2 in one MIM. It is drawn as two 57.7 um squares in parallel.
  LVS adds parallel cap_cmim areas, so it still matches the one device.
- TopVia1 needs 0.42 um of TopMetal1 around it (TV1.d), so every top-plate
  tab runs at least 0.63 um past its via centre.
- The first stage 2 had 1.29 fF from in2 to vdd, from the in2 wire crossing
  the vdd rail beside a vdd source wire. vss now runs on top, the input pair
  sits at the end of its row 6 um from the vdd wells and no vdd track runs
  under it. 0.078 fF is left.
- A gate stub placed off the end of its poly bar gave an LVS open, which the
  script's short check could not see.
- A Metal3 spine 0.6 um from a 0.4 um stub left 0.2 um, under the 0.21 um of
  M3.b.
- The kit's PCell library writes scratch modules into TMPDIR at import and
  deletes them, so two layout runs at once failed. ``make layout`` gives each
  run its own folder.
- Separate thick-oxide boxes per device broke TGO.b and TGO.e against the tap
  strips. One thick-oxide rectangle covers each device row.
- The length of a series device was read across the unturned PCell, so the
  links of the reset stacks landed at the wrong height. LVS showed open
  internal nodes and DRC gave LU.a and pSD.b.
- A notch of 1.64 um between a cap's top plate and its pad broke TM1.b. The
  pad moved up.
- A floating Metal5 shield strip coupled 1.7 fF between SUM1 and OUT2. It is
  tied to the vss roof now.
- Metal5 wider than 5 um needs 0.6 um of space (M5.f), so no vss strip fits
  between the NMOS caps, 1.25 um apart.
- The kit's via stack draws a pad on every metal between its ends, and one
  touched the Metal2 shield, shorting in2 to vss. The in2 extension also ran
  over a dummy's track segment. It runs on Metal2 underneath now.
- The vref2 and ib2 fan-out wires crossed on Metal4. Their order is swapped.
- The replica wiring first read 10 % high across each replica unit with the
  dummies on OUT1, and 1.5 % low with them on vss, and a Metal3 bus under the
  whole row coupled unevenly. Each unit now has its own track segment, vss
  strips run between the PMOS caps and the PMOS dummies sit on OUT1. Devices
  and wiring together, Cf1 and one replica unit agree within 0.005 %, and so do
  Cf2 and one NMOS unit (extracted bench, core configuration). The wiring
  alone differs by 0.3 % on the PMOS row and 1.3 % on the NMOS row, where
  0.022 fF of stage 2's own in2 to OUT2 coupling lands across Cf2 alone.

Block layouts
-------------

The shaper, buffer, bias, baseline DAC and servo are drawn one cell each on
the shared primitives of layout/draw.py. The figures here come from each
block's own configuration (signoff/BLOCK.toml, extracted) unless a bullet
names another run.

- The bias's VG1 and VG2 filter caps first had their Metal5 bottom plates
  left as islands, joined to nothing, so LVS saw them open. Every bottom plate
  now drops to the vss plate of the west band or to the vss rail under it.
- A wall placed at an assumed inset of the 58 um cmim plate broke TM1.b, as
  in the core. The bias reads the kit's plate margin from the plate as drawn,
  for each size of piece.
- A track of nq ran beside VG2 in the bias's channel and coupled 22 fF to it
  (extracted netlist). That channel now keeps an empty track between VG2 and
  nq, and VG2 rises to its cap east of the north row's plates.
- The rppd body terminal of each segment is a net of its own in the
  extracted netlist, so joining fingers left the shaper and the bias with
  floating nets that no schematic holds. The join folds each such net's
  capacitance into its neighbours' (readout.fingers).
- The shaper's wire-load estimates would have counted the wiring twice once
  the shaper is extracted; they left cells/shaper.sp, and with them the
  stability rig's copies of the same caps.
- A TopVia1 must lie wholly inside its Metal5 (TV1.c), and TopMetal2 lines
  wider than 5 um keep 5 um apart where they run side by side for more than
  50 um (TM2.bR). signoff's DRC and the kit deck's run (run_drc.py) pass a
  TopVia1 that hangs off its Metal5 and straps 2.7 um apart, so the layout
  scripts meet both by construction: a TopVia1 on a Metal1-to-Metal5 via stack
  has a 1 um Metal5 pad under it (the stack's own pad is 0.4 um), the core
  shield's Metal5 floor takes in every TopMetal1 wall, and every servo strap,
  over the rows and above them, keeps the one 15 um pitch, 5 um apart.
- The DAC's step bench first took a fresh operating point at each code, which
  stalled on the rppd model at slow_cold, and a DC sweep of the code stalled
  where every bit turns at once. The codes now follow one another in a single
  transient (dac_step bench).
- The servo reuses the bias's series strings and long rppd resistors; those
  drawings moved into layout/draw.py, and the bias's GDS is unchanged by the
  move (layout/xor.py on both GDS, identical on all 36 layers).
- With the servo extracted, the return after 1 pC at fast_hot reads 207 us,
  against 2.0 ms with the servo's schematic (events bench at fast_hot, every
  block extracted). On the schematic the holder followed the core's undershoot
  and lifted OUT; the extracted wiring on the follower's nodes is the change
  between the two runs, and the row is met at every corner now. Which node
  carries the difference was not isolated.
- The holder's two planted faults (the follower's 2 pF and the release
  boost's output device left out) edited only cells/servo.sp, which no
  channel bench simulates once the servo is extracted. Each fault now leaves
  the device out of the schematic and the layout alike and builds with
  ``make layout``. On the extracted servo at tt they read -5.77 mV at
  100 kcps and 21.1 ms of recovery (rate and recovery benches on a patched
  copy).
- The first whole CI with all six blocks extracted took 36 min 50 s and
  179 CPU-minutes, over the budget of 30 minutes and 150 CPU-minutes. A first
  guess blamed the 2,864 couplings below 10 aF, half of the blocks'
  capacitors, but the pulse bench ran 22.3 s without them against 22.4 s
  with them (ngspice alone, tt). Magic writes each straight rppd segment as
  its own device, 558 against 34 in the schematics, each a model with a
  thermal node: with every rppd replaced by a plain resistor the same run
  took 10.8 s. An attempt joined each run of five segments into one rppd in
  the simulated netlists (10.7 s for the same run), with the joints'
  capacitors projected on the run's ends for the linear voltage along it.
  Joining a whole chain into one device had put the model's own capacitance
  at its two ends and lost the delay of the distributed charge (shaper alone
  956 ns and 98.9 mV/fC against 940 ns and 101.7 mV/fC with every segment);
  runs of five gave 940 ns and 101.6 mV/fC. The joined length must take back
  the joints' end resistances, and signoff's netlist check compares it with
  the schematic within 1 %, which showed that the shaper's units were drawn
  0.6 % and its ladder's xrf 1.4 % above the schematic, since they gave no
  joint resistance back; LVS, comparing the summed length, let that pass.
  With the joins the whole CI took 32 min 33 s and 143 CPU-minutes, but
  three operating points that had converged before fell to a false state
  (the stability rig at tt, linearity at 10 nA at the slow_cold_bcs
  crossing, and the planted replica fault's leakage run at tt): Newton and
  the gmin and source steps failed, and ngspice's 10 us transient fallback
  stopped with VREF, VREF2, VG1 and VG2, the bias's nA filter nodes, far from
  their levels (VREF at 2 mV), so the core and the holder sat dead with OUT
  at 105 mV. Seeds at tt from the channel's own operating point, a smaller
  gmin, and a 20 ms transient fallback (``optran``, which failed on its time
  step) did not mend them. The joins and the shaper's and DAC's redrawn
  lengths were taken back, so the blocks are simulated with every segment
  again (35 min 36 s and 168 CPU-minutes in the next CI run). The shaper's
  drawn units stand 0.6 % above the schematic; the trim takes it out. The
  budget was met otherwise: the planted faults' copies ran their bench at
  all three corners (45 of the 168 CPU-minutes, by the run folders' times),
  although each fault failed at every corner, so each now aims at a row held
  at tt alone; and the block configurations, the crossings and the stability
  rig ran after the channel, one after another, so they now run beside it
  on two cores. The whole CI then took 22 min 29 s and
  141 CPU-minutes (README, CI time).
- With every block extracted the start-up bench's operating point, taken
  without seeds, fell to a false state with OUT at 81.6 mV at tt (CI run).
  The bench now seeds its operating point, and its transient starts without
  ``uic`` from its own operating point at t = 0, where vdd is 0 V; OUT
  starts at 0 V and settles in 7.59 ms at tt (startup bench, every block
  extracted). That t = 0 point, far from the seeds, is found by ngspice's
  transient fallback, which signoff notes; with no supply there is no other
  state to find.
- A planted replica fault shapes the channel's pulse with a long tail, and
  the model bench's holder train then left F 300 mV below its rest when the
  follower's slew was measured 5 us later: with its gate low, F rose, as FD,
  pulled low while the follower carried its drain source's full current,
  climbed back to vdd and lifted F through xcfd. The bench stopped with no
  figure and the fault was not counted as caught. Moving the step 150 us after
  the train caught it (model_tail 4.27 % on the patched copy at tt) but moved
  holder_agreement at slow_cold from 0.09 to 1.11 mV (CI run). A step from
  rest in a run of its own then gave the same slew as the step after the
  train, 2.080 against 2.080 mV/us, while its rise was 3.87 mV/us against
  5.20 (one F deficit of 42 mV at the return against 66 mV; slow_cold, every
  block extracted, direct ngspice runs of the model bench's servo deck): it
  was the rise, which depends on the follower's deficit and on FD, that moved
  the agreement. The slew now comes from the step at rest and the rise from
  the return of the step after the train. holder_agreement reads 0.265,
  0.092 and 0.314 mV at tt, slow_cold and fast_hot, and the patched copy
  gives model_tail 4.28 % at tt (model bench, every block extracted), so the
  fault is caught again and has left signoff/pending.
- With the shaper extracted, the model bench's trim run found no gain_trim,
  which only the shaper's schematic holds; it now reads the ladder from the
  schematic in S3's network. Its three DC points of the follower fell to
  ngspice's transient op on the extracted servo at tt, and two ways of
  reaching the same point left F 3 and 15 mV below the servo schematic's
  figure: with F pulled below FR, the open
  integrator pinned VINT at a rail. VINT is now held at its level of the
  first point while the follower is loaded, and the points come from one DC
  sweep of the drawn current; F then reads 1.04096 V at 2 I_P, against
  1.04104 V with the servo's schematic (ngspice runs of the model bench's
  deck, tt).
- ``make schematic`` with every block drawn fell at tt to a false operating
  point with OUT near 105 mV in the stability, rate, overload and events
  benches (2026-12-23). The benches' seeds come from the extracted channel, so
  most inner nodes that they name (the bias's resistor taps among them) do
  not exist in the schematics; ngspice ignored those nodesets, the direct
  Newton missed, and the gmin steps ended in the false state. ``make seeds``
  now also writes benches/seeds_schematic.sp from the channel's operating
  point on every block's schematic, which it already took for the stability
  rig, and ``make schematic`` runs copies of the benches that read it.

Channel on the extracted core
-----------------------------

The figures here come from the channel benches run with the core extracted,
unless a bullet names the schematic.

- The first channel run on the extracted core read 16.8 dB of PSRR at
  fast_hot and 18.8 dB at tt, against 39.5 and 42.9 dB on the schematic. The
  A1 load gate had 44 fF of wiring to vss beside 124 fF to vdd, so it lagged
  vdd above the corner of its filter, as the rppd filter once did. Moving those
  44 fF to vdd in the netlist alone brought fast_hot back to 35.5 dB (psrr
  bench with an edited copy of the extracted netlist). The load-gate wire now
  runs on TopMetal1 between vdd walls over a vdd Metal5 floor, straight from
  the filter capacitor to the gate bars, and a vdd line covers the xp1 gates.
  The gate has 2.5 fF to vss and 9.9 fF to every net but vdd, against 44 and
  78 fF before, and the channel reads 39.5 dB at fast_hot again.
- The kit's cmim cell draws its top plate 0.5 um inside the cap at 57.7 um,
  0.3 um inside at 25.8 um and 0.03 um outside at 51.6 um, so a vdd wall placed
  on an assumed inset broke TM1.b. Walls are placed from the plate as drawn.
- TopVia1 placed at fractions of a plate width fell off the 5 nm grid.
- Two TopMetal1 walls overlapping by 1.1 um left a neck that broke TM1.a, and
  a Metal2 screen that began at the first source contact broke M2.c1.
- Magic still extracts fringe from a wire edge to the substrate over a metal
  plate below it, and from a gate bar past the edge of the n-well under it.
  Only same-layer neighbours stop it, so the load-gate wire has vdd walls on
  both sides and the wells run well past the gate bars.
- With the core extracted, the leakage bench at slow_cold and four of ten
  mismatch samples at tt found operating points from which the output moves
  by 5 to 8 mV within 2 us, and a 100-sample run with a first retry scheme
  still lost 14 samples that way.
  Each time the gmin steps had failed and source stepping had ended the
  search. The bias filter nodes of VG1 and VG2 moved first, then stage 2 and
  S1, and OUT followed through the shaper. Retrying from other seeds mended
  most runs but not all. With ``gmin=1e-14`` in place of the default
  1e-12 S, the state that source stepping left stayed at rest within 0.06 mV
  in a case that always moved, and going straight to the gmin steps
  (``noopiter``) avoided source stepping there altogether. Both options now
  stand in the fixture of every channel bench. The leakage and linearity
  benches still check the rest level before the test step and start again
  from where a run moved, and the post-processing refuses any run that moved.
- With those options, schematic mismatch sample 3 reached the dead state at
  2 nA (OUT at 104 mV, no movement to see), through the transient fallback.
  The leakage and linearity benches now also start again from a run that rests
  outside 150 to 550 mV, but for that sample every start ended there. The
  extracted core, which CI simulates, converged in all 110 samples run with the
  final options.
- The psrr bench took its DC points from fresh operating points at the
  nominal supply less and plus 0.1 V, and at slow_cold the one at 3.1 V fell
  to the dead state of the channel (schematic run). The DC points are now
  reached by sweeps from the nominal supply.
- The stability rig against the macro, two channels in one operating point,
  failed at tt and fell to the dead state at slow_cold with the extracted
  core.
- At fast_hot, OUT1 of the extracted core sits 3.5 mV above and OUT2 2.7 mV
  below the schematic's (stability rig against the macro with the extracted
  core), as if about 9 % more current ran through M1. The kit's drawn-device
  flag (``pre_layout``) is not the cause: with it set back in the extracted
  netlist the offsets stay. The cause is not found yet. The stability rig is
  therefore held to the macro on the schematic, in a configuration of its own.

Benches
-------

- In an ngspice control block, ``<`` inside ``let`` is read as a file redirect.
  Comparisons use ``lt`` inside ``if``.
- A relative ``wrdata`` path lands in the run folder, which the next run of the
  same bench empties first. Post-processing reads the tables from there, in the
  same run.
- ``.noise`` failed with a misleading message while its input source had no
  AC value, and saved nothing after a narrowed ``save`` list. The noise bench
  gives the test source ``ac 1`` and runs the noise analyses before it narrows
  the saved vectors.
- A transient's operating point takes each source's DC value, not its PWL value
  at zero time. The startup bench therefore starts with ``uic`` from zero.
- signoff gives a deck only the listed cells that it instantiates, so the
  stability bench found no ``preamp``. The inner subcircuits that the loop
  probes use are named in the configuration with the file that holds them.
- Two bias devices once shared a name and ngspice refused the deck. They were
  renamed.
- A vector made by ``let`` in a control block belongs to the plot that is
  current, so a counter made before a ``tran`` is gone once the next analysis
  makes its own plot. The retry loops keep their state in ``set`` variables
  and compare names with ``strcmp``.
- A ``meas ... at=`` the last time point of a run finds nothing, and signoff
  voids a run whose figures rest on a failed measure. The linearity bench's
  rest check measures 50 ns before the end of its short run.
- The noise bench took the gain for its ENC from a step on the test pin,
  divided by Ct_nom x dV. Ct carries the cap_cmim corner, so the figure was
  10 % high at fast_hot (165 e-) and 8 % low at slow_cold (146 e-). The model
  exposed it: its ENC, referred to charge at IN, ran the other way over the
  corners while its output noise agreed with the bench within 3 %. The bench
  now draws 5 fC from IN with a current pulse, as the detector does, and
  fast_hot reads 150.5 e- (``signoff sim`` of the noise bench, extracted).
- At slow_cold the recovery run at ``reltol=1e-4`` stops 0.35 ms after the
  return with 'timestep too small' at the bias's np. As the preamp comes off
  its rail, OUT1 falls 2.5 V within 1 us and VG1 follows down by 0.7 V within
  4 us; the inner nodes of the VG1 tracking units, which carry almost no
  current, then swing beyond the rails from one step to the next. The bench
  runs at ``reltol=1e-5`` and goes through every corner (7.13 / 7.41 /
  5.24 ms at tt / slow_cold / fast_hot, CI run of 2026-12-24, extracted).

Model
-----

The figures here come from the model bench at each corner (``make
model-parameters``, extracted core in every block run).

- The core is not a plain pole-zero pair. OUT1 against input current rises from
  74 Mohm at DC to 170 Mohm near 10 kHz and then falls with a steep, lightly
  damped edge near 20 kHz (tt, 1 nA): the replica and feedback gates on VG1
  couple OUT1 into the 5 pF VG1 filter. A one-pole fit of the charge ratio left
  errors of 0.5 % in the shaper's band. The model therefore measures the reset
  time constants from the DC transresistance and the charge sensitivity of
  OUT1 and OUT2, and fits the charge ratio, both pole-zero errors and a
  second-order A1 and A2 response together by linear least squares from 1 kHz
  to 2 MHz, which holds 0.1 %.
- The gain change with leakage comes from the charge ratio itself, which rises
  from 49.82 at 1 nA to 50.38 at 10 nA (tt), while both pole-zero errors stay
  below 0.7 %. The feedback and replica capacitances include the gate
  capacitance of M1, M2 and their units, which moves with their bias.
- A first split of the core's noise into parallel, 1/f and white terms from
  one spectrum traded the 1/f and white terms between leakages. The model now
  takes the series noise from the difference of two noise runs (2 and 4 pF
  detector), where the parallel noise cancels. The input capacitance that this
  gives (5.2 pF at 1 nA, tt) is an effective one: A1's loop gain also falls
  with the detector capacitance, so it is larger than the input gate's 1.05 pF.
- The static transfer of S1 first ended 0.6 V above rest, and the model
  refused 12 fC at fast_hot, where the smaller C1 lifts the V1 peak to
  0.61 V. The block sweep now reaches 0.78 V above rest.
- The model's rate record with every block extracted (``make records``,
  2026-12-23) reads -52.3 mV at tt and -102.2 mV at slow_cold for periodic
  trains at 200 kcps, against -14.8 mV from the rate bench's projection and
  -11.3 mV from the 5 ms transient at tt; up to 100 kcps the two agree within
  0.7 mV. The model caps the follower's climb at one rise rate, while on
  transistors the climb after each pulse grows with F's deficit and with the
  charge that FD returns through xcfd (3.9, 5.2 and 7.2 mV/us for deficits of
  42, 66 and 105 mV at slow_cold, direct runs of the model bench's servo
  deck). Not mended: the model's follower would need FD as a state of its own.
  The model's 200 kcps periodic figures are printed but relied on nowhere, and
  rate_200k stands pending on the transistors' figures.

Overload
--------

- With the linear servo, a 60 fC charge at fast_hot pulled OUT 20.9 mV below its
  baseline for 1.04 ms, because the filtered OUT turned on the start-up boost.
  The baseline holder below replaced that servo; the overload row now holds the
  return within 1 mV to 50 us, and it comes back in 8 us at every corner.

Baseline holder
---------------

The holder replaced the linear servo in cells/servo.sp. Unless a bullet names the
servo block bench, the figures come from the channel benches with the core
extracted, run one bench at one corner with ``signoff sim``.

- The first holder drew its reference levels AREF and TGATE from the pair's own
  currents. After 1 pC at IN both jumped by 0.3 V as OUT came off the rail, and
  the boost came within 73 mV of firing (tt). A fixed half-tail current through
  a copy of the load now sets them.
- With the pair at 1 uA and a 1.88 MOhm load the amplifier gain was near 13, and
  10 fC at 100 kcps sank the held level by about 4.3 mV (tt, projected from a
  1 ms train). A 2.82 MOhm load (gain near 20) gave -4.1 mV. A 5.64 MOhm load
  with a bleed (gain near 40) made it worse, -15 mV: the long rppd load's own
  capacitance held node A down for microseconds after each pulse, and the
  follower settles on the low points of A. The amplifier now runs at 4 uA with a
  705 kOhm load, the same 1.41 V drop and gain, and node A settles in 120 ns;
  100 kcps gives -3.3 to -3.7 mV over the corners.
- At 200 kcps OUT never returns within n U_T / G_d of its rest between pulses,
  so the follower's soft minimum sinks the level by 10 to 14 mV (tt, fast_hot)
  in every design tried. The row stays pending, out of reach, with the records
  of the attempts.
- The channel's operating point could not be found at slow_cold: the gmin and
  source steps failed, and the bench read a false state with OUT at 96 mV. Two
  causes were found. The V-to-I was a string of five PMOS units whose inner nodes
  float while the string is off, which the steps pass through; it is one
  2u/50u device now. A two-stage boost comparator in the DC loop also defeated
  the steps; the boost is one pair now, steering its 50 nA into the pull-down
  mirror.
- The one-pair boost leaked a few pA into the integrator at rest, which lowered
  the baseline by 2.2 mV at tt and 6.3 mV at fast_hot. TGATE now sits 0.56 V
  below AREF, so the idle pair leaks under 0.1 pA.
- The start-up transient stopped with 'timestep too small' at IREF at every
  corner, just as the boost began to pull the integrator down. The inner nodes
  of the V-to-I string had fallen to vss through the fixture's 1 Tohm shunts
  during the 5 ms that the boost waits, and snapped back as the string turned
  on. The one-device V-to-I starts up in 6.9 ms at tt and 8.7 ms at slow_cold.
- At fast_hot, 150 fC and 60 fC leave OUT 2.2 to 2.3 mV high for a millisecond
  or more. As the pair comes out of saturation, A spikes upward, and the
  follower, with its drain on vdd, rises at full strength and holds the peak.
  50 nA bleeds into NA and NB, to keep NA from collapsing while OUT clips, did
  not help. A 50 nA source in the follower's drain did (8 us at fast_hot, with
  150 fF on its drain so that a 1 pC run went through), but with it the
  stability rig, built on the schematic, found no operating point at tt by any
  seeds or steps tried, so it was taken out again until the cause below was
  found.
- The stability rig's reference macro missed its operating point at one corner
  or another once the holder was in: its rough seeds on the macro misled the
  gmin steps. The macro is now unseeded, and the rig takes seeds of every node at
  slow_cold and fast_hot from the channel's operating point on the schematic
  (``make seeds``); at tt those full seeds stopped Newton and the steps alike,
  and the rough ones reach it.
- After 1 pC the core itself leaves IN 3 mV high for about 60 us, and OUT
  undershoots by 16 to 18 mV for about 150 us at tt and fast_hot; at slow_cold
  OUT is still clipped 50 us after the event. No holder change moved this, so
  the events_1p row is pending until the core has a preamp clamp. The holder
  follows the undershoot at full gain and lifts OUT 1.3 mV at fast_hot, which
  keeps it beyond 1 mV of rest for more than 2 ms.
- The rate bench first extrapolated the steady level from the last three
  intervals of the train. At slow_cold the intervals fell almost linearly and
  the extrapolation gave -77 mV from a level at -1.7 mV. The bench now reads
  where the loop comes to rest from the integrator's remaining error (follower
  against reference) and its slope against the level over the train.
- With the linear servo, 1 pC at IN at fast_hot stopped the transient 35 us after
  the event ('timestep too small' at IREF). With the holder's one-device V-to-I
  the events bench runs through at every corner; its tolerance is reltol=1e-4.
- The model's holder first missed the transistors by 9.2 mV (tt, model bench):
  the reference follower held the peaks of AREF, which then came from the
  pair's own currents and rose for 2 us after each pulse. The fixed reference
  string above removed the pump. The plain follower law, exp((V_g - V_s -
  V_0) / n U_T), also missed the follower's bulk on vss by 25 %; the law now
  carries the follower's DC gain kappa (about 0.82) from the block's sweep, and
  n from two currents at one gate.
- The servo block alone has a second operating point with the boost on. The
  model bench seeds the boost's followers idle and refuses a run with D below T.
  The saturated ends of its DC sweep wiggle by 0.1 nV, which first failed the
  check that A falls as OUT rises; the check allows 1 uV.
- A planted fault with the follower's sink a hundred times too large did not
  make the holder linear while the follower had its 50 nA drain source: F
  collapsed and OUT rested at 105 mV. The planted fault leaves out the
  follower's 2 pF instead, which sank the level to -13.7 mV at 100 kcps (tt).
- The rig's operating point at tt with the follower's drain source was traced
  to its seeds. The rig carries full seeds only at slow_cold and fast_hot, and
  at tt its rough seeds left the new drain node FD at 0 V, from which neither
  Newton nor the gmin and source steps reached the solution. The channel benches
  converged because every other node started from its tt seed. A rough seed of
  FD and FRD just below vdd, where they rest with the source in triode, lets the
  rig converge at tt in one run of dynamic gmin steps. A first try that let the
  rig settle in a 20 ms transient from its rough seeds stopped at 6.4 ms with
  'timestep too small', so the seeds do not come from a transient.
- The drain source at 50 nA let F rise at 22 mV/us, which still answered most
  noise peaks of A at 10 nA, and the model's noise-envelope offset moved the
  baseline by 2.6 mV from 1 to 10 nA at slow_cold. At 15 nA (three units of a
  5 nA PMOS diode) F rises at 5 mV/us and the move is 1.4 mV at every corner,
  while 10 fC at 100 kcps stays at -3.2 mV (tt).
- The 150 fF that first sat from FD to vdd was a charge store. When the
  follower wanted more than its source, FD fell and the cap's charge went into
  F, so F's first half microsecond still rose at 11 mV/us and a noise peak could
  take up to 0.4 pC past the limit. Without any cap, start-up and recovery
  stopped at 5 to 8 ms with 'timestep too small' as FD snapped between the rails.
  A 55 fF cap from FD to F keeps FD from snapping, and every charge it takes
  from FD goes back into F, so the current into F stays that of the source.
- The model's rise rate was the steepest slope of F after a step and read the
  drain node's own charge in the first half microsecond. It is now the median
  slope from 0.5 to 2.5 us after the step. The follower's DC points at 2 I_P
  and 5 I_P are taken with FD tied to vdd, since 5 I_P is past the source.
- The holder's training run computed 4 I_P in one operating point and used it
  in the next. ngspice drops the first plot's vectors when a new op begins
  ('RHS "4 * sink" invalid'), so the current travels as a shell variable.
- Leakage of 100 nA for 4 ms, then back to 1 nA, left OUT on its floor for about
  100 ms: the start-up boost and the leakage pulled the integrator down by
  1.5 V, and only the OTA brought it back at 14 mV/ms. A release boost, the
  mirror of the start-up one, now pushes the integrator up at 20 nA once A has
  sat 0.56 V above AREF for about 3 ms, and OUT is back within 10 mV in 5.1 to
  7.2 ms over the corners. Start-up from zero still takes 4.9 to 8.9 ms.
- A planted fault with the follower's 2 pF left out no longer applied once the
  follower had its drain source. It was written again on the new servo.
- With the follower's EKV law and the rise measured as above, the model's
  holder agrees with the transistors within 0.55 mV at every corner (model
  bench, 0.31, 0.55 and 0.20 mV at tt, slow_cold and fast_hot). The run that
  drives the model's follower with the transistors' own A(t) gives 0.44 mV at
  slow_cold, so most of what is left lies in the follower, and no large-signal
  law of the amplifier was needed to meet the row.

- With every block on its schematic (``make schematic``, 2026-12-23), OUT
  after 1 pC at fast_hot stays 1.0 to 1.3 mV above its baseline from 0.5 to
  2 ms after the event, so events_1p_return reads the run's end, 2020 us,
  against its 1000 us; the extracted channel stays 0.5 to 0.7 mV above and
  is back in 207 us, so the sign-off row is met. The lift is the holder's
  answer to the event's return, and the row's 1 mV leaves little margin over
  it. Not mended in this issue: the extracted view is the one signed off, and
  the schematic's figure stands in the datasheet beside it.

- In the 100-sample mismatch record with every block extracted (``make
  mismatch``, 2026-12-23), leakage sample 48 found no operating point at
  10 nA: ngspice's transient fallback stopped with its time step too small.
  The leakage bench starts again from the levels it went to and then from
  the fixed seeds when an operating point moves, but a run whose operating
  point fails leaves no data, so its fresh starts failed as well. Not mended
  in this issue: the ten samples of CI all pass, and the sample stands as a
  listed miss of the record in the datasheet.

CI time
-------

- A whole CI took 41 min 43 s and 262 CPU-minutes. Magic writes every finger of
  the drawn core as its own device (273 MOS for 86 in the schematic), and each
  operating point went through about 4,000 iterations of gmin stepping. The
  simulated core now joins the fingers of each device (``readout.fingers``), and
  every bench starts Newton from seeds of every node at its corner
  (``make seeds``), 13 to 18 iterations where the gmin steps took 3,449 to 4,791.
- Seeds in a ``tran ... uic`` start the transient from the seeded levels, so the
  start-up bench read 4.6 ms in place of 6.6 ms. Its transient runs without
  ``uic`` now, and the seeds steer only its operating point (Block layouts).
- ngspice applies a ``.param`` inside ``.if`` whatever the condition. Seed
  parameters pick the corner through a supply expression; only the ``.nodeset``
  lines sit inside ``.if`` blocks.
- Once ``make layout`` extracts, a layout fault that breaks LVS fails the build,
  which the fault check counts as no catch. That fault builds with ``make gds``.
- Every linearity run made three rest-check runs before the staircase. The
  staircase run checks its own rest now and runs again only if it moved.
- The fixture's ``noopiter`` sent every trim reading to gmin stepping, even from a
  carried state. Readings started from a carried state set ``noopiter=0``. A DC
  sweep that carried the state across baseline codes fell to gmin stepping when
  the DAC's decoder switched inside one step; a 20 ms transient carries it now,
  and its end is the baseline reading. From 27 C straight to 0 C Newton failed at
  slow_cold; a sweep in steps of at most 6 C carries the state.
- A code hold that faded over 100 us ended a trim run on NaN node voltages with no
  error from ngspice. The code nodes now drop at once, and the reader of carried
  levels refuses non-finite or unreadable values.
- Newton straight from one gain code's state to the next fell to source stepping
  at slow_cold once the fingers were joined (30 s a step). Every code change goes
  through the settling run again.
- A longer step limit on the trim's pulse read the gain 0.3 % high (gear, 50 ns).
  The peak keeps its 10 ns limit, and only the return window runs at 100 ns.

Test capacitor
--------------

- Ct was sized alone to 50 fF, but the MIM's fringe and the test lead add 0.59 fF
  from test to IN on the extracted core, so the test path injected 1.2 % more
  than Ct_nom x dV. Ct is drawn 5.685 um square (49.39 fF), and the core_test_cap
  row holds Ct with its wiring within 0.25 % of 50 fF (0.038 % under).
- The capacitance reader took the kit's MIM sidewall term as per metre; it is per
  um, a factor of a million. The balance rows did not move, because the feedback
  and replica units are the same size.
- An ideal 0.59 fF wiring capacitor in the core schematic was refused by LVS, so
  the schematic holds the drawn Ct and reads 1.2 % low through Ct.
