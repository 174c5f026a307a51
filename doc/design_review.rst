Design review
=============

Before any design work, the Winplane plan (the Winplane architecture) went with the requirements
and the locked limits to reviewers who had no part in it. They worked concrete cases through the
plan at the worst corner, with real loads, and reported only faults they could show. The plan was
then fixed, and no limit was eased. Each finding below keeps the run that covers its fix. "Not
built yet" in the last column means the run is still to come, and the column takes the run's
name when it lands.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 24 7 24 24 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - 1
     - The comparison period (10 us to 20 us) was shorter than the comparator's decision time.
       With 0.6 mV of overdrive a hand-sized schematic of the topology took 116 us (ff_1v62) to
       230 us (ss_1v98). The delay is not a constant offset, because the overdrive a comparison
       has seen depends on the plane, and a model of the Gray conversion still left 2.0 LSB after
       the fit at 20 us.
     - blocker
     - T_c is set by a decision bench. The overdrive that decides within T_c must stay below the
       2 LSB RAMP step from both plane histories, with a target T_c of at most 20 us. The levers
       are a restoring trip within about 0.15 V of COMP's resting rail, a small C_out, a bleed on
       the Wilson input node and a tail of up to about 87 nA. Cases 2 and 3 of the second review
       tighten this rule.
     - Decision bench on the extracted tile at every corner and crossing, and conversion levels
       0.2 LSB to 1.8 LSB from thresholds of the finest planes and from codes 63, 127 and 191 at
       tt, ss_1v62 and ss_1v98.
     - In part. The decision bench on the ``mcbs_comparator`` schematic, in ``signoff run
       signoff/mcbs.toml`` at the five corners: the restoring trip 0.131 V to 0.142 V under COMP's
       resting level, the overdrive that decides within T_c = 10 us at most 0.39 LSB of 1.2 mV from
       both plane histories, the two within 0.025 LSB, no false trip, held by goals. The same bench
       at the four crossings outside CI (``doc/crossings/mcbs.toml``). The conversion bench in
       ``signoff run signoff/mcbs.toml`` places levels 0.5 LSB and 1.5 LSB above thresholds 64, 128
       and 192 and 0.2 LSB and 1.8 LSB above thresholds of planes 0 and 1 at the five corners; each
       reads within 0.74 LSB of the fit (the ``beside_codes`` goal), the 0.2 LSB level reading the
       next code. The run on the extracted tile is not built yet.
   * - 2
     - The noise that the autozero loop leaves on V5 when AZ opens (4kT/(κC) and more) was
       missing from the budget. At ss_1v62 it came to 0.81 mV at 100 fF and 0.33 mV at 1 pF,
       against an LSB of about 1.2 mV. Because ``trnoise`` does not repeat between runs, the codes
       row would have passed or failed by chance.
     - blocker
     - A noise table in the sizing notes holds the total at or below 0.15 LSB at every corner,
       through the photodiode's own capacitance, gate area against flicker noise and the window.
       The autozero sample enters the conversion bench per pixel as a ``trrandom`` step and the
       decision noise as ``trnoise``, both sized from ``.noise`` and compared once with the hand
       figure. Levels are applied as photocurrent.
     - Autozero-loop ``.noise`` at every corner against 4kT/(κC), and 20 conversion runs at
       ss_1v62 outside CI with no miss and a scatter of code minus fit of at most 0.15 LSB.
     - In part. ``python -m winplane.sizing`` prints the noise table at every corner and crossing
       (at most 0.148 LSB with C_d of 2.5 pF and C_5 of 0.45 pF), and a test holds the closed-loop
       simulation of the autozero sample within 35 % of 4kT/(κC). The noise bench on the schematic
       prints the densities and the autozero sample that size ``trnoise`` and ``trrandom``. The
       conversion bench takes its ``trnoise`` and ``trrandom`` from ``.noise`` of the tile at each
       corner, and a test holds them to the hand figures at tt. ``trnoise`` draws anew in every
       run, so CI's codes figure moves between runs (two of the four CI runs of the conversion's
       landing read 1.08 LSB at ff_1v62, and a later one 1.21 LSB at ff_1v98). Of 20 conversion
       runs at ss_1v62 with noise seeds 1 to 20 (outside CI, the tile's datasheet), three miss the
       codes row (1.00 LSB to 1.23 LSB), and the code minus fit scatters by 0.29 LSB rms against 0.15 LSB:
       at 1.62 V the pixel's range allows an LSB of 1.42 mV, not the 1.66 mV to 1.75 mV of the
       budget, so the noise with its drift is about 0.17 LSB. Not met; ``mcbs:spec:codes*``. The
       decision noise has since become ``trrandom`` and the seed scores are run at every corner
       (E3).
   * - 3
     - On a 2-core machine the model loading alone of the roughly 560 ngspice runs that the
       limits imply took about 42 minutes, and the conversions at the T_c of finding 1 would have
       gone past 60 minutes.
     - blocker
     - The budget is kept in CPU-minutes for 2 and 8 cores (about 113 CPU-minutes, 59 minutes on
       2 cores). Each offset run autozeroes and searches the trip in one run, the ``trnoise``
       step follows the decision bandwidth, both 1.4 V rows read one bench, and T_c is at most
       20 us.
     - The whole of CI under ``taskset -c 0,1`` and on 8 cores, with the wall times entered in
       the budget table on each landing.
     - In part. ``.ci/run`` on fresh clones, entered in the CI budget (``doc/budget.rst``) with the
       conversion and retention benches of this landing. The readout benches are not built yet.
   * - 4
     - The dummies of the p-channel pair were tied to VDD inside an n-well that floats with the
       pair's source. With V5 at 0.2 V their p+ diffusion is forward-biased by about 0.79 V into
       the well, the tail node is clamped, and the static, offset and codes rows fail. DRC passes,
       LVS drops the shorted dummies, and the old check only asked that dummies exist.
     - blocker
     - Every dummy has its gate, source and drain on the net of the ring around it. In a floating
       well the ring and the dummies are on S, a p+ ring to VSS surrounds the well, and
       ``wp_pair_p`` has no VDD port. Even finger counts put S next to each dummy. The layout
       check requires every dummy terminal on the ring's net.
     - In part. ``wp_pair_p`` is drawn with its dummies and n+ ring on S, in an n-well that floats
       on S, with a p+ ring to VSS outside the well and no VDD port. The layout check holds every
       dummy terminal on the net of its ring, and the planted fault ``dummy_off_ring_net`` (the
       dummies of ``wp_pair_p`` tied over the n+ ring to VSS) is caught. The floating-well bench
       on the extracted ``wp_pair_p`` (S at 1.0 V from VDD, pair off, 85 C at the ss corners)
       draws at most 0.65 pA from VDD, held under 1 nA by a goal. That bench cannot see a
       diffusion on VDD, because the bench's own S source returns its forward current:
       ``doc/review_runs/well_dummy_vdd.sp`` forward-biases such a dummy with 1.96 mA while the
       current from VDD stays at 24 fA. The layout check therefore carries the rule. The static
       row at ss_1v98 comes with the tile.
     - signoff run signoff/primitives.toml in CI (faults and the ``well_leakage`` goal),
       well_dummy_vdd.sp outside CI, the static row not built yet
   * - 5
     - M5 as a p-channel capacitor on VDD sits at its threshold at the dark end of the window at
       ff_1v62, so its capacitance changes about two-fold across the range and 1.3 LSB to 2.7 LSB
       of bend remain after the fit.
     - serious
     - M5 is an n-channel capacitor with its gate on VDD and its source and drain on V5, in
       strong inversion over the whole range (at least 0.27 V of overdrive at slow and cold), and
       C_5 is at most 0.3 C_d.
     - The sizing code prints C_5 at both ends of the window at every corner, checked once
       against an ac run on the extracted tile, and the conversion bench runs at ff_1v62 and at
       the slow-cold crossing.
     - In part. C5 is the kit's MIM capacitor (0.75 pF over the core, ``xschem/mcbs_core.sch``),
       linear and with no junction on V5, in place of the MOS capacitor. ``python -m
       winplane.sizing --hold`` prints C_5 against its noise bound and against 0.3 C_d at both ends
       of the pixel range, at every corner and crossing (``doc/mcbs_hold_sizing.txt``). C_5 is
       0.33 C_d to 0.36 C_d at the ff corners and 0.44 C_d at ff with slow passives, above the
       rule, and the conversion bench found that ratio bending the codes by up to 1.8 LSB. The
       tile now has a 5 pF photodiode and C_5 of 0.3 pF, 0.05 C_d to 0.09 C_d (E3). The codes row
       holds at four of the five corners and misses at ss_1v62 in CI's run (``signoff run
       signoff/mcbs.toml``), and at the slow-cold crossing it holds outside CI. The ac run on the
       extracted tile is still to come.
   * - 6
     - With a rising RAMP the latch writes only once RAMP is below V5. A saturated pixel (node
       near -0.3 V, V5 at 0.14 V or below) is never reached and reads the previous pixel's bits
       (code 0 or 170).
     - serious
     - RAMP steps down from above the reset level, and the latch writes while RAMP is above V5
       through a non-inverting restoring stage, so the autozero loop stays negative. A saturated
       pixel writes to the end of the plane and stores one end code, a dark pixel the other.
       Case 4 of the second review adds that RAMP and BITX must then hold until the last row is
       read.
     - Conversion cases at ss_1v62 and ff_1v62 with the pixel forced to -0.3 V and to 0 V and a
       dark pixel, each after a neighbour whose last bit was 1 and from both power-on states of
       the storage node.
     - The conversion bench in ``signoff run signoff/mcbs.toml`` at the five corners (ss_1v62 and
       ff_1v62 among them): pixels forced to V_az, -0.3 V and 0 V before sampling, each from a
       stored one and a stored zero, read codes 0 and 255 (the ``range_ends`` goal). At the fast-hot
       crossing two dark pixels read 1, with V5's droop there (``crossing:mcbs:conversion_ff_1v62_hot``).
   * - 7
     - The latch must hold from its decision to the end of the plane (up to 128 T_c) at the
       binding 85 C corners, not only in the stretch row. A long M1 leaks more in this kit: at ss
       and 85 C it passes 1.0 pA to 1.7 pA at L = 1 to 2 against 28 fA to 49 fA at L = 0.15, and
       4.5 pA to 9.8 pA at the ff 85 C crossing. At L = 2 a 1.2 fF node droops 0.2 V in about
       240 us.
     - serious
     - M1's L is chosen from its simulated off current at ss 85 C and at the ff 85 C crossing,
       and the storage node is sized so that C_st is at least I_off x 128 T_c x 0.5 / ΔV for both
       stored levels. The second review adds the node's junction leakage to I_off.
     - Retention bench over 128 T_c with BITX toggling at ss_1v62, ss_1v98 and the ff 85 C
       crossing, and a conversion level at the bottom of the range.
     - The retention bench (BITX toggling every T_c) in ``signoff run signoff/mcbs.toml`` at 85 C at
       the five corners, and at the crossings outside CI: a stored one reads right for 3.25 ms at
       worst (ff, 1.62 V, 85 C), more than one plane and the whole conversion. The conversion's top
       spread level (code 240) and the saturated pixels read right at the five corners.
   * - 8
     - Equation (6) of the paper overstates the gain. With V_E of about 6 V it predicts about
       70 dB at L = 1, while the hand-sized schematic gave 53.7 dB (ff_1v62) to 60 dB. Clearing
       60 dB at ff_1v62 took a Wilson of W=20 L=2 and a load of L=16, with C_out of 58 fF to
       94 fF and about 416 um2 of gate in the Wilson and load alone.
     - serious
     - The sizing code calibrates V_E and C_out from ac runs at ss_1v62, ff_1v62 and ff_1v98,
       varies the Wilson output L and the load L separately, and writes an area table with the
       kit's spacings before layout.
     - The sizing code against the ac bench at every corner within a tolerance that catches
       6 dB, the extracted ``mcbs_comparator`` at 60 dB or more at ff_1v62 and 1 MHz or more at
       ss_1v62, and ``mcbs_core.area_um2`` at most 600.
     - In part. ``python -m winplane.sizing`` calibrates V_E, κ and C_out (C_out from the ac runs
       at ss_1v62, ff_1v62 and ff_1v98), varies the Wilson output length and the load length apart,
       and its gain falls within 0.6 dB and its GBW within 1.9 dB of the ac bench. Tests hold the
       model within 4 dB of the sizing code's own ac runs at tt and ff_1v62. The schematic holds 71.2 dB and 4.44 MHz at worst in ``signoff run
       signoff/mcbs.toml``. The area table estimates the comparator at about 557 um2. The extracted
       comparator and ``mcbs_core.area_um2`` are not built yet.
   * - 9
     - Widening in weak inversion gains only n U_T ln(ratio), about 70 mV for the n-channel and
       50 mV for the p-channel device at -20 C going to W/L = 10. At the slow-cold crossing
       V_GS,n + V_SG,p is then about 1.42 V against 1.40 V, and no autozero level fits. Wide
       Wilson devices also bring the mirror's poles near 0.6 MHz, so equation (7) overstates the
       GBW about two-fold.
     - serious
     - The pair and the Wilson are sized for the slow-cold crossing (W/L near 30) with U_T at
       each corner's temperature, the sizing code models the mirror poles, and the area row is
       checked again.
     - The sizing code prints an autozero margin of at least 50 mV at every corner and crossing,
       the offset bench runs at the slow-cold crossing, and the ac bench GBW is held to the
       sizing code's prediction.
     - In part. ``python -m winplane.sizing`` prints an autozero margin of at least 76 mV at every
       corner and crossing with the pair at W/L 30 and the Wilson at W/L 10, and models the mirror's
       poles (2.1 MHz to 2.9 MHz). The offset bench at the slow-cold crossing is not built yet.
   * - 10
     - Rows for unbuilt parts were keyed as the project's own, which signoff ignores, so a
       configuration added before its tile is drawn would fail outright. There was no locked
       pending list, and signoff never reports a stale row of the project's own.
     - serious
     - A locked pending list exists. Binding items use signoff's own keys, so a partial
       configuration ends SIGNOFF OPEN, and cells not drawn yet are listed with ``layout = ""``.
       The ``unbuilt:``, ``stretch:`` and ``crossing:`` rows cover only what signoff cannot see,
       and every review reads them against what is built.
     - The undrawn cells are listed with ``layout = ""`` and the unmet items stand in
       ``signoff/pending``. ``signoff/mcbs.toml``, whose cells are all undrawn, ends SIGNOFF OPEN.
       Its gain, gbw and gbw_tail rows are held on the comparator's schematic, and only their
       extracted items stand on the pending list (``mcbs:spec:gain`` and so on, without a star). Removing the row ``mcbs:spec:offset*`` from a copy of
       the list turned that run to SIGNOFF FAIL (one run outside CI). ``signoff/primitives.toml``
       now lists all seven Release 1 cells with their layouts and ends SIGNOFF PASS, and the
       pending list keeps two Release 1 rows (the datasheet's missing figures and the missed
       stretch row of the injection bench), each with its reason.
     - signoff run signoff/primitives.toml in CI, and signoff run signoff/mcbs.toml in CI, which
       now lists ``mcbs_core`` and ``mcbs_tile`` with their schematics and ``layout = ""``, holds the
       static and offset rows on the schematic at the five corners (offset over 40 samples), and
       ends SIGNOFF OPEN with the missed offset row and the ``autozero_open`` fault that it leaves
       uncaught on the pending list
   * - 11
     - The ``tail_shrunk`` fault at a quarter width leaves 12.5 nA of tail against 25 nA of load
       on the same VBP, so COMP sticks at a rail, no GBW is measured and the run is voided
       rather than caught.
     - minor
     - The patch narrows the tail only as far as the sizing code says still balances (about
       0.55 of its width, G_m about a fifth), so the GBW falls below 1 MHz with the comparator
       alive.
     - The fault run prints ``gbw_mhz`` below 1 at one or more corners with no voided run.
     - In part. The sizing code's tail scan shows that narrowing the tail does not shrink it in
       these models (W = 1.1 keeps 0.90 to 1.04 of its current), while L = 7 keeps 0.52 to 0.55 and
       gives a GBW of 0.60 MHz to 1.04 MHz with the V5 device at 1.4 nA or more. The ``[[fault]]``
       entry comes with the comparator's layout.

The review also found these to hold: the comparator polarity (RAMP non-inverting, autozero
feedback negative), the read of a stored one (about 0.87 V at 1.62 V) at all five corners, the
Release 1 flow for a pair, a clean failure of the offset row under ``autozero_open`` (raw offset
about 12 mV at 3 sigma), and the static current of about 1.5 I_tail + 10 nA, which leaves room
for a tail of about 87 nA.

Second review
-------------

A second reading of the plan raised six more cases. We ran each at one block and one corner where
a simulation serves, and worked the rest by hand. The decks, the Gray-code model and their printed
figures are in ``doc/review_runs`` (``run.sh`` runs them all, each ngspice run on one thread), with
one results text per case. None of the parts concerned is built yet, so each rule below stands in
the reason of the pending row of the part it binds, named in the last column. A new ``unbuilt:``
key would fail signoff's lock check, because the project's list may only narrow the locked one.
LSB figures take the 1.2 mV LSB at 1.62 V.

.. list-table::
   :header-rows: 1
   :widths: 3 20 28 9 28 12

   * - No.
     - Case
     - Run and figure
     - Verdict
     - Rule for the part
     - Status
   * - 1
     - While one pixel's V5 is held for 5.1 ms, the other three keep discharging. Once a pixel
       node reaches VSS or goes below it, its off select switch (gate at 0 V, source on the
       pixel node) leaks V5 away.
     - In ``select_leak_ss.sp`` (ss, 85 C, W = 0.42, V5 at 0.4 V) an L = 0.15 switch leaks 20 fA
       with its source at 0 V (0.34 mV over 5.1 ms on 0.3 pF) and 13.4 pA at -0.2 V (228 mV),
       which is 680 times more, not 90. At L = 1 it leaks 1.26 pA at 0 V (21 mV). At the ff 85 C
       crossing a node at 0 V costs 37 mV per switch. At 85 C the photodiode's own dark current
       holds an unselected node near 0 V and only about 60 nA of light reaches -0.2 V, while at
       tt and 27 C 1 nA does (``select_leak_tt.sp``, 220 mV per switch). In ``gray_planes.py`` a
       steady droop of 1 LSB over the conversion leaves 1.09 LSB of code error after the fit.
     - holds
     - Every pixel node is clamped at or above about +0.1 V, below the input window. There an
       L = 0.15 switch leaks about 11 fA at ss 85 C and 0.10 pA at the ff 85 C crossing. The select
       switches stay at L = 0.15. The conversion bench keeps all four photocurrents flowing for
       the whole conversion and puts a bright neighbour (1 nA) beside a mid-scale pixel. V5 is
       also held to the droop rule below.
     - in part: every pixel node has a clamp from VDD with its gate on VBN, which holds it at
       0.053 V to 0.069 V with 1 nA of light (``doc/mcbs_hold_sizing.txt``). The hold bench, with
       all four photocurrents flowing, holds V5 within 0.03 LSB over 2.55 ms at ss_1v62 and
       ss_1v98 (a goal in ``signoff run signoff/mcbs.toml``; 0.082 LSB on the 0.3 pF of E3), but
       at the ff 1.62 V 85 C crossing it droops 14.6 LSB through the channels of the off select
       switches (``crossing:mcbs:hold_ff_1v62_hot``, on the C_5 of 0.5 pF that the conversion
       brought, and 23.2 LSB on 0.3 pF). The conversion bench keeps all four photocurrents of every tile flowing and holds the codes row
       at the five corners; at the fast-hot crossing it misses (``crossing:mcbs:conversion_ff_1v62_hot``)
   * - 2
     - Before a decision COMP rests at VDD. The first device of the restoring stage is a
       p-channel input from VDD against a few nA, so it trips a whole V_SG below the rail, far
       from the 0.15 V that a 20 us decision needs.
     - In ``restoring_trip_ss.sp`` (ss, 85 C, 1.62 V) V_SG at 3 nA is 0.62 V to 0.68 V for W of
       0.42 to 1 and L of 1 to 2 (0.83 V to 0.88 V at ff and -20 C). By hand, with G_m of
       0.49 uS and T_c of 20 us, the overdrive that decides is 3.6 mV to 6.5 mV for C_out of
       58 fF to 94 fF, against 2.4 mV to 3.2 mV for 2 LSB. A trip 0.15 V below the rail would
       give 0.88 mV to 1.43 mV.
     - holds
     - The restoring stage trips within 0.15 V of COMP's resting level at every corner and
       crossing. A wider input device cannot do it (three to four decades of width), so COMP's
       high level is clamped just above the trip by a bias that tracks it, or the stage is
       changed. The decision bench runs on the schematic at every corner before layout.
     - in part: the decision bench on the comparator's schematic puts the trip 0.131 V to 0.142 V
       under the resting level at every corner and crossing (``unbuilt:mcbs:decision_bench``)
   * - 3
     - The 2 LSB rule bounds each plane's deciding overdrive but not the difference between
       planes. If the MSB plane needs 1.8 LSB, because its Wilson input has collapsed, and the
       fine planes 0.3 LSB, a pixel 126.5 LSB below the start misses only the MSB decision and
       reads 129.
     - ``gray_planes.py`` gives a worst code error after the fit of 2.99 LSB in that case, and
       3.47 LSB for the worst planes that the 2 LSB rule allows. A spread of 0.25 LSB between
       planes leaves 0.74 LSB and a spread of 0.5 LSB leaves 0.99 LSB.
     - holds
     - The deciding overdrives of any two planes, from both plane histories, differ by at most
       0.25 LSB at every corner, as printed by the decision bench. The conversion bench adds
       levels 0.5 LSB and 1.5 LSB on the undecided side of thresholds 64, 128 and 192.
     - in part: the two plane histories decide within 0.025 LSB on the comparator's schematic, and
       the conversion's levels 0.5 LSB and 1.5 LSB above thresholds 64, 128 and 192 read their own
       codes at the five corners (``signoff run signoff/mcbs.toml``); the extracted tile is still
       to come (``unbuilt:mcbs:decision_bench``)
   * - 4
     - A pixel below a plane's last threshold is never passed, so its write device stays on and
       its latch follows BITX while the rows are read. In the MSB plane that is half of all
       codes. If BITX moves on to the next plane before the reads, code 200 reads 55. Raising
       RAMP for the next plane opens every write device in the array.
     - Worked by hand and printed by ``gray_planes.py``. Of the 256 codes, 128 have a latch that
       RAMP never passes in at least one plane, and code 200 with its MSB latch at 0 reads 55.
     - holds
     - RAMP and BITX keep their final values of a plane until the last row of that plane is
       read, and the port table of ``mcbs_tile`` says so. The conversion bench reads with both
       held, and the Release 3 pattern test places pixels that are never passed in the last row
       read.
     - in part: the conversion bench holds RAMP and BITX through the four row reads of each plane
       and puts the saturated pixels, which RAMP never passes, in the last row read; they read 255
       at the five corners. The readout pattern test is still to come (``readout:spec:pattern*``)
   * - 5
     - When S_k opens after sampling, the switch's thermal noise is frozen on V5 with a variance
       of kT C_d / (C_5 (C_d + C_5)). The noise table has no such term, and C_5 is bounded only
       from above.
     - ``sampling_ktc.sp`` (85 C, C_d of 1 pF) integrates 0.212 mV at C_5 = 0.1 pF and 0.113 mV
       at 0.3 pF with ``.noise``, equal to the formula and the same for 10 kohm and 100 kohm of
       switch resistance, against a total budget of 0.18 mV.
     - holds
     - The noise table carries this term at each corner's temperature, and C_5 gets a lower
       bound from it beside its upper bound of 0.3 C_d. With C_d of 1 pF even C_5 = 0.3 pF takes
       0.113 mV and leaves 0.14 mV for every other term, so C_d is sized with this term counted.
       The conversion bench adds it per pixel as a ``trrandom`` step on V5 when S_k opens after
       sampling.
     - in part: the sizing code's noise table carries the term at each corner's temperature, and
       the hold sizing bounds C_5 from below at every corner and crossing with C_d and the MIM
       simulated there (at most 0.279 pF with the 5 pF photodiode on the first sizes, 0.631 pF on
       the re-sized comparator, against the 0.3 pF drawn); the conversion bench adds the term per
       pixel as a ``trrandom`` step from ``.noise`` across S0, 101 uV to 110 uV at the five corners
   * - 6
     - The requirement limits the tile area without the photodiodes, but the row measures
       ``mcbs_core``, which leaves out the spacing around the junctions and any ring, rail or
       unused space at the tile pitch.
     - By hand, four 30 um junctions with the 0.27 um diffusion-to-tap spacing add 130.8 um2, so
       a 590 um2 core makes a tile without junctions of at least 720.8 um2 while the row prints
       590 um2.
     - holds
     - The locked row stays. A check of our own takes the ``mcbs_tile`` pitch area minus the four
       drawn junction areas, which must be at most 600 um2, and the area table uses that
       figure.
     - not built yet (``mcbs:spec:area*``)

Found while running the cases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decks of case 1 also printed three figures that the plan does not carry. They come from the
kit's junction models, which have no process corner, so ss and ff print the same values.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Run and figure
     - Rule for the part
   * - Every diffusion on V5 leaks into the substrate, whatever the pixel nodes do. V5 carries
       four select drains, the autozero switch and M5.
     - In ``select_leak_ss.sp`` a drawn minimum drain (W = 0.42, 0.12 um2) leaks 0.30 pA at
       85 C, which is 5.0 mV over 5.1 ms on 0.3 pF (about 4 LSB). In ``gray_planes.py`` a steady
       droop of 4 LSB leaves 2.50 LSB after the fit, and 0.25 LSB leaves 0.64 LSB. With several
       such diffusions on V5 the codes row would fail at ss_1v62 and ss_1v98 as the plan stands,
       so we rate this a blocker.
     - V5 droops by at most 0.25 LSB over one conversion (about 18 fA in all on 0.3 pF) at every
       corner and at the ff 85 C crossing, counting the off switches and every junction on V5,
       as printed by a hold bench on the extracted tile. One minimum diffusion alone would need
       about 5 pF to stay within it, so the hold capacitance, the diffusions on V5 and the
       conversion time are chosen together. Now covered on the schematic by the hold bench at
       ss_1v62 and ss_1v98, with a cancelling p+ diffusion on V5 (see below); the extracted tile
       and the ff 85 C crossing are still open (``mcbs:spec:codes*``,
       ``crossing:mcbs:hold_ff_1v62_hot``).
   * - The storage node of the latch is M1's diffusion as well.
     - ``select_leak_ss.sp`` prints about 0.30 pA at 85 C for a minimum drain, six to ten times
       the channel leakage of M1 at L = 0.15 (28 fA to 49 fA).
     - The I_off of the storage-node rule is M1's channel and junction leakage together. With
       0.3 pA, T_c of 20 us and ΔV of 0.2 V, C_st is at least 1.9 fF. The hold sizing now
       simulates M1's channel and drain junction together, takes L = 2 (3.47 pA at worst, at the
       ff 85 C crossing) and sizes the storage MIM for both stored levels (13 fF to 19 fF, at least
       1.23 times the need). The retention bench is still to come (``stretch:mcbs:retention``).
   * - The photodiode's own reverse current is large at 85 C.
     - ``select_leak_ss.sp`` prints 0.43 nA for a 30 um junction at 0.4 V, which discharges
       1 pF by about 0.43 V/ms (``select_leak_tt.sp`` prints 1.8 pA at 27 C).
     - At 85 C the conversion bench integrates for a short enough time that the dark discharge
       leaves its levels inside the window. Carried in ``mcbs:spec:codes*``.

Found while building the tile
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Running the tile's schematic at the five corners showed the cases below. Each names the run that
shows it. The tile's datasheet (``doc/mcbs_tile.rst``) gives the tables.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Run and figure
     - Rule or status
   * - The restoring stage decides when the sense device passes the sink's 1.2 nA, with the clamp
       then carrying three times that, so the Wilson mirror sinks about 12 % less than at
       autozero, where COMP equals V5 and the whole load flows through the mirror. Autozero does
       not cancel that difference.
     - The offset bench over 40 samples (``signoff run signoff/mcbs.toml``): a residual of 2.8 mV
       to 5.0 mV of mean and 1.2 mV to 1.3 mV of sigma, so the band reaches 6.5 mV to 8.8 mV
       against 4 mV. A DC sweep of the comparator alone at tt puts WRITE's trip 5.6 mV above the
       RAMP level at which COMP equals V5. Three attempts outside CI reached 4.35 mV at best.
     - The offset row stays pending (``mcbs:spec:offset*``), and with it the ``autozero_open``
       fault, which cannot be caught while the row misses. The fix belongs to the comparator: the
       ratio of the restoring sink to the load current, or an autozero that balances the
       comparator at its trip.
   * - The kit's ``diode_pd2nw_05v5`` does not hold charge on a floating node in ngspice at gmin
       1e-15. Its anode resistance is 6e-10 ohm.
     - A 0.75 pF node held by the diode drifted from 0.7 V to 2.4 V in 100 us when VDD stepped by
       0.1 V, and in the tile the diode pushed tens of nA into V5 (own decks outside the project).
     - The cancelling p+ diffusion on V5 is a p-channel device with its drain, gate and source on
       V5 in a well on VDD (MPC, W = 4.1). Its width cancels the n+ leakage in the hold bench at
       ss to 0.03 LSB, where the uncancelled n+ would droop 6.4 LSB.
   * - At the ff 1.62 V 85 C crossing the off select switches leak from V5 into the other pixel
       nodes through their channels, because the clamps hold those nodes near 0.05 V.
     - Hold bench at that crossing: 7.5 LSB of droop. A scan of the clamp's width with the sizing's
       hold deck left 2.9 LSB with the clamp near 0.09 V, with more bend of the lowest levels.
     - Kept as ``crossing:mcbs:hold_ff_1v62_hot``. A channel leak differs from pixel to pixel, so
       neither the p+ diffusion nor a replica hold node can cancel it.
   * - With C_d and the MIM simulated at each corner, C_5 = 0.75 pF is above 0.3 C_d at the ff
       corners.
     - ``doc/mcbs_hold_sizing.txt``: 0.33 to 0.36 at ff_1v62, ff_1v98 and the fast-hot crossing,
       0.44 at ff with slow passives.
     - Left to the conversion bench, which shows what the ratio does to the codes. The rule was
       set for the MOS capacitor, whose own capacitance moved with V5.
   * - V5 and the pixel nodes float in DC while AZ and S_k are open, so at gmin 1e-15 the circuit
       does not define their operating point.
     - The first transient of the static bench's tile started with V5 near 0 V, and the autozero
       loop had not reached V_az after 25 us.
     - Every tile bench sets V5 and the pixel it autozeroes to V_az with ``.ic``, as after the
       previous reset. In the tile the load's 40 nA charges C_d + C_5 at about 12 mV/us, so a
       reset from a saturated pixel takes some 50 us before the loop settles (hand figure).


Found while building the conversion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Running the conversion bench (``python -m winplane.conversion`` under ``signoff sim``) showed the
cases below. The tile's datasheet gives the tables.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Run and figure
     - Rule or status
   * - Sharing the pixel's charge onto a linear C_5 bends the codes, because the junction's
       capacitance grows as the pixel falls. At C_5 = 0.3 C_d the bend is more than the codes row
       allows.
     - With C_d of 2.5 pF and C_5 of 0.75 pF the worst code error after the fit was 1.04 LSB to
       1.81 LSB at the five corners, while the fit of code against V5 stayed within 0.7 LSB.
       C_d of 5 pF with C_5 of 0.5 pF gave 0.46 LSB to 0.86 LSB.
     - The tile's photodiode is doubled (4542 um2, outside the area row) and C_5 is 0.5 pF, about
       0.1 C_d. The comparator keeps the sizes it got with 2.5 pF and 0.75 pF. Droops on V5 grow
       1.5 times, and the reset from a saturated pixel slews 5.5 pF at about 7 mV/us, some 80 us,
       longer than the bench's 60 us of autozero from V_az.
   * - BITX changing with RAMP's step lets every pixel that the step passes write the new
       interval's bit until its comparator turns WRITE off.
     - The first conversion read every MSB as one.
     - BITX lags RAMP by 8 us of the 10 us T_c, and M1 writes in the last 2 us.
   * - A comparator that RAMP has kept far below V5 for a whole plane recovers slowly at the next
       plane's start.
     - With a start step of 16 LSB a dark pixel at ff_1v62 raised WRITE 10 us into the start
       interval of plane 0 and read code 1.
     - The start step is 64 LSB. The dark and saturated pixels read their end codes at every
       corner.
   * - M1 writes slowly at slow and cold.
     - At ss, 1.62 V, -20 C every stored one read BL at 0.27 to 0.51 of VDD through the bench's
       100 kohm pull-up after its 2 us of write; the codes still read within 0.73 LSB.
     - Kept as ``crossing:mcbs:conversion_reads_cold``. The read margin comes with the sense
       amplifier of Release 3, or a longer write within T_c.
   * - The comparator's noise budget took the window's LSB (1.66 mV to 1.75 mV at 1.62 V), but the
       pixel's range allows 1.42 mV there.
     - The bench's own noise is 0.146 LSB to 0.148 LSB at the 1.62 V corners, and with the drift
       of the noise table added by hand about 0.17 LSB.
     - Left to the 20-run scatter at ss_1v62 (the tile's datasheet), which the budget's 0.15 LSB
       was set to keep free of misses.

Review of the core and tile schematics
--------------------------------------

A review of the landed core and tile schematics, with decks of its own built from the landed
netlists and benches, raised the findings below. Each run named in the last column is the project's.

.. list-table::
   :header-rows: 1
   :widths: 3 24 7 24 24 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - E1
     - The offset row's band reaches 7.5 mV to 8.4 mV at tt, ff_1v62 and ff_1v98. At the trip the
       restoring stage takes current from COMP that it does not take at the autozero balance, so
       the comparator decides 5 mV to 6 mV above the balance. At 85 C the selected pixel's dark
       current flows through the autozero loop and moves the balance the other way by about as
       much, so a fixed correction cannot centre every corner.
     - blocker
     - The comparator is re-sized for G_m: MR carries a third of the tail, the Wilson mirror is
       1:3 and the load is as large as the tail, so G_m is about 2.2 times the first sizes' for
       15 nA more supply. Both currents that the trip and the autozero see apart now shift the
       input 2.2 times less, and a 0.5 nA sink switched onto COMP by AZ centres the band between
       the hot and the cold corners. Ten other attempts are recorded in the tile's datasheet
       (Residual offset).
     - Offset bench, 40 samples at the five corners, and ``autozero_open``.
     - ``signoff sim signoff/mcbs.toml offset --corner NAME --schematic`` at the five corners on
       this landing: -2.90 mV to 2.79 mV, and -3.24 mV to 2.50 mV on the 0.3 pF C_5 of E3 (CI's
       run at d0842da). At the crossings ``signoff sim doc/crossings/mcbs.toml
       offset`` gives 3.35 mV at worst, but the fast-hot crossing misses (-6.96 mV), where V5
       droops 14 LSB over a conversion (``crossing:mcbs:hold_ff_1v62_hot``).
   * - E2
     - Every bench started the pixel and V5 at the autozero level. From a saturated pixel the 60 us
       autozero left V5 some 220 mV short, because the comparator slews 5.5 pF at about 7 mV/us.
     - blocker
     - The autozero lasts 300 us. The offset bench repeats each sample's autozero from the
       saturated pixel's clamp level, 0.05 V, and prints the difference from its autozero from V_az
       as ``settle_lsb``, which the project's ``autozero_settling`` row holds within 0.1 LSB in every
       sample. The conversion bench starts every pixel from the clamp level. A reset device that
       precharges the pixel would settle sooner, but it needs a reset line through every tile.
     - Offset bench from the saturated start at the five corners and four crossings; the
       conversion bench from the saturated start.
     - The same offset runs: 0.0001 LSB at worst at the five corners and four crossings. Released
       at 30 us instead, the bench reads -275 LSB at tt against -245 LSB by hand
       (``tests/test_tile_benches.py``).
   * - E3
     - ``trnoise`` in ngspice 45 draws new values in every run whatever its seed, so CI's codes
       figure changed between runs of one commit (+1.08 LSB and -0.71 LSB at ff_1v62), and with
       the noise at about 0.17 LSB of a 0.15 LSB budget 3 of 20 seeds missed the row at ss_1v62.
     - serious
     - The decision noise enters as Gaussian ``trrandom`` steps, one every T_c with sigma =
       density / sqrt(2 T_c), and each corner's seed is fixed in the bench (101 to 109). The first
       20-seed scores with ``trrandom`` (C_5 of 0.5 pF, pixel floor 0.23 V, the sample read on
       V5) missed at ss_1v62 in 8 of 20 seeds, mostly from two bends that the noise only tips
       over: the sharing onto C_5
       (about ±0.4 LSB at the ends of the range) and the comparator's trip at the bottom of its
       window (about +0.5 LSB at the last level). C_5 is now 0.3 pF and the pixel floor 0.25 V,
       which keeps the last code's V5 and the LSB where they were. The autozero sample was also
       read on V5 alone, which counted the thermal noise across S0 twice; it is now read on the
       charge that AZ freezes.
     - ``tests/test_decision_noise.py`` (the bench's source run twice, and against ``trnoise``
       and ``.noise`` at tt), the seed tests in ``tests/test_conversion.py``, and the 20-seed
       scores at the five corners outside CI.
     - Two runs of ``.ci/run`` on commit ed53fda (eight cores and two) printed the same conversion
       figures and tables of levels at the five corners, as did the runs at d0842da and 0d2a744. In CI's run the
       codes row holds at four corners and misses at ss_1v62 (+1.06 LSB, seed 102). Seeds 1 to 20:
       20 of 20 within 1 LSB at tt, ss_1v98, ff_1v62 and ff_1v98, 18 of 20 at ss_1v62 (the tile's
       datasheet, Codes against the noise seeds). The noise with the drift is 0.164 LSB to
       0.170 LSB at 1.62 V. Not met; ``mcbs:spec:codes*``.
   * - E4
     - The ac bench holds V5 at V_az. At the last code's level at ss_1v62 MR leaves saturation and
       the gain fails 60 dB.
     - serious
     - None yet.
     - None yet.
     - A scratch ac deck outside CI. Not met; ``mcbs:spec:gain``.
