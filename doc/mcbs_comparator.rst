MCBS comparator
===============

``mcbs_comparator`` is the comparator of the MCBS pixel-level ADC from *Techniques for Pixel Level
Analog to Digital Conversion* (section 3.2): a subthreshold transconductor whose output COMP drives
a restoring stage, so that the latch write gate WRITE swings rail to rail. WRITE is high while RAMP
is above V5. The cell is drawn in xschem (``xschem/mcbs_comparator.sch``) and held on its schematic
by ``signoff run signoff/mcbs.toml``. It is not laid out yet, so no figure here is after extraction.

The sizes come from ``winplane.sizing``, which calibrates the paper's equations on the kit models
and prints its tables as ``doc/mcbs_comparator_sizing.txt`` (``make sizing``, outside CI, a few
minutes on eight cores). With ``--search`` it also searches for the smallest footprint that keeps
every rule below (about 27 minutes). A test holds the schematic's netlist to the sizes in
``winplane.sizing`` device by device. The search shrank a first schematic of about 578 um2 to the
comparator's first sizes, about 356 um2 (see Area search). The comparator was then re-sized outside
the search, from scratch runs of the tile's offset bench (the tile's datasheet, Residual offset), for
a larger G_m, which the offset row needs, and comes to about 337 um2 on the same area model, still
over its 300 um2 budget. The re-sized comparator draws more than the search's own
125 nA supply rule and misses its noise rule at the sizing's C_d of 2.5 pF, so the search has no
valid start. The printout of this landing was made with ``--sweep`` alone, and the lever table and
the area search below are those of the first sizes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - RAMP
     - in
     - positive input, the shared ramp
   * - V5
     - in
     - negative input, the hold node
   * - COMP
     - out
     - transconductor output, tied to V5 through the autozero switch in the tile
   * - WRITE
     - out
     - restored output, the latch write gate; high while RAMP is above V5
   * - VBP
     - in
     - bias of the tail, the load and the restoring pull-up (a p-channel W=1 L=2 reference at 40 nA)
   * - VBPC
     - in
     - bias of the cascode, the sense device and the clamp (four p-channel W=0.42 L=8 references in
       series at 40 nA)
   * - VBN
     - in
     - bias of the restoring sink (an n-channel W=0.42 L=4 reference at 1 nA)
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V

RAMP rests at the autozero level V_az = VDD/2 - 0.18 V during autozero, which is 0.63 V at 1.62 V.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um), multiplier
     - Drain, gate, source, bulk
     - Role
   * - MT
     - p
     - 1 / 2.35, m=2
     - S VBP VDD VDD
     - tail, about 67 nA
   * - MR
     - p
     - 5 / 0.5
     - X RAMP S S
     - input device on RAMP, about a third of the tail, in an n-well floated on the tail node S
   * - MV
     - p
     - 10 / 0.5
     - VSS V5 S S
     - input device on V5, the rest of the tail, in the same well
   * - MW1, MW2
     - n
     - 4 / 1, 12 / 1
     - MID G VSS VSS, G G VSS VSS
     - mirror of the four-transistor Wilson, 1:3
   * - MW4, MW3
     - n
     - 3.33 / 1, 10 / 1
     - X X MID VSS, COMP X G VSS
     - input and output devices of the Wilson, input X, output COMP
   * - ML, MC
     - p
     - 1 / 2.35, m=2; 1 / 2
     - Y VBP VDD VDD, COMP VBPC Y VDD
     - cascode load, as large as the tail
   * - MS
     - p
     - 1 / 0.5
     - SENSE VBPC COMP VDD
     - common-gate sense device of the restoring stage
   * - MK
     - p
     - 7 / 0.5
     - VSS VBPC COMP VDD
     - clamp of COMP's high level
   * - MN
     - n
     - 0.42 / 4
     - SENSE VBN VSS VSS
     - restoring sink, 1.2 nA to 1.3 nA
   * - MP1, MP3
     - p
     - 0.42 / 10 each, in series
     - PULL VBP VDD VDD, WRITEB VBP PULL VDD
     - pull-up of WRITEB
   * - MN1
     - n
     - 0.42 / 0.15
     - WRITEB SENSE VSS VSS
     - pull-down of WRITEB
   * - MP2, MN2
     - p, n
     - 0.42 / 0.15
     - WRITE WRITEB
     - output inverter

RAMP drives MR, whose current the Wilson mirror multiplies by three and turns around onto COMP
against the load. MV takes the rest of the tail straight to VSS. So COMP rises when RAMP goes above
V5, and closing COMP onto V5 in the tile is negative feedback (autozero).

The pair is unequal and the Wilson has gain so that the comparator's transconductance is large for
its supply current. With MR carrying a fraction a of the tail I and a Wilson of ratio k, G_m is
k gm_R gm_V / (gm_R + gm_V), which in weak inversion is k a (1 - a) κ I / U_T, and the load must
carry k a I. We take a of about a third and k = 3, so the load equals the tail and G_m is
(2/3) κ I / U_T. The first sizes, an equal pair with a 1:1 Wilson and a load of half the tail,
gave (1/4) κ I / U_T. For the same static current (tail plus load, 1.5 I then and 2 I now) that is
twice the G_m, and with the tail at 67 nA in place of 80 nA about 2.2 times. The tile's offset row
needs it, because every current that COMP sees
at the trip but not at autozero (the restoring stage's, the pixel's dark current) divides by G_m
(the tile's datasheet, Residual offset). MW1 and MW2 are 1:3 and MW4 and MW3 1:3, so that MID and
G sit at the same level.

The restoring stage differs from the plan's p-channel input stage, because that stage trips a whole
V_SG below the supply while COMP rests near it (second review, case 2). Here MS and MK both have
their gate on VBPC and their source on COMP. MK clamps COMP where it carries the load's 67 nA, and
MS passes COMP's level to SENSE once it carries more than the sink's 1.2 nA. Both are referred to
the same gate, so the gap between the resting level and the trip is set by the ratio of their
currents and widths alone. It is 0.137 V to 0.148 V at every corner and crossing. SENSE rests at
COMP's clamped level, 0.3 V to 0.4 V under VDD, so a CMOS inverter on it leaks. MN1 therefore works
against a VBP-biased pull-up (MP1 and MP3) instead, and the output inverter sees a rail-to-rail
WRITEB. The restoring stage is non-inverting: COMP high gives SENSE high, WRITEB low and WRITE high.

Load on COMP
------------

In the tile COMP also drives the autozero switch M4, a ``wp_switch_n`` primitive (W = 2 in two
fingers, L = 0.15, its A side on COMP and the dummy on V5), and the wire to it. The ac, decision and
noise benches and the sizing code's own decks carry that load. The switch is open (gate on VSS) in
the ac and decision benches and in the open-loop half of the noise bench, and closed (gate on VDD)
in the noise bench's autozero loop, where it replaces the 10 kohm resistor of the first bench. The
wiring is 5.26 fF from COMP to ground, two figures of ``signoff run signoff/primitives.toml`` after
extraction: net A of ``wp_switch_n`` (0.90 fF) and the largest signal net of one tile of
``wp_array_2x2`` (the pair's tail node, 4.36 fF), which we take as the wire from the comparator to
the switch. That is more than the 3 fF of the review's own runs. On the first schematic's sizes the
load took the worst GBW from 3.95 MHz to 2.87 MHz (the previous sizing printout, and the start row
of the lever table below).

Autozero level and input window
-------------------------------

During autozero COMP equals V5. COMP must keep MW3 saturated (the floor, V_G plus MW3's V_DS,sat),
and V5 must leave the tail its saturation (the ceiling, VDD less MT's V_SD,sat and MV's V_SG). The
window runs down from V_az to where MR leaves saturation, V_X plus MR's V_SD,sat less its V_SG, and
the LSB is the window over 256. Every noise term is counted in this LSB, so a wider window is a
noise lever that costs no area. The sizing search places V_az as high as the ceiling allows: it
takes the smallest offset under VDD/2, in 5 mV steps, that leaves 50 mV plus a 10 mV guard under
the lowest ceiling, and on the first sizes this gave V_az = VDD/2 - 0.18 V. The re-sized
comparator keeps that level. The table gives its operating points there from this landing's sizing
printout, which was run again on the re-sized comparator.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_az (V)
     - Floor (V)
     - Ceiling (V)
     - Margin (mV)
     - Window (V)
     - LSB (mV)
   * - tt
     - 0.720
     - 0.467
     - 0.982
     - 253
     - 0.251 to 0.720
     - 1.83
   * - ss_1v62
     - 0.630
     - 0.426
     - 0.900
     - 204
     - 0.268 to 0.630
     - 1.41
   * - ss_1v98
     - 0.810
     - 0.426
     - 1.261
     - 384
     - 0.268 to 0.810
     - 2.12
   * - ff_1v62
     - 0.630
     - 0.496
     - 0.718
     - 88
     - 0.222 to 0.630
     - 1.59
   * - ff_1v98
     - 0.810
     - 0.496
     - 1.078
     - 268
     - 0.222 to 0.810
     - 2.30
   * - ss_1v62_cold (crossing)
     - 0.630
     - 0.529
     - 0.681
     - 51
     - 0.263 to 0.630
     - 1.43
   * - ff_1v62_hot (crossing)
     - 0.630
     - 0.394
     - 0.937
     - 236
     - 0.227 to 0.630
     - 1.57

The crossings of the passives (ss_fastrc, ff_slowrc) simulate the same devices as ss_1v62 and
ff_1v62, because the only passive in the benches is the fixed wiring capacitance, and they print
the same figures in every table. The slow-cold crossing sets the margin, 51 mV, which keeps the
50 mV rule but not the search's 10 mV guard. Against the first sizes the window's bottom rose by
40 mV to 63 mV, so the LSB is 0.15 mV to 0.25 mV narrower, and ss_1v62 and the slow-cold crossing
set the noise (below). The ramp generator of the tile must start each conversion at this V_az.

Sizing
------

The sizing code takes the steps below in this order, each from an equation with the calibrated
figures of the kit models, and prints them beside what is drawn. The figures are those of this
landing's printout, on the re-sized comparator.

#. Tail current. The load must carry the mirror's output, 1.01 times the tail at the slow-cold
   crossing, so the static row leaves (150 nA - 10 nA for the tile's own share - 10.3 nA for the
   restoring stage) / 2.01 = 64 nA. We draw 67 nA, and the tile's static bench still meets the
   row (the tile's datasheet, Static current).
#. Output capacitance. Equation (7) allows 72 fF for 2 MHz at ff_1v98 (κ = 0.44, MR carrying 0.33
   of the tail, a mirror of 3.03:1). C_out is 26 fF to 31 fF with the tile's load, so the GBW has
   room for the mirror's pole.
#. Gain. Equation (6) asks an Early voltage of 3.7 V for 66 dB at the slow-cold crossing. The
   n-channel devices have only 2.1 V there, so the gain is carried by the p-channel cascode load and
   the Wilson's own feedback (below).
#. Headroom. In weak inversion V_GS rises by n U_T ln(1 / f) when W/L shrinks by f, so the autozero
   margins give the narrowest W/L: MV could go to W/L 19.6 and the Wilson mirror to 2.5 before a
   side of the window falls to 50 mV at the slow-cold crossing. We draw 20 and 12, because a wider
   Wilson also lowers the window's bottom (two V_GS) and so widens the LSB.
#. Area, noise and decision, by the search below, which ran on the first sizes and has not been
   run again on the re-sized comparator.

Gain. With the pair's transconductance G_m = gm_R gm_V / (gm_R + gm_V), the Wilson's output
resistance r_o3 (1 + g_m1 r_o1 g_m3 / g_m2) and the cascode load's g_mC r_oC r_oL, the gain is
G_m times the two in parallel. With equal Early voltages and slopes this is the paper's equation
(6), A_v = (1/6)(V_E κ / U_T)^2, which the sizing code scales by 2 (1 - a) for MR's share a of the
tail. The kit's n-channel devices at L = 1 have V_E of only 2.1 V to 5.8 V, against 68 V to 82 V
for the p-channel load, so equation (6) with one mean V_E reads 13.8 dB to 16.5 dB above the model.
The model with each device's own g_m and g_ds reads 2.3 dB to 3.0 dB above the sizing run's own ac
analysis and up to 3.3 dB above the ac bench, whose loop inductor also loads COMP. The Wilson's
output device sets the gain: at ff_1v62, MW3 at L = 0.5 gives 67.8 dB, L = 1 gives 70.8 dB and
L = 2 gives 71.2 dB with nearly twice the output capacitance (54.5 fF against 28.6 fF), while the
tail and load at L = 2.35, 4.7 or 9.4 change it by 0.2 dB at most (sizing sweep, ac runs).

GBW. Equation (7), scaled for the pair's shares and the mirror ratio k to
GBW = k a (1 - a) κ I_tail / (2 π U_T C_out), is held with C_out calibrated from the ac runs at
ss_1v62, ff_1v62 and ff_1v98 (30.6 fF, 28.6 fF and 26.0 fF, mean 28.4 fF). The model takes the
Wilson mirror as its full transfer function, whose two nodes X and G form one pole at g_m / C when
their capacitances are equal, and its GBW (gain times the -3 dB frequency) falls within 1.5 dB of
the ac bench, and within 0.9 dB at every corner but the slow-cold crossing.

The equation and model columns below come from this landing's sizing printout, run again on the
re-sized comparator.

.. list-table:: Gain and GBW with the tile's load on COMP and V5 at V_az, sizing model against the ac bench
   :header-rows: 1

   * - Corner
     - Equation (6) (dB)
     - Model (dB)
     - ac bench (dB)
     - Equation (7) (MHz)
     - Model GBW (MHz)
     - ac bench GBW (MHz)
     - ac bench unity (MHz)
     - Tail (nA)
   * - tt
     - 92.3
     - 77.2
     - 74.22
     - 6.02
     - 5.18
     - 5.25
     - 3.13
     - 67.3
   * - ss_1v62
     - 90.0
     - 76.2
     - 73.06
     - 5.61
     - 5.24
     - 4.87
     - 2.69
     - 67.5
   * - ss_1v98
     - 94.0
     - 78.8
     - 75.99
     - 5.62
     - 5.26
     - 5.21
     - 2.79
     - 67.8
   * - ff_1v62
     - 88.7
     - 73.5
     - 70.53
     - 6.28
     - 4.98
     - 4.98
     - 3.38
     - 66.0
   * - ff_1v98
     - 93.7
     - 77.2
     - 74.48
     - 6.34
     - 5.02
     - 5.54
     - 3.56
     - 66.9
   * - ss_1v62_cold (crossing)
     - 86.7
     - 71.4
     - 68.85
     - 6.65
     - 5.27
     - 4.45
     - 3.06
     - 66.0
   * - ff_1v62_hot (crossing)
     - 90.6
     - 76.4
     - 73.08
     - 5.40
     - 5.07
     - 5.14
     - 2.91
     - 66.9

The ac bench columns come from ``signoff run signoff/mcbs.toml`` at the five corners and ``signoff
sim doc/crossings/mcbs.toml ac --corner NAME --schematic`` at the crossings, both on the schematics
of this landing. The run holds the gain, gbw and gbw_tail rows on the schematic at the five corners
(their ``/schematic`` items pass: at least 70.53 dB, 4.87 MHz and at most 67.78 nA). The
bench's tail current is read from a bench replica of MT whose drain follows the tail node, because
the extracted netlist renumbers devices.

Unity-gain frequency. The row reads the GBW as gain times the -3 dB frequency, and the bench prints
the unity-gain frequency beside it. The unity-gain frequency does not follow the tail current. An
earlier reading of this page held that the tail node S stands still above a few hundred kHz and so
lifts the pair's transconductance to that of MR alone. The ac bench shows otherwise: S follows RAMP
by a quarter to a third at every frequency (half on the first sizes, with the equal pair). At low
frequency the two transconductances set the divider. Above about 1 MHz MR's gate-to-well
capacitance (its well is on S) sets it, and the divider no longer depends on the tail current. A
starved tail therefore lowers the gain and the GBW, which is what the tail_shrunk fault is caught
by, but hardly moves the unity-gain frequency.

.. list-table:: Transfer from RAMP to the tail node S, ac bench on the schematic
   :header-rows: 1

   * - Corner
     - 1 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - Unity (MHz)
   * - tt
     - 0.25
     - 0.30
     - 0.30
     - 0.26
     - 3.13
   * - ss_1v62
     - 0.24
     - 0.29
     - 0.28
     - 0.25
     - 2.69
   * - ss_1v98
     - 0.25
     - 0.29
     - 0.28
     - 0.26
     - 2.79
   * - ff_1v62
     - 0.25
     - 0.32
     - 0.32
     - 0.27
     - 3.38
   * - ff_1v98
     - 0.27
     - 0.32
     - 0.32
     - 0.28
     - 3.56
   * - ss_1v62_cold (crossing)
     - 0.23
     - 0.30
     - 0.29
     - 0.25
     - 3.06
   * - ff_1v62_hot (crossing)
     - 0.25
     - 0.30
     - 0.30
     - 0.27
     - 2.91

The runs are those of the gain table above.

Area search
-----------

The core's area row allows 600 um2 for everything of the tile but the photodiodes, and the
comparator's share of it is 300 um2. The sizing code counts the footprint with the area model
below and searches for the smallest one that keeps, at the five corners and the two temperature
crossings, with the tile's load on COMP:

- gain at least 66 dB and GBW at least 2 MHz (sizing ac runs),
- an autozero margin of at least 50 mV,
- the decision bench's own rules, run on the same sizes at each condition: trip gap at most 0.15 V,
  deciding overdrive at most 2 LSB from both plane histories within T_c = 10 us, plane spread at
  most 0.25 LSB and no false trip,
- a noise total of at most 0.15 LSB with C_d = 2.5 pF,
- a comparator supply of at most 125 nA.

The levers are the pair, the Wilson mirror (MW1 and MW2) and the devices above it (MW3 and MW4),
the tail, load and cascode together, and the restoring pull-up, each with a short list of sizes,
and two levers that cost no footprint: the autozero level (the window) and the hold capacitance
C_5. C_5 is a MIM capacitor over the core in the tile, so it is free up to its own bound of
0.3 C_d = 0.75 pF. The search starts from the first schematic's sizes with C_5 at 0.75 pF. At each
step it runs the neighbours that move one or two levers by one size (one up and one down included,
so that a larger device can pay for a smaller one), smallest footprint first, fits V_az to each, and
takes the first that keeps every rule. A neighbour that misses on noise alone is tried again with
the Wilson mirror one and then two sizes larger. It stops when no smaller neighbour keeps the rules
(or the twelve smallest do not), and a second pass that moves up to three levers at once then starts
from where the first ended. The re-sized comparator draws more than the last rule's 125 nA (Static
current), so these rules would need another supply limit before the search is run on it.

The table below is from the sizing run of the comparator's first sizes (equal pair, 1:1 Wilson,
80 nA tail) and has not been run again on the re-sized comparator. Each lever is moved alone, from
the first schematic's sizes (worst over the corners and temperature crossings):

.. list-table:: Each lever moved alone from the first sizes
   :header-rows: 1

   * - Lever
     - Setting
     - Area (um2)
     - Noise (LSB)
     - Gain (dB)
     - GBW (MHz)
     - Margin (mV)
     - Spread (LSB)
     - False trips
     - Supply (nA)
     - Verdict
   * - start
     - first sizes
     - 578
     - 0.148
     - 69.3
     - 2.87
     - 76
     - 0.04
     - 0
     - 124.1
     - keeps every rule
   * - pair
     - 20/1
     - 534
     - 0.146
     - 69.1
     - 2.79
     - 58
     - 0.04
     - 0
     - 124.1
     - keeps every rule
   * - pair
     - 20/0.75
     - 515
     - 0.153
     - 68.8
     - 2.83
     - 80
     - 0.03
     - 0
     - 124.1
     - misses 1, first ss_1v62_cold: noise_lsb 0.1529 over 0.15
   * - pair
     - 15/0.5
     - 482
     - 0.165
     - 67.7
     - 2.84
     - 84
     - 0.03
     - 0
     - 124.2
     - misses 2, first ss_1v62: noise_lsb 0.1643 over 0.15
   * - pair
     - 12/0.5
     - 471
     - 0.164
     - 67.6
     - 2.79
     - 84
     - 0.03
     - 0
     - 124.2
     - misses 2, first ss_1v62: noise_lsb 0.1623 over 0.15
   * - pair
     - 10/0.5
     - 465
     - 0.162
     - 67.6
     - 2.76
     - 84
     - 0.03
     - 0
     - 124.2
     - misses 2, first ss_1v62: noise_lsb 0.1609 over 0.15
   * - Wilson MW1 and MW2
     - 16/1
     - 624
     - 0.132
     - 70.7
     - 2.97
     - 76
     - 0.29
     - 1
     - 124.1
     - misses 3, first tt: plane_spread_lsb 0.2625 over 0.25
   * - Wilson MW1 and MW2
     - 14/1
     - 603
     - 0.136
     - 70.4
     - 2.94
     - 76
     - 0.18
     - 0
     - 124.1
     - keeps every rule
   * - Wilson MW1 and MW2
     - 12/1
     - 595
     - 0.141
     - 69.9
     - 2.91
     - 76
     - 0.06
     - 0
     - 124.1
     - keeps every rule
   * - Wilson MW1 and MW2
     - 8/1
     - 578
     - 0.158
     - 68.4
     - 2.80
     - 76
     - 0.08
     - 0
     - 124.1
     - misses 2, first ss_1v62: noise_lsb 0.1528 over 0.15
   * - Wilson MW1 and MW2
     - 6/1
     - 567
     - 0.172
     - 66.5
     - 2.68
     - 65
     - 0.10
     - 0
     - 124.1
     - misses 3, first ss_1v62: noise_lsb 0.1656 over 0.15
   * - Wilson MW1 and MW2
     - 5/1
     - 552
     - 0.182
     - 64.7
     - 2.58
     - 58
     - 0.10
     - 0
     - 124.1
     - misses 5, first ss_1v62: noise_lsb 0.1753 over 0.15
   * - Wilson MW3 and MW4
     - 5/1
     - 552
     - 0.156
     - 68.6
     - 3.96
     - 76
     - 0.22
     - 0
     - 124.1
     - misses 2, first ss_1v62: noise_lsb 0.1519 over 0.15
   * - Wilson MW3 and MW4
     - 5/0.5
     - 544
     - 0.154
     - 66.8
     - 4.22
     - 76
     - 0.34
     - 1
     - 124.1
     - misses 6, first tt: plane_spread_lsb 0.2558 over 0.25
   * - Wilson MW3 and MW4
     - 4/0.5
     - 544
     - 0.159
     - 67.0
     - 4.56
     - 76
     - 0.34
     - 1
     - 124.1
     - misses 9, first tt: false_trips 1 over 0
   * - Wilson MW3 and MW4
     - 3/0.5
     - 544
     - 0.167
     - 67.3
     - 4.96
     - 76
     - 0.34
     - 1
     - 124.1
     - misses 10, first tt: false_trips 1 over 0
   * - tail, load and cascode
     - 1/4
     - 534
     - 0.150
     - 69.1
     - 2.92
     - 61
     - 0.04
     - 0
     - 124.5
     - misses 1, first ss_1v62_cold: noise_lsb 0.1501 over 0.15
   * - tail, load and cascode
     - 1/2
     - 495
     - 0.159
     - 69.4
     - 2.93
     - 75
     - 0.04
     - 0
     - 122.0
     - misses 2, first ss_1v62: noise_lsb 0.1521 over 0.15
   * - tail, load and cascode
     - 0.5/2
     - 485
     - 0.165
     - 69.2
     - 2.93
     - 61
     - 0.04
     - 0
     - 121.5
     - misses 2, first ss_1v62: noise_lsb 0.158 over 0.15
   * - pull-up
     - 0.5/16
     - 551
     - 0.148
     - 69.3
     - 2.87
     - 76
     - 0.04
     - 0
     - 123.1
     - keeps every rule
   * - pull-up
     - 0.42/16
     - 546
     - 0.148
     - 69.3
     - 2.87
     - 76
     - 0.04
     - 0
     - 126.0
     - misses 1, first ss_1v62_cold: supply_na 126 over 125
   * - pull-up
     - 0.42/12
     - 544
     - 0.148
     - 69.3
     - 2.87
     - 76
     - 0.04
     - 0
     - 128.6
     - misses 4, first tt: supply_na 125.7 over 125
   * - pull-up
     - 0.42/10
     - 525
     - 0.148
     - 69.3
     - 2.87
     - 76
     - 0.04
     - 0
     - 130.4
     - misses 5, first tt: supply_na 127.1 over 125
   * - window
     - V_az vdd/2 - 0.19
     - 578
     - 0.141
     - 71.2
     - 3.02
     - 57
     - 0.04
     - 0
     - 124.1
     - keeps every rule
   * - window
     - V_az vdd/2 - 0.17
     - 578
     - 0.134
     - 72.6
     - 3.16
     - 38
     - 0.04
     - 0
     - 124.1
     - misses 1, first ss_1v62_cold: margin_mv 38.17 under 50
   * - window
     - V_az vdd/2 - 0.15
     - 578
     - 0.129
     - 73.8
     - 3.18
     - 22
     - 0.04
     - 0
     - 124.0
     - misses 2, first ff_1v62: margin_mv 43.06 under 50
   * - C_5
     - 0.6 pF
     - 578
     - 0.144
     - 69.3
     - 2.87
     - 76
     - 0.04
     - 0
     - 124.1
     - keeps every rule
   * - C_5
     - 0.75 pF
     - 578
     - 0.142
     - 69.3
     - 2.87
     - 76
     - 0.04
     - 0
     - 124.1
     - keeps every rule

No single lever reaches the target, and noise is what stops nearly every move. The pair's and the
Wilson mirror's gate area set the flicker noise, which enters twice, as drift between autozero and
decision and inside the autozero sample. Smaller devices above the mirror (MW3 and MW4) raise the
GBW but let a 128 LSB step of RAMP kick COMP through the trip: the tail node follows RAMP down
through MR's gate-to-well capacitance, MV cuts off, and MR's burst is turned around onto COMP faster
than S recovers. Every size of MW3 and MW4 under W = 10 tried showed this as a plane spread above
0.25 LSB or a false trip in the decision bench. A shorter tail and load save area but add the
load's flicker. The pull-up needs about 20 um of channel length at W = 0.42 to keep the supply under
125 nA, and the window and C_5 buy 0.007 LSB and 0.006 LSB of noise at no area.

The search ended at the comparator's first sizes, about 356 um2, after 95 choices beside the 25 of
the lever table. The smallest choices it tried, 304 um2 to 313 um2, missed on noise (0.162 LSB to
0.176 LSB), and those with smaller MW3 and MW4 also on the decision rules.

The table below is from the sizing runs of the comparator's first sizes (equal pair, 1:1 Wilson,
80 nA tail) and has not been run again on the re-sized comparator.

.. list-table:: Attempts at the 300 um2 target
   :header-rows: 1

   * - Attempt
     - Smallest footprint keeping every rule (um2)
     - Where it stopped
   * - Earlier version of the search: one lever at a time, smaller sizes only, C_5 at 0.75 pF, V_az
       not fitted, the hand decision model in place of the decision bench
     - 454 (pair 20/0.75, Wilson 10/1 under 10/1, tail and load 1/4, pull-up 0.42/16)
     - every neighbour missed the noise total at ss_1v62 or the slow-cold crossing
   * - Earlier version: one or two levers at once, V_az fitted, the Wilson mirror enlarged for
       noise, still the hand decision model; then three levers at once
     - 330 on the hand model (pair 10/0.5, Wilson 14/1 under 5/0.5, tail and load 1/2, pull-up
       0.42/10, V_az = VDD/2 - 0.18 V), rejected
     - the decision bench on these sizes gave a false trip and a plane spread above 0.25 LSB, the
       kick described above, so the bench joined the search
   * - The search as committed, the decision bench run at every condition, then three levers at once
     - 356 (the drawn sizes)
     - the twelve smallest of 13, and then of 25, smaller neighbours missed on noise, plane spread
       or false trips

The first two attempts were runs of the search code while it was being written, outside ``make
sizing``, and their logs were not kept. On the first sizes the analysis says the target is out of
reach with these rules. At the slow-cold crossing the LSB was 1.60 mV, so 0.15 LSB was 240 uV. Of
the 237 uV total, the autozero sample's thermal part (98 uV by hand), the sampling noise (60 uV)
and the decision noise (132 uV) made 175 uV whatever the sizes, which left about 164 uV for
flicker. Every choice that kept the total held at least 32 um2 of gate in the pair and the Wilson
mirror (the first sizes held 34 um2), and the two rings around them (the pair's well and the
substrate ring with the Wilson and the restoring n-channel devices) took 223 um2 of the 356 um2.
The re-sized comparator holds 23.5 um2 of gate in MR, MV, MW1 and MW2, and its noise total misses
0.15 LSB at ss_1v62 and the slow-cold crossing (Noise).

The re-sized comparator comes to about 337 um2 (Area), 37 um2 over its budget, and leaves 263 um2
of the core for the rest against the 300 um2 budgeted. The budget's 75 um2 for an n-channel hold
capacitor falls away with the MIM capacitor over the core, so the other parts (switches and clamps
115 um2, latch 15 um2, bias, rings and wiring 95 um2, 225 um2 in all) still fit, with 38 um2 to
spare on these estimates. The area row itself is measured on the laid-out core.

Decision and T_c
----------------

Before a decision COMP rests at the clamp, because every earlier step left RAMP at least one LSB
above V5. When RAMP steps below V5 by V_ov, COMP falls the trip gap at G_m V_ov / C_out, and then
the sink pulls SENSE down and the pull-up lifts WRITEB, so by hand t = C_out ΔV / (G_m V_ov) plus
the restoring time. The decision bench (``xschem/decision_tb.sch``) holds V5 at V_az, finds the
static trip of WRITE with a DC sweep of RAMP, and then steps RAMP from the trip plus 128 LSB (a
coarse plane) or from 64 LSB above through the trip plus 2 LSB less the overdrive (a fine plane)
to the trip less 0.25, 0.5, 1 and 2 LSB, with one step to 0.25 LSB above the trip from each start
that must not decide. It takes the LSB as 1.2 mV, below every window's own LSB. The overdrive that
decides in exactly T_c is interpolated in log(overdrive); where 0.25 LSB already decides within
T_c it is extrapolated from the 0.25 LSB and 0.5 LSB points. Where two overdrives decide at the
same time the decision does not follow the overdrive at all (a kick through the trip), so the bench
takes the smaller overdrive and the false trips show the fault.

.. list-table:: Decision bench on the schematic with the hand figures of the sizing printout
   :header-rows: 1

   * - Corner
     - Trip gap (V)
     - 0.5 LSB, coarse / fine (us)
     - 1 LSB, coarse / fine (us)
     - Hand 0.5 / 1 LSB (us)
     - Deciding overdrive, coarse / fine (LSB)
     - Spread (LSB)
     - False trips
   * - tt
     - 0.143
     - 6.04 / 5.02
     - 4.30 / 3.22
     - 8.66 / 5.01
     - 0.166 / 0.126
     - 0.039
     - 0
   * - ss_1v62
     - 0.144
     - 5.88 / 4.68
     - 4.30 / 3.04
     - 8.16 / 4.56
     - 0.149 / 0.105
     - 0.044
     - 0
   * - ss_1v98
     - 0.143
     - 7.11 / 5.91
     - 5.12 / 3.84
     - 8.78 / 5.19
     - 0.244 / 0.181
     - 0.063
     - 0
   * - ff_1v62
     - 0.143
     - 5.25 / 4.36
     - 3.74 / 2.80
     - 8.68 / 4.91
     - 0.102 / 0.079
     - 0.023
     - 0
   * - ff_1v98
     - 0.143
     - 6.21 / 5.32
     - 4.39 / 3.42
     - 9.20 / 5.46
     - 0.168 / 0.133
     - 0.036
     - 0
   * - ss_1v62_cold (crossing)
     - 0.137
     - 5.08 / 4.18
     - 3.58 / 2.64
     - 7.83 / 4.38
     - 0.103 / 0.079
     - 0.024
     - 0
   * - ff_1v62_hot (crossing)
     - 0.148
     - 6.06 / 4.90
     - 4.40 / 3.18
     - 8.89 / 5.04
     - 0.160 / 0.116
     - 0.044
     - 0

The corners come from ``signoff run signoff/mcbs.toml``, which holds the trip gap, the two deciding
overdrives, the spread and the false trips as goals on the schematic, and the crossings from
``signoff sim doc/crossings/mcbs.toml decision --corner NAME --schematic``, both on the schematics
of this landing. The restoring trip lies 0.137 V to 0.148 V under COMP's resting level, within the
0.15 V of the second review's case 2, and the two plane histories decide within 0.063 LSB of each
other, inside the 0.25 LSB of case 3. The fine start now decides first, 0.9 us to 1.2 us ahead of
the coarse one at 0.5 LSB. On the first sizes it was the other way round, because the 128 LSB step
moved the tail node and lent the first part of the slew a burst of current, and with MW3 and MW4
any smaller that burst was enough to trip COMP on its own (see Area search). No step trips the
re-sized comparator on its own. The hand figures take the pair's low-frequency G_m and read 1.0 to
2.0 times the bench, on the slow side. A test holds the bench's coarse times at tt within 50 % of
the hand figures.

We choose **T_c = 10 us**, the paper's comparison period. It decides 0.24 LSB (0.29 mV) within
T_c at the slowest corner (ss_1v98), well under the 2 LSB step, and gives a conversion of 255
comparisons or 2.55 ms, which is also the stretch retention figure. A longer T_c would lower the
decision noise below but lengthens the droop and hold times of the tile.

The static trip lies 4.2 mV to 17.3 mV above V5 (``vtrip`` less V_az in the bench), a systematic
offset of the comparator. This shift is the same in every comparison, so the gain and offset fit
removes it, and its mismatch belongs to the offset row of the tile.

Static current
--------------

.. list-table:: Comparator supply current (nA), supply bench on the schematic, references excluded
   :header-rows: 1

   * - Corner
     - Autozero
     - Resting high
     - Decided low
   * - tt
     - 134.2
     - 139.1
     - 134.1
   * - ss_1v62
     - 134.7
     - 138.0
     - 134.7
   * - ss_1v98
     - 135.0
     - 138.6
     - 135.0
   * - ff_1v62
     - 132.1
     - 137.4
     - 132.1
   * - ff_1v98
     - 133.1
     - 138.6
     - 133.1
   * - ss_1v62_cold (crossing)
     - 132.8
     - 140.9
     - 132.7
   * - ff_1v62_hot (crossing)
     - 136.0
     - 137.2
     - 136.0

The corners come from ``signoff sim signoff/mcbs.toml supply --corner NAME --schematic`` and the
crossings from ``signoff sim doc/crossings/mcbs.toml supply --corner NAME --schematic``, both on the
schematics of this landing. The tail and the load, about 67 nA each, make up nearly all of it. At
rest the pull-up and the sink add about 1 nA to 8 nA. That leaves the tile 9.1 nA of its 150 nA at
the slow-cold crossing for the bias share, the latch, the switches and their leakage.

Noise
-----

The codes row allows 1 LSB including quantization, so the total input noise is held to 0.15 LSB
(design review, finding 2). The sizing run adds four terms at each corner's temperature, and the
noise bench (``xschem/noise_tb.sch``) gives the densities and the autozero sample that size the
conversion bench's ``trrandom`` sources.

- Autozero sample: the closed loop (COMP on V5 through the closed autozero switch, V5 on
  C_d + C_5 = 3.25 pF) integrated from 1 kHz. By hand it is sqrt(F 4kT / (κ C)): in weak
  inversion every device of the pair, the tail, the Wilson and the load adds 2 q I_d, referred
  through G_m, over the loop's noise bandwidth G_m / (4 C). F is one for an equal pair with a 1:1
  Wilson and 1.5 for MR at a third of the tail with a 1:3 Wilson. The simulation reads about 25 %
  above the hand figure, because flicker noise above 1 kHz also enters, and the noise table uses
  the simulation. A test holds the two within 35 % at tt and ss_1v62.
- Sampling: kT C_d / (C_5 (C_d + C_5)) frozen on V5 when S_k opens (second review, case 5).
- Drift: the flicker noise K / f (K from the densities at 10 Hz and 100 Hz less the white level)
  over one conversion, the integral of 2 K (1 - cos 2 π f T) / f up to 1 / (2 T_c).
- Decision: the white density over a bandwidth of 1 / (2 T_c), the decision's own integration.

The table is from this landing's sizing printout, which was run again on the re-sized comparator.

.. list-table:: Input noise (uV rms) at C_d = 2.5 pF, C_5 = 0.75 pF and T_c = 10 us, sizing printout
   :header-rows: 1

   * - Corner
     - White (nV/rtHz)
     - Autozero, hand / simulated
     - Sampling
     - Drift
     - Decision
     - Total
     - Total (LSB)
   * - tt
     - 518
     - 122 / 152
     - 65
     - 111
     - 116
     - 231
     - 0.126
   * - ss_1v62
     - 540
     - 124 / 155
     - 71
     - 103
     - 121
     - 233
     - 0.165
   * - ss_1v98
     - 538
     - 124 / 155
     - 71
     - 103
     - 120
     - 233
     - 0.110
   * - ff_1v62
     - 505
     - 121 / 152
     - 60
     - 121
     - 113
     - 232
     - 0.146
   * - ff_1v98
     - 504
     - 121 / 151
     - 60
     - 121
     - 113
     - 232
     - 0.101
   * - ss_1v62_cold (crossing)
     - 495
     - 123 / 154
     - 60
     - 118
     - 111
     - 231
     - 0.161
   * - ff_1v62_hot (crossing)
     - 541
     - 123 / 154
     - 71
     - 104
     - 121
     - 233
     - 0.148

The total misses 0.15 LSB at ss_1v62 (0.165 LSB) and at the slow-cold crossing (0.161 LSB). In
microvolts it is about what the first sizes gave (231 uV to 233 uV against 235 uV to 240 uV), but
the window is narrower (Autozero level and input window), so the same noise is more LSB. The
first sizes met 0.15 LSB everywhere, with 0.002 LSB to spare at the slow-cold crossing. The noise
bench on the schematic (``signoff sim`` at the five corners and four crossings) prints the same
autozero sample, 151.0 uV to 155.2 uV, and a white density of 499 nV/rtHz to 573 nV/rtHz at 1 MHz,
up to 6 % above the table's white column at the ss corners. On the first sizes the Wilson devices
MW1 and MW2 carried most of both the white and the flicker noise, because each passed its whole
noise current to COMP while a pair device passed half.

The conversion bench takes its noise from these figures. The decision noise enters as Gaussian
``trrandom`` steps, one every T_c at the white density (sigma = density / sqrt(2 T_c)), which gives
the decision term above (111 uV to 121 uV rms), because ``trnoise`` in ngspice 45 does not repeat
with its seed (the tile's datasheet, Conversion). The autozero sample and the sampling noise enter
per pixel as ``trrandom`` steps when AZ and S_k open. A transient analysis carries no device noise,
so the drift stays in the budget by hand.

On the first sizes the pixel therefore needed C_d of 2.5 pF, about 2,300 um2 of the
``diode_pw2nd_05v5`` junction at 1.07 fF/um2, and C_5 between 0.61 pF (the lower bound that kept the
total within 0.15 LSB at the slow-cold crossing) and 0.75 pF (0.3 C_d). We took C_5 = 0.75 pF, the
kit's MIM capacitor over the core (about 375 um2 at its nominal 2 fF/um2). Drawn for 0.75 pF, it
keeps about 0.67 pF at the low capacitance corner, which was above that bound. On the re-sized
comparator no C_5 up to 0.75 pF keeps the total within 0.15 LSB at ss_1v62 and the slow-cold
crossing with C_d of 2.5 pF (sizing printout). The autozero switch's step with its dummy, shared
onto 3.25 pF, is 22 uV to 127 uV from the ``wp_switch_n`` injection bench. It is the same at every
autozero, so the fit removes it and it is left out of the total.

The tile has since taken a photodiode of 5 pF and C_5 of 0.3 pF in place of 2.5 pF and 0.75 pF,
because the conversion bench showed the sharing onto C_5 bending the codes by up to 1.8 LSB at
0.3 C_d, and still by about 0.5 LSB at 0.1 C_d (the tile's datasheet, Conversion). The comparator's
sizes were still chosen with 2.5 pF and 0.75 pF. The conversion bench measures the noise that the
tile carries at each corner. In its runs of this landing the autozero sample, read on the joint
charge of V5 and the pixel, is 119 uV to 140 uV, the sampling noise 101 uV to 110 uV, and its
decision term (111 uV to 126 uV) follows the white density of its own comparator beside the tiles
(the tile's datasheet, Conversion).

Area
----

The table is from this landing's sizing printout, which was run again on the re-sized comparator.

.. list-table:: Gate area and estimated footprint (um2), sizing printout
   :header-rows: 1

   * - Tap ring
     - Groups
     - Gate
     - Footprint
   * - pair well
     - input pair
     - 7.5
     - 51.9
   * - VDD well
     - tail, load and cascode, restoring stage p-channel
     - 23.9
     - 130.7
   * - substrate
     - Wilson mirror, restoring stage n-channel
     - 31.1
     - 125.8

Devices that share a body share a tap ring: the pair's n-well floats on S, the other p-channel
devices sit in the n-well on VDD, and the n-channel devices in the substrate. Inside a ring each
group is drawn in one to three rows of fingers of its own width, with end dummies on every row of a
matched group, a strip of poly contacts along each row (0.52 um), 0.27 um between rows, the tap
ring 0.27 um from the diffusion and the n-well 0.18 um around its tap. The model takes the
smallest arrangement. With about 29 um2 between the rings the comparator comes to about 337 um2,
and its first sizes to about 356 um2. On this model the first schematic's sizes come to about
578 um2 (the printout of those sizes, which had one ring per group and no contact strip, said
557 um2). The drawn area of the comparator will be held against this estimate when it is laid out.

The tail_shrunk fault
---------------------

The planted fault must shrink the tail so that the GBW falls below 1 MHz with the comparator still
balanced (design review, finding 11). By hand, the load holds MR at 0.33 of the design's tail
current, so the smallest tail that still balances the comparator keeps 0.36 of its current (where
the GBW is about 0.68 MHz at the slowest corner, ff_1v62), and the GBW falls below 1 MHz under 0.38.
In the kit's p-channel models the weak-inversion current barely follows W at these widths: MT
narrowed from W = 1 to W = 0.55 keeps 0.95 to 1.14 of its current, and W = 0.5 keeps 0.93 to 1.21.
Length works: L = 4.7 keeps 0.45 to 0.51, and L = 7.05 keeps 0.25 to 0.35.

The figures of this section are from this landing's sizing printout, run again on the re-sized
comparator (MT at m=2, its drain 0.35 V under VDD).

.. list-table:: Tail lengthened, GBW (MHz) / MV current (nA), sizing printout
   :header-rows: 1

   * - Tail
     - tt
     - ss_1v62
     - ss_1v98
     - ff_1v62
     - ff_1v98
   * - L = 5.17
     - 2.53 / 8.3
     - 2.84 / 11.8
     - 3.00 / 11.9
     - 1.59 / 4.0
     - 1.71 / 4.3
   * - L = 5.405
     - 2.24 / 6.8
     - 2.67 / 10.5
     - 2.82 / 10.7
     - 1.12 / 2.4
     - 1.22 / 2.7
   * - L = 5.64
     - 1.94 / 5.5
     - 2.50 / 9.4
     - 2.63 / 9.5
     - 0.59 / 1.0
     - 0.67 / 1.3
   * - L = 5.875
     - 1.62 / 4.3
     - 2.32 / 8.3
     - 2.44 / 8.4
     - 2.67 / 0.0
     - 0.01 / 0.0
   * - L = 6.11
     - 1.29 / 3.1
     - 2.14 / 7.3
     - 2.25 / 7.4
     - 1.51 / 0.0
     - failed
   * - L = 6.345
     - 0.94 / 2.1
     - 1.95 / 6.4
     - 2.06 / 6.5
     - failed
     - failed
   * - L = 6.58
     - 0.57 / 1.2
     - 1.77 / 5.5
     - 1.86 / 5.6
     - failed
     - failed

The fault patch will lengthen MT to L = 5.64, the shortest scanned length at which the GBW falls
below 0.9 MHz, a tenth under the row so that the extracted cell still falls under it, at one corner
or more (0.59 MHz at ff_1v62) while MV keeps at least 1 nA at every corner (1.0 nA at ff_1v62, at
the edge). From L = 5.875 MV keeps nothing at the ff corners, so their GBW figures no longer
describe a balanced comparator and some runs fail, which is the voided case that the review warned
of. The ss corners move slowly over the scan (1.77 MHz at L = 6.58), so at L = 5.64 only the ff
corners fall below 1 MHz. The ``[[fault]]`` entry comes with the comparator's layout.

Earlier attempts
----------------

The first schematic reached its figures in the following steps. Each was simulated with the kit
models at the corners and crossings named; the first two were exploratory ngspice decks outside
the project, which were not kept. The attempts at the area target are in Area search.

#. A p-channel restoring input with its source on VDD, as planned, decided 2 LSB (3 mV) in 17 us
   to 20 us, because COMP had to fall 0.6 V from its rail to the trip.
#. A clamp referred to a stack of two diode-connected p-channel devices did not fit: at 1.62 V and
   -20 C the two V_SG add to about 1.74 V. The common-gate sense device and clamp on VBPC replaced
   it. With a minimum inverter on SENSE the decision bench then gave 4.7 us to 7.2 us at 0.5 LSB.
#. The noise total, from the sizing code run on the first comparator with other hold
   capacitances: C_d = 1 pF and C_5 = 0.3 pF gave 0.174 LSB at the slow-cold crossing and missed
   at four corners and crossings; C_d = 2 pF and C_5 = 0.4 pF gave 0.154 LSB there; C_d = 2.5 pF and
   C_5 = 0.45 pF gave 0.148 LSB. The first sizing counted the autozero sample as N kT / (4 κ C)
   with four devices, half the closed-loop simulation, before the hand figure was derived again.
#. The minimum inverter on SENSE leaked in the resting state: the comparator drew 143.5 nA and
   148.6 nA at the ss corners and 403 nA at the fast, hot crossing. The VBP-biased pull-up brought
   this under 125 nA. With the first tail reference (W = 2, L = 4) a single W = 0.42 L = 8 pull-up
   carried 26 nA and 35 nA at the two corners tried, so the first pull-up was two W = 1 L = 16
   devices in series. With the W = 1 L = 2 reference two W = 0.42 L = 10 devices do (lever table).
#. With MK at W = 1 the trip gap was 0.1508 V at ss_1v62, and at W = 2 it was 0.15003 V at the
   fast, hot crossing. MK at W = 3 brings it to 0.131 V to 0.141 V everywhere.

Trip against the input level
----------------------------

Unequal pair and Wilson ratio narrow the input window at its bottom. MR carries less current and
MW1 and MW4 are narrower, so the Wilson input node X sits higher and MR leaves saturation at a
higher V5 (the window's low end in the autozero level table, 0.268 V at ss_1v62 against 0.205 V with
the first sizes). The conversion takes V5 down to about 0.266 V at 1.62 V, so its last codes are
decided near that edge. A DC sweep of the comparator alone, with the tile's switch on COMP, V5 held
at each level and RAMP swept, shows how far the trip moves from where it is at V_az (mV). The runs
are scratch decks outside CI with the kit models, nominal devices.

.. list-table:: Trip at each V5 less the trip at V5 = 0.63 V (mV), comparator alone
   :header-rows: 1

   * - Sizes, condition
     - 0.45 V
     - 0.33 V
     - 0.30 V
     - 0.285 V
     - 0.27 V
   * - first sizes, ss_1v62
     - -0.04
     - -0.46
     - -0.68
     - -0.83
     - -1.04
   * - drawn, ss_1v62
     - -0.32
     - -1.14
     - -1.74
     - -2.28
     - -3.18
   * - drawn, ff_1v62
     - 0.35
     - -0.21
     - -0.53
     - -0.77
     - -1.11
   * - first sizes, ss_1v62_cold
     - 1.72
     - 1.38
     - 1.10
     - 0.88
     - 0.56
   * - drawn, ss_1v62_cold
     - 1.22
     - 0.48
     - -0.18
     - -0.83
     - -2.04
   * - Wilson 1.5 times wider, ss_1v62
     - -0.22
     - -0.77
     - -1.04
     - -1.24
     - -1.52
   * - Wilson twice as wide, ss_1v62
     - -0.18
     - -0.60
     - -0.80
     - -0.92
     - -1.08

At ss_1v62 the drawn comparator's trip falls 2.3 mV, about 1.6 LSB of 1.42 mV, from V_az to the
last code, most of it in the last 50 mV, which bends the top codes after the fit. The conversion at
ss_1v62 read its largest error, +1.09 LSB, at its last level (the tile's datasheet, Conversion).
Doubling every Wilson device's width brings the bend back to the first sizes', but takes GBW to
3.1 MHz to 3.5 MHz, adds 29 um2 of gate and makes the white density 607 nV/rtHz to 675 nV/rtHz
(``signoff sim`` of the ac and noise benches on a scratch copy), so it was not taken in this step.

Open items
----------

The comparator is not laid out, so nothing here is after extraction, and the gain, gbw and
gbw_tail rows stay in ``signoff/pending`` for the extracted cell. Its footprint estimate is 37 um2
over the comparator's share of the core. The sizing run's noise total misses 0.15 LSB at ss_1v62
and the slow-cold crossing, and the lever table and area search have not been run on the re-sized
comparator. The noise and decision benches still have to run on the extracted tile, the mismatch of
the decision is not simulated, and the tail_shrunk fault waits for the layout. At ss_1v62 the trip
moves 2.3 mV over the conversion's range, and with V5 at the last code's level the schematic's
open-loop gain fails the 60 dB row (Trip against the input level).
