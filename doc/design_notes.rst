Design notes
============

Each entry records a design failure met while building Tapox, its cause and the fix. Figures come
from schematic simulations at the corner named, run with ``signoff sim``.

Sense-node offset from an unequal strobe kickback
-------------------------------------------------

The first column compared SN against SR directly. When STB rose, the StrongARM input pair kicked
both inputs by the same charge, but SR carries the gate capacitance of eleven mirror units (about
2 pF) and SN only about 40 fF, so SN fell by 57 mV and SR by 6 mV at tt. A 100 kOhm cell read as
virgin. The latch now compares SN against SH, a node of matching capacitance (a 4.5 um by 4.5 um MIM
capacitor) that samples SN at the end of the reset. The kickback is then nearly common mode, and the
start level of SN no longer has to equal SR: VMID only sets where sensing starts.

Latch decision set by the previous data
---------------------------------------

With the StrongARM outputs wired straight into the NAND set-reset latch, inputs of 5 mV read the
opposite way from inputs of 10 mV at tt. The NAND gate whose other input was high loaded its
StrongARM output with more channel charge than the other one, so the stored state added an offset
of several millivolts. Each StrongARM output now drives an equal pair of inverters before the NAND
latch, and the decision follows the sign of the input down to 5 mV at tt and ff_hot.

Clamp drain charge dumped on the sense node
-------------------------------------------

A clamp whose drain was switched from VDD to SN at E1 put about 2 fC on SN, a third of the
reference charge of a whole sense window. Two changes remove it: the clamp device itself
precharges the bitline (its drain is pulled to VDD through a PMOS during PRE, so no second follower
has to match it), and the SN reset to VMID is held for about 1 ns after E1 by two slow inverters, so
the drain charge goes into VMID rather than into SN.

Sense-node reset too weak for the mirror current
------------------------------------------------

During precharge the mirror output still pushes its current into SN, and a minimum-size reset gate
left SN 30 mV above VMID. The reset transmission gate was widened to 1 um on both halves.

Simulation cost of the kit models
---------------------------------

The kit's continuous models place a ``.model`` card inside every device subcircuit, so ngspice's
set-up time grows with the square of the number of device instances in a deck: 400 transistors
took 3 s, 2,000 took 98 s and 2 GB. The gate-level sequencer alone is 3,433 transistors and costs
about one CPU second for each simulated nanosecond. Two decisions follow:

* Blocks use one wide device with fingers wherever no matching is at stake (the nine verify mirror
  units, the fifteen dummy cascodes, the VMID replica), instead of separate instances.
* The whole-macro benches (readback, access) run the sequencer RTL, compiled by Verilator, inside
  ngspice's ``d_cosim``, and every sequencer output reaches the analog blocks through a kit buffer
  cell (buf_1, or buf_2 for PRE, CLE, STB, SETTLE, RANGE_Q and FGP). The model's 0.3 ns output
  delay stands for a flip-flop's clock-to-output time. The gate netlist under Icarus (``ivlng``)
  stalled ngspice at the first time step, and the gate netlist under Verilator came out one clock
  early against the RTL, so neither is used. ``d_cosim`` also drops output bits past the 32nd,
  which left six word lines at mid-rail, so the RTL runs as two copies that drive the control
  signals and the bitline signals apart. The read energy therefore leaves out the sequencer's own
  switching, which the transistor netlist of the sequencer gives at about 3,400 transistors.
* The trip bench keeps one ngspice session for the whole search. It stops the transient at each
  sample, changes the test resistors with ``alter`` and resumes, so set-up and the operating point
  are paid once.

Verify reference of tenth-width replicas
----------------------------------------

The verify branch first used replicas a tenth of the column's width and ten times the 15.5 kOhm
resistance, so that both branches carried about 0.95 uA into one mirror diode. The tenth-width
clamp (W = 0.42 um) has a higher threshold than a tenth of the column clamp, so the branch carried
0.46 uA at tt, the verify trip fell to about 12 kOhm and SR moved by 51 mV at every range change.
A full-width verify branch switched into a diode of ten units still moved SR by tens of
millivolts, because its current falls short of ten times the normal one as the bitline drops at
the higher current. SR then needed about 500 ns to come back after each change, and every normal
read after a verify read came out programmed.

Each branch now has a diode of its own that it always feeds: SRN (one unit, the normal branch into
155 kOhm) and SRV (ten units, the verify branch into 15.5 kOhm, both replicas at full width). RANGE
only picks which output, one unit on SRN or ten units on SRV, reaches the sense node, so a range
change moves no bias node. Both branches run whenever EN is high, at about 10.5 uA a column.

Cascode sized for the program current
-------------------------------------

The cascode cannot be both a 2 kOhm resistor in read and a 0.3 to 0.5 mA limiter in program: the
product of its saturation current and triode resistance is 0.6 to 0.7 V for this device, and the
corner spread of that current is as wide as the window. It is sized for the program current
(W = 3.73 um, L = 0.5 um), which leaves RC at 1.1 to 1.9 kOhm in read. The read current is bounded
by the clamp follower in any case.

Word-driver logic in thick oxide
--------------------------------

With thin-oxide logic in the fuse-gate driver, the floating middle node of a NAND stack was kicked
to -0.18 V at ff_hot, putting 2.16 V across a device. All fourteen devices of the driver are now
g5v0d10v5, which also brought the driver from 59 to 14 device instances. SEL and PGM must only
change while VPP equals VDD, which the program sequence keeps.

Read-level buffer and bias wake
-------------------------------

The first folded-cascode buffer slewed its Miller node with 1 to 2 uA and needed more than 1 us
after EN, against a wake of 64 clocks (256 ns). The buffer is now a two-stage amplifier with a
regular-threshold input pair (the lvt pair ran out of headroom at sf_hot and ff_hot), a self-biased
cascode mirror and an lvt follower whose current is also the ballast. The bias core runs at 4 uA a
unit with start-up kicks on the mirror gates, VMID and IBIAS. Every node settles within 171 ns of
EN at every corner.

Thin-oxide stress at the fast corners
-------------------------------------

At ff_hot and fs_cold VDD is 1.98 V, so any thin device with one terminal on each rail already sits
at the limit of 1.98 V. The program bench reads 1.981 V at ff_hot: during the VPP edge the column
supply, fed through 0.5 Ohm, rises by about 1 mV, and the idle verify output of the preamp (parked
at VDD) follows it. The row stays open. On-chip decoupling of VDD next to the columns is the fix
still to be made.

Mirror diodes from VDD at wake
------------------------------

With EN low the mirror diode nodes sit at VDD, and the reference branches alone need 0.2 to 2 us
to pull the mirror gates down to their level, against a wake of 256 ns. The first reads after wake
then found no mirror current and read every cell as programmed. The sequencer now raises SETTLE
from reset until the end of the wake count, and transmission gates in each preamp hold SRN and SRV
at VMID meanwhile. The diodes are free from the first read on, with only the few millivolts
between VMID and their own levels left to settle.

Trip below the reference resistor
---------------------------------

With 155 kOhm and 15.5 kOhm references the column tripped at about 0.82 of the reference at tt
(126.7 kOhm and 12.67 kOhm), 94.5 kOhm at ff_hot and 84.1 kOhm in the worst of 20 mismatch seeds,
against the lower limit of 80 kOhm. The cell and its replica share VCLN, VRL and the clamp
geometry, but the cell's bitline is still settling when the clamp takes over, and the sense node
starts from the level it holds at the end of reset, so the cell draws a little more charge than its
static current. Both references were raised by 1.3 (201 kOhm and 20.1 kOhm), which puts the
geometric mean of the corner extremes on the window centres. The VMID replica resistor follows the
normal reference.

Normal-range trip spread over mismatch
--------------------------------------

Over 20 seeds at tt the normal trip of single columns spans 99 to 268 kOhm, against 13 to 20 kOhm
in the verify range. At the normal trip the cell current is about 0.75 uA, so the sense node moves
only a few millivolts for a 10 % change of resistance, and the StrongARM offset and the mirror
mismatch (2.8 mV sigma of the preamp alone) weigh about ten times more than in the verify range.
The row passes, with 19 % margin at the low end. A larger mirror unit, a longer sense window or a
latch with an offset-cancelling preamplifier would narrow it.

Trip spread set by the StrongARM offset
---------------------------------------

Pairs of the kit's devices at equal current (12 seeds, sigma of the gate-source difference) gave
8.3 mV for the latch's lvt input pair (W 2, L 0.3), 2.5 mV for the clamp pair (W 4.2, L 1) and
2.1 mV for the lvt mirror pair (W 5, L 5 at 1 uA). At the normal trip the sense node moved about
0.45 mV for each percent of cell resistance, so the StrongARM alone was worth about 18 % sigma of
ln R, which is what the 20 seeds showed, while the clamps, mirror and resistors together are worth
about 3 %. Three changes give the latch a large signal and a small offset:

* The 32 fF capacitor on SN went, and the mirror catches and output switches were kept small, so
  SN is about 40 fF.
* An lvt gain stage (W 2, L 0.5 pair, 65 kOhm loads, gain about 7 at tt and 11 at ss_cold)
  drives the StrongARM through 25 fF coupling capacitors. The StrongARM inputs are held at VMID
  until AZ falls, just before the SN reset ends, so the gain stage's own offset is stored and the
  StrongARM sees only the change of SN from then to the strobe. Its input pair is W 4, L 0.5
  (4.7 mV sigma), about 0.7 mV at SN.
* Sensing lasts three clocks. With a two-clock sense the auto-zero release left 4.6 ns of
  integration at ss_cold.

In an eight-column slice at 10 % from the normal trip, SN moves 10 mV at ss_cold, 14 mV at tt and
19 mV at ff_hot between auto-zero release and strobe.

Reference diodes moved by their own outputs
-------------------------------------------

The idle mirror output was parked at VDD, and the selected one followed SN to VDD between reads.
Both then ran in triode, and their channel and overlap charge moved SRN and SRV by 5 to 13 mV,
which recovered over about 30 ns. Every output now has a catch, an lvt PMOS to VSS with its gate
on VMID, of W/L 10 (normal) or 30 (verify) at L 0.5. An output that has nowhere else to go stays
in saturation about 0.1 to 0.2 V below VDD. The outputs reach SN only while CLE is high, so
between reads and during precharge both sit at their catches, every read starts from the same
state, and no mirror current is dumped into VMID during precharge. In an eight-column slice with
2 kOhm, virgin, same-range and other-range reads in turn, SRN moved by about 1 mV.

Verify reads after a strong read
--------------------------------

With that fixed, a 20 kOhm verify read still gave 10 mV at SN after a normal read and 15 mV after
a 2 kOhm verify read at tt. VRL moved by up to 6 mV between reads, because the read-level buffer
recovers slowly from the 160 uA that eight 2 kOhm cells draw, and the verify diode (ten units of
W 7, L 7, about 6 pF of gate) followed the replica branch with a time constant of about 60 ns,
while the cell followed VRL at once. The verify units are now 2/2 (ten of them, still 40 um2 a
side), so SRV settles in about 5 ns and tracks VRL within the precharge. The normal diode keeps
its 49 um2 units for the offset, and its trip moved by under 1 % across the same histories.

Idle verify output leaking into the sense node
----------------------------------------------

At ff_hot an off lvt transmission gate of W 2 with 0.4 V across it leaks about 17 nA, 3 % of the
normal trip current. The verify output, whose catch holds it near VDD during normal reads,
reaches SN through two gates in series, and the node between them is held at VMID while the
verify output is not selected, so the gate next to SN sees only the few millivolts between SN
and VMID.

Sense-node reset at ss and -40 C
--------------------------------

VMID is 0.83 V at ss_cold. A reset of an nfet_01v8 of W 1 and an lvt PMOS of W 1 was barely on
there, and at E1 the charge of the clamp drain and of the newly connected mirror output lifted SN
by 40 to 60 mV, more than the gain stage could take. The reset is now an lvt NMOS of W 2 and an
lvt PMOS of W 8, the SH switch lvt as well, and SH holds on 18 fF. The clamp drain is precharged
by an NMOS follower from VDD instead of a PMOS switch, so it starts a threshold below VDD, within
about 0.1 V of VMID at every corner, and little charge moves at E1.

Program pull-down over 1.98 V
-----------------------------

At ff_hot and fs_cold VDD is 1.98 V, so every thin device with one terminal on each rail sits at
the limit and nothing may lift a node above VDD. After the sense path was revised, the column
supply no longer rose during the VPP edge, and only one pair exceeded 1.9799 V: the gate and
source of the program pull-down, at 1.980005 V. Its gate is driven to VDD, and the program current
of 0.5 mA through its channel lifts its drain, which pulls the gate up through the gate-drain
capacitance. The pull-down is now an nfet_g5v0d10v5 (W 28, L 0.5, four fingers, about 160 Ohm,
80 mV at 0.5 mA), which is not a thin-oxide device and takes the program current with margin.
The largest thin-oxide stress at ff_hot is then 1.9796 V.

Crossed corners
---------------

The locked corners pair slow transistors with cold, low supply and high passives, and fast ones
with hot, high supply and low passives. The short benches were also run at the crossings of those
ranges with ``make crossings`` (``signoff run scripts/crossings.toml``, schematic, on 2026-12-20,
after the sense path was revised): ss at -40 C and 1.98 V, ff at 85 C and 1.62 V, ss at -40 C and
1.62 V with resistors and capacitors low, and ff at 85 C and 1.98 V with them high. Every row held,
so no block was mended and no crossing became a row of the CI configurations.

.. list-table::
   :header-rows: 1

   * - row
     - ss, -40 C, 1.98 V
     - ff, 85 C, 1.62 V
     - ss, passives low
     - ff, passives high
   * - normal trip (kOhm)
     - 158.2
     - 137.5
     - 128.2
     - 175.8
   * - verify trip (kOhm)
     - 14.41
     - 14.58
     - 12.09
     - 17.17
   * - 2 kOhm current over verify trip current
     - 1.675
     - 1.893
     - 1.471
     - 2.164
   * - thin-oxide stress under the pulse (V)
     - 1.9797
     - 1.6196
     - 1.6197
     - 1.9797
   * - read-level buffer phase margin (deg)
     - 54.7
     - 58.3
     - 54.4
     - 58.4
   * - start-up
     - 1
     - 1
     - 1
     - 1
   * - preamp offset (mV, stretch)
     - -0.02
     - -0.96
     - -0.09
     - -1.07

The lowest limit ratio, 1.471, comes with low resistors at ss and -40 C, where the clamp carries
the least current into a 2 kOhm cell while the verify reference resistor is at its lowest. The
readback and access benches, which hold the whole macro, were not run at the crossings.

Trip search that trusted its first decision
-------------------------------------------

The first trip bench bisected the test rows of all eight columns in both ranges in one ngspice
session, alternating a normal and a verify read. The first decision of each range followed the
start-up read of the 2 kOhm row or a read of the other range, every later one a read of the other
range, and a bisection never returns to the side that it has left. At ss_cold 96 of 160 normal
trips sat exactly on the grid point just under the first probe, and none above it.

Every decision now follows a fixed read history. The read plan (scripts/history.tcl) lists every
read of the run and is checked before the run starts: the read before each decision must give the
history that its bisection is named after, and for all decisions of one bisection the two reads
before and the last read in its own range must be alike. Warm-up reads, whose decisions are not
used, stand where a search would otherwise start from a different history. At the end each
bisection reads its bracket again, 2 % below the low end and 2 % above the high end, and the run
fails unless the first reads programmed and the second unprogrammed.

A second row holds the history word, with 2 kOhm cells in the even columns and virgin cells in the
odd ones, so one search gives two histories. Each column is bisected in each range twice:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Bisection
     - Read before each decision
     - Last read in its own range
   * - same_range_after_2k, same_range_after_virgin
     - the history word, same range
     - the history word
   * - range_change_after_2k, range_change_after_virgin
     - the history word, other range
     - the history word, three reads back

The 2 kOhm histories are measured in the even columns and the virgin ones in the odd columns. A
second word with the cells swapped would give every column all four, at sixteen reads a step
instead of eight, which does not fit the CPU time of one run.

The range-change search first alternated test reads of the two ranges. At ss_cold its normal
decisions then depended on the data of the normal read two reads earlier, across the verify read
in between: 196 kOhm read programmed during the search and 192 kOhm unprogrammed when the bracket
was read again. The last read in each range before a decision is therefore always a history word.
Closer to the trip the decision still follows earlier reads and the time step. At tt with a
0.2 ns step, a verify bisection after a 2 kOhm word read 19.62 kOhm programmed during the search
and unprogrammed when read again, which is why the second reading is taken 2 % outside the
bracket. With mismatch the present column still moves by more than that: in seeds 5, 16 and 17
of the 20 at tt a bracket read again the wrong way, and those runs fail.

Three changes keep a run near the CPU time of the old bench:

* The deck holds the test row, the history row and one row with m = 14 for the idle rows, cells
  and drivers alike, so the bitlines, the read level and every select and fuse-gate line keep the
  load of the macro. The old search gave the same results at tt with and without the merge
  (160.1 kOhm, 16.58 kOhm and a limit ratio of 2.042).
* The time step is capped at 0.5 ns, against 0.1 ns in the read benches. At tt, 0.1 ns, 0.2 ns
  and 0.5 ns gave the same brackets in 47 of 48 bisections. The 48th is the verify bisection
  above, whose trip lies at a grid point.
* Five steps over 50 to 500 kOhm and 5 to 50 kOhm leave a final bracket of 7.5 %.

A run at tt then has 60 reads. Run side by side on the same machine, the old bench took 210 CPU
seconds and the present one 186 s.

Verify reads of unprogrammed cells at ff_hot
--------------------------------------------

The first build released auto-zero about 1.2 ns after the SN reset, so that the reset's charge
injection would be stored too. In the readback at ff_hot every unprogrammed cell read as
programmed in the verify range (61 misreads). Ten mirror units push about 190 mV/ns into SN, so
SN had risen well past the gain stage's linear range before auto-zero ended, the offset storage
kept a saturated output, and the StrongARM saw only the small change after it. Its kickback,
which pulls both inputs down by 0.4 to 0.6 V and more on the side with the higher gate, then
decided. Auto-zero now ends first (one slow inverter after E1 plus the fixed delay) and the SN
reset one and two slow stages later, so the gain stage always starts balanced and a strong cell
drives its output fully. The reset's own injection is now part of the signal, a fixed offset
that moves the trip by a few percent at every corner alike. The readback at ff_hot (schematic,
``signoff sim``) then read every word in both ranges with no misread.

Mismatch contribution of each block
-----------------------------------

The trip bench was run at tt with the kit's mismatch switched on in one group of blocks at a time
(``make mismatch-table``: ``TAPOX_MISMATCH_BLOCKS`` turns mismatch off locally in every other
leaf subcircuit), two seeds a group, eight columns a seed, on 2026-12-20, schematic. The search
brackets each trip to 7.5 %, so spreads under about 2 % do not show. The first three groups ran
with the 155 kOhm normal reference (trip near 189 kOhm) and the last three after it was changed
to 127 kOhm (trip near 147 kOhm); the spreads are relative and comparable.

.. list-table::
   :header-rows: 1

   * - mismatch in
     - normal, sigma of ln R
     - verify, sigma of ln R
   * - latch (gain stage, offset storage, StrongARM)
     - 8.3 %
     - 4.5 %
   * - preamp (mirrors, catches, switches)
     - 3.7 %
     - 5.7 %
   * - reference branch (replica clamps, cascodes, resistors)
     - 3.2 %
     - 1.8 %
   * - clamp
     - 2.9 %
     - 2.9 %
   * - bit cells, word drivers, read-level buffer, bias
     - 3.2 %
     - under 2 %
   * - precharge (reset and hold switches)
     - under 2 %
     - under 2 %

Their root sum is about 10 % in the normal range and 8 % in the verify range, against 18 % and
6.6 % for the first circuit, and above the 6 % and 4 % that this revision aimed at. The latch
still dominates. In the slice runs of the revised circuit, the StrongARM's kickback pulled both
of its floating inputs down by 0.4 to 0.6 V at the strobe and cancelled most of the stored
difference, so the StrongARM's own offset (4.7 mV sigma for its W 4, L 0.5 pair) reaches the
decision almost undivided by the gain stage. The verify mirror, ten units of 2/2, is the second
contributor in the verify range. The next step is to isolate the StrongARM inputs from their
coupling capacitors (a source follower or a second, clamped gain stage) and to give the verify
units more area.

Extracted column at ff_hot
--------------------------

With the layout key set in signoff/tapox.toml, the readback of the extracted column (Magic,
capacitance only, 813 fF of wiring) read the pattern with no misread at tt and sf_hot but misread
72 bits at ff_hot: normal reads from word 5 on and verify reads of unprogrammed cells, the same
kind of failure that the late auto-zero caused on the schematic. The schematic with the extracted
loads of BL, SN, SH, SRN, SRV and X reads every word there. The cause is not found yet; the
parasitics left out of those six loads (SN to VMID 4.2 fF, LA and LB 7.4 fF each, XN to SRN
2.3 fF, XV to SRV 3.6 fF, the delay chain's own wiring) are the first suspects. Until it is found,
the benches simulate the schematic column with the six extracted loads, and the access row, which
names the extracted column, stays open. On the extracted column the access bench gave 26.6 to
28.3 ns at 1.62 V at every corner.

Gain stage in triode at ff_hot
------------------------------

The trip bench at ff_hot failed its own end check: brackets read again at the end disagreed with
the search, and a normal read after a verify read seemed to trip near 290 kOhm. A slice run with
eight test cells of 110 to 150 kOhm in one word showed that the decisions were not following the
history but the StrongARM's kickback. The gain stage's tail was mirrored from SRN by an lvt PMOS of
L 1 against the diode's L 7, and that ratio drifted by 2.7 times over the corners. The load drop was
0.4 V at ss_cold, 0.8 V at tt and 1.1 V at ff_hot, where GA and GB sat at 0.88 V under SN at
1.46 V, so the pair ran in triode with a gain near 3. The kickback at the strobe (0.5 V on LA and
LB, 0.35 V on GA and GB, 34 and 46 mV on SN and SH) then outweighed the signal. MGBP is now one unit
of the SRN diode (W 7, L 7), and the NMOS mirror gives the ratio of 15, so the drop is about 0.5 V
at every corner and tracks RN. The trip bench at ff_hot then gave 122.9 kOhm and 13.21 kOhm after
every history, with a limit ratio of 1.883, and at ss_cold 163.9 to 176.1 kOhm and 16.39 kOhm
(``signoff sim``, schematic, commit a5a5db6).

Previous data carried over by the gain stage at ss_cold
-------------------------------------------------------

With the tail fixed, the trip at ss_cold still depended on the previous read in the same column:
158 to 170 kOhm after a read of a 2 kOhm cell, 183 to 196 kOhm after a virgin cell. SN was reset
to VMID only during precharge, so after each read it sat near a rail for three clocks and the
gain stage's outputs were saturated. With their RC of 3 to 4 ns they were still moving when
auto-zero ended, and LB - LA carried 15 to 30 mV of the previous data into the next decision, while
SN - SH at the strobe was the same after either history. The SN reset, the SH tracking and the
auto-zero of the latch inputs are now driven from CLE, so they hold whenever CLE is low (in idle,
in precharge and from the release edge on) and release in the same order after CLE rises. The
trip bench then gave one value for every history and every column at tt (152.5 kOhm and
15.25 kOhm), ss_cold (163.9 kOhm and 16.39 kOhm) and ff_hot (122.9 kOhm and 13.21 kOhm)
(``signoff sim``, schematic).

Read level after heavy reads
----------------------------

VRL is held only by the buffer's main loop, whose bandwidth is set by the sink MS into the 40 pF
rail capacitor (6 to 8 MHz). In the slice runs at tt VRL rose to 107.8 mV during a read of eight
2 kOhm cells, fell to 95.0 mV after it and came back over about 100 ns, so VRL at the next strobe
differed by 3 to 6 % with the previous read. The normal reference follows VRL over about 30 ns,
so in the verify range this moved the trip by 3 to 4 % at ss_cold and ff_hot, inside one step of
the trip search. A sizing study of the buffer on its own (wider MPT and MPS, MS of W 120, CC of
12 by 12 um, CR of two units) brought the spread of VRL at the strobe under 0.2 mV at tt, ss_cold
and ff_hot with phase margins of at least 54.8 degrees, but adds about 0.44 mA at tt and about
29 pJ to a read (51 to about 80 pJ against the 90 pJ limit), so it was not taken. A
flipped-voltage-follower output stage would give a fast local loop at no standing current and is
the better repair.

Search after its own test reads
-------------------------------

To save CPU time, the mismatch samples were tried with a search in which each decision follows
the test read before it, without a history word between them. At tt, sample 2, bit 7 read
programmed at both ends of its final bracket read again (130.4 and 154.5 kOhm), so that search
fails its end check: the data of the read before still tips a decision within a few percent of
the trip once mismatch is on. The samples keep the history words of the corners' search. A
second attempt, one column instance with m = 4 for each history at the corners, failed in
ngspice, which passes m down to the kit's device subcircuits as a parameter that they lack.

CPU time with the extracted column
----------------------------------

With the column's layout key set, every deck that holds the column simulates Magic's flat
extraction, which draws every finger of a multi-finger device as an instance of its own (198
MOSFETs a column against 134 in the flattened schematic). ngspice's time goes with the instance
count, not with the 750 wiring capacitors: 200 ns of the trip deck took 27.3 s with and 27.1 s
without them. The benches therefore simulate the project's own copy of the extraction
(scripts/parallel.tcl), in which parallel fingers are one instance with m set to their count and
their junctions summed (142 MOSFETs, the access time the same to six digits, about 14 % less CPU
time). A merged group takes one mismatch draw, and the kit divides a device's mismatch by the
square root of its mult parameter, not of m, so each merged instance carries mult equal to its
finger count: its one draw then has the spread of the sum of its fingers.
At tt the readback took about 17 min against 11 min on the schematic, and a trip search on the
flat extracted column 8.2 min against 3.6 min. The trip search therefore runs the schematic
column with the extracted wiring laid onto its nets (capacitors on nets inside a block, 98 fF,
are left out), and the readback's step cap went from 0.5 to 1 ns, which gave the same figures.
The trip search keeps its 0.5 ns cap, because 1 ns moved the normal trip at tt by one grid step
(152.5 to 163.9 kOhm).

Mismatch contribution after the tail and reset changes
------------------------------------------------------

The block-by-block mismatch runs were repeated at tt after the gain stage's tail and the idle
reset were changed (two seeds of eight columns a group, schematic, 7.5 % grid, so spreads under
about 2 % do not show):

.. list-table::
   :header-rows: 1

   * - mismatch in
     - normal, sigma of ln R
     - verify, sigma of ln R
   * - latch
     - 2.4 %
     - under 2 %
   * - preamp
     - 3.3 %
     - 5.8 %
   * - reference branch
     - under 2 %
     - 2.8 %
   * - clamp
     - under 2 %
     - 2.4 %
   * - precharge
     - 2.4 %
     - under 2 %
   * - bit cells, word drivers, read-level buffer, bias
     - under 2 %
     - under 2 %

With mismatch everywhere, the 20 seeds at tt give 4.1 % in the normal range and 5.5 % in the
verify range. The latch no longer dominates. The verify mirror (ten units of W 2, L 2, 40 um2 a
side) is the largest part of the verify spread; four times its area would halve its share, at
four times the gate load on SRV.

Inhibited bitline over VDD on the extracted column
--------------------------------------------------

The first CI run with the extracted column failed program_stress at fs_cold (1.98067 V) and
ff_hot (1.98046 V), where the schematic had given 1.9796 V. During the 10 ns edges of the
program pulse the selected fuse-gate line couples about 0.1 fF a row into the inhibited bitline,
and the inhibit PMOS (W 0.84), which holds that bitline at VDD, let it rise about 1 mV over the
column's supply, so the clamp's source and the inhibit device's drain saw more than 1.98 V. The
inhibit device is now two fingers of W 5 (L 0.35 kept, 2 pA of leakage at ff_hot), and the
program bench on the extracted column gives 1.97985 V at fs_cold and 1.97974 V at ff_hot
(``signoff sim``).

Crossed corners after the tail and reset changes
------------------------------------------------

``make crossings`` was run again after the changes above (2026-12-20, schematic column with the
extracted wiring in the trip, extracted column in the program bench). Program stress, phase
margin, start-up and the preamp offset held at all four crossings (program stress at most
1.97989 V at ss, -40 C, 1.98 V). The trip held at ss, -40 C, 1.98 V (132.1 to 141.9 kOhm and
14.19 kOhm), at ff, 85 C, 1.62 V (141.9 to 152.5 kOhm and 15.25 to 16.39 kOhm) and at ss with the
passives low (114.4 kOhm and 12.29 kOhm). At ff, 85 C, 1.98 V with the passives high it failed its
end check in the four columns searched after a 2 kOhm read: 158.1 kOhm read unprogrammed in the
first step and 166.0 kOhm programmed when read again at the end, so the trip moved by more than
5 % during the run. The read level's dependence on earlier reads and the normal reference's lag
(higher resistance, smaller current) were the first suspects. The cause was the StrongARM's kick
through the offset-storage capacitors, found and mended later (see below).

Trip search with mismatch at ff_hot
-----------------------------------

``make trip-seeds`` at ff_hot (commit bd96b47) passed its nominal run, but 15 of the 20 seeds
failed the end check of a normal-range same-range search: the final bracket, read again 5 %
outside each end, read the same way at both ends, so in those columns the trip moved by more
than 5 % between the first steps and the end of the run. At ss_cold all 20 seeds ran (152.5 to
218.6 kOhm, 14.19 to 21.86 kOhm). With the crossed-corner failure at ff, 85 C and high passives,
this pointed to a slow drift at 85 C. There was none: the decisions near the trip followed the
StrongARM's kick rather than the input, which is mended below.

Static pins of the trip deck
----------------------------

Feeding the trip deck's static pins (FGP, INHB and the idle rows' word line) through 100 Ohm
instead of ideal DC sources made the search at fs_cold fail its end check in the CI run of
9dd048c (normal range after a virgin read in the other range, bit 7: 140.1 and 166.0 kOhm both read
unprogrammed). The deck's earlier pins were restored, with which fs_cold gives 152.5 kOhm,
15.25 kOhm and a limit ratio of 2.065 (``signoff sim``). A decision within a few percent of the
trip still moves with millivolt disturbances of static lines at fs_cold, as at ff_hot with
mismatch; this is open.

Thin-oxide stress at the instant of breakdown
---------------------------------------------

The program bench held the pulsed cell at 2 kOhm for the whole pulse and fed VDD through 0.5 Ohm,
so the pins sat about 0.3 mV under 1.98 V and the instant of breakdown was never simulated. It now
holds VDD at 1.98 V at the pins and lets the pulsed cell (word 9, bit 0) break from 10 MOhm to
2 kOhm within 0.1 ns in mid-pulse, with a 2 kOhm and a 50 kOhm cell on the same row in two
inhibited columns and a 2 kOhm cell on row 3 of the pulsed column. On the extracted column this
gave 1.98163 V at ff_hot and 1.98044 V at fs_cold. At breakdown the pulled-down bitline steps up
by about 65 mV. The clamp drain X, which nothing drove while PRE and CLE were low, first dipped
1.9 mV under VSS as the charge of MC's channel moved, so the precharge follower (drain on VDD)
and the transmission-gate PMOS (gate and n-well on VDD) saw more than VDD. The inhibited
bitlines, held at exactly VDD by MINH, rose 0.06 mV over VDD during the VPP edge from current
coupled in through the selected row, which MC's source-to-body saw.

The sequencer now holds PRE high with FGP, so the precharge follower drives X to about 1.1 V in
the pulled-down column and to a threshold under VDD in the others. A bleeder PMOS (W 0.42, L 1)
from the bitline to VSS, gate on VSS, conducts only while the bitline is near VDD, and its 6 to
19 uA (DC over the five processes, -40 and 85 C, 1.62 and 1.98 V) through MINH hold an inhibited
bitline some millivolts under VDD. The three attempts, each
run with ``signoff sim`` at ff_hot on the extracted column unless named, were these.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Change
     - Worst pair
     - What set it
   * - PRE held with FGP, bleeder gated by INHB
     - 1.98027 V
     - The breakdown step lifts INHB of the pulled-down column 0.27 mV over VDD through MINH's
       gate overlap, against the bleeder's drain on VSS.
   * - PRE held with FGP, bleeder gate on VSS (built)
     - 1.98011 V, 1.98009 V at fs_cold
     - CLEB, held at VDD by the CLE inverter, is lifted 0.11 mV through the transmission gate's
       overlap when X steps up 42 mV at breakdown. X stays above 1.096 V and the inhibited
       bitlines at least 5 mV under VDD.
   * - As built, with the CLE inverter's PMOS at W 4.2 instead of 0.84 (extracted netlist edited,
       not drawn)
     - 1.98008 V
     - RST of the precharge delay chain, lifted from X through SN and SH. Next come the PRE pin
       through its 100 Ohm source (1.98007 V) and RST and RSTB of every column during the VPP
       edge (1.98004 V), when VRL and with it VMID and VCLN move by 10 to 20 mV.

The third change gains 30 uV and leaves the row unmet, so it was not built. A reviewer's run with
MINH, the bleeder and the CLE inverter in thick oxide and X driven by a thick follower from FGP
still left RST at 1.98007 V. The remaining excess comes from nodes held at a rail by a logic
driver and coupled to a node that must move during the pulse: the bitline and X at breakdown,
and the bias lines at the VPP edge. With VDD exactly at 1.98 V every such coupling puts a thin
device over the limit by tens of microvolts. Removing it needs the thin-oxide read path isolated
from the bitline and the bias held still while programming, which is a change of structure that
was not made. program_stress stays in signoff/pending with 1.98011 V.

The figure is not repeatable at this level. One deck gave 1.98163 V under ``signoff sim`` and
1.98187 V when run again with plain ``ngspice -b``. With ``reltol=1e-4`` a trial deck of the
second change gave 1.9801 V against 1.98011 V.

The review of these changes found that releasing an inhibit floated the bitline. When INHB rose
with PD still low, MINH (then W 10) dumped its channel charge onto the bitline, which floated at
2.14 to 2.17 V for a clock and reached 2.27 V on the PD edge in the review's runs. With the
bleeder's gate on VSS that voltage would sit across its oxide. MINH is now W 2 in two fingers,
since the bleeder holds the inhibited bitline. The bitline then peaks at 1.964 V at release at
ff_hot, and the bleeder discharges it before PD rises.

Two cases stay outside the program bench, whose VPP pulse lies within one bit's pull-down. With
VPP held over the step to a second bit, the full-swing bitline edges of the released and the
re-inhibited column reach thin devices at 1.98413 V at ff_hot, MINH's gate to source being the
worst. With VPP still high when the operation ends, the selected fuse-gate line discharges into
VRL through the read pull-down and lifts nodes of every column to 2.05488 V. Both were two-bit
runs of the program bench outside CI and are listed in signoff/pending.

Every operation starts with the bitlines pulled to -0.21 V by PD's falling edge through the
pull-down's gate overlap, so MINH sees 2.19 V from drain to source for a moment. That happens
outside the program pulse, where the specification sets no limit, and is not mended.

StrongARM kick through the offset-storage capacitors
----------------------------------------------------

The crossed-corner trip at ff, 85 C, 1.98 V with the passives high still failed its end check at
commit 40d55f8, and the first decision of the failing search read 158.1 kOhm unprogrammed although
every later read put the trip near 164 kOhm. A copy of the trip bench that also wrote the node
voltages, run by ``signoff sim`` on the schematic column with extracted wiring, showed the cause.
Reads with almost equal inputs, LA - LB of 20.0 and 21.7 mV just before the strobe, were decided
opposite ways, and a read with -8.6 mV was decided the same way as the second. When STB rises, the
StrongARM's tail falls from about 1.49 V to VSS and the input pair's channel charge pulls the
floating inputs LA and LB down by 0.65 V. Through the 25 fF coupling capacitors this pulled GA and
GB down by 0.55 V, below the gain stage's tail GT, so the pair went into triode and shorted its
outputs together. The kick also reached SN and SH through the pair's gates (19 and 26 mV), and the
difference between the two, 7 mV, was larger than the signal. At the moment of decision LA - LB had
shrunk to 2 to 4 mV and was set by the kick rather than by the cell.

CLA and CLB, MIM capacitors of W 3.7, L 4.3 (about 35 fF) from LA and LB to VSS, now take the
kick, and the auto-zero switches that hold LA and LB at VMID are W 0.84 instead of W 0.42. The
sizes come from a bench of the latch and precharge blocks alone (ideal current into SN, each
history read followed by test reads around the threshold, ``signoff``'s start-up file, outside the
project):

.. list-table::
   :header-rows: 1

   * - latch inputs
     - kick on LA at ff, 85 C, 1.98 V, passives high
     - GA above GT during the kick
     - kick on SN and SH
     - LA - LB for each mV of SN - SH, ff / ss_cold
     - threshold moved by the previous read at ss_cold (mV of SN)
   * - no capacitor, switches W 0.42 (before)
     - 0.65 V
     - -0.06 V (triode)
     - 26 and 38 mV
     - 6.3 / 4.1
     - 0.01
   * - 55 fF, switches W 0.42
     - 0.20 V
     - 0.28 V
     - 2.5 and 3.7 mV
     - 2.0 / 1.3
     - 2.2
   * - 30 fF, switches W 0.84
     - 0.28 V
     - 0.22 V
     - 3.8 and 5.7 mV
     - 2.7 / 1.8
     - 0.18
   * - 35 fF, switches W 0.84 (built)
     - 0.27 V
     - 0.23 V
     - 3.6 and 5.3 mV
     - 2.6 / 1.7
     - 0.20

The 55 fF capacitors were built first. At ff_hot the 20 seeds then passed, but at ss_cold the
trip after a virgin read rose to 189.3 kOhm against 152.5 kOhm after a 2 kOhm read in the other
range, and one column of seed 17 tripped at 313.2 kOhm after a virgin read, over the 300 kOhm limit
(``make trip-seeds``). At ss and -40 C VMID is 0.83 V, where the minimum auto-zero switches conduct
poorly, and with the extra capacitance LA and LB no longer settled to VMID between reads, so the
previous decision was carried into the next one. The capacitors were therefore reduced to 30 fF,
which also keeps more of the signal at ss_cold, and the switches were doubled, so that LA and LB
settle between reads. Those capacitors (W 2.4, L 6, above CCB and CCA with LA and LB on their
bottom plates) put the latch's bounding box at 906 um2 against its own area row of 860 um2 in
signoff/column.toml, because CLB's top plate could reach VSS only over the top. They were redrawn
as W 3.7, L 4.3 with VSS on the bottom plates, which ends the latch at y 62.8 (858.4 um2).
Coupling capacitors of 5 by 5 um were also tried in the bench; they slowed the recovery of GA and
GB after a strong read and moved the threshold with the previous data by up to 20 nA of sense
current, so CCA and CCB stay at 3.5 um. Before the strobe the StrongARM now sees about 2.4 times
less signal than before, so its own offset weighs that much more against SN.

The capacitors are drawn above CCB and CCA, mirrored so that their bottom-plate contacts face the
VSS strap. Their bottom plates are one VSS piece of metal3 that runs under the VDD strap, and their
top plates are joined on metal4 to the contact lines of CCB and CCA, which are LB and LA. They start
1.34 um above the plates of CCB and CCA (capm.11), and CLA ends 1.34 um short of the VMID lane. The
taller PMOS switches put their lower ends under the AZB line, so their rings now reach VDD from the
top.

With the capacitors and switches as built (``signoff sim``, schematic column with extracted wiring,
2026-12-21), the trip at ff, 85 C, 1.98 V with the passives high is 163.9 kOhm and 18.93 kOhm after
every history, limit ratio 2.178. ``make trip-seeds`` passed the end check in every seed at both
corners:

.. list-table::
   :header-rows: 1

   * - 20 seeds
     - normal trip (kOhm), sigma of ln R
     - verify trip (kOhm), sigma of ln R
     - limit ratio
   * - ss_cold
     - 152.5 to 271.2, 9.0 %
     - 14.19 to 21.86, 8.0 %
     - 1.660 to 1.942
   * - ff_hot
     - 106.4 to 132.1, 4.5 %
     - 12.29 to 15.25, 4.6 %
     - 1.767 to 1.888

At ss_cold the normal spread is wider than the 7.7 % of the earlier circuit (152.5 to 218.6 kOhm),
because the StrongARM's offset now weighs more against SN, and the highest column (seed 17, after
a virgin read) lies 10 % under the 300 kOhm limit. In that seed the four columns searched after a
virgin read tripped at 218.6 to 271.2 kOhm and the four after a 2 kOhm read at 189.3 to 203.4 kOhm;
each column has one history only, so the run cannot tell the column's mismatch from the history.
``make crossings`` then held the trip at all four crossings, each column giving one grid point
after every history: 141.9 and 15.25 kOhm at ss, -40 C, 1.98 V, 152.5 and 16.39 kOhm at ff,
85 C, 1.62 V, 114.4 and 12.29 kOhm at ss with the passives low and 163.9 and 18.93 kOhm at ff with
the passives high, limit ratio 1.745 to 2.178. Phase margin (55.1 to 59.2 degrees), start-up and
the preamp offset held there too. The program bench gave 1.98011 V at the two 1.98 V crossings,
the microvolt residual of the locked corners (see the thin-oxide stress at the instant of
breakdown above), which is listed in signoff/pending. The case at ff, 85 C, 1.98 V with the
passives high now runs in CI as signoff/crossing.toml.

In the CI run of commit 8cb9987 the 20 seeds at tt gave normal trips of 132.1 to 189.3 kOhm (sigma
of ln R 5.8 %, against 4.5 % before) and verify trips of 13.21 to 17.61 kOhm (5.6 %).

Figures from plain ngspice
--------------------------

signoff runs ngspice with its own start-up file, which sets ``ngbehavior=hsa`` among other
options. The same trip deck run with plain ngspice and no start-up file gave a different operating
point at ff, 85 C, 1.98 V with the passives high (VMID 1471 mV against 1454 mV, SRN 1461 mV against
1440 mV), and its first decision went the other way. Which option makes the difference was not
isolated. Figures in these notes are from ``signoff sim`` unless another run is named. The
program-stress deck above that gave different figures under ``signoff sim`` and plain ngspice ran
with and without that file; whether it accounts for the whole difference was not checked.
