*------------------------------------------------------------------------------
* retreg.spice  top level, analog core and sequencer
*------------------------------------------------------------------------------
* The sequencer is included here and not listed as a cell, so that its kit cells are the listed
* leaves and run extracted, with junction areas (design review R13). Benches .include this level
* after spice/retreg_core.spice.
.include retreg_seq.spice
.subckt retreg VDD VSS VOUT PD CLK READY BOR
* sequencer supply probe, read by the pd and iq benches (design review R4)
VPSEQ VDD VDDSEQ 0
XSEQ VDDSEQ VSS CLK PD HANDOFF EN_BIAS EN_AMP EN_SS RAMP_RST HDR_B EN_BLD READY retreg_seq
* CLR is HDR_B: the HANDOFF latch is cleared whenever the header is open
* ARM is READY: the brown-out flag can be set only while the rail is declared good
XCORE VDD VSS VOUT FB INN EN_BIAS EN_AMP EN_SS RAMP_RST HDR_B HDR_B EN_BLD HANDOFF READY BOR retreg_core
* FB joins INN here
VFB FB INN 0
.ends retreg
