Layout
======

lacvt is drawn by ``layout/draw.py`` from the kit's PCells, one unit finger a
PCell, with straight routing on fixed tracks. ``layout/arrays.py`` holds the
arrangement of every array, and changing a row there is the way to change the
drawing. Run ``make layout`` to write ``build/gds/vt0_core.gds``,
``build/gds/vt0_buffer.gds`` and ``build/gds/lacvt.gds``. The GDS is built,
never committed. ``make layout-pictures`` redraws the pictures in this folder.

Floorplan
---------

Each leaf is a stack of device rows. Every row holds single-finger devices of
one orientation, with the source on the left, a substrate or well tie along
its top edge, a gate channel below it and a source-and-drain channel above
it. Each channel carries one Metal3 track for every net that the row touches,
and Metal2 stubs drop onto those tracks. The tracks run left to one Metal4
trunk for each net, and the leaf's ports are labelled on their trunks.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um^2)
     - Contents, bottom to top
   * - vt0_core
     - 480.4 x 355.1
     - 170 555
     - cell 1 and the follower diodes, clamp pair, cell 2 (five rows),
       amplifier stacks (two rows), clamp-drain diode stacks (two rows),
       cascodes, followers and start-up NMOS, PMOS mirror, start-up PMOS,
       then the MIM capacitors Cba, Cbb, Cbc, Cs, Cc1 and Cc2
   * - vt0_buffer
     - 202.3 x 51.1
     - 10 349
     - NMOS mirror, input pair in its own well on cs, tail
   * - lacvt
     - 480.4 x 414.4
     - 199 086
     - vt0_core, a channel of five Metal3 tracks (vbp, vdd, vss, vt0, out),
       vt0_buffer placed 40 um to the right above it

The areas are the ``area_um2`` figures of the lvs check in the
``make check`` run named in the README. The core trunks end at its top edge
and the buffer trunks at its bottom edge, so that the top cell joins them in
the channel between the two leaves. There, vbp_amp is tied to vbp, the buffer
inp to vt0 and inn to out. The top cell labels vdd, vss and out on its
channel tracks.

Matching
--------

Every matched array is one row or a set of rows of identical unit fingers,
with a dummy at each end whose terminals all sit on the well or substrate
net. In the tables a letter is one finger, read left to right, and D is a
dummy.

.. list-table::
   :header-rows: 1

   * - Array
     - Unit (W/L, um)
     - Arrangement
   * - Cell 1 (M1, M2)
     - 6/20
     - D 2 2 2 1 1 2 2 2 D, with 1 for M1 and 2 for M2
   * - Follower diodes (D1, D2)
     - 6/20
     - D B B A B B B D beside cell 1, with A for D1 and B for D2
   * - Clamp pair (Mc1, Mc2)
     - 6/20
     - D A B A B A B B A B A B A D, mirror symmetric
   * - Cell 2 (M3, M4, M4t)
     - 6/20 (M4t 3/20)
     - five rows of fourteen fingers between dummies, M3 at slots 3 and 10
       of rows 1, 3 and 5, at 2, 6 and 11 of row 2 and at 2, 7 and 11 of row
       4 (counted from 0), M4t at slot 6 of row 3, M4 elsewhere; M3's
       centroid is the array's in both directions
   * - Amplifier stacks (Ma1 to Ma4, Mb1 to Mb4)
     - 6/20
     - two rows, each level of the two stacks as A B B A A B B A
   * - Clamp-drain diode stacks (Dn1, Dn2)
     - 4/20
     - as the amplifier stacks
   * - PMOS mirror
     - 6/30
     - D P2a Pc1a Pc2a P4a Paa Pba Pbb Pab P4b Pc2b Pc1b P2b D, so that
       every pair is symmetric about the row's centre
   * - Buffer pair (MB1, MB2)
     - 10/2
     - D A B B A D in a well of its own tied to cs, the common source
   * - Buffer tail (MB5)
     - 6/30
     - D MB5 MB5 MB5 MB5 D
   * - Buffer mirror (MB3, MB4)
     - 3/10
     - D MB3 MB4 D

The core's cascodes, followers, current limiter and start-up devices share
one row without dummies, with K2 beside K4 and Ka beside Kb.

The schematic draws multi-finger devices with ``ng``. LVS merges the
parallel fingers of the layout, and the extracted netlist that signoff
simulates keeps every finger as its own device, so each finger gets its own
mismatch draw.

Parasitics that matter
----------------------

Cb is drawn as three plates (Cba, Cbb and Cbc, 66.4 um square) because one
MIM device may not exceed 5625 um^2. Its top plate is on vbp, because a
bottom plate on vbp put 0.2 pF from vbp to the substrate and cost about 10 dB of
supply rejection at 1 kHz (see the design notes). The vdd wells of the PMOS
rows reach under their gate channels and under the capacitor channel, so
that the vbp tracks face vdd rather than the substrate. In every channel the
vdd track is the lowest, with vss or an empty track beside it, so that no
signal track runs next to the supply. vt0 runs between vss and vx1 in the
core's trunks and between vss and out in the top channel.

Pictures
--------

.. image:: layout_lacvt.png

.. image:: layout_vt0_core.png

.. image:: layout_vt0_buffer.png
