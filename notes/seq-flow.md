# Sequencer layout through the stock flow

## 1. Design

The sequencer (rtl/retreg_seq.sv) is laid out by the kit's stock OpenROAD-flow-scripts flow on
sky130hd. flow/seqflow.sh empties its work folder (build/flow, or flow/ in the sign-off's run folder), runs `make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk` there and reads the figures from the flow's own metrics with
scripts/flow_figures.py. `make flow` and the command bench seqflow run the same script. The flow
synthesises the RTL itself, so the pin gate (or2_1) and the clock gate (dlclkp_1) are the RTL's own
instances and the rest is the flow's mapping.

## 2. Flow settings

The settings below are those of flow/config.mk and flow/retreg_seq.sdc. Everything else is the
platform's default.

| setting | value |
|---|---|
| platform | sky130hd, synthesis with sky130_fd_sc_hd__tt_025C_1v80 |
| synthesis | slang front end, ABC area script |
| slow corner | sky130_fd_sc_hd__ss_100C_1v60 |
| fast corner | sky130_fd_sc_hd__ff_n40C_1v95 |
| die | 50 x 50 um |
| core | 39.10 x 38.08 um at (5.52, 5.44) um, 14 rows |
| placement density | 0.40 |
| hold repair margin | 0.1 ns |
| threads | 2 |
| clock | CLK, 1000 ns |
| derate | 0.95 early, 1.05 late, on cells and nets |
| pins | inputs driven by buf_2, outputs loaded with 20 fF |
| PD, HANDOFF | at most 10 ns without clock latency, no hold check |
| outputs | unconstrained |

No kit Liberty lies at 1.62 V or 70 C, so the two corners bracket the operating range from outside.
The fast Liberty is at 1.95 V, 30 mV under the range's 1.98 V. The kit's fast Liberties at -40 C
give dfrtp_1 15% less delay at 1.95 V than at 1.76 V, so the 30 mV is worth about 2.5%, under
10 ps on the worst hold path (0.27 ns from clock to D) against its 0.29 ns of slack.
PD clears every register at once, and its release is sampled by sync_q alone (every other register
holds D = Q = 0 in OFF), so recovery and removal are not timed. HANDOFF is sampled by sync_q and then
ho_q. Both inputs keep a bound instead of a clock relation. The outputs enable analog blocks that have
no clock.

## 3. Figures

The bench's figures below come from `signoff sim signoff/retreg.toml seqflow --corner tt_1v80_27c`
(run folder build/signoff/retreg.sim.seqflow, flow in build/flow), which took 70.2 s of CPU (60.6 s
user, 9.6 s system) and 59 s of wall time with the flow's two threads. Held to one core by taskset,
an earlier run of the same bench gave the same figures in 73.6 s of CPU and 75 s of wall time.

| figure | value | limit |
|---|---|---|
| seqflow.violations | 0 | at most 0 |
| seqflow.drc_errors (detailed router, last iteration) | 0 | |
| seqflow.antenna_nets (check_antennas after routing) | 0 | |
| seqflow.setup_slack_ns | 9.029 | at least 0 |
| seqflow.hold_slack_ns | 0.289 | at least 0 |
| seqflow.corners | 2 | |
| seqflow.clock_period_ns | 1000 | the script fails above 1000 |
| seqflow.derate_early, derate_late | 0.95, 1.05 | |

The slacks are the flow's finish__timing__setup__ws and finish__timing__hold__ws, each the worst over
both corners on the RCX parasitics of the routed design. The bench prints beside them the corners
that the final report read (its read_liberty -corner lines) and the derates of 6_final.sdc, and
fails if the corners are not slow and fast or a derate is not 5%.

The table below splits the slacks by corner. It comes from an OpenROAD session on 6_final.odb with
6_final.spef and 6_final.sdc, one find_timing_paths a corner (a scratch script, not committed).

| corner | setup slack | setup endpoint | hold slack | hold endpoint |
|---|---|---|---|---|
| slow | 9.029 ns | sync_q D, from HANDOFF | 0.932 ns | ho_q D |
| fast | 9.717 ns | sync_q D, from HANDOFF | 0.289 ns | cnt_q[1] D |

scripts/flow_figures.py reads CLK's period from the create_clock line of 6_final.sdc, the flow's
copy of flow/retreg_seq.sdc, and fails when it is longer than the 1 MHz clock's 1000 ns, since a
longer period would time a slower clock. A later `make flow` (81.6 s of CPU) gave the same slacks
and clock_period_ns = 1000.

The worst setup slack is that of the 10 ns input bound. In the flow's 6_finish.rpt it runs from
the HANDOFF port through its port buffer (clkdlybuf4s15_1, 0.32 ns) and an o21bai_1 (0.32 ns) to
sync_q D, which it reaches at 0.68 ns against 9.71 ns (the bound less 0.29 ns of setup time) at the
slow corner. Register to register, setup slack is
997.70 ns at slow and 999.28 ns at fast. The worst hold path is a counter bit fed back through two
gates, both ends behind the same two clkbuf_8 levels. The flow found no hold violation to repair.

The routed block has 76 instances (60 logic cells and 16 taps), 618 um2 of cells and 41.5% of the
core. The detailed router cleared its violations in the fourth iteration (6, 7, 6, then 0).
The supply pins VDD and VSS are met5 stripes.

## 4. Routed netlist against the simulated one

The routed netlist (6_final.v) is not the one that `make seq` writes into spice/retreg_seq.spice.
The comparison below uses build/seq/retreg_seq.v, which scripts/seq_synth.tcl writes on the way and
from which scripts/seq2spice.py gives a SPICE file equal to the committed one (checked with diff).

The table below counts cells by type in the simulated netlist, in the routed one, and in a routed
netlist made from the simulated one (see 4.2).

| cell | simulated | routed | routed from the simulated netlist |
|---|---|---|---|
| dfrtp_1 | 10 | 10 | 10 |
| dlclkp_1 | 1 | 1 | 1 |
| or2_1 | 1 | 2 | 1 |
| a211oi_1 | 1 | 0 | 1 |
| a21o_1 | 2 | 0 | 2 |
| a21oi_2 | 0 | 2 | 0 |
| a31oi_1 | 2 | 0 | 2 |
| and2_0 | 2 | 0 | 2 |
| and3_1 | 1 | 0 | 1 |
| buf_1 | 1 | 0 | 0 |
| ha_1 | 0 | 1 | 0 |
| inv_1 | 3 | 9 | 3 |
| inv_2 | 0 | 1 | 0 |
| nand2_1 | 2 | 9 | 2 |
| nand2_2 | 0 | 2 | 0 |
| nand2b_1 | 1 | 0 | 1 |
| nand3_1 | 1 | 1 | 1 |
| nand3_2 | 0 | 1 | 0 |
| nand4_1 | 2 | 2 | 2 |
| nor2_1 | 1 | 2 | 1 |
| nor2_4 | 0 | 1 | 0 |
| nor3_1 | 0 | 1 | 0 |
| o21ai_1 | 0 | 1 | 0 |
| o21bai_1 | 1 | 1 | 1 |
| or2_0 | 2 | 0 | 2 |
| xnor2_1 | 4 | 1 | 4 |
| clkdlybuf4s15_1 (port buffers) | 0 | 9 | 9 |
| clkbuf_8 (clock tree) | 0 | 3 | 3 |
| total | 38 | 60 | 49 |

### 4.1 What differs

- **Mapping.** The flow's own synthesis maps the logic differently. The 25 gates of the simulated
  netlist (all but the flip-flops, the two gates of the RTL and the buf_1) become 36 others, among
  them a half adder for the counter and cells of drive 2 and 4 that its ABC run picks. Only the ten
  flip-flops, the clock gate and the pin gate keep their type and role.
- **Port buffers.** Placement buffers every port but CLK with clkdlybuf4s15_1 (2 inputs, 7 outputs).
  PD now reaches the pin gate and the reset inverter through one of them. The simulated netlist's
  buf_1, which makes EN_AMP a copy of EN_BIAS (a buf_4 in the flow's synthesis), is removed at
  placement before the ports are buffered, and each of the two ports gets its own buffer from the
  same net.
- **Clock tree.** The tree builder puts three clkbuf_8 on clk_g (a root and two leaves of five
  flip-flops). CLK and clk_pd have one sink each and get no buffer.
- **Repair.** No hold or setup buffers and no resizing after synthesis. No tie cells (the RTL has no
  constant).
- **Physical cells.** 16 tapvpwrvgnd_1 and 136 fill cells (26 fill_1, 23 fill_2, 18 fill_4,
  69 fill_8) lie in the DEF and GDS and are left out of 6_final.v. No decap and no antenna diode.

The twelve buffers are not in any transistor bench. With PD high the pin gate holds clk_pd high and
every register is cleared, so the clock and output buffers stay static and cost leakage only, which
the pd bench's sequencer current does not include.

### 4.2 Routed from the simulated netlist

A second run gave the flow the simulated netlist in place of its synthesis (in build/flow-netlist:
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<root>/flow/config.mk NUM_CORES=1
SYNTH_NETLIST_FILES=<root>/build/seq/retreg_seq.v`, 70.4 s of CPU). Its routed netlist keeps 37 of
the 38 simulated cells with their instance names and types, and with the same connections once the
port buffers and the clock tree are looked through. Only the buf_1 of EN_AMP is gone, as above. It
routed with 0 violations, setup slack 9.050 ns and hold slack 0.280 ns. The configuration does not
use it. With it, the layout would hold the simulated cells plus the twelve buffers.

### 4.3 Equivalence

`make flow-equiv` (flow/equiv.tcl) proves the routed netlist equal to the simulated one with
yosys-abc's dsec. Each netlist is read with the kit's Liberty functions (the clock gate from
flow/cells_equiv.v, as read_liberty does not model its state table), and clk2fflogic puts the pin
gate, the clock gate's latch and the asynchronous reset on the solver's clock, with every register
at 0 at the start. On the run of section 3 dsec reported "Networks are equivalent" in 0.03 s (0.4 s
of CPU for the whole target). The same script on a copy of the routed netlist with one nand2_1
changed to a nor2_1 reported "Networks are NOT EQUIVALENT" and stopped with an error. The proof is of logic in zero delay;
timing is the flow's.
