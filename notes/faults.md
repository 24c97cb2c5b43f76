# Planted faults

## 1. Faults

Each planted fault is a patch in tests/faults/ that the sign-off applies to a copy of the design,
and the sign-off then reruns the row that must catch it. The faults are listed in the table below.

| fault | kind | slip | caught by |
|---|---|---|---|
| ready_at_handoff | logic | READY raised straight after handoff, SETTLE skipped | the sequencer's self-checking bench (seq_selfcheck) |
| pulldown_on_enbld | circuit (pass) | VG pull-down gated by EN_BLD instead of HDR_B, so it is on while the regulator runs | vout |
| bleeder_length | circuit (pass), moves a figure of the model | last bleeder segment typed l=900 instead of l=90 | phase_margin |
| divider_via_missing | layout (retreg_ref) | a via of the divider left out of the layout script | lvs of retreg_ref |
| divider_scrambled | layout (retreg_ref) | the divider's legs drawn one above the other, which DRC and LVS pass | the layout script's centroid check (make gds) |
| tip_implant_missing | layout (retreg_ref) | row 1 of the reference drawn with no HVNTM, which neither DRC deck sees | layout/hvntm_check.py (make gds) |
| k_row_swapped | layout (retreg_bias) | the bias's K = 4 row drawn out of its pattern | the layout script's centroid check (make gds) |
| pair_swapped | layout (retreg_bor) | one row of the detector's input pair with its A and B units exchanged, which DRC and LVS pass | the layout script's centroid check (make gds) |
| model_k_line_zero | model card | the reference's line term k_line set to zero in the card | model_psrr_curve |
| bo_tap_below_fb | circuit and layout (retreg_ref) | the brown-out tap taken two units below FB, so V_BO lies above the regulated VOUT and the comparator trips in regulation | bor_margin_pct (the bor bench gives no figure with the comparator tripped before the fall) |

## 2. bleeder_length

The bleeder string becomes four times longer, so its current falls to a quarter and the no-load
output pole moves down toward the loop's unity-gain frequency. A scratch copy with the patch applied
gave the figures in the table below (`signoff sim signoff/retreg.toml loop --at iload=0,5e-4`,
extracted core).

| corner | pm_deg, no load | pm_deg, 500 uA | unfaulted, no load (CI run) |
|---|---|---|---|
| tt_1v80_27c | 49.9 | 83.9 | 69.3 |
| ss_1v62_0c | 53.6 | 85.0 | 72.1 |
| ff_1v98_70c | 45.1 | 82.4 | 65.3 |

The phase margin misses its 50 degrees at tt_1v80_27c and ff_1v98_70c with no load. The model is
refitted from the faulted pass block, so its figure r_bld moves with the slip, from 400 kohm to
1.596 Mohm at tt_1v80_27c (`make model CORNER=tt_1v80_27c` on the same copy), and model_vout stays
met at 0.13 mV. Only a transistor row can catch this slip.
