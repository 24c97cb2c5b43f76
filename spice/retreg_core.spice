* retreg_core: the analog part of the retention regulator, without the sequencer.
* Ports follow the architecture (Hierarchy and files); FB (divider tap) and INN (amplifier input) are
* separate so that a bench can open the loop between them (design review R5). The reference's supply
* goes through the 0 V probe VPREF, so benches read its current as i(v.xdut.vpref) or i(vpref) inside.
* Not a cell of the sign-off's list: benches .include it.
.subckt retreg_core VDD VSS VOUT FB INN EN_BIAS EN_AMP EN_SS RAMP_RST CLR HDR_B EN_BLD HANDOFF
VPREF VDD VDDREF 0
XREF VDDREF VSS VOUT VREF FB retreg_ref
XBIAS VDD VSS EN_BIAS VBP VBPC VBN VBNC retreg_bias
XSS VDD VSS EN_SS RAMP_RST CLR VREF VSET HANDOFF VBP VBN retreg_ss
XEA VDD VSS EN_AMP VSET INN VG VBP VBPC VBN VBNC retreg_ea
XPASS VDD VSS VG VOUT HDR_B EN_BLD retreg_pass
.ends retreg_core
