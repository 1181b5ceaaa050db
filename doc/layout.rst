Layout
======

lacvt is drawn from the kit's PCells, one PCell for each finger. The drawing
reads every transistor and capacitor from the leaf netlists that xschem
writes, so a change of size or finger count in a schematic reaches the
layout without an edit. ``layout/arrays.py`` holds only the placement, which
is a list of bands for each leaf, each band a row of blocks, each block a set
of device groups named by their instance names. ``layout/draw.py`` turns that
into rows, routing and capacitors, and ``layout/abstract.py`` writes the LEF
abstract of the top cell.

You build the drawing with ``make layout``, which needs ``make netlist``
first. It writes ``build/gds/vt0_core.gds``, ``build/gds/vt0_buffer.gds``,
``build/gds/lacvt.gds`` and ``build/lef/lacvt.lef``, and for the PMOS
monitor lacvtp ``build/gds/vt0p_core.gds``, ``build/gds/vt0p_buffer.gds``,
``build/gds/lacvtp.gds`` and ``build/lef/lacvtp.lef``. The GDS and the LEF
are built, never committed. ``make layout-pictures`` redraws the pictures at the
end of this guide.

Units and chains
----------------

Every finger of the schematic becomes one unit, a one-finger PCell with the
finger width W/ng and the length of its device. Long devices are series
stacks in the schematic (XM2_1 and XM2_2 with the inner node m2_n1, for
example), and the units of one finger of a stack are placed side by side as a
chain, sharing the diffusion strip of their inner node. A stack with ng
fingers gives ng chains. Where the inner node belongs to one chain alone, the
shared strip is the whole connection. Where several chains share it, the
strip also gets a track like any other net. LVS sees the units of one stack
level as parallel fingers and merges them, so each level keeps the W, L and
ng of the schematic.

The finger sizes at the time of writing are listed below. The drawing always
follows the netlist, so treat this table as a guide and the netlist as the
reference.

.. list-table::
   :header-rows: 1

   * - Devices
     - Finger W/L (um)
     - Chain
   * - M1, M2, M3, M4, Mc1, Mc2
     - 6/10
     - two units
   * - M4t
     - 8/10
     - two units
   * - D1
     - 3.9/10
     - two units
   * - D2
     - 6.45/10
     - two units
   * - Ma1 to Ma4, Mb1 to Mb4
     - 4.95/10
     - two units
   * - Dn1a to Dn2d
     - 3.8/10
     - two units
   * - P2, P4
     - 6/10
     - three units
   * - Pc1, Pc2
     - 7.2/10
     - three units
   * - Pa, Pb
     - 3.6/10
     - three units
   * - Mk
     - 10/10
     - two units
   * - MB5
     - 5.4/10
     - three units
   * - MB1, MB2
     - 10/4
     - single
   * - MB3, MB4
     - 3/7.5
     - two units

Finger widths are drawn on a 10 nm grid, so that half a finger width, where
the drawing centres a contact or a pad, stays on the 5 nm drawing grid. Every
finger width of the schematic lies on that grid, so the drawing has the
schematic's sizes exactly. A width off the grid would be drawn at the nearest
grid step, well inside the LVS size tolerance.

Every unit has L and finger W of at most 10 um. The test of the plans checks
that, and it checks that every transistor and capacitor of both netlists is
placed exactly once.

Floorplan
---------

Each leaf is a stack of bands. A band holds one device type in one well, so
the NMOS bands sit on the substrate (vss) and each PMOS band has an n-well of
its own, tied to vdd or, for the buffer's input pair, to cs. Bands of a
different well are 3 um apart. Within a band the blocks stand side by side,
and a block's rows run across the band. Every row has its gate contacts below
the devices and a substrate or well tie along its top edge.

The routing uses three layers. A Metal2 stub rises from each gate contact and
each source or drain strip to a Metal3 track that runs over the row itself.
A net that several rows use also gets a Metal4 trunk that crosses the whole
leaf, and every track of that net reaches every trunk of it. Nets whose spans
along a row, trunks included, do not meet share one track. A row is as tall
as its widest unit needs, or as its tracks need where they are more, so the
rows need no routing channels of their own.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Bands, bottom to top
   * - vt0_core
     - 176.5 x 223.8
     - cell 2, the amplifier stacks one level a row, the clamp-drain diode
       stacks beside a column of the kick device Mk and the start-up and
       follower NMOS, cell 1 beside the clamp pair and the follower diodes,
       then the PMOS band with the mirror beside the start-up PMOS, and the
       amplifier load
   * - vt0_buffer
     - 100.5 x 30.3
     - tail, input pair in its cs well, NMOS mirror
   * - lacvt
     - 176.5 x 261.4
     - vt0_core, a channel of five Metal3 tracks, vt0_buffer

The top cell covers 46 135 um^2, the ``lacvt.area_um2`` figure of the lvs
check (``signoff run signoff/lacvt_top.toml --only drc,lvs,lef,goals`` at
a870513), against a goal of at most 80 000 um^2. The core covers 39 501 um^2
and the buffer 3 050 um^2.

Capacitors
----------

The MIM capacitors stand over the transistor arrays, between Metal5 (bottom
plate) and TopMetal1 (top plate), because the arrays route on Metal1 to
Metal4 only. They are packed in shelves, largest first, across the core's
width. Each bottom plate drops onto a trunk of its net through Via4. Each top
plate reaches down through a TopMetal1 tab to a Metal5 island beside the
plate, and the island drops onto its net's trunk. The trunks of the plate
nets are placed under the plates for that reason.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Side (um)
     - Top plate
     - Bottom plate
   * - Cba, Cbb, Cbc
     - 66.4
     - vbp
     - vdd
   * - Cs
     - 30
     - ncs
     - vss
   * - Cc1
     - 30
     - nd2
     - vt0
   * - Cc2
     - 30
     - nd4
     - vg2

Cb is split into three plates because one MIM device may not exceed
5625 um^2. Its top plate is on vbp and its bottom plate on vdd, so the vdd
plate shields vbp from the arrays below and from the substrate.

Matching
--------

Each matched block is a two-dimensional common-centroid grid of chains. Every
chain has a partner at the position mirrored through the block's centre,
and the groups are interleaved in proportion to their size. A group with an
odd number of chains puts one in the centre slot if the grid has one, and
pairs it with another odd chain otherwise. Empty grid slots become dummies at
the corners, with the width most common in the block, so that a single wider
unit such as M4t sets the height of its own row alone. Every block row ends
in a dummy on each side, with the width of the unit next to it, a 1 um gate,
and every terminal on the band's well or substrate net.

.. list-table::
   :header-rows: 1

   * - Block
     - Groups
     - Rows
   * - Cell 1
     - M1, M2
     - 4
   * - Cell 2
     - M3, M4, M4t
     - 9
   * - Clamp pair
     - Mc1, Mc2
     - 4
   * - Follower diodes
     - D1, D2
     - 3
   * - Amplifier stacks
     - Ma1 against Mb1, and so on to Ma4 against Mb4
     - 1 for each level
   * - Clamp-drain diode stacks
     - Dn1a against Dn2a, and so on to Dn1d against Dn2d
     - 2 for each level
   * - PMOS mirror
     - P2, Pc1, Pc2, P4
     - 2
   * - Amplifier load
     - Pa, Pb
     - 1
   * - Buffer input pair
     - MB1, MB2
     - 1
   * - Buffer mirror
     - MB3, MB4
     - 1

The amplifier and clamp-drain stacks are matched one level at a time. Each
level is a common-centroid grid of its own, and the grids of the four levels
are stacked in one block, so every level has the centroid of its partner and
the whole stacks do too. A row then carries the nets of its own level alone,
which keeps it as low as its devices. M4 has an odd number of chains and M4t
has one, so the two share a mirrored pair of slots, and the centroid of M4
with M4t is that of M3. The start-up devices and the kick device Mk are
placed row by row as the plan lists them, with no dummies. The buffer tail
MB5 is placed in a plain row with dummies at both ends, at the bottom of the
buffer, across the top channel from the core's PMOS band whose mirror it
copies.

Changing the plan
-----------------

A group key names the devices whose instance name, without the X and the
stack suffix, equals the key or the key followed by one letter or digit. The
key P2 takes P2a and P2b, Pa takes Paa and Pab, and an exact key such as M4t
wins over M4. A block made with ``tiers`` takes a list of levels, each a list
of groups, and stacks one common-centroid grid for each level. A block with
the pattern ``rows`` places each of its groups as one row, in the order
given. If you add a device to a schematic, add its key to a block in
``layout/arrays.py``. A device that no key takes, or a key that names no
device, stops the drawing and fails the tests.

PMOS monitor leaves
-------------------

The leaves of lacvtp, ``vt0p_core`` and ``vt0p_buffer``, are drawn by the
same code from their own plans in ``layout/arrays.py``. Every matched PMOS is
a set of 6 um by 10 um unit fingers. Every NMOS ratio copy and the
amplifier mirror is a chain of four 24 um by 10 um units, and the amplifier
inputs and the clamp diodes are chains of two, each unit of four 6 um
fingers. The MIM capacitors
stand over the arrays as in ``vt0_core``. Cba and Cbb (66.4 um, top plate
vbn, bottom plate vss) share the first shelf, and Cs (30 um, top plate vdd,
bottom plate ncs) sits on the second.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Bands, bottom to top
   * - vt0p_core
     - 171.9 x 255.0
     - NMOS ratio copies with the amplifier mirror, the cascodes beside the
       start-up NMOS, cell 2, cell 1 beside the clamp pair and its diodes,
       the K1 branch beside the amplifier inputs and the start-up PMOS, and
       M14p in its own well
   * - vt0p_buffer
     - 71.0 x 30.4
     - tail, input pair in its cs well, NMOS mirror
   * - lacvtp
     - 171.9 x 293.7
     - vt0p_core, a channel of six Metal3 tracks, vt0p_buffer

.. list-table::
   :header-rows: 1

   * - Block
     - Groups
     - Rows
   * - Cell 2
     - M3p, M4p
     - 9
   * - Cell 1
     - M1p, M2p
     - 3
   * - Clamp
     - Mc1p, Mc2p, Dp1, Dp2
     - 4
   * - Ratio copies
     - N2, N4, Nc1a with Nc1b, Nc2a with Nc2b, N14, Na, Nb
     - 12
   * - Cascodes
     - Kn2, Kn4, Knc1a with Knc1b, Knc2a with Knc2b, Kn14
     - 1
   * - K1 branch
     - M13p, M12p
     - 1
   * - Amplifier inputs
     - Pa, Pb
     - 2
   * - K1 output
     - M14p
     - 1
   * - Buffer input pair
     - MB1, MB2
     - 1
   * - Buffer mirror
     - MB3, MB4
     - 1

M14p has its n-well on its source vt0p, so it is placed in a band of its
own whose well tie is on vt0p, above the K1 branch. M1p has five fingers, so
one of its units takes the centre slot of cell 1. Kn2, Kn4 and Kn14 are single
units, so one takes the centre of the cascode row and the other two share a
mirrored pair of slots. Every device of the buffer has an odd number of
chains, so its pairs are matched to within one slot.

The start-up devices Nk and Mdis are 0.15 um wide. Below 0.3 um the kit's
PCell draws a dogbone, with 0.3 um contact pads at both ends and the gate
30 nm further in. Such units are placed on a pitch of L + 0.44 um instead of
L + 0.38 um, and their gate contact reaches up to the shorter gate end.
The drawn leaves carry no estimated wire loads in their schematics, as in
lacvt, because LVS refuses such ideal elements and the extraction gives the
real loads. The drawing stops on one, as on any model it cannot place.

The top cell lacvtp is put together like lacvt. Its channel carries vbn,
vbp, vdd, vss, vt0p and out, bottom to top, where the core's vbn_amp is tied
to vbn, the buffer's inp to vt0p and its inn to out. Its pins vdd, vss and
out are on Metal3 at the left edge, as in lacvt, and ``make layout`` writes
its LEF abstract the same way. It covers 50 490 um^2 (``make layout``), within
the 80 000 um^2 goal of its configuration.

Top cell and pins
-----------------

The core's ports leave its top edge on their first trunk, and the buffer's
ports leave its bottom edge. The top cell joins them on a channel of five
Metal3 tracks (vbp, vdd, vss, vt0 and out), where vbp_amp is tied to vbp, the
buffer's inp to vt0 and its inn to out. The tracks of the three ports run on
to the cell's left edge, where they are labelled as pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - LEF use
   * - vdd
     - Metal3
     - left
     - POWER
   * - vss
     - Metal3
     - left
     - GROUND
   * - out
     - Metal3
     - left
     - SIGNAL

``make layout`` writes ``build/lef/lacvt.lef`` from the drawn shapes. It is a
CLASS BLOCK macro with the cell's size, one rectangle for each pin on Metal3,
and obstructions over the extent of every metal from Metal1 to TopMetal1,
cut back around the pins.

Checks
------

You check the drawing with these commands, from the project's root.

.. code-block:: sh

   signoff run signoff/vt0_core.toml --only drc,lvs -j 3
   signoff run signoff/vt0_buffer.toml --only drc,lvs -j 3
   signoff run signoff/vt0p_core.toml --only drc,lvs -j 1
   signoff run signoff/vt0p_buffer.toml --only drc,lvs -j 1
   signoff run signoff/lacvtp_top.toml --only drc,lvs,lef,goals -j 1
   signoff run signoff/lacvt_top.toml --only drc,lvs,lef,goals -j 3
   signoff run signoff/lacvt_top.toml --only faults -j 3

The last one plants a fault that ties the input pair's well to vdd, which
LVS of the top cell must catch.

Pictures
--------

.. image:: layout_lacvt.png

.. image:: layout_vt0_core.png

.. image:: layout_vt0_buffer.png
