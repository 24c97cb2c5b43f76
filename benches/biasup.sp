* biasup: start-up time of retreg_bias with its real loads
* -------------------------------------------------------------------------------------------------
.include benches/rail.spice
.param iload=0

* ---- initial state of each case, set in .control ------------------------------------------
* fv0 and tramp shape VDD, ten and tedge the input of the EN_BIAS buffer; fp, fn, fsd, fsu (0 or
* 1, times VDD) are the .ic levels of the bias's P-side nodes, N-side nodes and start-up nodes.
.param fv0=1 t1=1u tramp=10u ten=5u tedge=2n
.param fp=1 fn=0 fsd=0 fsu=1
.param v0={fv0*vdd} icp={fp*vdd} icn={fn*vdd} icsd={fsd*vdd} icsu={fsu*vdd}

* ---- supply, and the sequencer's outputs in BIAS through kit buffers ----------------------
Vdd vdd 0 pwl(0 {v0} {t1} {v0} {t1+tramp} {vdd})
Ven enin 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
XBEN enin 0 0 vdd vdd en_bias sky130_fd_sc_hd__buf_1
XBAMP vdd 0 0 vdd vdd en_amp sky130_fd_sc_hd__buf_1
XBSS vdd 0 0 vdd vdd en_ss sky130_fd_sc_hd__buf_1
XBRR vdd 0 0 vdd vdd ramp_rst sky130_fd_sc_hd__buf_1
XBHDR vdd 0 0 vdd vdd hdr_b sky130_fd_sc_hd__buf_1
XBBLD 0 0 0 vdd vdd en_bld sky130_fd_sc_hd__buf_1

* ---- the bias, and its loads holding each other's inputs as in the regulator ---------------
XBIAS vdd 0 en_bias vbp vbpc vbn vbnc retreg_bias
XREF vdd 0 vout vref fb bo retreg_ref
XSS vdd 0 en_ss ramp_rst hdr_b vref vset handoff vrefh vbp vbn retreg_ss
XEA vdd 0 en_amp vset fb vg vbp vbpc vbn vbnc retreg_ea
XPASS vdd 0 vg vout hdr_b en_bld retreg_pass
XCL vout 0 rail_cap

* ---- unit mirrors that read IU, drains where the blocks' mirrors hold theirs ---------------
XMN dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC dnc vbnc dn 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VMN vdd dnc 0
XMP dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC dpc vbpc dp vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMP dpc 0 0

* ---- initial levels of the bias's inner nodes ----------------------------------------------
.ic v(vbp)={icp} v(vbpc)={icp} v(xbias.y1)={icp} v(xbias.y2)={icp} v(xbias.y3)={icp}
.ic v(xbias.rp)={icp} v(xbias.q1)={icp} v(xbias.q2)={icp} v(xbias.q3)={icp}
.ic v(xbias.g1)={icn} v(vbn)={icn} v(vbnc)={icn} v(xbias.s2)={icn} v(xbias.x4)={icn}
.ic v(xbias.n1)={icn} v(xbias.n2)={icn} v(xbias.n3)={icn} v(xbias.rn)={icn}
.ic v(xbias.k1)={icn} v(xbias.k2)={icn} v(xbias.k3)={icn} v(xbias.sy)={icn}
.ic v(xbias.sd)={icsd} v(xbias.su)={icsu}

.control
set num_threads=1
option method=gear
save v(en_bias) v(vdd) v(vbp) v(vbn) i(vmn) i(vmp)
set worst = 0
set failed = 0
set worst_us = -1
set names = ( en_low ramp all_low all_high full_on zero )

* ---- cases ---------------------------------------------------------------------------------
* en_low: VDD up, EN low for 5 us from the EN-low pattern, then EN rises
* ramp: VDD from 0 in 10 us with EN following it, every node at 0 V
* all_low, all_high: every inner node at one rail, EN rising at 1 ns
* full_on: P gates at VSS and N gates at VDD, start-up idle
* zero: the core's zero state with the start-up idle, so only its own sense can restart it
foreach case 1 2 3 4 5 6
  if $case eq 1
    alterparam fv0=1
    alterparam ten=5u
    alterparam tedge=2n
    alterparam fp=1
    alterparam fn=0
    alterparam fsd=0
    alterparam fsu=1
  end
  if $case eq 2
    alterparam fv0=0
    alterparam ten=1u
    alterparam tedge=10u
    alterparam fp=0
    alterparam fn=0
    alterparam fsd=0
    alterparam fsu=0
  end
  if $case eq 3
    alterparam fv0=1
    alterparam ten=1n
    alterparam tedge=2n
  end
  if $case eq 4
    alterparam fp=1
    alterparam fn=1
    alterparam fsd=1
    alterparam fsu=1
  end
  if $case eq 5
    alterparam fp=0
    alterparam fn=1
    alterparam fsd=1
    alterparam fsu=0
  end
  if $case eq 6
    alterparam fp=1
    alterparam fn=0
    alterparam fsd=1
    alterparam fsu=0
  end
  reset
  * The step ceiling is 0.1 us, because by default ngspice holds every step to the 5 ns print step.
  tran 5n 70u 0 0.1u

  * settled current: mean of the last 5 us, held steady against the 5 us before
  meas tran m_vdd find v(vdd) at=69u
  let vhalf = 0.5*m_vdd
  meas tran m_ten when v(en_bias)=vhalf rise=1
  meas tran m_in avg i(vmn) from=65u to=70u
  meas tran m_in_prev avg i(vmn) from=60u to=65u
  meas tran m_ip avg i(vmp) from=65u to=70u
  meas tran m_ip_prev avg i(vmp) from=60u to=65u
  meas tran m_vbn avg v(vbn) from=65u to=70u
  meas tran m_vbp avg v(vbp) from=65u to=70u
  let iun_na = m_in*1e9
  let iup_na = m_ip*1e9
  let driftn = abs(m_in/m_in_prev - 1)
  let driftp = abs(m_ip/m_ip_prev - 1)
  let vbsp = m_vdd - m_vbp

  * last exit from the 2% band of each mirror
  let errn = abs(i(vmn)/m_in - 1)
  let errp = abs(i(vmp)/m_ip - 1)
  let m_tn = -1
  let m_tp = -1
  meas tran m_tn when errn=0.02 fall=last
  meas tran m_tp when errp=0.02 fall=last
  let tn_us = (m_tn - m_ten)*1e6
  let tp_us = (m_tp - m_ten)*1e6
  let t_us = tn_us
  if tp_us gt tn_us
    let t_us = tp_us
  end

  * state proof: both units near IU, VBN and VDD - VBP inside the rails, no drift
  set ok = 0
  if iun_na gt 100
    if iun_na lt 600
      if iup_na gt 100
        if iup_na lt 600
          if m_vbn gt 0.1
            if vbsp gt 0.1
              if driftn lt 0.002
                if driftp lt 0.002
                  if m_tn gt m_ten
                    if m_tp gt m_ten
                      set ok = 1
                    end
                  end
                end
              end
            end
          end
        end
      end
    end
  end
  echo "case $names[$case]: t_up_n_us = $&tn_us t_up_p_us = $&tp_us iu_n_na = $&iun_na iu_p_na = $&iup_na vbn = $&m_vbn vbp = $&m_vbp vdd = $&m_vdd ok = $ok"
  if $ok eq 1
    if t_us gt $worst_us
      set worst_us = "$&t_us"
      set worst_n = "$&iun_na"
      set worst_p = "$&iup_na"
      set worst_vbn = "$&m_vbn"
      set worst_vbp = "$&m_vbp"
      set worst = $case
    end
  else
    set failed = 1
  end
end

* ---- result: the worst case, printed only when every case settled --------------------------
if $failed eq 0
  echo "worst case: $names[$worst] iu_n_na = $worst_n iu_p_na = $worst_p vbn = $worst_vbn vbp = $worst_vbp"
  echo "t_up_us = $worst_us"
else
  echo "no figure: a case did not settle"
end
.endc
.end
