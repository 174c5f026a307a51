Winplane primitives
===================

The Release 1 cells are small analog building blocks drawn with the kit's own devices. Magic draws
each transistor (``sky130_fd_pr__nfet_01v8`` here) with its top gate contacts only, and klayout.db
places the devices in rows, wires them and closes a p+ tap ring around them. This datasheet covers
the two cells built so far, ``wp_wilson_n`` and ``wp_pair_n``. The other five cells of Release 1
are listed in ``signoff/pending``.

How a cell is drawn
-------------------

Devices sit in rows with their diffusion bottoms aligned. Two neighbours share their end strip
(one source or drain contact column) when the facing strips are on the same net. Otherwise their
diffusions keep the 0.27 um spacing, and one n+ implant is drawn over the whole row so that the
gaps do not break the implant spacing rule.

Every row of a matched group ends in a single-finger dummy of the group's finger width and length
at both ends. The dummy's gate pad and both of its strips are joined on li1, and an li1 jumper takes
them to the ring, so every dummy terminal is on the ring's net (VSS). LVS drops these shorted
devices, which is why the schematics carry no dummies.

Wiring runs on channels. The source and drain strips of a row drop on met1 stubs to met2 tracks
below the row, and the gate pads are joined by a met1 bar and rise to met2 tracks above it. A net
that has tracks in more than one channel gets a met1 column on the left side of the cell. Tracks
of the ring's net end on the ring. Ports are labelled on their first met2 track, and VSS on the
ring's met1.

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
have their own diffusion because S is not VSS.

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

Not yet measured
----------------

No bench measures ``wp_pair_n`` yet, so it has no crossing runs either, and no layout picture is
built.
