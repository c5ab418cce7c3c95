Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who saw only the
requirements and the plan. Each finding below names the case that fails, its severity, what was
changed, and the bench or run that covers it. A second reading of the plan added C1 to C3.

.. list-table::
   :header-rows: 1
   :widths: 6 8 38 30 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A select-line read level taken from an unbuffered replica node collapses when eight cascode
       gates share its charge at ss and -40 C, turning off the word's cells and references.
     - The select line is driven to VDD in read and program. The cell current is bounded by the
       clamp follower and by VD / (Rfuse + RC).
     - readback (misreads, cell_current_peak_ua), trip (limit_ratio)
   * - R2
     - high
     - A pfet_01v8 mirror leaves SR below the clamp headroom at ss and -40 C, and the latch inputs
       below the threshold of its pair.
     - Mirror and VMID replica in pfet_01v8_lvt, latch pair in nfet_01v8_lvt, VBL at 0.25 V. Each
       range has its own always-running diode (SRN, SRV) at the same current density, so a range
       change moves no bias node.
     - readback (sr_min_v), access at 1.62 V
   * - R3
     - high
     - A single-stage PMOS-input OTA cannot raise the g5v0d10v5 sink gate to the 1.02 to 1.08 V
       needed at cold corners.
     - Folded-cascode OTA with an lvt mirror, Miller compensation to the sink gate, standing
       ballast current and rail capacitance.
     - stability (phase_margin_deg), startup, readback
   * - R4
     - medium
     - The word's read current returns through one word-driver pull-down; with seven 2 kOhm
       neighbours the fuse gate rises and the near-trip cell trips low.
     - Read pull-down of about 100 Ohm a word; the trip bench holds all eight columns of a word, and
       the readback pattern has a word of seven 2 kOhm cells and one 50 kOhm cell.
     - readback (fg_return_mv, word 1), trip
   * - R5
     - medium
     - A bitline left low by a 2 kOhm read is recharged from the sense node, so a virgin cell nearly
       misreads.
     - The word line rises with precharge, and the clamp itself settles the bitline with its drain
       at VDD, so no charge moves from the sense node at E1.
     - access, readback
   * - R6
     - medium
     - Equalising SN with SR dumps charge on the slow SR node.
     - The mirror diodes are never switched during reads (only held at VMID during the wake). SN
       is reset to VMID and its start level is held on SH, which the latch compares against.
     - trip (every corner and sample)
   * - R7
     - medium
     - The strobe edge left too little precharge and sense time and matched no clock edge.
     - Explicit clock edges: precharge three clocks, sense two, strobe on the fifth edge.
     - access, sequencer bench (pending)
   * - R8
     - low
     - A saturated cascode at a reduced select level left too little voltage across the fuse.
     - Removed with R1: the cascode is a triode resistor with its gate at VDD.
     - trip
   * - R9
     - low
     - A 12 um2 pfet_01v8 pair gives 2.4 mV of offset sigma against the 2 mV stretch goal.
     - lvt mirror units of 25 um2. The stretch goal is still missed (see the datasheet).
     - offset
   * - C1
     - high
     - Programming eight bits at once draws up to 4 mA through the 1 kOhm VPP source, so the later
       cells never see a program voltage.
     - The sequencer pulls down one bitline at a time and steps through the set bits of DIN.
     - sequencer bench (pending); program bench with seven cells already programmed (pending)
   * - C2
     - medium
     - Inhibited bitlines left at VDD after programming put nearly 1.9 V across a 2 kOhm cell at the
       next read.
     - After programming, the sequencer releases the word line and fuse gates, then pulls every
       bitline to VSS for four clocks before it leaves BUSY. Between reads the bitlines are held at
       VSS as well.
     - readback (read of word 0 straight after a program operation)
   * - C3
     - medium
     - The bitline level left by earlier reads shifts the trip, by up to a factor of three.
     - Every read starts from a bitline held at VSS for two clocks with its word line off, so no
       history carries over. Precharge lasts three clocks.
     - trip (each test read follows a read of the other range), readback

Review of the first circuit
---------------------------

The schematic of the first circuit was read again from its netlists, its CI run, a standalone run
of the trip deck with fixed resistors at tt, and the trip bench with 20 seeds at ff_hot and
ss_cold. D1 to D6 are what that reading found. D1, D2 and D4 changed the sense path, which was
reviewed again before it was built (H1 to L2 below).

.. list-table::
   :header-rows: 1
   :widths: 6 8 38 30 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - Normal trip spread: sigma(ln R) of 18 % over 20 seeds at tt (99 to 268 kOhm), 77.5 kOhm
       in one column at ff_hot. The StrongARM pair (lvt, 0.6 um2, 8.3 mV sigma) saw about
       0.45 mV per percent of resistance, while the static path (clamps, mirror, resistors) is
       worth about 3 %.
     - A gain stage with output offset storage before the StrongARM, a sense node without its
       32 fF capacitor, a third sense clock, and mirror units of 49 um2. The gain stage then ran
       in triode at ff_hot because its tail mirror drifted over the corners; with the tail
       mirrored from one unit of the SRN diode and the resets held between reads, the 20 seeds
       at tt give sigma(ln R) = 4.1 % in the normal range (132.1 to 163.9 kOhm) and 5.5 % in the
       verify range (13.21 to 17.61 kOhm), schematic. The normal aim of 6 % is met, the verify
       aim of 4 % is not: the verify mirror (ten units of W 2, L 2) is now the largest part
       (5.8 % with mismatch in the preamp alone), then the reference branch and the clamp.
     - trip, 20 seeds at tt; ``make trip-seeds`` at ss_cold and ff_hot; ``make mismatch-table``
   * - D2
     - high
     - SRN moved 18 mV in the first reads and 13 to 17 mV at each range change; a verify read
       of 16 kOhm gave -8.7 mV at the strobe after a normal read and -31 to -39 mV after a
       verify read. The idle output was parked at VDD in triode, and the sense node rose to
       VDD between reads, so the channel charge of the 25 um2 outputs moved the diodes.
     - Outputs reach SN only while CLE is high and are otherwise held in saturation near VDD by
       catch devices gated by VMID; no output is parked in triode. The diodes now move by about
       1 mV over any read sequence. The SN reset, SH tracking and auto-zero are held whenever
       CLE is low, so the gain stage waits balanced between reads; the trip bench then finds one
       trip for every history and every column at tt, ss_cold and ff_hot. Still open: VRL differs
       by 3 to 6 % at the strobe with the previous read (3 to 4 % of the verify trip, inside one
       grid step), and under mismatch a search in which each decision follows a test read of the
       same column fails its end check, so the decision still leans on the previous data near
       the trip.
     - trip after each history
   * - D3
     - high
     - The first decision of each range followed another history and the search never looked
       back: 96 of 160 normal trips at ss_cold sat on the grid point under the first probe.
     - A read plan that puts a known history before every decision: a history word (2 kOhm cells
       in even columns, virgin cells in odd ones) in the same range or in the other range, and
       warm-up reads before the first probe. The final bracket is read again 5 % outside each end,
       and the run fails when both ends read alike. With the idle reset the four histories give
       the same grid point in every column at tt, ss_cold and ff_hot (grid of 7.5 %). Each column
       sees one of the two cell histories, not both, and the mismatch samples run the same-range
       histories only.
     - trip; tcltests of the plan and of the bracket check
   * - D4
     - medium
     - 1.2 to 1.8 mV per percent of resistance at the comparator.
     - Gain stage (about 6 with its tail fixed) and a smaller sense node: about 12 mV at the
       sense node for 10 % from the normal trip and about 27 mV in the verify range, 60 to
       160 mV at the StrongARM. With mismatch in the latch alone the normal trip spreads by
       2.4 % (schematic, two seeds of eight columns, within the 7.5 % grid), so the signal at
       10 % from the trip is about four sigma of the latch's own offset, not ten.
     - trip, 20 seeds; ``make mismatch-table``
   * - D5
     - medium
     - Thin-oxide stress 1.9807 V at ff_hot and fs_cold: VDD rose during the VPP edge.
     - With the revised sense path VDD no longer rose, but the program pull-down, its gate at VDD,
       still reached 1.980005 V while the program current lifted its drain. It is now an
       nfet_g5v0d10v5 of W 28 (160 Ohm), and every thin device stays at or under VDD.
     - program (1.9796 V at ff_hot)
   * - D6
     - medium
     - CI took 26 minutes; readback at ss_cold alone 14 minutes.
     - Readback at a 1 ns step cap and access and trip at 0.5 ns, idle rows merged in the trip
       bench, the range-change searches at the five corners only, the trip on the schematic
       column with the extracted wiring, and the extracted column's parallel fingers merged for
       the readback, access and program benches. The CI run of bd96b47, with the extracted column
       in those benches, took 23.6 minutes on 8 cores and 166 CPU minutes.
     - CI wall time

Review of the revised sense path
--------------------------------

The revised plan (catches, gain stage with output offset storage, smaller sense node) was given
to a reviewer who had no part in it, with the specification and the present netlists. The
reviewer ran 16 short decks of a column slice and reported these faults. The built circuit
differs from the plan where a fix was needed.

.. list-table::
   :header-rows: 1
   :widths: 6 8 38 30 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - high
     - Between reads the always-on gain stage is driven to about 0.6 V by a sense node left at the
       catch or near 0.2 V. With a 90 kOhm load and 50 fF coupling capacitors it settles with
       6.5 ns, and the remainder at auto-zero release reached the latch as signal: the normal trip
       ran from 75 kOhm to 4 MOhm at ss_cold depending on the previous read.
     - Loads of 65 kOhm and coupling capacitors of 25 fF (2 ns), stronger lvt reset switches so
       that SN and SH are at VMID within the precharge at ss_cold, and auto-zero released about
       1.2 ns after the reset. In an eight-column slice the normal decisions after 2 kOhm,
       virgin, same-range and other-range reads agree within 0.9 mV at the sense node at tt,
       ss_cold and ff_hot.
     - trip after each history, every corner
   * - H2
     - high
     - With 1 pF on each diode node and large catches on VMID, the diodes and VMID were still
       hundreds of millivolts off at the end of the 256 ns wake at ss_cold.
     - No decoupling capacitor on SRN or SRV; small catches (W/L 10 and 30 at L 0.5, 8.75 um2 of
       gate a column on VMID); verify units of 2/2, so SRV settles in about 5 ns.
     - readback at every corner (first reads after wake)
   * - M1
     - medium
     - Catches of 100 and 300 unit W/L either add 0.2 to 1 pF to the sense node or, short, leak
       54 nA at ff_hot (7 % of the normal trip current).
     - Catches of W/L 10 (normal) and 30 (verify) at L 0.5, 6 nA at ff_hot with Vsg 0. The idle
       verify output reaches SN through a T-switch whose middle node is held at VMID.
     - trip at ff_hot
   * - M2
     - medium
     - At ss_cold the lvt pair's common source sits at 0.11 to 0.25 V, so the tail has little
       headroom.
     - The tail is an nfet_01v8 of W 2, L 1 fed from SRN; its current at ss_cold is part of the
       gain, which the stored offset makes harmless. Decisions at ss_cold follow the sign of the
       integrated signal in the slice runs.
     - trip, readback at ss_cold
   * - L1
     - low
     - Gain 4 to 5 and an effective sense node of 70 to 85 fF, not 10 and 15 to 20 fF.
     - Smaller pair (W 2, L 0.5) and catches; measured gain about 7 (tt) to 11 (ss_cold), sense
       node about 40 fF.
     - trip
   * - L2
     - low
     - The added static current is about 16 uA a column, not 7.5 uA.
     - Energy budget corrected; readback prints the read energy.
     - readback

Review of the idle reset and the tail bias
------------------------------------------

Two changes followed the trip failures at ff_hot and ss_cold: the gain stage's tail mirrored from
one unit of the SRN diode (15 times), and the SN reset, SH tracking and auto-zero driven from CLE,
so that they hold whenever CLE is low instead of only during precharge. Before they were built, a
reviewer with no part in them got the specification, the netlists and the plan, and ran a column
slice of eight test resistances at ff_hot and ss_cold with both changes patched in. After either
history in either range every column read programmed at 118 kOhm and unprogrammed at 124 kOhm at
ff_hot, and flipped between 166 and 175 kOhm at ss_cold; LA - LB at the strobe differed by 1 to
4 mV between histories. VMID dropped by 52 mV at ff_hot at the release edge after a word of
2 kOhm cells and was within 19 mV by the next auto-zero release, a common-mode error that differed
by at most 2 mV between histories.

.. list-table::
   :header-rows: 1
   :widths: 6 8 38 30 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - medium
     - The latch and precharge layouts still hold the old bias device and the PRE inverter, and the
       column and trip netlists the old precharge ports, so LVS fails.
     - MGBP drawn as one W 7, L 7 finger and MGT as three 10 um fingers; the precharge takes CLE
       on a new pin routed from the column's CLE lane; column netlist updated.
     - column.toml (DRC, LVS)
   * - K2
     - medium
     - When STB falls after a read of a 2 kOhm cell at ff_hot, the StrongARM's reset kicks LA to
       about 2.7 V and, through the coupling capacitor, GA to 3.0 V while SN is 0.06 V, so MGA sees
       2.93 V from drain to gate. It was there before both changes. No row of the specification
       covers thin-oxide stress during reads.
     - Not fixed yet. Asserting auto-zero before STB falls, or clamping LA and LB, would remove it.
     - none yet, open
   * - K3
     - low
     - At ss_cold the tail node GT sits at 0.10 to 0.12 V, just above the knee of MGT, so a
       common-mode drop of SN and SH of 40 mV halves the tail current.
     - None. The gain near the trip stays about 6 and no misread was seen; a shorter MGT or a
       wider pair would give more room.
     - trip, readback at ss_cold
   * - K4
     - low
     - At ss_cold auto-zero ends 1.1 ns after CLE rises while GA - GB is still swinging from the
       CLE edge's kick, which leaves about 3 mV at SN (about 5 % of R) stored.
     - None. The offset is the same after every history (within 1 to 3 mV) and is part of the
       trip that the bench measures.
     - trip after each history at ss_cold
   * - K5
     - low
     - The start-up bench lumped 400 fF on VMID, but with the reset held between reads the sense,
       hold and latch input nodes of eight columns (about 1.2 pF) hang on VMID during the wake.
     - The start-up bench now carries 1.2 pF on VMID.
     - startup

Review of the program-time drive
--------------------------------

A cell breaking in mid-pulse took thin devices of its column over 1.98 V, because the clamp drain
X was left undriven while programming and the inhibited bitlines sat at exactly VDD. The plan held
PRE high with FGP and added a bleeder PMOS from each bitline to VSS. Before it was built, a
reviewer with no part in it got the specification and the plan and ran the program deck at ff_hot
and fs_cold with the changes patched in.

.. list-table::
   :header-rows: 1
   :widths: 6 8 38 30 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - The bleeder's gate on INHB: the breakdown step lifts INHB of the pulled-down column to
       1.98026 V against the bleeder's drain on VSS.
     - Gate on VSS. The bleeder is off while the bitline is under a threshold.
     - program
   * - P2
     - high
     - The row is still missed. CLEB, RST and RSTB, the PRE and INHB pins reach 1.98001 to
       1.98011 V at ff_hot.
     - Not removed. Three attempts are in the design notes, and the row is in signoff/pending.
     - program
   * - P3
     - high
     - Releasing an inhibit with PD still low floats the bitline at 2.14 to 2.17 V, and the PD edge
       takes it to 2.27 V. With VPP held over the step to the next bit this falls inside the pulse.
     - MINH narrowed from W 10 to W 2, the bleeder holding the inhibited bitline. The bitline peaks
       at 1.964 V at release. VPP held over the step still gives 1.98413 V, which is listed.
     - program run over its whole length, outside CI
   * - P4
     - medium
     - The X step at breakdown lifts the PRE pin through the follower's gate, 1.98007 V from PRE
       to VSS.
     - Not changed. A thick follower gated by FGP would need FGP in every column.
     - program
   * - P5
     - medium
     - One deck gave 1.98163 V under signoff and 1.98187 V in a second run, so residuals of tens of
       microvolts do not rank reliably.
     - None. Recorded with the figures.
     - none
   * - P6
     - medium
     - When FGP rises, VRL falls from 0.1 to 0.04 V and VCLN and VMID move 12 to 23 mV for about
       80 ns, inside the pulse that starts 12 ns later. RST and RSTB of every column move 40 to
       50 uV.
     - Not changed. A longer wait before the first release would remove it.
     - program
   * - P7
     - low
     - An unused state code went to SLEEP without resetting the outputs, so PRE could stay high.
     - The default branch runs the reset task.
     - sequencer reset test (pending)
