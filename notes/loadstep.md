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

The redesign is not part of this bench. The options below were weighed, not simulated.

1. A load slew limit in the datasheet. The follower's VGS step is the same for any edge that is fast
   against the loop. The loop keeps up once the edge is slower than VG's slew over 0.19 V, which is
   some microseconds to tens of microseconds, to be measured with slower edges on this bench.
2. A larger standing current in the follower. The droop goes with ln(I_load/I_min). A 25 uA bleeder
   would bring it to about 0.11 V, but would add about 40 uW, against the 14 uW limit of quiescent
   power.
3. A slew boost for the amplifier (adaptive tail current when INN and VSET differ by more than some
   tens of millivolts) or a fast local loop at VG. This leaves quiescent power alone, can bring the
   recovery under 1 us, and is the architecture's candidate beyond the specification (R8).
4. A larger Cc. This does the opposite, because it slows VG further.
