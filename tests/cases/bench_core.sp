* bench_core: a small bench of retreg_core for the model bench's deck rewriting
.include spice/retreg_core.spice
.include benches/rail.spice
.param iload=0
Vdd vdd 0 {vdd}
Ven ven 0 {vdd}
XDUT vdd 0 vout fb inn ven ven ven 0 0 0 ven handoff 0 bor retreg_core
VFB fb inn 0
XCL vout 0 rail_cap
.control
op
echo "vout = $&v(vout)"
.endc
.end
