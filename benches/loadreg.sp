* loadreg: load regulation of retreg_core, loop closed as in ON
* -------------------------------------------------------------------------------------------------
.include spice/retreg_core.spice
.include benches/rail.spice
* The SETTLE outputs of the sequencer (EN_BIAS EN_AMP EN_SS 1, RAMP_RST 0, HDR_B 0, EN_BLD 1): the
* HANDOFF latch is set only by the comparator, so a DC solution has it set only while the ramp runs
* (in ON the latch holds a state that an operating point cannot know). For the loop SETTLE is ON: the
* amplifier's input is VREF, the header is closed, the bleeder is on; the comparator and the ramp
* current are on as well, which costs supply current and touches no node of the loop.
Vdd vdd 0 {vdd}
Ven ven 0 {vdd}
Vss enss 0 {vdd}
Vrr rr 0 0
Vhdr hdrb 0 0
Vbld enbld 0 {vdd}
XDUT vdd 0 vout fb inn ven ven enss rr hdrb hdrb enbld handoff 0 bor retreg_core
VFB fb inn 0
XCL vout 0 rail_cap
IL vout 0 0
* Straight to gmin stepping: the first plain Newton pass sends the res_xhigh_po bleeder's
* voltage-coefficient expression out of range, an ngspice error, before stepping finds the same point.
.option noopiter
* figures
* The enables are the SETTLE outputs. VOUT at 0 and at 500 uA comes from a DC sweep of the load in
* 50 uA steps, each starting from the last. loadreg_mv = |VOUT(0) - VOUT(500 uA)|, beside the state
* at both ends (HANDOFF high, VSET on FB, VG below the rail).
.control
save v(vout) v(fb) v(handoff) v(vdd) v(xdut.vg) v(xdut.vset)
dc IL 0 500u 50u
let v0 = v(vout)[0]
let v1 = v(vout)[10]
let loadreg_mv = abs(v0 - v1)*1000
let vg1 = v(xdut.vg)[10]
let h0 = v(handoff)[0]
let h1 = v(handoff)[10]
let vdd_v = v(vdd)[0]
let err0 = abs(v(fb)[0] - v(xdut.vset)[0])*1000
let err1 = abs(v(fb)[10] - v(xdut.vset)[10])*1000
echo "state: handoff $&h0 $&h1 vg_500u = $&vg1 err_mv $&err0 $&err1"
if h0 gt 0.5*vdd_v
  if h1 gt 0.5*vdd_v
    if vg1 lt vdd_v - 0.05
      if err0 lt 5
        if err1 lt 5
          echo "loadreg_mv = $&loadreg_mv"
          echo "vout_0 = $&v0"
          echo "vout_500u = $&v1"
        end
      end
    end
  end
end
.endc
.end
