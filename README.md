# retreg: a 1.00 V retention regulator for SKY130

retreg is a SKY130 hard macro that gives a 1.00 V retention rail to a processor's always-on registers
and SRAM from a 1.62 to 1.98 V supply, for 0 to 500 uA into a 100 pF rail capacitor over 0 to 70 C.
It draws about 8 uW while regulating and a few nanoamperes powered down, and it wakes in a clocked
sequence that ends in READY. Its reference is a three-transistor subthreshold cell (a native and two
thick-oxide NMOS) with no trim; a folded-cascode amplifier drives a native NMOS source follower behind
a thick-oxide PMOS header; a soft-start ramp hands the amplifier from the ramp to the reference. The
project's sign-off is the machine's `signoff` command: only its last line `SIGNOFF PASS` is signed
off. Today the design is schematic only (first cut, issue 2): nothing is drawn or extracted yet, so
the sign-off can end no better than `SIGNOFF OPEN`, with every open item in `signoff/pending`.

## Block diagram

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
```

Files: one block a file in `spice/` (`retreg_ref`, `retreg_bias`, `retreg_ea`, `retreg_ss`,
`retreg_pass`, and `retreg_seq`, generated from `rtl/retreg_seq.sv` by `make seq`), the levels above
in `spice/retreg_core.spice` and `spice/retreg.spice`, plain ngspice benches in `benches/`, the
sign-off configuration in `signoff/`, design notes in `notes/`.

## Results

Every figure below is from one `signoff run signoff/retreg.toml` on 2026-12-24 (build/signoff/retreg/spec/values.csv),
on schematics: no block is drawn or extracted yet. Worst case over the corners and loads that each row names.

| row | limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | status |
|---|---|---|---|---|---|
| vout (0 / 500 uA) | 0.90 to 1.10 V | 1.0002 / 1.0002 V | 0.9700 / 0.9700 V | 1.0237 / 1.0237 V | met on the schematic; extracted core not built |
| vout_sigma (30 seeds, 500 uA) | at most 12 mV | 6.0 mV | | | met on the schematic; extracted core not built |
| phase_margin (0 / 500 uA) | at least 50 deg | 70.6 / 85.3 deg | 73.1 / 86.1 deg | 66.9 / 84.2 deg | met |
| psrr_10k (500 uA) | at least 30 dB | 40.6 dB | 36.2 dB | 38.1 dB | met |
| wake (0 / 500 uA) | at most 250 us | 154.5 / 154.5 us | no figure | no figure | pending: the sequencer miscounts in ngspice at ss and ff; with time-step guides (too slow for CI yet) 187.5 us at ss and 126.5 us at ff (notes/seq-sim-miscount.md) |
| quiescent_power (no load) | at most 14 uW | 8.62 uW | | | met |
| pd_current (70 C) | at most 300 nA | 10.4 nA | 3.8 nA | 40.8 nA | met |
| model_vout | at most 4 mV | | | | pending: the model is not built |
| load_regulation (stretch) | at most 5 mV | 0.027 mV | 0.032 mV | 0.027 mV | met (DC) |
| wake_overshoot (stretch) | at most 3 % | 0.07 / 0.06 % | no figure | no figure | as wake |
| pd_cycles (the project's own) | at most 20 mV | | 6.4 mV | | met |

The verdict of that run is SIGNOFF OPEN: every failing item is in `signoff/pending`, which also lists
the parts of the specification not built yet (the drawn core, layout and extraction, the model, the
sequencer's flow, the datasheet, the powerup and loadstep benches).

## Use

    make typ        # tt_1v80_27c, 500 uA: VOUT, wake-up time, and quiescent power (no load)
    make test       # the sign-off: signoff run signoff/retreg.toml (what CI runs)

Also: `make corners [CORNER=ss_1v62_0c]` (every bench at one corner, or all three), `make mc SEED=7`
(30 mismatch samples of VOUT at typical), `make seq` (the sequencer's netlist from its RTL).
`make layout`, `make pex`, `make model` and `make datasheet` are not built yet: they exit non-zero
and say so.

## Tools

- `signoff`, the project's sign-off (on this machine's PATH). Only `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice (45), with the SKY130 kit under `$PDK_ROOT` (sky130A: sky130_fd_pr models, and
  sky130_fd_sc_hd cells for the sequencer).
- Yosys (with read_slang built in) and Python 3 for `make seq`.
- GNU make, patch (the planted fault), bash.

`.ci/run` checks these, runs `make test`, prints `signoff/pending` and fails on `SIGNOFF FAIL` or
`SIGNOFF ERROR`.
