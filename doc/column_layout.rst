Column layout
=============

One column of Tapox is drawn by the Magic Tcl script ``layout/tapox_column.tcl``. Every device is
placed by the kit's own generator (``magic::gencell sky130::...``) and wired by explicit
coordinates. The script draws each leaf block as a cell of its own, then the column frame that
places all seven blocks and runs the word lines, the bitline, the supplies, the control lines and
the sense nets between the blocks. ``make layout`` writes every cell from scratch into build/mag and
build/gds. The GDS files are never committed. ``doc/tapox_column.png`` shows the whole column and
is made from the GDS by ``$PYTHON_EXE layout/plot.py build/gds/tapox_column.gds
doc/tapox_column.png``.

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
     - 8.15 by 17.46
     - thick-oxide pull-down of W 14 in two fingers with its drain under the bitline, gate contacts
       on top and sources down, inhibit PMOS (two fingers of W 1) beside it between the supply
       straps, and the bleeder PMOS (W 0.42, L 1) under that, its gate and drain on the VSS strap
   * - tapox_clamp
     - 18.7 by 9.2
     - clamp follower between two dummies, transmission gate to SN, CLE inverter
   * - tapox_refbranch
     - 27.0 by 57.4
     - two replica clamps on the clamp row, two replica cascodes, the 15-finger dummy load, and the
       references RN (W 0.69, 12 segments) and RV (W 1.41, 3 segments) above them
   * - tapox_precharge
     - 15.9 by 16.03
     - follower MD under X, the SN reset (MRN, MRP) and hold (MHN, MHP) switches beside SN, the
       3 um hold capacitor CH on the left, and the delay chain in two inverter rows below
   * - tapox_latch
     - 15.4 by 55.74
     - from the top: the kick capacitors CLB and CLA, partly over the precharge, the loads RLB and
       RLA with the coupling capacitors CCB and CCA over them, the gain row (MGB, MGA, MGBN), the
       auto-zero switches with the AZB inverter beside the gain row, the StrongARM input row (MNA,
       MA, MT, MB, MNB) and load row, the inverter row with the output buffer on its left, and at
       the bottom the tail MGT on the left, the two NAND gates and the bias PMOS MGBP on the right
   * - tapox_preamp
     - 30.9 by 54.0
     - from the bottom: the verify mirror in three rows with the verify catch MCV beside the short
       row, the normal mirror in two rows, the output switches, the select logic, and the settle
       switches between SRN and SRV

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

The latch is drawn mirrored about x 9.6, the middle of the two supply straps, with the B half
on the left and the A half on the right in the upper rows. The loads RLB and RLA are
res_high_po of W 0.35 in six segments of 11.25 um, which Magic extracts as 63.99 um against the
schematic's 64 um. Their outer ends are GB and GA, the inner ends VDD. The gain pair MGB and MGA
is one finger each, side by side with a shared ring side. SH and SN reach their gates on metal2
under the straps, between the two capacitors, with a VSS line on metal2 between them, so that the
held SH does not follow SN (0.24 fF between the two as extracted). The capacitors keep the same
orientation, so their bottom-plate contacts (LB, LA) are both on the right. LB and LA run down on
metal4 at x 7.45 and 11.75, where no switching line runs, to the auto-zero switches and the input
gates. MA is placed on the left because its gate is LB, and MB on the right, with the tail MT
between them. The NAND gates of the set-reset
latch are drawn by ``nand`` from ``layout/lib.tcl``, which places two inverter-style columns with
a shared ring side. MGBP is one finger of W 7, L 7, oriented as the units of the normal mirror,
at the bottom right, where SRN enters from the preamp. The tail MGT (three fingers of W 10, L 1)
sits at the bottom left, and GT runs up to the pair on metal4 and metal3. That line stops short of
the LB line so that it adds no capacitance to one input alone.

The verify mirror MDV and MOV is drawn as rows of W 2, L 2 fingers whose gates are all SRV: two
rows of 10 fingers and one of 6. The end fingers of each row are dummies tied to SRV, and the
others form ABBA groups of MDV (drain SRV) and MOV (drain XV) that share their VDD columns. The
last SRV column of every row lies under the SRV line at x 44.245. The normal mirror MDN and MON is
a cross-quad of two rows, each with three L 7 fingers of W 3.5: a half of MDN and a half of MON at
the ends and a dummy tied to VDD in the middle, B A over A B. All mirror rings share one well and
are joined to the VDD straps through metal1 bridges between the rows. The output switches take XN
and XV to SN, SN running on the upper track of the switch row to the block's left edge.

XN couples 2.3 fF to SRN and XV 3.6 fF to SRV in the extracted block. Most of this is the fringe
between the drain columns and the gates inside the mirror rows, which no track can avoid. Tracks on
metal3 raised the extracted coupling (to 2.7 and 3.8 fF over the bridges between the rows, 2.4 and
4.1 fF straight over the rows), and a VDD metal2 shield under a metal3 XV track lowered it by only
0.24 fF, so the output tracks stay on metal2.

A MIM capacitor must keep 1.34 um from every metal3 shape that is not its own bottom plate
(capm.11). The taps of GB and GA therefore drop from the top plates on metal4 and reach metal3
only at y 51.6, below the capacitors.

The kick capacitors CLB and CLA (W 3.7, L 4.3) stand above CCB and CCA, from y 58.1 to 62.8,
partly over the precharge block, which uses no metal3 or metal4 there. They are mirrored so that
their bottom-plate contacts face the VSS strap: CLA's contact lies on the strap, and the two bottom
plates are one VSS piece of metal3 that runs under the VDD strap. Their top plates are joined on
metal4 to the contact lines of CCB and CCA, which are LB and LA, by an L-shaped piece that keeps
0.4 um from the wide top plates of CCB and CCA. They start 1.34 um above the plates of CCB and CCA
(capm.11), and CLA ends 1.34 um short of the VMID lane.

The delay chains of the precharge are drawn with ``inverter_row`` from ``layout/lib.tcl``. Each
inverter has its PMOS above its NMOS with the gate contacts facing each other, the PMOS rings
aligned on a VDD rail at the top of the row and the NMOS rings on a VSS rail at the bottom. Equal
neighbours share one side of their rings, unequal ones abut. ``link`` joins an output to the next
gate between the gate contacts, in either direction along the row.

The upper row holds MD1 and MD2 from left to right, CLE to AZB. AZB returns on metal2 between
the rows to MD3 at the left end of the lower row, which runs MD3, MD4 and MD5 to the right: MD3
gives AZ, MD4 gives RSTB for the PMOS switches and MD5 gives RST for the NMOS switches, so the
auto-zero ends before the sense-node reset. AZ drops from MD3 and jogs right below the lower row
to its pin at x 3.325. RSTB leaves MD4 above MD5's drain, under the VDD via at x 8.7, and rises
at x 9.5 to the PMOS switches. RST rises at x 10.0 to the NMOS switches.

CLE enters at the top edge at x 1.5, runs down to y 74.4, under the left end of the hold
capacitor, and moves over to x 2.23 to reach MD1's gate. PRE rises at x 1.5 from the lower edge
to y 73.6 and crosses CLE on metal1 to the follower gate, so the two controls stay at the left
edge, away from SN and SH.

Floorplan
---------

Coordinates are in um from the lower left corner of the column. The column is 48.0 um wide and
240.0 um high (11,520 um2). Eight columns abut at a pitch of 48.0 um, and every horizontal line
ends exactly at the column's edges so that it joins its neighbour.

.. list-table::
   :header-rows: 1

   * - part
     - x
     - y
     - origin of the cell
   * - bit cell of word k (k = 0 to 15)
     - 3.095 to 8.895
     - 136.0 + 6.5 k, 6.5 high
     - (3.095, 136.0 + 6.5 k)
   * - tapox_prog
     - 2.41 to 10.56
     - 87.47 to 104.93
     - (4.2, 96.2)
   * - tapox_clamp
     - 1.9 to 20.6
     - 78.0 to 87.1
     - (4.2, 83.0)
   * - tapox_refbranch
     - 20.6 to 47.6
     - 78.0 to 135.3
     - (21.2, 83.0)
   * - tapox_precharge
     - 1.2 to 17.1
     - 62.07 to 78.1
     - (0, 0), drawn in column coordinates
   * - tapox_latch
     - 1.7 to 17.1
     - 7.06 to 61.15, its kick capacitors to 62.8
     - (0, 0), drawn in column coordinates
   * - tapox_preamp
     - 17.1 to 48.0
     - 7.5 to 54.1, rails and lanes down to 0.1
     - (17.6, 7.5)
   * - control channel
     - 0 to 48.0
     - 0 to 7.0
     -

The area left of the reference branch between the program block and the array (x 1.2 to 20.6,
y 105 to 135) holds only the bitline. The preamp's area reaches up to the clamp row (y 77.6), and
its part above y 54.1 holds only the SRN, SRV and CLE lines. The word lines start above the reference branch, so no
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
     - 78.6, 79.4
     - 0.5
   * - CLE, VCLN
     - metal3
     - 84.0, 86.4
     - 0.5
   * - VRL
     - metal3
     - 135.2
     - 0.5
   * - VSS of word k
     - metal1
     - 136.42 + 6.5 k
     - 0.23
   * - FGk, WSk
     - metal3
     - 140.0 + 6.5 k, 141.39 + 6.5 k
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
     - 0 to 87.9, 0 to 105.4
   * - CLE
     - metal2, 0.26 wide
     - 1.5
     - 78.1 to 84.0, from the CLE line to the precharge
   * - BL
     - metal2, 0.26 wide
     - 4.2
     - 81.5 to 240.0, the part below 87.0 inside the clamp
   * - VDD, VSS straps
     - metal4, 1.2 wide
     - 8.7, 10.5
     - 0 to 240.0

The straps reach the channel and clamp-row rails through via3, and each word's VSS rail and the
program block's VSS through stacked vias. The inhibit PMOS of the program block sits between the
straps with its ring under the VSS strap, so its VDD is taken to the VDD strap on metal3. PD and INHB leave the column at its lower edge
towards the sequencer, and FNk is a metal2 label on the bit cell's fuse node at (6.095,
139.25 + 6.5 k).

Sense blocks
------------

The precharge, preamp and latch are drawn as cells of their own with the helpers in
``layout/lib.tcl``, one script a block, and are listed in the column script and in
signoff/column.toml. They follow these rules:

* Each block stays inside its own area and uses metal1 to metal3. Metal4 is free for them
  except the two supply straps. The latch's kick capacitors are the one exception: they reach
  over the precharge on metal3 and metal4, up to y 62.8.
* The sense nets end on metal2 at the lower edge of the clamp row (y 78.1): X at x 8.4, SN at
  x 13.8, SRN at x 38.045 and SRV at x 44.245. They are continued straight down into the blocks
  below.
* STB, SETTLE, RANGE, PRE and VMID are taken from the channel by via2 from a metal2 drop. No
  control line may run over the preamp's mirrors or along SN, SH, SRN or SRV outside the channel.
* Supplies come from the metal4 straps or from the channel rails. A MIM capacitor (SH in the
  precharge, CCA, CCB, CLA and CLB in the latch) must keep clear of the straps, which occupy
  x 8.1 to 11.1 on metal4.
* SN reaches the preamp by a metal2 jog to the right inside the precharge area and down the gap
  between the latch and the preamp, under no control line.
* DOUT leaves the latch at the lower edge of the column on metal2, inside the latch's x range.
* x 0 to 1.2 stays free for the PD and INHB lanes.

The precharge ends X and SN in metal2 exactly at y 78.1, so they join the clamp's lines without a
piece in the frame. CLE also ends in metal2 at y 78.1, at x 1.5, and the frame continues it up
the left of the clamp to the CLE line at y 84.0. The other pins are at the lower edge (y 62.07),
where the latch continues them:

.. list-table::
   :header-rows: 1

   * - net
     - layer
     - x
     - use
   * - PRE
     - metal2
     - 1.5
     - lane from the channel, to the follower gate
   * - AZ
     - metal2
     - 3.325
     - output of MD3, the third stage of the delay chain, to the latch's auto-zero switches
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

SN leaves for the preamp in metal2 at y 65.0, from x 13.8 to the block's right edge at
x 17.1, below the switches and under no control line.
The block draws its own pieces of the two straps, so that its supplies are whole when it is
checked alone. They coincide with the frame's straps.

SH is carried to the hold capacitor in metal3 over the follower and reaches its top plate in
metal4 above the capacitor's bottom-plate contact. The capacitor's bottom plate is VSS and shields
SH from the delay chain below it.

The latch continues SN, SH and AZ at its upper edge (y 61.15) at the same x, and the frame
draws the 0.92 um pieces between the two blocks. The frame also carries PRE from the channel to the
precharge on metal2 at x 1.5, past the latch, which keeps that x free in metal2. VMID runs inside
the latch on metal2 at x 16.8 and changes to metal3 at y 60.9, so that SRN can cross it on metal3
and the capacitor CCA can reach x 16.48 on metal3. The latch's pins, in column coordinates:

.. list-table::
   :header-rows: 1

   * - net
     - layer
     - position
     - joined in the frame
   * - SN, SH, AZ
     - metal2
     - x 13.8, 11.25, 3.325 at y 61.15
     - metal2 up to the precharge at y 62.07
   * - VMID
     - metal3 at the top, metal2 at the bottom
     - x 16.8 at y 61.15 and at y 7.06
     - metal3 up to the precharge, via2 to the channel at y 6.4
   * - STB
     - metal2
     - x 1.95 at y 7.06
     - via2 to the channel at y 3.2
   * - DOUT
     - metal2
     - x 2.45 at y 7.06
     - metal2 down to the column's lower edge, labelled there
   * - SRN
     - metal3, 0.3 wide
     - y 12.34 at x 17.1
     - metal3 up the gap from the preamp's left edge
   * - VDD, VSS
     - metal4
     - x 8.7, 10.5
     - pieces of the supply straps, 1.2 wide

The preamp's origin is at (17.6, 7.5). It draws its own pieces of the two channel rails and four
metal4 straps (VSS at x 25.6 and 39.6, VDD at x 29.1 and 42.6, 0.8 wide) from the rails by via3 up
to y 52.7. Its pins, in column coordinates:

.. list-table::
   :header-rows: 1

   * - net
     - layer
     - position
     - joined in the frame
   * - SRN, SRV, CLE
     - metal2
     - x 38.045, 44.245, 30.2 at the top edge (y 54.1)
     - metal2 straight up to the clamp row (y 78.1), CLE on to its metal3 line at y 84.0
   * - SN
     - metal2
     - y 37.2 at the left edge (x 17.1)
     - metal2 up the gap at x 17.35 to the precharge's SN jog at y 65.0
   * - SRN
     - metal3
     - y 24.3 at x 17.6, from the normal mirror's diode column
     - metal3 down the gap at x 17.35 to the latch's pin at y 12.34
   * - RANGE, SETTLE, VMID
     - metal2 lanes
     - via2 at (18.1, 4.8), (18.6, 4.0), (19.1, 6.4)
     - on the channel lines
   * - VDD, VSS
     - metal3
     - the channel rails at y 2.0 and 0.6
     - on the channel rails

The gap between the latch and the preamp (x 17.1 to 17.6) carries only SN and SRN, at different
heights, and nothing runs over them. SN runs there beside the latch's VMID line (metal2 at
x 16.8), which adds about 2 fF between SN and VMID.

Assembled column
----------------

The labelled pins of ``tapox_column`` are exactly the ports of spice/tapox_column.spice, whose
schematic holds the leaf instances and no wire loads:

.. list-table::
   :header-rows: 1

   * - pins
     - layer
     - position
   * - FGk, WSk (k = 0 to 15)
     - metal3
     - lines across the column at y 140.0 + 6.5 k and 141.39 + 6.5 k
   * - FNk
     - metal2
     - (6.095, 139.25 + 6.5 k), on the bit cell's fuse node
   * - VRL, VCLN, CLE
     - metal3
     - lines across the column at y 135.2, 86.4, 84.0
   * - STB, SETTLE, RANGE, PRE, VMID
     - metal3
     - channel lines at y 3.2, 4.0, 4.8, 5.6, 6.4
   * - PD, INHB
     - metal2
     - x 0.4, 0.9 at the lower edge
   * - DOUT
     - metal2
     - x 2.45 at the lower edge
   * - VDD, VSS
     - metal3
     - channel rails at y 2.0 and 0.6 and clamp-row rails at y 79.4 and 78.6, joined by the straps

BL, X, SN, SRN and SRV are labelled in the top cell without pin status, at the clamp row's lower
edge (BL below the array), so that benches and fault runs can probe them by name.

Checks
------

``signoff run signoff/column.toml`` checks the seven drawn blocks, each against its own schematic
from xschem, and the whole column against spice/tapox_column.spice, whose subcircuits come from the
blocks' schematics. ``signoff extract signoff/column.toml CELL`` matches one block in seconds. The
planted fault ``mirror_wrong_side`` must fail LVS.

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
     - 147.8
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
     - 254.9
   * - tapox_latch
     - clean
     - match
     - 858.4
   * - tapox_preamp
     - clean
     - match
     - 1668.6
   * - tapox_column
     - clean
     - match
     - 11520

The program block exceeds its area row (70 um2) since it was redrawn with the thick-oxide
pull-down, and that row is left as it was.

Magic extracts 833.2 fF of wiring capacitance in the whole column (``tapox_column.wiring_fF``) in
about 5 s. The sense nets carry, in all:

.. list-table::
   :header-rows: 1

   * - net
     - extracted (fF)
     - largest parts (fF)
   * - BL
     - 41.4
     - VSS 23.0, VDD 2.1, PD 1.7
   * - X
     - 5.5
     - VSS 2.5, VDD 0.9, SN 0.7
   * - SN
     - 20.0
     - VSS 7.5, VMID 4.2, VDD 2.0, SH 0.96
   * - SH
     - 9.8
     - VSS 6.0, VDD 1.5, SN 0.96
   * - SRN
     - 45.2
     - VDD 26.9, VSS 7.8, VMID 2.8, XN 2.3
   * - SRV
     - 57.1
     - VDD 43.5, VSS 6.6, XV 3.6
   * - GA, GB
     - 4.6, 4.2
     - LA 1.8, LB 1.6
   * - LA, LB
     - 7.4, 7.2
     - VSS 3.9 and 2.1, VDD 0.4 and 2.2

The column's schematic carries no wire loads. signoff/tapox.toml gives the column its layout, so
every bench that holds the column simulates this extracted netlist; the trip bench merges its
fourteen idle rows as it does for the schematic. Magic's own DRC runs on every cell
and on the column during ``make layout``, which fails on any error.
