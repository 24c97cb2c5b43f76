* retreg_params.spice: detector parameters in the form that scripts/model_bench.py writes, typed
* for the tests of scripts/seq_check.py (values of a tt_1v80_27c fit, rounded)
.param retreg_vref0=0.4475
.param retreg_k_line=0.0191
.param retreg_k_bo=0.464912281
.param retreg_v_bor=-0.00031
.param retreg_t_bor=1.8e-06
.param retreg_t_dg=1.96e-06
