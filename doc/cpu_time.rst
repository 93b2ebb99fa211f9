CPU time
========

The whole-circuit transients set the length of CI. Each of them runs the controller's RTL through d_cosim, and
ngspice then cuts the transient's truncation tolerance (trtol) from 7 to 1 for every device in the circuit, which
more than doubles the timepoints (16456 against 6930 accepted in the first 0.5 ms of ``osc`` at tt). Two other
settings were tried there and left out. Clock edges of 20 ns in place of 5 ns saved 16 % of the timepoints but no
CPU time, and a largest step of 2 us in place of 1 us changed neither. The decks of ``osc``, ``trim`` and
``drift`` therefore set ``xtrtol=7``, the default that ngspice uses without XSPICE devices. The runs are also
shorter. ``osc`` stops at 3 ms, after ready (512 clocks after en, at 2.67 ms), and measures frequency, swing, THD
and power over the last millisecond. ``trim`` and ``drift`` stop at 2.5 ms and read the frequency over the last
0.5 ms. ``powerdown`` steps at up to 1 us instead of 10 ns, because it averages the supply current over 50 us and
the clock edges are breakpoints anyway.

Accuracy of the shorter runs
----------------------------

Each pair below ran on the same netlist, the old settings first. The ``osc`` pair ran on the schematics at commit
db11fdb. The ``trim`` and ``drift`` runs (one ngspice process each, from the benches' own code) ran on the working
tree on 2026-12-25 before commit 2f8498f, and ``powerdown`` on the working trees of the table below.

.. list-table::
   :header-rows: 1

   * - Run
     - Old settings
     - New settings
     - Change
   * - ``osc`` at tt, frequency
     - 9275.49 Hz (6 ms, trtol 1)
     - 9275.67 Hz (3 ms, trtol 7)
     - +0.002 %
   * - ``osc`` at tt, swing
     - 927.88 mV
     - 927.97 mV
     - +0.01 %
   * - ``osc`` at tt, power
     - 17.852 uW
     - 17.831 uW
     - -0.12 %
   * - ``osc`` at tt, wake-up, ready, release step
     - 0.785 ms, 2.6685 ms, 675 mV
     - 0.785 ms, 2.6685 ms, 676 mV
     - under 0.1 %
   * - ``osc`` at tt, THD and h3
     - -27.64 dBc, -27.89 dBc
     - -27.65 dBc, -27.89 dBc
     - 0.01 dB
   * - ``osc`` at tt, commit 2f8498f, frequency and swing
     - 9666.0 Hz, 894.0 mV
     - 9666.3 Hz, 894.05 mV
     - +0.003 %, +0.006 %
   * - trim run, code 8, 27 C
     - 9806.28 Hz (3.5 ms, trtol 1)
     - 9806.16 Hz (2.5 ms, trtol 7)
     - -0.001 %
   * - trim run, code 9, 27 C
     - 10058.2 Hz
     - 10058.4 Hz
     - +0.002 %
   * - drift run, code 8, 0 C
     - 9794.84 Hz (3.5 ms, trtol 7)
     - 9794.54 Hz
     - -0.003 %
   * - drift run, code 8, 70 C
     - 9832.79 Hz (3.5 ms, trtol 7)
     - 9832.39 Hz
     - -0.004 %
   * - ``powerdown`` at tt, idd
     - 0.7049 nA (10 ns step)
     - 0.7067 nA (1 us step)
     - +0.25 %
   * - ``powerdown`` at fast, idd
     - 4.2403 nA
     - 4.2423 nA
     - +0.05 %

At slow (ss, 1.62 V, 0 C) on the db11fdb schematics, a 6 ms run with trtol 7 gives the same frequency over
2.0 to 2.5 ms as over its last millisecond within 0.004 %. The old 0 C and 70 C drift runs at trtol 1 were not
completed, so those two rows compare the window only. Drift from the new runs is 55.1 ppm/C (55.3 ppm/C from the
3.5 ms windows).

Note that ``osc`` needs the swing settled before its last ten cycles (from about 1.9 ms), so a wake-up of more
than about 1.8 ms fails the run with "swing has not settled" and the stop time must then grow with it.

CPU time of each bench
----------------------

Each bench was run with ``/usr/bin/time signoff sim signoff/hound.toml BENCH --corner CORNER --samples 0`` on
the working tree on 2026-12-25 (commit 2f8498f with the bench changes above, ``trim`` before that commit), on the
8-core development machine while other simulations were running, so the figures can vary by up to 1.7 times from
run to run. CPU time is user
plus system time of the command and its children, and wall time is for the same command. Each ngspice run has
one thread. Benches marked "not rerun" keep the figures from commit 258253f.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt CPU (s)
     - slow CPU (s)
     - fast CPU (s)
     - Wall, longest corner (s)
     - Runs of ngspice a corner
     - ``minutes``
   * - osc
     - 224
     - 247
     - 219
     - 248 (slow)
     - 1 (3 ms from enable)
     - 15
   * - trim
     - 336
     - not rerun
     - not rerun
     - 339 (tt)
     - 2 at tt, up to 5 at slow and fast (2.5 ms each), the candidates and their corner runs side by side
     - 30
   * - drift
     - about 880 (its three runs)
     -
     -
     - about 500
     - 3 (2.5 ms each, side by side)
     - 25
   * - powerdown
     - 18
     - 15
     - 21
     - 21
     - 1
     - 3
   * - startup
     - 27, not rerun
     - 30, not rerun
     - 32, not rerun
     - 32
     - 1
     - 5
   * - loop
     - 3, not rerun
     - 2, not rerun
     - 3, not rerun
     - 3
     - 1
     - 2
   * - loopgain
     - 2, not rerun
     - 3, not rerun
     - 3, not rerun
     - 3
     - 1 (four codes)
     - 2
   * - pair
     - 1, not rerun
     - 1, not rerun
     - 1, not rerun
     - 1
     - 1
     - 2
   * - ladder
     - not run here
     -
     -
     -
     - 1
     - 2
   * - chain
     - not run here
     -
     -
     -
     - 1
     - 2
   * - logic
     - 1, not rerun
     -
     -
     - 1
     - Icarus, no corners
     - 2

The drift figure is not a ``signoff sim`` of the bench. It adds its three runs, made one at a time from the
bench's own code on the trim bench's netlist: 492 s at 0 C, 166 s at 27 C (the trim run at code 8), and about
220 s at 70 C, the share of a 3.5 ms run that took 305 s. Before these changes the same netlist took 826 s for
the trim run at code 8 and 1295 s at code 9, against 166 s and 170 s now. ``osc`` at tt took 584 s at commit
db11fdb with the old settings, against 123 s for the ngspice run alone with the new ones on the same netlist.
``make sim`` on a fresh clone of commit 2f8498f took 1006 s of CPU and 1020 s of wall time with the old ``osc``,
and 208 s and 209 s with the new one, the controller and the ladder's layout built first. On a fresh clone of
commit 3119f2d, with an empty HOME, ``make sim`` took 190 s of CPU and 191 s of wall time.

The ``minutes`` of each bench is its time-out for one run. It is set at three to five times the longest wall time
above, because a whole ``signoff run`` shares the cores between benches and mismatch samples, and the 0 C runs of
trim and drift are the slowest.

The whole CI run
----------------

``.ci/run`` on a clean clone of commit 3119f2d, with an empty HOME, on the 8-core development machine, with a few
AC runs of under a minute beside it, took 958 s of wall time and 6924 s (115 minutes) of CPU, user plus system time
from ``/usr/bin/time``, with the unit tests, the controller's builds, the ladder's layout and both configurations
in it. The spec check of ``signoff/hound.toml`` took 941 s and ``signoff/ladder.toml`` well under a minute. The
first cut's run on commit 70a9e13 took 2412 s and 262 minutes of CPU.

The wall time of each bench in that run is read from its run folders (first file written to last), so it includes
the time that a run shared the cores with the others. signoff runs eight simulations at a time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run folder (s)
   * - trim
     - 3 corners, each code 8 and then its candidates (and their corner runs) side by side
     - 771 (slow)
   * - osc
     - 3 corners and 8 mismatch samples at tt
     - 499 (a tt sample)
   * - drift
     - 1 (tt), three runs side by side
     - 315
   * - startup
     - 3
     - 42
   * - powerdown
     - 1 (fast)
     - 27
   * - loopgain
     - 3
     - 5
   * - loop, pair, chain (20 samples at 3 corners), logic
     - 3, 3, 60, 1
     - 2 or less

``trim`` sets the length of the run: its second round of runs can only start once code 8 has been measured.

With the model, reach and the flow
----------------------------------

The model adds two command benches. ``reach`` runs at each corner's process at 27 C and 1.8 V for nominal devices and
20 mismatch samples, 63 runs in all. Each run does the block benches in turn and then the model at every code. One
run at tt on an idle machine (working tree of 2026-12-25 on top of commit 60b2afc) took 36.9 s of wall time and
35.9 s of CPU: 15 s for ``ref_short`` (the reference's 450 us from a discharged state, where the switched
capacitor's edges set the time step), about 2 s each for ``pair_iv``, ``chain`` and ``stage``, 3 s each for
``ladder`` and the large-signal ``ladder_ls`` at the operating point, and the rest for the model. ``model`` runs
the same block benches at the corner, ``loopgain`` and ``noise``, beside one 2.5 ms transistor run at code 8, which
sets its length. ``flow`` took 55 s of wall time and 64 s of CPU alone.

.. list-table::
   :header-rows: 1

   * - Whole CI run, clean clone, empty HOME
     - Wall time
     - CPU, user plus system
     - Note
   * - commit bd66550
     - 36:58
     - 14766 s
     - two large-signal ladder runs in each model; a long serial sign-off run shared the machine
   * - commit 279ccd2
     - 31:48
     - 14117 s
     - one large-signal ladder run; the figures in ``README.md`` and ``doc/datasheet.md``
   * - commit 58be51e
     - 26:41
     - 12060 s
     - ``trim`` runs only the chosen code at the corner, two runs at a time, and ``drift`` two at a time;
       every figure of the tables in ``README.md`` and ``doc/datasheet.md`` came out the same as in the run of
       279ccd2

signoff takes its rows in the order of the locked limits, so the 63 runs of ``reach`` (the third row) hold most of
the eight job slots before ``osc`` starts. In the run of commit 279ccd2 the run folders spanned, first file to last:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run folder (s)
     - Sum of run folders (s)
   * - trim
     - 3
     - 1228 (slow)
     - 3536
   * - osc
     - 11
     - 655
     - 4785
   * - model
     - 3
     - 556
     - 1465
   * - drift
     - 1
     - 494
     - 494
   * - reach
     - 63
     - 76
     - 3280
   * - startup, chain (60), flow, powerdown, loopgain, loop, pair, logic
     - 3, 60, 1, 1, 3, 3, 3, 1
     - 61 or less
     - 423 together

The spans include the time that a run waited for a core, since the command benches ran more than one simulation
of their own beside signoff's eight slots, up to about 15 at once. With ``trim`` and ``drift`` at two runs at a
time the load stayed near 8 to 10, ``trim``'s longest folder (slow) spanned 1194 s, and the spec check of
``signoff/hound.toml`` took 1520 s against 2107 s before.

CI run of commit 2432108
------------------------

The whole ``.ci/run`` on a clean clone with an empty HOME took 19:10 of wall time and 8745 s of CPU on 8 cores
(``/usr/bin/time`` around it), with SIGNOFF OPEN on ``signoff/hound.toml`` and SIGNOFF PASS on
``signoff/ladder.toml``. The spec check of ``signoff/hound.toml`` took 1095 s. Against the run of commit 58be51e it
adds the amplitude loop's benches (``agc``, two 5 ms transients a corner, and ``agc_det``) and the controller's two
gate-level runs inside every ``osc`` run (about 50 s of CPU each). The run before it, on commit 1820a88, took
20:22 and 9336 s and failed, because ``osc`` then required an exact count from the controller's gate netlist,
which three of the eight mismatch samples missed.

CI run of commit 69758b6
------------------------

This run connected the amplitude loop in the macro. The whole ``.ci/run`` on a clean clone with an empty HOME was
stopped after 43 minutes of wall time, while the last ``agc_det`` mismatch samples were running and before the
fault stage, because the regulated model had missed model_agreement and the loop was to be taken out of the macro
for the landing. The whole-circuit transients run about twice as long as before with hound_quad and hound_agc in
them. From its folders' times, ``osc`` at the three corners and its eight samples spanned 19 minutes beside the
other benches, ``trim`` 11 and ``model`` 10 minutes; ``agc`` (transients of 2.4 and 2.0 ms with the 200 kHz
clock) took about 8 minutes a corner in ``signoff sim`` on a loaded machine. The bench time-outs were raised to three times these spans or more (``osc`` 75, ``trim``
120, ``drift`` 90, ``model`` 90, ``reach`` 60, ``agc`` 60, ``agc_det`` 45 minutes) before that run.

CI run of commit 1b5dfcd
------------------------

With the amplitude loop's blocks on their own benches and out of the macro, the whole ``.ci/run`` on a clean clone
with an empty HOME took 34:31 of wall time and 212 minutes of CPU on 8 cores (``time`` around it), with SIGNOFF OPEN
on ``signoff/hound.toml`` (38 of 44 spec items, the six open ones pending; 5 of 5 faults caught) and SIGNOFF PASS on
``signoff/ladder.toml``. The spec check of ``signoff/hound.toml`` took 1672 s and its faults 371 s. Against the
run of commit 2432108 it adds ``agc`` (transients of 2.4 and 2.0 ms with the 200 kHz clock at each corner),
``agc_det`` at the corners and over eight samples, ``quad_fe`` and ``gain_law``. It misses the aim of 30 minutes.

