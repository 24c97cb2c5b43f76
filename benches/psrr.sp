* psrr: supply rejection of retreg_core, regulating
* -------------------------------------------------------------------------------------------------
.include spice/retreg_core.spice
.include benches/rail.spice
.param iload=0
* The SETTLE outputs of the sequencer (EN_BIAS EN_AMP EN_SS 1, RAMP_RST 0, HDR_B 0, EN_BLD 1): the
* HANDOFF latch is set only by the comparator, so a DC solution has it set only while the ramp runs
* (in ON the latch holds a state that an operating point cannot know). For the loop SETTLE is ON: the
* amplifier's input is VREF, the header is closed, the bleeder is on; the comparator and the ramp
* current are on as well, which costs supply current and touches no node of the loop.
Vdd vdd 0 dc {vdd} ac 1
Ven ven 0 {vdd}
Vss enss 0 {vdd}
Vrr rr 0 0
Vhdr hdrb 0 0
Vbld enbld 0 {vdd}
XDUT vdd 0 vout fb inn ven ven enss rr hdrb hdrb enbld handoff 0 bor retreg_core
VFB fb inn 0
XCL vout 0 rail_cap
IL vout 0 {iload}
* Straight to gmin stepping: the first plain Newton pass sends the res_xhigh_po bleeder's
* voltage-coefficient expression out of range, an ngspice error, before stepping finds the same point.
.option noopiter
* figures
* The enables are the SETTLE outputs, as ON for the loop, at iload. An ac of 1 on VDD gives the PSRR
* at 10 kHz (psrr_10k_db), beside the operating point that proves regulation (vout_op, VG, HANDOFF).
* The follower's own rejection (gm+gmb)/gds, which the loop multiplies (design review R3), is
* printed from the pass device's operating point as follower_db.
.control
save v(vout) v(fb) v(handoff) v(vdd) v(xdut.vg) v(xdut.vset) @m.xdut.xpass.xnat.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpass.xnat.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpass.xnat.msky130_fd_pr__nfet_03v3_nvt[gds]
op
let vout_v = v(vout)
let vg_v = v(xdut.vg)
let handoff_v = v(handoff)
let vdd_v = v(vdd)
let err_mv = abs(v(fb) - v(xdut.vset))*1000
let gm = @m.xdut.xpass.xnat.msky130_fd_pr__nfet_03v3_nvt[gm]
let gmb = @m.xdut.xpass.xnat.msky130_fd_pr__nfet_03v3_nvt[gmbs]
let gds = @m.xdut.xpass.xnat.msky130_fd_pr__nfet_03v3_nvt[gds]
let follower_db = db((gm + gmb)/gds)
echo "state: vout = $&vout_v vg = $&vg_v handoff_v = $&handoff_v err_mv = $&err_mv"
ac dec 20 10 10meg
let psrr = -db(v(vout)/v(vdd))
meas ac m_psrr_10k_db find psrr at=10k
meas ac m_psrr_min_db min psrr from=10 to=10meg

* curve for the datasheet, in the run folder
wrdata psrr_curve.txt psrr

if op1.handoff_v gt 0.5*op1.vdd_v
  if op1.err_mv lt 5
    if op1.vg_v lt op1.vdd_v - 0.05
      echo "psrr_10k_db = $&m_psrr_10k_db"
      echo "psrr_min_db = $&m_psrr_min_db"
      echo "follower_db = $&op1.follower_db"
      echo "vout_op = $&op1.vout_v"
      echo "vg = $&op1.vg_v"
    end
  end
end
.endc
.end
