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

RESULTS_TABLE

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
