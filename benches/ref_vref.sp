* ref_vref: VREF of retreg_ref alone, loaded as in the regulator
* -------------------------------------------------------------------------------------------------
.param iload=0
.option num_threads=1

* ---- supply, with a probe for the reference current
Vdd vdd 0 {vdd}
Vpr vdd vddr 0
XREF vddr 0 vout vref fb bo retreg_ref

* ---- rail: the regulated 1.00 V, through 100 ohm
Vrail rail 0 1.0
Rrail rail vout 100

* ---- VREF loads: the 20 pF hold capacitor, the comparator's input and, through the closed mux,
* the amplifier's input (the kit's devices of retreg_ss and retreg_ea, biased as there)
XCH vref 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 mult=1
XPP pa vref ps ps sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=6 ad=17.4 as=23.2 pd=1.74 ps=42.32
IPP vdd ps 500n
Rpa pa 0 100k
XMCR pc vref pt vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
IMC vdd pt 125n
Rpc pc 0 100k

* ---- FB drives the amplifier's other input gate
XPN pb fb ps ps sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=6 ad=17.4 as=23.2 pd=1.74 ps=42.32
Rpb pb 0 100k

* figures
* Prints vref beside the state that proves it: the cell's middle node (mid) between VSS and VREF,
* the reference current (iref_na) and the divider's ratio (beta) with VOUT held at the rail's 1.00 V.
* The reference has no rail load: iload is declared for the sign-off and is not used.
.control
set num_threads=1
save v(vref) v(vout) v(fb) v(xref.mid) i(vpr)
op
let vref_v = v(vref)
let mid_v = v(xref.mid)
let iref_na = i(vpr)*1e9
let beta = v(fb)/v(vout)
echo "state: mid = $&mid_v iref_na = $&iref_na beta = $&beta"
if mid_v gt 0.05
  if vref_v gt mid_v + 0.05
    if iref_na gt 0.001
      echo "vref = $&vref_v"
      echo "mid = $&mid_v"
      echo "iref_na = $&iref_na"
      echo "beta = $&beta"
    end
  end
end
.endc
.end
