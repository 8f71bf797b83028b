Design review findings
======================

The first table holds the findings of the design review of the plan (*Design review of the TOPSAL plan*) and what we do about each. The last column names the test or run that covers a finding. Where that part is not built yet, it names the issue that will build it, or the step of the order of work in *TOPSAL architecture* for steps that have no issue yet. Issue 2 is the switch stage and arbiter on SKY130, issue 3 the model study, issue 4 the cells on SG13G2 and issue 8 the arbiter judged with the extracted stage's edges.

.. list-table::
   :header-rows: 1
   :widths: 3 27 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The feed-forward decision sets the sign of the race that follows, so the response follows the last challenge bits and the inter-die distance falls to about 15 %.
     - serious
     - The model study settles it at schematic level before the core is laid out, with at least three recorded attempts that keep the structure. If the band is out of reach, the row stays unmet as ``out_of_reach`` with its best figure. No attempt may weaken the design.
     - issue 3: the note *Feed-forward and uniqueness* (14.6 % on SKY130 and 14.9 % on SG13G2 with feed-forward, best attempt 27.5 and 27.8 %, out of reach) with its three attempt records, and the model test that feed-forward keeps the distance under 30 % with most bits equal to c[30] xor c[31]; step 8: transistor-level chains
   * - 2
     - A margin held at a 10 ps race at the 6th stage is undercut by most races, so the 8th stage switches late.
     - serious
     - The margin is held at a 0.03 ps race and the matched delay is required. The bench trims the input skew until the race at the 6th stage is the one intended.
     - issue 3: the note *Feed-forward margin* measures the terms on the schematics of both kits' first sizing at 10, 1, 0.1 and 0.03 ps from the arbiter's balance point, slow and slow-cold, and takes 16 inverters a path on SKY130 and 30 on SG13G2; issue 13: the count again with the drawn cells; step 5: ``ffblock`` on the extracted block
   * - 3
     - One delay inverter per path inverts every other block, whose arbiters then see falling edges and keep a stale decision.
     - serious
     - The matched delay has an even number of inverters on each path. The rest levels of the path nodes were corrected in the plan.
     - step 5: core transient in which every arbiter input rises
   * - 4
     - Sign-off runs three to four times longer than the 60 minutes of CI.
     - serious
     - 14 model runs a kit, systematic and reference runs cached by netlist hash, corner and seed, 4 evaluations in the energy bench, and P, N and M from a timed run.
     - ``make test`` and ``.ci/run`` print each stage's wall time; step 6: the timed run
   * - 5
     - A minimum-size final arbiter gives the wrong sense at a 10 ps skew in a large share of slow-corner mismatch samples.
     - serious
     - The final arbiter is sized for an input offset of 3 ps or less.
     - issues 2, 4 and 8: the arbiter has a sense and a drive inverter on each input, and its bench is driven by two extracted stages with the skew trimmed at the arbiter's inputs; ``arbiter_resolve`` and ``arbiter_resolve_mismatch`` are met on both kits; with the present stage's wide output pfet, 300-sample slow-corner runs gave 300 of 300 right senses on both kits, and the balance point's sigma over 50 samples is 1.78 ps on SKY130 and 3.31 ps on SG13G2 against the 3 ps aim (2.25 and 4.70 ps with the sizing before), and 2.17 and 3.30 ps on the cells with the trim pair, recorded in the note *Switch stage and arbiter*
   * - 6
     - A worst systematic skew taken over sampled challenges misses the coherent worst case.
     - serious
     - ``skew_ratio`` takes the worst over all challenges by dynamic programming.
     - issue 3: model tests in which equal offsets in every stage give 32 times the offset and the dynamic programme equals brute force over all challenges of 8 stages; step 6: the extracted offsets
   * - 7
     - Eight skews or 128 bits cannot tell a sigma or a BER from its double.
     - serious
     - The model check compares continuous values: per-stage delay differences in CI, and the skew spread and drift over all evaluations in the long form.
     - issue 3: model hand checks (a plain chain's distance near 50 %, its BER against arccos(rho)/pi for two correlations, the uniformity against the normal distribution for a known offset); step 8: patches that double the stage sigma or halve the drift must fail
   * - 8
     - A met row added back to the pending list, plainly or as a ``tool:`` row, still passes the lock check.
     - serious
     - ``signoff/met`` lists the met rows, and ``check/met_guard.tcl`` fails when a pending row names or covers one. The locked list loses met rows at each review.
     - issue 2: ``tests/met_guard.test`` under ``make test``, including the project's own lists
   * - 9
     - A crossover drawn as the plan described either shorts the two wires on the axis or fails its own symmetry rule at the window's edge.
     - moderate
     - The vias sit off the axis as images of each other, and both wires carry both metals, strapped, where they cross the window's edges. The window is Manhattan: each wire runs on one metal, crosses the axis on the other between two vias, and returns to the first, so each holds equal lengths of both metals. Dummies are read from the unflattened hierarchy.
     - issue 2: the stage's crossover window drawn in ``layout/``; issue 12: ``check/symmetry.tcl`` compares each flattened layer with its image, with the crossover metals exchanged inside each declared window, and reads the dummies from the unflattened hierarchy (``tests/symmetry.test``: a grid step off, a window not exchanged, a ring gap of one grid step, a row without its last dummy); ``make check`` passes it on every cell of both kits, and the ``faults`` check of ``signoff run`` on commit 43294f1 caught ``ring_removed`` and ``wire_lengthened`` on both kits
   * - 10
     - For the race sign that leaves the select at rest, ``ffblock`` has no crossing to measure a margin from.
     - moderate
     - That sign is held by the select's largest excursion during the race, in a row of our own.
     - step 5: a patch that drops the measure fails the bench
   * - 11
     - A planted mux widening of twice the width leaves uniformity inside its band.
     - moderate
     - The widening is sized from the model, about tenfold, without changing the design.
     - issue 3: the note *Widening for the planted uniformity fault* (factor 2 already leaves the band on the schematic, factor 8 chosen to keep it out after extraction); step 6: the patch fails ``spec:uniformity``
   * - 12
     - A stage Monte Carlo with one edge direction puts the chain sigma off by about 20 %.
     - moderate
     - Rising and falling edges are both measured and fitted, and each stage of the chain uses its own edge.
     - issue 2: the stage bench measures rising and falling edges in both select states; issue 3: the stage Monte Carlo tabulates both edges, the model draws each stage's own edge, and a model test checks that stage 1 takes the rising edge; step 8: the chain check

Findings on the first landed cells
----------------------------------

These come from *Design review of the TOPSAL plan*, section "Findings on the first landed cells".

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Finding
     - Fix
     - State
   * - Arbiter ramp
     - The arbiter bench is driven by extracted stages, trims the skew at the arbiter's inputs, and the arbiter is sized for its extracted edge.
     - done in issue 8, with an input buffer in the arbiter and wider stage output inverters; SG13G2's simulated sigma, 3.31 ps, is over the 3 ps aim (note *Switch stage and arbiter*, section "Arbiter offset")
   * - Crossover load
     - Balance by geometry inside the window, with own rows at 0.05 ps a stage.
     - done in issue 10 with a metal1 trim on the lighter wire inside the window, sized by extraction, in the stage and the arbiter of both kits; the four skew rows are binding at 0.05 ps and met at every corner (note *Switch stage and arbiter*, section "Extracted stage")
   * - Reliability
     - A study of the mechanism with three recorded designs before the stage is redrawn.
     - done in issue 9 (note *Reliability over temperature and supply*): the stage is sized so that nfets carry both edges, 5.4 % on SKY130 and 6.7 % on SG13G2 at schematic level, still over the 5 % of the ``ber`` row; a non-inverting stage reaches 3.6 % on SKY130 and waits on its review below
   * - Select polarity
     - The stage bench drives the inputs 50 ps apart, and a row of our own holds the sense of each select state.
     - done: rows ``stage_polarity_straight`` and ``stage_polarity_crossed``, met at every corner on both kits (note *Switch stage and arbiter*, section "Polarity and skew gain")

Second review of the plan
-------------------------

None of the parts below is built in issue 2. Each rule is kept here until the part that carries it is built, and the pending row stands for the part until then.

.. list-table::
   :header-rows: 1
   :widths: 4 26 45 25

   * - No.
     - Failing case
     - Rule for the part
     - State
   * - 1
     - A uniformity averaged over all dies lets strongly biased dies pass.
     - ``puf_model`` computes the uniformity of each instance over enough challenges. It prints as ``uniformity_pct`` the 5th or the 95th percentile over instances, whichever is farther from 50 %.
     - fixed in the model (issue 3: ``uniformity_pct`` is the farther percentile, with a test for each side); the ``puf_model`` bench that prints it is not built yet: ``topsal_sky130:spec:uniformity``, ``topsal_ihp:spec:uniformity``
   * - 2
     - The additive model leaves out the random mismatch and drift of the matched delay.
     - The model simulates mismatched copies of the extracted ``topsal_delay`` at both conditions and draws one for each block of every instance, between stages 7 and 8.
     - the model draws a matched delay and its drift for each block of every instance (issue 3, with a test of their sigmas); the simulated copies of ``topsal_delay`` are not built yet: ``topsal:cell:topsal_delay/sky130``, ``topsal:cell:topsal_delay/ihp``
   * - 3
     - The 0.03 ps race is counted from zero skew and not from the intermediate arbiter's balance point.
     - The ``ffblock`` bench first finds the race at the 6th stage at which the intermediate arbiter balances, and applies 0.03 ps from that point, for both the margin and the glitch figure.
     - not built yet: ``topsal_sky130:spec:ff_select_margin``, ``topsal_ihp:spec:ff_select_margin``
   * - 4
     - Nothing ties the controller's sample and reset times to the delay of the chain.
     - The longest launch-to-``r`` time and the longest reset time are measured over the corners and at slow, cold and low supply. Both cycle counts are parameters of the controller, and the datasheet states the minimum times and the clock limit.
     - not built yet: ``topsal:rtl:launch_pulse``
   * - 5
     - The select margin is not required for both values of the challenge bit that is XORed with the decision.
     - ``ffblock`` runs both values of the 7th and of the 8th challenge bit of the block, and prints the smallest margin and the largest glitch of the four cases.
     - not built yet: ``topsal_sky130:spec:ff_select_margin``, ``topsal_ihp:spec:ff_select_margin``

Review of the non-inverting stage
---------------------------------

The note *Reliability over temperature and supply*, attempt 4, puts an inverter at each input of the stage, so that the stage passes an edge without inverting it. The review on 2026-12-23 took the specification (*TOPSAL architecture* and the locked limits) and the changed plan alone and worked concrete cases through them. It ran no simulation. The stage choice of that note, section "Stage choice", keeps the drawn inverting stage on both kits, so findings that hold only for the non-inverting stage no longer apply. The others are settled or carried as below.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - No.
     - Finding
     - State
   * - 1
     - The plan has no SG13G2 sizes, and no stage studied meets the ``ber`` row there. Taking the stage on one kit only splits the generators and the model.
     - settled: one topology, the drawn one, on both kits; no SG13G2 design of the study reaches 5 % (three non-inverting sizings at 256 copies and two seeds, and three more screened at 64 copies)
   * - 2
     - The chain sigma halves (49.7 to 25.2 ps on SKY130), so the 0.2 of ``skew_ratio`` allows about 5 ps, 0.16 ps a stage, and every stage carries the same edge, so per-stage offsets add coherently. The final arbiter's 3 ps aim and the stage's own skew rows must be restated against it.
     - settled: the final arbiter's aim is now 0.04 of the extracted chain sigma at the slow corner (``design/sizing.tcl``, ``sizing-1.11``, ``sizing-1.12``, ``sizing-1.21`` to ``sizing-1.23``); the drawn stage keeps its chain sigma, so the skew rows of 0.05 ps a stage stay as they are
   * - 3
     - A smaller race sigma at the 6th stage with unchanged intermediate offsets pushes the intermediate decisions toward a constant of the die.
     - settled: the model draws every arbiter from ``study/arbiter_mc.tcl`` at the reference and each point, and the study records their share (the worst BER with drawn arbiters against ideal ones)
   * - 4
     - The feed-forward budget gains one gate in stage 7, and stage 8's own input inverter counts only if the margin is taken at its node ``a``. The race now passes the mux nfet, whose gate is the select. The matched delay must be sized again and the ``ffblock`` bench must cover the select rising and falling.
     - no longer applies to the stage; the matched delay is sized again for the present arbiters (the study's left side), and the end point of the margin is carried to the issue on the 8-stage block
   * - 5
     - Races under 0.03 ps at the 6th stage rise from about 0.11 to 0.22 % of blocks, over the specification's basis of fewer than 0.1 %.
     - no longer applies: the race sigma at stage 6 does not halve with the drawn stage
   * - 6
     - Reset is slow: ``m`` rises through the mux nfet to about VDD less a threshold before the long mux pfet completes it, and the 12:1 output inverter then pulls down weakly, through 32 stages and four matched delays.
     - no longer applies to the stage (its falling input took 511 ps a stage at ss, -40 C and 1.62 V, against 112 ps rising); the reset time of the core is carried to the controller issue as the second review's finding 4 says
   * - 7
     - Every ``a`` and ``m`` node rests high, while stage inputs and outputs rest low. ``topsal_dummy`` must tie its inputs to ``vss``.
     - no longer applies: the dummy of the drawn stage already ties its inputs and select to ground
   * - 8
     - The 3.6 % rests on one seed and 64 copies at schematic level.
     - settled: with 256 copies and two seeds the stage gives 4.55 and 4.45 % with ideal arbiters, and more with the arbiters and the matched delay drawn (note *Reliability over temperature and supply*, section "Stage choice")
   * - 9
     - The planted uniformity fault must name the race-carrying mux nfet and be sized again, and the layout faults must be regenerated for the new geometry.
     - carried: the faults are built with the core and the model bench (issues on the 32-stage core and on the ``puf_model`` bench), on the redrawn stage
   * - 10
     - The matched delay keeps its even count, but its inverters carry both edges, and its random skew is now comparable to the stage sigma.
     - settled for the study: the model draws the matched delay from its element's Monte Carlo at both conditions, and the study shows its random part raising the BER; the element is carried to the issue on the XOR, matched delay and launch buffer
   * - 11
     - The crossover window's mirror rule holds for ``a_t`` and ``a_b``, and its load balance must be redone for the new node.
     - no longer applies: the window stays on the stage's inputs, and its trim is sized again with the compact floorplan (issue on the chosen stage drawn compact)
   * - 12
     - The model fits the rising-input columns alone, which the stage table now states. The stage gains two devices a half, so ``energy`` and ``core_area`` must be estimated again, and the arbiter rows need the new edges.
     - settled: the sizing states the energy of the whole core for every candidate (``tclsh design/sizing.tcl KIT --energy``); the area is taken with the compact floorplan

Review of the non-inverting stage in the plan
---------------------------------------------

*Design review of the TOPSAL plan*, section "Review of the non-inverting stage in the plan", has five findings on the plan that took the non-inverting stage. Each is covered by a test or run of the stage choice (issue 18) or of a later issue.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Finding
     - Covered by
     - State
   * - The matched delay alternates edges
     - ``study/delay_mc.tcl`` and the model's ``--delay`` table (tests ``delay_mc-1.1`` to ``3.1``, ``delay-1.1`` to ``1.4``); the study's runs with two elements: a pair of inverters whose long nfet carries the race edge and whose wide pfet restores, and stages with the select tied
     - the pair as sized here correlates between the conditions about as a stage does behind the drawn stage (0.976 to 0.993 on its race edge, against 0.990 to 0.999 for the stage), but only 0.85 behind the non-inverting SKY130 stage, where the restore inverter's threshold times the slow carry edge sets much of its spread; stages with the select tied keep the stage's correlation but cost a stage's energy each, and either delay's random part raises the BER by 1 to 2.5 %; the drawn element is carried to the issue on the XOR, matched delay and launch buffer
   * - The choice rests on ideal arbiters
     - ``study/arbiter_mc.tcl`` behind two stages at the reference and the four points, and the model's ``--arbiters`` and ``--final`` tables (tests ``arbiter_mc-1.1`` to ``4.1``, ``arbiter-1.1`` to ``3.2``); 256 copies and seeds 101 and 202 in the choice; the intermediate target in ``design/sizing.tcl``
     - settled for the choice; the row of our own at the race that 0.1 % of blocks see is carried to the issue on the 8-stage block
   * - Energy reaches the limit
     - ``tclsh design/sizing.tcl KIT --energy``, compared with simulation in ``tests/sizing_energy.test``
     - found: on SKY130 the non-inverting core is over 5 pJ before any matched delay, and the drawn one is over it with every matched delay studied here; the ``energy`` row stays pending and the delay's energy is carried to the issue on the matched delay
   * - Arbiter offsets at one condition
     - the arbiter tables hold the reference and each point for the same copies, in one process a chunk, kept in the run folder by the netlist's hash, the corner and the seed; the buffer-delay stand-in (``--method buffer``) compared with the bisection on 100 copies
     - settled for the study; the stand-in for the sign-off bench is carried to the issue on the ``puf_model`` bench
   * - The arbiter target mixed conditions
     - ``sizing::arbiter_targets`` with the kit table's ``extracted_sigma_ratio`` (tests ``sizing-1.22``, ``sizing-1.23``); the split of the uniformity figure's distance from 50 % in the choice table
     - settled

Review of the window trim
-------------------------

The plan for the geometric check first kept the stage's and the arbiter's window trim as a single metal1 stub on the top wire, with no image, and let the check remove it as a declared exception (a property ``topsal_trims``). The review on 2026-12-23 took the specification (*TOPSAL architecture*, the two issues' texts and finding 9 above) and that plan alone, and worked cases through them by reading. It ran no simulation and read no code. Its findings and what we did:

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 50

   * - No.
     - Finding
     - Severity
     - State
   * - 1
     - A stub with no image breaks the rule that the window equals its image with the two crossover metals exchanged. The text that allows non-mirror shapes in the window does not allow a shape with no image at all.
     - serious
     - fixed: the trim is a pair of stubs, metal1 on the top wire and its exchanged image, metal2 on the bottom wire, and the check has no exception; it passes every cell of both kits (note *Switch stage and arbiter*, section "Layout")
   * - 2
     - The exchanged pair was rejected on a rough estimate of its load per um.
     - moderate
     - fixed: extraction puts the pair at 0.545 and 0.520 um on SKY130 and 0.295 and 0.265 um on SG13G2 (stage and arbiter), with residuals of 0.31 aF or less
   * - 3 to 6
     - A declared exception could hide a trim of any size, on any net or layer, or touching other shapes, and a grid step added to it through the generator would pass.
     - moderate
     - no longer apply: no shape is exempt from the comparison
   * - 7
     - A window carried into a parent must be its own image about the parent's axis. Copies placed as images of each other (two blocks about the core's axis) must be compared plainly, and the exchanged comparison would fail a clean core there.
     - moderate
     - partly fixed: the check fails when the union of the carried windows is not its own image; the comparison of copies that are images of each other waits for the block and the core
   * - 8
     - Routing of a parent over a window reaches the top wire on metal2 and the bottom wire on metal1, so it loads them differently, and a trim sized on the bare stage can be off in a row.
     - moderate
     - open: a keep-out over each window, proved by the check, or a lid drawn in the cell, and the trim sized by extracting a row, before the block is routed


Review of the matched delay
---------------------------

The matched delay was first drawn as two restore-carry pairs a path, the second carry driving stage 8. Its slow output edge turned the small load difference between stage 8's two inputs into a skew over the cell's own rows, so the last carry was replaced by a short output inverter and one carry now holds the delay (note *Matched delay and launch buffer*). The review on 2026-12-24 took the specification (*TOPSAL architecture* and the locked limits) and that changed plan alone, and worked cases through them by hand. It ran no simulation and read no code. Its findings and what we did:

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 50

   * - No.
     - Finding
     - Severity
     - State
   * - 1
     - With a stage that does not invert, stage 7 hands the delay a rising edge, the long nfet switches only on reset, a minimum pfet carries the race and the delay at launch shrinks to a few hundred ps.
     - serious
     - fixed for the drawn stage, which inverts: the schematic writer orders the inverters by the stage's polarity, and the generator refuses a stage topology that does not invert (``netlist-5.6``)
   * - 2
     - One long carry does not average its mismatch away, and the restore inverter that switches on its slow edge adds its trip-point mismatch divided by the slope, so the delay's path difference can be several stage sigmas a block, after the tap, with a gain between conditions unlike the stage's. The ``ber`` row, already over its limit, rises further.
     - serious
     - measured: the Monte Carlo of the extracted cell at the reference and the four points of the ``ber`` row and the model with that table are in the note *Reliability over temperature and supply*, section "Drawn delay and launch buffer"; the ``ber`` rows stay pending with those figures
   * - 3
     - The core's energy with this delay is over the 5 pJ of the ``energy`` row on SKY130 at nominal supply, and about 1.21 times higher at the fast corner's 1.98 V.
     - serious
     - open: the hand figure with the drawn cells stands in the pending ``energy`` row and the note *Sizing of the switch stage and the arbiter*; the energy bench of the macro measures it at every corner
   * - 4
     - A carry length set at slow and cold can fall short at ff (-40 C, 1.98 V) or fs, where the long device gains more than the logic, and no allowance is made for the delay's own mismatch.
     - moderate
     - open: the margin note gives slow and slow-cold with the extracted cells; the ``ffblock`` bench of the block runs every corner and the mismatch samples of the limits file
   * - 5
     - On SG13G2 the restore pfet is 1.5 times the nfet, not three times, and neither is the kit's minimum width.
     - moderate
     - noted: the pair of the stage choice is kept as it was studied (0.30 and 0.45 um), and the note gives its sizes as they are
   * - 6
     - The delay's tables come from the typical corner alone, while ``uniformity`` and ``skew_ratio`` also run at ss and ff.
     - moderate
     - open, for the ``puf_model`` bench: its random part is drawn from the Monte Carlo at the typical corner, as the stage's is; the cell's systematic skew is under 0.03 ps at every corner (``delay_skew_*``)
   * - 7
     - Coupling from the XOR, the select wire or the arbiter onto the carry's slow node while it crosses the next inverter's trip point would add a skew that depends on the decision.
     - moderate
     - open, for the block: the slow nodes lie inside the cell next to the axis rail, and the ``ffblock`` bench on the extracted block must show stage 8's input skew without mismatch for small and large races of both signs
   * - 8
     - The delay is about twice as slow on launch as on reset, so the launch pulse must cover the chain's launch delay and the final arbiter's resolve time.
     - minor
     - open, for the controller: the launch pulse's counts come from the extracted macro's times at every corner
   * - 9
     - The 1.2 ns of the carry was not shown.
     - minor
     - fixed: the ``delay`` bench prints the extracted delay at every corner (note *Matched delay and launch buffer*)
   * - 10
     - "Identical inverters on each path" no longer holds along a path.
     - minor
     - noted: the inverters are identical between the two paths, not along a path
