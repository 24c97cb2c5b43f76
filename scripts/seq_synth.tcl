# ---------------------------------------------------------------------------------------------------
# seq_synth.tcl: sequencer RTL to sky130_fd_sc_hd cells
# ---------------------------------------------------------------------------------------------------
# From the repository root, TMPDIR=/tmp for abc (mk/seq.mk runs it).
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/seq
file mkdir $out

# Cells the mapping must not pick: low-power-flow cells (isolation, level shifters, bleeders), probes,
# clock-tree and delay cells; tie cells come only from hilomap and clock gates only from the RTL.
set dont_use {*lpflow* *probe* *clkinv* *clkbuf* *clkdlybuf* *dlygate* *dlymetal* *conb* *dlclkp* *sdlclkp*}

# the kit's cells as black boxes, so the RTL's two kit-cell instances (pin gate, clock gate) resolve
read_liberty -lib $lib
read_slang rtl/retreg_seq.sv --top retreg_seq
hierarchy -check -top retreg_seq
synth -top retreg_seq -flatten
set dfl [list dfflibmap -liberty $lib]
foreach c $dont_use { lappend dfl -dont_use $c }
{*}$dfl
# dfflibmap puts one inverter of PD before each RESET_B; merge them into one
opt -purge
set abcc [list abc -liberty $lib]
foreach c $dont_use { lappend abcc -dont_use $c }
{*}$abcc
opt_clean -purge
# constants (none in the present RTL) become tie cells, one per constant bit
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
# an output port that only repeats another net (EN_AMP = EN_BIAS) gets a buffer cell
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
tee -o $out/retreg_seq.stat.txt stat -liberty $lib
write_json $out/retreg_seq.json
write_verilog -noattr $out/retreg_seq.v
