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

The note *Reliability over temperature and supply*, attempt 4, puts an inverter at each input of the stage, so that the stage passes an edge without inverting it. The review on 2026-12-23 took the specification (*TOPSAL architecture* and the locked limits) and the changed plan alone and worked concrete cases through them. It ran no simulation. The stage is not drawn, and each finding must be settled before it is.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - No.
     - Finding
     - State
   * - 1
     - The plan has no SG13G2 sizes, and no stage studied meets the ``ber`` row there. Taking the stage on one kit only splits the generators and the model.
     - open: the study found no SG13G2 design under 6 %; one topology for both kits is kept until it does
   * - 2
     - The chain sigma halves (49.7 to 25.2 ps on SKY130), so the 0.2 of ``skew_ratio`` allows about 5 ps, 0.16 ps a stage, and every stage carries the same edge, so per-stage offsets add coherently. The final arbiter's 3 ps aim and the stage's own skew rows must be restated against it.
     - open
   * - 3
     - A smaller race sigma at the 6th stage with unchanged intermediate offsets pushes the intermediate decisions toward a constant of the die.
     - the study's model runs use ideal intermediate arbiters, so the BER figures do not come from their offsets; the offsets' share must be recorded once they are drawn
   * - 4
     - The feed-forward budget gains one gate in stage 7, and stage 8's own input inverter counts only if the margin is taken at its node ``a``. The race now passes the mux nfet, whose gate is the select. The matched delay must be sized again and the ``ffblock`` bench must cover the select rising and falling.
     - open: the end point of the margin must be decided before the block is built
   * - 5
     - Races under 0.03 ps at the 6th stage rise from about 0.11 to 0.22 % of blocks, over the specification's basis of fewer than 0.1 %.
     - open: the BER share of late decisions must be recorded at the new fraction
   * - 6
     - Reset is slow: ``m`` rises through the mux nfet to about VDD less a threshold before the long mux pfet completes it, and the 12:1 output inverter then pulls down weakly, through 32 stages and four matched delays.
     - open: a reset time at ss must fit the controller's launch-low time
   * - 7
     - Every ``a`` and ``m`` node rests high, while stage inputs and outputs rest low. ``topsal_dummy`` must tie its inputs to ``vss``.
     - open
   * - 8
     - The 3.6 % rests on one seed and 64 copies at schematic level.
     - a second seed is in the note; extracted figures over several seeds are needed before the choice
   * - 9
     - The planted uniformity fault must name the race-carrying mux nfet and be sized again, and the layout faults must be regenerated for the new geometry.
     - open: the faults are not built yet
   * - 10
     - The matched delay keeps its even count, but its inverters carry both edges, and its random skew is now comparable to the stage sigma.
     - open
   * - 11
     - The crossover window's mirror rule holds for ``a_t`` and ``a_b``, and its load balance must be redone for the new node.
     - open: issue *Switch stage redrawn*
   * - 12
     - The model fits the rising-input columns alone, which the stage table now states. The stage gains two devices a half, so ``energy`` and ``core_area`` must be estimated again, and the arbiter rows need the new edges.
     - the model and the stage Monte Carlo handle a non-inverting stage (tests ``stage_mc-6.1`` to ``6.5``); the rest is open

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

