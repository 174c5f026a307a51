MCBS tile
=========

``mcbs_tile`` is one 2x2 pixel block of the MCBS pixel-level ADC from *Techniques for Pixel Level
Analog to Digital Conversion* (section 3.2). It holds ``mcbs_core``, which is everything but the
photodiodes, and four ``diode_pw2nd_05v5`` junctions. The core contains the comparator
(``mcbs_comparator``, see its datasheet), the four pixel select switches S0 to S3, a clamp on each
pixel node, the hold capacitor C5, the autozero switch with its dummy and clock inverter, a p-channel
device whose diffusions cancel the junction leakage of V5, and the 2T latch with its storage
capacitor. Both cells are drawn in xschem (``xschem/mcbs_core.sch``, ``xschem/mcbs_tile.sch``) and
held on their schematics by ``signoff run signoff/mcbs.toml``. Neither is laid out yet, so every
figure here is on the schematic, and the tile has no area figure yet.

Ports
-----

The core and the tile have the same ports in the same order.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - RAMP
     - in
     - comparator positive input, the shared ramp
   * - BITX
     - in
     - latch data, the shared bit sequence
   * - S0, S1, S2, S3
     - in
     - pixel select, high selects
   * - AZ
     - in
     - autozero and pixel reset, high closes the loop
   * - RWL
     - in
     - read word line, the source of the read device; low selects the row
   * - BL
     - inout
     - read bitline of the column, precharged high
   * - VBP, VBPC, VBN
     - in
     - bias of the tail and load, of the cascode, of the restoring sink and the pixel clamps
   * - PD0, PD1, PD2, PD3
     - inout
     - pixel nodes, for testbench stimulus
   * - COMP
     - out
     - comparator output, for testbenches
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V

A conversion of pixel k runs through the steps below. RAMP and BITX are shared by every tile of the
array, so they keep their last values of a plane until the last row of that plane has been read,
because every latch that RAMP never passed is still transparent to BITX (second review, case 4).

.. list-table::
   :header-rows: 1

   * - Step
     - S_k
     - Other S
     - AZ
     - RAMP
     - BITX
     - RWL
   * - Reset and autozero
     - high
     - low
     - high
     - V_az
     - any
     - high
   * - Integration
     - low
     - low
     - low
     - any
     - any
     - high
   * - Sampling
     - high, then low
     - low
     - low
     - any
     - any
     - high
   * - Comparisons of a plane
     - low
     - low
     - low
     - steps down through the plane's thresholds
     - Gray bit of the interval
     - high
   * - Read of a plane
     - low
     - low
     - low
     - last value held
     - last value held
     - low for the row read

V_az is the comparator's autozero level, VDD/2 - 0.18 V. AZ is held high for 300 us, because the
reset must settle from a saturated pixel (Autozero from a saturated pixel, below), and AZ opens
2 us before S_k, so that the autozero switch's charge lands on the pixel and V5 together and S_k's
own charge on V5 alone.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size (um)
     - Nets
     - Role
   * - x1
     - ``mcbs_comparator``
     - its datasheet
     - RAMP V5 COMP WRITE VBP VBPC VBN
     - comparator with its restoring stage; WRITE is high while RAMP is above V5
   * - x2
     - ``wp_switch_n``
     - W 2 in two fingers, L 0.15; dummy W 1
     - COMP V5, clocks AZ and AZB
     - autozero switch M4, its half-width dummy on V5
   * - MAZP, MAZN
     - p, n
     - 0.42 / 0.15
     - AZB from AZ
     - complement clock of the dummy
   * - MBS, MBN
     - n, n
     - 0.42 / 0.15, 0.42 / 12
     - COMP to VSS, gates AZ and VBN
     - sink switched onto COMP during autozero, about the restoring stage's current at the trip
   * - MS0 to MS3
     - n
     - 0.42 / 0.15
     - V5 to PDk, gate Sk
     - select switches; in pairs sharing one V5 drain (drain area 0.0609 um2 and perimeter 0.71 um each)
   * - MCL0 to MCL3
     - n
     - 2.4 / 1
     - VDD to PDk, gate VBN
     - pixel clamps
   * - XC5
     - ``cap_mim_m3_1``
     - 12.1 x 12.1
     - V5 to VSS
     - hold capacitor C5, 0.3 pF, over the core
   * - MPC
     - p
     - 4.1 / 0.15
     - drain, gate and source on V5, well on VDD
     - p+ diffusions whose leakage into V5 cancels the n+ leakage out of it
   * - M1
     - n
     - 0.42 / 2
     - BITX to ST, gate WRITE
     - latch write device
   * - M2
     - n
     - 0.42 / 0.15
     - BL to RWL, gate ST
     - latch read device
   * - XST
     - ``cap_mim_m3_1``
     - 2.6 x 2.6
     - ST to VSS
     - storage capacitor of the latch
   * - D0 to D3 (tile)
     - ``diode_pw2nd_05v5``
     - area 4542 um2, perimeter 269.6 um
     - PDk to VSS
     - photodiodes, 5 pF each at 0.435 V and tt

The hold capacitor is a MIM capacitor because it puts no junction on V5 and is linear, where a MOS
capacitor would add diffusions on V5 or bend the codes (design review, finding 5). The cancelling
p+ diffusion is a p-channel device with its gate on V5, not the kit's ``diode_pd2nw_05v5``. That
diode has an anode resistance of 6e-10 ohm, and on a floating node at gmin 1e-15 ngspice does not
converge it: in a run of our own, a 0.75 pF node that the diode held drifted from 0.7 V to 2.4 V in
100 us when VDD stepped by 0.1 V, and in the tile it pushed tens of nA into V5. LVS drops a device
with its source and drain shorted, so it will not see MPC, and the core's layout must be checked
for it in another way.

Sizing
------

The sizes come from ``python -m winplane.sizing --hold`` (``make hold-sizing``), whose printout is
``doc/mcbs_hold_sizing.txt``. It simulates each junction and device on its own at every corner and
crossing and prints the tables summarised here.

Photodiodes and hold capacitor. The comparator was sized with C_d = 2.5 pF and C_5 = 0.75 pF (its
noise table), and the tile was first drawn so. The conversion bench then showed that sharing the
junction's charge onto a linear C_5 bends the codes by more than the codes row allows: the
junction's capacitance rises as the pixel falls, so V5 follows the pixel level with a slope that
grows by some 5 % over the range, and at C_5 = 0.3 C_d the bend alone reached about 1.3 LSB after
the fit. The bend scales with C_5 / C_d, so the tile has twice the photodiode (C_d = 5 pF) and
C_5 = 0.3 pF, about 0.06 C_d. C_5 was 0.5 pF until the seed scores of the codes row showed that
the remaining bend, about 0.5 LSB at the ends of the range, still decided the row at 1.62 V (see
Conversion for both sets of attempts). The larger C_d lowers the autozero sample and the drift in
LSB, and the smaller C_5 raises the sampling noise, from about 65 uV on the first design to about
105 uV.
The photodiode is outside the area row. The junction gives 1.099 fF/um2 and 0.036 fF/um at 0.435 V
and tt, so the square is 67.39 um on a side. C_5 must lie between a lower bound from the noise
budget (the sampled autozero noise and the kT/C that S_k freezes on V5) and 0.3 C_d. With the
comparator's first sizes the bound was at most 0.279 pF. The re-sized comparator's autozero loop is
wider and lets more flicker noise into the sample, so the bound rose to 0.631 pF at ss_1v62 and
ss_fastrc, and the hold printout marks five of its nine conditions missed on 0.3 pF. The bound is
the sizing's share of the noise budget for this one term. The conversion bench carries every term
and its total is what the codes row sees (Conversion).

Droop of V5. Every n+ diffusion on V5 leaks into the substrate, about 0.285 pA for a minimum drain at
85 C, and the droop over one conversion must stay within 0.25 LSB (second review, S7). The
schematic carries four half drains of the paired select switches and the switch's V5 side with its
dummy, 1.40 um2 and 13.2 um of n+ in all, which leak 2.54 pA at ss and 85 C and without MPC would
droop V5 by 16.0 LSB on C_5 of 0.3 pF (the sizing printout). MPC's p+ diffusions in a well on VDD leak
the other way. Its width was set on the tile with the hold bench, as below, while C_5 was 0.75 pF.
The sizing code, choosing from the junction figures alone, lands on W = 4.08. In the kit models the
n+ and p+ leakage track each other within a few percent at every corner, which they will not do as
well in silicon. Each micrometre of MPC's width is worth about 3.40 LSB on 0.3 pF, so a 10 % error
in the p+ leakage would leave about 1.6 LSB.

.. list-table:: MPC width against the droop, hold bench at 85 C with C_5 of 0.75 pF (2.5 times these on 0.3 pF)
   :header-rows: 1

   * - MPC W (um)
     - ss_1v62, COMP high / low (LSB)
     - ss_1v98, COMP high / low (LSB)
   * - 2.6
     - 2.04 / 2.00
     - 2.05 / 2.02
   * - 4
     - 0.16 / 0.11
     - 0.16 / 0.13
   * - 4.1
     - 0.024 / -0.021
     - 0.029 / -0.006
   * - 5
     - -1.18 / -1.23
     - -1.18 / -1.22

Pixel clamps. A clamp holds its pixel node above VSS, so that the off select switch never sees its
source below its gate (second review, case 1). MCL0 to MCL3 are source followers from VDD with their
gate on VBN. With 1 nA of light and the dark current the clamp holds the node at 0.053 V to 0.069 V
over the corners, and at 0.043 V at the fast-hot crossing, where the doubled photodiode's dark
current (2 nA at 85 C) takes it under the 0.05 V that the sizing asks. At the lowest pixel level
used, 0.15 V, a clamp still passes 18 pA to 141 pA, which bends that level by 0.5 LSB to 1.3 LSB in
the sizing's hand model, but the conversion bench keeps the pixel at 0.25 V or above, where the bend
is at most 0.1 LSB.

Latch. M1's off current with its drain junction is least at L = 2 over the 85 C conditions
(3.47 pA at the ff 1.62 V 85 C crossing). At ss and 85 C alone L = 0.15 would leak least (0.30 pA),
and the architecture's rule takes the worse of the two. XST is sized so that C_st is at least
I_off x 128 T_c x 0.5 / 0.2 V for both stored levels, with a margin of at least 1.23 at the ff
1.62 V 85 C crossing. The storage node holds 13 fF to 19 fF.

Testbenches
-----------

Every bench is an xschem testbench (``xschem/NAME_tb.sch``) around one ``mcbs_tile``, with its bias
from bench-side reference devices fed by ideal currents and the tile on a supply of its own, so the
references are never counted. Each deck starts V5 and PD0 with ``.ic``, because with gmin at 1e-15
the operating point of a floating node is not defined, and each sets ``.option gmin=1e-15``. The
offset and conversion benches start them at a saturated pixel's clamp level, the worst state that a
frame leaves for the next reset, and the others at V_az.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Figures
   * - ``static``
     - Runs the tile through autozero (0 to 30 us), holding with COMP high (40 us to 80 us, BITX high
       writes a one), holding with COMP low (80 us to 120 us) and reading the stored one (RWL low
       from 120 us, BL held at VDD), and averages the tile's supply current over the last 10 us of
       each state. The unselected pixels sit at their clamps throughout.
     - ``supply_na``, the worst state; ``supply_az_na``, ``supply_high_na``, ``supply_low_na``,
       ``supply_read_na``; ``read_ua``, the read current from BL; ``stored_v``, the stored one
   * - ``offset``
     - Starts pixel 0 and V5 at a saturated pixel's clamp level, 0.05 V, autozeroes through pixel 0
       for 300 us, opens AZ and then S0, steps RAMP 40 mV up and sweeps it down at 1 mV/us. The RAMP
       level at which WRITE falls is found, then the sweep is repeated in the same run
       (``alterparam``) from 8 mV above to 2 mV below it at 20 uV/us. A third run repeats the
       autozero from V_az.
     - ``residual_mv``, the RAMP level of the fine sweep's decision less V_az; ``stored_mv``, V5
       less RAMP at the end of autozero (the raw offset); ``injection_mv``, V5's step when AZ and S0
       open; ``coarse_mv``; ``settle_lsb``, V5 at the end of autozero from the saturated start less
       V5 there from V_az, in LSB of 1.2 mV
   * - ``hold``
     - Autozeroes pixel 0 as above, then holds V5 for one conversion (255 T_c = 2.55 ms) with 1 nA
       flowing out of each pixel node, so the other three pixels sit at their clamps. It runs once
       with RAMP 20 mV above V_az (COMP high) and once 20 mV below (COMP low).
     - ``droop_lsb``, the larger in magnitude of ``droop_high_lsb`` and ``droop_low_lsb``, V5's fall
       over the conversion in LSB of 1.2 mV (negative if V5 rises)
   * - ``retention``
     - Two tiles, one writing a one and one a zero while RAMP is above V5. RAMP then steps 20 mV
       under V_az, and one T_c later on to V_az - 128 LSB, so WRITE falls and stays low, and BITX of
       the two tiles toggles in opposite phase every T_c. Each tile's BL has a 100 kohm pull-up to
       VDD, and the shared RWL is pulsed low for 2 us every 0.25 ms up to 10 ms.
     - ``hold_ms``, the last read time up to which both tiles read right (10 if every read does);
       ``hold_one_ms``, ``hold_zero_ms``; ``stored_one_v``, ``stored_zero_v`` after the write and
       ``st_one_end_v``, ``st_zero_end_v`` at 2.56 ms
   * - ``conversion``
     - Sixteen tiles through a whole conversion, see Conversion below.
     - ``code_error_lsb``, ``beside_error_lsb``, ``ends_wrong``, ``weak_reads`` and the noise
       sources

Tests in ``tests/test_tile_benches.py`` hold each bench to a planted case: a 3 mV step in series
with RAMP after autozero moves ``residual_mv`` by -3 mV, an autozero released at 30 us leaves
``settle_lsb`` within 25 % of its hand figure (below), 10 nA added in one state's window moves
that state's figure by 10 nA and makes it the worst, in two orders, a 100 fA leak planted on V5
moves the droop by its hand figure I T / C_5, and a leak that follows RAMP makes each of the two
droops the larger one in turn. ``tests/test_retention.py`` plants a leak on each storage node in
turn and holds ``hold_ms`` to the hand figure (V_stored - V_read) C_st / I, with the read threshold
from a DC sweep of the bench's own read path (0.862 V at tt). The retention bench integrates with
Gear's method at ``reltol`` 1e-4, because with the default tolerance one step spanned WRITE's fall
and left a stored zero near -0.26 V where steps of 10 ns give -0.05 V.

Static current
--------------

The static current row is met on the schematic at every corner and crossing, at 143.7 nA at worst
(ss_1v98). The worst state is holding with COMP high, when the restoring stage's pull-down works
against its pull-up, except at the fast-hot crossing, where it is the autozero state. The
comparator takes 132 nA to 141 nA of it (its datasheet, Static current). The bench holds the three
unselected pixels at their clamps, so their dark current (about 2 nA each at 85 C) flows from VDD
through the clamps. The fourth pixel's dark current would add about 2 nA at 85 C by hand, which the
bench does not simulate. With it the worst state at ss_1v98 would come to about 146 nA.

.. list-table:: Tile supply current (nA), static bench on the schematic, limit 150 nA
   :header-rows: 1

   * - Corner
     - Autozero
     - COMP high
     - COMP low
     - Reading
     - Worst
     - Read current (uA)
     - Stored one (V)
   * - tt
     - 134.2
     - 139.2
     - 134.2
     - 134.2
     - 139.2
     - 81
     - 1.31
   * - ss_1v62
     - 139.7
     - 143.0
     - 139.7
     - 139.7
     - 143.0
     - 42
     - 1.21
   * - ss_1v98
     - 140.1
     - 143.7
     - 140.0
     - 140.0
     - 143.7
     - 87
     - 1.52
   * - ff_1v62
     - 132.1
     - 137.4
     - 132.2
     - 132.2
     - 137.4
     - 67
     - 1.11
   * - ff_1v98
     - 133.1
     - 138.6
     - 133.1
     - 133.1
     - 138.6
     - 143
     - 1.42
   * - ss_1v62_cold (crossing)
     - 132.8
     - 141.2
     - 132.9
     - 132.9
     - 141.2
     - 23
     - 1.07
   * - ff_1v62_hot (crossing)
     - 143.3
     - 141.8
     - 140.7
     - 140.7
     - 143.3
     - 91
     - 1.25
   * - ss_fastrc (crossing)
     - 139.7
     - 143.0
     - 139.7
     - 139.7
     - 143.0
     - 42
     - 1.21
   * - ff_slowrc (crossing)
     - 132.1
     - 137.4
     - 132.2
     - 132.2
     - 137.4
     - 68
     - 1.11

The corners come from ``signoff run signoff/mcbs.toml``, the crossings from ``signoff sim
doc/crossings/mcbs.toml static --corner NAME --schematic``, both on the schematics of this landing.
The stored one is ST at 115 us, after WRITE has fallen, and the read current is M2's with that gate
voltage and RWL at 0 V. The bench integrates with Gear's method, because with the trapezoidal rule
ST overshot by tenths of a volt while M1 charged it (1.67 V at tt, where M1 alone charges a 15 fF
node to 1.32 V in 40 us).

Residual offset
---------------

The offset row is met on the schematic at every corner, with the band, mean plus and minus three
sigma, between -3.24 mV and 2.50 mV against the row's 4 mV. It was missed at tt, ff_1v62 and
ff_1v98 (7.7 mV to 8.7 mV) until the comparator was re-sized for a larger G_m (its datasheet,
Circuit) and a sink was switched onto COMP during autozero (MBS and MBN). The autozero takes a raw
offset with a sigma of 7 mV to 9 mV down to a residual with a sigma of 0.46 mV to 0.54 mV. The
sweeps start from V_az and autozero for 300 us, and in every sample the same autozero from a
saturated pixel ends within 0.0001 LSB of theirs (Autozero from a saturated pixel, below), so the
residual holds from that start as well.

.. list-table:: Offset bench, 40 mismatch samples at each corner, on the schematic (mV)
   :header-rows: 1

   * - Corner
     - Raw offset, mean / sigma
     - Injection, mean
     - Residual, mean / sigma
     - Band, mean -3 sigma to +3 sigma
   * - tt
     - -9.27 / 7.54
     - -0.93
     - 0.88 / 0.48
     - -0.57 to 2.33
   * - ss_1v62
     - -16.77 / 6.88
     - -1.42
     - -1.64 / 0.46
     - -3.01 to -0.27
   * - ss_1v98
     - -17.46 / 6.87
     - -1.65
     - -1.86 / 0.46
     - -3.24 to -0.48
   * - ff_1v62
     - -2.13 / 8.53
     - -0.94
     - 0.87 / 0.54
     - -0.75 to 2.50
   * - ff_1v98
     - -3.71 / 8.44
     - -1.19
     - 0.56 / 0.53
     - -1.02 to 2.14
   * - ss_1v62_cold (crossing)
     - -5.78 / 8.42
     - -0.41
     - 1.56 / 0.60
     - -0.23 to 3.35
   * - ff_1v62_hot (crossing), 29 of 40 samples
     - -13.76 / 6.96
     - -1.60
     - -3.69 / 1.09
     - -6.96 to -0.42
   * - ss_fastrc (crossing)
     - -16.77 / 6.88
     - -1.28
     - -1.49 / 0.46
     - -2.86 to -0.13
   * - ff_slowrc (crossing)
     - -2.13 / 8.53
     - -0.52
     - 1.28 / 0.53
     - -0.32 to 2.89

The binding corners are from ``signoff run signoff/mcbs.toml`` in CI's run of this landing (2-core,
commit d0842da) with C_5 of 0.3 pF. The crossings ran with ``signoff sim doc/crossings/mcbs.toml
offset --corner NAME --schematic`` on the landing before, with C_5 of 0.5 pF, and were not run
again. The mean and sigma are read from each sample's log. The smaller C_5 takes a larger share of
the autozero switch's charge when S0 opens, so the injection is 0.3 mV to 0.4 mV more negative than
on 0.5 pF and the band moved down by as much. At the
fast-hot crossing 11 of the 40 runs found no trip in the fine sweep: V5 droops there by about 6 mV/ms
(Hold droop below), so the trip moves out of the 10 mV window while the sweep runs. The raw offset
is V5 less RAMP at the end of autozero, and the injection is V5's change from 1 us before AZ opens
to 2 us after S0 opens, so at 85 C it holds some 0.7 mV of droop from the pixel's dark current in
the 2 us between AZ and S0.

The residual is the sum of four terms, which a DC sweep of the comparator alone, with the tile's
switch on COMP, V5 held at V_az and RAMP swept, separates. At the trip the clamp MK and the sense
device MS take 2.0 nA to 2.3 nA from COMP that they do not take at the autozero balance, so the
comparator decides 2.4 mV to 2.7 mV above its balance (G_m about 0.85 uS). During autozero the
comparator also sources the selected pixel's dark current through the autozero switch, about 2 nA
at 85 C with the 5 pF photodiode and 9 pA at 27 C, which the trip does not see, so the 85 C
corners sit about 2.6 mV under the others. MBN draws about 0.5 nA from COMP while AZ is high, the
same at every temperature, which centres the band between the hot and the cold corners. The
injection of the autozero switch adds -0.9 mV to -1.7 mV. The sigma is mostly the mismatch of
the current that MS, MK and MN take at the trip.

The raw offset's sigma agrees with its Pelgrom figure from the kit's mismatch constants
(``winplane.sizing.mismatch``, printed at the end of ``doc/mcbs_hold_sizing.txt``): each device's
V_T sigma, referred to the input by its transconductance over the pair's at the autozero operating
point of the sizing calibration, summed in squares. At tt the load ML gives 48 % of the variance,
the tail MT 24 % (MV drains to VSS, so the tail's error does not cancel), the pair 14 % and the
Wilson mirror MW1 and MW2 13 %. The cascode, the Wilson's upper pair and the restoring stage give
nothing, because at autozero COMP is far below the trip.

.. list-table:: Raw offset sigma (mV), hand figure (``make hold-sizing``) against 40 samples
   :header-rows: 1

   * - Corner
     - Pelgrom figure
     - Simulated
     - Ratio
   * - tt
     - 9.81
     - 10.00
     - 0.98
   * - ss_1v62
     - 8.90
     - 8.70
     - 1.02
   * - ss_1v98
     - 8.86
     - 8.71
     - 1.02
   * - ff_1v62
     - 11.31
     - 11.75
     - 0.96
   * - ff_1v98
     - 11.17
     - 11.57
     - 0.97

A 40-sample sigma is uncertain by about 11 %, so the agreement is closer than the samples can
show.

With the comparator's first sizes the mean came from the restoring stage alone. During autozero COMP
equals V5, about 0.7 V, where the Wilson mirror sinks the whole load current. A decision happens
when COMP has risen into the clamp's region and the sense device passes the restoring sink's 1.2 nA,
so the clamp then carries 3.6 nA and the Wilson mirror about 12 % less than at autozero. In weak
inversion the pair needs some 5 mV of input for that, as a DC sweep of the comparator alone at tt
with V5 at 0.725 V shows: COMP equals V5 at RAMP = 0.7199 V, and WRITE trips at 0.7255 V. The
mismatch of the sense device, the clamp and the sink moves that current, which is most of the
residual's sigma. The autozero switch's charge adds -0.3 mV to -1.3 mV and varies by only 0.02 mV.

Three attempts were made outside CI on a scratch copy of the project, with the first photodiode of
2.5 pF and C_5 of 0.75 pF, each with 40 samples at the five corners (mean plus and minus three
sigma, mV):

#. The sense device MS widened from 1 um to 3 um, so that the decision comes with 2.4 nA taken from
   the Wilson mirror in place of 4.8 nA: 1.65 to 7.76 at tt. The mean fell by 0.3 mV only.
#. MS at 3 um, and a sink of 1.5 units of the restoring sink (W = 0.63, L = 4, gate on VBN) switched
   onto COMP by AZ during autozero, so that autozero balances the pair at the decision's current:
   -1.00 to 3.42 at tt, -4.16 to -0.20 at ss_1v62, -4.35 to -0.42 at ss_1v98, -0.93 to 3.92 at
   ff_1v62, -1.24 to 3.54 at ff_1v98. The sigma falls to 0.7 mV to 0.8 mV, but the mean moves from
   -2.3 mV at ss to +1.5 mV at ff, so no fixed sink holds every corner.
#. The autozero switch on the comparator's SENSE node in place of COMP, so that autozero balances
   the whole comparator at its trip: -3.07 to 0.19 at tt, -2.30 to -0.01 at ff_1v62, -3.36 to -0.05
   at ff_1v98, but -11.6 mV and -12.2 mV of mean at ss_1v62 and ss_1v98, where the pixel's dark
   current (about 1 nA at 85 C) must flow through the sense device against the 1.2 nA sink.

The best band of those was attempt 2's, 4.35 mV at its worst, and the row stayed pending with it.

Eight more attempts were made outside CI, on scratch copies of the netlists with the 5 pF
photodiode, each with 40 samples at the five corners and the 60 us autozero from V_az. The last,
H, is the design that landed. The band of each is
split by temperature, tt at 27 C, the two ss corners at 85 C and the two ff corners at -20 C (mV,
the lowest and highest end of the bands at those corners).

.. list-table:: Levers tried on the offset, scratch copies outside CI (mV)
   :header-rows: 1

   * - Attempt
     - 27 C
     - 85 C
     - -20 C
     - Worst
     - Other rows
   * - A. The landed comparator with a sink switched onto COMP by AZ (0.42/0.15 switch, 0.42/4 on
       VBN, about 1.2 nA)
     - -0.81 to 5.14
     - -5.96 to 0.41
     - -1.45 to 4.41
     - 5.96
     - unchanged
   * - B. MV's current mirrored into the load (an n-mirror of four units to one and a p-mirror of
       one to four, units W=1 L=2 and W=0.5 L=2, ML on the mirror in place of VBP), tail 80 nA
     - 0.34 to 3.84
     - -2.46 to 1.08
     - -0.04 to 3.59
     - 3.84
     - static 184.6 nA at tt
   * - C. B with a 0.6 nA sink switched onto COMP by AZ (0.42/8 on VBN)
     - -0.29 to 2.81
     - -3.15 to 0.23
     - -0.68 to 2.42
     - 3.15
     - static as B
   * - D. C with the tail cut to about 64 nA (MT L = 2.7)
     - -0.15 to 3.82
     - -3.66 to 0.67
     - -0.59 to 3.35
     - 3.82
     - static 145.9 nA at ss_1v98 with three pixels at their clamps
   * - E. D with the mirror branch at one eighth, n and p units of W=1 L=2, and MK at 4.5/0.5
     - -0.30 to 3.35
     - -3.85 to -0.19
     - -0.71 to 3.54
     - 3.85
     - static 139.8 nA; trip gap 0.148 V to 0.153 V; autozero noise 182 uV against 160 uV
   * - F. E with MK at 5.5/0.5 and the sink at 0.42/12
     - -0.11 to 3.67
     - -3.62 to 0.09
     - -0.53 to 4.01
     - 4.01
     - trip gap 0.147 V to 0.149 V
   * - G. B with MK's drain on the p-mirror's diode node, so that the clamp throttles the load
     - 0.62 to 12.68
     - -1.82 to 11.05
     - -0.02 to 12.32
     - 12.68
     - static 141.3 nA, in the autozero state
   * - H. The landed comparator re-sized: MR 5/0.5 against MV 10/0.5, Wilson 1:3 (MW1 4/1 and
       MW4 3.33/1 under MW2 12/1 and MW3 10/1), tail and load both W=1 L=2.35 m=2 (about 67 nA),
       MK 7/0.5, and a 0.42/12 sink on VBN switched onto COMP by AZ
     - -0.26 to 2.62
     - -2.89 to -0.01
     - -0.64 to 2.79
     - 2.89
     - static 143.7 nA; trip gap 0.143 V; autozero noise 152 uV against 160 uV

The band is the sum of four terms, which a DC sweep of the comparator alone with the tile's switch
on COMP separates (V5 held at V_az, RAMP swept). The trip term: at the trip the Wilson mirror
carries 2.2 nA to 2.5 nA less than at the balance, which takes 5.0 mV to 6.6 mV of input, so the
comparator's G_m is about 0.4 uS. The dark term: the selected pixel's 2 nA at 85 C through the
autozero loop, about -5 mV, and 9 pA at 27 C. The injection, -0.6 mV to -1.3 mV. And three sigma,
3.6 mV to 3.8 mV, most of it the mismatch of the restoring stage's current at the trip. A sink
during autozero shifts every corner alike, so it can only centre the means, which the dark term
spreads by about 5 mV between -20 C and 85 C (attempt A). Both the dark term and the sigma fall
with G_m. Mirroring MV's current into the load doubles G_m and halves the sigma (attempts B and C),
but the load then follows MV, and when RAMP is far above V5 (the start of every plane) MV carries
the whole tail, so the tile draws the tail twice over and the static row misses. A tail cut to
64 nA fits the static row and leaves G_m 1.6 times the landed one, which puts the band at the edge
of the row (D to F) with the trip gap at its 0.15 V goal and more noise. Throttling the load with
the clamp (G) fits the static row at 80 nA but passes the clamp's mismatch through the mirror.

Attempts B to F put the extra G_m into a mirror of MV's current, whose load current depends on
the state. H puts it into the sizes instead: with MR carrying a third of the tail and a Wilson of
1:3, G_m is (2/3) κ I / U_T against (1/4) κ I / U_T before, and the load is a fixed current as
large as the tail, so the supply is the same in every state. At 67 nA that is 2.2 times the G_m
for 15 nA more supply. The comparator's datasheet gives the sizes and the figures of every bench.
H's band in the table above is from the 60 us autozero from V_az of the scratch copy; the landed
benches (the first table of this section) give the same band within 0.01 mV.

The planted fault ``autozero_open`` ties the autozero switch's gate to VSS, so the comparator is
never autozeroed. ``signoff`` counts it caught now that the offset row is met without it: under the
fault the band ends reach -108.1 mV to 32.4 mV over the five corners (32.4 mV at tt), with no voided
run (``signoff run signoff/mcbs.toml --only faults`` on a copy of this landing). The sweeps start
from V_az for this reason too. From the saturated start the fault leaves V5 at the clamp level,
RAMP never passes it, and every run ended without a trip, which ``signoff`` counts as voided.

Autozero from a saturated pixel
-------------------------------

A reset starts from whatever the previous frame left. A saturated pixel sits at its clamp, near
0.05 V, some 0.6 V under V_az, and V5 holds the level it sampled from it. When AZ and S_k close, the
comparator raises the pixel and V5 at its load current less the pixel's photocurrent, into C_d + C_5
(5.3 pF at 0.435 V and more below it), and then settles with the loop's time constant C / G_m. With
the comparator's first sizes that was 40 nA, some 7 mV/us, and 14 us to 18 us, and the 60 us
autozero of the first benches left V5 about 280 mV short at tt. We lengthened the autozero to
300 us. A reset device that precharges the pixel from RAMP would settle sooner, but it needs a reset
line through every tile and every bench, and more current during reset spends the static row. The
240 us added to each pixel's reset is about 9 % of a conversion. The re-sized comparator slews at
67 nA, some 12 mV/us, and settles with about 7 us, so it has room to spare in the 300 us.

The offset bench autozeroes from V_az for its sweeps and, in the same sample, once more from the
saturated start. ``settle_lsb`` is V5 at the end of the second autozero less V5 at the end of the
first, in LSB of 1.2 mV, and the project's ``autozero_settling`` row holds it within 0.1 LSB in every
sample. A difference left by a short autozero is negative, because the saturated start approaches
from below.

.. list-table:: Autozero settling from a saturated pixel, offset bench, 40 samples on the schematic
   :header-rows: 1

   * - Corner
     - Worst ``settle_lsb`` (LSB)
   * - tt
     - 0.0000
   * - ss_1v62
     - 0.0000
   * - ss_1v98
     - 0.0001
   * - ff_1v62
     - 0.0000
   * - ff_1v98
     - 0.0000
   * - ss_1v62_cold (crossing)
     - 0.0000
   * - ff_1v62_hot (crossing)
     - 0.0001
   * - ss_fastrc (crossing)
     - 0.0000
   * - ff_slowrc (crossing)
     - 0.0000

The runs are those of the offset table above. The table gives four places, so 0.0000 means under
0.00005 LSB. The length was chosen on the first sizes, from scratch decks outside CI with the offset
bench's tile and bias, the autozero from both starts and nothing after it: at ss_1v98 the worst of
40 samples was 0.21 LSB short at 250 us, 0.013 LSB at 300 us and 0.0045 LSB at 320 us. The
conversion bench's own check of its calibration photocurrents, outside CI on the first sizes,
found a bright pixel short after 300 us, because its photocurrent flows during autozero and takes
from the comparator's current: 0.08 mV at 0.87 of full scale and 2.9 mV at 1.04 of full scale at
tt. The codes row fits code against the pixel level at sampling, which an unfinished reset lowers
as well, so it cannot see this. It was not run again on the re-sized comparator.

The figure is checked once against a hand figure. With AZ released at 30 us at tt, the saturated
start has only slewed, by 67 nA x 30 us / 5.5 pF = 0.366 V from 0.05 V, while the start at V_az has
settled at 0.7101 V, so V5 is left 0.294 V or -245 LSB short by hand. The bench read -275 LSB. The
hand figure takes C_d at 0.435 V, and the junction is larger below it, so the bench reads 12 % more,
inside the test's 25 %. Those figures are from the landing before, on C_5 of 0.5 pF. The test now
takes 5.3 pF and passes within the same 25 % (``make test`` in CI's run of this landing), and its
figures were not written down again.

Hold droop
----------

.. list-table:: V5 droop over one conversion (LSB of 1.2 mV), hold bench, schematic, limit 0.25
   :header-rows: 1

   * - Corner
     - COMP high
     - COMP low
   * - ss_1v62
     - 0.068
     - -0.018
   * - ss_1v98
     - 0.082
     - 0.007
   * - tt
     - 0.034
     - -0.076
   * - ff_1v62
     - 0.022
     - -0.111
   * - ff_1v98
     - 0.024
     - -0.074
   * - ss_1v62_cold (crossing)
     - 0.012
     - -0.098
   * - ff_1v62_hot (crossing)
     - 23.25
     - 23.12
   * - ss_fastrc (crossing)
     - 0.087
     - -0.020
   * - ff_slowrc (crossing)
     - 0.017
     - -0.089

The two binding 85 C corners run in CI as a stretch row with a goal on it. All the figures here are
from ``signoff sim signoff/mcbs.toml hold --corner NAME --schematic`` at the five corners and
``signoff sim doc/crossings/mcbs.toml hold --corner NAME --schematic`` at the crossings, on the
schematics of this landing with C_5 of 0.3 pF, so every droop is about 1.7 times what it was on
0.5 pF. The worst at a binding corner is -0.111 LSB at ff_1v62.

At the fast-hot crossing (ff, 1.62 V, 85 C) V5 droops by 23.2 LSB, and by 14.4 LSB on 0.5 pF. The
three pixels that are not selected sit at their clamps, near 0.04 V, and at ff and 85 C the off
select switches leak through their channels from V5 into them. MPC cancels only what is the same in every pixel, so it cannot
help. With the first photodiode and C_5 of 0.75 pF, a scan of the clamp's width with the sizing's
hold deck, run outside the printout, left 4.6 LSB with W = 4 (clamp near 0.08 V) and 2.9 LSB with
W = 6 (near 0.09 V), while the bend of the last code's level grew to about 0.5 LSB. Two select
devices in series per pixel, each 0.42/0.15 and both gated by S_k, left 4.1 LSB at the crossing
(and 0.13 LSB at ss_1v62), a run of the hold bench on a scratch copy of the tile's netlist outside
CI. This case stays on the pending list as a crossing row.

Conversion
----------

The conversion bench runs the tile as an ADC. ``xschem/conversion_tb.sch`` holds sixteen tiles in
four rows of four, each in a ``conversion_site`` (``xschem/conversion_site.sch``) with its four
photocurrents, the noise sources of its pixel and a path that forces pixel 0 for the range ends.
Every tile converts its pixel 0 at the same time, with the other three pixels' photocurrents
flowing for the whole run (second review, case 1). The bias comes from one set of bench references,
as in the other benches, and each column's BL has a 100 kohm pull-up to VDD. The deck has no
stimulus of its own. ``python -m winplane.conversion``, which ``signoff`` runs as the bench's
command at each corner, writes the sources, the levels and the noise figures for each run.

.. list-table:: One conversion (times from the start of the run)
   :header-rows: 1

   * - Step
     - Time
     - What happens
   * - Reset and autozero
     - 0 to 300 us
     - AZ and S0 high, RAMP at V_az, from V5 and the pixel at a saturated pixel's clamp level
   * - Integration
     - 302 us to 402 us
     - S0 low, the photocurrent discharges the pixel for T_int = 100 us
   * - Sampling
     - 402 us to 404 us
     - S0 high, the pixel shares its charge onto V5; the range ends are forced from 340 us to
       405 us
   * - Bit planes
     - from 407 us
     - MSB plane first. Each plane starts with one T_c at V_az + 64 LSB, so every latch is written
       with the first interval's bit, then steps down through its thresholds, one T_c = 10 us each.
       BITX takes each interval's bit 8 us after RAMP's step.
   * - Reads
     - after each plane
     - RWL0 to RWL3 low in turn for 2 us each, BL read 1.5 us in, RAMP and BITX held
   * - End
     - 3.10 ms
     - 263 comparisons (255 thresholds and 8 start steps) and 8 reads of 8 us make 2.69 ms of
       planes

Threshold k of the ramp is at V_az - (k + 1) LSB, so a pixel left at V_az passes at the first step
with two LSB to spare (at 85 C a dark pixel reads the dark code below) and a pixel below V_az - 256
LSB is never passed. The ramp is ratiometric: its 256 LSB span the pixel's range from V_az down to
0.25 V after sharing onto C_5, which is 1.40 mV at 1.62 V, 1.73 mV at 1.8 V and 2.06 mV at 1.98 V.
The decision and hold rows count in 1.2 mV, so they are the stricter. 0.25 V keeps the last code's
pixel clear of its clamp (see Sizing), and at 1.62 V it puts the last code's V5 at about 0.27 V, the
bottom of the comparator's input window at ss_1v62 (the comparator's datasheet, Trip against the
input level).

BITX must lag RAMP. When it changed with RAMP's step, every pixel that the step passed wrote the new
interval's bit for the 0.5 us to 2 us its comparator took to turn WRITE off, and the first run read
every MSB as one. With the lag, a comparator has 8 us to decide and M1 has 2 us to write, which it
does in under 0.5 us. A pixel whose comparator decides just as BITX changes stores part of a level,
and its bitline then lands between the rails. The post script reads a bitline below VDD/2 as a one,
as a sense amplifier with its reference there would, and counts reads between a quarter and three
quarters of VDD as ``weak_reads``. Such a pixel sits within a fraction of an LSB of a threshold, so
either reading is within one LSB.

Noise enters as the comparator's datasheet sizes it. A first ngspice run takes ``.noise`` of the
tile in its autozero state. The autozero sample is read on the charge-weighted mean of V5 and the
pixel, (C_5 V5 + C_d PD0) / (C_5 + C_d), integrated from 1 kHz, because AZ opens while S0 is still
closed and freezes only their joint charge. The voltage across S0 from 1 kHz to 10 GHz, times
C_d / (C_d + C_5), gives the charge that S0 freezes on V5 when it opens after sampling. A comparator
beside the tiles, open-loop as in the comparator's noise bench, gives the white density at 1 MHz.
Each tile then carries in series with its RAMP input three Gaussian ``trrandom`` sources: a step
with the autozero sigma from the time AZ opens, a second with the sampling sigma from the time S0
opens, and the decision noise, a new value every T_c with sigma = density / sqrt(2 T_c), switched
on after sampling so that the autozero loop does not sample it too. Flicker noise below 1 kHz stays
in the budget by hand (the drift of the comparator's noise table, 103 uV to 121 uV), because a
transient analysis carries no device noise.

Until this landing the autozero sample was read on V5 alone. That also counted the thermal noise
across S0, about 100 uV at tt on 0.3 pF, which S0 only freezes when it opens and which the sampling
term already holds, so the bench carried it twice. ``tests/test_conversion.py`` holds the autozero
sample at tt to 1.0 to 2.0 times sqrt(F 4kT/(κC)) with κ = 0.52, 5.3 pF and F = 1.5 for MR's third
of the tail and the 1:3 mirror, which is 95 uV, the sampling noise and the difference of V5's noise
and the sample's, sqrt(V5² - sample²), each to within 20 % of kT C_d / (C_5 (C_d + C_5)), 114 uV, and
the white density to within 10 % of the noise bench's 530 nV/rtHz. The run at tt reads a sample of
128.5 uV (1.35 times the hand figure, because flicker noise above 1 kHz enters whatever C is), V5
alone 163.2 uV, so 100.6 uV between them, and a sampling term of 104.6 uV.

The requirements name ``trnoise`` for the decision noise. The bench uses ``trrandom``, because
``trnoise`` in ngspice 45 draws new values in every run whatever its seed (design review, finding
E3), so CI's codes figure moved between runs of one commit. ``trrandom`` repeats with ``.option
seed``, and the conversion command sets the seed of each corner from a table fixed before the first
run with these sources (``SEEDS`` in ``winplane/conversion.py``: 101 at tt, 102 to 105 at ss_1v62,
ss_1v98, ff_1v62 and ff_1v98, 106 to 109 at the crossings). ``tests/test_decision_noise.py`` runs
the bench's own source line twice and fails if the two runs differ, and once at tt compares it with
``trnoise`` of the same density and with the ``.noise`` figure that sized it, over 10000 steps of
T_c:

.. list-table:: Decision noise source at tt, one run of the test (white density 524.6 nV/rtHz, sigma 117.3 uV)
   :header-rows: 1

   * - Source
     - Rms over time (uV)
     - Against the .noise figure
     - Density at 2.5 kHz to 7.5 kHz (nV/rtHz)
     - Against the .noise figure
   * - ``trrandom``, the bench's
     - 116.35
     - 0.992
     - 533.3
     - 1.017
   * - ``trnoise``
     - 95.99
     - 0.818, 1.002 after the factor sqrt(3/2)
     - 528.8
     - 1.008

``trnoise`` interpolates linearly between its points, so its rms over time is sqrt(2/3) of theirs,
while both sources have the same density below the step's corner. The test holds each ratio within
20 % and carries two wrong sources beside the bench's, one with twice the sigma and one with twice
the step, which it requires to fail.

The levels are placed in three passes, each a run of the sixteen tiles:

#. A calibration of 404 us (autozero, integration and sampling only) with photocurrents from dark
   to 1.3 times full scale gives sampled V5 against photocurrent.
#. The sixteen spread levels are placed on it at codes 8.3 to 240.05 in steps of 15.45 LSB, so
   that their fractions walk through the quantizer. At 85 C the dark current alone takes a pixel
   about 20 LSB down in T_int, and the levels then start 2 LSB past the dark level. This pass is
   the conversion whose codes the row judges. A level is named by the pixel-node voltage it leaves
   when S0 closes for sampling, so the codes are fitted against that voltage, and the photodiode's
   own charge-to-voltage curve, which is the sensor's, stays out of the row.
#. The fit of code against sampled V5 from the spread levels places ten levels beside thresholds
   (0.5 LSB and 1.5 LSB above thresholds 64, 128 and 192, where RAMP's step to the threshold must
   decide, and 0.2 LSB and 1.8 LSB above threshold 101 of plane 0 and threshold 154 of plane 1),
   interpolating photocurrent against V5 between the spread levels. Their errors are read against
   the same fit on V5, which leaves the sharing's bend out and judges the decisions alone. The six
   range ends take the other tiles, the saturated ones in row 3, the last read: pixel 0 forced to
   V_az (dark), to -0.3 V and to 0 V before and during sampling, each once with ST starting at a
   stored one (as after a neighbour whose last bit was one) and once at zero.

In CI's run of this landing below, every level beside a threshold reads its own code, within
0.74 LSB of the fit on V5, and every range end reads its end code from both stored levels. The codes
row is met at four corners and missed at ss_1v62, where the last spread level (V5 at 0.292 V) reads
231 against 229.94 on the fit, +1.06 LSB. Every other level there is within 0.46 LSB. The last level
sits at the bottom of the comparator's input window at ss_1v62, where its trip falls by some 2 mV
(the comparator's datasheet, Trip against the input level), so the miss is mostly the bend and not
the noise. The seed scores below give the odds at each corner.

.. list-table:: Conversion bench on the schematic, CI's run: worst errors after the fit (LSB) and the dark code
   :header-rows: 1

   * - Corner
     - Seed
     - LSB (mV)
     - Codes, 16 levels
     - Beside thresholds
     - Range ends wrong
     - Weak reads
     - Dark code
   * - tt
     - 101
     - 1.72
     - +0.63
     - -0.73
     - 0
     - 0
     - -1.9 (0)
   * - ss_1v62
     - 102
     - 1.39
     - +1.06
     - -0.35
     - 0
     - 1
     - 24.9
   * - ss_1v98
     - 103
     - 2.05
     - +0.65
     - +0.68
     - 0
     - 0
     - 17.3
   * - ff_1v62
     - 104
     - 1.39
     - +0.68
     - +0.32
     - 0
     - 0
     - -2.1 (0)
   * - ff_1v98
     - 105
     - 2.06
     - +0.92
     - +0.38
     - 0
     - 0
     - -1.4 (0)

These are from ``signoff run signoff/mcbs.toml`` in ``.ci/run`` under ``taskset -c 0,1`` at commit
d0842da, one run per corner, with each run's table of levels in ``conversion.txt`` of its folder.
Both CI runs of commit ed53fda, on eight cores and on two, and the eight-core run of 0d2a744 (the
same benches and product code) printed the same figures and the same tables of levels at every
corner, and a separate ``signoff sim doc/crossings/mcbs.toml conversion --schematic`` gave the
same figures at tt (codes +0.62841 LSB, beside -0.73303 LSB, dark code -1.8985), so a run of the
bench repeats with its seed.

The dark code is the code that a pixel with no light reads after its 100 us of integration: the
calibration's dark tile, placed on the fit of code against V5 of the spread levels (``dark_code``).
Below zero the pixel reads code 0, with two LSB or so to spare. At 85 C the junction's own dark
current takes the pixel down. By hand at ss_1v62, 2.02 nA (the hold printout's dark current at
the middle of the range) for 100 us on 5.49 pF (C_d at V_az) is 36.8 mV at the pixel, 34.7 mV at V5
after the share of 5 / 5.3, so 24.8 LSB of 1.40 mV, or code 23.3 with the 1.5 LSB of the code's
centre taken off, against 24.9 simulated. The spread levels then start 2 LSB above the dark level
(code 27 at ss_1v62), so the sixteen levels lie in the range that is left, from code 27 to 240, and
at 85 C the first 25 codes or so are never reached by a real pixel.

The noise of each corner is in the table below, in uV at the comparator's input and in LSB of the
bench's ramp. The first three terms are those the bench carries (CI's run), and the drift below
1 kHz is the comparator's noise table's, added by hand.

.. list-table:: Noise at each corner (uV / LSB)
   :header-rows: 1

   * - Corner
     - LSB (mV)
     - Autozero sample
     - Sampling
     - Decision
     - Drift, by hand
     - In the bench
     - Total
   * - tt
     - 1.73
     - 128 / 0.074
     - 105 / 0.060
     - 117 / 0.068
     - 111 / 0.064
     - 203 / 0.117
     - 231 / 0.134
   * - ss_1v62
     - 1.40
     - 119 / 0.085
     - 110 / 0.078
     - 126 / 0.090
     - 103 / 0.074
     - 205 / 0.147
     - 230 / 0.164
   * - ss_1v98
     - 2.06
     - 122 / 0.059
     - 108 / 0.053
     - 126 / 0.061
     - 103 / 0.050
     - 206 / 0.100
     - 231 / 0.112
   * - ff_1v62
     - 1.40
     - 138 / 0.099
     - 102 / 0.073
     - 111 / 0.080
     - 121 / 0.086
     - 205 / 0.146
     - 238 / 0.170
   * - ff_1v98
     - 2.06
     - 140 / 0.068
     - 101 / 0.049
     - 111 / 0.054
     - 121 / 0.059
     - 206 / 0.100
     - 239 / 0.116

The total with the drift is 0.164 LSB to 0.170 LSB at the 1.62 V corners, so the budget's
0.15 LSB is still missed there. On C_5 of 0.5 pF, with the sample read on the held charge, the
bench's own terms came to 192 uV at ss_1v62 in place of 205 uV (the bench's noise run on the
0.5 pF cells, outside CI), because the sampling term is kT C_d / (C_5 (C_d + C_5)). The smaller
C_5 costs that noise and takes a good part of the bend out of the codes (Codes against the noise
seeds, below), and the bend was the larger term.

The LSB is the one the fit on V5 measures, within 0.01 mV of the ramp's. On the first sizes the
level 0.2 LSB above threshold 101 read 101, because the comparator did not decide 0.2 LSB within
the 8 us before BITX changed. The re-sized comparator decides it at every corner, in line with the
decision bench, where at most 0.24 LSB of 1.2 mV decides within 10 us. The errors beside thresholds
(up to 0.35 LSB at the 1.62 V corners) are then mostly the quantization of the levels' own
positions. At tt and ss_1v98 they reach 0.73 LSB and 0.68 LSB, where a level 0.5 LSB above a
threshold also carries the noise. The comparator's own noise table misses the budget at ss_1v62 and
the slow-cold crossing as well (its datasheet, Noise).

T_c is the comparator datasheet's 10 us. A conversion takes 2.69 ms of planes, and the bench's run
3.10 ms with the 300 us autozero, integration and sampling. Each corner's run takes about 9 minutes
of one core: a noise run of a few seconds, a calibration of about 15 s and two passes of about
4 minutes.

The first runs found three faults of the bench's timing, each mended in the stimulus and not in the
tile:

- BITX must lag RAMP (above).
- A start step of 16 LSB was too small. After plane 1, whose last threshold lies about 300 mV under
  a dark pixel's V5, that pixel's comparator at ff_1v62 took 10 us to raise WRITE again at the start
  of plane 0, so the start interval's zero was never written, and the pixel read code 1. The start
  step is now 64 LSB.
- The pixel level was first read 1 us before S0 closed and sampling lasted 5 us, so the level left
  out light that the sample took in. The level is now read as S0 closes and sampling lasts 2 us.

With the first photodiode (2.5 pF) and C_5 of 0.75 pF the codes row missed at every corner. V5
follows the pixel level through charge sharing onto the junction's capacitance, which grows as the
pixel falls, so the slope of V5 against the pixel level grows by some 5 % over the range and the
fit leaves a bow. The fit of code against V5 on the same runs stayed within 0.7 LSB, so the bow is
the sharing's and not the comparator's. The bow scales with C_5 / C_d, and these attempts were run
outside CI on the comparator's first sizes, each on a scratch copy of the project (worst code
error after the fit, LSB):

.. list-table:: Attempts on the codes row
   :header-rows: 1

   * - Photodiode, C_5
     - tt
     - ss_1v62
     - ss_1v98
     - ff_1v62
     - ff_1v98
   * - 2.5 pF, 0.75 pF (first)
     - 1.38
     - 1.04
     - 1.81
     - -1.07
     - 1.31
   * - 2.5 pF, 0.5 pF
     - 0.70
     - 0.73
     - not run
     - not run
     - 1.38
   * - 5 pF, 0.75 pF
     - 0.92
     - -0.68
     - 1.19
     - 0.86
     - -0.87
   * - 5 pF, 0.5 pF
     - -0.52
     - -0.53
     - -0.83
     - -0.70
     - -0.77

The first row ran with the start step of 16 LSB (it also had the range end above wrong at
ff_1v62), the second before the pixel level was read as S0 closes, and the last two with the ramp's
LSB still set for a share of 5 / 5.75. The tile took the last design, which met the row with
0.08 LSB to 0.14 LSB to spare in single runs on the first sizes. The seed scores below then took
C_5 down to 0.3 pF.

At the crossings the bench ran outside CI with ``signoff sim doc/crossings/mcbs.toml conversion
--schematic``, once each with its own seed, on the schematics of this landing:

.. list-table:: Conversion bench at the crossings (LSB)
   :header-rows: 1

   * - Crossing
     - Seed
     - Codes, 16 levels
     - Beside thresholds
     - Range ends wrong
     - Weak reads
     - Dark code
     - Noise in the bench
   * - ss_1v62_cold
     - 106
     - -0.90
     - -0.31
     - 0
     - 93 of 256
     - -3.0 (0)
     - 0.136
   * - ff_1v62_hot
     - 107
     - +6.07
     - +7.25
     - 0
     - 0
     - 37.6
     - 0.158
   * - ss_fastrc
     - 108
     - +0.91
     - -0.34
     - 0
     - 0
     - 25.2
     - 0.152
   * - ff_slowrc
     - 109
     - -0.61
     - -0.34
     - 0
     - 0
     - -2.6 (0)
     - 0.142

At the fast-hot crossing V5 droops 23.2 LSB over the conversion (Hold droop), so each plane
compares a different V5 and the Gray bits disagree: the codes miss by up to 6.1 LSB and the levels
beside thresholds by up to 7.2 LSB. The range ends read right in this run. At the slow-cold
crossing M1 writes too slowly for its 2 us: 93 of the 256 reads land between a quarter and three
quarters of VDD, and a stored one reads as a one only because the reference sits at VDD/2. The
codes there are met in this run (-0.90 LSB), where on C_5 of 0.5 pF they missed at 1.31 LSB at the
last level. Both cases stay on the pending list as crossing rows.

Codes against the noise seeds
-----------------------------

With its seed fixed, CI's codes figure is one draw of the noise. Twenty seeds at each corner,
outside CI, show the odds behind it. They ran with ``python -m winplane.conversion --seeds 20
--jobs 2`` on the header and cells of each corner's run of this landing (``SIGNOFF_HEADER``,
``SIGNOFF_NETLIST``, ``SIGNOFF_DIR``, ``SIGNOFF_VDD`` and ``SIGNOFF_CORNER`` set to that folder's
files, the corner's supply and name and a folder of its own), seeds 1 to 20, first pass only. The
seed sets every ``trrandom`` source of the sixteen tiles, so it moves the three noise terms of the
bench but not the drift.

.. list-table:: Codes row over noise seeds 1 to 20, first pass only (LSB)
   :header-rows: 1

   * - Corner
     - Seeds within 1 LSB
     - Seeds that miss (figure)
     - Worst of the others
     - Scatter of code minus fit, rms over the levels
     - CI's seed (101 to 105)
   * - tt
     - 20
     - none
     - +0.70 (seed 16)
     - 0.20
     - +0.63
   * - ss_1v62
     - 18
     - 6 (-1.02), 14 (+1.22)
     - +0.94 (seed 18)
     - 0.28
     - +1.06
   * - ss_1v98
     - 20
     - none
     - -0.78 (seed 11)
     - 0.22
     - +0.65
   * - ff_1v62
     - 20
     - none
     - +0.90 (seed 9), -0.90 (seed 19)
     - 0.31
     - +0.68
   * - ff_1v98
     - 20
     - none
     - +0.97 (seed 17)
     - 0.26
     - +0.92

At four corners every one of the twenty seeds holds the row, and at ss_1v62 eighteen do, short of
the 19 of 20 that the codes row's margin asks. CI's own seed there misses as well (+1.06 LSB). The
row stays pending at ss_1v62 with these figures. The mean of code minus fit over the seeds shows the
bend that is left: at ss_1v62 it is +0.47 LSB and +0.43 LSB at the last two levels and -0.41 LSB
near the middle, so a level that lands next to a threshold needs only about 0.1 LSB of noise to be
read a code high. Each seed's scatter per level is 0.09 LSB to 0.48 LSB, the larger figures at the
levels that sit within a fraction of the noise of a threshold. These runs leave the drift below
1 kHz out. Once, outside CI, the drift of the noise table was folded into each pixel's autozero
step on a scratch copy of the command (sigma sqrt(sample² + drift²), with 103 uV at ss_1v62 and
121 uV at ff_1v62), seeds 1 to 10 at the two 1.62 V corners. All ten held the row at both, worst
-0.97 LSB at ss_1v62 (seed 6) and +0.95 LSB at ff_1v62 (seed 9). Ten seeds are too few to tell 19
of 20 from 18, so the table above stands as the score.

The seed scores were first run on the design of the landing before (C_5 of 0.5 pF and the pixel
floor at 0.23 V, with the autozero sample still read on V5 alone), and missed at ss_1v62 in 8 of 20
seeds. Their mean over the seeds was a bow, ends high and middle low, of about ±0.4 LSB at every
corner, which is the sharing of the pixel onto C_5 (V5 against the pixel level bends by ±0.3 LSB to
±0.5 LSB at C_5 = 0.1 C_d), and at ss_1v62 a further +0.5 LSB or so at the last level from the
comparator's trip. Four levers were tried on scratch copies, each at the three corners that had
missed in single runs, with the autozero sample read on V5 as before (seeds within 1 LSB, worst
figure):

.. list-table:: Attempts on the codes row's margin
   :header-rows: 1

   * - Attempt
     - tt
     - ss_1v62
     - ff_1v98
   * - A. C_5 0.5 pF, floor 0.23 V (the landing before)
     - not run
     - 12 of 20: seeds 2, 3, 6, 9, 12, 13, 17, 18 miss (up to 1.40)
     - not run
   * - B. C_5 0.5 pF, floor 0.26 V
     - 5 of 5 (0.96)
     - 4 of 5 (seed 2, -1.00)
     - 5 of 5 (0.98)
   * - C. C_5 0.3 pF, floor 0.23 V
     - 5 of 5 (0.88)
     - 2 of 5 (seeds 2, 3, 4 miss, up to 1.37)
     - 5 of 5 (0.91)
   * - D. C_5 0.3 pF, floor 0.25 V
     - 6 of 6 (0.60)
     - 6 of 6 (0.97)
     - 6 of 6 (0.89)
   * - E. C_5 0.3 pF, floor 0.28 V, stopped after one seed
     - 1 of 1 (0.73)
     - 1 of 1 (0.75)
     - 1 of 1 (0.47)

Raising the floor alone (B) narrows the LSB by 8 % and pulls the last code away from the window's
bottom, and helps little. A smaller C_5 alone (C) halves the sharing's bend, but with the floor at
0.23 V the larger share takes V5 to 0.253 V at the last code, deeper into the trip's bend, and
ss_1v62 gets worse. Together (D) the floor of 0.25 V puts the last code's V5 back at about 0.27 V
and keeps the LSB within 1 % of the first design's, while the sharing's bend scales down with
C_5 / C_d, from 0.1 to 0.06. The tile takes D. E narrows the LSB by a further 8 % and was stopped to leave the cores to the final runs. A
longer T_c was not tried: the decision term falls only as sqrt(T_c), and the conversion bench is
already the longest run of CI.
Latch retention
---------------

The latch holds a stored one for 3.25 ms at worst, at ff and 1.62 V at 85 C, against the stretch
goal of 2.56 ms. A stored zero reads right for the whole 10 ms everywhere, because the read has
about 0.9 V of margin on a zero and about 0.4 V on a one: through the 100 kohm pull-up, ST must stay
above about 0.86 V (tt) for BL to fall below VDD/2. The one decays through M1's off current and
ST's junction, which grow at the fast corner and at 85 C.

.. list-table:: Retention bench on the schematic (hold_ms in ms, ST in V)
   :header-rows: 1

   * - Corner
     - hold_ms
     - Stored one, after the write / at 2.56 ms
     - Stored zero, after the write / at 2.56 ms
   * - tt, 85 C
     - 6.75
     - 1.383 / 1.182
     - -0.043 / 0.026
   * - ss_1v62, 85 C
     - 6.25
     - 1.206 / 1.092
     - -0.040 / 0.021
   * - ss_1v98, 85 C
     - 10 (every read)
     - 1.519 / 1.396
     - -0.040 / 0.023
   * - ff_1v62, 85 C
     - 3.25
     - 1.250 / 0.902
     - -0.043 / 0.027
   * - ff_1v98, 85 C
     - 5.25
     - 1.560 / 1.187
     - -0.043 / 0.029
   * - ss_1v62_cold (crossing)
     - 10 (every read)
     - 1.069 / 1.069
     - -0.050 / -0.049
   * - ff_1v62_hot (crossing)
     - 3.25
     - 1.250 / 0.902
     - -0.043 / 0.027
   * - ss_fastrc (crossing)
     - 4.25
     - 1.213 / 1.053
     - -0.049 / 0.023
   * - ff_slowrc (crossing)
     - 10 (every read)
     - 1.105 / 1.105
     - -0.037 / -0.035

The five corners are from ``signoff run signoff/mcbs.toml``, which runs them at 85 C as the row's
``at = {temp = 85}`` asks, and the crossings from ``signoff sim doc/crossings/mcbs.toml retention
--corner NAME --schematic`` at their own temperatures, both on the schematics of this landing. The
stored zero is a little negative because M1's channel charge is shared onto ST as WRITE falls. A
stored one at the slow-cold crossing reads BL at 0.33 V of 1.62 V, the weakest read of the table.

Open items
----------

- The offset row misses at the fast-hot crossing, where V5 droops through the off select switches.
- The codes row holds in 18 of 20 noise seeds at ss_1v62, short of 19, and CI's seed there misses
  at 1.06 LSB, at the last level, where the comparator's trip moves with the input level (the
  comparator's datasheet, Trip against the input level). The other four corners hold in 20 of 20.
- The noise with its drift is 0.164 LSB to 0.170 LSB at the 1.62 V corners, against the budget's
  0.15 LSB.
- The hold droop misses at the fast-hot crossing, and with it the conversion there.
- At the slow-cold crossing M1's 2 us of write leave weak stored ones.
- Nothing is laid out, so there is no area, no extraction and no check of the abutment.
- The readout benches are not built.
