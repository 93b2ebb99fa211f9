CPU time
========

Each bench was run once at each corner with ``signoff sim signoff/hound.toml BENCH --corner CORNER --samples 0``
on the schematics at commit 258253f (``startup`` and ``powerdown`` at commit 935f8cb), on the 8-core development
machine with up to ten ngspice processes running side by side. CPU time is user plus system time of the whole
command and its children, from ``/usr/bin/time``; wall time is for the same command. Each ngspice run has one
thread.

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
     - 925
     - 837
     - 892
     - 930
     - 1 (6 ms from enable)
     - 40
   * - trim
     - 1488
     - 1854
     - 1828
     - 1503
     - 3 at tt, 4 at slow and fast (3.5 ms each, two side by side)
     - 60
   * - drift
     - 1567
     - 1297
     - 1460
     - 550
     - 3 (3.5 ms each, side by side)
     - 40
   * - powerdown
     - 129
     - 132
     - 147
     - 147
     - 1
     - 10
   * - startup
     - 27
     - 30
     - 32
     - 32
     - 1
     - 5
   * - loop
     - 3
     - 2
     - 3
     - 3
     - 1
     - 2
   * - loopgain
     - 2
     - 3
     - 3
     - 3
     - 1 (four codes)
     - 2
   * - pair
     - 1
     - 1
     - 1
     - 1
     - 1
     - 2
   * - logic
     - 1
     -
     -
     - 1
     - Icarus, no corners
     - 2

The ``minutes`` of each bench is its time-out for one run. It is set near twice the longest wall time above, because
a whole ``signoff run`` shares the cores between benches and mismatch samples.

One whole ``signoff run signoff/hound.toml`` runs ``osc`` at three corners and eight mismatch samples, ``trim`` at
three corners and ``drift`` at tt. In CI (``.ci/run`` on a clean clone of commit 70a9e13, 8 cores, with the unit
tests and the controller's builds) it took 2412 s of wall time and 15745 s (262 minutes) of CPU; the spec check alone
took 2399 s. The planted faults reuse the spec check's clean figures and rerun only their own rows, 3 s in all.
