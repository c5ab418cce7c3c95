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
(127 kOhm, one unit of W 7, L 7) and SRV (15.5 kOhm, ten units of W 2, L 2), both always running.
RANGE and CLE pick which mirror output reaches the sense node SN, and only while CLE is high; an
output that is not connected is caught in saturation near VDD by an lvt PMOS gated by VMID, so no
output ever runs in triode and the diodes stay static. The word line rises with precharge, the
clamp drain is precharged by an NMOS follower, and every bitline is held at VSS between reads.
VREAD is held at 0.1 V through 10 kOhm, the level of every bench. Other levels are not
characterised, and the read does not tolerate them: at ss and -40 C a level of 0.7 V or 1.0 V put
every cell from 2 kOhm to virgin on the unprogrammed side.

SN integrates the difference between the mirror current and the cell current from the end of its
reset to the strobe. An lvt gain stage (gain about 6) amplifies SN against SH, its sampled start
level, into the StrongARM latch through two 25 fF coupling capacitors. Each StrongARM input also
has 35 fF to VSS, which takes the StrongARM's kick when the strobe rises, so that the gain stage
stays in saturation and SN and SH move by only a few millivolts. The gain stage's tail is mirrored
15 times from one unit of the SRN diode, so its resistive loads drop about 0.5 V at every corner
and track the reference resistor. Whenever CLE is low (between reads and during precharge) SN is
held at VMID, SH follows it and the StrongARM inputs are held at VMID. After CLE rises, auto-zero
ends first and the SN reset two slow inverter stages later, so the gain stage's offset is stored
and the StrongARM sees only the change of SN during sensing, and no read leaves anything behind for
the next one.

A read takes nine clocks of 4 ns: precharge for three with the word line up, sense for three,
strobe on the sixth edge, then two clocks of bitline reset. The 4 ns clock holds for the RTL
sequencer, which the whole-macro benches run and from which the access and readback figures come.
The synthesised sequencer does not meet timing with it at ss, -40 C and 1.62 V: simulated on
transistors there, it drops SETTLE at the end of the wake but never drops BUSY, so it stays in its
wake state and no read starts. A static timing run of the same netlist with the kit's ss, -40 C,
1.60 V library finds register-to-register paths of about 7.6 ns. With a 5 ns or 6 ns clock the
wake ends correctly at that corner. The sequencer's timing is not closed yet.

The setup and hold times of RD, A, RANGE, PGM and DIN against CLK are not characterised yet. With
RD raised 1.5 ns before the clock edge that starts the first read, the synthesised sequencer at
1.62 V (tt and sf at 85 C, 4 ns clock) took that read with its eight pull-downs still on, so the
bitlines were grounded while the word was sensed and the read was lost. At tt and 1.8 V the same
stimulus read correctly.

A program operation (RD with PGM high) writes the set bits of DIN into word A one at a time. The
sequencer raises FGP, which puts the word's fuse-gate line on VPP and every other one on VSS,
and holds every bitline at VDD through its inhibit PMOS. Each set bit, lowest first, is then
released from its inhibit and pulled to VSS for PULSE_CYCLES clocks (250 by default): the k-th set
bit (k = 0 for the lowest) is pulled down from the 3 + k(PULSE_CYCLES + 2)-th clock edge after the
edge that takes RD, for PULSE_CYCLES clocks. VPP (4.75 to 5.25 V, through 1 kOhm with 10 ns edges
in the benches) must rise only after a bit's pull-down has turned on and be back at VDD before it
turns off. At every other time VPP is held at VDD. Held over the step to the next bit or until the
operation ends, VPP lifts thin-oxide devices over 1.98 V (signoff/pending). PRE stays high for the
whole operation, so the precharge followers drive the clamp drains, and a bleeder PMOS holds each
inhibited bitline a few millivolts under VDD. The operation ends with the word line released and
four clocks with every bitline pulled to VSS.

## Results

The figures below come from `signoff run signoff/tapox.toml` in a fresh clone (the CI job,
`bash .ci/run`) on 2026-12-21 at commit f69b90a. The readback, access and program benches simulate
the extracted column (Magic's capacitance-only extraction of the drawn column, with parallel
fingers merged), with the other blocks (bias, read-level buffer, word drivers) as schematics. The
trip bench simulates the schematic column with the extracted wiring laid onto its nets, and its
figures hold for that netlist only. They do not carry over to the drawn column, which trips lower
and whose trip the project has not measured. The stability, start-up and offset benches hold
schematic blocks only. No figure comes from a model.

| specification row (bench) | limit | figure | netlist | run |
|---|---|---|---|---|
| pattern read back in both ranges (readback, misreads) | 0 | 0 at every corner | extracted column | 5 corners |
| access time at 1.62 V (access) | 40 ns, stretch 20 ns | 26.4 (ff_hot) to 28.0 ns (ss_cold), stretch missed | extracted column | 5 corners at 1.62 V |
| normal trip resistance (trip) | 80 to 300 kOhm | 122.9 (ff_hot) to 176.1 kOhm (ss_cold), 152.5 at tt, after every history | schematic column, extracted wiring, not the drawn column | 5 corners, every history |
| normal trip resistance, 20 seeds (trip) | 80 to 300 kOhm | 132.1 to 189.3 kOhm over the 160 columns, sigma(ln R) 5.8 % | schematic column, extracted wiring, not the drawn column | tt, 20 seeds |
| verify trip resistance (trip) | 8 to 30 kOhm | 13.21 (ff_hot) to 17.61 kOhm (ss_cold), 15.25 at tt | schematic column, extracted wiring, not the drawn column | 5 corners, every history |
| verify trip resistance, 20 seeds (trip) | 8 to 30 kOhm | 13.21 to 17.61 kOhm over the 160 columns, sigma(ln R) 5.6 % | schematic column, extracted wiring, not the drawn column | tt, 20 seeds |
| 2 kOhm cell current over the verify trip current (trip) | at least 1 | 1.825 (sf_hot) to 2.066 (fs_cold); 1.752 to 1.914 over the 20 seeds | schematic column, extracted wiring, not the drawn column | 5 corners, 20 seeds |
| trips and limit ratio at ff, 85 C, 1.98 V with the passives high (trip, signoff/crossing.toml) | as above | 163.9 kOhm, 18.93 kOhm, ratio 2.178, after every history | schematic column, extracted wiring, not the drawn column | one crossed corner |
| peak read current of a cell (readback) | 60 uA | 11.5 (ss_cold) to 23.0 uA (ff_hot) | extracted column | 5 corners |
| virgin oxide during reads (readback) | 1.2 V | 0.28 (sf_hot) to 0.34 V (fs_cold) | extracted column | 5 corners |
| thin-oxide stress under the program pulse, the cell breaking in mid-pulse, VDD 1.98 V at the pins (program) | 1.98 V | 1.62 V at the 1.62 V corners, 1.80 V at tt, 1.98011 V (ff_hot) and 1.98009 V (fs_cold), missed and listed in signoff/pending | extracted column | 5 corners at VPP 5.25 V |
| read energy of a word of 2 kOhm cells (readback) | 90 pJ | 42.2 pJ at tt, without the sequencer's own switching | extracted column | tt |
| read-level buffer phase margin (stability) | 45 degrees | 55.1 (fs_cold) to 60.3 degrees | schematic | 5 corners |
| bias and buffer start-up (startup) | started | 1 at every corner | schematic | 5 corners |
| preamp offset sigma (offset) | stretch 2 mV | 2.05 mV, missed | schematic | tt, 20 seeds |

The run took 23.0 minutes on 8 cores and 152 CPU minutes. signoff/column.toml in the same run
passed DRC, LVS and extraction of every block and of the column, and its column_read row
(0 misreads at tt, ss_cold and ff_hot on the extracted column); only its own program-block area
row is open. signoff/crossing.toml printed SIGNOFF PASS.

The trip search brackets each trip to 7.5 %, and a figure is the middle of its bracket, so 141.9
and 152.5 kOhm are neighbouring grid points. At the five corners every column is searched after
four histories (a 2 kOhm or a virgin word read just before, in the same range or in the other);
the histories of one column gave the same grid point at tt, ff_hot and sf_hot and differed by
one grid step at ss_cold and fs_cold. The 20 seeds run the same-range histories only, and sigma(ln
R) is taken over their 160 columns.

The read energy leaves out the sequencer's own switching, because the whole-macro benches run the
sequencer as RTL. A separate transistor-level run of the synthesised sequencer (3,433
transistors, tt, 1.8 V) drew 13.2 pJ over one read cycle of the earlier eight-clock read. That
run is not part of CI and was not repeated for the nine-clock read.

Runs outside CI, each recorded with its misses:

| run | what it showed |
|---|---|
| `make trip-seeds` (2026-12-21, the latch with its kick capacitors, schematic column with extracted wiring) | The trips hold for that netlist and do not carry over to the drawn column, which trips lower and whose trip is not measured. Every seed passed the end check at both corners. ss_cold: normal 152.5 to 271.2 kOhm (sigma of ln R 9.0 %), verify 14.19 to 21.86 kOhm (8.0 %), limit ratio 1.660 to 1.942. ff_hot: normal 106.4 to 132.1 kOhm (4.5 %), verify 12.29 to 15.25 kOhm (4.6 %), limit ratio 1.767 to 1.888 |
| `make crossings` (2026-12-21, same circuit) | the trip (schematic column with extracted wiring) held at all four crossings with one grid point a column after every history: normal 114.4 (ss, passives low) to 163.9 kOhm (ff, passives high), verify 12.29 to 18.93 kOhm, limit ratio 1.745 to 2.178; phase margin 55.1 to 59.2 degrees, start-up and offset held; program stress 1.98011 V at the two 1.98 V crossings, listed in signoff/pending. The crossing at ff, 85 C, 1.98 V with the passives high runs in CI (signoff/crossing.toml) |
| two-bit program at ff_hot, the program bench edited outside the repository (circuit of commit fa1ae47) | VPP held over the step to the second bit: 1.98413 V; VPP held until the operation ends: 2.05488 V; listed in signoff/pending |
| `make mismatch-table` (schematic, after the tail and reset changes, before the kick capacitors) | normal: preamp 3.3 %, latch 2.4 %, precharge 2.4 %, the rest under 2 %; verify: preamp 5.8 %, reference branch 2.8 %, clamp 2.4 %; see doc/design_notes.rst |

## Use

| command | what it does |
|---|---|
| `make readback` | builds everything, reads the pattern back at the typical corner and prints each word beside the expected one |
| `make test` | builds everything, runs the Tcl unit tests and `signoff run` on every configuration in signoff/ |
| `make layout` | draws the column's blocks and frame with Magic into build/mag and build/gds |
| `make extracted` | extracts the column with `signoff extract` and merges its parallel fingers into build/extracted/tapox_column_merged.spice |
| `make trip-seeds` | the trip bench with 20 seeds at ss_cold and at ff_hot, through `signoff sim` |
| `make crossings` | the short benches at the crossed corners of scripts/crossings.toml, which includes signoff/crossing.toml |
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
| scripts/ | the trip-point bisection, its read plan, SPICE text helpers, the test pattern, the crossed-corner configuration and the block, column and trip-bench entries that signoff/tapox.toml and signoff/crossing.toml include |
| tests/ | Tcl unit tests; inputs in tests/cases/ |
| signoff/ | the configurations (the macro, the drawn column and one crossed corner), the locked limits and the pending list |
| layout/ | the column layout as Magic Tcl scripts, one a block, and the script that plots it |
| doc/ | design review, design notes, column layout |

## Layout

Every block of one column (the bit cell, the program block, the clamp, the reference branch, the
precharge, the preamp and the latch) is drawn in Magic Tcl from the kit's device generators and
placed in the column frame, which is 48.0 um by 240.0 um (11,520 um2). signoff/column.toml checks
each block and the whole column, and all pass DRC (the kit's KLayout deck and Magic's rules) and
LVS; a planted layout fault (tests/faults/mirror_wrong_side.patch) fails the preamp's LVS, and a
short deck of its own (benches/column_read.sp) reads a 2 kOhm, a virgin and a 50 kOhm cell in both
ranges on the extracted column at three corners. The column's extracted netlist (Magic,
capacitance only) carries 833 fF of wiring. signoff/tapox.toml gives the column its layout, so the
readback, access and program benches simulate the extracted column. They use the project's copy
of Magic's extraction in which the parallel fingers of each device are merged into one instance
(`make extracted`, scripts/parallel.tcl), because ngspice's time follows the instance count. The
trip bench runs the schematic column with the extracted wiring laid onto its nets and its
fourteen idle rows merged into one instance, to stay within CI's time (doc/design_notes.rst).
doc/column_layout.rst gives the floorplan, the pins and
the extracted loads, and doc/tapox_column.png shows the layout.

## Simulation notes

The whole-macro benches (readback, access) run the sequencer RTL inside ngspice through
`d_cosim` (compiled by Verilator's `vlnggen`), with kit buffer cells on its outputs, because the
kit's device models make ngspice's set-up time grow with the square of the transistor count and
the 3,400-transistor sequencer would dominate every run. The sequencer's inhibit outputs are tied
off in those benches. doc/design_notes.rst gives the reasons and what they leave out. The
access and trip benches cap the time step at 0.5 ns, which moved the sense signal by about 1 mV
against 0.02 ns at tt in a slice of eight columns; 1 ns moved the normal trip by one step of the
search. The readback, whose cells lie far from either trip, caps it at 1 ns.

| bench | CPU time of one run in the CI run of f69b90a |
|---|---|
| readback, extracted column | 12.6 to 13.3 min a corner |
| access, extracted column | 2.7 to 3.4 min a corner |
| trip, a corner (four histories, 60 reads) | 3.5 to 4.9 min |
| trip, a mismatch seed (same-range histories) | 1.7 to 2.5 min |
| trip, the crossed corner of signoff/crossing.toml | 2.9 min |
| program, extracted column | 0.9 to 1.0 min a corner |
| column_read (signoff/column.toml), extracted column | 0.2 to 0.3 min a corner |
| stability, startup, offset | under 10 s each |

Each run is one single-threaded ngspice process, and the figures are the wall time of each run
while eight ran at once on 8 cores. The whole CI run took 152 CPU minutes. An earlier run of
8cb9987, with the same circuits and benches, took 171 CPU minutes with every bench about a fifth
slower, so these times vary with the machine by that much.
