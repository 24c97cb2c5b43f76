# The sequencer miscounts in the whole-circuit transient

**Failure.** In the wake runs of the whole regulator (retreg with its sequencer at transistor level)
the BIAS or SETTLE state sometimes lasted the wrong number of clocks: BIAS 40, 35, 31, 30 or 16
clocks instead of 32, SETTLE 29.6 us instead of 33 to 34, or the sequencer stayed in BIAS. Which run
miscounted depended on the corner and on ngspice's options, not on the circuit: with one netlist,
tt_1v80_27c counted right with reltol=1e-4 and wrong with default tolerances, trtol=1, gear,
chgtol=1e-18 or 1e-16, or a 10 ns step ceiling (scratch copies of the wake deck, 400 us). The first
whole sign-off run gave BIAS 40 clocks at ss_1v62_0c and 35 at ff_1v98_70c, so the bench's sequence
check withheld wake_us there.

**Cause.** ngspice took one time step across a clock edge and the flip-flops' answer to it. A run of
the sequencer alone at ss_1v62_0c (100 ps clock edges, default options, 50 us) counted 0 to 27 and
then 20: on the edge from 27 to 28 the solver went from the edge's start straight to 1.18 ns after it,
with the clock, the gated clock and the counter's outputs all switched within that one step and
ringing afterwards (trapezoidal ringing of +-0.03 V on every node). Bit 3's D input has a real static
hazard in that window (bit 2 rises before the AND of bits 0 and 1 falls), harmless on silicon,
where the master latch has closed before it, but inside one solver step the latch saw it. The RTL and
the mapped netlist count right in Icarus (586 checks), and the sequencer alone counts right with a
5 ns step ceiling (notes/seq-first-cut.md, F6).

Tried and not kept: 2 ns clock edges; estimated wire loads on the sequencer's nets (kept as wire
loads, not as the fix); cshunt=1e-15 (ss right, ff wrong); gmin=1e-15 (ff right, ss wrong); gear;
a 5 ns step ceiling over the whole run (over 14 minutes, past the bench's time limit); guides at
both clock edges with eight breakpoints each (right at every corner, 14 to 20 minutes of CPU a run).

**The kit cells extracted.** The sequencer's kit cells now run as the kit's layouts extracted by
Magic, with junction areas and wire capacitance (spice/retreg_seq.spice is included by
spice/retreg.spice, and each kit cell has its own `[[cell]]` with `parasitics = "c"`). The run
folder's cells.spice of the wake bench at ff_1v98_70c holds all 19 kit cells (the sequencer's 18
and the pin driver's buf_2) marked "extracted by Magic", with ad, as, pd and ps on every device. With
them and no guides the wake bench counted right at ff_1v98_70c (0 and 500 uA) and at ss_1v62_0c (no
load), but at tt_1v80_27c BIAS lasted 44 clocks at both loads. The extracted cells help and are
right by the specification, but they are not the fix.

**Fix.** One time-step guide source in the wake bench, connected to nothing, whose corners put
breakpoints 0.1, 0.4, 1.6 and 6.4 ns after every rising clock edge for the first 250 clocks. The
flip-flops act on the rising edge only, so the falling edge needs none. In a scratch copy of the
tt_1v80_27c no-load wake run the sequencer counted right with this one source (BIAS 32.0 us, SETTLE
33.6 us), as it did with two sources and eight breakpoints. The clock stops after 260 clocks,
because in ON the sequencer gates its own clock and READY is due by 250 us. Scratch runs of ngspice
alone on that deck took 368 s of CPU with both changes, 416 s with eight breakpoints and 462 s with
the clock running to the end; a 0.5 us step ceiling in place of 0.2 us was slower still. With the
fix every wake run of the row counted right (BIAS 32.0 us, SETTLE 33.6 to 33.8 us at the three
corners and both loads), and every run of the planted fault was withheld by the sequence check
(SETTLE 1.6 to 1.8 us). Each run's figure and CPU time is in notes/ci-time.md.

**The PD edge through the driver.** With the SoC driver (a kit buf_2) between the bench's PD source
and the pin, a 10 ns edge at the buffer's input let the solver take one 2 ns step across the
buffer's switching and the reset release of all ten flip-flops: at ss_1v62_0c every flip-flop came
out of reset set, READY high at PD release (wake run, ss_1v62_0c, no load, before this fix). Fix: the
source at the buffer's input has a 0.1 ns edge, so a breakpoint is placed just before the buffer
switches, and the pin sees the buffer's own edge.

**Guard.** The wake bench checks the sequence it measures (BIAS 32 clocks, READY 33 to 35 clocks
after HANDOFF) and prints no figure when it is wrong, so a miscount is never a wake time.
