# Ports and probes

## 1. Reference probe

The reference's 0 V supply probe (VPREF) sits inside retreg_core, not in retreg as the
architecture's hierarchy table puts it. The vout bench runs retreg_core alone and must print the
reference current (design review R2), so the probe has to be inside the core. retreg keeps the
sequencer's probe (VPSEQ). No port changed.

## 2. Probe currents

Benches read the probes as given in the table below.

| probe | bench's device under test | current |
|---|---|---|
| VPREF | retreg_core | i(v.xdut.vpref) |
| VPREF | retreg | i(v.xdut.xcore.vpref) |
| VPSEQ | retreg | i(v.xdut.vpseq) |
