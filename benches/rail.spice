*------------------------------------------------------------------------------
* rail.spice  the processor's 100 pF rail and its load
*------------------------------------------------------------------------------
* rail capacitor: five kit MIM instances of 100 x 100 um, about 20 pF each at 2 fF/um2
.subckt rail_cap VOUT VSS
XC1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 mult=1
XC2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 mult=1
XC3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 mult=1
XC4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 mult=1
XC5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 mult=1
.ends rail_cap
* A load for benches that pass through OFF (design review R6): zero at 0 V, full iload above 0.5 V,
* linear between, so a dead rail is never driven negative by an ideal sink.
.subckt rail_load VOUT VSS
BL VOUT VSS I = {iload}*min(max(v(VOUT,VSS)/0.5, 0), 1)
.ends rail_load
