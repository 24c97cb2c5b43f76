# seq: first cut

The sequencer `retreg_seq`: `rtl/retreg_seq.sv`, synthesised by `make -f mk/seq.mk seq`
(`scripts/seq_synth.tcl`, then `scripts/seq2spice.py`) into `spice/retreg_seq.spice`. The planted
fault is `tests/faults/ready_at_handoff.patch`. The benches below are scratch decks in a run folder
outside the repository (runs/seq), not project benches.

## What it is

- Ten flip-flops (sky130_fd_sc_hd__dfrtp_1): the state bits `ss_q` (= EN_SS), `hdr_q` (= EN_BLD,
  HDR_B its inverse), `rdy_q` (= READY), `ho_q` (HANDOFF seen), one front flop `sync_q` and a
  five-bit counter for both N_REF and N_SET.
- 38 cells: 10 dfrtp_1, 1 dlclkp_1, 1 or2_1 (the PD pin gate), 1 buf_1 (EN_BIAS repeats EN_AMP),
  3 inv_1, 4 xnor2_1, 2 or2_0, 2 and2_0, 1 and3_1, 2 a21o_1, 2 a31oi_1, 1 a211oi_1, 1 o21bai_1,
  2 nand2_1, 1 nand2b_1, 1 nand3_1, 2 nand4_1, 1 nor2_1.
- The PD release synchroniser is `sync_q` then the state bit `ss_q`; the HANDOFF synchroniser is
  `sync_q` then the state bit `ho_q`. The architecture asks for two flops for each; the second stage
  is a state register in both, and the first stage is shared (the two events are never awaited at
  the same time). Separate pairs would make eleven flip-flops.
- The PD pin gate is an OR (clock held high while PD is high), not the AND with the inverse of PD
  that the architecture allows (see F3).

## Figures (scratch decks, runs/seq)

| check | deck | corner | figure | state proof beside it |
|---|---|---|---|---|
| RTL walk, reference model, 5 cases | tb_seq.sv (Icarus) | - | 586 checks, 0 fails | every output against the table at every falling clock edge |
| same bench on the mapped netlist | tb_seq.sv + build/seq/retreg_seq.v, kit Verilog models | - | 586 checks, 0 fails | same, plus the count of edges of each output in the full walk in the first full wake sequence (no extra edge) |
| one kit flip-flop by hand | ff_hand.sp | tt_1v80_27c | pass; CLK to Q 0.79 ns from the start of a 1 ns clock edge, 5 fF | Q after reset, D=1, D=0, D=1, reset |
| output edges, transistors | seq_tran_tt.sp | tt_1v80_27c | EN_BIAS, EN_AMP, EN_SS rise on the 2nd edge after PD falls; HDR_B, RAMP_RST fall, EN_BLD rises on the 34th; READY rises (EN_SS falls, RAMP_RST rises) on the 149th, 148.50 us after PD falls, 33.50 us after the HANDOFF step | edge list, gated clock: 149 edges, none in ON, none with PD high |
| same | seq_tran_ff.sp | ff_1v98_70c | same clock counts, READY 148.50 us | same |
| same | seq_tran_ss.sp | ss_1v62_0c | same clock counts, READY 148.50 us | same |
| supply current in ON, clock running at the pin | seq_tran_*.sp, 160 to 170 us | tt / ff / ss | 18.3 nA / 27.6 nA / 15.4 nA | READY = VDD |
| supply current, PD high, CLK running at the pin | seq_pd_*.sp, 20 to 60 us | tt / ff / ss | 0.49 nA / 2.13 nA / 0.36 nA | clk_pd held at VDD, gated clock static, flops 0, HDR_B = VDD |
| same, CLK stopped | seq_pd_*.sp, 70 to 100 us | tt / ff / ss | 0.49 nA / 2.13 nA / 0.37 nA | same |
| same, 70 C (header copied, .temp 70) | seq_pd_tt70.sp, seq_pd_ss70.sp | tt 1.80 V / ss 1.62 V | 0.57 nA / 0.38 nA | same |
| same with junction areas added to every cell MOS (kit_cells_junc.spice) | seq_pd_ff_junc.sp | ff_1v98_70c | 2.16 nA CLK running, 2.14 nA CLK stopped | same |

Power-down budget: 80 nA at 70 C; the kit's SPICE gives 2.1 nA at ff_1v98_70c. The kit's Liberty
does not agree with the kit's SPICE here: one dfrtp_1 alone at ff, 100 C, 1.95 V draws 0.8 to 1.4 nW
by the SPICE (ff_leak_cal.sp, four states) against 35.4 nW in sky130_fd_sc_hd__ff_100C_1v95. In the
SPICE an off device of the cells leaks about 2 to 4 pA that barely moves with temperature (drain to
bulk and gate, ioff_check.sp, tt 27 and 70 C), and subthreshold leakage is far below that, so the
sequencer's power-down current hardly changes from 27 to 70 C. The sign-off simulates the SPICE.

## Design failures met, cause and fix

- **F1. SETTLE one clock short.** Using the counter as the second HANDOFF stage (counter leaving
  zero = SETTLE) gave SETTLE 31 clocks: the edge that enters SETTLE also counts, and a 32-clock SETTLE
  path returns to the value RAMP waits on. Fix: the state bit `ho_q` as second stage (counter holds on
  the entry edge), paid for by sharing the front flop between the PD and HANDOFF synchronisers.
- **F2. Clock activity with PD high.** abc mapped `CLK & ~PD` to nor2b_1 with CLK on B_N, whose
  internal inverter toggles with CLK while PD is high. Fix: the pin gate is a kit cell instance in the
  RTL with the pins chosen (now or2_1, PD on A, CLK on B).
- **F3. An extra clock edge at PD release.** With an AND pin gate, PD falling while CLK is high made a
  rising edge; the RTL bench saw BIAS one clock early against its reference model. Fix: an OR pin gate
  that holds the clock high while PD is high; release then makes no edge, and the edge made when PD
  rises with CLK low meets registers PD is clearing.
- **F4. Ten PD inverters.** dfflibmap put one inverter of PD before each RESET_B. Fix: `opt` after
  dfflibmap merges them into one.
- **F5. Tie cell with one output used.** A constant output (checked on a scratch copy with two
  constant outputs) left conb_1's other output open and the writer refused the netlist. Fix: open
  outputs get their own net (`nc_*`); open inputs still fail.
- **F6. A flip-flop flipped in the simulator.** At ff_1v98_70c with the trapezoidal rule and at
  tt_1v80_27c with gear, both with a 20 ns step ceiling, BIAS counted 36 and 33 clocks: in the first
  0.16 ns step after a CLK breakpoint a whole dfrtp_1 (master and slave) changed state with its clock
  at rest (dbg_tt_i.sp). Not physics: the same 35 us run showed no flip with a 5 ns ceiling, with
  trtol=1, or with junction areas added to the cells (one run each). Fix in the decks: gear, trtol=1, 5 ns ceiling, and a check of every output edge
  against its clock count (check_tran.py), which would catch a miscount. Any project bench that
  includes retreg_seq for hundreds of microseconds can meet the same: it needs the same care or a
  check of the sequence.
- **F7. RTL registers unknown at time 0.** A PD that is high from time 0 is no event for the RTL's
  asynchronous reset. The bench raises PD at 1 ns. A co-simulation of the RTL (d_cosim with Icarus)
  needs the same, and the kit's Verilog models (primitives.v, sky130_fd_sc_hd.v with -DFUNCTIONAL)
  for the two kit cells the RTL instantiates.

## Not done

- No layout, no timing analysis (the OpenROAD flow is not built yet); the schematic has no wire load
  or clock skew. Hold margins were seen only in the transient at three corners.
- Output loads in the decks are 20 fF each; the real header gate on HDR_B (driven by an inv_1) is
  larger and its edge slower.
- No mismatch or power-up (R7) run of the sequencer.
