* bias_iu: unit current of retreg_bias into unit mirrors
* -------------------------------------------------------------------------------------------------
.param iload=0
.option num_threads=1

* ---- supply and enable, EN through 1 kohm
Vdd vdd 0 {vdd}
Ven ensrc 0 {vdd}
Ren ensrc en 1k
XBIAS vdd 0 en vbp vbpc vbn vbnc retreg_bias

* ---- unit N mirror, drain at VDD through a probe
Vpn vdd dn 0
XMNC dn vbnc xn 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN xn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- unit P mirror into a unit N diode, through a probe
XMP yp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC dp vbpc yp vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vpp dp dd 0
XMD dd dd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* figures
* Prints iu_na, the current of a cascoded unit N mirror (w=1 l=4 under w=1 l=1, as the amplifier's
* sinks), beside iup_na of a cascoded unit P mirror (w=2 l=4 under w=2 l=1) into a unit N diode,
* and the gate voltages that prove the running state. No rail here: iload is declared for the
* sign-off and is not used.
.control
set num_threads=1
save v(vbp) v(vbpc) v(vbn) v(vbnc) v(vdd) v(en) i(vpn) i(vpp)
op
let iu_na = i(vpn)*1e9
let iup_na = i(vpp)*1e9
let vdd_v = v(vdd)
let vsg_p = v(vdd) - v(vbp)
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
let vbpc_v = v(vbpc)
echo "state: en = $&v(en) vbn = $&vbn_v vsg_p = $&vsg_p vbnc = $&vbnc_v vbpc = $&vbpc_v"
if v(en) gt 0.9*vdd_v
  if vbn_v gt 0.2
    if vsg_p gt 0.2
      if vbnc_v gt vbn_v
        if vbpc_v lt v(vbp)
          echo "iu_na = $&iu_na"
          echo "iup_na = $&iup_na"
          echo "vbn = $&vbn_v"
          echo "vsg_p = $&vsg_p"
        end
      end
    end
  end
end
.endc
.end
