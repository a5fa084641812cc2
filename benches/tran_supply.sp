* tran_supply: the running output's change over VDD, whole macro with the sequencer in d_cosim (D4)
* KLU, Gear and the tolerances of tran, whose figures this one shares
.option klu method=gear chgtol=1e-13 vntol=5e-7
.include $ROOT/spice/abotemp_analog.spice
.include $ROOT/spice/abotemp.spice
.model abotemp_seq_lib d_cosim simulation="$ROOT/build/cosim/abotemp_seq_cosim.so"
* VDD at 1.98 V, then at 1.62 V, each set here; VDDD stays at the corner's value in both runs, so the
* pair moves the analog supply alone
* 2 MHz clock with 2 ns edges through 1 kOhm, EN at 1 us
VVDD vdd 0 {vdd}
VVDDD vddd 0 {vddd}
VCLK clks 0 PULSE(0 {vddd} 0.2u 2n 2n 248n 500n)
RCLK clks clk 1k
VEN en 0 PWL(0 0 1u 0 1.002u {vddd})
XDUT vdd vddd 0 en clk vp vn rdy abotemp
* the user's sampling capacitors: 2 pF cap_mim_m3_1 each
XCVP vp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCVN vn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
.nodeset v(xdut.xana.vbp)={vdd-1.37} v(xdut.xana.vbc)={vdd-1.27} v(xdut.xana.xbias.xcore.vbn)=0.63 v(xdut.xana.xbias.vbd)={vdd-0.86}
.save v(vp) v(vn) v(rdy) v(vdd)
.control
optran 1 1 1 0 0 0

* VDD 1.98 V; each run re-reads the circuit with its VDD, so the nodesets follow
alterparam vdd = 1.98
reset
* The settled value is the mean over the cycle that ends 116 us in, where both runs' tails (time
* constant about 30 us at ff_hot) are alike: their difference read 0.003 C below that of a cycle
* ending at 180 us (this deck run to 180 us at ff_hot outside CI, commit 224315b).
tran 5n 116.2u 0 20n
set plothi = $curplot
let d = v(vp) - v(vn)
meas tran dhi avg d from=100.2u to=116.2u
meas tran rdyhi when v(rdy)=0.8 rise=1
let vhi = v(vdd)[0]

* VDD 1.62 V
alterparam vdd = 1.62
reset
tran 5n 116.2u 0 20n
let d = v(vp) - v(vn)
meas tran dlo avg d from=100.2u to=116.2u
meas tran rdylo when v(rdy)=0.8 rise=1
let vlo = v(vdd)[0]

* drun_signed_c: the settled VP-VN at 1.98 V less that at 1.62 V, over S0
let drun_signed_c = ({$plothi}.dhi - dlo)/0.00023335
let drun_c = abs(drun_signed_c)
let hi_mv = {$plothi}.dhi*1e3
let lo_mv = dlo*1e3
let rdy_hi_us = ({$plothi}.rdyhi - 1e-6)*1e6
let rdy_lo_us = (rdylo - 1e-6)*1e6
let vddhi = {$plothi}.vhi
echo "supply points: VDD $&vddhi V and $&vlo V"
echo "settled_hi_mv = $&hi_mv"
echo "settled_lo_mv = $&lo_mv"
echo "rdy_hi_us = $&rdy_hi_us"
echo "rdy_lo_us = $&rdy_lo_us"
echo "drun_signed_c = $&drun_signed_c"
echo "drun_c = $&drun_c"
.endc
.end
