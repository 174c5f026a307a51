CI budget
=========

CI must end within 60 minutes on a machine of two cores as well as eight. The plan keeps the budget
in CPU-minutes, because every ngspice start spends about 6.6 s of CPU loading the kit's models
and ``signoff`` starts one run per corner and per sample. The table below holds the planned figure
of each item beside the wall time measured for what exists so far. Each landing measures
``.ci/run`` on a fresh clone twice, once on all eight cores and once restricted to two with
``taskset -c 0,1``, and enters the times here.

.. list-table::
   :header-rows: 1

   * - Item
     - Planned runs
     - Planned CPU-minutes
     - Planned, 2 cores
     - Planned, 8 cores
     - Measured, 2 cores
     - Measured, 8 cores
   * - install and build of every cell and netlist
     -
     - 4
     - 3 min
     - 2 min
     - 18 s
     - 17 s
   * - pytest
     -
     - 4
     - 2 min
     - 1 min
     - 20 s
     - 19 s
   * - primitives: DRC, LVS, extraction, Wilson at 5 corners, injection, layout-check faults
     - 10
     - 6
     - 3 min
     - 2 min
     - 24 s (7 of 7 cells, 3 benches, 3 faults)
     - 13 s
   * - mcbs: offset, ``autozero_open``, ac, static, decision, retention, conversion
     - 430
     - 81
     - 42 min
     - 13 min
     - 1 s (no bench yet)
     - 1 s
   * - readout: pattern test and the 1.4 V bench
     - 65
     - 18
     - 9 min
     - 3 min
     - 1 s (no bench yet)
     - 0 s
   * - all of CI
     - about 500
     - about 113
     - about 59 min
     - about 21 min
     - 64 s
     - 50 s

The measured figures come from ``.ci/run`` on a fresh clone of the landing that finished the seven
Release 1 cells, with an empty HOME, once under ``taskset -c 0,1`` and once on all eight cores.
The primitives sign-off is the only step that is slower on two cores (24 s against 13 s). On
eight cores a run of it took 36 s of CPU in 14 s of wall time, so it runs work side by side.
