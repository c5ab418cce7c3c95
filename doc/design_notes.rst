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
* The whole-macro benches (readback, access) run the synthesised gate netlist of the sequencer
  event-driven in Icarus through ngspice's ``d_cosim``, and every sequencer output reaches the
  analog blocks through a kit buffer cell (buf_1, or buf_2 for PRE, CLE, STB, RANGE_Q and FGP).
  The input bridge carries a 0.3 ns delay that stands for a flip-flop's clock-to-output time.
* The trip bench keeps one ngspice session for the whole search. It stops the transient at each
  sample, changes the test resistors with ``alter`` and resumes, so set-up and the operating point
  are paid once.
