* brownout: the whole macro through a VDD dip with EN high (rows brownout_rdy, brownout_error)
* KLU, Gear integration, reltol 2e-3 and a charge tolerance of 1 pC: the figures
* here are currents, thresholds and counts, and came out the same at tt with 0.1 pC and the
* default reltol
.option klu chgtol=1e-12 reltol=2e-3 method=gear
.include $ROOT/spice/abotemp_analog.spice
.include $ROOT/spice/abotemp.spice
.model abotemp_seq_lib d_cosim simulation="$ROOT/build/cosim/abotemp_seq_cosim.so"
* VDD dips to 0.9 V from 125 to 136 us (1 us edges) with VDDD and EN held, after the output has
* settled (about 55 us, tran's wake_us 49 us at tt) and RDY has risen (about 101 us). The dip stops
* the reference, its start-up pulls BOK low, and DRV's ENS (EN, both supplies and BOK) resets the
* sequencer: RDY must fall, and rise again only after a whole wake-up count from the reference's restart.
VVDD vdd 0 PWL(0 {vdd} 125u {vdd} 126u 0.9 135u 0.9 136u {vdd})
VVDDD vddd 0 {vddd}
VCLK clks 0 PULSE(0 {vddd} 0.2u 2n 2n 248n 500n)
RCLK clks clk 1k
VEN en 0 PWL(0 0 5u 0 5.002u {vddd})
XDUT vdd vddd 0 en clk vp vn rdy abotemp
XCVP vp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCVN vn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
.nodeset v(xdut.xana.vbp)={vdd-1.37} v(xdut.xana.vbc)={vdd-1.27} v(xdut.xana.xbias.xcore.vbn)=0.63 v(xdut.xana.xbias.vbd)={vdd-0.86}
.save v(vp) v(vn) v(rdy) v(xdut.xana.bok)
.control
optran 1 1 1 0 0 0
tran 5n 245u 0 20n
let d = v(vp) - v(vn)
let t1 = -1
let tf = -1
let t2 = -1
let tbok = -1
meas tran t1 when v(rdy)=0.8 rise=1
meas tran tf when v(rdy)=0.8 fall=1
meas tran tbok when v(xdut.xana.bok)=0.8 fall=1
meas tran t2 when v(rdy)=0.8 rise=2
* settled over the four cycles before the dip
meas tran dset avg d from=60.2u to=124.2u
if (t1 > 0) & (t1 < 125u) & (tf > 125u) & (t2 > tf)
  meas tran d2 find d at=t2
  * rdy_fall_us from the dip's start; dip_rdy_clocks from its end (a full count is 186);
  * dip_err_c: VP-VN at the second rise against the settled value
  let rdy_fall_us = (tf - 125u)*1e6
  let dip_rdy_clocks = (t2 - 136u)/500n
  let dip_err_c = abs(d2 - dset)/0.00023335
  let rdy1_us = (t1 - 5u)*1e6
  let bok_fall_us = (tbok - 125u)*1e6
  echo "rdy1_us = $&rdy1_us"
  echo "bok_fall_us = $&bok_fall_us"
  echo "rdy_fall_us = $&rdy_fall_us"
  echo "dip_rdy_clocks = $&dip_rdy_clocks"
  echo "dip_err_c = $&dip_err_c"
else
  echo "brownout: RDY did not rise before the dip, fall after the dip and rise again (rises at $&t1 and $&t2 s, fall at $&tf s): no figure"
end
.endc
.end
