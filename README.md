# retreg: a 1.00 V retention regulator for SKY130

retreg is a SKY130 hard macro that gives a 1.00 V retention rail to a processor's always-on registers
and SRAM from a 1.62 to 1.98 V supply, for 0 to 500 uA into a 100 pF rail capacitor over 0 to 70 C.
It draws about 8.8 uW while regulating at typical and 4 to 41 nA powered down at 70 C (41 nA at
ff_1v98_70c), and it wakes in a clocked sequence that ends in READY. Its reference is a
three-transistor subthreshold cell (a native and two thick-oxide NMOS) with no trim. A folded-cascode
amplifier drives a native NMOS source follower behind a thick-oxide PMOS header, and a soft-start ramp
hands the amplifier from the ramp to the reference. A brown-out detector raises the pin BOR once
VOUT has stayed below V_BO, 3.8 to 4.1% under the regulated VOUT, for its deglitch time t_dg (about 2
us) while READY is high. The core (reference, bias, amplifier and detector) is drawn, checked and
extracted, and every transistor-level row runs on it extracted.

The project's sign-off is the machine's `signoff` command. Only its last line `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which
also holds every part of the specification not built yet.

## 1. Block diagram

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

The blocks and their views are listed in the table below.

| block | view in the sign-off | source |
|---|---|---|
| retreg_ref | drawn and extracted | spice/retreg_ref.spice, layout/retreg_ref.py |
| retreg_bias | drawn and extracted | spice/retreg_bias.spice, layout/retreg_bias.py |
| retreg_ea | drawn and extracted | spice/retreg_ea.spice, layout/retreg_ea.py |
| retreg_bor | drawn and extracted | spice/retreg_bor.spice, layout/retreg_bor.py |
| retreg_ss | schematic with estimated wire loads | spice/retreg_ss.spice |
| retreg_pass | schematic with estimated wire loads | spice/retreg_pass.spice |
| retreg_seq | kit cells extracted from the kit's layouts | rtl/retreg_seq.sv, spice/retreg_seq.spice by `make seq` |

The levels above are spice/retreg_core.spice and spice/retreg.spice. The benches are plain ngspice
decks in `benches/`, the sign-off configurations are in `signoff/`, the planted faults in
`tests/faults/`, the design notes in `notes/` and the design review's table in
`doc/design_review.rst`.

## 2. Operating conditions

The conditions below are those under which the results of section 3 hold.

| condition | value |
|---|---|
| VDD | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| load | 0 to 500 uA, ramped over at least 50 us, 100 pF rail capacitor (notes/loadstep.md) |
| CLK | 1 MHz, from the SoC's driver |
| first power-up | PD held high while VDD ramps and for T_POR = 30 ms after VDD reaches its value (notes/powerup.md) |

## 3. Results

Every figure below is from the CI run of 2026-12-25 on a clean clone of the design as committed here
(`.ci/run` with an empty HOME, which runs `signoff run` on every configuration in `signoff/`), read
from build/signoff/NAME/spec/values.csv. "Extracted" means that the reference, bias, amplifier and
detector ran as their extracted layouts, with the soft-start and pass blocks as schematics with
estimated wire loads and the sequencer's kit cells extracted from the kit's layouts. Each figure is
the worst over the loads that its row names. The four drawn blocks' configurations ended SIGNOFF
PASS. In retreg every row was measured, and the rows it missed (powerup_ready at ss_1v62_0c,
model_vref_step at ff_1v98_70c and the two load-step stretch rows) stand in `signoff/pending`.

The specification's rows and the project's own rows are listed in the table below.

| row | limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | view | status |
|---|---|---|---|---|---|---|
| vout (0 and 500 uA) | 0.90 to 1.10 V | 0.9982 V | 0.9695 V | 1.0233 V | extracted | met |
| vout_sigma (30 seeds, 500 uA) | at most 12 mV | 5.7 mV | | | extracted | met |
| phase_margin (0 and 500 uA) | at least 50 deg | 63.8 deg | 67.4 deg | 58.9 deg | extracted | met |
| psrr_10k (500 uA) | at least 30 dB | 46.6 dB | 39.7 dB | 42.6 dB | extracted | met |
| wake (0 and 500 uA) | at most 250 us | 154.5 us | 188.5 us | 126.5 us | extracted | met |
| quiescent_power (no load) | at most 14 uW | 8.82 uW | | | extracted | met |
| pd_current (70 C) | at most 300 nA | 12.7 nA | 4.1 nA | 60.9 nA | extracted | met |
| bias_startup | at most 32 us | 7.6 us | 9.8 us | 4.7 us | extracted | met |
| model_vout | at most 4 mV | 0.82 mV | 1.72 mV | 0.28 mV | model against extracted | met |
| seq_selfcheck | 0 checks | 0 | | | RTL with the model | met |
| seq_reset | 0 outputs | 0 | | | RTL | met |
| seq_route | 0 violations | 0 | | | routed layout | met |
| seq_setup_slack (slow and fast) | at least 0 ns | 9.03 ns | | | routed layout | met |
| seq_hold_slack (slow and fast) | at least 0 ns | 0.289 ns | | | routed layout | met |
| load_regulation (stretch) | at most 5 mV | 0.027 mV | 0.031 mV | 0.027 mV | extracted | met |
| wake_overshoot (stretch) | at most 3 % | 0.83 % | 0.60 % | 0.96 % | extracted | met |
| powerup_ready (own, 500 uA, PD 1 ms after VDD) | at most 2 % | 0.63 % | 15.4 % | 0.30 % | extracted | missed at ss_1v62_0c, out of reach there, pending (notes/powerup.md) |
| powerup_wake (own, 500 uA, PD 1 ms after VDD) | at most 250 us | 154.5 us | 169.5 us | 126.5 us | extracted | met |
| loadstep_vout_min (own stretch, 500 uA) | at least 0.90 V | 0.806 V | 0.778 V | 0.826 V | extracted | missed, pending (notes/loadstep.md) |
| loadstep_vout_max (own stretch, 500 uA) | at most 1.10 V | 1.178 V | 1.147 V | 1.207 V | extracted | missed, pending (notes/loadstep.md) |
| pd_cycles (own, 500 uA) | at most 20 mV | | 7.95 mV | | extracted | met |
| model_psrr_curve (own) | at most 10 dB | 4.47 dB | 4.20 dB | 9.07 dB | model against extracted | met |
| model_vref_step (own) | 0.45 to 2.2 | 0.68 | 0.55 | -1.0 | model against extracted | missed at ff_1v98_70c, pending (steps of 0.25 uV, notes/model.md) |
| model_vg (own) | at most 10 mV | 0.52 mV | 5.92 mV | 3.30 mV | model against extracted | met |
| model_wake_settled (own) | at most 4 mV | 1.50 mV | 2.81 mV | 2.84 mV | model against extracted | met |

The loop bench opens the loop at VG. Opened between FB and INN, as before the detector, it printed
437.8 deg at tt_1v80_27c, 500 uA, because the detector's pair closes a second loop through the held
reference (notes/loop-break.md). The phase margins above are therefore lower than the 69.3, 72.1
and 65.3 deg of the runs before the detector. The overshoot of the wake rose with the detector from
0.08% to 0.83% at tt_1v80_27c with no load, and its cause has not been looked into.

The soft-start copies VREF onto its hold in RAMP (notes/powerup.md). A first release of PD 1 ms after
VDD gives READY with VOUT within 2% at tt_1v80_27c and ff_1v98_70c, but not at ss_1v62_0c, nor with
typical transistors at 1.62 V and 0 C, where the reference itself is still low at handoff. PD
therefore stays high for T_POR = 30 ms after VDD on every die, and the load ramps over at least 50
us; the datasheet's sections 7 and 10 give the runs behind both.

The brown-out detector's rows, from the same run, are listed in the table below.

| row | limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | view | status |
|---|---|---|---|---|---|---|
| bor_trip_v | at least 0.90 V | 0.9601 V | 0.9278 V | 0.9835 V | extracted | met |
| bor_margin_pct | 3.0 to 4.5 % | 4.02 % | 4.09 % | 3.93 % | extracted | met |
| bor_sigma (30 seeds) | at most 6 mV | 3.9 mV | | | extracted | met |
| bor_offset_sigma (30 seeds) | at most 1.5 mV | 1.15 mV | | | extracted | met |
| bor_tdg | 1 to 4 us | 2.01 us | 2.73 us | 1.44 us | extracted | met |
| bor_delay (beyond t_dg) | at most 3 us | 2.49 us | 2.93 us | 2.03 us | extracted | met |
| bor_short_dip | 0 | 0 | 0 | 0 | extracted | met |
| bor_line | 0 | 0 | 0 | 0 | extracted | met |
| bor_current | at most 0.5 IU | 0.401 IU | 0.404 IU | 0.397 IU | extracted | met |
| bor_pd_current (70 C) | at most 5 nA | 0.25 nA | 0.22 nA | 0.34 nA | extracted | met |
| model_vbo | at most 4 mV | 0.263 mV | 0.788 mV | 0.105 mV | model against extracted | met |
| retreg_bor: bor_tdg_block | 1 to 4 us | 2.01 us | 2.73 us | 1.44 us | extracted | SIGNOFF PASS |

The drawn blocks' own rows, from their configurations in the same run, are listed below. Each ran
on its extracted layout and passed DRC and LVS.

| configuration | row | limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | verdict |
|---|---|---|---|---|---|---|
| retreg_ref | vref | 0.4250 to 0.4697 V | 0.4476 V | 0.4349 V | 0.4581 V | SIGNOFF PASS |
| retreg_bias | iu | 150 to 400 nA | 251 nA | 194 nA | 343 nA | SIGNOFF PASS |
| retreg_ea | ea_gain | at least 60 dB | 85.7 dB | 84.1 dB | 86.3 dB | SIGNOFF PASS |

Every planted fault was caught in that run (the faults check of retreg passed, and each drawn
block's layout fault was caught by its configuration).

The setup slack of 9.03 ns is an input path: from the HANDOFF port through clkdlybuf4s15_1 and
o21bai_1 to the D input of the synchroniser's first flip-flop (sync_q), at the slow Liberty corner,
against the input delay that the flow's SDC gives HANDOFF. The slowest register-to-register path,
EN_SS to cnt_q[1]'s D, has 997.70 ns of setup slack. The hold slack of 0.289 ns is cnt_q[1] through
o21ai_1 and inv_1 back to its own D, at the fast Liberty corner (1.95 V, flow/config.mk).

The run took 3324 s and 279.6 minutes of CPU, beside `make typ` on a second fresh clone for its
first 23 minutes (32.3 minutes of CPU), over the 40 minutes and 180 minutes that CI allows.
A run of 2026-12-26 on a slower machine, otherwise idle, gave the same figures in 4125 s and 366.5
minutes of CPU. `signoff/pending` lists this as ci_time, and notes/ci-time.md gives each run's share.
The PD pulses of `make pdpulse` run outside CI (notes/pd-edges.md).

## 4. Use

Two commands set up and run the project on a fresh clone, with an empty HOME as well. Each builds
what it needs first (the sequencer's netlist, the drawn cells' GDS, the model and the Python venv).

```
make typ     # VOUT, wake-up time and quiescent current at tt_1v80_27c, three runs side by side
make test    # the scripts' tests, then signoff run on every configuration, as CI
```

On a fresh clone with an empty HOME, `make typ` printed VOUT 0.99826 V, a wake-up time of 154.5 us
and a quiescent current of 4.90 uA (2026-12-26). It took 19.5 minutes and 33.9 minutes of CPU on 8
cores, on an otherwise idle machine. A target that fails prints the end of the failing run's log.

The make targets are listed in the table below. Every bench runs through `signoff sim`, with the same
header, corners and cells as the sign-off.

| target | what it does |
|---|---|
| `make typ` | VOUT and wake-up time at 500 uA and quiescent current with no load at tt_1v80_27c, in one run |
| `make corners [CORNER=ss_1v62_0c]` | every short bench (vout, loop, wake, psrr, pd, iq, loadreg, bor) at one corner, or at all three |
| `make mc [SEED=7]` | 30 mismatch samples of VOUT at typical, 500 uA |
| `make pdpulse [CORNER=tt_1v80_27c]` | 3 us PD pulses in BIAS, RAMP and SETTLE on the whole circuit at 500 uA, at each corner, outside CI (notes/pd-edges.md) |
| `make seq` | the sequencer's netlist from its RTL (Yosys with read_slang) |
| `make gds` | build/gds/CELL.gds of the four drawn cells from their klayout.db scripts, each checked for its centroids and its tip implant |
| `make layout` | the GDS, then DRC (KLayout deck and Magic) and LVS (Netgen) of each drawn cell |
| `make pex` | extraction of the drawn cells, then vout, loop and psrr at typical on the schematic and on the extracted core, side by side |
| `make layout-png` | doc/fig/CELL_layout.png of each drawn cell |
| `make model [CORNER=ss_1v62_0c]` | the Verilog-A model fitted from block runs at each corner, compared with the transistors, in about six minutes of CPU a corner (notes/model.md) |
| `make seqcycles` | the sequencer's RTL with the model through a thousand seeded PD cycles, outside CI (notes/seq-views.md) |
| `make flow` | the sequencer through the kit's stock OpenROAD flow, with its violations and slacks (notes/seq-flow.md) |
| `make flow-equiv` | the routed sequencer against the simulated netlist, by yosys-abc's dsec |
| `make datasheet` | doc/datasheet.md and its plots in doc/fig from the last sign-off run |
| `make crossings` | each block's shortest bench at eight corners beyond the three, outside CI (notes/crossings.md) |
| `make test` | the scripts' pytest tests, then `signoff run` on every configuration in `signoff/` (what CI runs) |

The datasheet is doc/datasheet.md, generated with its plots by `make datasheet` from the last
sign-off run in build/signoff (its template is doc/datasheet.in.md).

## 5. Tools

The project needs the tools below. `.ci/run` checks for each of them and fails when one is missing.

| tool | use |
|---|---|
| `signoff` | the project's sign-off, on this machine's PATH |
| ngspice (45) | every bench, with the SKY130 kit under `$PDK_ROOT` (sky130A: sky130_fd_pr models, sky130_fd_sc_hd cells) |
| Yosys with read_slang | the sequencer's netlist (`make seq`) |
| KLayout (Python module, `$PYTHON_EXE`) | the drawn cells' GDS and the layout figures |
| Magic, Netgen | DRC, extraction and LVS, run by the sign-off |
| OpenVAF | the model's OSDI for ngspice |
| OpenROAD with the flow scripts in `$FLOW_HOME` | the sequencer's layout |
| Icarus Verilog | the sequencer's reset test and self-checking bench |
| scipy, matplotlib, pytest (from PyPI, in build/venv) | the model's fit, the datasheet's plots, the scripts' tests |
| GNU make, patch, bash, Python 3 | the flow and the planted faults |

`.ci/run` builds everything from source, runs `make test`, prints `signoff/pending` and fails on
`SIGNOFF FAIL` or `SIGNOFF ERROR` or when a configuration ends in neither PASS nor OPEN.
