* bor: brown-out detector's threshold, delay and deglitch on a forced VOUT
* -------------------------------------------------------------------------------------------------
.include benches/drive.spice
.param iload=0

* VOUT waveform: regulation until 20 us, then straight lines through (t_a, v_a) to (t_d, v_d). The
* control section sets the corners for each of the three runs.
.param vregulated=1.0 t_a=30e-6 v_a=1.0 t_b=1 v_b=1.0 t_c=2 v_c=1.0 t_d=3 v_d=1.0
.param t_arm_off=1 t_en_off=1

* trip_only=1 runs the slow fall alone, for the mismatch samples
.param trip_only=0
Vtriponly triponly 0 {trip_only}

* VDD: the corner's value, or in run 4 a 0.3 V line step in 1 us up from v_lo and back down
.param v_lo=1.8 v_hi=1.8 t_l0=1 t_l1=2 t_l2=3 t_l3=4 t_l4=5
Vdd vdd 0 pwl(0 {vdd} {t_l0} {vdd} {t_l1} {v_lo} {t_l2} {v_lo} {t_l3} {v_hi} {t_l4} {v_hi}
+ {t_l4 + 1e-6} {v_lo})
Vdrv vdrv 0 {vdd}

* ---- blocks in ON
* Bias and detector enabled and the soft-start in ON (EN_SS low, RAMP_RST high, CLR low, HANDOFF
* set), so VSET and the comparator's reference input are both VREFH. The detector's supply goes
* through the 0 V probe VPBOR.
XREF vdd 0 vout vref fb bo retreg_ref
XBIAS vdd 0 en vbp vbpc vbn vbnc retreg_bias
XSS vdd 0 0 vdd 0 vref vset handoff vrefh vbp vbn retreg_ss
VPBOR vdd vdd_bor 0
XBOR vdd_bor 0 en arm bo vrefh bor vbp vbn retreg_bor
* wire: route from BOR to the processor's input
CWBOR bor 0 50f
* processor's input: one kit buffer on its own supply
XPIN bor 0 0 vdrv vdrv bor_in sky130_fd_sc_hd__buf_2

* ---- pin drivers for EN and ARM
Ven enin 0 pwl(0 {vdd} {t_en_off} {vdd} {t_en_off + 10n} 0)
Varm armin 0 pwl(0 0 10u 0 10.01u {vdd} {t_arm_off} {vdd} {t_arm_off + 10n} 0)
XDEN enin en vdrv 0 pin_drive
XDARM armin arm vdrv 0 pin_drive

* ---- VOUT forced through 1 kohm
Vforce vforce 0 pwl(0 {vregulated} 20u {vregulated} {t_a} {v_a} {t_b} {v_b} {t_c} {v_c} {t_d} {v_d})
RFORCE vforce vout 1k

* ---- unit current probe: one P unit at VBP into 0.6 V, the bias's IU as the detector's units see it
XPIU iu_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
VPIU iu_drain 0 0.6

* operating point guess: the handoff latch set, as in ON
.nodeset v(handoff)={vdd}

* solver
* The flag latch is bistable with its inputs low, and the solver flipped it, set input low, at the
* step where the comparator's output began to rise on the slow fall (run 1): at 0.2 to 0.5 us steps
* (trapezoidal and Gear, reltol 1e-3 and 1e-4), at 0.1 us steps with the trapezoidal rule
* (tt_1v80_27c), and at 0.1 us steps with Gear in 4 of 30 mismatch samples (tt_1v80_27c, seeds 5, 8,
* 12 and 28). At 0.02 us steps with Gear all 30 kept their state, at five times the run's time. Run 1
* measures the comparator alone, which the latch does not load, so it keeps 0.1 us steps with Gear
* and prints BOR's time after the comparator's output (bor_after_trip_us) as state without gating
* its figures. Runs 2 and 3, which time the latch, check that BOR rose no sooner than half a
* microsecond after the comparator's output.
* Straight to gmin stepping: in one of 30 mismatch samples (tt_1v80_27c, seed 15) the first plain
* Newton pass sent a res_xhigh_po unit's expression out of range and voided the run.
.option reltol=1e-4 method=gear noopiter

* figures
* The operating point settles VREF and VREFH with the enables held, and VOUT is then forced to the
* regulated value VREFH x 114/51. Run 1 takes VOUT to 0.98 of it, then through the trip point at
* 0.2 mV/us (slow against t_dg and against the first stage's own time constant), then to 0.85 V:
* bor_trip_v is VOUT where the comparator's output (brown) rises, bor_margin_pct its distance below
* the regulated VOUT, bor_offset_mv is BO - VREFH there. Run 2 steps VOUT in 1 us to bor_trip_v -
* 50 mV: bor_delay_us runs from the step's start to BOR at VDD/2, bor_tdg_us from brown to the
* latch's set input. Run 3 dips VOUT to the same level with 0.1 us edges, below the trip point for
* bor_tdg_us/2: bor_short_dip is 1 if BOR rose. The state gives the comparator's highest output in
* the dip: at ff_1v98_70c the comparator alone filters a dip this short. Its tail drops ARM,
* then EN, and bor_pd_na is the detector's supply current with EN low. Run 4 holds VOUT 17 mV below
* regulation, the rail's droop in a 0.3 V line step in 1 us at its lowest PSRR (Design review of
* the plan, R21), and steps VDD by 0.3 V in 1 us up from 1.68 V (from 1.62 V at ss_1v62_0c) and
* back down: bor_line is 1 if BOR rose, so it covers the detector's own response to the supply step
* on top of the rail's budgeted droop. Each run starts from the operating point, ARM rises at 10 us
* and the event starts at 20 us.
.control
set num_threads=1
save v(vout) v(bo) v(vref) v(vrefh) v(bor) v(en) v(arm) v(vdd) v(triponly) v(xbor.brown) v(xbor.first)
+ v(xbor.set) v(xbor.delay) i(vpbor) i(vpiu)
op
let vregulated = v(vrefh)*114/51
set trip_only_s = "$&v(triponly)"
set vregulated_s = "$&vregulated"
let v_slow_start = 0.98*vregulated
let v_slow_end = 0.94*vregulated
echo "state: vrefh_op = $&v(vrefh) vref_op = $&v(vref)"

* ---- run 1: slow fall through the trip point
alterparam vregulated = $&vregulated
alterparam v_a = $&v_slow_start
alterparam t_b = 230e-6
alterparam v_b = $&v_slow_end
alterparam t_c = 250e-6
alterparam v_c = 0.85
alterparam t_d = 260e-6
alterparam v_d = 0.85
reset
tran 0.5u 260u 0 0.1u
meas tran r1_vdd find v(vdd) at=1u
let vhalf = 0.5*r1_vdd
meas tran r1_brown_reg max v(xbor.brown) from=11u to=20u
meas tran r1_first_reg max v(xbor.first) from=11u to=20u
meas tran r1_bor_reg max v(bor) from=0 to=20u
meas tran r1_vrefh_start find v(vrefh) at=1u
meas tran r1_vrefh_end find v(vrefh) at=259u
meas tran r1_vref_reg find v(vref) at=20u
meas tran r1_vrefh_reg find v(vrefh) at=20u
meas tran r1_ibor avg i(vpbor) from=12u to=20u
meas tran r1_iu avg i(vpiu) from=12u to=20u
meas tran r1_t_trip when v(xbor.brown)=$&vhalf rise=1 td=20u
meas tran r1_vtrip find v(vout) when v(xbor.brown)=$&vhalf rise=1 td=20u
meas tran r1_bo_trip find v(bo) when v(xbor.brown)=$&vhalf rise=1 td=20u
meas tran r1_vrefh_trip find v(vrefh) when v(xbor.brown)=$&vhalf rise=1 td=20u
meas tran r1_t_bor when v(bor)=$&vhalf rise=1 td=20u
let vout_reg = r1_vrefh_trip*114/51
let bor_trip_v = r1_vtrip
let bor_margin_pct = 100*(vout_reg - r1_vtrip)/vout_reg
let bor_offset_mv = 1000*(r1_bo_trip - r1_vrefh_trip)
let bor_iq_na = r1_ibor*1e9
let bor_iq_iu = r1_ibor/r1_iu
let iu_na = r1_iu*1e9
let vrefh_settle_mv = 1000*abs(r1_vrefh_reg - r1_vref_reg)
let vrefh_drift_mv = 1000*abs(r1_vrefh_end - r1_vrefh_start)
let bor_after_trip_us = 1e6*(r1_t_bor - r1_t_trip)
* values for the later runs, whose plots no longer hold these vectors
set vdd_s = "$&r1_vdd"
set vhalf_s = "$&vhalf"
set vtrip_s = "$&r1_vtrip"
echo "state: brown_reg = $&r1_brown_reg first_reg = $&r1_first_reg bor_reg = $&r1_bor_reg vrefh = $&r1_vrefh_trip vrefh_settle_mv = $&vrefh_settle_mv vrefh_drift_mv = $&vrefh_drift_mv bor_after_trip_us = $&bor_after_trip_us"
let state1 = 0
set more_runs = 0
if r1_brown_reg lt 0.1*r1_vdd
  if r1_bor_reg lt 0.1*r1_vdd
    if vrefh_settle_mv lt 0.5
      if vrefh_drift_mv lt 0.5
        let state1 = 1
        if $trip_only_s lt 0.5
          set more_runs = 1
        end
        echo "bor_trip_v = $&bor_trip_v"
        echo "bor_margin_pct = $&bor_margin_pct"
        echo "bor_offset_mv = $&bor_offset_mv"
        echo "bor_iq_na = $&bor_iq_na"
        echo "bor_iq_iu = $&bor_iq_iu"
        echo "iu_na = $&iu_na"
      end
    end
  end
end

* ---- run 2: 1 us step to 50 mV below the trip point
if $more_runs gt 0
  let vdip = $vtrip_s - 0.05
  set vdip_s = "$&vdip"
  alterparam t_a = 21e-6
  alterparam v_a = $&vdip
  alterparam t_b = 1
  alterparam v_b = $&vdip
  alterparam t_c = 2
  alterparam v_c = $&vdip
  alterparam t_d = 3
  alterparam v_d = $&vdip
  reset
  tran 0.02u 45u 0 0.05u
  meas tran r2_brown_reg max v(xbor.brown) from=11u to=20u
  meas tran r2_bor_reg max v(bor) from=0 to=20u
  meas tran r2_t_brown when v(xbor.brown)=$vhalf_s rise=1 td=20u
  meas tran r2_t_set when v(xbor.set)=$vhalf_s rise=1 td=20u
  meas tran r2_t_bor when v(bor)=$vhalf_s rise=1 td=20u
  meas tran r2_bor_end find v(bor) at=44u
  let bor_after_brown_us = 1e6*(r2_t_bor - r2_t_brown)
  let bor_delay_us = 1e6*(r2_t_bor - 20e-6)
  let bor_tdg_us = 1e6*(r2_t_set - r2_t_brown)
  let bor_lag_us = bor_delay_us - bor_tdg_us
  echo "state: brown_reg = $&r2_brown_reg bor_reg = $&r2_bor_reg bor_end = $&r2_bor_end bor_after_brown_us = $&bor_after_brown_us"
  let state2 = 0
  if r2_brown_reg lt 0.1*$vdd_s
    if r2_bor_reg lt 0.1*$vdd_s
      if r2_bor_end gt 0.9*$vdd_s
        if bor_after_brown_us gt 0.5
          let state2 = 1
          set tdg_s = "$&bor_tdg_us"
          echo "bor_delay_us = $&bor_delay_us"
          echo "bor_tdg_us = $&bor_tdg_us"
          echo "bor_lag_us = $&bor_lag_us"
        end
      end
    end
  end

* ---- run 3: dip of half the deglitch time, then ARM and EN low
  if state2 gt 0
    let below_edge = 0.1e-6*($vtrip_s - $vdip_s)/($vregulated_s - $vdip_s)
    let t_dip_hold = 20.1e-6 + 0.5e-6*$tdg_s - 2*below_edge
    let t_dip_rise = t_dip_hold + 0.1e-6
    alterparam t_a = 20.1e-6
    alterparam t_b = $&t_dip_hold
    alterparam t_c = $&t_dip_rise
    alterparam v_c = $vregulated_s
    alterparam v_d = $vregulated_s
    alterparam t_arm_off = 50e-6
    alterparam t_en_off = 55e-6
    reset
    tran 0.02u 100u 0 0.05u
    meas tran r3_brown_reg max v(xbor.brown) from=11u to=20u
    meas tran r3_bor_reg max v(bor) from=0 to=20u
    meas tran r3_brown_dip max v(xbor.brown) from=20u to=50u
    meas tran r3_t_vout_fall when v(vout)=$vtrip_s fall=1 td=20u
    meas tran r3_t_vout_rise when v(vout)=$vtrip_s rise=1 td=20u
    meas tran r3_bor_dip max v(bor) from=20u to=50u
    meas tran r3_bor_pd max v(bor) from=50u to=100u
    meas tran r3_en_pd max v(en) from=60u to=100u
    meas tran r3_ipd avg i(vpbor) from=80u to=100u
    let dip_vout_us = 1e6*(r3_t_vout_rise - r3_t_vout_fall)
    let bor_short_dip = r3_bor_dip gt $vhalf_s
    let bor_pd_na = r3_ipd*1e9
    echo "state: brown_reg = $&r3_brown_reg bor_reg = $&r3_bor_reg dip_vout_us = $&dip_vout_us brown_dip_max = $&r3_brown_dip bor_pd_max = $&r3_bor_pd en_pd = $&r3_en_pd"
    if r3_brown_reg lt 0.1*$vdd_s
      if r3_bor_reg lt 0.1*$vdd_s
        if abs(dip_vout_us - 0.5*$tdg_s) lt 0.05*$tdg_s
          echo "bor_short_dip = $&bor_short_dip"
        end
      end
    end
    if r3_en_pd lt 0.1*$vdd_s
      if r3_bor_pd lt 0.1*$vdd_s
        echo "bor_pd_na = $&bor_pd_na"
      end
    end
  end
end

* ---- run 4: line step with VOUT 17 mV below regulation
if $more_runs gt 0
  let v_lo_line = 1.68
  if $vdd_s lt 1.68
    let v_lo_line = $vdd_s
  end
  let v_hi_line = v_lo_line + 0.3
  let vout_line = $vregulated_s - 0.017
  alterparam t_a = 21e-6
  alterparam v_a = $&vout_line
  alterparam t_b = 1
  alterparam v_b = $&vout_line
  alterparam t_c = 2
  alterparam v_c = $&vout_line
  alterparam t_d = 3
  alterparam v_d = $&vout_line
  alterparam t_arm_off = 1
  alterparam t_en_off = 1
  alterparam v_lo = $&v_lo_line
  alterparam v_hi = $&v_hi_line
  alterparam t_l0 = 22e-6
  alterparam t_l1 = 32e-6
  alterparam t_l2 = 150e-6
  alterparam t_l3 = 151e-6
  alterparam t_l4 = 200e-6
  reset
  tran 0.02u 260u 0 0.05u
  meas tran r4_brown_reg max v(xbor.brown) from=11u to=20u
  meas tran r4_bor_reg max v(bor) from=0 to=20u
  meas tran r4_vout min v(vout) from=30u to=260u
  meas tran r4_vdd_lo min v(vdd) from=30u to=260u
  meas tran r4_vdd_hi max v(vdd) from=30u to=260u
  meas tran r4_brown max v(xbor.brown) from=30u to=260u
  meas tran r4_bor max v(bor) from=30u to=260u
  meas tran r4_arm min v(arm) from=30u to=260u
  let line_step_v = r4_vdd_hi - r4_vdd_lo
  let bor_line = r4_bor gt $vhalf_s
  echo "state: brown_reg = $&r4_brown_reg bor_reg = $&r4_bor_reg vout_min = $&r4_vout vdd_lo = $&r4_vdd_lo vdd_hi = $&r4_vdd_hi arm_min = $&r4_arm brown_max = $&r4_brown"
  if r4_brown_reg lt 0.1*$vdd_s
    if r4_bor_reg lt 0.1*$vdd_s
      if r4_arm gt 0.9*$vdd_s
        if abs(line_step_v - 0.3) lt 0.005
          echo "bor_line = $&bor_line"
        end
      end
    end
  end
end
.endc
.end
