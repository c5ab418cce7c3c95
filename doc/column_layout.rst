Column layout
=============

One column of Tapox is drawn by the Magic Tcl script ``layout/tapox_column.tcl``. Every device is
placed by the kit's own generator (``magic::gencell sky130::...``) and wired by explicit
coordinates. The script draws each leaf block as a cell of its own, then the column frame that
places the blocks, runs the word lines, the bitline, the supplies and the control lines, and leaves
room for the precharge, preamp and latch. The preamp is drawn and checked as a cell of its own but
is not placed in the frame yet. The precharge and latch are not drawn yet. ``make layout`` writes
every cell from scratch into build/mag and build/gds. The GDS files and
``build/gds/tapox_column.regions`` (the reserved areas) are never committed.
``doc/tapox_column.png`` shows the frame with the reserved areas in grey.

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

Every device has its own guard ring, tied to VSS (VDD for a PMOS) through metal1 straps.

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
   * - tapox_preamp
     - 30.4 by 46.1, and 30.9 by 54.0 with the wires that reach its nets
     - normal mirror (MDN, MON) in cross-quad, verify mirror (MDV, MOV) interdigitated in three
       rows, the catches MCN and MCV, the output switches, the select logic and the settle switches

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

The normal mirror of the preamp splits MDN and MON into two halves of W 3.5 (L 7), which merge
again in LVS. Two rows of three fingers hold one half of each at their ends, with a dummy tied to
VDD between them. The rows are mirrored, so the halves of MDN and of MON lie on the diagonals of a
cross-quad, and every half has the ring on its outer side and the dummy on its inner side. A row of
four fingers of L 7 does not fit the width of the area, and a dummy at a row end would share the
drain column of SRN or XN and load it, so the dummies are not at the ends.

The verify mirror is built from ten units of W 2, L 2 for each of MDV and MOV. The units form ABBA
groups (MDV, MOV, MOV, MDV) that share their VDD columns, two groups in each of the two lower rows
and one in the upper row, with a dummy tied to SRV at each row end. Each group has its own
centroid, so the mirror is common-centroid in both directions. Every gate of the rows is on SRV,
and the six dummies add 24 um2 of gate area to the 80 um2 of the mirror. MCV (W 15, drawn as ten
fingers of W 1.5) sits beside the short row on the XV line.

Above the mirrors, the switch row holds the verify T-switch (MVN1, MVN2, MVP1 and MVP2, the last two
sharing their VM column), its guard MVG, the normal transmission gate (MNN, MNP) and MCN. SN runs
along the upper track of that row. The select logic sits above the switch row, far from SN, and its
outputs come down to the switch gates on metal2 after running on metal3 tracks 5.7 um to 7.3 um
above SN. The settle switches and their inverter sit between SRN and SRV.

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
   * - precharge, reserved
     - 1.2 to 17.1
     - 27.5 to 53.6
     -
   * - latch, reserved
     - 1.2 to 17.1
     - 7.5 to 27.0
     -
   * - tapox_preamp
     - 17.6 to 48.0
     - 7.5 to 53.6
     - (17.6, 7.5), not placed yet
   * - control channel
     - 0 to 48.0
     - 0 to 7.0
     -

Outside its area, the preamp's cell holds only wires of its own nets: its lanes and its share of
the VDD and VSS rails in the channel, SRN, SRV and CLE up to y 54.1, and SN out to x 17.1.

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
   * - CLE drop
     - metal2, 0.26 wide
     - 30.2
     - 54.1 to 60.0, through the reference branch's clamp row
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
  except the two supply straps. Only wires of the block's own nets leave the area, to reach them at
  the clamp row's lower edge, at the edge of the neighbouring area or in the channel.
* The sense nets end on metal2 at the lower edge of the clamp row (y 54.1): X at x 8.4, SN at
  x 13.8, SRN at x 38.045 and SRV at x 44.245. They are continued straight down into the blocks
  below. CLE ends there too, at x 30.2, on the frame's drop from the clamp row's CLE rail.
* STB, SETTLE, RANGE, PRE and VMID are taken from the channel by via2 from a metal2 drop. No
  control line may run over the preamp's mirrors or along SN, SH, SRN or SRV outside the channel.
* Supplies come from the metal4 straps or from the channel rails. A MIM capacitor (SH in the
  precharge, the SN capacitor in the preamp) must keep clear of the straps, which occupy x 8.1 to
  11.1 on metal4.
* SN reaches the preamp by a metal2 jog to the right inside the precharge area, under no control
  line. The jog is 0.26 wide at y 37.2 and ends at the precharge area's right edge (x 17.1), where
  the preamp's SN line starts.
* The latch also needs SRN, for the gate of its gain-stage bias MGBP. No track is reserved for it
  yet.
* DOUT leaves the latch at the lower edge of the column on metal2, inside the latch's x range.
* x 0 to 1.2 stays free for the PD and INHB lanes.

The preamp's pins, in column coordinates with the cell placed at (17.6, 7.5):

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - position
   * - SN
     - metal2, 0.26 wide
     - y 37.2, from x 17.1 into the switch row
   * - SRN, SRV
     - metal2, 0.26 wide
     - x 38.045 and 44.245, ending at y 54.1
   * - CLE
     - metal2, 0.26 wide
     - x 30.2, ending at y 54.1
   * - RANGE, SETTLE, VMID
     - via2 from metal2 lanes
     - (18.1, 4.8), (18.6, 4.0), (19.1, 6.4)
   * - VSS
     - via3 from metal4 straps 0.8 wide
     - (25.6, 0.6) and (39.6, 0.6)
   * - VDD
     - via3 from metal4 straps 0.8 wide
     - (29.1, 2.0) and (42.6, 2.0)

The lanes run up the left edge of the preamp, beside the mirrors and never over them. SETTLE and
VMID cross SRN once each, on metal3 at y 33.4 and 32.6, to reach the settle switches between SRN and
SRV, and inside that block SETTLE and SETTLEB run at least 2.5 um from SRN and SRV. SETTLE only
changes at wake.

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
   * - tapox_preamp
     - clean
     - match
     - 1668.6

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

The preamp's own extraction gives these wiring capacitances:

.. list-table::
   :header-rows: 1

   * - net
     - extracted, preamp only (fF)
     - largest coupling
   * - SN
     - 4.4
     - 1.4 to VM, 0.3 to SELV and SELVB, 0.1 to SELN and SELNB
   * - XN
     - 8.9
     - 2.3 to SRN
   * - XV
     - 18.9
     - 3.6 to SRV
   * - SRN, SRV
     - 31.8, 51.9
     - mostly to VDD, through the mirror gates

XN and XV reach SN whenever their switch is closed, so the normal read sees about 13 fF of wiring
on SN and the verify read about 27 fF (with VM), against the 3 fF estimate. The coupling of XN to
SRN and of XV to SRV comes from the output lines that cross the mirror rows over the gates.

The column frame itself is not listed in signoff/column.toml until the sense blocks are drawn.
A schematic of the drawn half alone (the 16 cells, program block, clamp and reference branch, with
the frame's pins as ports) was matched against the frame and its GDS passed the KLayout deck. That
check is not part of CI. Magic's own DRC runs on every cell and on the frame during
``make layout``, which fails on any error.
