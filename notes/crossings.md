# Corner crossings

## 1. Corners

`make crossings` runs each block's shortest bench on the schematic at eight corners beyond the
specification's three, judged by the same rows. Its configuration, crossings/retreg_crossings.toml,
includes signoff/retreg.toml and adds the corners and the drawn blocks' own benches. Skewed and
typical transistors take the kit's nominal resistors and capacitors. The corners are listed in the
table below.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_1v98_0c | ss | 1.98 V | 0 C | high |
| ff_1v62_70c | ff | 1.62 V | 70 C | low |
| sf_1v62_0c | sf | 1.62 V | 0 C | nominal |
| sf_1v62_70c | sf | 1.62 V | 70 C | nominal |
| fs_1v62_0c | fs | 1.62 V | 0 C | nominal |
| fs_1v62_70c | fs | 1.62 V | 70 C | nominal |
| tt_1v80_27c_rc_high | tt | 1.80 V | 27 C | high |
| tt_1v80_27c_rc_low | tt | 1.80 V | 27 C | low |

## 2. Results

Every case is met. The figures of vout, loop, psrr and the four block benches are from
`make crossings` (build/crossings/loaded and blocks) after the reference filter of section 3. The
figures of pd are from the same command on pd alone (build/crossings/pd), after the sequencer's kit
cells and the pin driver were added to the benches. The pd row holds its own temperature of 70 C at
every corner. The table below gives the worst figure of each bench over the eight corners, at 0 and
500 uA where the bench takes a load, with its limit.

| bench (row) | limit | worst | where | best |
|---|---|---|---|---|
| vout (vout) | 0.90 to 1.10 V | 0.9559 V | fs_1v62_0c, 500 uA | 1.0062 V at ff_1v62_70c |
| loop (phase_margin) | at least 50 deg | 67.5 deg | fs_1v62_70c, no load | 85.9 deg |
| psrr (psrr_10k) | at least 30 dB | 38.1 dB | fs_1v62_0c, 500 uA | 50.3 dB |
| pd (pd_current) | at most 300 nA | 42.1 nA | sf_1v62, 70 C | 4.6 nA at ss_1v98 |
| biasup (bias_startup) | at most 32 us | 10.1 us | fs_1v62_0c | 7.4 us |
| ref_vref (vref of retreg_ref) | 0.4250 to 0.4697 V | 0.4303 V | fs_1v62_0c | 0.4504 V at ff_1v62_70c |
| bias_iu (iu of retreg_bias) | 150 to 400 nA | 202 nA | ss_1v98_0c | 333 nA at ff_1v62_70c |
| ea_gain (ea_gain of retreg_ea) | at least 60 dB | 82.0 dB | ff_1v62_70c | 86.1 dB |

The reference's current reaches 40.7 nA at sf_1v62_70c (vout and pd benches), above the
architecture's budget of 30 nA set at ff_1v98_70c. The power-down current stays at 42.1 nA there, so
the budget moved and no limit did.

`make crossings JOBS=6` on a fresh clone of the committed design (2026-12-24) exited 0 in 7.9
minutes and 45.6 minutes of CPU, with the figures of the table above.

## 3. PSRR at sf_1v62_70c

The first crossing run gave psrr_10k 30.5 dB at 500 uA and 29.9 dB with no load at sf_1v62_70c (psrr
bench, schematic). The reference runs at 41 nA there and its output resistance is near 1 Mohm. A
scratch copy of that psrr run with VREF printed showed VREF following VDD at -32.5 dB up to 1 kHz
and -35.7 dB at 10 kHz into the 20 pF hold. Through 1/beta that path alone leaves about 29 dB at
VOUT.

The fix is a res_xhigh_po filter between the reference and the hold inside retreg_ss, so that the
hold, the comparator and the mux sit behind it. It is seven units of w=0.35 l=100 in series, 4.4 to
5.9 Mohm over the corners in the model bench's AC run. VSET then follows VDD at -50 dB, and psrr_10k
is 45.2 dB at sf_1v62_70c. At the three corners of the specification the row moved from 40.6, 36.2
and 38.1 dB to 40.6, 36.2 and 50.2 dB at 500 uA (psrr bench, `signoff sim`, schematic).

The case is covered by `make crossings` and by this note. It is not a row of the sign-off, because
the sign-off's corners are the specification's three.

## 4. Brown-out detector

The bor bench ran at the eight crossings on the schematic (`signoff sim crossings/retreg_crossings.toml
bor --schematic --samples 0`, 2026-12-24, the detector as committed: 0.4 IU tail, eight pair units a
side in the RC-filtered well, mirror strings of six), and every row of the detector was met at each. The table below lists its figures. The
power-down current is from the same bench rerun at 70 C.

| crossing | bor_trip_v (V) | bor_margin_pct (%) | bor_tdg_us | bor_lag_us | bor_short_dip | bor_line | bor_iq_iu | bor_pd_na at 70 C |
|---|---|---|---|---|---|---|---|---|
| ss_1v98_0c | 0.9458 | 3.93 | 2.87 | 2.09 | 0 | 0 | 0.404 | 0.27 |
| ff_1v62_70c | 0.9680 | 3.84 | 1.11 | 1.62 | 0 | 0 | 0.397 | 0.36 |
| sf_1v62_0c | 0.9554 | 3.90 | 2.01 | 1.96 | 0 | 0 | 0.396 | 0.35 |
| sf_1v62_70c | 0.9603 | 3.85 | 1.58 | 1.75 | 0 | 0 | 0.402 | 0.35 |
| fs_1v62_0c | 0.9184 | 3.91 | 1.79 | 1.97 | 0 | 0 | 0.400 | 0.28 |
| fs_1v62_70c | 0.9525 | 3.87 | 1.40 | 1.80 | 0 | 0 | 0.404 | 0.28 |
| tt_1v80_27c_rc_high | 0.9613 | 3.90 | 2.44 | 2.02 | 0 | 0 | 0.407 | 0.27 |
| tt_1v80_27c_rc_low | 0.9616 | 3.87 | 1.38 | 1.67 | 0 | 0 | 0.395 | 0.33 |

The lowest V_BO, 0.918 V at fs_1v62_0c, follows that crossing's regulated VOUT (the margin stays near
3.9%). It leaves 18 mV above the 0.90 V floor, about four sigma of V_BO's mismatch (4.2 mV at
tt_1v80_27c, extracted, 30 seeds).

## 5. Not run

The wake, iq, powerup and loadstep benches of the whole circuit with its sequencer were not run at
the crossings. Each takes six to seven minutes of CPU, and the sequencer's shortest bench here is
pd. Mismatch was not drawn at the crossings.
