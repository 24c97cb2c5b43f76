* vout: regulated output of retreg_core after a wake in the sequencer's order
* -------------------------------------------------------------------------------------------------
.include spice/retreg_core.spice
.include benches/rail.spice
.param iload=0
Vdd vdd 0 {vdd}
* OFF until 2 us; BIAS (bias, amplifier, comparator on) until 36 us; RAMP and SETTLE; ON from 300 us.
Ven ven 0 pwl(0 0 2u 0 2.01u {vdd})
Vss enss 0 pwl(0 0 2u 0 2.01u {vdd} 300u {vdd} 300.01u 0)
Vrr rr 0 pwl(0 {vdd} 36u {vdd} 36.01u 0 300u 0 300.01u {vdd})
Vhdr hdrb 0 pwl(0 {vdd} 36u {vdd} 36.01u 0)
Vbld enbld 0 pwl(0 0 36u 0 36.01u {vdd})
XDUT vdd 0 vout fb inn ven ven enss rr hdrb hdrb enbld handoff 0 bor retreg_core
VFB fb inn 0
XCL vout 0 rail_cap
XLD vout 0 rail_load
* Straight to gmin stepping: in one mismatch sample (seed 26 of the 30) the first plain Newton pass
* sent a res_xhigh_po unit of the extracted detector out of range, an ngspice error, before stepping
* found the operating point.
.option noopiter
* figures
* The enables are PWL sources in the sequencer's order, at iload into the 100 pF rail. Prints vout, vref and the reference current (iref_na), with the
* state that proves regulation: HANDOFF high, VSET on the held reference VREFH, VG below the rail,
* VOUT steady.
.control
save v(vout) v(handoff) v(vdd) v(xdut.vref) v(xdut.vrefh) v(xdut.vset) v(xdut.vg) i(v.xdut.vpref)
* The step ceiling is 1 us, because the default of 0.2 us took twice the CPU for the same figures.
tran 0.2u 400u 0 1u
meas tran m_vout avg v(vout) from=390u to=400u
meas tran m_vout_350 avg v(vout) from=340u to=350u
meas tran m_vref avg v(xdut.vref) from=390u to=400u
meas tran m_vset avg v(xdut.vset) from=390u to=400u
meas tran m_vrefh avg v(xdut.vrefh) from=390u to=400u
meas tran m_vg avg v(xdut.vg) from=390u to=400u
meas tran m_handoff_v find v(handoff) at=399u
meas tran m_vdd_v find v(vdd) at=399u
meas tran m_iref avg i(v.xdut.vpref) from=390u to=400u
let iref_na = m_iref*1e9
let drift_mv = abs(m_vout - m_vout_350)*1000
let vset_err_mv = abs(m_vset - m_vrefh)*1000
echo "state: handoff_v = $&m_handoff_v vg = $&m_vg vdd = $&m_vdd_v drift_mv = $&drift_mv vset_err_mv = $&vset_err_mv"
if m_handoff_v gt 0.5*m_vdd_v
  if m_vg lt m_vdd_v - 0.05
    if drift_mv lt 2
      if vset_err_mv lt 1
        echo "vout = $&m_vout"
        echo "vref = $&m_vref"
        echo "iref_na = $&iref_na"
        echo "vg = $&m_vg"
      end
    end
  end
end
.endc
.end
