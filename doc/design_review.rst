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
