# retreg: 1.00 V retention regulator for SKY130

## 1. Description

retreg is a SKY130 hard macro that supplies a 1.00 V retention rail (VOUT) to a processor's always-on
registers and SRAM from a 1.62 to 1.98 V supply. It regulates 0 to 500 uA into a 100 pF rail
capacitor over 0 to 70 C, draws about 9 uW while regulating and at most a few tens of nanoamperes
when powered down, and wakes in a clocked sequence that ends in READY.

The reference is a three-transistor subthreshold cell (one native nfet_03v3_nvt and two thick-oxide
nfet_g5v0d10v5) whose output is set by their threshold difference, the thermal voltage and the
sizing. It has no trim, and every error in this datasheet is untrimmed. A res_xhigh_po divider
(beta = 17/38) compares the rail with it. A folded-cascode error amplifier drives the gate of a
native NMOS source follower, which sits behind a thick-oxide PMOS header. The native device conducts
at zero gate drive, so the header, not the gate, stops the rail's current when powered down. A
soft-start ramp brings the amplifier's input up from 0 V and a comparator hands it over to the
reference. A sequencer written in SystemVerilog and built from sky130_fd_sc_hd cells runs the
wake-up and power-down.

A brown-out detector raises the pin BOR once VOUT has stayed below V_BO, 3.8% under the regulated
VOUT, for the deglitch time t_dg while READY is high (section 9).

The reference, the bias, the error amplifier and the detector are drawn (section 11). The pass
device, the header, the soft-start and the capacitors stay schematic with estimated wiring.

## 2. Block diagram

```
 VDD --+-----------+--------------+-------------------+---------------------------+
       |           |              |                   |                           |
  +----+----+ +----+----+  +------+--------+  +-------+------+   +----------------+----------+
  | ref     | | bias    |  | ss            |  | ea           |   | pass                      |
  | 3T VREF +-+ beta-   +--+ ramp, comp,   +->+ folded       +-->+ PMOS header (HDR_B)       |
  | divider | | mult.   |VB| latch, mux,   |  | cascode      |VG | native follower -> VOUT --+--> VOUT
  |         | | start-up|  | 20 pF VREF    |  | INP = VSET   |   | Cc 12 pF, bleeder, VG     |
  +-+---+---+ +----+----+  +--+-----+------+  | INN = FB     |   | pull-down                 |
    |   FB ---- 0 V ----------+-----+-------->+------+-------+   +----+-----------+----------+
    | VREF -------------------+     | HANDOFF        | EN_AMP        | HDR_B     | EN_BLD
    |              EN_BIAS    | EN_SS, RAMP_RST, CLR = HDR_B          |           |
  +-+----------------+--------+-----+----------------+----------------+-----------+--+
  | seq (SystemVerilog, sky130_fd_sc_hd cells at transistor level): CLK 1 MHz, PD -> READY |
  +--------------------------------------------------------------------------------------+

                              +-------------------------------+
  BO (ref, VOUT x 53/114) --->+ bor                           |
  VREFH (ss) ---------------->+ comparator, deglitch t_dg,    +--> BOR
  EN_AMP, ARM = READY ------->+ flag latch, kit buf_2         |
                              +-------------------------------+
```

## 3. Pins

The macro's ports are those of the subcircuit retreg in spice/retreg.spice, in this order.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| VOUT | output | retention rail, 1.00 V nominal, 0 to 500 uA; the 100 pF rail capacitor is the processor's |
| PD | input | power-down, high asserted; resets the sequencer at once |
| CLK | input | 1 MHz sequencer clock; gated off inside while PD is high and once READY is high |
| READY | output | high once the wake sequence has ended with VOUT within 2% of its final value |
| BOR | output | brown-out flag: high once VOUT has stayed below V_BO for t_dg while READY was high, low while READY is low |

Logic levels are VDD and VSS. PD and CLK are characterised as driven by a sky130_fd_sc_hd__buf_2
pin driver on VDD. BOR is driven by a kit buf_2 from VDD and characterised into a buf_2 input and
50 fF of route.

## 4. Operating conditions

Every figure in this datasheet holds under the conditions below.

| Parameter | Condition |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Load on VOUT | 0 to 500 uA, ramped over at least 50 us (section 10) |
| Rail capacitor | 100 pF of kit MIM capacitor (sky130_fd_pr__cap_mim_m3_1) |
| CLK | 1 MHz, at least until READY rises |
| First power-up | PD high while VDD ramps and for T_POR = 30 ms after VDD reaches its value |

The process corners of the figures are tt_1v80_27c (typical, 1.80 V, 27 C), ss_1v62_0c (slow, 1.62 V,
0 C, resistors and capacitors high) and ff_1v98_70c (fast, 1.98 V, 70 C, resistors and capacitors
low). A load that ramps faster than 50 us can move VOUT out of its range (section 10).

## 5. Electrical characteristics

The figures come from the sign-off run {{SIGNOFF_RUN}}. The run folders named below lie under
build/signoff/retreg/spec/ of that run. The drawn blocks' own sign-off runs are {{BLOCK_RUNS}}.

The netlist of each figure is given as one of these:

- extracted core: the reference, the bias and the error amplifier extracted from their layouts by
  Magic, the soft-start and the pass device schematic with estimated wiring, and the sequencer's kit
  cells extracted from the kit's layouts;
- schematic: every analog block from its schematic;
- extracted: every analog block extracted;
- model: the Verilog-A model.

The sign-off's status reads "on the schematic" for every figure whose netlist holds a block that is
not drawn, so it reads so for the extracted core as well.

The first table gives the worst case of each row of the specification over its corners and loads.
The margin is positive where the row is met, in the row's unit. Rows marked stretch gate nothing.

{{SUMMARY_TABLE}}

The second table gives every row of the specification at every corner and load that it names.

{{SPEC_TABLE}}

## 6. Typical performance

### 6.1 Supply rejection

The curves below are from the psrr bench (an ac source of 1 V on VDD, the regulator in regulation at
500 uA), from 10 Hz to 10 MHz. The specification bounds the rejection at 10 kHz alone, and the
rejection is lower at the ends of the range than at 10 kHz. The dotted lines mark 30 dB and 10 kHz.

![PSRR against frequency at 500 uA](fig/psrr.png)

{{MODEL_PSRR}}

The table below reads each curve at 10 kHz, beside the row's figure from the sign-off run, and at
10 Hz, and gives its lowest value.

{{PSRR_TABLE}}

### 6.2 VOUT over corners and load

The plot below shows the vout row's figures from the sign-off run, at each corner with no load and
at 500 uA. The dotted lines are the limits of 0.90 and 1.10 V.

![VOUT over corners and load](fig/vout_corners.png)

## 7. Power-up

PD must be high while VDD ramps up, so that the flip-flops are held in reset and READY stays low,
and for T_POR = 30 ms after VDD reaches its value, on every die. The reference charges the 20 pF
hold of VREF through its filter with picoamperes to nanoamperes, and while PD is high the hold slows
the reference as well. In RAMP the soft-start opens the filter and a buffer copies VREF onto the
hold, so the hold is right at handoff once the reference itself is.

The powerup bench ramps VDD from 0 V in 10 us with PD high and releases PD tpor after VDD reaches
its value, 1 ms in the sign-off. VOUT's final value is the one the loop holds once the hold has
reached VREF of the operating point with PD high. ready_err_pct is the largest distance of VOUT from
its final value while READY is high, in percent. The table below gives the sign-off's figures at 500
uA, where VOUT settles last.

{{POWERUP_TABLE}}

The table below gives ready_err_pct at 500 uA for three release times, each from `signoff sim
crossings/retreg_crossings.toml powerup --at iload=5e-4 --at tpor=...` (extracted core, 2026-12-26).
tt_1v62_0c is typical transistors at 1.62 V and 0 C, a crossing of the operating range.

| Corner | PD released 1 ms after VDD | 20 ms after | 30 ms after |
|---|---|---|---|
| ss_1v62_0c | 15.42% | 2.05% | 0.98% |
| tt_1v62_0c | 8.05% | 0.20% | 0.11% |

A release 1 ms after VDD fails at 0 C with typical transistors as well as at ss_1v62_0c, so the wait
cannot be chosen by corner, and a die's corner is not known. Releases later than 1 ms were not run at
tt_1v80_27c and ff_1v98_70c, and the skewed corners were not run with this bench.

## 8. Wake sequence

The sequencer is a Moore machine on CLK. PD is the asynchronous reset of every register, and its
release and HANDOFF each pass a two-flop synchroniser. One five-bit counter serves both waits. The
table below gives each state's outputs.

| State | EN_BIAS | EN_AMP | EN_SS | RAMP_RST | HDR_B | EN_BLD | READY | Leaves when |
|---|---|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 1 | 1 | 0 | 0 | PD low, at the second rising clock edge after the release |
| BIAS | 1 | 1 | 1 | 1 | 1 | 0 | 0 | after N_REF = 32 clocks (bias, amplifier and comparator settle) |
| RAMP | 1 | 1 | 1 | 0 | 0 | 1 | 0 | HANDOFF high, through the synchroniser (two clock edges) |
| SETTLE | 1 | 1 | 1 | 0 | 0 | 1 | 0 | after N_SET = 32 clocks (VOUT into 2%) |
| ON | 1 | 1 | 0 | 1 | 0 | 1 | 1 | PD high, from any state at once to OFF |

READY rises on the 33rd rising clock edge after the first edge that samples HANDOFF high. The ramp
(about IU/12 into 4 pF) takes about 86 us from 0 V to VREF at typical, and sets most of the wake-up
time. In ON the clock is gated off and the comparator and ramp current are off. PD high opens the
header, pulls the follower's gate to VSS and turns off the bias, the amplifier and the bleeder.

The wake bench releases PD at 10 us with CLK running and measures wake_us from PD falling to READY
rising. It gives a figure only when VOUT stays within 2% of its final value from READY to the end of
the 400 us run and the sequence is right: BIAS lasts 32 clocks, and READY comes 33 to 35 clocks after
HANDOFF. The table below gives the state lines of the sign-off's wake runs.

{{SEQUENCE_TABLE}}

The plot below shows VOUT, READY and PD during a wake-up at 500 uA at each corner (PD dotted).

![Wake-up at 500 uA](fig/wake.png)

The table below gives what the datasheet's generator measures on those waveforms (PD and READY at half
the supply, VOUT's final value the mean of the last 20 us).

{{WAKE_TABLE}}

The sequencer's RTL was also run against the model for a thousand PD cycles with seeded timing (PD
low for 0.3 to 200 us and high for 0.3 to 20 us, seed 7, `make seqcycles` with the model fitted at
tt_1v80_27c, recorded in notes/seq-views.md). The run is made in four segments of 250 cycles, because
the co-simulation loses step with ngspice past 62.5 ms. The table below gives that run's figures.

| Figure | Value |
|---|---|
| Failed checks of the state table, READY and OFF | 0 |
| Wakes that reached READY | 241 |
| VOUT at READY, lowest and highest | 0.99609 V, 1.00107 V |
| VOUT at READY, standard deviation | 0.629 mV |

## 9. Brown-out detector

The detector compares the divider's tap BO (VOUT x 53/114, two units above FB) with the held
reference VREFH in a continuous-time comparator. Its output starts a current-starved delay from the
bias current, and after t_dg a reset-dominant latch sets the flag, which a kit buffer drives onto
BOR. The latch is armed by READY and held clear while READY is low, so the flag stays set through ON
with CLK stopped and is read by the processor after the next wake. The comparator is enabled with
the amplifier (EN_AMP, from BIAS on), so it has settled long before READY arms it.

V_BO is a fixed fraction of the regulated VOUT, 51/53 less the comparator's offset, because the tap
and FB share one divider and one reference. The detector's characteristics are listed below. Each
figure is a row of section 5 (bor bench: reference, bias, soft-start and detector, VOUT forced
through 1 kohm).

| Parameter | Row | Condition | Limit |
|---|---|---|---|
| Threshold V_BO | bor_trip_v | VOUT falling at 0.2 mV/us | at least 0.90 V |
| V_BO below the regulated VOUT | bor_margin_pct | same | 3.0 to 4.5% |
| V_BO mismatch sigma | bor_sigma | typical, 30 fixed seeds | at most 6 mV |
| Comparator input offset sigma | bor_offset_sigma | typical, 30 fixed seeds | at most 1.5 mV |
| Deglitch time t_dg | bor_tdg | comparator output to the latch's set input | 1 to 4 us |
| Delay beyond t_dg | bor_delay | VOUT stepped to V_BO - 50 mV in 1 us, to BOR at VDD/2 | at most 3 us |
| Dip of t_dg/2 | bor_short_dip | VOUT to V_BO - 50 mV | BOR stays low |
| Line step | bor_line | VDD stepped 0.3 V in 1 us up and back, VOUT 17 mV low | BOR stays low |
| Current in ON | bor_current | comparator and delay | at most IU/2 |
| Current powered down | bor_pd_current | EN and ARM low, 70 C | at most 5 nA |

A load step from 0 to 500 uA with 1 us edges takes VOUT below V_BO for longer than t_dg (section
10), so such a step sets BOR. The wake, iq and pd benches check that BOR stays low through a wake, in
ON and powered down.

## 10. Load step

The load must not step faster than the loop can follow. When the load steps from 0 to 500 uA after
READY, the amplifier cannot move the gate within the step, so VOUT falls by the follower's change of
gate-source voltage (about 0.19 V) and recovers as the amplifier slews the gate. On the step back
VOUT rises by about as much. With 1 us edges VOUT leaves 0.90 to 1.10 V at every corner.

A load ramped linearly over 50 us or longer keeps VOUT within 0.90 to 1.10 V at every corner. The
table below gives VOUT's lowest and highest value with the load ramped from 0 to 500 uA and, 79 us
later, back to 0 over the ramp time, from `signoff sim signoff/retreg.toml loadstep --at iload=5e-4
--at tedge=3e-5,4e-5,5e-5` (extracted core, 2026-12-26). These runs hold no mismatch. They apply the
load about 60 us after READY, before the step that the handoff leaves on the soft-start's hold has
healed through its filter. A 40 us ramp on a rail that has settled in ON fails at ss_1v62_0c, so the
load condition of section 4 rests on the 50 us row.

| Ramp | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| 30 us | 0.929 to 1.078 V | 0.894 to 1.060 V | 0.959 to 1.093 V |
| 40 us | 0.936 to 1.069 V | 0.902 to 1.051 V | 0.966 to 1.085 V |
| 50 us | 0.941 to 1.063 V | 0.907 to 1.044 V | 0.971 to 1.079 V |

The plot below shows the loadstep bench with 1 us edges at each corner (0 to 500 uA at 260 us and
back at 340 us).

![Load step 0 to 500 uA after READY](fig/loadstep.png)

The table below gives the figures that the sign-off's loadstep runs printed.

{{LOADSTEP_PRINTS}}

The table below gives what the datasheet's generator measures on the waveforms of the plot.

{{LOADSTEP_TABLE}}

## 11. Drawn core

The reference, the bias, the error amplifier and the brown-out detector are drawn by klayout.db
scripts (layout/) from the kit's layers, checked by Magic (DRC) and netgen (LVS) and extracted by
Magic. The reference's thick-oxide devices are interdigitated and its divider legs interleaved, and
the bias's mirror and the amplifier's and detector's input pairs are placed in common centroid with
dummies. Each script checks the centroids of the patterns it draws, and every thick-oxide NMOS lies
under HVNTM (layout/hvntm_check.py), which neither DRC deck checks on a drawn GDS.

![retreg_ref layout](fig/retreg_ref_layout.png)

![retreg_bias layout](fig/retreg_bias_layout.png)

![retreg_ea layout](fig/retreg_ea_layout.png)

![retreg_bor layout](fig/retreg_bor_layout.png)

The table below gives each drawn block's own row at every corner, on its extracted netlist, with its
DRC and LVS results and its area.

{{BLOCK_TABLE}}

## 12. Design review

The cases raised against the design, with their severity, fix and the test or run that covers each,
are kept in the design review table (Design review of retreg, section 1, doc/design_review.rst).
Sections 7 and 10 of this datasheet are the operating conditions that its findings R7 and R8 ask for.

## 13. Sources of the figures

This file is made by `make datasheet`, which runs scripts/datasheet.py on the last sign-off run in
build/signoff (retreg and the three drawn blocks) and writes the tables above and the plots in
doc/fig. The waveform plots need the wrdata files that the psrr, wake and loadstep benches write into
their run folders. Where a sign-off run holds none, the generator takes them from single runs, listed
below, and each plot's table says whether its run is older than the sign-off run of the tables.

{{SINGLE_RUNS}}

The items below stay open, each with its reason (signoff/pending):

{{PENDING_PARTS}}
