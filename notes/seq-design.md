# Sequencer design

rtl/retreg_seq.sv is a synchronous Moore machine on CLK (1 MHz). PD is the asynchronous reset of
every register. Ten flip-flops hold the state, the fewest that the power-down leakage budget allows.

## 1. States and outputs

The states and their outputs are listed in the table below.

| state  | EN_BIAS | EN_AMP | EN_SS | RAMP_RST | HDR_B | EN_BLD | READY | leaves when |
|--------|---------|--------|-------|----------|-------|--------|-------|-------------|
| OFF    | 0       | 0      | 0     | 1        | 1     | 0      | 0     | PD low, through a two-flop synchroniser |
| BIAS   | 1       | 1      | 1     | 1        | 1     | 0      | 0     | after N_REF = 32 clocks |
| RAMP   | 1       | 1      | 1     | 0        | 0     | 1      | 0     | HANDOFF high, through a two-flop synchroniser |
| SETTLE | 1       | 1      | 1     | 0        | 0     | 1      | 0     | after N_SET = 32 clocks |
| ON     | 1       | 1      | 0     | 1        | 0     | 1      | 1     | PD high (from any state, at once, to OFF) |

## 2. Registers

The state is encoded in the registers below. RAMP and SETTLE have the same outputs and are told
apart by ho_q.

| register | meaning | OFF | BIAS | RAMP | SETTLE | ON |
|----------|---------|-----|------|------|--------|----|
| ss_q     | EN_SS, and "BIAS, RAMP or SETTLE" | 0 | 1 | 1 | 1 | 0 |
| hdr_q    | EN_BLD (HDR_B is its inverse), "RAMP, SETTLE or ON" | 0 | 0 | 1 | 1 | 1 |
| rdy_q    | READY, "ON" | 0 | 0 | 0 | 0 | 1 |
| ho_q     | HANDOFF seen | 0 | 0 | 0 | 1 | 1 |
| sync_q   | first stage of both synchronisers | | | | | |
| cnt_q    | five-bit counter shared by BIAS and SETTLE | 0, held | counts 0 to 31 | 0, held | counts 0 to 31 | 0, held |

## 3. Synchronisers

Both asynchronous events are sampled by the one front flop sync_q, because they are never awaited at
the same time. In OFF and BIAS its D is 1, so it samples the asynchronous end of the reset. From
RAMP on its D is HANDOFF. The second stage of the PD release synchroniser is the state register ss_q
(OFF to BIAS), and the second stage of the HANDOFF synchroniser is ho_q (RAMP to SETTLE). In OFF and
RAMP, where sync_q carries an asynchronous event, it decides the next value of no flip-flop but that
second stage, which samples it one clock period (1 us) later. A HANDOFF high before RAMP is ignored.
A dedicated pair of flip-flops for each event would make eleven.

## 4. Counts

OFF to BIAS happens on the second clock edge after PD falls. BIAS lasts 32 clocks, because the
counter holds on the edge that enters BIAS, counts 0 to 31, and its carry enters RAMP. HANDOFF is
sampled by sync_q on the next edge and by ho_q on the one after, which enters SETTLE (the counter
holds on that edge). SETTLE then lasts 32 clocks and the carry enters ON. READY rises on the 33rd
clock edge after the first edge that samples HANDOFF high.

## 5. Glitch-free outputs

Each output is a flip-flop output or one gate of ss_q and hdr_q, whose transitions never change both
bits on the same edge while an output depends on both. OFF to BIAS changes ss_q only, BIAS to RAMP
hdr_q only, RAMP to SETTLE ho_q only (no output), and SETTLE to ON changes ss_q and rdy_q, on which
no output depends together. The asynchronous reset takes every bit to 0 at once in any order. Each
output is a unate function of bits that all fall (EN_BIAS = ss_q | hdr_q only falls, RAMP_RST =
~(ss_q & hdr_q) only rises), so it changes at most once. Counter bits and sync_q reach no output.

## 6. Clock

CLK is gated at the pin by raw PD. The kit's sky130_fd_sc_hd__or2_1 holds the clock high while PD is
high, so with PD high no node behind it toggles. An OR is used rather than an AND with the inverse
of PD. Releasing PD while CLK is high then makes no rising edge (the first edge after release is a
real one), and the rising edge that an OR makes when PD rises while CLK is low meets registers that
PD is clearing at the same moment. Behind it the kit's latch-based clock gate
sky130_fd_sc_hd__dlclkp_1 stops the clock in ON, where nothing counts. Its latch holds the enable
while the clock is high, so the gated clock has no runt pulses.
