* tran: the whole macro abotemp with the sequencer in d_cosim (rows wake_up, ripple and
* supply_current; design review R3 dyn_c, R5 wake-up figures; project rows rdy_err_c and dyn_c).
* Measured as the specification's part 2 says: 2 MHz clock, 50% duty, 2 ns edges, through
* 1 kOhm; EN rises at 5 us; run to 300.2 us. The window of the last four full 32-sub-state
* cycles is the last 64 us ending at a clock edge's phase: any 128 consecutive sub-states hold
* each sub-state four times. Settled value: mean of VP-VN over that window.
*   wake_us     last time VP-VN lies more than 0.5 C x S0 from the settled value, less 5 us
*   ripple_c    largest minus least VP-VN in the window, / S0
*   iq_ua       mean current into the VDD pin in the window (analog supply only), positive
*   rdy_us      RDY's rise, from EN
*   rdy_err_c   |VP-VN at RDY - settled| / S0 (project row: the output is valid at RDY)
*   vn_err_byp_mv  VN at the bypass release less the settled mean of VN (R5)
*   dyn_c       |settled mean - DC 32-sub-state average| / S0 (R3). The DC average comes from a
*               twin of the analog chain (bias, core, selector, filters) whose switch gates are
*               ideal sources, stepped through its 32 static sub-states after the transient.
* S0 = 233.35 uV/K. The twin is static during the transient and draws from its own supply.
* KLU, and a charge tolerance of 0.1 pC for the time-step control: about 3x fewer time points
* than ngspice's default 0.01 pC; tran's dyn_c (against a DC twin) shows what it costs
.option klu chgtol=1e-13
.include $ROOT/spice/abotemp_analog.spice
.include $ROOT/spice/abotemp.spice
.model abotemp_seq_lib d_cosim simulation="$ROOT/build/cosim/abotemp_seq_cosim.so"
VVDD vdd 0 {vdd}
VVDDD vddd 0 {vddd}
VCLK clks 0 PULSE(0 {vddd} 0.2u 2n 2n 248n 500n)
RCLK clks clk 1k
VEN en 0 PWL(0 0 5u 0 5.002u {vddd})
XDUT vdd vddd 0 en clk vp vn rdy abotemp
* the user's sampling capacitors: 2 pF cap_mim_m3_1 each
XCVP vp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCVN vn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
* ---- DC twin for dyn_c: same blocks, gates from ideal sources (0/1 bits scaled to its VDD) ----
VTVDD tvdd 0 {vdd}
VTENA tena 0 {vdd}
VTENAB tenab 0 0
VTB0 tb0 0 0
BTGL0 tgl0 0 V = v(tvdd)*(1 - v(tb0))
BTGH0 tgh0 0 V = v(tvdd)*v(tb0)
VTB1 tb1 0 0
BTGL1 tgl1 0 V = v(tvdd)*(1 - v(tb1))
BTGH1 tgh1 0 V = v(tvdd)*v(tb1)
VTB2 tb2 0 0
BTGL2 tgl2 0 V = v(tvdd)*(1 - v(tb2))
BTGH2 tgh2 0 V = v(tvdd)*v(tb2)
VTB3 tb3 0 0
BTGL3 tgl3 0 V = v(tvdd)*(1 - v(tb3))
BTGH3 tgh3 0 V = v(tvdd)*v(tb3)
VTB4 tb4 0 0
BTGL4 tgl4 0 V = v(tvdd)*(1 - v(tb4))
BTGH4 tgh4 0 V = v(tvdd)*v(tb4)
VTB5 tb5 0 0
BTGL5 tgl5 0 V = v(tvdd)*(1 - v(tb5))
BTGH5 tgh5 0 V = v(tvdd)*v(tb5)
VTB6 tb6 0 0
BTGL6 tgl6 0 V = v(tvdd)*(1 - v(tb6))
BTGH6 tgh6 0 V = v(tvdd)*v(tb6)
VTB7 tb7 0 0
BTGL7 tgl7 0 V = v(tvdd)*(1 - v(tb7))
BTGH7 tgh7 0 V = v(tvdd)*v(tb7)
VTB8 tb8 0 0
BTGL8 tgl8 0 V = v(tvdd)*(1 - v(tb8))
BTGH8 tgh8 0 V = v(tvdd)*v(tb8)
VTB9 tb9 0 0
BTGL9 tgl9 0 V = v(tvdd)*(1 - v(tb9))
BTGH9 tgh9 0 V = v(tvdd)*v(tb9)
VTB10 tb10 0 0
BTGL10 tgl10 0 V = v(tvdd)*(1 - v(tb10))
BTGH10 tgh10 0 V = v(tvdd)*v(tb10)
VTB11 tb11 0 0
BTGL11 tgl11 0 V = v(tvdd)*(1 - v(tb11))
BTGH11 tgh11 0 V = v(tvdd)*v(tb11)
VTB12 tb12 0 0
BTGL12 tgl12 0 V = v(tvdd)*(1 - v(tb12))
BTGH12 tgh12 0 V = v(tvdd)*v(tb12)
VTB13 tb13 0 0
BTGL13 tgl13 0 V = v(tvdd)*(1 - v(tb13))
BTGH13 tgh13 0 V = v(tvdd)*v(tb13)
VTB14 tb14 0 0
BTGL14 tgl14 0 V = v(tvdd)*(1 - v(tb14))
BTGH14 tgh14 0 V = v(tvdd)*v(tb14)
VTB15 tb15 0 0
BTGL15 tgl15 0 V = v(tvdd)*(1 - v(tb15))
BTGH15 tgh15 0 V = v(tvdd)*v(tb15)
VTBS tbs 0 0
* SWAP = 1: GLB, GHA low; SPA, SNB high
BTGLA tgla 0 V = v(tvdd)*v(tbs)
BTGLB tglb 0 V = v(tvdd)*(1 - v(tbs))
BTGHA tgha 0 V = v(tvdd)*(1 - v(tbs))
BTGHB tghb 0 V = v(tvdd)*v(tbs)
BTSPA tspa 0 V = v(tvdd)*v(tbs)
BTSPAB tspab 0 V = v(tvdd)*(1 - v(tbs))
BTSPB tspb 0 V = v(tvdd)*(1 - v(tbs))
BTSPBB tspbb 0 V = v(tvdd)*v(tbs)
BTSNA tsna 0 V = v(tvdd)*(1 - v(tbs))
BTSNAB tsnab 0 V = v(tvdd)*v(tbs)
BTSNB tsnb 0 V = v(tvdd)*v(tbs)
BTSNBB tsnbb 0 V = v(tvdd)*(1 - v(tbs))
VTPD tpd 0 0
VTBYP tbyp 0 0
VTBYPB tbypb 0 {vdd}
XTB tvdd 0 tena tenab tvbp tvbc abotemp_bias
XTC tvdd 0 tvbp tvbc tgl0 tgl1 tgl2 tgl3 tgl4 tgl5 tgl6 tgl7 tgl8 tgl9 tgl10 tgl11 tgl12 tgl13 tgl14 tgl15 tgh0 tgh1 tgh2 tgh3 tgh4 tgh5 tgh6 tgh7 tgh8 tgh9 tgh10 tgh11 tgh12 tgh13 tgh14 tgh15 tgla tglb tgha tghb tea teb abotemp_core
XTS tvdd 0 tea teb txp txn tspa tspab tspb tspbb tsna tsnab tsnb tsnbb tpd abotemp_sel
XTFP tvdd 0 txp tvp tbyp tbypb abotemp_filt
XTFN tvdd 0 txn tvn tbyp tbypb abotemp_filt
XTCP tvp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XTCN tvn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
.nodeset v(xdut.xana.vbp)={vdd-1.3} v(xdut.xana.vbc)={vdd-1.75} v(tvbp)={vdd-1.3} v(tvbc)={vdd-1.75}
.save v(vp) v(vn) v(rdy) v(xdut.byp) i(vvdd) v(tvp) v(tvn)
.control
* no transient operating point: a failed op stops the deck
optran 1 1 1 0 0 0
tran 5n 300.2u 0 20n
set tranp = $curplot
let ten = 5e-6
let d = v(vp) - v(vn)
meas tran dset avg d from=236.2u to=300.2u
meas tran dmax max d from=236.2u to=300.2u
meas tran dmin min d from=236.2u to=300.2u
meas tran ivdd avg i(vvdd) from=236.2u to=300.2u
meas tran vnset avg v(vn) from=236.2u to=300.2u
meas tran trdy when v(rdy)=0.8 rise=1
meas tran tbyp when v(xdut.byp)=0.8 fall=1
meas tran vnbyp find v(vn) at=tbyp
meas tran drdy find d at=trdy
let band = 0.5*0.00023335
let outside = abs(d - dset) gt band
let tout = time*outside
let tlast = vecmax(tout)
let wake_us = (tlast - ten)*1e6
let ripple_c = (dmax - dmin)/0.00023335
let iq_ua = abs(ivdd)*1e6
let rdy_us = (trdy - ten)*1e6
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
* DC 32-sub-state average of the twin, same corner
setplot new
set accp = $curplot
let acc = 0
let nok = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vtb$r dc = 1
  foreach s 0 1
    alter vtbs dc = $s
    op
    let iu = abs(@m.xtc.xu0.xm1.msky130_fd_pr__pfet_01v8[id])
    if (iu gt 0.25e-6) & (iu lt 1e-6)
      let {$accp}.acc = {$accp}.acc + v(tvp) - v(tvn)
      let {$accp}.nok = {$accp}.nok + 1
    else
      echo "twin state check failed at r $r s $s: unit current $&iu A"
    end
    destroy $curplot
    setplot $accp
  end
  alter vtb$r dc = 0
end
if nok eq 32
  let dcavg = acc/32
  let dyn_c = abs({$tranp}.dset - dcavg)/0.00023335
  let dcavg_mv = dcavg*1e3
  echo "dc_avg_mv = $&dcavg_mv"
  echo "dyn_c = $&dyn_c"
else
  echo "tran: only $&nok of 32 twin sub-states passed their state check: no dyn_c"
end
.endc
.end
