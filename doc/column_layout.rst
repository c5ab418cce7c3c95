Column layout
=============

One column of Tapox is drawn by the Magic Tcl script ``layout/tapox_column.tcl``. Every device is
placed by the kit's own generator (``magic::gencell sky130::...``) and wired by explicit
coordinates. The script draws each leaf block as a cell of its own, then the column frame that
places the blocks, runs the word lines, the bitline, the supplies and the control lines, and leaves
room for the sense blocks. The precharge is drawn as a cell of its own but not yet placed in the
frame; the preamp and latch are not drawn yet. ``make layout`` writes every
cell from scratch into build/mag and build/gds. The GDS files and ``build/gds/tapox_column.regions``
(the reserved areas) are never committed. ``doc/tapox_column.png`` shows the frame with the reserved
areas in grey.

.. image:: tapox_column.png
   :width: 160px

Each block has its own script, ``layout/tapox_<block>.tcl``, with one procedure
``draw_<block>``. ``layout/lib.tcl`` holds the geometry helpers. Its ``device`` procedure places a
generator cell with its centre at a given point and reads the generated cell back, so the blocks
can wire to the real contact columns, gate contacts and guard-ring segments without repeating the
generator's rules. Note that the generator's ``w`` is the width of one finger, while the
schematics give the total width, so a device of W 14 with nf 2 is generated with w 7.

Drawn blocks
------------

Every device has its own guard ring, tied to VSS (VDD for a PMOS) through metal1 straps. Equal
devices side by side in an inverter row share one side of their rings.

.. list-table::
   :header-rows: 1

   * - block
     - size (um)
     - contents
   * - tapox_bitcell
     - 5.8 by 6.5
     - cascode nfet_g5v0d10v5 (W 3.73, L 0.5) on the left, fuse nfet_01v8 (W 0.42, L 0.15, source
       and drain on FN) on the right, 1 um outside the cascode's ring so that the thick-oxide
       marker that Magic writes around the cascode never reaches the fuse
   * - tapox_prog
     - 6.5 by 10.1
     - pull-down of W 14 in two fingers with its drain under the bitline, inhibit PMOS beside it
   * - tapox_clamp
     - 18.7 by 9.2
     - clamp follower between two dummies, transmission gate to SN, CLE inverter
   * - tapox_refbranch
     - 27.0 by 57.4
     - two replica clamps on the clamp row, two replica cascodes, the 15-finger dummy load, and the
       references RN (W 0.69, 12 segments) and RV (W 1.41, 3 segments) above them
   * - tapox_precharge
     - 15.9 by 16.45
     - follower MD under X, the SN reset (MRN, MRP) and hold (MHN, MHP) switches beside SN, the
       3 um hold capacitor CH on the left, and the two delay chains in two inverter rows below

The clamp follower and its two replicas are each drawn as three fingers of L 1 in one diffusion,
the device in the middle and a dummy on each side whose gate, source and drain are tied to the
neighbouring column of the device. They sit on the same row with the same orientation, ring and
rails, so the cell clamp and the replicas see the same surroundings. The replica cascodes are the
bit cell's cascode with the same generator parameters. LVS drops the dummies because all their
terminals are on one net. They remain in the extracted netlist as junction capacitance on BL, X,
SRN, SRV, BN and BV.

The references are bent by the generator (``snake 1``). Its ``l`` is the length of one segment, and
Magic extracts a little less than the sum of the segments, so the segment lengths are trimmed until
the extracted lengths equal the schematic's: 12 segments of 35.51 um give 425.01 um, and 3 segments
of 28.62 um give 85.2 um.

The delay chains of the precharge are drawn with ``inverter_row`` from ``layout/lib.tcl``. Each
inverter has its PMOS above its NMOS with the gate contacts facing each other, the PMOS rings
aligned on a VDD rail at the top of the row and the NMOS rings on a VSS rail at the bottom. Equal
neighbours share one side of their rings, unequal ones abut. ``link`` joins an output to the next
gate between the gate contacts, in either direction along the row.

Floorplan
---------

Coordinates are in um from the lower left corner of the column. The column is 48.0 um wide and
216.0 um high (10,368 um2). Eight columns abut at a pitch of 48.0 um, and every horizontal line
ends exactly at the column's edges so that it joins its neighbour.

.. list-table::
   :header-rows: 1

   * - part
     - x
     - y
     - origin of the cell
   * - bit cell of word k (k = 0 to 15)
     - 3.095 to 8.895
     - 112.0 + 6.5 k, 6.5 high
     - (3.095, 112.0 + 6.5 k)
   * - tapox_prog
     - 2.45 to 8.96
     - 63.4 to 73.4
     - (4.2, 68.4)
   * - tapox_clamp
     - 1.9 to 20.6
     - 54.0 to 63.1
     - (4.2, 59.0)
   * - tapox_refbranch
     - 20.6 to 47.6
     - 54.0 to 111.3
     - (21.2, 59.0)
   * - tapox_precharge
     - 1.2 to 17.1
     - 37.65 to 54.1
     - (0, 0), drawn in column coordinates
   * - latch, reserved
     - 1.2 to 17.1
     - 7.5 to 37.15
     -
   * - preamp, reserved
     - 17.6 to 48.0
     - 7.5 to 53.6
     -
   * - control channel
     - 0 to 48.0
     - 0 to 7.0
     -

The area left of the reference branch between the program block and the array (x 1.2 to 20.6,
y 74 to 111) holds only the bitline. The word lines start above the reference branch, so no
switching line crosses the references.

Horizontal lines, from one edge of the column to the other:

.. list-table::
   :header-rows: 1

   * - net
     - layer
     - centre y
     - width
   * - VSS, VDD
     - metal3
     - 0.6, 2.0
     - 1.0
   * - STB, SETTLE, RANGE, PRE, VMID
     - metal3
     - 3.2, 4.0, 4.8, 5.6, 6.4
     - 0.5
   * - VSS, VDD (clamp row)
     - metal3
     - 54.6, 55.4
     - 0.5
   * - CLE, VCLN
     - metal3
     - 60.0, 62.4
     - 0.5
   * - VRL
     - metal3
     - 111.2
     - 0.5
   * - VSS of word k
     - metal1
     - 112.42 + 6.5 k
     - 0.23
   * - FGk, WSk
     - metal3
     - 116.0 + 6.5 k, 117.39 + 6.5 k
     - 0.5

Vertical lines:

.. list-table::
   :header-rows: 1

   * - net
     - layer
     - centre x
     - y
   * - PD, INHB
     - metal2, 0.26 wide
     - 0.4, 0.9
     - 0 to 63.9, 0 to 73.9
   * - BL
     - metal2, 0.26 wide
     - 4.2
     - 57.5 to 216.0, the part below 63.0 inside the clamp
   * - VDD, VSS straps
     - metal4, 1.2 wide
     - 8.7, 10.5
     - 0 to 216.0

The straps reach the channel and clamp-row rails through via3, and each word's VSS rail and the
program block's supplies through stacked vias. PD and INHB leave the column at its lower edge
towards the sequencer, and FNk is a metal2 label on the bit cell's fuse node at (6.095,
115.25 + 6.5 k).

Connecting the sense blocks
---------------------------

The precharge, preamp and latch are drawn as cells of their own with the helpers in
``layout/lib.tcl``, one script a block, and added to the cell list of the column script and of
signoff/column.toml. They must follow these rules:

* Each block stays inside its reserved area and uses metal1 to metal3. Metal4 is free for them
  except the two supply straps.
* The sense nets end on metal2 at the lower edge of the clamp row (y 54.1): X at x 8.4, SN at
  x 13.8, SRN at x 38.045 and SRV at x 44.245. They are continued straight down into the blocks
  below.
* STB, SETTLE, RANGE, PRE and VMID are taken from the channel by via2 from a metal2 drop. No
  control line may run over the preamp's mirrors or along SN, SH, SRN or SRV outside the channel.
* Supplies come from the metal4 straps or from the channel rails. A MIM capacitor (SH in the
  precharge, the SN capacitor in the preamp) must keep clear of the straps, which occupy x 8.1 to
  11.1 on metal4.
* SN reaches the preamp by a metal2 jog to the right inside the precharge area, under no control
  line.
* DOUT leaves the latch at the lower edge of the column on metal2, inside the latch's x range.
* x 0 to 1.2 stays free for the PD and INHB lanes.

The precharge ends X and SN in metal2 exactly at y 54.1, so they join the clamp's lines without a
piece in the frame. Its other pins are at its lower edge (y 37.65), where the latch continues them:

.. list-table::
   :header-rows: 1

   * - net
     - layer
     - x
     - use
   * - PRE
     - metal2
     - 1.5
     - lane from the channel, to the follower gate and the delay chain
   * - AZ
     - metal2
     - 3.325
     - delay chain output, to the latch's auto-zero switches
   * - SH
     - metal2
     - 11.25
     - held sense node, to the latch
   * - SN
     - metal2
     - 13.8
     - from the clamp through the whole block, to the latch
   * - VMID
     - metal3
     - 16.8
     - lane from the channel, to the reset switches and the latch
   * - VDD, VSS
     - metal4
     - 8.7, 10.5
     - pieces of the supply straps, 1.2 wide

The PRE and VMID lanes cross the latch area, which must keep x 1.5 free in metal2 and x 16.8 free
in metal3. SN leaves for the preamp in metal2 at y 41.0, from x 13.8 to the block's right edge at
x 17.1, below the switches and under no control line. The frame adds the last 0.5 um to the preamp.
The block draws its own pieces of the two straps, so that its supplies are whole when it is
checked alone. They coincide with the frame's straps.

SH is carried to the hold capacitor in metal3 over the follower and reaches its top plate in
metal4 above the capacitor's bottom-plate contact. The capacitor's bottom plate is VSS and shields
SH from the delay chain below it.

Once the column is complete, its labelled pins must equal the ports of spice/tapox_column.spice.
The frame labels BL, X, SN, SRN and SRV as pins today, so that the drawn half can be compared with a
schematic of its own, and these labels lose their pin status then.

Checks
------

``signoff run signoff/column.toml`` checks the five drawn blocks, each against its own schematic
from xschem. ``signoff extract signoff/column.toml CELL`` matches one block in seconds.

.. list-table::
   :header-rows: 1

   * - block
     - DRC (KLayout deck and Magic)
     - LVS
     - area (um2)
   * - tapox_bitcell
     - clean
     - match
     - 37.7
   * - tapox_prog
     - clean
     - match
     - 65.4
   * - tapox_clamp
     - clean
     - match
     - 171.3
   * - tapox_refbranch
     - clean
     - match
     - 1548.7
   * - tapox_precharge
     - clean
     - match
     - 261.6

Magic's extraction of the drawn half gives these wiring capacitances, against the estimated wire
loads that spice/tapox_column.spice still carries:

.. list-table::
   :header-rows: 1

   * - net
     - extracted, drawn half (fF)
     - estimate in the SPICE (fF)
   * - BL
     - 38.0, of which 22.6 to VSS
     - 12
   * - SN (clamp part only)
     - 2.1
     - 3
   * - SRN, SRV (reference part only)
     - 2.9, 2.9
     - 3, 3

The bitline carries about 1.7 fF of wiring in each bit cell, so the estimate is low by a factor of
three. SN, SRN and SRV will grow by the wiring of the blocks below.

The column frame itself is not listed in signoff/column.toml until the sense blocks are drawn.
A schematic of the drawn half alone (the 16 cells, program block, clamp and reference branch, with
the frame's pins as ports) was matched against the frame and its GDS passed the KLayout deck. That
check is not part of CI. Magic's own DRC runs on every cell and on the frame during
``make layout``, which fails on any error.
