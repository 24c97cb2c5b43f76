# Where the first cut moved the architecture's budgets, and why

Figures from the block runs (notes/refbias-first-cut.md, notes/eapass-first-cut.md,
notes/seq-first-cut.md) and from `signoff run` on 2026-12-24 (schematic). No limit moved.

- Native follower and reference native at L = 0.9 um, not 0.908 um: the kit's model bins end at
  0.90799999 um and a literal l=0.908 fails to load.
- Reference: the 3T cell keeps one native and two thick-oxide NMOS, but the second thick-oxide device
  is a diode under the 2T cell (the native's gate on that node), not a series device: a plain Seok
  cell reached 0.40 V only with 8% drift over 0 to 70 C. VREF 0.4476 V at tt; reference current
  0.68 nA at tt, 47 pA at ss_1v62_0c, 16.3 nA at ff_1v98_70c (budget: at most 30 nA at ff).
- VREF hold 20 pF, not 5 pF: at ff_1v98_70c the reference passes VDD to VREF at -35.7 dB at 10 kHz
  into 5 pF, which through 1/beta would leave the PSRR row near 29 dB; 20 pF gives -42.9 dB. It also
  quarters the kicks of the mux (pd_cycles). It makes VREF's first settling longer (T_POR, R7).
- Compensation Cc 12.2 pF, not 15 pF: the pfet_01v8 input pair is not in weak inversion at 250 to
  500 nA (gm/I about 20 /V), so the amplifier's Gm per current is lower than planned.
- Bleeder 2.5 uA, not 2.0 uA: keeps the no-load output pole at least 3.4 times the UGF.
- Ramp: 12 P units in series (about IU/12) into 4 pF, about 86 us from 0 to VREF at tt.
- Quiescent current at tt 4.79 uA (8.62 uW) against the 4.5 uA target; the limit is 14 uW.
