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
     - 36 s
     - 39 s
   * - pytest
     -
     - 4
     - 2 min
     - 1 min
     - 167 s (with the sizing, hold and tile-bench tests' ngspice runs)
     - 177 s
   * - primitives: DRC, LVS, extraction, Wilson at 5 corners, injection, layout-check faults
     - 10
     - 6
     - 3 min
     - 2 min
     - 23 s (7 of 7 cells, 3 benches, 3 faults)
     - 16 s
   * - mcbs: offset, ``autozero_open``, ac, static, decision, retention, conversion
     - 430
     - 81
     - 42 min
     - 13 min
     - 347 s (on the schematics: ac, decision, static and offset at 5 corners, offset over 40
       samples, hold at 2, and ``autozero_open`` over the same 200 offset runs)
     - 138 s
   * - readout: pattern test and the 1.4 V bench
     - 65
     - 18
     - 9 min
     - 3 min
     - 1 s (no bench yet)
     - 1 s
   * - all of CI
     - about 500
     - about 113
     - about 59 min
     - about 21 min
     - 574 s
     - 371 s

The measured figures come from ``.ci/run`` on fresh clones of the landing that drew the MCBS core
and tile in xschem, with an empty HOME: on all eight cores at commit 192bf57, and under ``taskset -c
0,1`` at commit a6a9d69, which changed a document only. ``.ci/run`` calls ``make`` (the environment,
the build and the three sign-off runs) and then ``make test``. The install and build row is the
wall time of ``make`` less its three sign-off runs. The previous landing's figures were 100 s and
65 s for all of CI, and at an earlier landing the same steps once took about twice as long, which
we have not explained, so the planned figures keep their margin.

The mcbs row now carries 417 ngspice runs of the planned 430: the offset row's 40 samples at five
corners (its lower end is read from the same runs), the 200 runs of ``autozero_open``, and ac,
decision, static and hold. Only the conversion and retention benches are still to come, with about
18 CPU-minutes of the plan. On two cores the row took 347 s, under six minutes against the plan's
42, because a whole offset run took about 7 s (its deck alone at tt, models included). The pytest
row gains least from more cores, because pytest runs one test at a time; its ngspice runs are the
sizing calibrations, the hold decks and the tile benches' planted cases, a few at once within a
test. The install downloads scipy into a fresh environment on every run, because the empty HOME
leaves pip no cache. ``make sizing``, ``make hold-sizing`` and ``make datasheet`` are outside CI.
``make sizing`` took 27 min on eight cores, most of it the area search. ``make hold-sizing`` took 49
s on eight cores. The datasheet's characterisation runs took 4 min 9 s on eight cores.
