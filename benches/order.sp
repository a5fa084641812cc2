* order: supply order with EN high (second review, case 1)
* KLU, Gear integration, reltol 2e-3 and a charge tolerance of 1 pC: the figures
* here are currents, thresholds and counts, and came out the same at tt with 0.1 pC and the
* default reltol
.option klu chgtol=1e-12 reltol=2e-3 method=gear
.include $ROOT/spice/abotemp_analog.spice
.include $ROOT/spice/abotemp.spice
.model abotemp_seq_lib d_cosim simulation="$ROOT/build/cosim/abotemp_seq_cosim.so"
* Each order must give a full wake-up: the sequencer is held in reset (ENS low) until EN and both
* supplies are present, then counts the whole way to RDY. Verilator starts its registers at zero;
* random initial registers are tried in the seq_rtl bench, with the reset that ENS drives here.
* E 0-125 us, VDD first: VDDD ramps up 10-20 us
* F 125-250 us, VDDD first: VDD falls at 125 us and ramps up again 135-145 us
VVDD vdd 0 PWL(0 {vdd} 125u {vdd} 126u 0 135u 0 145u {vdd})
VVDDD vddd 0 PWL(0 0 10u 0 20u {vddd})
VCLK clks 0 PULSE(0 {vddd} 0.2u 2n 2n 248n 500n)
RCLK clks clk 1k
VEN en 0 {vddd}
XDUT vdd vddd 0 en clk vp vn rdy abotemp
XCVP vp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCVN vn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
.save v(vp) v(vn) v(rdy)
.control
optran 1 1 1 0 0 0
tran 5n 250u 0 20n
meas tran rdye find v(rdy) at=22u
meas tran tre when v(rdy)=0.8 rise=1 from=10u
meas tran rdyf find v(rdy) at=147u
meas tran trf when v(rdy)=0.8 rise=1 from=135u
let vmx = v(vp)*(v(vp) gt v(vn)) + v(vn)*(v(vn) ge v(vp))
meas tran ve max vmx from=5u to=10u
meas tran vf max vmx from=130u to=135u
* order_rdy_clocks: the least time from the start of the second supply's ramp to RDY's rise, in
* clocks, over both orders; 0 if RDY is already high 2 us after the ramp ends. The count is 186
* clocks from ENS, which rises during the ramp.
let ce = (tre - 10e-6)/500e-9*(rdye lt 0.8)
let cf = (trf - 135e-6)/500e-9*(rdyf lt 0.8)
let order_rdy_clocks = ce + (cf - ce)*(cf lt ce)
* order_vout_mv: the larger of VP and VN just before the second ramp of each order (disabled)
let vw = abs(ve) + (abs(vf) - abs(ve))*(abs(vf) gt abs(ve))
let order_vout_mv = vw*1e3
echo "rdy clocks after the second ramp starts: VDD first $&ce, VDDD first $&cf"
echo "order_rdy_clocks = $&order_rdy_clocks"
echo "order_vout_mv = $&order_vout_mv"
.endc
.end
