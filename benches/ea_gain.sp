* ea_gain: open-loop DC gain of retreg_ea with the real bias and the pass gate as its load
* -------------------------------------------------------------------------------------------------
.include benches/rail.spice
.param iload=0

* ---- supply, enables through kit buffers -----------------------------------------------------
Vdd vdd 0 {vdd}
XBEN vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* ---- inputs: common mode at VREF, the differential step between the two source resistors ----
* res_xhigh_po w=0.69 l=20, about 60 kohm each, stands for the divider's and the mux's impedance
Vcm cm 0 0.45
Vdiff cmp cm 0
XRP cmp inp 0 sky130_fd_pr__res_xhigh_po w=0.69 l=20
XRN cm inn 0 sky130_fd_pr__res_xhigh_po w=0.69 l=20

* ---- amplifier and its bias ------------------------------------------------------------------
XBIAS vdd 0 en vbp vbpc vbn vbnc retreg_bias
XDUT vdd 0 en inp inn vg vbp vbpc vbn vbnc retreg_ea

* ---- gate load: the pass follower and Cc of retreg_pass, the rail on its source ------------
* The follower's bleeder is a load that is zero at 0 V: a res_xhigh_po bleeder stops the DC sweep
* with "out of range" errors from its voltage coefficient once VOUT runs far from 1 V.
XNAT vdd vg vout 0 sky130_fd_pr__nfet_03v3_nvt w=240 l=0.9 nf=24 ad=34.8 as=37.7 pd=6.96 ps=27.54
XCC1 vg 0 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCC2 vg 0 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCL vout 0 rail_cap
XLD vout 0 rail_load
BBLD vout 0 I = 2.5u*min(max(v(vout)/0.5, 0), 1)

.control
set num_threads=1
save v(vg) v(vbn) v(vbp) v(vdd) v(inp) v(inn)
dc Vdiff -0.5m 0.5m 1u

* ---- gain over the gate's working range, 0.9 to 1.3 V ----------------------------------------
let vd = v(inp) - v(inn)
meas dc m_lo find vd when v(vg)=0.9 cross=1
meas dc m_hi find vd when v(vg)=1.3 cross=1
meas dc m_mid find vd when v(vg)=1.1 cross=1
meas dc m_vg_min min v(vg)
meas dc m_vg_max max v(vg)
meas dc m_vbn find v(vbn) at=0
meas dc m_vbp find v(vbp) at=0
let gain = 0.4/(m_hi - m_lo)
let gain_db = 20*log10(gain)
let offset_mv = m_mid*1000
let vsg_bias = v(vdd)[0] - m_vbp

* ---- state: the output swings rail to rail across the sweep and the bias runs -----------------
echo "state: vg_min = $&m_vg_min vg_max = $&m_vg_max vbn = $&m_vbn vbp = $&m_vbp"
if m_vg_min lt 0.3
  if m_vg_max gt 1.4
    if m_vbn gt 0.3
      if vsg_bias gt 0.3
        if m_hi gt m_lo
          echo "gain_db = $&gain_db"
          echo "offset_mv = $&offset_mv"
        end
      end
    end
  end
end
.endc
.end
