# Load step after READY

## 1. Bench

The loadstep bench runs the whole regulator with its sequencer and steps the load from 0 to 500 uA
at 260 us and back at 340 us, each edge taking 1 us, with READY high at the step. The project's two
stretch rows ask that VOUT stay inside the specification's 0.90 to 1.10 V (loadstep.vout_min_v at
least 0.90 V, loadstep.vout_max_v at most 1.10 V). They are printed as missed and gate nothing.

## 2. Results

The step takes VOUT outside 0.90 to 1.10 V at every corner. Each figure in the table below is from
`signoff sim signoff/retreg.toml loadstep --at iload=5e-4` at that corner, with the analog blocks as
schematics and the sequencer's kit cells extracted.

| corner | VOUT before | droop_mv | vout_min_v | peak_mv | vout_max_v | recovery_us |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 1.0004 V | 188.7 | 0.812 | 175.0 | 1.175 | 11.5 |
| ss_1v62_0c | 0.9701 V | 188.1 | 0.782 | 173.8 | 1.144 | 15.3 |
| ff_1v98_70c | 1.0238 V | 192.9 | 0.831 | 178.9 | 1.203 | 8.4 |

## 3. Cause

This is the case of design review R8. Before the step the native follower carries the bleeder's 2.5
uA in weak inversion. At 502.5 uA it needs about n VT ln(201), near 0.19 V, more gate-source
voltage. Within a 1 us edge the loop cannot move VG, because the UGF is about 40 kHz and the
amplifier slews VG at some tens of millivolts a microsecond into Cc. VG stays where it was, and VOUT
falls by the whole change of VGS. The 100 pF rail capacitor holds only 500 uA for 0.2 ns a
millivolt, so it does not help.

On the step down the same VGS is left over, and VOUT rises until the loop pulls VG down, which gives
a peak of nearly the same size. Recovery to within 2% takes 8 to 15 us, set by the amplifier's slew
into Cc.

## 4. Options

The redesign is not part of this bench. The options below were weighed; option 1's ramps and the
attempts of section 5 were simulated.

1. A load slew limit in the datasheet. The follower's VGS step is the same for any edge that is fast
   against the loop. The loop keeps up once the edge is slower than VG's slew over 0.19 V. The
   bench's tedge sets the ramp time. The datasheet asks for at least 50 us, and gives the runs and
   why 40 us is not enough on a rail that has settled (retreg: 1.00 V retention regulator for
   SKY130, section 10).
2. A larger standing current in the follower. The droop goes with ln(I_load/I_min). A 25 uA bleeder
   would bring it to about 0.11 V, but would add about 40 uW, against the 14 uW limit of quiescent
   power.
3. A slew boost for the amplifier (adaptive tail current when INN and VSET differ by more than some
   tens of millivolts) or a fast local loop at VG. This leaves quiescent power alone, can bring the
   recovery under 1 us, and is the architecture's candidate beyond the specification (R8).
4. A larger Cc. This does the opposite, because it slows VG further.

## 5. Attempts

Three changes to the pass block and one to the bench were simulated, each in a scratch copy of the
design, with `signoff sim signoff/retreg.toml loadstep --corner ss_1v62_0c --at iload=5e-4` (the
corner of the lowest VOUT, extracted core). The table below gives their figures against the design
as it stands (0.781 and 1.144 V at ss_1v62_0c in the CI run).

| attempt | change | vout_min_v | vout_max_v | droop_mv | recovery_us | CPU |
|---|---|---|---|---|---|---|
| 1 | bleeder four times shorter (3 x l=22.5), 10 uA standing current | 0.815 | 1.120 | 155.5 | 12.1 | 277 s |
| 2 | Cc halved (one MIM of 55 x 55 um), VG slews twice as fast | 0.786 | 1.137 | 183.7 | 6.9 | 280 s |
| 3 | follower four times wider (w=960, nf=96) | 0.809 | 1.119 | 160.8 | 12.9 | 283 s |
| bench | the same design, load edges of 20 us instead of 1 us | 0.888 | 1.072 | 82.1 | 20.3 | 292 s |

Each attempt's cost was measured in the same copies with `signoff sim signoff/retreg.toml loop iq
--corner ss_1v62_0c,tt_1v80_27c --at iload=0`, as given in the table below (the design as it stands
gives 8.65 uW and 65.3 deg at worst in the CI run).

| attempt | quiescent_power at tt_1v80_27c | phase_margin, no load, worst of tt and ss |
|---|---|---|
| 1 | 22.0 uW, over the specification's 14 uW | 79.6 deg |
| 2 | 8.65 uW | 53.4 deg |
| 3 | 8.65 uW | 70.2 deg |

None of the three brings VOUT inside 0.90 to 1.10 V. The analysis of section 3 says why. With the
loop too slow to move VG within the edge, the droop is the follower's change of VGS from its
standing current to 500 uA, about n VT ln(500 uA / I_min) plus the strong-inversion part at full
load. Holding it under 70 mV (VOUT at 0.97 V at ss_1v62_0c less 0.90 V) in weak inversion alone
needs I_min above 500 uA / exp(70 mV / (1.16 x 23.5 mV)), about 38 uA, some 60 to 70 uW of
standing power against the specification's 14 uW of quiescent power. A wider follower only trims the
strong-inversion part (attempt 3), and a faster VG without more current into Cc only shortens the
recovery (attempt 2). Even 20 us edges leave VOUT at 0.888 V. Holding the 1 us step therefore needs
a loop that moves VG within the edge, that is a slew-boosted or adaptively biased amplifier (option
3), which is a redesign of retreg_ea and its drawn layout. The project's rows loadstep_vout_min and
loadstep_vout_max stay printed as missed, with the best figures of the design as it stands, and
remain listed in signoff/pending.
