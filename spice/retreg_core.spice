*------------------------------------------------------------------------------
* retreg_core.spice  analog core without the sequencer
*------------------------------------------------------------------------------
.subckt retreg_core VDD VSS VOUT FB INN EN_BIAS EN_AMP EN_SS RAMP_RST CLR HDR_B EN_BLD HANDOFF ARM BOR

* FB and INN are separate ports (design review R5). The loop bench opens the loop at VG instead,
* because the detector's pair closes a second loop from BO through VREFH.
* The reference's supply goes through the 0 V probe VPREF (read as i(v.xdut.vpref)). Benches
* .include this level: it is not a listed cell of the sign-off.
VPREF VDD VDDREF 0
XREF VDDREF VSS VOUT VREF FB BO retreg_ref
XBIAS VDD VSS EN_BIAS VBP VBPC VBN VBNC retreg_bias
XSS VDD VSS EN_SS RAMP_RST CLR VREF VSET HANDOFF VREFH VBP VBN retreg_ss
XEA VDD VSS EN_AMP VSET INN VG VBP VBPC VBN VBNC retreg_ea
XPASS VDD VSS VG VOUT HDR_B EN_BLD retreg_pass
* brown-out detector: on with the amplifier, armed by READY (ARM), BO against the held reference
XBOR VDD VSS EN_AMP ARM BO VREFH BOR VBP VBN retreg_bor
.ends retreg_core
