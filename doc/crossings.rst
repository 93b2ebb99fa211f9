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
