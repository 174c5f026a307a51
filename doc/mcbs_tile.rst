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

V_az is the comparator's autozero level, VDD/2 - 0.18 V. AZ opens before S_k, so that the autozero
switch's charge lands on the pixel and V5 together and S_k's own charge on V5 alone.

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
     - 19.21 x 19.21
     - V5 to VSS
     - hold capacitor C5, 0.75 pF, over the core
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
     - area 2269 um2, perimeter 190.5 um
     - PDk to VSS
     - photodiodes, 2.5 pF each at 0.435 V and tt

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

Photodiodes. The noise table of the comparator asks for C_d = 2.5 pF per pixel. The junction gives
1.099 fF/um2 and 0.036 fF/um at 0.435 V and tt, so the square is 47.63 um on a side. C_d is 1.81 pF
to 3.37 pF over the corners and the pixel range.

Hold capacitor. C_5 = 0.75 pF lies between its lower bound from the noise budget (the sampled
autozero noise and the kT/C that S_k freezes on V5, at most 0.505 pF at the slow-cold crossing) and
0.3 C_d with the nominal figures. With C_d and the MIM simulated at each corner, C_5 is 0.33 to 0.36
C_d at the ff corners and 0.44 C_d at the ff crossing with slow passives, so the 0.3 C_d rule of the
plan is missed there. The rule was set for the nonlinear MOS capacitor. Its effect on the codes is
for the conversion bench to show.

Droop of V5. Every n+ diffusion on V5 leaks into the substrate, about 0.285 pA for a minimum drain at
85 C, and the droop over one conversion must stay within 0.25 LSB (second review, S7). The
schematic carries four half drains of the paired select switches and the switch's V5 side with its
dummy, 1.40 um2 and 13.2 um of n+ in all, which leak 2.54 pA at ss and 85 C and without MPC would
droop V5 by 6.4 LSB (the sizing printout). MPC's p+ diffusions in a well on VDD leak the other way.
Its width was set on the tile with the hold bench, as below. The sizing code, choosing from the
junction figures alone, lands on W = 4.10, the same. In the kit models the n+ and p+ leakage track
each other within a few percent at every corner, which they will not do as well in silicon. Each
micrometre of MPC's width is worth about 1.37 LSB, so a 10 % error in the p+ leakage would leave
about 0.6 LSB.

.. list-table:: MPC width against the droop, hold bench at 85 C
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
over the corners and crossings. At the lowest pixel level used, 0.15 V, a clamp still passes 18 pA
to 141 pA, which bends that level by 0.5 LSB to 1.5 LSB, but the last code's pixel level sits at
0.23 V to 0.41 V, where the bend is 0.14 LSB to 0.21 LSB.

Latch. M1's off current with its drain junction is least at L = 2 over the 85 C conditions
(3.47 pA at the ff 1.62 V 85 C crossing). At ss and 85 C alone L = 0.15 would leak least (0.30 pA),
and the architecture's rule takes the worse of the two. XST is sized so that C_st is at least
I_off x 128 T_c x 0.5 / 0.2 V for both stored levels, with a margin of at least 1.23 at the ff
1.62 V 85 C crossing. The storage node holds 13 fF to 19 fF.

Testbenches
-----------

Every bench is an xschem testbench (``xschem/NAME_tb.sch``) around one ``mcbs_tile``, with its bias
from bench-side reference devices fed by ideal currents and the tile on a supply of its own, so the
references are never counted. Each deck starts V5 and PD0 at V_az with ``.ic``, because with gmin at
1e-15 the operating point of a floating node is not defined, and each sets ``.option gmin=1e-15``.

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
     - Autozeroes through pixel 0 for 60 us, opens AZ and then S0, steps RAMP 40 mV up and sweeps it
       down at 1 mV/us. The RAMP level at which WRITE falls is found, then the sweep is repeated in
       the same run (``alterparam``) from 8 mV above to 2 mV below it at 20 uV/us.
     - ``residual_mv``, the RAMP level of the fine sweep's decision less V_az; ``stored_mv``, V5
       less RAMP at the end of autozero (the raw offset); ``injection_mv``, V5's step when AZ and S0
       open; ``coarse_mv``
   * - ``hold``
     - Autozeroes pixel 0 as above, then holds V5 for one conversion (255 T_c = 2.55 ms) with 1 nA
       flowing out of each pixel node, so the other three pixels sit at their clamps. It runs once
       with RAMP 20 mV above V_az (COMP high) and once 20 mV below (COMP low).
     - ``droop_lsb``, the larger in magnitude of ``droop_high_lsb`` and ``droop_low_lsb``, V5's fall
       over the conversion in LSB of 1.2 mV (negative if V5 rises)

Tests in ``tests/test_tile_benches.py`` hold each bench to a planted case: a 3 mV step in series
with RAMP after autozero moves ``residual_mv`` by -3 mV, 10 nA added in one state's window moves
that state's figure by 10 nA and makes it the worst, in two orders, a 100 fA leak planted on V5
moves the droop by its hand figure I T / C_5, and a leak that follows RAMP makes each of the two
droops the larger one in turn.

Static current
--------------

The static current row is met at every corner and crossing. The worst state is holding with COMP
high, when the restoring stage's pull-down works against its pull-up, except at the fast-hot
crossing, where it is the autozero state.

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
     - 118.4
     - 123.3
     - 118.4
     - 118.4
     - 123.3
     - 81
     - 1.31
   * - ss_1v62
     - 121.6
     - 124.8
     - 121.6
     - 121.6
     - 124.8
     - 42
     - 1.20
   * - ss_1v98
     - 122.0
     - 125.2
     - 122.0
     - 122.0
     - 125.2
     - 87
     - 1.52
   * - ff_1v62
     - 116.9
     - 121.6
     - 116.9
     - 116.9
     - 121.6
     - 67
     - 1.11
   * - ff_1v98
     - 118.1
     - 123.6
     - 118.1
     - 118.1
     - 123.6
     - 143
     - 1.42
   * - ss_1v62_cold (crossing)
     - 115.9
     - 122.3
     - 116.1
     - 116.1
     - 122.3
     - 23
     - 1.07
   * - ff_1v62_hot (crossing)
     - 126.8
     - 125.3
     - 124.2
     - 124.2
     - 126.8
     - 91
     - 1.25
   * - ss_fastrc (crossing)
     - 121.6
     - 124.8
     - 121.6
     - 121.6
     - 124.8
     - 42
     - 1.21
   * - ff_slowrc (crossing)
     - 116.9
     - 121.6
     - 116.9
     - 116.9
     - 121.6
     - 68
     - 1.11

The binding corners come from ``signoff run signoff/mcbs.toml`` and ``signoff sim signoff/mcbs.toml
static --corner NAME --schematic``, the crossings from ``signoff sim doc/crossings/mcbs.toml static
--corner NAME --schematic``, all on the schematics of this landing. The stored one is ST at 115 us,
after WRITE has fallen, and the read current is M2's with that gate voltage and RWL at 0 V. The
bench integrates with Gear's method, because with the trapezoidal rule ST overshot by tenths of a
volt while M1 charged it (1.67 V at tt, where M1 alone charges a 15 fF node to 1.32 V in 40 us).

Residual offset
---------------

The offset row is missed at every corner and crossing. The autozero itself works: it takes a raw
offset with a sigma of 9 mV to 12 mV down to a residual with a sigma of 1.2 mV to 1.4 mV. But the
residual has a mean of 2.8 mV to 5.5 mV, and the row holds the whole band, mean plus and minus
three sigma, to 4 mV.

.. list-table:: Offset bench, 40 mismatch samples at each corner, on the schematic (mV)
   :header-rows: 1

   * - Corner
     - Raw offset, mean / sigma
     - Injection, mean
     - Residual, mean / sigma
     - Band, mean -3 sigma to +3 sigma
   * - tt
     - 4.72 / 10.14
     - -0.48
     - 5.03 / 1.25
     - 1.27 to 8.79
   * - ss_1v62
     - 1.57 / 9.03
     - -0.94
     - 2.77 / 1.24
     - -0.95 to 6.49
   * - ss_1v98
     - 0.89 / 9.00
     - -1.08
     - 2.78 / 1.28
     - -1.05 to 6.62
   * - ff_1v62
     - 7.17 / 11.87
     - -0.48
     - 4.47 / 1.22
     - 0.83 to 8.12
   * - ff_1v98
     - 5.27 / 11.65
     - -0.66
     - 4.19 / 1.18
     - 0.64 to 7.74
   * - ss_1v62_cold (crossing)
     - sigma 12.0
     - -0.29
     - 5.52 / 1.40
     - 1.31 to 9.72
   * - ff_1v62_hot (crossing)
     - sigma 9.05
     - -1.30
     - 0.35 / 1.37
     - -3.75 to 4.46
   * - ss_fastrc (crossing)
     - sigma 9.04
     - -1.06
     - 2.68 / 1.25
     - -1.06 to 6.41
   * - ff_slowrc (crossing)
     - sigma 11.9
     - -0.40
     - 4.54 / 1.21
     - 0.92 to 8.17

The binding corners are from ``signoff run signoff/mcbs.toml`` (the sample logs of its offset runs),
the crossings from ``signoff sim doc/crossings/mcbs.toml offset --corner NAME --schematic``, whose
printout gives the band and the sigma. The raw offset is V5 less RAMP at the end of autozero.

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
     - 10.14
     - 0.97
   * - ss_1v62
     - 8.90
     - 9.03
     - 0.99
   * - ss_1v98
     - 8.86
     - 9.00
     - 0.98
   * - ff_1v62
     - 11.31
     - 11.87
     - 0.95
   * - ff_1v98
     - 11.17
     - 11.65
     - 0.96

A 40-sample sigma is uncertain by about 11 %, so the agreement is closer than the samples can
show.

The mean comes from the restoring stage. During autozero COMP equals V5, about 0.7 V, where the
Wilson mirror sinks the whole load current. A decision happens when COMP has risen into the clamp's
region and the sense device passes the restoring sink's 1.2 nA, so the clamp then carries 3.6 nA
and the Wilson mirror about 12 % less than at autozero. In weak inversion the pair needs some 5 mV
of input for that, as a DC sweep of the comparator alone at tt with V5 at 0.725 V shows: COMP
equals V5 at RAMP = 0.7199 V, and WRITE trips at 0.7255 V. The mismatch of the sense device, the
clamp and the sink moves that current, which is most of the residual's sigma. The autozero switch's
charge adds -0.3 mV to -1.3 mV and varies by only 0.02 mV.

Three attempts were made outside CI on a scratch copy of the project, each with 40 samples at the
five corners (mean plus and minus three sigma, mV):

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

The best band was that of attempt 2, 4.35 mV at its worst. Each attempt changes the comparator,
whose re-sizing is outside this step, so the tile keeps the comparator as it stands and the row
stays on the pending list with these figures. The levers left are the ratio of the restoring sink
to the load current, and an autozero in two phases whose second phase balances the comparator at
its trip without the pixel.

The planted fault ``autozero_open`` ties the autozero switch's gate to VSS, so the comparator is
never autozeroed. Under it the band reaches -41.4 mV to 32.9 mV (ff_1v98) with no voided run, but
``signoff`` counts a fault caught only when it turns a passing item into a failing one, and the
offset row fails without the fault too.

Hold droop
----------

.. list-table:: V5 droop over one conversion (LSB of 1.2 mV), hold bench on the schematic, limit 0.25
   :header-rows: 1

   * - Corner
     - COMP high
     - COMP low
   * - ss_1v62
     - 0.024
     - -0.021
   * - ss_1v98
     - 0.029
     - -0.006
   * - tt
     - 0.015
     - -0.041
   * - ss_1v62_cold (crossing)
     - 0.010
     - -0.053
   * - ff_1v62_hot (crossing)
     - 7.54
     - 7.52
   * - ss_fastrc (crossing)
     - 0.030
     - -0.026
   * - ff_slowrc (crossing)
     - 0.006
     - -0.045

The two binding 85 C corners run in CI as a stretch row with a goal on it. The crossings ran with
``signoff sim doc/crossings/mcbs.toml hold --corner NAME --schematic``.

At the fast-hot crossing (ff, 1.62 V, 85 C) V5 droops by 7.5 LSB. The three pixels that are not
selected sit at their clamps, near 0.05 V, and at ff and 85 C the off select switches leak through
their channels from V5 into them. MPC cancels only what is the same in every pixel, so it cannot
help. A scan of the clamp's width with the sizing's hold deck, run outside the printout, left 4.6 LSB
with W = 4 (clamp near 0.08 V) and 2.9 LSB with W = 6 (near 0.09 V), while the bend of the last
code's level grew to about 0.5 LSB. Two select devices in series per pixel, each 0.42/0.15 and both
gated by S_k, left 4.1 LSB at the crossing (and 0.13 LSB at ss_1v62), a run of the hold bench on a
scratch copy of the tile's netlist outside CI. This case stays on the pending list
as a crossing row.

Open items
----------

- The offset row misses at every corner, and the ``autozero_open`` fault catches nothing while it
  does.
- The hold droop misses at the fast-hot crossing.
- C_5 is above 0.3 C_d at the ff corners.
- Nothing is laid out, so there is no area, no extraction and no check of the abutment.
- The conversion, retention and readout benches are not built.
