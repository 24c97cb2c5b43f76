* loop: loop gain of retreg_core, regulating, opened at VG
* -------------------------------------------------------------------------------------------------
.include spice/retreg_core.spice
.include benches/rail.spice
.param iload=0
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
XDUT vdd 0 vout fb inn ven ven enss rr hdrb hdrb enbld handoff 0 bor vga vgp retreg_core_open
Vfb inn fb 0

* retreg_core with VG split into the amplifier's output VGA and the follower's gate VGP
* Every loop of the regulator passes through VG. Opened between FB and INN, the detector's pair still
* couples BO into the held reference VREFH (about -55 dB above 300 Hz) and so into VSET: with the
* amplifier's gain that inner loop is positive and above unity, so the return ratio at FB gained
* 360 degrees near 20 Hz and its margin read 437.8 degrees at tt_1v80_27c, 500 uA. The blocks and
* their nets are those of spice/retreg_core.spice, which tests/test_loop_core.py compares.
.subckt retreg_core_open VDD VSS VOUT FB INN EN_BIAS EN_AMP EN_SS RAMP_RST CLR HDR_B EN_BLD HANDOFF
+ ARM BOR VGA VGP
VPREF VDD VDDREF 0
XREF  VDDREF VSS VOUT VREF FB BO retreg_ref
XBIAS VDD VSS EN_BIAS VBP VBPC VBN VBNC retreg_bias
XSS   VDD VSS EN_SS RAMP_RST CLR VREF VSET HANDOFF VREFH VBP VBN retreg_ss
XEA   VDD VSS EN_AMP VSET INN VGA VBP VBPC VBN VBNC retreg_ea
XPASS VDD VSS VGP VOUT HDR_B EN_BLD retreg_pass
XBOR  VDD VSS EN_AMP ARM BO VREFH BOR VBP VBN retreg_bor
.ends retreg_core_open
* the injection point: Vi from VGP (+) to VGA (-), Ii into VGA
Vi vgp vga dc 0 ac 0
Ii 0 vga dc 0 ac 0
XCL vout 0 rail_cap
IL vout 0 {iload}
* Straight to gmin stepping: the first plain Newton pass sends the res_xhigh_po bleeder's
* voltage-coefficient expression out of range, an ngspice error, before stepping finds the same point.
.option noopiter
* figures
* The enables are the SETTLE outputs, as ON for the loop, at iload. The loop is opened at VG by
* Middlebrook's double injection, FB and INN joined (design review R5 first opened it at FB). A
* voltage run and a current run at the same point are combined as T = (Tv*Ti - 1)/(Tv + Ti + 2).
* pm_deg, ugf_hz and loop_10k_db are printed beside the DC of FB, INN, VG and VOUT, and only in the
* regulating state.
.control
save v(vout) v(fb) v(inn) v(handoff) v(vdd) v(vga) v(vgp) v(xdut.vref) v(xdut.vset) i(vi)
op
let fb_v = v(fb)
let inn_v = v(inn)
let vg_v = v(vga)
let vout_v = v(vout)
let vref_v = v(xdut.vref)
let vset_v = v(xdut.vset)
let handoff_v = v(handoff)
let vdd_v = v(vdd)
let err_mv = abs(fb_v - vset_v)*1000
echo "state: fb = $&fb_v inn = $&inn_v vg = $&vg_v vout = $&vout_v handoff_v = $&handoff_v err_mv = $&err_mv"
alter vi acmag=1
ac dec 20 10 100meg
let tv = -v(vga)/v(vgp)
alter vi acmag=0
alter ii acmag=1
ac dec 20 10 100meg
let ib = i(vi)
let ti = (1 + ib)/(-ib)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac m_ugf_hz when tdb=0 fall=1
meas ac m_ph_ugf find tph at=m_ugf_hz
meas ac m_loop_10k_db find tdb at=10k
meas ac m_loop_dc_db find tdb at=10
let pm_deg = 180 + m_ph_ugf
if op1.handoff_v gt 0.5*op1.vdd_v
  if op1.err_mv lt 5
    if op1.vg_v lt op1.vdd_v - 0.05
      echo "pm_deg = $&pm_deg"
      echo "ugf_hz = $&m_ugf_hz"
      echo "loop_10k_db = $&m_loop_10k_db"
      echo "loop_dc_db = $&m_loop_dc_db"
      echo "fb = $&op1.fb_v"
      echo "inn = $&op1.inn_v"
      echo "vg = $&op1.vg_v"
      echo "vout_op = $&op1.vout_v"
    end
  end
end
.endc
.end
