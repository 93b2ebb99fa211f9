Design review
=============

The plan was read before any design work by reviewers who had no part in it, working by hand from the
requirements and the plan. They found the nine faults below. Each fix is in the circuit, and each fault has a bench
or a run in the project. Figures are from ``signoff sim`` on the schematics with ``--samples 0`` at the commits that
``README.md`` names. Two parts are not covered yet: the Python model's time integration from the release step (R2,
pending ``model_agreement``), and a limit on the release step over mismatch, which ``osc`` prints in every sample but
no row judges (R2).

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
       ``function_mismatch`` (600 to 806 mV in the CI run on commit 70a9e13). The model's time integration from the same step is not built yet (pending
       ``model_agreement``).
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
