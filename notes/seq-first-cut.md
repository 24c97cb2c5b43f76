# Sequencer, first cut

## 1. Design

The sequencer retreg_seq is written in `rtl/retreg_seq.sv` and synthesised by
`make -f mk/seq.mk seq` (`scripts/seq_synth.tcl`, then `scripts/seq2spice.py`) into
`spice/retreg_seq.spice`. Its planted fault is `tests/faults/ready_at_handoff.patch`.

Ten flip-flops (sky130_fd_sc_hd__dfrtp_1) hold the state. The state bits are `ss_q` (EN_SS), `hdr_q`
(EN_BLD, with HDR_B its inverse), `rdy_q` (READY) and `ho_q` (HANDOFF seen). The others are one
front flop `sync_q` and a five-bit counter for both N_REF and N_SET.

The PD release synchroniser is `sync_q` followed by the state bit `ss_q`, and the HANDOFF
synchroniser is `sync_q` followed by the state bit `ho_q`. The architecture asks for two flops for
each. Here the second stage is a state register in both, and the first stage is shared, because the
two events are never awaited at the same time. Separate pairs would make eleven flip-flops.

The PD pin gate is an OR that holds the clock high while PD is high, not the AND with the inverse of
PD that the architecture allows (section 4.3).

The netlist holds 38 cells, listed in the table below.

| cell | count | use |
|---|---|---|
| dfrtp_1 | 10 | flip-flops |
| dlclkp_1 | 1 | clock gate |
| or2_1 | 1 | PD pin gate |
| buf_1 | 1 | EN_BIAS, repeating EN_AMP |
| inv_1 | 3 | |
| xnor2_1 | 4 | |
| or2_0 | 2 | |
| and2_0 | 2 | |
| and3_1 | 1 | |
| a21o_1 | 2 | |
| a31oi_1 | 2 | |
| a211oi_1 | 1 | |
| o21bai_1 | 1 | |
| nand2_1 | 2 | |
| nand2b_1 | 1 | |
| nand3_1 | 1 | |
| nand4_1 | 2 | |
| nor2_1 | 1 | |

## 2. Figures

The checks below are scratch decks in a run folder outside the repository (runs/seq), not project
benches. Their figures are given in the table below, each with the state that proves it.

| check | deck | corner | figure | state proof beside it |
|---|---|---|---|---|
| RTL walk, reference model, 5 cases | tb_seq.sv (Icarus) | | 586 checks, 0 fails | every output against the table at every falling clock edge |
| same bench on the mapped netlist | tb_seq.sv + build/seq/retreg_seq.v, kit Verilog models | | 586 checks, 0 fails | same, plus the count of edges of each output in the full walk in the first full wake sequence (no extra edge) |
| one kit flip-flop by hand | ff_hand.sp | tt_1v80_27c | pass, CLK to Q 0.79 ns from the start of a 1 ns clock edge, 5 fF | Q after reset, D=1, D=0, D=1, reset |
| output edges, transistors | seq_tran_tt.sp | tt_1v80_27c | EN_BIAS, EN_AMP, EN_SS rise on the 2nd edge after PD falls. HDR_B, RAMP_RST fall and EN_BLD rises on the 34th. READY rises (EN_SS falls, RAMP_RST rises) on the 149th, 148.50 us after PD falls and 33.50 us after the HANDOFF step. | edge list, gated clock, 149 edges, none in ON, none with PD high |
| same | seq_tran_ff.sp | ff_1v98_70c | same clock counts, READY 148.50 us | same |
| same | seq_tran_ss.sp | ss_1v62_0c | same clock counts, READY 148.50 us | same |
| supply current in ON, clock running at the pin | seq_tran_*.sp, 160 to 170 us | tt / ff / ss | 18.3 nA / 27.6 nA / 15.4 nA | READY = VDD |
| supply current, PD high, CLK running at the pin | seq_pd_*.sp, 20 to 60 us | tt / ff / ss | 0.49 nA / 2.13 nA / 0.36 nA | clk_pd held at VDD, gated clock static, flops 0, HDR_B = VDD |
| same, CLK stopped | seq_pd_*.sp, 70 to 100 us | tt / ff / ss | 0.49 nA / 2.13 nA / 0.37 nA | same |
| same, 70 C (header copied, .temp 70) | seq_pd_tt70.sp, seq_pd_ss70.sp | tt 1.80 V / ss 1.62 V | 0.57 nA / 0.38 nA | same |
| same with junction areas added to every cell MOS (kit_cells_junc.spice) | seq_pd_ff_junc.sp | ff_1v98_70c | 2.16 nA CLK running, 2.14 nA CLK stopped | same |

## 3. Power-down leakage

The power-down budget is 80 nA at 70 C, and the kit's SPICE gives 2.1 nA at ff_1v98_70c. The kit's
Liberty does not agree with the kit's SPICE here. One dfrtp_1 alone at ff, 100 C, 1.95 V draws 0.8
to 1.4 nW by the SPICE (ff_leak_cal.sp, four states) against 35.4 nW in
sky130_fd_sc_hd__ff_100C_1v95. In the SPICE an off device of the cells leaks about 2 to 4 pA that
barely moves with temperature (drain to bulk and gate, ioff_check.sp, tt 27 and 70 C), and
subthreshold leakage is far below that. The sequencer's power-down current therefore hardly changes
from 27 to 70 C. The sign-off simulates the SPICE.

## 4. Design failures

### 4.1 SETTLE one clock short (F1)

Using the counter as the second HANDOFF stage, with the counter leaving zero as SETTLE, gave SETTLE
31 clocks. The edge that enters SETTLE also counts, and a 32-clock SETTLE path returns to the value
RAMP waits on. The second stage is now the state bit `ho_q`, and the counter holds on the entry
edge. The extra flip-flop is paid for by sharing the front flop between the PD and HANDOFF
synchronisers.

### 4.2 Clock activity with PD high (F2)

abc mapped `CLK & ~PD` to nor2b_1 with CLK on B_N, whose internal inverter toggles with CLK while PD
is high. The pin gate is now a kit cell instance in the RTL with its pins chosen (or2_1, PD on A,
CLK on B).

### 4.3 An extra clock edge at PD release (F3)

With an AND pin gate, PD falling while CLK is high made a rising edge, and the RTL bench saw BIAS
one clock early against its reference model. The pin gate is now an OR that holds the clock high
while PD is high. Release then makes no edge, and the edge made when PD rises with CLK low meets
registers that PD is clearing.

### 4.4 Ten PD inverters (F4)

dfflibmap put one inverter of PD before each RESET_B. An `opt` after dfflibmap merges them into one.

### 4.5 Tie cell with one output used (F5)

A constant output left conb_1's other output open, and the writer refused the netlist. This was
checked on a scratch copy with two constant outputs. Open outputs now get their own net (`nc_*`),
and open inputs still fail.

### 4.6 A flip-flop flipped in the simulator (F6)

At ff_1v98_70c with the trapezoidal rule and at tt_1v80_27c with gear, both with a 20 ns step
ceiling, BIAS counted 36 and 33 clocks. In the first 0.16 ns step after a CLK breakpoint a whole
dfrtp_1 (master and slave) changed state with its clock at rest (dbg_tt_i.sp). This is not physics.
The same 35 us run showed no flip with a 5 ns ceiling, with trtol=1, or with junction areas added to
the cells (one run each).

The decks use gear, trtol=1 and a 5 ns ceiling, and check every output edge against its clock count
(check_tran.py), which would catch a miscount. Any project bench that includes retreg_seq for
hundreds of microseconds can meet the same failure, and needs the same care or a check of the
sequence.

### 4.7 RTL registers unknown at time 0 (F7)

A PD that is high from time 0 is no event for the RTL's asynchronous reset, so the bench raises PD
at 1 ns. A co-simulation of the RTL (d_cosim with Icarus) needs the same. It also needs the kit's
Verilog models (primitives.v, sky130_fd_sc_hd.v with -DFUNCTIONAL) for the two kit cells that the
RTL instantiates.

## 5. Not run

This first cut had no layout and no timing analysis. Both came later with the stock flow
(notes/seq-flow.md). The schematic has no wire load or clock skew. Hold margins were seen only in the transient at three corners.

The output loads in the decks are 20 fF each. The real header gate on HDR_B, driven by an inv_1, is
larger and its edge slower.

No mismatch or power-up (R7) run of the sequencer was made.
