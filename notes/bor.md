# Brown-out detector: design failures of the first cut

## 1. Design

retreg_bor compares BO (VOUT x 53/114) with VREFH in a pfet_01v8 pair on an NMOS mirror, squares the
result in a second stage, delays it by t_dg in a current-starved ramp on a 100 fF MIM and sets a
NOR latch that ARM clears. Every figure below is from the bor bench on the schematic
(`signoff sim signoff/retreg.toml bor --schematic`) at the corner named.

## 2. Failures and fixes

The table lists each failure of the first cut with its cause and fix, in the order met.

| failure | cause | fix |
|---|---|---|
| bor_lag_us 2.92 us at tt_1v80_27c against a limit of 3 us, and the comparator's output never rose in a dip of t_dg/2 | The tail was IU/4, and the output node first rests near VSS, where the three mirror strings' channels in triode loaded it with about 200 fF. The first 0.1 V of its swing took 0.8 us. | Tail IU/3 (three P units in series), one mirror string a side (16 um2, the load's share of the offset about 0.7 mV), and the second stage's NMOS a minimum nfet_01v8_lvt, which switches with first near 0.35 V. bor_lag_us fell to 1.78 us. |
| BOR set in a 0.3 V line step in 1 us (run 4, tt_1v80_27c) | With the pair's bulk on VDD, the gate-to-bulk capacitance of BO's six devices (about 250 fF in weak inversion) coupled the step into BO's 1.2 Mohm tap. BO fell 39 mV, and the comparator's output stayed high for 1.7 us, about t_dg. | The pair sits in a well of its own, fed from VDD through 5 Mohm (seven xhigh_po units) into a 10 pF MIM, so the well moves with a 50 us time constant. bor_line is 0 at all three corners. |
| VOUT 1.023 V at tt_1v80_27c in the wake bench, and pdcycle's drift40_mv 15.3 mV at ss_1v62_0c | The intermediate fix, the pair's bulk on its common source, coupled the source's 0.35 V swing at each EN edge into VREFH through the same capacitance. VREF rose 14 mV at the first EN edge at ss_1v62_0c, where the reference takes tens of milliseconds to restore it. | The filtered well above keeps the well still at EN edges. VOUT in ON is 0.972 V at ss_1v62_0c in pdcycle (0.970 V with no detector) and drift40_mv 4.9 mV (6.4 mV with no detector). wake gives 1.002 V at tt_1v80_27c, 500 uA. |
| bor_lag_us 2.98 us at ss_1v62_0c against 3 us once the detector ran extracted (2.18 us on the schematic) | The drawn wiring added about 22 fF to first and 29 fF to common, and the comparator answered 0.8 us later. | Tail 0.4 IU (two strings of five P units), within the IU/2 budget, and XMSN w=0.84, so first swings less before the second stage turns. bor_lag_us fell to 1.83 us at ss_1v62_0c on the schematic. |
| bor_offset_sigma 1.63 mV against 1.5 mV over 30 seeds at tt_1v80_27c (schematic), and 1.77 mV extracted after the mirror grew to six units a side (1.25 mV on the schematic) | The pair (six units of 16 um2 a side) and the mirror's single string together left too little margin; the estimate of a 30-seed sigma itself moves by about 13%. | Mirror strings of six units, then eight pair units a side (128 um2). The offset sigma fell to 1.10 mV on the schematic, and bor_lag_us rose to 2.21 us at ss_1v62_0c (schematic). |
| In run 1 BOR rose 40 ns before the comparator's output, with the latch's set input low | The simulator flipped the NOR latch. Its nodes rang from step to step under the trapezoidal rule, at 18 ns steps, as the comparator's output rose. | The bench integrates with Gear (its solver comment). With Gear and with trtol=1 the latch set 1.96 us after the comparator, as the delay sets it. |

The comparator alone filters the short dip at ff_1v98_70c: its output does not rise in a 0.7 us
dip, while at tt_1v80_27c and ss_1v62_0c it does and the deglitch delay keeps BOR low. The bench
prints the comparator's highest output in the dip as state.
