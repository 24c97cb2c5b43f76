# Sequencer views: reset test and self-checking bench

The sequencer's RTL (rtl/retreg_seq.sv) is checked in two views besides its transistor netlist. The
reset test runs the RTL alone in Icarus and counts outputs left unknown after PD. The self-checking
bench runs the same RTL inside ngspice (d_cosim with Icarus) against the Verilog-A model of
retreg_core, the 100 pF rail and the SoC's pin driver, and counts the checks that the state table
fails. Both compile the RTL with the kit's functional Verilog of the two kit cells that it
instantiates (sky130_fd_sc_hd__or2_1 and dlclkp_1, from primitives.v and sky130_fd_sc_hd.v with
FUNCTIONAL defined).

## 1. Reset test (seqreset)

### 1.1 Stimulus

tests/seq_reset.sv holds 77 copies of the sequencer, one for each pair of a state and a clock mode
below. Each copy starts with every register unknown, raises PD once from that power-up state, then
releases PD, drives the sequencer into its state by the state table's clock counts and raises PD
again. The states are the following.

| state before PD | how it is reached |
|---|---|
| OFF | PD released, no clock edge yet |
| OFF, release sampled | one edge after the release (the synchroniser's first stage set) |
| BIAS at count 0, 16 and 31 | 2, 18 and 33 edges after the release |
| RAMP | the 32nd edge of BIAS |
| RAMP, HANDOFF sampled | one edge after HANDOFF rises |
| SETTLE at count 0, 16 and 31 | 2, 18 and 33 edges after HANDOFF rises |
| ON | 4 edges after READY |

PD rises in seven clock modes: CLK stopped low, CLK stopped high, and CLK running with PD 2, 250,
500 and 750 ns after the last rising edge or at the next rising edge (where the count may first
move on by one). HANDOFF falls when HDR_B rises, as the latch in ss does.

### 1.2 Checks and figure

After each PD rise the outputs are sampled 1 ns later and at the end of a 5 us hold, with CLK in its
mode. Each output that is X or Z in a sample counts in unknown_outputs. A known output that is not
at its OFF value, or any output move during the hold, counts as a wrong output. After the second
PD the copy is released once more and must reach BIAS on the second edge.

The test prints a line for each case, a state line (cases, resets, resets that reached OFF, wrong
outputs, cases that missed their state before PD, restarts, cases by state) and
`unknown_outputs = N`. A zero is printed only when every case reached its state, every known
output was at OFF and every copy woke again; a count above zero is always printed.
scripts/seq_reset.sh exits with an error when the log holds no `unknown_outputs = N` line.

### 1.3 Runs

The runs below were made from the repository root; the slip was made in a scratch copy and not
kept.

| run | command | figure | CPU |
|---|---|---|---|
| as committed | `signoff sim signoff/retreg.toml seqreset --corner tt_1v80_27c` | unknown_outputs = 0 (154 resets reached OFF, 77 restarts) | 1.4 s |
| rdy_q left out of the reset | `bash scripts/seq_reset.sh` in the copy | unknown_outputs = 308 (0 resets reached OFF, 441 missed drive steps) | 0.3 s |

## 2. Self-checking bench (seqcheck)

### 2.1 Circuit

benches/seqcheck.sp holds the circuit, run by scripts/seq_check.sh. The sequencer and its PD
stimulus (benches/seqcheck_top.sv) run in Icarus through d_cosim. CLK (1 MHz) and PD reach it
through the SoC driver of benches/drive.spice (a kit buf_2 on its own supply with 20 fF), through
adc_bridge thresholds at half the supply; its outputs drive the model through dac_bridges. The
model of retreg_core (model/retreg.va, compiled by OpenVAF) takes its parameters from a fit at the
corner in the same run. CLR is tied to HDR_B, FB joins INN through 0 V and READY drives ARM, as in
retreg; BOR carries 55 fF for its route and the processor's input, and goes back to Icarus through
an adc_bridge so that its edges are in the record. The rail is benches/rail.spice (100 pF of kit
MIM) with its 500 uA load that is zero on a dead rail. A switch of 1 ohm, closed by the stimulus's
DIP, pulls VOUT to a source 50 mV below the model's V_BO, (vref0 + k_line (VDD - 1.8) + v_bor) /
k_bo from the fitted card.

The model's parameters are fitted in each run, at the corner that signoff gives.
scripts/seq_model_fit.py runs the model bench's block runs and fits (scripts/model_bench.py: ref,
ea with the bias, pass with the divider, ss through one cycle, on $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and the detector from the transistors' bor bench and its block run) and writes
retreg_params.spice for model/retreg_card.spice. The model bench's comparisons with the transistors
are not run here. The bench therefore lists the six analog blocks and the kit buffer in its cells,
and the drawn ones run extracted.

XSPICE gives each bridge and d_cosim a 1 ns delay unless told otherwise. The deck sets the
co-simulation's output delay to 0.3 ns (about dfrtp_1's clock to Q), the dac_bridge edges to
0.1 ns and the adc_bridge delays to 10 ps.

### 2.2 Stimulus

The stimulus cuts a wake by PD in each state, once with PD rising while CLK is high (250 ns after a
rising edge) and once while it is low (750 ns), and then holds PD high for six clocks. The cuts are
timed by the state table's counts from PD's release and from the first edge that samples HANDOFF
high, as follows.

| cut in | PD low for |
|---|---|
| OFF | 1 edge |
| BIAS | 12 edges |
| RAMP | 44 edges |
| SETTLE | 34 edges, HANDOFF, then 11 edges |
| ON | 34 edges, HANDOFF, then 38 edges |

Five edge cases follow, each once with PD rising while CLK is high and once while it is low. They
are listed in the table below.

| case | PD |
|---|---|
| RAMP, one edge after HANDOFF is first sampled | cut in the clock after that edge, before the second |
| BIAS at count 31 | cut 33 edges after the release |
| SETTLE at count 31 | cut 32 edges after the second edge that samples HANDOFF |
| BIAS, 10 edges in | high for 200 ns between two edges, then the next wake is cut in BIAS |
| SETTLE, 10 edges in | high for 200 ns between two edges, then the next wake is cut in BIAS |

A brown-out wake follows. Ten clocks into ON, DIP closes for 1 us (about t_dg/2), then, 50 clocks
later, for 4 us (about 2 t_dg); 50 clocks after that PD cuts the wake, with CLK high. A last wake
stays in ON for 150 clocks, and the run ends there. Its stimulus is timed by a second
input (QUARTER, rising a quarter period after each CLK edge and falling 200 ns later, which times
the pulses), not by delays inside Icarus: an output that
Icarus schedules by itself runs ahead of a SPICE step that is then cut back, and the Icarus shim
reports a time reversal.

### 2.3 Checks and figure

scripts/seq_check.py reads the co-simulation's digital nodes (ngspice eprvcd) and VOUT on a 100 ns
grid. A reference of the state table runs on the CLK, PD and HANDOFF that the sequencer saw: PD
rising gives OFF at once, BIAS follows the second edge after PD falls, RAMP 32 edges later, SETTLE
on the second consecutive edge that samples HANDOFF high, ON 32 edges later. The failed checks are
counted as follows.

| check | counts one error for |
|---|---|
| outputs held to the state table | each mid-cycle sample whose outputs are not the reference state's row (an X or Z output matches neither 0 nor 1) |
| OFF at once | each PD rise after which the outputs are not OFF 5 ns later (PD is the asynchronous reset) |
| READY after 32 clocks of SETTLE | each READY rise more than 250 ns from an end of SETTLE, and each end of SETTLE without READY |
| VOUT at READY | each READY rise with VOUT more than 2% from its final value |
| VOUT while READY | each stretch of READY in which VOUT leaves 2% of its final value |
| outputs move only on a cause | each output move more than 5 ns after every rising CLK edge and PD rise, and each second move after one cause |
| BOR low | each stretch of BOR high or unknown outside the window from t_dg into a long dip in ON to 20 ns after READY next falls (named as too soon inside the dip, or as not cleared after READY) |
| BOR set by a long dip | each dip of at least 1.5 t_dg in ON after which BOR is not high from t_dg + 3 us into it until READY falls |

The final VOUT is the mean of the last 20 us of the last wake, which must have been in ON for at
least 100 us. VOUT is not held to its band from a dip's start until 40 us after its end, while the
amplifier winds VG back down: after the 4 us dip VOUT overshoots to 1.072 V and is within 0.5 mV
of its final value 20 us later (tt_1v80_27c). A dip of at most 0.6 t_dg is short and must leave BOR
low; t_dg and V_BO come from the run's fitted parameters (`--detector retreg_params.spice --vdd`). A HANDOFF or PD release within 2 ps of a CLK edge could be sampled either way, so both
are tried and the fewer errors kept. The script prints the visits of each reference state, the PD
cuts by state and clock half, the sequencer's own row entries, READY rises, the final VOUT, and
`errors = N`. It prints no figure unless every state was visited, PD was cut into every state and
into every edge case of section 2.2 in both clock halves, and the final VOUT lies within 0.90 to
1.10 V. For the detector it also needs a long and a short dip, READY falling after the long one and a
wake after that, and it prints no figure for a dip that cannot be judged: outside ON, with VOUT not
below V_BO from 50 ns into it, neither long nor short, or with no t_dg and V_BO given. The edge cases are found from the reference's own count at each PD rise and from how long
PD stays high. The long run of section 3 is not held to the edge cases.

### 2.4 Runs

Both runs below are `signoff sim signoff/retreg.toml seqcheck --corner tt_1v80_27c` (after
`make gds`), with the model fitted at tt_1v80_27c. The planted fault is
tests/faults/ready_at_handoff.patch applied to a scratch copy of the repository. CPU is user plus
system time of the whole command, of which the fit takes 12 to 14 s.

The runs below came before the edge cases of section 2.2 were added.

| run | figure | state | CPU |
|---|---|---|---|
| as committed | errors = 0 | visits OFF 11, BIAS 9, RAMP 7, SETTLE 5, ON 3; one cut in each state with CLK high and one with CLK low; 3 READY rises at 3 ends of SETTLE; final VOUT 1.00045 V | 32 s |
| ready_at_handoff | errors = 125 | visits and cuts as above; 5 READY rises against 3 ends of SETTLE; final VOUT 1.00050 V | 28 s |

In the committed run VOUT was 1.00097 to 1.00108 V at each READY, and stayed within 0.62 mV of its
final value while READY was high. Under the fault, 117 mid-cycle samples show ON where the state
table has SETTLE, 5 READY rises come with no end of SETTLE and 3 ends of SETTLE have no READY. VOUT
at the early READY was 0.9816 to 0.9818 V, 1.9% below its final value: at typical and 500 uA the
model is already inside the 2% band at handoff, so this fault is caught by the clock count and not
by VOUT. The faulted copy shared the repository's Python environment; a copy that builds its own
(make model-prerequisites) took 46 s in an earlier run.

With the edge cases, the same command with `--schematic` (the reference, bias and amplifier as
schematics) gave the figures below. The planted fault ran in a scratch copy as before.

| run | figure | state | CPU |
|---|---|---|---|
| as committed | errors = 0 | visits OFF 25, BIAS 23, RAMP 13, SETTLE 9, ON 3; cuts with CLK high/low OFF 1/1, BIAS 5/5, RAMP 2/2, SETTLE 3/3, ON 1/1; each edge case 1/1; 3 READY rises at 3 ends of SETTLE; final VOUT 1.00274 V; 2085.5 us simulated | 83 s |
| ready_at_handoff | errors = 217 | visits and cuts as above; 9 READY rises against 3 ends of SETTLE; final VOUT 1.00055 V | not taken |

With the detector, the same command on a configuration whose seqcheck bench lists retreg_bor
(the reference, bias and amplifier extracted) gave errors = 0: visits OFF 26, BIAS 24, RAMP 14,
SETTLE 10, ON 4; cuts with CLK high/low ON 2/1, the rest as above; 4 READY rises at 4 ends of
SETTLE; final VOUT 1.00125 V; 2362.5 us simulated. VOUT was at most 0.9132 V in the dips, against a
V_BO of 0.9613 V. BOR stayed low through the 1 us dip, rose 3.38 us into the 4 us dip, and fell
8.2 ns after READY fell; it stayed low through the last wake. The command took 221 s of CPU, of
which the fit took 163 s (the transistors' bor bench 110 s).

## 3. Thousand PD cycles (seqcycles)

`make seqcycles` runs the same deck with a passive top (benches/seqcycles_top.sv) and PD from a PWL
source that scripts/seq_cycles_pd.py writes from seed 7: after 4 us high, each of 1000 cycles holds
PD low for 0.3 to 200 us and high for 0.3 to 20 us (uniform), and a last release holds it low for
600 us. About a quarter of the wakes reach ON at typical. The thousand cycles take about 111 ms,
and d_cosim with Icarus loses step with SPICE past 62.5 ms (section 4), so the run is made in four
segments of 250 consecutive cycles of that one schedule, each from a fresh operating point and each
ending in its own long ON. The checker is the one of seqcheck; it counts the segments together,
holds each to its own final VOUT, and adds the spread of VOUT at READY. Each segment starts the
model's VREF from its operating point, so the charge that handoffs leave on VREF builds up over
250 cycles (about 28 ms) at most, not over a thousand. The run goes through cycles/retreg_cycles.toml, which
is not a sign-off configuration, and CI does not run it.

One run of `make seqcycles` (after `make gds`), with the model fitted at tt_1v80_27c, gave the
figures below. CPU is user plus system time of the whole command, of which the fit takes 12 s.
The lowest VOUT at READY is 0.38% under the final value of its segment (the second).

| figure | value |
|---|---|
| errors | 0 |
| VOUT at READY, lowest and highest | 0.99609 V, 1.00107 V |
| VOUT at READY, standard deviation | 0.629 mV |
| final VOUT of the four segments | 0.99977 to 1.00017 V |
| READY rises, ends of SETTLE | 241, 241 |
| visits OFF, BIAS, RAMP, SETTLE, ON | 1004, 997, 838, 404, 241 |
| PD cuts with CLK high/low in OFF, BIAS, RAMP, SETTLE, ON | 1/6, 70/89, 225/209, 81/82, 112/125 |
| simulated time, CPU | 113.3 ms, 1229 s (20.5 minutes) |

## 4. Traps met

- A PD that is high from time 0 is no event for the RTL's asynchronous reset (as in the first cut's
  bench). A 30-cycle trial of the long run, with a stand-in for the model, held PD high from time 0
  in its PWL, and every output stayed at 0 until PD first fell; the checker counted those samples
  as errors. PD now rises at 10 ns. In seqcheck the
  stimulus raises PD at time 0 from the operating point's 0, and the pin reaches half the supply
  at 1.25 ns.
- A stimulus timed by delays inside Icarus made the Icarus shim print "time reversal" four times in
  a 30-cycle trial (Icarus 10 to 75 ns ahead of SPICE after a cut-back step), and the script fails
  a run whose log holds an error. The long run's PD is a PWL source, and seqcheck's stimulus waits
  for QUARTER edges. Neither has shown the message since.
- In seqcheck, d_cosim prints one warning at the first PD rise ("output scheduled with impossible
  delay (-7.02e-10) at 1.002e-09"); the outputs reach OFF 0.3 ns after PD crosses, and the run
  goes on. The long run's segments, whose PD rises at 10 ns, print no warning.
- d_cosim with Icarus (ngspice 45, Icarus 13) loses step with SPICE past 62.5 ms. The first long
  run, in one piece, printed "XSPICE time is behind vtime" at every clock edge from 62.501 ms on,
  with both times equal to the printed digits, and stopped at 62.646 ms with a time step too small
  (1.25e-19 s) at a PD edge. The messages start at 2^-4 s, where the spacing of double-precision
  numbers doubles. The script fails a run whose log holds either message, and the long run is
  made in segments.
- ngspice's wrdata keeps eight digits by default, so points 1 ps apart printed the same time; the
  bench writes VOUT on a 100 ns grid (linearize) with twelve digits and reads the logic as VCD.
