* tran: the whole macro with the sequencer in d_cosim (rows wake_up, ripple, supply_current; R3, R5)
* KLU and Gear integration (trapezoidal integration rang on the emitter nodes), ngspice's default
* tolerances with vntol halved, charge tolerance 0.1 pC: with every tolerance halved dyn_c moves
* 0.016 C or less, and halved again 0.006 C or less (design review table, "dyn_c convergence")
.option klu method=gear chgtol=1e-13 vntol=5e-7
.include $ROOT/spice/abotemp_analog.spice
.include $ROOT/spice/abotemp.spice
.model abotemp_seq_lib d_cosim simulation="$ROOT/build/cosim/abotemp_seq_cosim.so"
* 2 MHz clock with 2 ns edges through 1 kOhm, EN at 5 us
VVDD vdd 0 {vdd}
VVDDD vddd 0 {vddd}
VCLK clks 0 PULSE(0 {vddd} 0.2u 2n 2n 248n 500n)
RCLK clks clk 1k
VEN en 0 PWL(0 0 5u 0 5.002u {vddd})
XDUT vdd vddd 0 en clk vp vn rdy abotemp
* the user's sampling capacitors: 2 pF cap_mim_m3_1 each
XCVP vp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCVN vn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
.nodeset v(xdut.xana.vbp)={vdd-1.37} v(xdut.xana.vbc)={vdd-1.27} v(xdut.xana.xbias.xcore.vbn)=0.63 v(xdut.xana.xbias.vbd)={vdd-0.86}
.save v(vp) v(vn) v(rdy) v(xdut.byp) i(vvdd)
.control
* no transient operating point: a failed op stops the deck
optran 1 1 1 0 0 0
* 204.2 us: the window's mean lies within 0.002 C of that of a run to 300.2 us at every corner and
* at tt -40 and 125 C (the same windows read from tran_vdiff.txt of 300.2 us runs, CI of e05f922)
* ripple_c, the window's peak to peak, then holds the tail's last few thousandths of a degree too
tran 5n 204.2u 0 20n
set tranp = $curplot
let ten = 5e-6
let d = v(vp) - v(vn)
* The last four full 32-sub-state cycles are the last 64 us, ending at a clock edge's phase: any 128
* consecutive sub-states hold each sub-state four times. The settled value is the mean over them.
meas tran dset avg d from=140.2u to=204.2u
meas tran dmax max d from=140.2u to=204.2u
meas tran dmin min d from=140.2u to=204.2u
meas tran ivdd avg i(vvdd) from=140.2u to=204.2u
meas tran vnset avg v(vn) from=140.2u to=204.2u
meas tran trdy when v(rdy)=0.8 rise=1
meas tran tbyp when v(xdut.byp)=0.8 fall=1
meas tran vnbyp find v(vn) at=tbyp
meas tran drdy find d at=trdy
* wake_us: the last time VP-VN lies more than 0.5 C x S0 from the settled value, from EN (S0 = 233.35 uV/K)
let band = 0.5*0.00023335
let outside = abs(d - dset) gt band
let tout = time*outside
let tlast = vecmax(tout)
let wake_us = (tlast - ten)*1e6
* ripple_c: largest minus least VP-VN in the window; iq_ua: mean current into the VDD pin, positive
let ripple_c = (dmax - dmin)/0.00023335
let iq_ua = abs(ivdd)*1e6
let rdy_us = (trdy - ten)*1e6
* rdy_err_c: VP-VN at RDY against the settled value (the output is valid at RDY); vn_err_byp_mv: VN at
* the bypass release less its settled mean (R5)
let rdy_err_c = abs(drdy - dset)/0.00023335
let vn_err_byp_mv = (vnbyp - vnset)*1e3
let dset_mv = dset*1e3
echo "settled_mv = $&dset_mv"
echo "wake_us = $&wake_us"
echo "ripple_c = $&ripple_c"
echo "iq_ua = $&iq_ua"
echo "rdy_us = $&rdy_us"
echo "rdy_err_c = $&rdy_err_c"
echo "vn_err_byp_mv = $&vn_err_byp_mv"
wrdata tran_vdiff.txt d
* dyn_c (R3): the settled mean against the DC average of the 32 static sub-states, dyn_signed_c with its sign
* The DC average comes from tran_twin.cir after this run's corner header, a circuit of its own, with the
* default sparse solver (KLU has solved these sub-states up to 0.63 mV wrong) and the DC benches'
* tolerances.
shell 'sed -n "1,/^.include cells.spice/p" run.sp > twin.cir'
shell 'cat $ROOT/benches/tran_twin.cir >> twin.cir'
shell 'echo .end >> twin.cir'
source twin.cir
option sparse
option reltol=1e-6 vntol=1e-10 abstol=1e-15
dc vtkk 0 31 1
let iu = abs(@m.xtb.xcore.xmp2.msky130_fd_pr__pfet_01v8[id])
let ok = (iu gt 0.25e-6) & (iu lt 1e-6)
let nok = mean(ok)*length(ok)
if nok eq 32
  let dcavg = mean(v(tvp) - v(tvn))
  let dyn_signed_c = ({$tranp}.dset - dcavg)/0.00023335
  let dyn_c = abs(dyn_signed_c)
  let dcavg_mv = dcavg*1e3
  echo "dc_avg_mv = $&dcavg_mv"
  echo "dyn_signed_c = $&dyn_signed_c"
  echo "dyn_c = $&dyn_c"
else
  echo "tran: only $&nok of 32 twin sub-states had their unit current in 0.25..1 uA: no dyn_c"
end
.endc
.end
