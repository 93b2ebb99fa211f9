Crossings
=========

The three corners of the specification put slow process with low supply and cold, and fast process with high
supply and hot. We also ran each block's shortest bench once at five crossings, outside CI, to find a block that
only works where process, supply, temperature and passives move together. The corners are defined in
``crossings/hound.toml``, which includes ``signoff/hound.toml`` and adds them:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_1v62_0c``
     - ss
     - 1.62 V
     - 0 C
     - typical
   * - ``ff_1v62_70c``
     - ff
     - 1.62 V
     - 70 C
     - typical
   * - ``ss_1v98_0c``
     - ss
     - 1.98 V
     - 0 C
     - typical
   * - ``ff_rc_high``
     - ff
     - 1.98 V
     - 70 C
     - high
   * - ``ss_rc_low``
     - ss
     - 1.62 V
     - 0 C
     - low

Every run was one command of the form::

    signoff sim crossings/hound.toml BENCH --samples 0 -j 2 \
        --corner ss_1v62_0c,ff_1v62_70c,ss_1v98_0c,ff_rc_high,ss_rc_low

on nominal devices (``chain`` also with ``--samples 20``), with the ladder extracted from its drawn layout. The
block benches ran at commit 3119f2d (``startup`` and ``chain`` at commit 2f8498f, whose reference and bias chain
are the same), ``osc``, ``powerdown`` and ``trim`` at commit 3a0a94c, whose circuit is that of 3119f2d.

Results
-------

Every row that these benches feed was met at every crossing except ``power_active``, whose limit the
specification sets at tt only and which is printed here for information. ``drift`` (a tt row) and ``logic``
(no corners) were not run at the crossings, and ``trim`` only at the two points below. The stretch rows that hold the 0.5 %
goals of ``loop_f180_supply`` and ``iptat_supply`` were missed at some crossings, as listed.

.. list-table::
   :header-rows: 1

   * - Bench (block)
     - ss_1v62_0c
     - ff_1v62_70c
     - ss_1v98_0c
     - ff_rc_high
     - ss_rc_low
   * - ``startup`` (hound_ref, hound_phases): settling, us
     - 220
     - 180
     - 220
     - 155
     - 260
   * - ``startup``: I_PTAT, nA
     - 20.10
     - 25.23
     - 20.11
     - 28.61
     - 17.72
   * - ``startup``: ``iptat_supply_pct``
     - 0.044
     - 0.197
     - 0.043
     - 0.553 (goal missed)
     - 0.048
   * - ``chain`` (bias chain): ratio at code 8
     - 1.6661
     - 1.6687
     - 1.6682
     - 1.6704
     - 1.6662
   * - ``chain``: sigma/mean over 20 samples
     - met, 0.89 to 1.05 % over the five (limit 2 %)
     -
     -
     -
     -
   * - ``chain``: tail node, mV
     - 356
     - 461
     - 537
     - 637
     - 361
   * - ``ladder`` (hound_ladder): critical gain
     - 30.45
     - 31.16
     - 30.40
     - 31.70
     - 29.93
   * - ``pair`` (hound_pair): phase margin, deg
     - 111.9
     - 112.3
     - 111.8
     - 112.5
     - 111.5
   * - ``loop`` (hound_opamp, hound_gain): phase margin, deg
     - 76.6
     - 78.6
     - 76.8
     - 72.0
     - 66.5
   * - ``loop``: GBW, MHz
     - 4.34
     - 4.31
     - 4.55
     - 4.44
     - 4.39
   * - ``loopgain`` (whole loop): gain at code 0 / code 15
     - 1.313 / 1.225
     - 1.304 / 1.222
     - 1.348 / 1.265
     - 1.451 / 1.391
     - 1.227 / 1.125
   * - ``loopgain``: ``f180_supply_pct``
     - 0.527 (goal missed)
     - 0.414
     - 0.527 (goal missed)
     - 0.428
     - 0.502 (goal missed)
   * - ``osc`` (whole circuit, code 8): frequency, Hz
     - 10039
     - 10221
     - 9872
     - 9698
     - 10608
   * - ``osc``: swing, mVpp
     - 791
     - 956
     - 837
     - 1176
     - 679
   * - ``osc``: wake-up, ms
     - 0.78
     - 0.66
     - 0.89
     - 0.66
     - 0.97
   * - ``osc``: THD at out, dBc
     - -28.1
     - -28.4
     - -27.9
     - -27.6
     - -29.3
   * - ``osc``: active power, uW (limit at tt only)
     - 14.9
     - 17.9
     - 18.9
     - 25.7
     - 13.4
   * - ``powerdown`` (every block, power-down): supply current, nA
     - 0.53
     - 3.09
     - 0.95
     - 4.24
     - 0.53

The ``loopgain`` runs at ss_1v62_0c and ss_1v98_0c give the same supply figure because the bench sweeps the
supply itself; they differ only in the corner's own supply, at which the code 0 and code 15 gains are taken.

Trim at the crossings of design review R16
------------------------------------------

The trim bench ran whole at the two crossings where the supply terms were expected to add up (R16)::

    signoff sim crossings/hound.toml trim --corner ff_1v62_70c,ss_1v98_0c --samples 0 -j 2

.. list-table::
   :header-rows: 1

   * - Corner
     - f at code 8, 27 C, 1.8 V
     - Code
     - f at the crossing
     - Error
   * - ``ff_1v62_70c``
     - 10045 Hz
     - 8
     - 10221 Hz
     - 2.21 %
   * - ``ss_1v98_0c``
     - 9967 Hz
     - 8
     - 9872 Hz
     - 1.28 %

Both lie within the 6 % limit and the 3 % goal, so neither point runs in CI.

Clock gap of design review R18
------------------------------

The reference's resistor is a capacitor switched by clk, so the bias depends on the clock while en is high. We
held the clock low for 20, 100 and 500 us in the whole circuit at tt, code 8, on nominal devices with the ladder
extracted, and ran each case until 2 ms after the clock returned. The bench is ``benches/clock_gap.sp`` with its
post script, declared in ``datasheet/hound.toml``. The gap started at 2 ms, after release and before ready, and
again at 3 ms, with ready high. All six ran at commit 89f0dc9 as::

    make clock-gap GAP_STARTS=2m,3m

which runs ``signoff sim datasheet/hound.toml clock_gap --corner tt --samples 0 -j 2 --at gap=20u,100u,500u
--at gap_start=2m,3m``. I_PTAT is read as the drain current of the reference's vbn leg cascode
(``xleg_vbn_cascode`` in hound_ref), which feeds the ladder's vbn diode. The ladder's own devices can't be
named in its extracted netlist, so no meter was added. Recovery counts from the clock's first rising edge after
the gap. The swing is back when every later cycle lies within 10 % of its mean peak-to-peak value over the
0.5 ms before the gap, and the frequency when every later period lies within 1 % of the period before the gap.
A stretch of more than two periods without a cycle counts as out of tolerance.

.. list-table::
   :header-rows: 1

   * - Gap
     - Gap starts
     - Lowest I_PTAT in the gap
     - Lowest I_PTAT after it
     - Swing back within 10 %
     - Frequency back within 1 %
     - ready
   * - 20 us
     - 2 ms
     - 20.34 nA
     - 17.83 nA
     - never left
     - 0.19 ms
     - low in the gap, rose at 2.69 ms
   * - 100 us
     - 2 ms
     - 10.13 nA
     - 8.62 nA
     - never left
     - 0.50 ms
     - low in the gap, rose at 2.77 ms
   * - 500 us
     - 2 ms
     - 1.98 nA
     - 1.86 nA
     - 0.28 ms
     - 0.58 ms
     - low in the gap, rose at 3.17 ms
   * - 20 us
     - 3 ms
     - 20.34 nA
     - 17.83 nA
     - never left
     - 0.19 ms
     - high throughout
   * - 100 us
     - 3 ms
     - 10.13 nA
     - 8.61 nA
     - never left
     - 0.50 ms
     - high throughout
   * - 500 us
     - 3 ms
     - 1.98 nA
     - 1.78 nA
     - 0.27 ms
     - 0.57 ms
     - high throughout

I_PTAT was 22.06 to 22.07 nA before every gap and at the end of every run. The clock is low for 3 us longer than
the gap, from its last falling edge to its first rising edge. Without the clock the reference decays rather than
collapses, to 46 % of its current after 100 us and 9 % after 500 us, and it goes on falling for 27 to 43 us (six
to nine clock periods) after the clock returns before it rises again. ready never fell in any run, and neither did
run or release. The controller's counter stops with the clock, so with the gap at 2 ms ready rose late by the
length of the gap, after the output had recovered. With the gap at 3 ms ready stayed high while the frequency was
still more than 1 % off, for up to 0.57 ms after the clock returned.

At tt the output recovered by itself within 0.6 ms of the clock's return, well short of the 2.6 ms given in the
review, and cycling en would cost more (2.57 ms from en to ready). The datasheet's rule that the clock must run
while en is high stands, because ready does not show a gap. The slow and fast corners were not run.