* retreg: the retention regulator's top level, the analog core and the sequencer.
* FB joins INN through the 0 V source VFB (a bench opens the loop in retreg_core instead); CLR is tied
* to HDR_B (the HANDOFF latch is cleared whenever the header is open); the sequencer's supply goes
* through the 0 V probe VPSEQ, so benches read its current (design review R4).
* Not a cell of the sign-off's list: benches .include it after spice/retreg_core.spice. The
* sequencer is included here, not listed, so that its kit cells are the listed leaves and run
* extracted, with junction areas (design review R13).
.include retreg_seq.spice
.subckt retreg VDD VSS VOUT PD CLK READY
VPSEQ VDD VDDSEQ 0
XSEQ VDDSEQ VSS CLK PD HANDOFF EN_BIAS EN_AMP EN_SS RAMP_RST HDR_B EN_BLD READY retreg_seq
XCORE VDD VSS VOUT FB INN EN_BIAS EN_AMP EN_SS RAMP_RST HDR_B HDR_B EN_BLD HANDOFF retreg_core
VFB FB INN 0
.ends retreg
