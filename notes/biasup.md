# Bias start-up bench

## 1. Bench

The bench (benches/biasup.sp) holds retreg_bias with its real loads. retreg_ea and retreg_ss are in
the BIAS state, with EN_AMP and EN_SS high, RAMP_RST and HDR_B high and EN_BLD low, each driven by a
sky130_fd_sc_hd__buf_1 on the bench's supply. retreg_ref drives VREF and the amplifier's INN through
its divider, and retreg_pass with the rail capacitor holds VG and VOUT. EN_BIAS also comes from a
buf_1.

Two unit mirrors added by the bench read the unit current, with their drains where the blocks'
mirrors hold theirs. The N unit is an nfet w=1 l=4 under a w=1 l=1 cascode at VBN and VBNC, and the
P unit is a pfet w=2 l=4 under a w=2 l=1 cascode at VBP and VBPC.

## 2. Measurement

t_up_us is the time from EN_BIAS crossing half of VDD to the later of the two unit currents
entering, for the last time, a band of 2% around its settled value. The settled value is the mean
from 65 to 70 us. A case gives no time unless both currents lie between 100 and 600 nA, VBN and
`VDD - VBP` are above 0.1 V, and the settled mean moves by less than 0.2% from the 5 us before.

## 3. Initial states

Six transients run in one deck, each after `alterparam` and `reset`. Their supply, enable and
initial state are given in the table below.

| case | VDD | EN_BIAS | inner nodes of the bias (.ic) |
|---|---|---|---|
| en_low | up | low for 5 us, then rising | the EN-low pattern (P side at VDD, N side at VSS) |
| ramp | 0 to VDD in 10 us from 1 us | follows VDD | every node at 0 V |
| all_low | up | rising at 1 ns | every node at VSS |
| all_high | up | rising at 1 ns | every node at VDD |
| full_on | up | rising at 1 ns | P gates at VSS, N gates at VDD, start-up idle |
| zero | up | rising at 1 ns | the core's zero state, start-up idle (sd high, su low) |

## 4. Results

Each figure in the table below is from `signoff sim signoff/retreg.toml biasup --corner C` on the
schematic, because the bias is not yet laid out in that configuration. The limit is 32 us at every
corner.

| case | tt_1v80_27c (us) | ss_1v62_0c (us) | ff_1v98_70c (us) |
|---|---|---|---|
| en_low | 5.56 | 7.25 | 4.27 |
| ramp | 8.19 | 10.61 | 5.80 |
| all_low | 3.36 | 3.81 | 2.88 |
| all_high | 5.54 | 7.35 | 4.27 |
| full_on | 3.51 | 4.07 | 3.00 |
| zero | 5.53 | 7.24 | 4.28 |
| t_up_us (worst, ramp) | 8.19 | 10.61 | 5.80 |
| settled IU, N / P unit (nA) | 250.7 / 245.8 | 194.2 / 190.4 | 343.0 / 336.3 |
| VBN / VBP (V) | 0.638 / 0.701 | 0.661 / 0.487 | 0.614 / 0.931 |
| CPU time of the run (s) | 160 | 177 | 192 |

The N unit is the later of the two in most cases, by about 0.1 us. The ramp case is the worst
because its time starts when EN_BIAS passes half of the final VDD, 5 us before VDD is up. Every case
settles to the same current, so the bias has no second operating point from these starts. The zero
state restarts through the start-up's own sense as fast as from EN low.

## 5. Extracted bias and amplifier

The same bench was run once with the drawn bias and amplifier extracted, in a scratch copy of
signoff/retreg.toml under build/ that gives the two cells their layout keys. Its figures are given
in the table below.

| corner | t_up_us | worst case | settled IU, N / P unit (nA) | CPU time (s) |
|---|---|---|---|---|
| ss_1v62_0c | 9.64 | ramp | 194.2 / 190.5 | 271 |

The .ic lines reach the extracted bias's inner nodes because the extracted netlist keeps the
schematic's net names.

## 6. Failures met

### 6.1 A worst value kept in a vector was lost at the next transient

The first deck kept the worst case's figures with `let`. After the next `tran` the vectors belonged
to an older plot, and the echo of the worst case failed ("no such variable"), so no figure was
printed at any corner. The worst case's figures are now kept in `set` variables, which belong to no
plot.

### 6.2 The unit N current printed negative

The probe source runs from VDD to the cascode's drain, so its branch current is positive. The first
deck negated it, and the state check withheld the figure. The sign is now taken as the source gives
it.

## 5. Step ceiling

The bench's transients once ran with ngspice's default step ceiling, which is the 5 ns print step,
and each corner took about 480 s of CPU in CI. The ceiling is now 0.1 us. At tt_1v80_27c that moved
the worst case from 7.413 to 7.377 us. At ss_1v62_0c, though, it moved case all_high's P current
from 7.58 to 11.00 us: with the coarser steps the current crosses its 2% band once more, late, and
that crossing set the figure of the CI run of 2026-12-25 (bias_startup 11.0 us). The other five
cases moved by less than 0.12 us. The row is met either way.

The scratch runs at ss_1v62_0c below compare the ceilings (`signoff sim signoff/retreg.toml biasup`,
extracted core, 2026-12-25).

| ceiling | all_high, P current | worst case (ramp) | t_up_us | CPU |
|---|---|---|---|---|
| 5 ns | 7.58 us | 9.67 us | 9.67 | 550 s |
| 20 ns | 7.79 us | 9.74 us | 9.74 | 128 s |
| 0.1 us | 11.00 us | 9.68 us | 11.00 | 33 s of wall time in the CI run |

A 20 ns ceiling keeps every case within 0.21 us of the 5 ns run at ss_1v62_0c. With 20 ns, scratch
runs gave t_up_us 7.42 us at tt_1v80_27c (7.413 us with 5 ns) and 5.05 us at ff_1v98_70c, in about
142 s of CPU each. It has not run in CI, and the bench keeps 0.1 us until it has.
