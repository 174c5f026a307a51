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
     - 37 s
     - 35 s
   * - pytest
     -
     - 4
     - 2 min
     - 1 min
     - 244 s
     - 253 s (with the sizing, hold, tile-bench, retention, conversion and decision-noise tests'
       ngspice runs)
   * - primitives: DRC, LVS, extraction, Wilson at 5 corners, injection, layout-check faults
     - 10
     - 6
     - 3 min
     - 2 min
     - 22 s
     - 13 s (7 of 7 cells, 3 benches, 3 faults)
   * - mcbs: offset, ``autozero_open``, ac, static, decision, retention, conversion
     - 430
     - 81
     - 42 min
     - 13 min
     - 2071 s
     - 807 s (on the schematics: ac, decision, static, retention and conversion at 5 corners,
       offset over 40 samples, hold at 2, and ``autozero_open`` over the same 200 offset runs)
   * - readout: pattern test and the 1.4 V bench
     - 65
     - 18
     - 9 min
     - 3 min
     - 1 s
     - 1 s (no bench yet)
   * - all of CI
     - about 500
     - about 113
     - about 59 min
     - about 21 min
     - 2375 s
     - 1109 s

The measured figures come from ``.ci/run`` on fresh clones with an empty HOME at commit 6d12364,
whose product code is that of ed53fda (the change since is in documents and comments): on all eight
cores and under ``taskset -c 0,1``, each with the machine to itself. ``.ci/run`` calls ``make`` (the
environment, the build and the three sign-off runs) and then ``make test``. The install and build
row is the wall time of ``make`` less its three sign-off runs. Both runs passed, with SIGNOFF PASS
for the primitives and SIGNOFF OPEN for mcbs and readout, and both printed the conversion figures
and dark codes of the tile datasheet's CI table at the five corners. The two runs of ed53fda
measured 2533 s on two cores, while seed runs held three other cores for 20 minutes, and 989 s on
eight. The eight-core figures of one commit have varied by about a quarter from run to run.

The mcbs row now carries every bench of the plan: the offset row's 40 samples at five corners (its
lower end and the autozero's settling from a saturated pixel are read from the same runs), the 200
runs of ``autozero_open``, ac, decision, static, retention at 85 C and hold, and the conversion.
The 300 us autozero made each offset run, and each of ``autozero_open``'s, about twice as long
(three transients of 525 us, 825 us and 300 us in place of two of 285 us and 585 us). The
conversion is a command that makes four ngspice runs
at each corner (the noise of the autozero state, a calibration of 404 us and two passes of 3.10 ms
on sixteen tiles), about 9 minutes of one core per corner and 45 CPU-minutes for the five, against
the plan's 18. It is the longest run of CI, and on eight cores the mcbs row ends with it. On two
cores the mcbs row took 35 minutes, and all of CI 40 minutes, within the 60.
The pytest row gains least from more cores, because pytest runs one test at a time; its ngspice
runs are the sizing calibrations, the hold decks, the tile benches' planted cases, the retention
bench's planted leaks and one noise run of the conversion bench. The install downloads scipy into
a fresh environment on every run, because the empty HOME leaves pip no cache. ``make sizing``,
``make hold-sizing`` and ``make datasheet`` are outside CI. ``make sizing``, which now leaves out the
area search, took about 2.5 min on eight cores, and with the search it took 27 min on the first
sizes. ``make hold-sizing`` took 53 s on eight cores on the landing before, and 3 min 21 s in this
landing while seed runs held the other cores. The
``make datasheet`` run that wrote the committed figures, with the compliance sweeps at four
currents, took 11 min 17 s on eight cores. The signed-off areas took 23 s of it and the pair and
array mismatch samples 9 min.
