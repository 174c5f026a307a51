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
     - 31 s (with the Python environment in ``build/venv``)
     - 32 s
   * - pytest
     -
     - 4
     - 2 min
     - 1 min
     - 80 s (with the sizing tests' ngspice runs)
     - 58 s
   * - primitives: DRC, LVS, extraction, Wilson at 5 corners, injection, layout-check faults
     - 10
     - 6
     - 3 min
     - 2 min
     - 26 s (7 of 7 cells, 3 benches, 3 faults)
     - 16 s
   * - mcbs: offset, ``autozero_open``, ac, static, decision, retention, conversion
     - 430
     - 81
     - 42 min
     - 13 min
     - 50 s (ac and decision at 5 corners on the comparator's schematic)
     - 24 s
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
     - 188 s
     - 131 s

The measured figures come from ``.ci/run`` on a fresh clone of the landing that moved the Python
set-up into the Makefile, with an empty HOME, once under ``taskset -c 0,1`` and once on all eight
cores. ``.ci/run`` now calls ``make`` (the environment, the build and the three sign-off runs) and
then ``make test``. Making the environment in ``build/venv`` (a venv and the PyPI packages of
``pyproject.toml``) took 18 s of the install and build row on eight cores, and the build alone
13 s, in a separate run of ``make environment`` and ``make build`` on a fresh clone. The mcbs row
runs the ac and decision benches at the five corners, ten ngspice runs of which the decision runs
take about 18 s each, so it is the step that gains most from more cores (50 s against 24 s). The
sizing tests start ten ngspice runs of their own and take about 45 s of the pytest row. ``make
sizing`` is outside CI.
