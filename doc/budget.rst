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
     - 20 s (with the Python environment in ``build/venv``, now with scipy)
     - 14 s
   * - pytest
     -
     - 4
     - 2 min
     - 1 min
     - 45 s (with the sizing tests' ngspice runs)
     - 36 s
   * - primitives: DRC, LVS, extraction, Wilson at 5 corners, injection, layout-check faults
     - 10
     - 6
     - 3 min
     - 2 min
     - 13 s (7 of 7 cells, 3 benches, 3 faults)
     - 6 s
   * - mcbs: offset, ``autozero_open``, ac, static, decision, retention, conversion
     - 430
     - 81
     - 42 min
     - 13 min
     - 21 s (ac and decision at 5 corners on the comparator's schematic)
     - 7 s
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
     - 100 s
     - 65 s

The measured figures come from ``.ci/run`` on a fresh clone of the landing that re-sized the MCBS
comparator for the core's area, with an empty HOME, once under ``taskset -c 0,1`` and once on all
eight cores. ``.ci/run`` calls ``make`` (the environment, the build and the three sign-off runs) and
then ``make test``. The install and build row is the wall time of ``make`` less its three sign-off
runs. The same run on the first commit of this landing took 88 s and 69 s, so the figures move by
about a tenth from run to run. At an earlier landing the same steps once took about twice as long
(188 s and 131 s for all of CI). We have not found why, and the planned figures keep their margin
for it. The mcbs row runs the ac and decision benches at the five corners, ten ngspice runs, so it
is the step that gains most from more cores (21 s against 7 s). The sizing tests start twelve
ngspice runs of their own inside the pytest row, the ac and decision benches among them, and the
datasheet tests one more. The install downloads scipy into a fresh environment on every run, because
the empty HOME leaves pip no cache. ``make sizing`` and ``make datasheet`` are outside CI. ``make
sizing`` took 27 min on eight cores, most of it the area search (120 choices, each a calibration and
a decision bench run at 7 conditions). The datasheet's characterisation runs took 4 min 9 s on eight
cores (``python -m winplane.datasheet run``, 9 benches at 9 corners and 6 of them over 40 and 300
samples).