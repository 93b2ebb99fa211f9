Design review
=============

The plan was read before any design work by reviewers who had no part in it, working by hand from the
requirements and the plan. They found the nine faults below. Each fix is in the circuit, and each fault has a bench
or a run in the project. Figures are from ``signoff sim`` on the schematics with ``--samples 0`` at the commits that
``README.md`` names. One part is not covered yet: a limit on the release step over mismatch, which ``osc`` prints
in every sample but no row judges (R2).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With GBW 3 MHz and a noise gain near 38 the inverting stage lags 7 to 8 degrees at 10 to 12 kHz, which raises
       the ladder's critical gain to 37 to 40 against a stage gain of 33. The loop gain is then 0.82 to 0.93 and
       nothing oscillates, at any corner.
     - high
     - Stage gain 57 (Rf is 56 units of Rin) and GBW 4.4 MHz, sized on the whole loop at code 15 with the follower,
       node and resistor loads included.
     - ``loop`` prints the stage's closed-loop gain and lag at 10 kHz (``stage_gain``, ``stage_phase_deg``).
       ``loopgain`` opens the whole loop at drive and prints the gain at its 180 degree point at codes 0 and 15
       (``gain_code0``, ``gain_code15``, rows ``loop_gain_code0`` and ``loop_gain_code15``, at least 1.10): 1.30
       and 1.22 at tt, 1.21 and 1.11 at fast. ``function_tt`` on ``osc``: 9668 Hz at tt.
   * - R2
     - The envelope grows by e only every 550 to 700 us, so a 10 mV release step reaches 90 % of the final amplitude
       2.2 to 2.6 ms after release, and offsets of random sign set that step.
     - high
     - Until release, hound_gain holds drive at vss with the op-amp's output stage off, so the start step is the
       whole distance from vss to the stage's operating point, with a fixed sign.
     - ``osc`` prints ``wakeup_ms`` (0.89 ms at tt, 0.96 ms at fast) and the release step ``release_step_mv``
       (696 mV at tt, 587 mV at slow, 826 mV at fast) at every corner and in each of the eight mismatch samples of
       ``function_mismatch`` (600 to 806 mV in the CI run on commit 70a9e13). The model integrates the ladder in
       time from the same step and prints its own ``wakeup_ms`` on ``model``.
   * - R3
     - With the wide device of the dVGS pair on vss, the SC node settles at U_T ln K, so I_PTAT is 0.71 of plan and
       the frequency goes as 1/n of the ladder pairs.
     - high
     - The wide device and the three ladder pairs have their bodies on their own sources (isolated p-wells).
     - ``startup`` prints ``iptat_na`` (23.7 nA at tt, 23.8 nA at slow, 24.4 nA at fast) and ``vsc_mv`` (81, 74
       and 92 mV) at every corner. ``drift`` at tt (440 ppm/C). ``trim`` at slow and fast.
   * - R4
     - At fast, 70 C with en low, the output follower's source is pulled to vss while its gate sits above, so the
       native device conducts microamps; the main follower has the same path through Rin and Rf.
     - high
     - A pfet_01v8 header in series with the drain of every native device, off in power-down. The output's pull-down
       sits behind the header. The reference's start-up branch is disabled by run.
     - ``powerdown`` at fast prints each native group's drain current (``native_follow_na``,
       ``native_replica_na``, ``native_outbuf_na``, each under 0.01 nA) beside ``idd_na`` (2.98 nA).
   * - R5
     - With the clock running in power-down, the controller's leakage and clock power take 70 to 110 nA of the
       100 nA limit.
     - medium
     - clk is gated by en in one NAND2 at the pin, so nothing is clocked in power-down, and en low clears every
       flip-flop.
     - ``powerdown`` runs the controller's gate netlist at transistor level and prints its own supply current
       (``ctrl_idd_na``, 2.44 nA at fast) from a second copy on its own supply source.
   * - R6
     - Only the synchroniser had an asynchronous clear, so the counter could power up past its terminal count, assert
       release and ready early, and keep ready high through power-down; in Icarus the counter stayed unknown.
     - medium
     - en low clears every controller flip-flop asynchronously; release and ready are ANDed with run.
     - The controller's self-checking bench (power-up with en low, the counter forced to its terminal count, a
       one-clock en pulse after ready) and its reset test. The ``logic`` bench is built; the rows ``logic_bench``
       and ``logic_reset`` are judged by it.
   * - R7
     - The loop broken in the inverting stage crosses unity near GBW/40, so reporting that crossing as GBW fails the
       1.5 MHz row for a good op-amp. The reference's branch current carries about 10 % of 200 kHz ripple, so a 2 %
       settling window never closes.
     - medium
     - ``gbw_mhz`` comes from the op-amp's own differential gain in the same AC run, and start-up settling is judged
       on the current averaged over each clock period.
     - ``loop`` (``gbw_mhz``, 4.42 MHz at tt, and ``phase_margin_deg``). ``startup`` (``settle_us`` on the
       per-period average, 140 us at tt and 150 us at slow).
   * - R8
     - The trim step is 1/(32 + code), 1.56 % at code 0 and steeper where the amplifier's lag grows with alpha, and a
       trim that only computes the code can land 2.9 % off where the neighbour gives 0.3 %.
     - medium
     - The trim runs the computed code and its neighbour and keeps the better.
     - ``trim`` (``error_pct``) at every corner. ``loopgain`` prints the end steps at every corner from the 180
       degree frequency at codes 0, 1, 14 and 15 beside the 1/(32 + code) law (``step_code0_pct``,
       ``step_code0_law_pct``, ``step_code15_pct``, ``step_code15_law_pct``). At tt they are 2.70 % and 1.76 %
       against 3.13 % and 2.17 %, shallower than the law because the stage's lag grows with frequency. These are
       small-signal steps. ``trim`` gives 0.83 % at tt, 5.05 % at slow and 2.79 % at fast.
   * - R9
     - A 6 ms whole-circuit run takes 5 to 15 minutes of CPU, so the long transients alone would take about
       45 minutes of CI.
     - medium
     - Only ``osc`` runs 6 ms from a true start. ``trim`` and ``drift`` run 3.5 ms each from enable, and run their
       simulations side by side, one ngspice thread each.
     - CPU time of each bench at each corner, including ``osc`` at slow (837 s), and of one whole ``signoff run`` in
       CI (2412 s wall, 262 minutes of CPU on 8 cores), in ``doc/cpu_time.rst``.

Second review
-------------

A second reading of the plan and the specification found two more cases. Each was run on the shortest bench that
shows it, one block or loop at one corner, before anything was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 30

   * - #
     - Case
     - Outcome
     - Fix
     - Test or run
   * - 1
     - Above 100 kHz the ladder capacitors carry drive back to node3 with a gain near 0.7 and Rin carries vf almost
       whole to the inverting input, so the op-amp sits in a second loop with a feedback factor near 0.7 that the
       stage's own margin bench leaves out. It held: with the first-cut op-amp the loop bench, broken at the
       op-amp output with both Rf and the ladder closed, gave -15.7 degrees at 1.66 MHz at tt, and ``osc`` at tt
       oscillated at MHz instead of 10 kHz.
     - held, fixed
     - The output stage runs at 94.5 x I_PTAT (about 2.3 uA) and the nulling resistor is 300 um of res_high_po;
       margin through the ladder is 72 degrees at tt, 72 at slow and 66 at fast.
     - ``loop`` closes the whole oscillator at code 8 as a second copy broken at the op-amp output, prints
       ``phase_margin_ladder_deg``, ``ladder_cross_mhz`` and ``ladder_crossings``, and reports
       ``phase_margin_deg`` as the lesser of the stage's and the ladder loop's margins, so the locked row
       ``opamp_phase_margin`` (at least 60 degrees) judges both. The project's own row ``opamp_ladder_margin``
       judges ``phase_margin_ladder_deg`` on its own.
   * - 2
     - Rf, about 10 MOhm of res_high_po, has about 1 pF to substrate spread along it; as one instance with
       capacitance at its ends the benches see neither its lead at 10 kHz nor its cost to the stage's margin.
     - already handled
     - Rf is 56 series units of Rin's 200 kohm resistor, each with the kit's area capacitance and the extraction
       rules' sidewall value at every node, and Cf across Rf cancels the lag it adds at the stage's crossover.
     - Every bench that feeds a row uses hound_gain as it is (``loop``, ``loopgain``, ``osc``, ``trim``,
       ``drift``), so the distributed capacitance is in every figure. ``loop`` prints ``stage_phase_deg``, the
       stage's own phase at 10 kHz (4.6 degrees of lag at tt). The estimate of the sidewall value itself is
       checked only after extraction, which is not built yet.

Third review
------------

The first cut was reviewed again once it met every built row on its schematics (R10 to R14), and the revised plan
after it (R15 to R19). Each case below has its run. Unless a row names another, figures are from ``signoff sim`` with
``--samples 0`` on the circuit of commit 3119f2d, with hound_ladder extracted from its drawn layout; the mismatch
figures, ``trim``, ``drift``, the model's rows (R17) and the CI time are from the whole CI run that ``README.md``
names (commit 279ccd2), and R18's runs are listed in ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - Eight mismatch samples at tt spread 7.1 % sigma at code 8, set by four small mirror stages between the
       reference's PMOS mirror and the pair tails, and code 8 sat 9.04 kHz on slow process.
     - high
     - One mirror stage a side. The reference's PMOS units are 30/12 (360 um2), and its vbn leg feeds a diode of
       24 units of 2/8 inside hound_ladder, of which each tail is 32 + code units with the trim groups switched in
       their drains. The ladder capacitors are 31 um squares, which puts code 8 at 27 C and 1.8 V evenly about
       10 kHz on slow and fast process (``trim`` prints ``f_code8_hz``).
     - ``chain``, a DC bench of the reference's mirror, its vbn leg and the ladder, prints ``ratio`` (the tails'
       mean against I_PTAT); row ``bias_chain_mismatch`` (sigma/mean over 20 samples at every corner, at most
       2 %): 0.90 % at tt, 0.97 % at slow, 0.84 % at fast. ``function_mismatch`` on ``osc``: the eight samples
       span 9.62 to 10.34 kHz, a sigma of 2.3 % about 9.95 kHz, against the 2 % goal. ``trim`` at 27 C and 1.8 V:
       10.00 kHz at tt, 9.48 kHz on slow and 10.64 kHz on fast process. ``trim_reach`` waits for the model.
   * - R11
     - The loop's 180 degree frequency moved about 3.5 % and I_PTAT about 1.5 % over the supply range, because the
       master, turn-around, tails and reference legs had drains that followed vdd or vdd/2.
     - medium
     - Every PMOS leg of the reference has a pfet_01v8_lvt cascode with its gate on pgate, and the ladder's diode
       and each tail an nfet_01v8_lvt cascode with its gate on vbn, leaving the units about 0.1 V of drain (93 to
       104 mV, tail node 347 mV or more at slow). The op-amp's mirror load and output device are low-threshold, so
       its input pair keeps its drain at 1.62 V.
     - ``loopgain`` prints ``f180_supply_pct`` (code 8 at 1.62 and 1.98 V against 1.8 V, I_PTAT held): 0.47 % at
       tt, 0.55 % at slow, 0.40 % at fast, row ``loop_f180_supply`` (at most 1 %). ``startup`` prints
       ``iptat_supply_pct``: 0.070 %, 0.041 % and 0.060 %, row ``iptat_supply`` (at most 1 %). The 0.5 % goals
       are stretch rows; ``doc/crossings.rst`` lists where they are missed.
   * - R12
     - The pairs were 8/2 at 0.75 I_PTAT against the reference's 10/4 at I_PTAT, so n did not track.
     - medium
     - Each pair side is two fingers of 4.165/4, the reference's unit at its current density for the 0.833 x
       I_PTAT that each side carries at code 8.
     - ``drift`` at tt: 70 ppm/C, against 440 ppm/C on the first cut. ``pair_iv`` prints the slope factor of the
       reference's 10/4 unit (``n_unit``), of one pair finger at its current (``n_finger``) and of the pair's
       tanh (``n_pair``): 1.532, 1.539 and 1.549 at tt.
   * - R13
     - The loop's small-signal gain at 180 degrees spread 1.11 to 1.40, so the excess gain is absorbed by heavy
       compression, which pulls the frequency 34 to 38 % and gives about -28 dBc of THD.
     - medium
     - Partly done. The spread is set by the stage's lag. The op-amp's closed-loop bandwidth alone gives about
       8 degrees at 10 kHz (57 x 10 kHz against 4.4 MHz, an estimate), growing with the code's frequency, while
       the passive terms (Cf's pole against Rf's distributed lead) move with the resistor and capacitor corners.
       Smaller and larger Cf trade one spread against the other: ``loopgain`` at the three corners on the circuit
       of commit db11fdb gave a max/min over corners and codes of 1.29, 1.25 and 1.24 for Cf sides of 8, 9.74 and
       11.5 um. A faster op-amp costs current that the 18 uW goal does not leave (GBW 5.3 MHz cost 0.7 uA and left
       62.7 degrees through the ladder at slow, for a spread of 1.22). Halving the main follower's current to pay
       for a 6.5 MHz op-amp took the spread over codes out (1.42 and 1.39 at tt for codes 0 and 15) but left the
       spread over corners at 1.18 to 1.23, and the stage's margin at slow fell to 35 to 53 degrees. Most of the
       corner spread is passive: on the circuit of commit 3119f2d, at code 0 the ladder's transfer at the loop's
       180 degree point differs by 8.3 % and the stage's gain by 4.7 % between slow and fast, with 2.7 degrees
       less lag at slow, where Rf's distributed lead grows with the resistor and capacitor corners. Cf and Rf
       stay as they were (9.74 um and 56 units), so the excess gain was not lowered.
     - ``loopgain`` at codes 0 and 15 (rows at least 1.10): 1.33 / 1.24 at tt, 1.42 / 1.35 at slow,
       1.24 / 1.14 at fast. THD at out stays near -28 dBc (-28.1, -27.6 and -29.1 dBc). ``osc`` prints ``thd_dbc`` and ``h2_dbc`` to ``h5_dbc`` from the transistor waveform,
       measured by ``model.measure.distortion`` (tests in ``tests/test_measure.py``). ``model`` prints the pull
       from the small-signal zero-phase frequency to the oscillation: -26.8 % at tt, -29.5 % at slow, -22.4 % at
       fast.
   * - R14
     - CI took 40 minutes and 262 CPU-minutes, osc alone 170 CPU-minutes.
     - medium
     - Every whole-circuit deck sets ``xtrtol=7`` (ngspice had cut trtol to 1 for the controller's XSPICE bridges),
       ``osc`` runs 3 ms, ``trim`` and ``drift`` 2.5 ms, ``trim`` runs its corner runs beside its candidates, and
       ``make sim`` runs ``osc`` once on nominal devices.
     - ``doc/cpu_time.rst`` with every bench and the whole CI run: 958 s of wall time and 115 minutes of CPU,
       against 2412 s and 262 minutes.
   * - R15
     - Pairs of two 10/4 units a side put about 95 fF on each node, so the ladder alone would need 33.5.
     - high
     - One unit's worth of gate a side (8.33/4 in two fingers, ABBA with dummies), drawn with 38 fF of wiring on
       n1 and n2 and 15 fF on node3.
     - ``ladder`` on the schematic, then on the extracted ladder in ``signoff/ladder.toml`` (SIGNOFF PASS):
       critical gain 30.70 at tt, 31.03 at slow, 30.55 at fast (locked at most 33), against 30.3 at tt on the first
       cut's schematic with its estimated wire loads. At 0.033 a femtofarad on every node that is about 12 fF a node
       more, within the 50 fF budget. ``loopgain`` at fast, code 15: 1.14.
   * - R16
     - Fast process at 70 C and 1.62 V might add the supply terms to a trimmed error near 7 %.
     - medium (not held)
     - None needed.
     - ``trim`` at ff, 1.62 V, 70 C gives 2.21 % and at ss, 1.98 V, 0 C 1.28 % (``doc/crossings.rst``), both within
       the 3 % goal, so neither runs in CI.
   * - R17
     - A describing-function model of an ideal ladder lands 2 to 3 % low.
     - high
     - The model (``model/``) takes every input from block benches at the same corner: the loaded, extracted
       ladder at codes 0, 8 and 15 (node and vref phasors at 10 and 15 kHz) and in one large-signal run, the
       stage from node3 and from vref to drive (``stage``), the pair's tanh (``pair_iv``), the chain's ratio at
       every code (``chain``) and I_PTAT from a short transient of hound_ref (``ref_short``). Every pair is
       compressed at its own amplitude, and vref's pick-up from node 1 is kept. The static tanh alone still lands
       3.7 % low at tt, so the first pair's large-signal admittance is calibrated on one run of the ladder
       (``ladder_ls``) at the loop's own operating point and third harmonic (``doc/failures.rst``).
     - Project rows on ``model`` (at most 0.5 % at every corner): critical gain 0.11, 0.04 and 0.17 %, 180 degree
       frequency 0.11, 0.07 and 0.15 %, loop gain at code 0 0.03, 0.05 and 0.12 %, at code 15 0.18, 0.43 and
       0.01 % at tt, slow and fast. Then ``model_agreement`` (at most 3 %): 0.73 % at tt, 0.45 % at slow and
       0.56 % at fast, where the excess gain is lowest. ``reach`` at the 60 samples: worst 1.48 %. Tests of the
       model code with known answers are in ``tests/test_model.py``.
   * - R18
     - With the clock held low for 100 us while running, the reference collapses and the oscillator restarts
       without the release hold.
     - medium (held in part)
     - The datasheet requires the clock to run while en is high and tells the user to cycle en after a gap,
       because ready stays high while the bias has decayed. No missing-clock detector was added.
     - ``clock_gap`` at tt (``doc/crossings.rst``): I_PTAT falls to 20.3, 10.1 and 2.0 nA in gaps of 20, 100 and
       500 us and ready never falls, but the circuit recovers on its own, the swing within 0.28 ms and the
       frequency within 1 % in 0.19 to 0.58 ms. The case's 2.6 ms recovery did not occur at tt; slow and fast
       were not run.
   * - R19
     - The model's runs, reach over 60 samples and the flow would push CI past 30 minutes.
     - medium
     - As R14, and reach's I_PTAT from a short transient of hound_ref alone (``ref_short``), one large-signal
       ladder run a model, the chain's codes in one DC sweep, and the model fault aimed at reach on nominal
       devices (three runs). ``trim`` runs only the chosen code at the corner, and ``trim`` and ``drift`` run two
       simulations at a time, so that the machine keeps about one simulation a core.
     - The whole CI run of commit 58be51e on 8 cores: 26:41 of wall time and 12060 s of CPU
       (``doc/cpu_time.rst``), against 31:48 and 36:58 before the last changes.

Fourth review
-------------

The plan for a regulated amplitude, the quadrature output and a clock monitor was reviewed before its blocks were
built (R20 to R24). The first amplitude loop, a peak detector on drive, was built and judged on its own benches
and was not connected, because it settled in 3 ms. The rows below keep its figures from ``signoff sim`` at commit
ff7083b, with the later state in the last column where the fifth review's loop settles them. R22 and R24 stay
open for the quadrature output and the clock monitor.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R20
     - The envelope integrates the loop-gain error (an e-fold every 0.24 ms at a loop gain of 1.42, 0.64 ms at
       1.14) and pair 1's residual compression leaves a slow pole, so a pure integrator crossing at 100 to 300 Hz
       overshoots 32 to 68 % and settles in 4.5 to 8 ms. At the low end of a 35 % range the loop gain is 0.74 to
       0.92 and the oscillation decays.
     - high
     - Proportional and integral control, the proportional term on a follower's output resistance because a
       res_high_po zero does not fit, vctl preset by a servo on a copy of the shunt during the hold. The plan's
       fast-attack path killed the oscillation in every form tried and is left out. Open: the loop settles in 3.3
       to 3.6 ms, because a single-phase detector's ripple limits its bandwidth; a settling of 1 ms asks for a
       crossover near 1 kHz, which the plan's own 100 to 300 Hz does not give either.
     - ``agc`` at tt, slow and fast: overshoot 15.0, 0 and 16.2 % (row at most 10 %), undershoot to 84, 99 and
       61 % of final (row at least 50 %), settling to 2 % in 3.3, 3.5 and 3.6 ms (row at most 1 ms), to 10 % in
       2.46, 2.76 and 2.96 ms (row at most 2.2 ms, the wake-up row's budget after release). Missed rows are
       pending. The macro's wake-up is not run with the loop, since it is not connected.
   * - R21
     - drive's level carries the followers' offset times the stage gain (600 to 806 mV over eight samples), so a
       detector against a fixed tap regulates the wrong quantity.
     - high
     - drive reaches the detector through a MIM, centred on vref by a pseudo-resistor, and the MIM's input sits on
       vr during the hold. The target is inside the detector: 15 units of its device on vref.
     - ``agc_det``: the detector balances at 163, 152 and 183 mV peak of drive at tt, slow and fast (row 147 to
       235 mV, which gives 250 to 400 mVpp at out), with a slope of 0.67 mV of error per mV. ``agc``: out settles
       at 263 to 303 mVpp. The swing over the eight samples on ``osc`` is not run with the loop. The planted fault
       agc_target_units_short (5 target units instead of 15) balances at 116 mV at tt (``signoff sim`` of
       ``agc_det`` on commit 2c3a043 with the patch applied) and is caught by ``agc_balance`` in the CI run of
       commit 11871ec.
   * - R22
     - hound_quad built on a copy of hound_opamp and hound_outbuf would take the macro to about 22.6 uW with qen
       high.
     - high
     - Size the summer's op-amp for its own load and run the out and outq followers near 0.4 uA.
     - Not built. ``osc`` now counts the controller's switching power: 18.07 uW at tt, of which 0.075 uW is the
       controller's (``signoff sim osc`` at commit 2fc7da7).
   * - R23
     - An amplitude set from a divider tap follows vdd while the pairs' linear range follows temperature, which
       leaves about 210 ppm/C of drift from the pull at a fixed code.
     - medium
     - The detector compares the mean current of one unit driven by the coupled drive against 15 identical units
       at rest, so it balances where I0(A/nU_T) equals 15 whatever the temperature.
     - ``agc_det``: 152, 163 and 183 mV at 0, 27 and 70 C on the corners' process and supply, 1.20 times from 0 to
       70 C against 1.26 for nU_T alone. ``drift`` and the model's ``pull_pct`` are not run with the loop.
   * - R24
     - After a 500 us clock gap ready returns after the release count while the swing is still far from final.
     - medium
     - A missing-clock detector whose flag clears the controller like en low, so the whole sequence runs again.
     - Not built.

Fifth review
------------

The fourth revision of the plan (a detector from the ladder's quadrature phases, a deep triode shunt, an attack
path, hound_quad's front end) was reviewed before it was built (R25 to R29), and a behavioural run of its loop on
the project's cells found two more cases (R30, R31). All seven are built, each with its bench, and the failures met
on the way are in ``doc/failures.rst`` under "Amplitude loop on d and q". The block benches' figures are from the CI
run of commit 1b5dfcd, the macro's with the loop from the CI run of commit 69758b6, which connected it in
``ip/hound.spice`` with 36.2 um ladder capacitors and was stopped after 43 minutes, before its fault stage. That run met every locked row of the macro it reached but
one: the regulated model's frequency lay 6.9, 9.4 and 5.6 % over the transistors' at tt, slow and fast, against
the 3 % of model_agreement. So the loop is not connected on main, and the key hound_agc_macro stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R25
     - At release drive runs to five times the target, the held peak detector reports it long after it has gone,
       and the 37 % range of the lvt shunt lets the excursion decay by only e every 0.9 ms.
     - high
     - hound_quad's d and q into a square-law detector of d^2 + q^2 (source-coupled pairs, with the common
       mode removed by pairs on half-signal nodes), hound_gain's native triode shunt, which reaches a loop gain of
       0.44 to 0.58, and an attack path that drives vctl to vdd while the amplitude is over about twice the target.
     - ``agc`` from release at codes 0 and 15 (CI run of commit 1b5dfcd): overshoot 1.9 and 2.0 %, smallest
       swing 70 and 85 % of final, within 10 % after 0.86 and 0.60 ms, within 2 % after 1.28 and 1.18 ms (row 1 ms)
       at tt and slow; at fast code 15 the swing creeps after the attack and the rows are not measured (pending).
       ``osc`` with the loop connected (CI run of 69758b6): wake-up 0.89, 0.91 and 1.51 ms.
   * - R26
     - With hound_quad and the detector the macro would draw about 20.2 uW at tt.
     - high
     - The main follower at 1.06 uA and the output buffer at 0.44 uA. Rin and Rf keep their units, because three
       times the resistance made Rf a distributed line with 84 degrees of lag (``doc/failures.rst``).
     - ``osc`` at tt with hound_quad (1.28 uA) and hound_agc connected: 14.66 uW against the 20 uW row.
   * - R27
     - drive's level moves with the stage's gain, and a coupled d passes every such step, so the attack refires
       on its own steps.
     - high
     - d and q are made from n1 and n2, which sit on vref, never from drive.
     - ``agc`` and ``osc``: the swing settles after one attack at every corner and code run.
   * - R28
     - A subthreshold ln cosh detector gives a few mV against mV of offset.
     - high
     - Square-law pairs of 0.42/32 near moderate inversion on d and q at drive's amplitude, so that each pair's
       common source moves by tens of mV.
     - ``agc_det`` over eight mismatch samples at tt: balance 124 to 183 mV against 147 to 235 mV, attack
       threshold over balance 2.35 to 3.44 and past the bench's ramp in two samples. Missed, pending.
   * - R29
     - A 3 % preset sits 25 points off the cut that code 0 needs, and a 5000 rad/s crossover leaves 1.3 to
       1.6 ms of settling.
     - high
     - The preset servo sets a copy of the shunt to two Rin, a loop gain about 20 % under full. Proportional
       and integral control act on the detector's error current, and the integrator is held during blanking and
       attack and limited by its rails.
     - ``agc`` (CI run of commit 1b5dfcd): after a 21 % step in the target current at code 0 the amplitude
       moves 16.5 and 18.2 % and settles to 2 % in 0.21 and 0.25 ms at tt and slow, a crossover of 8160 and 8780
       rad/s (2.2 over the 10 to 90 % rise). Open: the recovery after the attack, which the integrator makes alone.
   * - R30
     - The release step reaches n1 and n2 as a spike that a d^2 + q^2 detector reads as several times the
       target, and an attack armed at 1.15 times the target limit-cycles.
     - high
     - Blanking of about 60 us after release, the attack armed until the amplitude has stood under the target
       for a quarter cycle, and its threshold near twice the target, which the transistor loop needed (an attack
       at 1.57 times dug the swing to 56 % at fast).
     - ``agc_det``: attack threshold over balance 2.37, 2.38 and 2.35 at tt, slow and fast.
   * - R31
     - n1 and n2 carry their pairs' offsets times the weights; DC-coupled d and q ripple at f.
     - medium
     - d and q are coupled with equal corners onto every gate node, the reference gates too, through 100 fF
       switched-capacitor resistors.
     - ``agc_det``: ripple of the detected A^2 of +-8.5, +-10.4 and +-8.2 % with d and q in quadrature and
       +-25.4 to +-25.6 % with 10 degrees of error. ``osc`` with the loop connected: THD at out -40.9, -39.6 and -40.1 dBc at tt, slow
       and fast (-28 dBc without the loop).
