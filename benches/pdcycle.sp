* ---------------------------------------------------------------------------------------------------
* pdcycle.sp: VOUT drift over repeated fast PD cycles
* ---------------------------------------------------------------------------------------------------
* Each handoff moves the same small charge between VSET and VREF, and at ss_1v62_0c the reference
* takes tens of milliseconds to put it back. drift40_mv is the change of VOUT per cycle times 40,
* with no recovery, read late in ON of the first and third of three 300 us cycles.
.include spice/retreg_core.spice
.include benches/rail.spice
.param iload=5e-4
Vdd vdd 0 {vdd}
* cycle: OFF 0-20u, BIAS 20-52u, RAMP and SETTLE 52-220u, ON 220-300u
Ven ven 0 pulse(0 {vdd} 20u 10n 10n 280u 300u)
Vss enss 0 pulse(0 {vdd} 20u 10n 10n 200u 300u)
Vrr rr 0 pulse({vdd} 0 52u 10n 10n 168u 300u)
Vhdr hdrb 0 pulse({vdd} 0 52u 10n 10n 248u 300u)
Vbld enbld 0 pulse(0 {vdd} 52u 10n 10n 248u 300u)
XDUT vdd 0 vout fb inn ven ven enss rr hdrb hdrb enbld handoff 0 bor retreg_core
VFB fb inn 0
XCL vout 0 rail_cap
XLD vout 0 rail_load
.control
save v(vout) v(handoff) v(vdd) v(xdut.vref)
tran 0.2u 900u
meas tran m_v1 avg v(vout) from=280u to=295u
meas tran m_v2 avg v(vout) from=580u to=595u
meas tran m_v3 avg v(vout) from=880u to=895u
meas tran m_r1 avg v(xdut.vref) from=280u to=295u
meas tran m_r3 avg v(xdut.vref) from=880u to=895u
meas tran m_h1 find v(handoff) at=290u
meas tran m_h2 find v(handoff) at=590u
meas tran m_h3 find v(handoff) at=890u
meas tran m_vdd_v find v(vdd) at=890u
let drift_uv = (m_v3 - m_v1)/2*1e6
let vref_drift_uv = (m_r3 - m_r1)/2*1e6
let drift40_mv = abs(m_v3 - m_v1)/2*40*1000
let hmin = min(m_h1, min(m_h2, m_h3))
echo "state: handoff $&m_h1 $&m_h2 $&m_h3 vout $&m_v1 $&m_v2 $&m_v3"
if hmin gt 0.5*m_vdd_v
  if abs(m_v1 - 1) lt 0.1
    echo "drift40_mv = $&drift40_mv"
    echo "drift_uv = $&drift_uv"
    echo "vref_drift_uv = $&vref_drift_uv"
  end
end
.endc
.end
