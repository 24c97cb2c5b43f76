# Model of retreg_core: first cut

Failures met while fitting model/retreg.va to the block runs, each with its cause and fix. Every
figure names the `signoff sim signoff/retreg.toml model --corner C` run that gave it (run folder
build/model/C/spec/model/C).

**VOUT of the model 1.7 mV above the transistors at ss_1v62_0c.** The reference alone gave
VREF = 0.43483 V, while the vout bench's operating point holds it at 0.43399 V. Cause: the
soft-start's filter and hold on VREF (its res_xhigh_po units and the mux's junctions) draw about
1 pA, and the reference's output resistance at ss_1v62_0c is 0.66 Gohm, so the load moves VREF by
0.86 mV (scratch deck with and without the soft-start on VREF, ss_1v62_0c). Fix: the reference's
deck (model/benches/ref.sp) loads VREF with the soft-start as in OFF. vout_err_mv fell from 1.74 to
0.19 mV at ss_1v62_0c.

**The follower's lambda ran to its bound.** With (1 + lambda VDS) alone the fit of the native
follower stopped at lambda = 2 /V. Cause: the kit's nfet_03v3_nvt at L = 0.9 um has a DIBL of about
20 mV/V, so d ln I / dVDD is 0.99 /V in weak inversion and 0.65 /V at 500 uA (pass deck,
tt_1v80_27c), which no single lambda follows. Fix: a DIBL term sigma in the follower's exponent
beside lambda; the log residual of the fit is 1.5% (tt_1v80_27c).

**The amplifier's joint fit was wrong by 25% in Gm.** A least-squares fit of the tanh law over
+-100 mV of input put Gm at 11.6 uS where the slope at zero is 9.3 uS, and r_out at its bound.
Cause: the real transfer is not a tanh, and the output-conductance points (sub-nA) weighed nothing
beside the limits (250 nA). Fix: the fit is done in steps, r_out and the offset from the output
sweep at equal inputs, Gm from the slope within 5 mV of zero, i_max from the two limits.

**The amplifier's DC sweep took 120 s of CPU.** A sweep of the extracted amplifier with its bias
needed 250 to 470 iterations a point (tt_1v80_27c). Fix: eleven single operating points with
`alter`, 2.7 s.

**The model put twice the handoff charge on VREF.** The per-cycle VREF step of the model was 32 uV
where q_ho / C_hold is 17 uV (ss_1v62_0c). Cause: the charge was the rectified time derivative of
the latch, and the trapezoidal integrator's ringing on that derivative was counted on both
half-waves. Fix: the derivative is weighted by (1 - CLR) and not rectified.

**PSRR of the model had a notch 37 dB deep near 500 Hz at ss_1v62_0c.** The reference's DC line
sensitivity and the follower's path cancel there in the model. Cause: the model had no coupling
from VDD into VREF above the reference's pole, which the transistors have (17.6 fF at ss_1v62_0c,
33 fF at tt_1v80_27c, from the forced reference's AC current). Fix: c_dd from VDD to the
reference's node, and the soft-start's filter r_filt between that node and the hold, which moved
psrr_10k_db at ff_1v98_70c from 11.5 dB low to 4.2 dB high.

**The per-cycle VREF step was a quarter of the transistors'.** The transistors' pdcycle bench moved
VREF by 70.8 uV a cycle at ss_1v62_0c where the model moved it by 16.2 uV. The transistors' pdcycle
deck with VREF written out (ss_1v62_0c) splits the cycle into its edges: +150 uV when the
comparator is enabled (BIAS), +114 uV at handoff, -177 uV when it is disabled (ON) and -9 uV at PD.
Causes: the model carried the handoff alone, and the soft-start's run read the handoff 5 us after
it, with INN tied to VSET. The step reaches the VREF pin through the filter over about 40 us, and
with INN tied to VSET the input pair's gate is bootstrapped, so the run gave 17 uV. Fix: the run
reads each step 60 us (handoff) or 35 us (disable) after its edge, INN follows VSET through the
closed loop's time constant Cc / (beta Gm), and the model carries the comparator's enable and
disable charges (q_en, q_dis). The model now moves VREF by 64.0 uV a cycle at ss_1v62_0c (70.8 uV
on transistors), 16.9 uV at tt_1v80_27c (20.65 uV) and -1.4 uV at ff_1v98_70c (-1.4 uV).
