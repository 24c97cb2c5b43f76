# Sequencer miscount in the whole-circuit transient

## 1. Design of the wake bench

The wake bench runs the whole regulator, retreg with its sequencer at transistor level. It holds one
time-step guide source, connected to nothing, whose corners put breakpoints 0.1, 0.4, 1.6 and 6.4 ns
after every rising clock edge for the first 250 clocks. The flip-flops act on the rising edge only,
so the falling edge needs none. The clock stops after 260 clocks, because in ON the sequencer gates
its own clock and READY is due by 250 us.

The sequencer's kit cells run as the kit's layouts extracted by Magic, with junction areas and wire
capacitance. spice/retreg_seq.spice is included by spice/retreg.spice, and each kit cell has its own
`[[cell]]` with `parasitics = "c"`. The run folder's cells.spice of the wake bench at ff_1v98_70c
holds all 19 kit cells (the sequencer's 18 and the pin driver's buf_2) marked "extracted by Magic",
with ad, as, pd and ps on every device.

The bench checks the sequence it measures (BIAS 32 clocks, READY 33 to 35 clocks after HANDOFF) and
prints no figure when it is wrong, so a miscount is never a wake time.

## 2. Results

With the guide every wake run of the row counted right, with BIAS 32.0 us and SETTLE 33.6 to 33.8 us
at the three corners and both loads. Every run of the planted fault was withheld by the sequence
check (SETTLE 1.6 to 1.8 us). Each run's figure and CPU time is in notes/ci-time.md.

In a scratch copy of the tt_1v80_27c no-load wake run the sequencer counted right with the one guide
source (BIAS 32.0 us, SETTLE 33.6 us), as it did with two sources and eight breakpoints. Scratch
runs of ngspice alone on that deck took the CPU times in the table below. A 0.5 us step ceiling in
place of 0.2 us was slower still.

| variant | CPU |
|---|---|
| one guide on rising edges, clock stopped after 260 clocks | 368 s |
| eight breakpoints | 416 s |
| clock running to the end | 462 s |

## 3. Failure

In the wake runs before the guide, the BIAS or SETTLE state sometimes lasted the wrong number of
clocks. BIAS lasted 40, 35, 31, 30 or 16 clocks instead of 32, SETTLE lasted 29.6 us instead of 33
to 34, or the sequencer stayed in BIAS. Which run miscounted depended on the corner and on ngspice's
options, not on the circuit. With one netlist, tt_1v80_27c counted right with reltol=1e-4 and wrong
with default tolerances, trtol=1, gear, chgtol=1e-18 or 1e-16, or a 10 ns step ceiling (scratch
copies of the wake deck, 400 us). The first whole sign-off run gave BIAS 40 clocks at ss_1v62_0c and
35 at ff_1v98_70c, so the bench's sequence check withheld wake_us there.

## 4. Cause

ngspice took one time step across a clock edge and the flip-flops' answer to it. A run of the
sequencer alone at ss_1v62_0c (100 ps clock edges, default options, 50 us) counted from 0 to 27 and
then 20. On the edge from 27 to 28 the solver went from the edge's start straight to 1.18 ns after
it, with the clock, the gated clock and the counter's outputs all switched within that one step and
ringing afterwards (trapezoidal ringing of 0.03 V either way on every node).

Bit 3's D input has a real static hazard in that window, because bit 2 rises before the AND of bits
0 and 1 falls. It is harmless on silicon, where the master latch has closed before it, but inside
one solver step the latch saw it. The RTL and the mapped netlist count right in Icarus (586 checks),
and the sequencer alone counts right with a 5 ns step ceiling (notes/seq-first-cut.md, F6).

## 5. Remedies tried and not kept

The remedies in the table below were tried and not kept.

| remedy | result |
|---|---|
| 2 ns clock edges | not kept |
| estimated wire loads on the sequencer's nets | kept as wire loads, not as the fix |
| cshunt=1e-15 | ss right, ff wrong |
| gmin=1e-15 | ff right, ss wrong |
| gear | not kept |
| a 5 ns step ceiling over the whole run | over 14 minutes, past the bench's time limit |
| guides at both clock edges with eight breakpoints each | right at every corner, 14 to 20 minutes of CPU a run |

With the extracted kit cells and no guides, the wake bench counted right at ff_1v98_70c (0 and 500
uA) and at ss_1v62_0c (no load), but at tt_1v80_27c BIAS lasted 44 clocks at both loads. The
extracted cells help and are right by the specification, but they are not the fix.

## 6. The PD edge through the driver

The SoC driver, a kit buf_2, sits between the bench's PD source and the pin. A 10 ns edge at the
buffer's input let the solver take one 2 ns step across the buffer's switching and the reset release
of all ten flip-flops. At ss_1v62_0c every flip-flop came out of reset set, with READY high at PD
release (wake run, ss_1v62_0c, no load, before this fix). The source at the buffer's input now has a
0.1 ns edge, so a breakpoint is placed just before the buffer switches, and the pin sees the
buffer's own edge.
