# Tapox

Tapox is the anti-fuse one-time-programmable trim store of a SKY130 microcontroller. It holds
16 words of 8 bits for bandgap, oscillator and ADC trim codes, and reads a word in a normal range or
in a margin-verify range chosen by the RANGE pin. The bit cell is a cascode anti-fuse: the gate
oxide of a thin-oxide nfet_01v8 is broken by a 5 V pulse on its fuse gate, and an nfet_g5v0d10v5
cascode shields the 1.8 V read path while it is programmed. The macro is designed at transistor
level on the sky130A kit.

```
 VREAD -> [rlbuf] -> VRL ----------------------------------+
 VPP --------------------+                                 |
                    [fgdrv x16] -- FG[15:0] (VRL in read)  |
 [seq] -- WL[15:0] -> [wsdrv x16] -- WS[15:0] --+          |
   |  \-- PRE CLE STB RANGE_Q FGP PD INHB       v          v
   |           column x8:  [bitcell x16] -- BL -- [clamp] -- SN --+-- [latch: gain stage, StrongARM] -- DOUT
   |                       [prog] [precharge] (SN reset, SH hold) |
   |          [refbranch: RN -> SRN | RV -> SRV, replicas] ----- [preamp: mirrors, catches]
 [bias] -- VCLN, VMID, IBIAS (self-biased, with start-up)
```

Each column senses its cell against its own replica reference on the same read-level rail VRL.
The clamp follower holds the bitline near 0.23 V, so every cell sees about 0.13 V. Two reference
branches repeat the cell path (clamp, cascode, res_high_po) into mirror diodes of their own: SRN
(155 kOhm, one unit of W 7, L 7) and SRV (15.5 kOhm, ten units of W 2, L 2), both always running.
RANGE and CLE pick which mirror output reaches the sense node SN, and only while CLE is high; an
output that is not connected is caught in saturation near VDD by an lvt PMOS gated by VMID, so no
output ever runs in triode and the diodes stay static. The word line rises with precharge, the
clamp drain is precharged by an NMOS follower, and every bitline is held at VSS between reads.

SN integrates the difference between the mirror current and the cell current from the end of its
reset to the strobe. An lvt gain stage (gain about 7) amplifies SN against SH, its sampled start
level, into the StrongARM latch through two 25 fF coupling capacitors. The StrongARM inputs are
held at VMID until auto-zero ends, which is just before the SN reset ends, so the gain stage's
offset is stored and the StrongARM sees only the change of SN during sensing, ten times larger
than the StrongARM's own offset at 10 % from the trip.

A read takes nine clocks of 4 ns: precharge for three with the word line up, sense for three,
strobe on the sixth edge, then two clocks of bitline reset.

## Results

Every figure below is from the schematic (leaf netlists from xschem, junction areas on every
device, estimated wire loads in the column and macro netlists), simulated with ngspice by
`signoff run signoff/tapox.toml` in a fresh clone (the CI job) on 2026-12-19. No figure comes from
an extracted layout or from a model. One column is drawn (see Layout below).

| specification row (bench) | limit | figure | run |
|---|---|---|---|
| pattern read back in both ranges (readback, misreads) | 0 | 0 at every corner | 5 corners |
| access time at 1.62 V (access) | 40 ns, stretch 20 ns | 21.2 to 21.9 ns; the row asks for the drawn column, which does not exist yet | 5 corners at 1.62 V |
| normal trip resistance (trip) | 80 to 300 kOhm | 92.17 (ss_cold) to 203.4 (ss_cold), 163.9 to 176.1 at tt; see Trip and read history | 5 corners |
| normal trip resistance, 20 seeds (trip) | 80 to 300 kOhm | 99.05 to 336.6, above 300 in seeds 7 and 10, missed; seeds 5, 16 and 17 failed the second reading of a bracket, not measured | tt, 20 seeds |
| verify trip resistance (trip) | 8 to 30 kOhm | 13.21 (ff_hot) to 23.49 (ss_cold), 16.39 to 20.34 at tt | 5 corners |
| verify trip resistance, 20 seeds (trip) | 8 to 30 kOhm | 13.21 to 23.49; seeds 5, 16 and 17 not measured, as above | tt, 20 seeds |
| 2 kOhm cell current over the verify trip current (trip) | at least 1 | 1.899 (ff_hot) to 2.173 (fs_cold), 1.782 to 2.108 over the seeds | 5 corners, 20 seeds |
| peak read current of a cell (readback) | 60 uA | 14.3 (ss_cold) to 30.6 (fs_cold) | 5 corners |
| virgin oxide during reads (readback) | 1.2 V | 0.47 (sf_hot) to 0.62 V (fs_cold) | 5 corners |
| thin-oxide stress under the program pulse (program) | 1.98 V | 1.62 to 1.80 V at the 1.62 V and 1.8 V corners; 1.9805 V at ff_hot and 1.9807 V at fs_cold, missed | 5 corners at VPP 5.25 V |
| read energy of a word of 2 kOhm cells (readback) | 90 pJ | 20.3 pJ at tt, without the sequencer's own switching (see below) | tt |
| read-level buffer phase margin (stability) | 45 degrees | 53.4 (fs_cold) to 58.4 (ff_hot), worst of three loads | 5 corners |
| bias and buffer start-up (startup) | started | 1 at every corner | 5 corners |
| preamp offset sigma (offset) | stretch 2 mV | 2.82 mV, missed | tt, 20 seeds |

The read energy leaves out the sequencer's own switching, because the whole-macro benches run the
sequencer as RTL (see Simulation notes). A separate transistor-level run of the synthesised
sequencer (3,433 transistors, tt, 1.8 V) drew 13.2 pJ over one read cycle and 10.8 pJ over an idle
one, so a read costs about 34 pJ in all. That run is not part of CI.

The trip rows come from the present trip search, run with `signoff sim` on 2026-12-20 at the
five corners and the 20 seeds; the other rows are from the CI run above.

### Trip and read history

The trip bench bisects the test row of every column after a fixed read history. A history word,
with 2 kOhm cells in the even columns and virgin cells in the odd ones, is read right before each
decision, either in the same range within a run of reads in that range, or in the other range.
Each figure below is the middle of a final bracket 7.5 % wide, and at a corner all eight columns
agree.

| corner | normal, same range, after 2 kOhm | normal, same range, after virgin | normal, range change, after 2 kOhm | normal, range change, after virgin | verify, same range, after 2 kOhm | verify, same range, after virgin | verify, range change, after 2 kOhm | verify, range change, after virgin |
|---|---|---|---|---|---|---|---|---|
| tt | 176.1 | 176.1 | 163.9 | 163.9 | 20.34 | 18.93 | 16.39 | 16.39 |
| ss_cold | 92.17 | 176.1 | 152.5 | 203.4 | 21.86 | 23.49 | 18.93 | 20.34 |
| ff_hot | 122.9 | 122.9 | 114.4 | 114.4 | 15.25 | 15.25 | 13.21 | 13.21 |
| sf_hot | 189.3 | 189.3 | 176.1 | 176.1 | 20.34 | 20.34 | 17.61 | 17.61 |
| fs_cold | 163.9 | 163.9 | 152.5 | 152.5 | 18.93 | 17.61 | 16.39 | 16.39 |

All figures are in kOhm. A range change lowers the trip by one to three bracket widths, except in
the normal range at ss_cold, where it raises it. At ss_cold a 2 kOhm read before a normal read
lowers its trip from 176.1 to 92.17 kOhm. Over the seeds the spread between the two histories of
one column is 7.5 to 15.5 % in the normal range and 15.5 to 24.1 % in the verify range. In seeds
5, 16 and 17 a bracket read again 2 % outside its ends read the wrong way, so those runs fail. The
decision there also depends on reads further back than the plan fixes. doc/design_notes.rst
gives the read plan and its reasons.

The readback also prints the lowest mirror-diode level (0.84 V at ss_cold against a clamp drain
need of about 0.35 V) and the fuse-gate rise above VRL during the first read (6 to 11 mV).

The read sequence of the macro, at a 4 ns clock, is precharge for three clocks with the word line
up, sense for two, strobe on the fifth edge, then two clocks of bitline reset, so a read cycle is
eight clocks (32 ns).

## Use

| command | what it does |
|---|---|
| `make readback` | builds everything, reads the pattern back at the typical corner and prints each word beside the expected one |
| `make test` | builds everything, runs the Tcl unit tests and `signoff run` on every configuration in signoff/ |
| `make layout` | draws the column's blocks and frame with Magic into build/mag and build/gds |
| `make trip-seeds` | the trip bench with 20 seeds at ss_cold and at ff_hot, through `signoff sim` |
| `make crossings` | the short benches at the crossed corners of scripts/crossings.toml |
| `make mismatch-table` | the trip bench at tt with mismatch in one group of blocks at a time, two seeds each |

The first two commands set up everything they need on a machine of the chip kind. They need the
sky130A kit under `PDK_ROOT`, ngspice, xschem, Magic, Yosys, Icarus Verilog, Verilator and Tcl 8.6.

The project needs the `signoff` command, which judges the design against the specification's
limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. What is not met yet is
listed in signoff/pending, one row each, with its reason. CI prints that list.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf blocks as xschem schematics, one block a file |
| spice/ | the column and the macro as SPICE; spice/tapox.spice is generated by spice/gen_top.tcl |
| rtl/, synth/ | the read sequencer in SystemVerilog, its Yosys script and the Verilog-to-SPICE writer |
| benches/ | ngspice decks and Tcl command benches; readback.sp, access.sp and seq_cosim.spice are generated by the Tcl scripts beside them |
| scripts/ | the trip-point bisection, its read plan, SPICE text helpers, the test pattern and the crossed-corner configuration |
| tests/ | Tcl unit tests; inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| layout/ | the column layout as Magic Tcl scripts, one a block, and the script that plots it |
| doc/ | design review, design notes, column layout |

## Layout

Every block of one column (the bit cell, the program block, the clamp, the reference branch, the
precharge, the preamp and the latch) is drawn in Magic Tcl from the kit's device generators and
placed in the column frame, which is 48.0 um by 240.0 um (11,520 um2). signoff/column.toml checks
each block and the whole column, and all pass DRC (the kit's KLayout deck and Magic's rules) and
LVS; a planted layout fault (tests/faults/mirror_wrong_side.patch) fails the preamp's LVS. The
column's extracted netlist (Magic, capacitance only) carries 813 fF of wiring. Simulated
extracted in the readback, it reads the pattern at tt and sf_hot but misreads 72 bits at ff_hot
(doc/design_notes.rst), so signoff/tapox.toml does not give the column its layout key yet, and
the benches simulate the schematic column with the extracted wiring of BL, SN, SH, SRN, SRV and X
as lumped loads (spice/tapox_column.spice; LVS compares the layout with the same netlist less
those loads). On the extracted column the access bench gave 26.6 to 28.3 ns at 1.62 V at every
corner. The trip bench merges the fourteen idle rows of the column into one instance to stay
within CI's time. doc/column_layout.rst gives the floorplan, the pins and
the extracted loads, and doc/tapox_column.png shows the layout.

## Simulation notes

The whole-macro benches (readback, access) run the sequencer RTL inside ngspice through
`d_cosim` (compiled by Verilator's `vlnggen`), with kit buffer cells on its outputs, because the
kit's device models make ngspice's set-up time grow with the square of the transistor count and
the 3,400-transistor sequencer would dominate every run. The sequencer's inhibit outputs are tied
off in those benches. doc/design_notes.rst gives the reasons and what they leave out.

| bench | CPU time of one run at tt |
|---|---|
| readback | about 6.5 min |
| access | about 3 min |
| trip (one corner or seed) | about 3 min, 60 reads |
| program | about 1 min |
| stability, startup, offset | under 10 s each |

CI runs every row at every corner, with 20 seeds for the mismatch rows; on 8 cores the signoff
run took 17 minutes.
