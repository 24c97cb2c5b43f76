* bor_block: deglitch delay of retreg_bor alone, with its bias
* -------------------------------------------------------------------------------------------------
.include benches/drive.spice

* ---- supply, bias and detector; EN and ARM through the pin driver, ARM rising at 10 us
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven enin 0 {vdd}
Varm armin 0 pwl(0 0 10u 0 10.01u {vdd})
XDEN enin en vdrv 0 pin_drive
XDARM armin arm vdrv 0 pin_drive
XBIAS vdd 0 en vbp vbpc vbn vbnc retreg_bias
XBOR vdd 0 en arm bo vrefh bor vbp vbn retreg_bor
XRX bor vdrv 0 pin_receiver

* ---- inputs: VREFH held near VREF (0.435 to 0.458 V over the corners), BO at its regulated
* level VREFH x 53/51, then 20 mV below VREFH in 0.1 us at 20 us
.param vrefh=0.45
Vrefh vrefh 0 {vrefh}
Vbo bo 0 pwl(0 {vrefh*53/51} 20u {vrefh*53/51} 20.1u {vrefh - 0.02})

* solver
* Gear, as in the bor bench: under the trapezoidal rule the flag latch's nodes rang from step to
* step and the latch flipped with its set input low.
.option reltol=1e-4 method=gear

* figures
* bor_tdg_us runs from the comparator's output (brown) to the latch's set input, both at VDD/2.
* The state: ARM high and brown, set and BOR low before the step, and BOR high at the end.
.control
set num_threads=1
save v(vdd) v(arm) v(bor) v(xbor.brown) v(xbor.set)
tran 0.02u 40u 0 0.05u
meas tran vdd_v find v(vdd) at=1u
let vhalf = 0.5*vdd_v
meas tran arm_pre find v(arm) at=19u
meas tran brown_pre max v(xbor.brown) from=11u to=20u
meas tran set_pre max v(xbor.set) from=11u to=20u
meas tran bor_pre max v(bor) from=0 to=20u
meas tran bor_end find v(bor) at=39u
meas tran t_brown when v(xbor.brown)=$&vhalf rise=1 td=20u
meas tran t_set when v(xbor.set)=$&vhalf rise=1 td=20u
let bor_tdg_us = 1e6*(t_set - t_brown)
echo "state: arm = $&arm_pre brown_pre = $&brown_pre set_pre = $&set_pre bor_pre = $&bor_pre bor_end = $&bor_end"
if arm_pre gt 0.9*vdd_v
  if brown_pre lt 0.1*vdd_v
    if set_pre lt 0.1*vdd_v
      if bor_pre lt 0.1*vdd_v
        if bor_end gt 0.9*vdd_v
          if bor_tdg_us gt 0
            echo "bor_tdg_us = $&bor_tdg_us"
          end
        end
      end
    end
  end
end
.endc
.end
