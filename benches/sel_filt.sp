sel_filt: selector track-and-hold and the averaging filter, 2 pF load
* Block bench of the selector and filter; signoff prints att62k_db and tau_dom_us as stretch rows
* (the filter's budget lines). Prints:
*  att62k_db       attenuation of a 62.5 kHz tone by the RC network alone (ideal source on IN)
*  tau_dom_us      dominant time constant, from the tail of the step response (bypass off)
*  byp_settle_us   bypass on: time for a 10 mV input step to settle within 10 uV at OUT
*  leak_uv         |V(OUT) - V(IN)| at DC, bypass off: switch and junction leakage times R
*  leak_diff_uv    the same difference between two paths 90 mV apart (VP less VN)
*  trk_low_res_ppm, trk_high_res_ppm  residual of the hold-cap step after the 250 ns track
*                  phase, per unit of the step: low branch (0.5 uA on EA2), high (7.5 uA, EB2)
*  trk_low_tau_ns, trk_high_tau_ns  track time constants; trk_low_1uv_ns = 6.9 of them:
*                  the time to come within 1 uV per mV of step on the low branch
*  ov_*_mv         gate overdrive |VGS|-|VTH| (ngspice reports a pfet's vgs and vth as
*                  magnitudes) of the on selector (sel_*) and bypass
*                  (byp_*) switches at their signal level, at the bench corner
VDD vdd 0 {vdd}
* ---------- set 1: filter alone, ideal source on IN (ac, step, leakage, bypass settling)
VIN fin 0 dc 0.75 ac 1 pulse(0.75 0.76 1u 1n 1n 1 2)
VBYP byp 0 0
VBYPB bypb 0 {vdd}
XF vdd 0 fin fout byp bypb abotemp_filt
XCL fout 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
* a second path 90 mV lower (the VN side at 125 C), bypass off: leakage alike on both?
VIN2 fin2 0 0.66
XF2 vdd 0 fin2 fout2 0 vdd abotemp_filt
XCL2 fout2 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
* ---------- set 2: selector and both filters at real emitter levels, static:
* XP on EB (high branch, 7.5 uA into Q3+Q4), XN on EA (low branch, 0.5 uA into Q1+Q2),
* both filters bypassed (for the bypass switches' overdrive at the signal level)
IA vdd ea 0.5u
IB vdd eb 7.5u
XQ1 0 0 ea sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 0 0 ea sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4 0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40
CEA ea 0 100f
CEB eb 0 100f
XS vdd 0 ea eb xp xn 0 vdd vdd 0 vdd 0 0 vdd 0 abotemp_sel
XFP vdd 0 xp vp vdd 0 abotemp_filt
XFN vdd 0 xn vn vdd 0 abotemp_filt
XCLP vp 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCLN vn 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
* ---------- set 3: selector alone on its own emitters, for the track phase
* 0..500 ns: XN2 on EB2 and XP2 on EA2 (the other branches); 510..760 ns (250 ns track):
* XN2 on EA2 (low), XP2 on EB2 (high); hold after 760 ns. The step is the full EA-EB
* difference (about 70 mV, as after the pre-charge); in steady state it is a few mV.
IA2 vdd ea2 0.5u
IB2 vdd eb2 7.5u
XQ5 0 0 ea2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ6 0 0 ea2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ7 0 0 eb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8 0 0 eb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
CEA2 ea2 0 100f
CEB2 eb2 0 100f
VPA2 spa2 0 pwl(0 {vdd} 500n {vdd} 501n 0)
VPAB2 spab2 0 pwl(0 0 500n 0 501n {vdd})
VPB2 spb2 0 pwl(0 0 510n 0 511n {vdd} 760n {vdd} 761n 0)
VPBB2 spbb2 0 pwl(0 {vdd} 510n {vdd} 511n 0 760n 0 761n {vdd})
VNA2 sna2 0 pwl(0 0 510n 0 511n {vdd} 760n {vdd} 761n 0)
VNAB2 snab2 0 pwl(0 {vdd} 510n {vdd} 511n 0 760n 0 761n {vdd})
VNB2 snb2 0 pwl(0 {vdd} 500n {vdd} 501n 0)
VNBB2 snbb2 0 pwl(0 0 500n 0 501n {vdd})
XS2 vdd 0 ea2 eb2 xp2 xn2 spa2 spab2 spb2 spbb2 sna2 snab2 snb2 snbb2 0 abotemp_sel
.control
op
let vea = v(ea)
let veb = v(eb)
let vxp = v(xp)
let vxn = v(xn)
echo "emitters: v(ea) = $&vea  v(eb) = $&veb  v(xp) = $&vxp  v(xn) = $&vxn"
let leak = abs(v(fout) - v(fin)) * 1e6
let leak_uv = leak
print leak_uv
let leak_diff_uv = abs((v(fout) - v(fin)) - (v(fout2) - v(fin2))) * 1e6
print leak_diff_uv
* overdrive of the on selector switches: XP on EB (high), XN on EA (low)
let ovsnh = @m.xs.xnpb.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xs.xnpb.msky130_fd_pr__nfet_01v8_lvt[vth]
let ovsph = @m.xs.xppb.msky130_fd_pr__pfet_01v8_lvt[vgs] - @m.xs.xppb.msky130_fd_pr__pfet_01v8_lvt[vth]
let ovsnl = @m.xs.xnna.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xs.xnna.msky130_fd_pr__nfet_01v8_lvt[vth]
let ovspl = @m.xs.xpna.msky130_fd_pr__pfet_01v8_lvt[vgs] - @m.xs.xpna.msky130_fd_pr__pfet_01v8_lvt[vth]
let ov_sel_n_high_mv = ovsnh * 1000
print ov_sel_n_high_mv
let ov_sel_p_high_mv = ovsph * 1000
print ov_sel_p_high_mv
let ov_sel_n_low_mv = ovsnl * 1000
print ov_sel_n_low_mv
let ov_sel_p_low_mv = ovspl * 1000
print ov_sel_p_low_mv
* bypass switches at VP (high branch level)
let ovbn = @m.xfp.xnb1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xfp.xnb1.msky130_fd_pr__nfet_01v8_lvt[vth]
let ovbp = @m.xfp.xpb1.msky130_fd_pr__pfet_01v8_lvt[vgs] - @m.xfp.xpb1.msky130_fd_pr__pfet_01v8_lvt[vth]
let ov_byp_n_mv = ovbn * 1000
print ov_byp_n_mv
let ov_byp_p_mv = ovbp * 1000
print ov_byp_p_mv
* --- AC: attenuation of a 62.5 kHz tone, RC network alone
ac lin 1 62.5k 62.5k
let att = -db(v(fout))
let att62k_db = att
print att62k_db
* --- track phase (set 3)
tran 0.1n 900n
meas tran vea2 find v(ea2) at=0
meas tran veb2 find v(eb2) at=0
meas tran xn0 find v(xn2) at=509n
meas tran xn1 find v(xn2) at=760n
meas tran xp0 find v(xp2) at=509n
meas tran xp1 find v(xp2) at=760n
let rl = abs((xn1 - vea2) / (xn0 - vea2)) * 1e6
let rh = abs((xp1 - veb2) / (xp0 - veb2)) * 1e6
let trk_low_res_ppm = rl
print trk_low_res_ppm
let trk_high_res_ppm = rh
print trk_high_res_ppm
* track time constants: low branch from the start and end of the track phase; the high
* branch settles below the print resolution by 760 ns, so it is fitted at 530 ns
let taul = 250e-9 / ln(1e6 / rl)
meas tran xp530 find v(xp2) at=530n
let tauh = 19e-9 / ln(abs((xp0 - veb2) / (xp530 - veb2)))
let trk_low_tau_ns = taul * 1e9
print trk_low_tau_ns
let trk_high_tau_ns = tauh * 1e9
print trk_high_tau_ns
* time to come within 1 uV per mV of step (ln 1000 time constants)
let trk_low_1uv_ns = taul * 1e9 * ln(1000)
print trk_low_1uv_ns
* --- step response, bypass off: dominant time constant from the tail
tran 0.2u 160u
meas tran v40 find v(fout) at=41u
meas tran v80 find v(fout) at=81u
meas tran v120 find v(fout) at=121u
* three equally spaced points: the final value (which carries the leakage offset) cancels
let tau = 40e-6 / ln((v80 - v40) / (v120 - v80))
let tau_dom_us = tau * 1e6
print tau_dom_us
* --- bypass on: settling of the 10 mV step to 10 uV
let vddv = v(vdd)
alter @vbyp[dc] = vddv
alter @vbypb[dc] = 0
tran 2n 20u
meas tran tb when v(fout)=0.75999 cross=1
let tbs = (tb - 1e-6) * 1e6
let byp_settle_us = tbs
print byp_settle_us
.endc
.end
