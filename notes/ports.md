# Ports and probes that differ from the plan

- The reference's 0 V supply probe (VPREF) sits inside retreg_core, not in retreg as the plan's
  hierarchy table puts it: the vout bench runs retreg_core alone and must print the reference current
  (design review R2), so the probe has to be inside the core. retreg keeps the sequencer's probe
  (VPSEQ). Benches read them as i(v.xdut.vpref) (core) and i(v.xdut.xcore.vpref), i(v.xdut.vpseq)
  (top). No port changed.
