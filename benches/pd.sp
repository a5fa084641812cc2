* pd: power-down transient of the whole macro (R7)
* KLU, Gear integration, reltol 2e-3 and a charge tolerance of 1 pC: the figures
* here are currents, thresholds and counts, and came out the same at tt with 0.1 pC and the
* default reltol
.option klu chgtol=1e-12 reltol=2e-3 method=gear
.include $ROOT/spice/abotemp_analog.spice
.include $ROOT/spice/abotemp.spice
.model abotemp_seq_lib d_cosim simulation="$ROOT/build/cosim/abotemp_seq_cosim.so"
* The bridges drive the controls at vddd whatever the VDDD pin does, so with VDDD absent the driver
* sees live control inputs: the power-down set must come from ENA alone. Supply orders with EN high
* are the order bench's.
* A 0-20 us: VDDD absent, EN high (read as disabled)
* B 20-35 us: VDDD absent, EN low
* C 35-60 us: VDDD ramps up 35-45 us, EN low
* D 60-190 us: EN high, falling at 90.13 us, mid-cycle and mid-sub-state
VVDD vdd 0 {vdd}
VVDDD vddd 0 PWL(0 0 35u 0 45u {vddd})
VCLK clks 0 PULSE(0 {vddd} 0.2u 2n 2n 248n 500n)
RCLK clks clk 1k
VEN en 0 PWL(0 {vddd} 20u {vddd} 20.002u 0 60u 0 60.002u {vddd} 90.13u {vddd} 90.132u 0)
XDUT vdd vddd 0 en clk vp vn rdy abotemp
XCVP vp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCVN vn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
.save v(vp) v(vn) i(vvdd) i(vvddd)
.control
optran 1 1 1 0 0 0
tran 5n 190u 0 20n
* disabled windows: the last 5 us of A, B and C, and 95 to 100 us after EN fell in D
meas tran ia avg i(vvdd) from=15u to=20u
meas tran ib avg i(vvdd) from=30u to=35u
meas tran ic avg i(vvdd) from=55u to=60u
meas tran id avg i(vvdd) from=185u to=190u
meas tran iddc avg i(vvddd) from=55u to=60u
let vmx = v(vp)*(v(vp) gt v(vn)) + v(vn)*(v(vn) ge v(vp))
meas tran va max vmx from=15u to=20u
meas tran vb max vmx from=30u to=35u
meas tran vc max vmx from=55u to=60u
meas tran vd max vmx from=185u to=190u
* pd_discharge_us: from EN's fall until VP and VN stay under 1 mV (the filters' IN-to-OUT nfet;
* through R2 alone it took 73 us at tt and 99.9 us at ss_cold)
let hi = (vmx gt 1e-3)*(time gt 90.13e-6)
let tdis = vecmax(time*hi)
let pd_discharge_us = (tdis - 90.13e-6)*1e6
let iw = abs(ia)
let iw = iw + (abs(ib) - iw)*(abs(ib) gt iw)
let iw = iw + (abs(ic) - iw)*(abs(ic) gt iw)
let iw = iw + (abs(id) - iw)*(abs(id) gt iw)
let vw = abs(va)
let vw = vw + (abs(vb) - vw)*(abs(vb) gt vw)
let vw = vw + (abs(vc) - vw)*(abs(vc) gt vw)
let vw = vw + (abs(vd) - vw)*(abs(vd) gt vw)
* pd_ivdd_ua: the largest window current into VDD; pd_ivddd_ua: into VDDD in C; pd_vout_mv: the largest of VP and VN
let pd_ivdd_ua = iw*1e6
let pd_ivddd_ua = abs(iddc)*1e6
let pd_vout_mv = vw*1e3
let ia_ua = abs(ia)*1e6
let ib_ua = abs(ib)*1e6
let ic_ua = abs(ic)*1e6
let id_ua = abs(id)*1e6
echo "window currents into VDD, uA: A $&ia_ua B $&ib_ua C $&ic_ua D $&id_ua"
echo "pd_ivdd_ua = $&pd_ivdd_ua"
echo "pd_ivddd_ua = $&pd_ivddd_ua"
echo "pd_vout_mv = $&pd_vout_mv"
echo "pd_discharge_us = $&pd_discharge_us"
.endc
.end
