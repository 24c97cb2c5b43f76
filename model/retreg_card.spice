* ---------------------------------------------------------------------------------------------------
* retreg_card.spice: model card of retreg_core from fitted parameters
* ---------------------------------------------------------------------------------------------------
* The .param values come from retreg_params.spice, which the model bench writes at each corner.
* The model has no defaults, so the card must give every parameter.
.model retreg_fit retreg_core
* fitted at the corner
+ vref0={retreg_vref0} k_line={retreg_k_line} r_ref={retreg_r_ref} c_hold={retreg_c_hold}
+ c_dd={retreg_c_dd} r_filt={retreg_r_filt}
+ i_ramp={retreg_i_ramp} c_ramp={retreg_c_ramp}
+ v_cmp={retreg_v_cmp} q_ho={retreg_q_ho} q_en={retreg_q_en} q_dis={retreg_q_dis}
+ c_ref={retreg_c_ref} c_dh={retreg_c_dh}
+ v_buf={retreg_v_buf} i_buf={retreg_i_buf} g_buf={retreg_g_buf}
+ gm={retreg_gm} r_out={retreg_r_out} i_max={retreg_i_max} v_os={retreg_v_os} c_c={retreg_c_c}
+ g_pd={retreg_g_pd}
+ k_pass={retreg_k_pass} v_t={retreg_v_t} n={retreg_n} lambda={retreg_lambda}
+ sigma={retreg_sigma}
+ r_bld={retreg_r_bld} r_div={retreg_r_div} beta={retreg_beta} c_fb={retreg_c_fb}
+ i_q={retreg_i_q} i_ss={retreg_i_ss} i_pd={retreg_i_pd}
+ k_bo={retreg_k_bo} v_bor={retreg_v_bor} t_bor={retreg_t_bor} t_dg={retreg_t_dg}
+ q_bor_en={retreg_q_bor_en} q_bor_low={retreg_q_bor_low} q_bor_cross={retreg_q_bor_cross}
+ c_bor={retreg_c_bor} r_bor={retreg_r_bor} i_bor={retreg_i_bor}
* Set, not fitted. The ramp's reset empties 4 pF within a clock (0.4 us), the comparators'
* decision width and the latches' time are far below any figure the model is compared on, and the
* logic inputs switch within 25 mV of half the supply.
+ g_rst=10u     v_s=2m        t_latch=10n   v_logic=25m
