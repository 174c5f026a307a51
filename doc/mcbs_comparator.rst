MCBS comparator
===============

``mcbs_comparator`` is the comparator of the MCBS pixel-level ADC from *Techniques for Pixel Level
Analog to Digital Conversion* (section 3.2): a subthreshold transconductor whose output COMP drives
a restoring stage, so that the latch write gate WRITE swings rail to rail. WRITE is high while RAMP
is above V5. The cell is drawn in xschem (``xschem/mcbs_comparator.sch``) and held on its schematic
by ``signoff run signoff/mcbs.toml``. It is not laid out yet, so no figure here is after extraction.

The sizes come from ``winplane.sizing``, which calibrates the paper's equations on the kit models
and prints every table below as ``doc/mcbs_comparator_sizing.txt`` (``make sizing``, outside CI,
about three minutes on eight cores). A test holds the schematic's netlist to the sizes in
``winplane.sizing`` device by device.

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
     - bias of the tail, the load and the restoring pull-up (a p-channel W=2 L=4 reference at 40 nA)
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
     - 2 / 4, m=2
     - S VBP VDD VDD
     - tail, 80 nA
   * - MR, MV
     - p
     - 30 / 1
     - X RAMP S S, VSS V5 S S
     - input pair in an n-well floated on the tail node S
   * - MW1 to MW4
     - n
     - 10 / 1
     - as ``wp_wilson_n``, input X, output COMP
     - four-transistor Wilson mirror, 1:1
   * - ML, MC
     - p
     - 2 / 4
     - Y VBP VDD VDD, COMP VBPC Y VDD
     - cascode load at half the tail
   * - MS
     - p
     - 1 / 0.5
     - SENSE VBPC COMP VDD
     - common-gate sense device of the restoring stage
   * - MK
     - p
     - 3 / 0.5
     - VSS VBPC COMP VDD
     - clamp of COMP's high level
   * - MN
     - n
     - 0.42 / 4
     - SENSE VBN VSS VSS
     - restoring sink, 1.2 nA to 1.3 nA
   * - MP1, MP3
     - p
     - 1 / 16 each, in series
     - PULL VBP VDD VDD, WRITEB VBP PULL VDD
     - pull-up of WRITEB, 4.4 nA to 5.3 nA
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

RAMP drives MR, whose current the Wilson mirror turns around onto COMP against the load's half of
the tail. MV takes the other half straight to VSS. So COMP rises when RAMP goes above V5, and
closing COMP onto V5 in the tile is negative feedback (autozero).

The restoring stage differs from the plan's p-channel input stage, because that stage trips a whole
V_SG below the supply while COMP rests near it (second review, case 2). Here MS and MK both have
their gate on VBPC and their source on COMP. MK clamps COMP where it carries the load's 40 nA, and
MS passes COMP's level to SENSE once it carries more than the sink's 1.2 nA. Both are referred to
the same gate, so the gap between the resting level and the trip is set by the ratio of their
currents and widths alone. It is 0.13 V to 0.14 V at every corner and crossing. SENSE rests at COMP's
clamped level, 0.3 V to 0.4 V under VDD, so a CMOS inverter on it leaks. MN1 therefore works
against a VBP-biased pull-up (MP1 and MP3) instead, and the output inverter sees a rail-to-rail
WRITEB. The restoring stage is non-inverting: COMP high gives SENSE high, WRITEB low and WRITE high.

Autozero level and input window
-------------------------------

During autozero COMP equals V5. COMP must keep MW3 saturated (the floor, V_G plus MW3's V_DS,sat),
and V5 must leave the tail its saturation (the ceiling, VDD less MT's V_SD,sat and MV's V_SG). The
autozero level is V_az = VDD/2 - 0.21 V, which keeps at least 76 mV from both limits at every
corner and crossing. The window runs down from V_az to where MR leaves saturation, V_X plus MR's
V_SD,sat less its V_SG, and the LSB is the window over 256. These are the operating points of the
sizing run at the autozero level.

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
     - 0.690
     - 0.453
     - 0.964
     - 237
     - 0.183 to 0.690
     - 1.98
   * - ss_1v62
     - 0.600
     - 0.410
     - 0.881
     - 190
     - 0.186 to 0.600
     - 1.62
   * - ss_1v98
     - 0.780
     - 0.410
     - 1.241
     - 370
     - 0.185 to 0.780
     - 2.32
   * - ff_1v62
     - 0.600
     - 0.485
     - 0.701
     - 101
     - 0.169 to 0.600
     - 1.68
   * - ff_1v98
     - 0.780
     - 0.485
     - 1.060
     - 280
     - 0.168 to 0.780
     - 2.39
   * - ss_1v62_cold (crossing)
     - 0.600
     - 0.516
     - 0.676
     - 76
     - 0.214 to 0.600
     - 1.51
   * - ff_1v62_hot (crossing)
     - 0.600
     - 0.378
     - 0.907
     - 222
     - 0.139 to 0.600
     - 1.80

The crossings of the passives (ss_fastrc, ff_slowrc) simulate the same devices as ss_1v62 and
ff_1v62, because the schematic holds no resistor or capacitor, and they print the same figures in
every table. The pair and the Wilson devices sit at W/L of 30 and 10, which is what the slow-cold
crossing needs (design review, finding 9).

Sizing
------

The sizing code takes the steps below in this order, each from an equation with the calibrated
figures of the kit models, and prints them beside what is drawn.

#. Tail current. The static row leaves (150 nA - 10 nA for the tile's own share - 6.3 nA for the
   restoring stage) / 1.5 = 89 nA, because the load adds half the tail. We draw 80 nA.
#. Output capacitance. Equation (7) allows 33 fF for 2 MHz at the slowest corner (ss_1v62,
   κ = 0.64). C_out is 12 fF to 15 fF, so the GBW has room for the mirror's pole.
#. Gain. Equation (6) asks an Early voltage of 4.1 V for 66 dB at the slow-cold crossing. The
   n-channel devices have only 1.9 V there, so the gain is carried by the p-channel cascode load and
   the Wilson's own feedback (below).
#. Headroom. In weak inversion V_GS rises by n U_T ln(1 / f) when W/L shrinks by f, so the autozero
   margins give the narrowest W/L: the pair could go to W/L 17 and the Wilson to 3.5 before a side
   of the window falls to 50 mV at the slow-cold crossing. We keep 30 and 10, because a wider
   Wilson also lowers the window's bottom (two V_GS) and so widens the LSB that the noise budget
   is counted in.
#. Restoring stage, decision time and noise, as in the sections below.

Gain. With the pair's transconductance G_m = gm_R gm_V / (gm_R + gm_V), the Wilson's output
resistance r_o3 (1 + g_m1 r_o1 g_m3 / g_m2) and the cascode load's g_mC r_oC r_oL, the gain is
G_m times the two in parallel. With equal Early voltages and slopes this is the paper's equation
(6), A_v = (1/6)(V_E κ / U_T)^2. The kit's n-channel devices at L = 1 have V_E of only 1.9 V to
5.8 V, against 61 V to 75 V for the p-channel load at L = 4, so equation (6) with one mean V_E
reads 13 dB to 15 dB high. The model with each device's own g_m and g_ds falls within 0.1 dB of
the sizing run's own ac analysis and within 0.6 dB of the ac bench. The Wilson's output device
sets the gain: at ff_1v62, MW3 at L = 0.5 gives 68.8 dB, L = 1 gives 71.6 dB and L = 2 gives
72.1 dB with twice the output capacitance, while the tail and load at L = 2, 4 or 8 change it by
0.2 dB at most (sizing sweep).

GBW. Equation (7), GBW = I_tail κ / (8 π U_T C_out), is held with C_out calibrated from the ac
runs at ss_1v62, ff_1v62 and ff_1v98 (14.8 fF, 14.1 fF and 12.2 fF, mean 13.7 fF). The model takes
the Wilson mirror as its full transfer function, whose two nodes X and G form one pole at g_m / C
when their capacitances are equal, and its GBW (gain times the -3 dB frequency) falls within 1.9 dB
of the ac bench. The unity-gain frequency sits below the GBW, because the mirror's pole lies at
2.1 MHz to 2.9 MHz. The ac run's unity-gain frequency is up to 1.4 times the model's, and it did
not follow the tail current in the fault runs below (3.0 MHz to 4.6 MHz with the tail at 0.55 of
its current, in a run outside the sizing code). We read this as the tail node's capacitance holding
S still above a few hundred kHz, which lifts the pair's transconductance towards that of MR alone.
So the ac bench prints both, and the row holds the GBW, which follows the tail as equation (7)
does.

.. list-table:: Gain and GBW, sizing model against the ac bench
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
     - 89.4
     - 75.9
     - 75.40
     - 5.61
     - 5.00
     - 5.10
     - 4.03
     - 79.1
   * - ss_1v62
     - 87.4
     - 74.8
     - 74.34
     - 5.02
     - 4.80
     - 4.44
     - 3.27
     - 79.3
   * - ss_1v98
     - 90.7
     - 77.2
     - 76.80
     - 5.04
     - 4.82
     - 4.86
     - 3.43
     - 79.6
   * - ff_1v62
     - 85.4
     - 71.5
     - 71.23
     - 6.04
     - 4.92
     - 4.78
     - 4.54
     - 78.1
   * - ff_1v98
     - 90.3
     - 75.9
     - 75.37
     - 6.12
     - 4.97
     - 5.57
     - 4.91
     - 79.0
   * - ss_1v62_cold
     - 82.6
     - 69.2
     - 69.10
     - 6.00
     - 4.88
     - 3.94
     - 3.82
     - 77.6
   * - ff_1v62_hot
     - 88.4
     - 74.9
     - 74.48
     - 5.02
     - 4.82
     - 5.04
     - 3.73
     - 79.3

The model columns come from the sizing run. The ac bench columns come from ``signoff sim
signoff/mcbs.toml ac --corner NAME --schematic`` at the corners and ``signoff sim
doc/crossings/mcbs.toml ac --corner NAME --schematic`` at the crossings, and ``signoff run
signoff/mcbs.toml`` holds the gain, gbw and gbw_tail rows on the schematic at the five corners
(their ``/schematic`` items pass: at least 71.23 dB, 4.44 MHz and at most 79.57 nA). The bench's
tail current is read from a bench replica of MT whose drain follows the tail node, because the
extracted netlist renumbers devices. Against the real MT current read through the device, the
replica agreed within 0.003 % at the five corners (one run of each with an added probe, outside
the project).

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
T_c it is extrapolated from the 0.25 LSB and 0.5 LSB points.

.. list-table:: Decision bench (signoff sim, schematic) with the hand figures of the sizing run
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
     - 0.138
     - 6.93 / 6.84
     - 4.66 / 4.05
     - 8.70 / 5.03
     - 0.247 / 0.250
     - 0.003
     - 0
   * - ss_1v62
     - 0.133
     - 6.48 / 6.36
     - 4.30 / 3.90
     - 8.33 / 4.61
     - 0.222 / 0.224
     - 0.002
     - 0
   * - ss_1v98
     - 0.131
     - 8.68 / 8.25
     - 5.90 / 4.56
     - 8.89 / 5.20
     - 0.388 / 0.363
     - 0.025
     - 0
   * - ff_1v62
     - 0.141
     - 5.70 / 5.76
     - 3.80 / 3.57
     - 8.65 / 4.90
     - 0.158 / 0.170
     - 0.012
     - 0
   * - ff_1v98
     - 0.142
     - 7.08 / 6.90
     - 4.84 / 3.84
     - 9.13 / 5.43
     - 0.249 / 0.249
     - 0.000
     - 0
   * - ss_1v62_cold
     - 0.133
     - 5.62 / 5.67
     - 3.79 / 3.51
     - 8.31 / 4.64
     - 0.152 / 0.161
     - 0.010
     - 0
   * - ff_1v62_hot
     - 0.141
     - 6.66 / 6.57
     - 4.42 / 4.05
     - 8.74 / 4.94
     - 0.237 / 0.239
     - 0.002
     - 0

The restoring trip lies 0.131 V to 0.142 V under COMP's resting level, within the 0.15 V of the
second review's case 2, and the two plane histories decide within 0.025 LSB of each other, far
inside the 0.25 LSB of case 3. The coarse start, with the Wilson input starved by 128 LSB, decides
at most 0.43 us later than the fine one (ss_1v98, 0.5 LSB), so no bleed is needed on the Wilson
input node. The hand figures take the pair's low-frequency G_m and read up to 52 % above the bench,
most at the cold corners, and below it only at ss_1v98 for 1 LSB. A test holds the hand figure at
tt within 50 % of the bench.

We choose **T_c = 10 us**, the paper's comparison period. It decides 0.39 LSB (0.47 mV) within
T_c at the slowest corner, well under the 2 LSB step, and gives a conversion of 255 comparisons or
2.55 ms, which is also the stretch retention figure. A longer T_c would lower the decision noise
below but lengthens the droop and hold times of the tile.

The trip lies 2.6 mV to 5.7 mV above V5 (``vtrip`` less V_az), because the clamp and the sense
device still carry a few nA at the trip. This shift is the same in every comparison, so the gain
and offset fit removes it, and its mismatch belongs to the offset row of the tile.

Static current
--------------

.. list-table:: Comparator supply current (nA), supply bench, references excluded
   :header-rows: 1

   * - Corner
     - Autozero
     - Resting high
     - Decided low
   * - tt
     - 118.3
     - 123.1
     - 118.3
   * - ss_1v62
     - 118.8
     - 124.0
     - 118.8
   * - ss_1v98
     - 119.1
     - 124.3
     - 119.1
   * - ff_1v62
     - 117.1
     - 120.9
     - 117.1
   * - ff_1v98
     - 118.0
     - 122.3
     - 118.0
   * - ss_1v62_cold
     - 116.5
     - 119.9
     - 116.7
   * - ff_1v62_hot
     - 121.4
     - 123.8
     - 121.4

The tail (80 nA) and the load (40 nA) make up nearly all of it. At rest the pull-up and the sink
add 2.4 nA to 5.2 nA. That leaves the tile 26 nA of its 150 nA for the bias share, the latch,
the switches and their leakage.

Noise
-----

The codes row allows 1 LSB including quantization, so the total input noise is held to 0.15 LSB
(design review, finding 2). The sizing run adds four terms at each corner's temperature, and the
noise bench (``xschem/noise_tb.sch``) gives the densities and the autozero sample that size the
conversion bench's ``trnoise`` and ``trrandom``.

- Autozero sample: the closed loop (COMP on V5, V5 on C_d + C_5 = 2.95 pF) integrated from 1 kHz.
  By hand it is sqrt(4kT / (κ C)): in weak inversion the two pair devices count a quarter of
  2 q I_d each, the tail a half and MW1, MW2 and ML one each, referred through G_m, over the loop's
  noise bandwidth G_m / (4 C). The simulation reads 25 % above the hand figure, and the noise
  table uses the simulation. A test holds the two within 35 % at tt and ss_1v62.
- Sampling: kT C_d / (C_5 (C_d + C_5)) frozen on V5 when S_k opens (second review, case 5).
- Drift: the flicker noise K / f (K from the densities at 10 Hz and 100 Hz less the white level)
  over one conversion, the integral of 2 K (1 - cos 2 π f T) / f up to 1 / (2 T_c).
- Decision: the white density over a bandwidth of 1 / (2 T_c), the decision's own integration.

.. list-table:: Input noise (uV rms) at C_d = 2.5 pF, C_5 = 0.45 pF and T_c = 10 us, sizing run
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
     - 567
     - 100 / 126
     - 88
     - 101
     - 127
     - 223
     - 0.113
   * - ss_1v62
     - 617
     - 102 / 128
     - 96
     - 97
     - 138
     - 233
     - 0.144
   * - ss_1v98
     - 616
     - 102 / 128
     - 96
     - 97
     - 138
     - 233
     - 0.100
   * - ff_1v62
     - 548
     - 100 / 128
     - 81
     - 109
     - 122
     - 223
     - 0.133
   * - ff_1v98
     - 549
     - 100 / 127
     - 81
     - 109
     - 123
     - 222
     - 0.093
   * - ss_1v62_cold
     - 547
     - 100 / 128
     - 81
     - 109
     - 122
     - 223
     - 0.148
   * - ff_1v62_hot
     - 613
     - 102 / 128
     - 96
     - 97
     - 137
     - 232
     - 0.129

The total meets 0.15 LSB everywhere, with only 0.002 LSB to spare at the slow-cold crossing. The
noise bench on the schematic prints the same autozero sample (125.7 uV to 128.4 uV at the five
corners and four crossings) and a white density of 547 nV/rtHz to 617 nV/rtHz at 1 MHz, in line
with the table. The Wilson devices MW1 and MW2 carry most of both the white and the flicker noise,
because each passes its whole noise current to COMP while a pair device passes half.

The conversion bench takes its noise from these figures. The decision noise enters as ``trnoise``
at the white density with a time step of T_c, which gives the decision term above (122 uV to
138 uV rms). The autozero sample (126 uV to 128 uV) and the sampling noise (81 uV to 96 uV) enter
per pixel as ``trrandom`` steps on V5 when AZ and S_k open. A transient analysis carries no device
noise, so the drift either enters the same ``trnoise`` source through its 1/f terms, with the K of
the sizing run (sqrt(K) of 25 uV to 29 uV), or stays in the budget by hand.

The pixel therefore needs C_d of 2.5 pF, about 2,300 um2 of the ``diode_pw2nd_05v5`` junction at
1.07 fF/um2, and C_5 between 0.40 pF (the lower bound that keeps the total within 0.15 LSB at the
slow-cold crossing) and 0.75 pF (0.3 C_d). We take C_5 = 0.45 pF. The autozero switch's step with
its dummy, shared onto 2.95 pF, is 24 uV to 140 uV from the ``wp_switch_n`` injection bench; it is
the same at every autozero, so the fit removes it and it is left out of the total.

Area
----

.. list-table:: Gate area and estimated footprint (um2), sizing run
   :header-rows: 1

   * - Group
     - Gate
     - Footprint
   * - input pair, floating well
     - 60.0
     - 164.1
   * - tail, load and cascode
     - 32.0
     - 110.8
   * - Wilson mirror
     - 40.0
     - 112.8
   * - restoring stage p-channel
     - 34.1
     - 110.2
   * - restoring stage n-channel
     - 1.8
     - 14.2

The footprint puts each group in one row of fingers of the best common width, with end dummies for
the matched groups, a tap ring 0.27 um from the diffusion, and the n-well 0.18 um around its tap.
With about 45 um2 between groups the comparator comes to about 557 um2. That is a rough figure, but
it leaves little of the core's 600 um2 for the hold capacitor, the five switches, the clamps and the
latch, so the area row is the largest risk of the tile. The p-channel pull-up alone takes 32 um2 of
gate, because the kit's narrow p-channel devices do not scale their weak-inversion current with W.

The tail_shrunk fault
---------------------

The planted fault must shrink the tail so that the GBW falls below 1 MHz with the comparator still
balanced (design review, finding 11). By hand, a tail that keeps a fraction f of its current leaves
MV (f - 0.5) of it, so G_m falls by 2 (f - 0.5) / f: 0.55 of the current still balances, and the
GBW falls below 1 MHz under 0.56. In the kit's p-channel models the weak-inversion current barely
follows W at these widths: MT narrowed to W = 1.1 keeps 0.90 to 1.04 of its current, and even
W = 1 keeps 0.89 to 1.07. Length works: L = 7 keeps 0.52 to 0.55.

.. list-table:: Tail lengthened, GBW (MHz) / MV current (nA), sizing run
   :header-rows: 1

   * - Tail
     - tt
     - ss_1v62
     - ss_1v98
     - ff_1v62
     - ff_1v98
   * - L = 6.0
     - 2.47 / 10.6
     - 2.23 / 11.6
     - 2.41 / 11.7
     - 2.31 / 9.2
     - 2.55 / 9.7
   * - L = 6.5
     - 1.71 / 6.4
     - 1.61 / 7.4
     - 1.74 / 7.5
     - 1.53 / 5.0
     - 1.68 / 5.4
   * - L = 7.0
     - 0.88 / 2.8
     - 0.95 / 3.9
     - 1.04 / 4.0
     - 0.60 / 1.4
     - 0.69 / 1.8
   * - L = 7.2
     - 0.52 / 1.5
     - 0.68 / 2.6
     - 0.74 / 2.7
     - 0.14 / 0.2
     - 0.23 / 0.5

The fault patch will lengthen MT to L = 7, where the GBW falls below 1 MHz at four of the five
corners and MV keeps at least 1.4 nA. At L = 7.3 the ff_1v62 run left COMP at 1.14 V with no gain,
which is the
voided case that the review warned of (a run outside the sizing code). The ``[[fault]]`` entry
comes with the comparator's layout.

Attempts
--------

The design reached these figures in the following steps. Each was simulated with the kit models
at the corners and crossings named; the first two were exploratory ngspice decks outside the
project, which were not kept.

#. A p-channel restoring input with its source on VDD, as planned, decided 2 LSB (3 mV) in 17 us
   to 20 us, because COMP had to fall 0.6 V from its rail to the trip.
#. A clamp referred to a stack of two diode-connected p-channel devices did not fit: at 1.62 V and
   -20 C the two V_SG add to about 1.74 V. The common-gate sense device and clamp on VBPC replaced
   it. With a minimum inverter on SENSE the decision bench then gave 4.7 us to 7.2 us at 0.5 LSB.
#. The noise total, from the sizing code run on the final comparator with other hold
   capacitances: C_d = 1 pF and C_5 = 0.3 pF gave 0.174 LSB at the slow-cold crossing and missed
   at four corners and crossings; C_d = 2 pF and C_5 = 0.4 pF gave 0.154 LSB there; C_d = 2.5 pF and
   C_5 = 0.45 pF gives 0.148 LSB. The first sizing counted the autozero sample as N kT / (4 κ C)
   with four devices, half the closed-loop simulation, before the hand figure was derived again.
#. The minimum inverter on SENSE leaked in the resting state: the comparator drew 143.5 nA and
   148.6 nA at the ss corners and 403 nA at the fast, hot crossing. The VBP-biased pull-up brought
   this to 119.9 nA to 124.3 nA. A single W = 0.42 L = 8 pull-up carried 26 nA and 35 nA at the two
   corners tried, so the pull-up is two W = 1 L = 16 devices in series.
#. With MK at W = 1 the trip gap was 0.1508 V at ss_1v62, and at W = 2 it was 0.15003 V at the
   fast, hot crossing. MK at W = 3 brings it to 0.131 V to 0.142 V everywhere.

Open items
----------

The comparator is not laid out, so nothing here is after extraction, and the gain, gbw and
gbw_tail rows stay in ``signoff/pending`` for the extracted cell. The noise and decision benches
still have to run on the extracted tile, the mismatch of the decision is not simulated, and the
tail_shrunk fault waits for the layout.
