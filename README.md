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
   |           column x8:  [bitcell x16] -- BL -- [clamp] -- SN --+-- [latch] -- DOUT
   |                       [prog] [precharge] (SN reset, SH hold) |
   |          [refbranch: RN -> SRN | RV -> SRV, replicas] ----- [preamp]
 [bias] -- VCLN, VMID, IBIAS (self-biased, with start-up)
```

Each column senses its cell against its own replica reference on the same read-level rail VRL.
The clamp follower holds the bitline near 0.25 V, so every cell sees about 0.15 V. Two reference
branches repeat the cell path (clamp, cascode, res_high_po) into mirror diodes of their own: SRN
(155 kOhm, one unit) and SRV (15.5 kOhm, ten units), both always running, so the RANGE pin only
selects which mirror output reaches the sense node and moves no bias node. The word line rises
with precharge and the clamp device itself settles the bitline, so it takes over without a step,
and every bitline is held at VSS between reads. The latch compares the sense node SN at the strobe
with its own level at the start of sensing (SH).

## Results

Every figure below is from the schematic (leaf netlists from xschem, junction areas on every
device, estimated wire loads in the column and macro netlists), simulated with ngspice through
`signoff sim signoff/tapox.toml BENCH --corner C --samples 0` on 2026-12-19. Nothing is drawn or
extracted yet, and no figure comes from a model. CI prints the figures of its own run.

| specification row | limit | figure | corners run |
|---|---|---|---|
| pattern read back in both ranges (readback, misreads) | 0 | 0 at tt, ss_cold, ff_hot, sf_hot and fs_cold | all five |
| access time at 1.62 V (access) | 40 ns, stretch 20 ns | 21.4 ns at tt, 21.9 ns at ss_cold; the row asks for the drawn column, which does not exist yet | tt, ss_cold |
| normal trip resistance (trip) | 80 to 300 kOhm | 129.7 at tt, 152.7 at ss_cold, 99.1 at ff_hot | tt, ss_cold, ff_hot |
| verify trip resistance (trip) | 8 to 30 kOhm | 12.97 at tt, 15.45 at ss_cold, 10.63 at ff_hot | tt, ss_cold, ff_hot |
| 2 kOhm cell current over the verify trip current (trip) | at least 1 | 1.92 at tt, 1.99 at ss_cold, 1.78 at ff_hot | tt, ss_cold, ff_hot |
| peak read current of a cell (readback) | 60 uA | 14.4 (ss_cold) to 30.6 (fs_cold) | all five |
| virgin oxide during reads (readback) | 1.2 V | 0.47 (sf_hot) to 0.62 V (fs_cold) | all five |
| thin-oxide stress under the program pulse (program) | 1.98 V | 1.981 V at ff_hot, missed: see signoff/pending | ff_hot |
| read energy of a word of 2 kOhm cells (readback) | 90 pJ | 21.4 pJ at tt, without the sequencer's own switching, which a transistor run of the sequencer puts at 13.2 pJ a read cycle | tt |
| read-level buffer phase margin (stability) | 45 degrees | 56.3 at tt (light load); 54.3 to 59.4 over the five corners | all five |
| bias and buffer start-up (startup) | started | 1 | tt, ss_cold |
| preamp offset sigma, 20 seeds (offset) | stretch 2 mV | 2.82 mV, missed | tt |

The readback also prints the lowest mirror-diode level (0.82 V at ss_cold against a clamp drain
need of about 0.35 V) and the fuse-gate rise above VRL during the first read (6 to 11 mV).

The read sequence of the macro, at a 4 ns clock, is precharge for three clocks with the word line
up, sense for two, strobe on the fifth edge, then two clocks of bitline reset, so a read cycle is
eight clocks (32 ns).

## Use

| command | what it does |
|---|---|
| `make readback` | builds everything, reads the pattern back at the typical corner and prints each word beside the expected one |
| `make test` | builds everything, runs the Tcl unit tests and `signoff run` on every configuration in signoff/ |

Both commands set up everything they need on a machine of the chip kind. They need the sky130A
kit under `PDK_ROOT`, ngspice, xschem, Yosys, Icarus Verilog and Tcl 8.6.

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
| scripts/ | the trip-point bisection and the test pattern |
| tests/ | Tcl unit tests; inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes |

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
| trip (one corner or seed) | about 2.5 min |
| program | about 1 min |
| stability, startup, offset | under 10 s each |

CI runs every row at every corner, with 20 seeds for the mismatch rows, in about 3 CPU hours
spread over the machine's cores.
