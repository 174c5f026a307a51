Winplane primitives
===================

The Release 1 cells are small analog building blocks drawn with the kit's own devices. Magic draws
each transistor (``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``) with its top gate
contacts only, and klayout.db places the devices in rows, wires them and closes a tap ring around
each matched group. Every figure below comes from ``signoff run signoff/primitives.toml`` on the
extracted cells unless the table says otherwise. That run ends SIGNOFF PASS with all seven cells
clean in DRC, LVS and extraction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Ports
     - Area (um2)
     - Wiring (fF)
   * - ``wp_pair_n``
     - n-channel matched pair
     - DA DB GA GB S VSS
     - 108.27
     - 10.3
   * - ``wp_pair_p``
     - p-channel matched pair in an n-well floated on S
     - DA DB GA GB S VSS
     - 149.90
     - 25.0
   * - ``wp_mirror_n``
     - n-channel 1:2 mirror
     - IIN IOUT VSS
     - 81.28
     - 7.7
   * - ``wp_wilson_n``
     - n-channel 1:2 Wilson mirror
     - IIN IOUT VSS
     - 179.06
     - 19.0
   * - ``wp_cascode_p``
     - p-channel cascode current source
     - OUT VB VBC VDD
     - 135.88
     - 25.7
   * - ``wp_switch_n``
     - n-channel switch with a half-width charge-cancelling dummy
     - A B CK CKB VSS
     - 35.14
     - 2.4
   * - ``wp_array_2x2``
     - ``wp_pair_n`` abutted to itself in all four mirrors
     - DA0 ... S3, VSS
     - 403.14
     - 40.8

``make`` also writes a picture of every cell to ``build/pictures/NAME.png``.

How a cell is drawn
-------------------

Devices sit in rows with their diffusion bottoms aligned. Two neighbours share their end strip
(one source or drain contact column) when the facing strips are on the same net and their gate
pads keep the li1 spacing. Otherwise their diffusions keep the 0.27 um spacing, and one implant is
drawn over the whole row so that the gaps do not break the implant spacing rule. Below a gate
length of about 0.3 um the gate contact pad is wider than the finger pitch, so such devices are
drawn with one finger each on their own diffusion (``wp_switch_n``). Magic places the pads of a
short multi-finger device alternately above and below the row, which the placer does not handle,
so a short device of several fingers is drawn as one-finger units.

Every row of a matched group ends in a single-finger dummy of the group's finger width and length
at both ends. The dummy's gate pad and both of its strips are joined on li1, and an li1 jumper takes
them to the ring, so every dummy terminal is on the ring's net. LVS drops these shorted devices,
which is why the schematics carry no dummies. Where a short dummy's lone met1 pad would be under
the minimum area (m1.6), it is widened.

n-channel groups sit in a p+ tap ring on VSS. p-channel groups sit in one n-well closed by an n+
tap ring on the well's net. For ``wp_cascode_p`` that net is VDD. For ``wp_pair_p`` it is the
common source S, so the well floats with the pair, its dummies and n+ ring are on S, and a p+ ring
on VSS surrounds the well 0.4 um outside it. A dummy on any other net than its ring would
forward-bias into a floating well (design review, finding 4).

Wiring runs on channels. The source and drain strips of a row drop on met1 stubs to met2 tracks
below the row, and the gate pads are joined by a met1 bar and rise to met2 tracks above it. A net
that has tracks in more than one channel gets a met1 column on the left side of the cell. Tracks
of the ring's net end on the ring. Ports are labelled on their first met2 track, and the ring
nets on the ring's met1.

Each device instance carries its schematic name as a GDS property (attribute 1), and
``build/gds/NAME.json`` lists the matched groups by those names. The layout check reads both.

Note that Magic's ``w`` is the width of one finger, while the schematic's ``W`` is the total width
(``nf`` times ``w``).

wp_wilson_n
-----------

An n-channel Wilson mirror with a 1:2 ratio, in the improved four-transistor form. M1 and M2 form
the mirror (lower row, M2 split in two halves on either side of M1), and M4 and M3 are the input and
output cascodes (upper row). M4 is diode-connected, so M1's drain sits at the same potential as
M2's drain when M3 and M4 run at the same current density.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - IIN
     - in
     - input current, into the drain and gate of M4
   * - IOUT
     - out
     - output current, twice IIN, into the drain of M3
   * - VSS
     - supply
     - sources of M1 and M2, the p+ ring and the dummies

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - W (um)
     - L (um)
     - Fingers
     - Nets (D G S)
   * - M1
     - mirror input
     - 4
     - 1
     - 2
     - MID GATE VSS
   * - M2
     - mirror output, diode
     - 8
     - 1
     - 4
     - GATE GATE VSS
   * - M3
     - output cascode
     - 8
     - 1
     - 4
     - IOUT IIN GATE
   * - M4
     - input cascode, diode
     - 4
     - 1
     - 2
     - IIN IIN MID

Hand ratio
~~~~~~~~~~

Both mirror devices have the same L and the same gate voltage, so in saturation the ratio of their
currents is the ratio of their widths, corrected for the difference in drain voltage through the
Early voltage V_E:

.. math::

   \frac{I_{OUT}}{I_{IN}} = \frac{W_2 / L_2}{W_1 / L_1} \cdot \frac{1 + V_{DS2}/V_E}{1 + V_{DS1}/V_E}

In the three-transistor form V_DS1 exceeds V_DS2 by a whole gate-source drop (about 0.5 V), which
with V_E near 6 V costs several percent. In the four-transistor form we use,
V_DS1 = V_DS2 + V_GS3 - V_GS4, and M3 carries twice the current of M4 at twice the width, so the
correction vanishes and the hand ratio is W2/W1 = 8/4 = 2. ``winplane.wilson.hand_ratio`` computes
both forms. The testbench carries this ratio as ``hand_ratio`` and prints ``ratio_error_pct``, the
signed error of the measured ratio against it, which the specification holds within 2 %. A 1:2
ratio is used so that a cell with input and output swapped (ratio 0.5) fails by 75 %.

Testbench
~~~~~~~~~

``xschem/wilson_tb.sch`` drives 25 nA into IIN from the supply and holds IOUT at half the supply,
and runs an operating point. ``signoff`` runs it on the extracted cell at every corner of the
specification.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - ``ratio_error_pct`` at tt, ss_1v62, ss_1v98, ff_1v62, ff_1v98
     - -0.008 %, -0.011 %, 0.016 %, -0.035 %, -0.004 %
     - ``signoff run signoff/primitives.toml``, extracted netlist
   * - area
     - 179.06 um2
     - the same run (``wp_wilson_n.area_um2``)
   * - wiring capacitance
     - 19.0 fF
     - the same run (``wp_wilson_n.wiring_fF``)

Crossings
~~~~~~~~~

The binding corners pair slow with hot and fast with cold. The other crossings ran once outside
CI on the extracted cell, with the corners of ``doc/crossings/primitives.toml`` and
``signoff sim doc/crossings/primitives.toml wilson --corner NAME``. Every one stays well inside the
limit, so no ``crossing:`` row is needed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - ``ratio_error_pct``
   * - ``ss_1v62_cold``
     - ss, 1.62 V, -20 C, slow
     - -0.047 %
   * - ``ff_1v62_hot``
     - ff, 1.62 V, 85 C, fast
     - 0.002 %
   * - ``ss_fastrc``
     - ss, 1.62 V, 85 C, fast
     - -0.011 %
   * - ``ff_slowrc``
     - ff, 1.62 V, -20 C, slow
     - -0.035 %

Note that the bench is an operating point, so the passives enter it only through the extracted
wiring and the last two rows equal their binding corners.

wp_pair_n
---------

An n-channel matched pair drawn as A B B A in one row: each half of MA has two fingers, and MB's four
fingers sit in the middle, so every diffusion next to a dummy is the common source S. The dummies
have their own diffusion because S is not VSS. The bench ``xschem/pair_n_tb.sch`` measures its
offset (see Characterisation below).

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - DA, DB
     - drains of MA and MB
   * - GA, GB
     - gates of MA and MB
   * - S
     - common source
   * - VSS
     - substrate, the p+ ring and the dummies

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
     - Nets (D G S)
   * - MA
     - 8
     - 1
     - 4
     - DA GA S
   * - MB
     - 8
     - 1
     - 4
     - DB GB S

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - area
     - 108.27 um2
     - ``signoff run signoff/primitives.toml`` (``wp_pair_n.area_um2``)
   * - wiring capacitance
     - 10.3 fF
     - the same run (``wp_pair_n.wiring_fF``)

wp_pair_p
---------

The comparator's input pair. It is drawn as A B B A like ``wp_pair_n``, with p-channel units of
two fingers (W = 4, L = 1), so the strip next to each dummy is S and the dummies share the pair's
diffusion. The n-well holds the whole group and its n+ ring on S, so the body of both devices is S.
VSS reaches only the p+ ring outside the well.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
     - Nets (D G S B)
   * - MA
     - 8
     - 1
     - 4
     - DA GA S S
   * - MB
     - 8
     - 1
     - 4
     - DB GB S S

Floating-well bench
~~~~~~~~~~~~~~~~~~~

``xschem/well_tb.sch`` holds S at 1.0 V through a source from VDD, with both gates on S (the pair
off) and both drains at 0.2 V, and prints ``vdd_na``, the current drawn from VDD. The bench lowers
gmin to 1 fS, because the default 1 pS across every junction passes several picoamperes on its own.
A stretch row ``well_leakage`` makes ``signoff`` run the bench, and a goal holds it under 1 nA.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``vdd_na``
   * - tt
     - 7.5e-6
   * - ss_1v62
     - 6.5e-4
   * - ss_1v98
     - 6.5e-4
   * - ff_1v62
     - 6.6e-6
   * - ff_1v98
     - 6.4e-6

At 85 C the figure is the reverse leakage of the drain junctions (0.8 V from the well), which the
kit models the same at ss and ff. The extracted netlist has no n-well to substrate junction, so
that leakage is not in the figure. Note also what the bench cannot see. The cell has no VDD port,
so no diffusion in it can sit on VDD, and if one did, its forward current would flow from VDD into
S and back through the bench's own S source without changing ``vdd_na``. The run
``doc/review_runs/well_dummy_vdd.sp`` shows this at ss, 85 C and 1.98 V: a dummy with its
diffusions on VDD forward-biases with 1.96 mA, and the current from VDD stays at 24 fA in both
cases. A dummy off its ring net is therefore caught by the layout check, not by this bench.

wp_mirror_n
-----------

An n-channel 1:2 mirror. M1 is diode-connected on IIN, and M2 is two units of M1's size placed
on either side of it, so the row reads M2 M1 M2 between the dummies and the output is centred on
the input. Every unit is W = 4, L = 1 in two fingers, as in ``wp_wilson_n``. The bench
``xschem/mirror_tb.sch`` measures it (see Characterisation below).

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
     - Nets (D G S)
   * - M1
     - 4
     - 1
     - 2
     - IIN IIN VSS
   * - M2
     - 8
     - 1
     - 4
     - IOUT IIN VSS

wp_cascode_p
------------

A p-channel cascode current source, the comparator's load. The current source MB is the lower
row and its cascode MC the upper one, each with its own dummies on VDD, in one n-well with an n+
ring on VDD. The cell has no VSS port, so it has no p+ ring. The bench ``xschem/cascode_tb.sch``
measures it (see Characterisation below).

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
     - Nets (D G S B)
   * - MB
     - 4
     - 2
     - 2
     - MID VB VDD VDD
   * - MC
     - 4
     - 2
     - 2
     - OUT VBC MID VDD

wp_switch_n
-----------

An n-channel switch between A and B with a half-width dummy MD on the held side B. MD's source and
drain are both on B and its gate is the complement clock CKB, so when CK falls and CKB rises, MD
takes up about the channel charge that the switch leaves on B. Every device is a one-finger unit
of W = 1, L = 0.15 on its own diffusion (see above), and the switch is two such units in parallel.
It becomes the autozero switch of the MCBS tile.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
     - Nets (D G S)
   * - MS
     - 2
     - 0.15
     - 2 (two units)
     - A CK B
   * - MD
     - 1
     - 0.15
     - 1
     - B CKB B

Injection bench
~~~~~~~~~~~~~~~

``xschem/switch_tb.sch`` drives A from a 0.5 V source and holds B on 50 fF, opens the switch at
100 ns (CK falls and CKB rises, 1 ns edges), and reads B at 290 ns. It does this for the extracted
cell and for ``wp_switch_bare``, a bench-only copy with the dummy removed, which is simulated from
its schematic (``signoff`` notes it as kit devices in no layout). ``injection_ratio`` is the step
with the dummy over the step without it, and the stretch row ``switch_injection`` asks for at most
0.3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step with dummy (mV)
     - Step without (mV)
     - ``injection_ratio``
   * - tt
     - +4.43
     - -20.78
     - 0.213
   * - ss_1v62
     - +1.43
     - -20.06
     - 0.071
   * - ss_1v98
     - +6.51
     - -21.62
     - 0.301 (missed)
   * - ff_1v62
     - +2.33
     - -20.02
     - 0.116
   * - ff_1v98
     - +8.24
     - -20.83
     - 0.396 (missed)

The dummy overcorrects, and more so at the high supply. With A held by a source, more than half of
the switch's channel charge leaves through A during a 1 ns edge, while MD draws its full channel
charge from B, and both grow with the gate swing. The step without the dummy agrees with a hand
figure: half the channel charge, W L C_ox (V_GS - V_T) / 2 with C_ox of about 8.4 fF/um2 and 0.75 V
of overdrive at tt, plus the gate overlap coupling about 0.5 fC once the channel is off, gives
about 1.45 fC or 28 mV on 50 fF against the simulated 20.8 mV. The stretch row stays in
``signoff/pending`` with these figures.

wp_array_2x2
------------

``wp_pair_n`` abutted to itself in all four mirrors (tile 0 as drawn at the bottom left, tile 1
mirrored left to right, tile 2 mirrored top to bottom, tile 3 turned by 180 degrees). The pitch is
the distance between the centre lines of the tile's tap ring (15.77 um by 5.93 um), so neighbours
lay their rings on each other and share them. The tile is one subcell without labels, and the top
cell labels every port again with the tile's index (DA0 to S3) and VSS once. This cell is signed
off on its own because ``signoff`` checks abutment only for row cells.

The layout check
----------------

``make check-layout`` runs ``python -m winplane.check`` over every cell. It takes only the group
membership and polarity from ``build/gds/NAME.json`` and finds everything else in the GDS. A gate
(poly over diffusion) belongs to a group's device when it lies wholly inside that device
instance's bounding box, and the group's gates fall into rows by their vertical extent. The
group's ring is the innermost closed ring of tap with the group's implant (p+ for an n-channel
group, n+ in n-well for a p-channel group) that encloses the group and its end dummies, and its
net comes from klayout.db's layout-to-netlist extraction. A finding names the cell, the group and
what is wrong, and an input that can't be read (missing or garbled GDS or JSON, a device named in
the JSON that is not drawn) ends the check with status 2.

The check holds the layout conventions of the architecture that DRC and LVS do not see, because a
dummy or ring that is missing, misplaced or tied wrong still gives a clean and matching layout.

.. list-table::
   :header-rows: 1

   * - Rule
     - Tolerance
     - Where it comes from
   * - Each row ends in a dummy gate at both ends
     - within 1.5 um, edge to edge
     - our rows: a dummy on its own diffusion sits 0.85 um from the end gate
   * - The dummy has the end gate's W and L
     - exact
     - the architecture's layout conventions
   * - The dummy lies in its row (same diffusion bottom as the end device)
     - less than 5 nm
     - the manufacturing grid (x.1b); anything smaller is an off-grid drawing, which DRC reports
   * - A closed ring encloses the group, and its hole is a rectangle of its own
     - exact
     - a hole that merges with a neighbour's through a cut wall has more than four corners
   * - Every side of the ring carries tap contacts along its length
     - at most 6 um of a side without a licon
     - Magic's latch-up rules LU.2 and LU.3 reach 6 um from a tap contact where the chip's low tap
       density marker is absent. ``winplane.ring`` puts a licon about every 0.35 um.
   * - A p-channel group's gates lie in the n-well that its ring taps, and an n-channel group's
       gates lie in no n-well
     - exact
     - the architecture's layout conventions
   * - An n-well whose ring is not on VDD floats, and a closed p+ ring surrounds it, with tap
       contacts along every side
     - as for the group's ring
     - the architecture's layout conventions
   * - Every dummy's gate, source and drain are on the ring's net
     - exact
     - LVS drops shorted dummies, so it never sees them
   * - No member has its gate, or both its source and drain, on the ring's net
     - exact
     - a dummy shorted to a member

The check leaves the rest to ``signoff``. DRC holds every width, spacing and enclosure, the
latch-up reach from each device to a tap, and the grid. LVS holds the devices and their nets. A
member's source or drain alone on the ring's net is one such net fault. ``wp_mirror_n`` and
``wp_wilson_n`` put their sources on VSS and ``wp_pair_p`` and ``wp_cascode_p`` on their well's
net by design, so the check cannot tell such a short from the design and leaves it to LVS
(``pair_n_dummy_to_source_left_to_lvs`` in ``tests/cases/check.toml``, which the check passes).

The cases in ``tests/cases/check.toml`` are of two kinds. Most are drawn by the test from a
bare group of n-channel devices, and they hold each rule at its limit (a dummy moved up by 4 nm
and by 5 nm, 6.000 um and 6.005 um of a ring side without contacts). The others take a built cell
and give it one defect in code: a ring side stripped of its contacts (``wp_cascode_p`` and a tile
of ``wp_array_2x2``), a dummy moved down with its ties (``wp_wilson_n``, ``wp_cascode_p``), the p+
ring of ``wp_pair_p`` deleted, a 1 um cut through the wall that two tiles of ``wp_array_2x2``
share, the n-well under the devices of ``wp_pair_p`` and ``wp_cascode_p`` deleted while the
ring's own well stays, and li1 from a dummy's gate to a member's gate in ``wp_pair_n``,
``wp_wilson_n`` and ``wp_cascode_p``. The check finds every one of these defects.

Three planted faults prove it in ``signoff``. Each is a patch in ``tests/faults/`` that
``signoff`` applies to a copy of the project before it runs ``make check-layout``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - The check says
   * - ``pair_without_dummies``
     - ``wp_pair_n`` is drawn without its end dummies
     - ``no dummy``
   * - ``pair_without_ring``
     - ``wp_pair_n`` loses the tap diffusion of its ring
     - ``no closed``
   * - ``dummy_off_ring_net``
     - the dummies of ``wp_pair_p`` are tied over the n+ ring to the p+ ring on VSS
     - ``not on the ring net``

All three are caught in ``signoff run signoff/primitives.toml``.

Crossings
---------

The binding corners pair slow with hot and fast with cold. Every primitive bench ran once outside
CI at the other crossings on the extracted cells, with the corners of
``doc/crossings/primitives.toml`` and ``signoff sim doc/crossings/primitives.toml BENCH --corner
NAME``. No case misses, so no ``crossing:`` row is needed. The Wilson figures are in its own
section above. The crossing runs of the injection bench all sit at 1.62 V, where the row is met, so
the misses at 1.98 V are not crossings but binding corners of a stretch row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - ``well.vdd_na``
     - ``switch.injection_ratio``
   * - ``ss_1v62_cold``
     - ss, 1.62 V, -20 C, slow
     - 6.6e-6
     - 0.053
   * - ``ff_1v62_hot``
     - ff, 1.62 V, 85 C, fast
     - 6.6e-4
     - 0.125
   * - ``ss_fastrc``
     - ss, 1.62 V, 85 C, fast
     - 6.5e-4
     - 0.071
   * - ``ff_slowrc``
     - ff, 1.62 V, -20 C, slow
     - 6.6e-6
     - 0.116

Characterisation
----------------

The specification holds only the Wilson mirror's ratio, at five corners and without mismatch. A
designer picks a mirror, a source or a pair by more than that, so every matched group has a
characterisation bench of its own. ``make datasheet`` runs them outside CI on the extracted cells,
at the corners and crossings of ``doc/datasheet/primitives.toml`` and over 40 and 300 mismatch
samples at tt (11 min 17 s on eight cores). These are datasheet figures and not rows of the
specification, so nothing here gates CI.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cell
     - Conditions
     - Prints
   * - ``wilson`` (``xschem/wilson_tb.sch``)
     - ``wp_wilson_n``
     - 25 nA into IIN from an ideal source, IOUT at half the supply
     - ``ratio_error_pct``
   * - ``wilson_sweep`` (``xschem/wilson_sweep_tb.sch``)
     - ``wp_wilson_n``
     - 25 nA into IIN through a p-channel mirror from VDD (W = 4, L = 2), as the pair's drain
       feeds it in the comparator, and IOUT swept from 0 V to the supply in 5 mV steps
     - ratio error, V_GS of M2, n U_T, output resistance, the compliance window and IIN at its
       lower edge
   * - ``mirror`` (``xschem/mirror_tb.sch``)
     - ``wp_mirror_n``
     - 25 nA into IIN, IOUT at half the supply and then swept
     - ratio error, V_GS, n U_T, output resistance
   * - ``cascode`` (``xschem/cascode_tb.sch``)
     - ``wp_cascode_p``
     - 25 nA drawn through MBR and MCR, a copy of MB and MC finger by finger, with VBC 0.45 V
       below VB, and OUT at half the supply and then swept
     - error of the output current against the reference, V_SG, V_SD of MB, n U_T, output
       resistance
   * - ``pair_n``, ``pair_p`` (``xschem/pair_n_tb.sch``, ``xschem/pair_p_tb.sch``)
     - ``wp_pair_n``, ``wp_pair_p``
     - 50 nA tail, GA at half the supply and both drains held there (GA 0.2 V lower and the
       drains at 0.3 V for the p-channel pair)
     - ``offset_mv``
   * - ``array`` (``xschem/array_tb.sch``)
     - ``wp_array_2x2``
     - every tile as in ``pair_n``, one tile's GB swept at a time while the others sit balanced
     - ``offset0_mv`` to ``offset3_mv``

``mirror_sweep`` and ``cascode_sweep`` run the decks of ``mirror`` and ``cascode`` again with the
sweep's post script. The sweeps run at the corners only, because the post script reads the
compliance against the hand ratio and under mismatch a sample's ratio can miss it by more than 2 %
at every voltage.

Compliance moves with the current, because V_GS and the saturation voltage do, so the three
sweeps also run at 5, 25, 40 and 100 nA (``signoff sim --at iin=5n,25n,40n,100n``, ``iref`` for the
cascode). That spans what the blocks use: 25 nA is the benches' own current and 40 nA is what each
side of the comparator's Wilson mirror carries from its 80 nA tail. The step that reads n U_T is
10 % of the current either way at every current. The mismatch benches stay at the currents in the
table.

Offset
~~~~~~

The offset is the differential input GA - GB at which both drain currents are equal. The bench
finds it in the same run by a DC sweep of GB around GA in 0.1 mV steps and a measure at the
crossing. A test plants 3 mV on MA's gate in a copy of the bench and reads -3 mV back within
0.05 mV. The extraction carries wiring capacitance but no resistance, so a DC bench sees no
systematic offset in these symmetric layouts, and every corner reads 0.000 mV.

Mismatch and the Pelgrom figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's continuous models, which ``signoff`` simulates, draw one random threshold shift for
every transistor instance, with a sigma of A_VT G(W, L)/sqrt(W L m). A_VT is 3.356 mV um for
``nfet_01v8`` and 5.856 mV um for ``pfet_01v8``. G is a geometry factor that is 1.18 for the nfet's
fingers of W = 2, L = 1 and 1 for the pfet. The oxide term of the models is commented out, so they
have no current-factor mismatch. Magic extracts every finger as a transistor of its own, so a
device of n fingers averages n draws. ``winplane.pelgrom`` reads both constants from the kit's
files.

A current copied from one device to another moves by dI/I = (g_m/I) dV_T, and in weak inversion
g_m/I is 1/(n U_T). Each bench measures I/g_m as the slope of V_GS against ln I, and reads 38.2 mV
for the nfets at 25 nA and 57.5 mV for the cascode's pfets, which run nearer moderate inversion. A
pair's offset is the threshold difference itself. At 300 samples every simulated sigma lies within
10 % of its hand figure. At 40 samples the 1:2 mirror reads 8.22 % against 6.35 % by hand, which is
2.6 times the scatter that a 40-sample sigma has (about 1/sqrt(2 (n - 1)), 11 % at 40 samples and
4 % at 300), and its 300-sample figure is 6.64 %. A test holds every sigma within a factor of 1.5 of
its hand figure, either way, which a factor of 2 fails.

Compliance and output resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The compliance is the range of output voltage over which the ratio error stays within the
specification's 2 %, read by ``winplane.sweep`` from the sweep. It is the run of sweep points inside
the limit that holds the least error, with each edge interpolated at the limit. A device in weak
inversion loses 2 % of its current at a drain voltage of U_T ln 50 (3.9 U_T, 0.10 V at 27 C), and the
hand figure of each cell is built from that. At the benches' 25 nA:

- The Wilson mirror holds its ratio down to 2.1 mV to 3.2 mV above M2's V_GS. The hand range runs from
  V_GS (below it M3 would have to conduct backwards) to V_GS plus 3.9 U_T (M3 still saturated).
  The sweep lands near the bottom, because the loop lifts M3's gate by 0.10 V to 0.12 V as M3
  leaves saturation, which the p-channel feed allows. The compliance is 0.35 V to 0.50 V across the corners,
  highest at the slow cold crossing.
- The 1:2 mirror is exact only where its output sits at its input's V_GS. Its output resistance of
  about 0.1 GOhm at 54 nA gives an Early voltage near 6 V, so the ratio moves by about 1.7 % for
  every 0.1 V, and it holds 2 % only within about 0.09 V of V_GS. The hand window is V_GS plus or
  minus 2 % of the Early voltage. At half the supply the mirror is 6.9 % to 11.5 % high, which is
  why the comparator uses the Wilson.
- The cascode source holds its current up to 0.124 V to 0.134 V below the supply. MB sets the
  current as long as it keeps 3.9 U_T, while MC may drop into triode. The hand range runs from both
  devices saturated (VDD - 7.8 U_T) to MB alone (VDD - 3.9 U_T). The bench biases MB at a V_SD of
  0.36 V, which the output does not need once MC is allowed into triode.

Against the input current, at tt from 5 nA to 100 nA:

- The Wilson mirror's compliance follows M2's V_GS, which rises by n U_T ln 20 (0.115 V) from
  0.372 V to 0.487 V. It stays 0.9 mV to 3.8 mV above V_GS at every corner and current. The
  tightest figure of the nine corners and four currents is 0.548 V, at the slow cold crossing and
  100 nA. At 40 nA it is 0.515 V at the same corner.
- The 1:2 mirror's window moves up with V_GS, from 0.291 V to 0.456 V at 5 nA to 0.391 V to
  0.584 V at 100 nA. Its output resistance falls as 1/I, so its Early voltage stays near 6 V and the
  window keeps its width of 0.16 V to 0.19 V.
- The cascode source holds its current up to 1.674 V at 5 nA and 1.662 V at 100 nA. Its pfets drift
  toward moderate inversion (n U_T from 52 mV to 58 mV), so MB needs a little more V_SD and the edge
  falls by 12 mV. The hand bracket does not depend on the current, and every figure stays inside it.

The hand bracket of each mirror is worked at each current from that run's own V_GS and output
resistance (the cascode's from the supply and temperature alone), and the datasheet gives it beside
every figure. Every measured figure of the three cells lies inside its
bracket at every corner and current. The output resistance of both mirrors falls as 1/I, from 50 GOhm
at 5 nA to 2.9 GOhm at 100 nA for the Wilson.

The output resistance is read twice, from the ac current at 1 Hz with the output at half the supply
and from the slope of the sweep over 0.1 V around the same point. At every corner and current the two
agree within 2 % for both mirrors and within 4.7 % for the cascode source, whose 130 GOhm to 460 GOhm
moves the output current by only picoamperes over the 0.1 V. A test holds them within 5 %.

Sizing a group for a target sigma
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The current mismatch of a mirror is (g_m/I) A_VT G sqrt(1/(W_1 L_1) + 1/(W_2 L_2)). In weak
inversion g_m/I is at its largest, so at these currents the sigma falls only with the square root of
the gate area. For the Wilson to hold 2 % at 3 sigma (a sigma of 0.67 %), M1 and M2 would need about
1090 um2 of gate against 12 um2 today, with the number of W = 2, L = 1 fingers scaled up so that G
stays as it is. That is six times the whole cell today. The other lever is the inversion level. A
longer and narrower device at the same current runs at a larger I/g_m, so its current moves less
for the same threshold shift. The cascode's pfets at W/L = 2 already run at 57.5 mV against the
nfets' 38.2 mV. A pair's offset in these models depends only on its gate area. The last column of
the summary below gives the gate area that each mirror and source would need, for the cascode
source with its reference device scaled alike.

Figures
~~~~~~~

The tables below are written by ``python -m winplane.datasheet render`` from
``doc/datasheet/figures.csv`` (written by ``make datasheet``), the kit's mismatch constants and the
schematics. The summary picks the worst corner of the nine.

.. include:: primitives_datasheet.rst
