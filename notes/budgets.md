# Budgets moved by the first cut

## 1. Moved budgets

The first cut keeps every limit of the specification and moves some of the architecture's budgets.
The figures come from the block runs (notes/refbias-first-cut.md, notes/eapass-first-cut.md,
notes/seq-first-cut.md) and from `signoff run` on 2026-12-24 on the schematic. The table below gives
each moved budget with its reason.

| item | architecture | first cut | reason |
|---|---|---|---|
| native follower and reference native, L | 0.908 um | 0.9 um | The kit's model bins end at 0.90799999 um, and a literal l=0.908 fails to load. |
| reference cell | 3T cell with the second thick-oxide device in series | one native and two thick-oxide NMOS, the second a diode under the 2T cell with the native's gate on that node | A plain Seok cell reached 0.40 V only with 8% drift over 0 to 70 C. |
| VREF hold | 5 pF | 20 pF | See section 2. |
| compensation Cc | 15 pF | 12.2 pF | The pfet_01v8 input pair is not in weak inversion at 250 to 500 nA (gm/I about 20 /V), so the amplifier's Gm per current is lower than the architecture assumed. |
| bleeder | 2.0 uA | 2.5 uA | It keeps the no-load output pole at least 3.4 times the UGF. |

## 2. VREF hold

At ff_1v98_70c the reference passes VDD to VREF at -35.7 dB at 10 kHz into 5 pF. Through 1/beta that
would leave the PSRR row near 29 dB, and 20 pF gives -42.9 dB. The larger hold also quarters the
kicks of the mux (pd_cycles). It makes VREF's first settling longer (T_POR, R7).

## 3. Resulting figures

The ramp is made of 12 P units in series (about IU/12) into 4 pF. The first cut's figures against
the architecture's budgets and the specification's limits are given in the table below.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | budget or limit |
|---|---|---|---|---|
| VREF | 0.4476 V | | | |
| reference current | 0.68 nA | 47 pA | 16.3 nA | at most 30 nA at ff |
| ramp from 0 to VREF | about 86 us | | | |
| quiescent current | 4.79 uA (8.62 uW) | | | 4.5 uA target, 14 uW limit |
