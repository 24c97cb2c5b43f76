# ---------------------------------------------------------------------------------------------------
# equiv.tcl: routed sequencer against the simulated netlist
# ---------------------------------------------------------------------------------------------------
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/flow/equiv
file mkdir $out
set netlists [list \
    simulated build/seq/retreg_seq.v \
    routed    build/flow/results/sky130hd/retreg_seq/base/6_final.v]

# Each netlist as one clock domain
# clk2fflogic samples CLK, PD and the clock gate's latch on the solver's own clock, so the pin gate,
# the clock gate and the asynchronous reset are compared as drawn. Every register starts at 0.
foreach {name file} $netlists {
  design -reset
  read_verilog flow/cells_equiv.v
  read_liberty -ignore_miss_func -ignore_buses $lib
  read_verilog $file
  hierarchy -check -top retreg_seq
  flatten
  yosys proc
  clk2fflogic
  techmap
  opt -fast
  delete t:\$scopeinfo
  opt_clean -purge
  dffunmap
  setundef -zero -init
  write_blif -impltf $out/$name.blif
}

# Sequential equivalence, ports matched by name
set result [exec yosys-abc -c "dsec $out/simulated.blif $out/routed.blif"]
puts $result
if {![string match "*Networks are equivalent*" $result]} {
  error "equiv: the routed netlist is not proved equal to the simulated one"
}
