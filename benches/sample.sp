* sample: the chip's ADC sampling VP and VN, each on its own 2 pF reset to VSS (row adc_sampling)
* We state reset to VSS because it is a common state of an ADC's capacitor after a conversion and
* draws the whole Cs x V from each output at every sample. A capacitor that keeps its own output's
* last sample draws almost nothing; one that carries the other output's voltage (other = 1 below,
* set by hand) is stated apart.
* The macro runs one static sub-state from sources, with the selector blanking at 2 MHz through the
* driver. Its hold capacitors, tracked 250 ns in every 500 ns, give the filters the running macro's
* source resistance, which slows the recovery on VN: with the selector static the error after
* 200 us is 0.020 C against 0.055 C at tt, so a static selector would flatter the figure. The
* rotation's own ripple (the ripple row's) is left out. Blanking moves VP-VN by about -0.1 C through
* the filters' slow coupling, so the sample waits for 150 us of blanking and is compared with the
* mean output of the two clocks before it.
* Stated: switch closed 300 us, 1.6 kHz; twice the rate leaves 12.5 us from an opening to the next
* closing. The rate acts only through the tail that one sample leaves for the next, so a second,
* static pass (cheap) takes three samples and measures that tail at the stated rate and at twice
* it, and each is added to the blanked sample's error. The tail is under the solver's resolution
* there; a recovery a few tens of percent slower with blanking cannot lift a tail 300 us old to a
* visible share of the figure.
* KLU: the operating point only starts 150 us of transient, and the default sparse solver gave the
* same figures within 1e-7 C at tt.
.option klu method=gear chgtol=1e-13 vntol=5e-7
.include $ROOT/spice/abotemp_analog.spice
* tc: the blanked sample's closing; ta: its window; p: the stated rate's period; static: second pass
.param tc=150.125u ta=300u p=625u static=0
VVDD vdd 0 {vdd}
VVDDD vddd 0 {vddd}
VEN en 0 {vddd}
VBYP byp 0 0
VPDS pds 0 0

* sub-state 0: unit 0 on the low branch, SWAP = 0, VP on EB, VN on EA
VLO0 lo0 0 {vddd}
VLO1 lo1 0 0
VLO2 lo2 0 0
VLO3 lo3 0 0
VLO4 lo4 0 0
VLO5 lo5 0 0
VLO6 lo6 0 0
VLO7 lo7 0 0
VLO8 lo8 0 0
VLO9 lo9 0 0
VLO10 lo10 0 0
VLO11 lo11 0 0
VLO12 lo12 0 0
VLO13 lo13 0 0
VLO14 lo14 0 0
VLO15 lo15 0 0
VSWAP swap 0 0
VSEL3 sel3 0 0
VSEL0 sel0 0 0
* blanked in the high half of each 500 ns clock, at the bridges' 1 ns edges; in the second pass
* static, and with no edge inside the run, since every pulse edge is a time step
VSEL2 sel2 0 DC {vddd} PULSE({vddd} 0 {0.25u+static} 1n 1n 249n 500n)
VSEL1 sel1 0 DC {vddd} PULSE({vddd} 0 {0.25u+static} 1n 1n 249n 500n)
XANA vdd vddd 0 en lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14 lo15 swap sel3 sel2 sel1 sel0 byp pds vp vn ens abotemp_analog

* The ADC's input, one per output: a transmission gate, 2 pF cap_mim_m3_1 sampled at its bottom
* plate, and a reset switch to PRE (VSS). BOT opens 5 ns before the gate, which is the sampling
* instant, so the gate's channel charge stays out of the held difference. The filters' 22 us set
* the acquisition and the switches need far under 1 us with 2 pF, so they are sized for leakage:
* 1 nA drawn from an output moves it 1.5 mV through R1 + R2.
.subckt adc_sample VDD VSS IN CS CB G GB BOT RST PRE
XN IN G CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ regular Vt and L 0.5: it faces the reset capacitor with VGS = 0 between samples, and at 125 C a minimum lvt device would leak into the output
XP IN GB CS IN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well on IN: VSB = 0, so it conducts alone at ss -40 C (signal 0.87 V at 1.62 V); off, its gate sits 1 V above its source
XC CS CB sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 $ 2 pF: (31.47 + 0.15)^2 um2 x 2 fF/um2
XB CB BOT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate at VSS: same charge on both sides, few kOhm
XR CS RST PRE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L: off with VDS = VP through the whole window
CWS CS VSS 10f $ estimated wire load: route from the pin to the ADC
.ends adc_sample

* sampler timing: VDD levels, 1 ns edges through 1 kOhm
* The blanked pass closes once, at tc; the static pass also at tc + p and tc + 1.5 p.
VG gs 0 DC 0 PWL(0 0 {tc} 0 {tc+1n} {vdd} {tc+ta} {vdd} {tc+ta+1n} 0
+ {tc+p} 0 {tc+p+1n} {vdd*static} {tc+p+ta} {vdd*static} {tc+p+ta+1n} 0
+ {tc+1.5*p} 0 {tc+1.5*p+1n} {vdd*static} {tc+1.5*p+ta} {vdd*static} {tc+1.5*p+ta+1n} 0)
VGB gsb 0 DC {vdd} PWL(0 {vdd} {tc} {vdd} {tc+1n} 0 {tc+ta} 0 {tc+ta+1n} {vdd}
+ {tc+p} {vdd} {tc+p+1n} {vdd-vdd*static} {tc+p+ta} {vdd-vdd*static} {tc+p+ta+1n} {vdd}
+ {tc+1.5*p} {vdd} {tc+1.5*p+1n} {vdd-vdd*static} {tc+1.5*p+ta} {vdd-vdd*static} {tc+1.5*p+ta+1n} {vdd})
VBOT bots 0 DC {vdd} PWL(0 {vdd} {tc+ta-5n} {vdd} {tc+ta-4n} 0 {tc+ta+1.5u} 0 {tc+ta+1.501u} {vdd}
+ {tc+p+ta-5n} {vdd} {tc+p+ta-4n} {vdd-vdd*static} {tc+p+ta+1.5u} {vdd-vdd*static} {tc+p+ta+1.501u} {vdd}
+ {tc+1.5*p+ta-5n} {vdd} {tc+1.5*p+ta-4n} {vdd-vdd*static} {tc+1.5*p+ta+1.5u} {vdd-vdd*static} {tc+1.5*p+ta+1.501u} {vdd})
VR rsts 0 DC {vdd} PWL(0 {vdd} {tc-0.5u} {vdd} {tc-0.499u} 0 {tc+ta+2u} 0 {tc+ta+2.001u} {vdd}
+ {tc+p-0.5u} {vdd} {tc+p-0.499u} {vdd-vdd*static} {tc+p+ta+2u} {vdd-vdd*static} {tc+p+ta+2.001u} {vdd}
+ {tc+1.5*p-0.5u} {vdd} {tc+1.5*p-0.499u} {vdd-vdd*static} {tc+1.5*p+ta+2u} {vdd-vdd*static} {tc+1.5*p+ta+2.001u} {vdd})
RG gs g 1k
RGB gsb gb 1k
RBOT bots bot 1k
RR rsts rst 1k
VPREP prep 0 0
VPREN pren 0 0
XSP vdd 0 vp csp cbp g gb bot rst prep adc_sample
XSN vdd 0 vn csn cbn g gb bot rst pren adc_sample

.nodeset v(xana.vbp)={vdd-1.37} v(xana.vbc)={vdd-1.27} v(xana.xbias.xcore.vbn)=0.63 v(xana.xbias.vbd)={vdd-0.86}
.save v(vp) v(vn) v(csp) v(csn) v(cbp) v(cbn) @m.xana.xbias.xcore.xmp2.msky130_fd_pr__pfet_01v8[id]
.control
* no transient operating point: a failed op stops the deck
optran 1 1 1 0 0 0
* other = 0: the stated condition, reset to VSS. other = 1 (set by hand, outside the condition):
* each capacitor is precharged to the other output's voltage instead.
let other = 0
if other
  op
  let vpo = v(vp)
  let vno = v(vn)
  alter vprep dc = $&vno
  alter vpren dc = $&vpo
end

* blanked pass
tran 10n 451.5u 0 1u
set blankp = $curplot
let s0 = 0.00023335
let tc = 150.125e-6
let ta = 300e-6
let p = 625e-6
let iu = abs(@m.xana.xbias.xcore.xmp2.msky130_fd_pr__pfet_01v8[id][0])
let o = v(vp) - v(vn)
let d = v(csp) - v(cbp) - v(csn) + v(cbn)
let ref = 1
let ref20 = 1
let trk = 1e3
let hld = 1e3
meas tran ref avg o from=149.125u to=150.125u
meas tran ref20 avg o from=129.125u to=130.125u
let serr = (d - ref)/s0
meas tran trk find serr at=450.115u
meas tran hld find serr at=450.124u
* drift_c: the reference's own drift over the last 20 us of blanking before the sample
let drift_c = (ref - ref20)/s0
* acq_us: from the closing to the last time the sampled VP-VN lies more than 0.1 C from the reference
let outside = (abs(serr) gt 0.1)*(time gt tc)*(time lt tc + ta - 10e-9)
let acq_us = (vecmax(time*outside) - tc)*1e6
* the sampled error after a shorter window, for the datasheet's curve
foreach w 50 100 150 200 250
  let ew = 1e3
  let tw = tc + $w*1e-6
  meas tran ew find serr at=$&tw
  let e_w$w = ew
end
* mean_c: the mean shift of VP-VN at the stated rate, as a reader that averages the outputs sees it
* (the rate times the time integral of the output's deviation over the window)
let dev = (o - ref)*(time ge tc)*(time le tc + ta)
let area = integ(dev)
let mean_c = area[length(area)-1]/p/s0
let mean2x_c = 2*mean_c
wrdata sample_err.txt serr
let carry_c = 1e3
let carry2x_c = 1e3
let static_c = 1e3
let zmax = 1

* static pass: the tail that a sample leaves for the next, at the stated rate and at twice it
alterparam static = 1
reset
if other
  alter vprep dc = $&vno
  alter vpren dc = $&vpo
end
tran 10n 1389.0u 0 1u
let os = v(vp) - v(vn)
let ds = v(csp) - v(cbp) - v(csn) + v(cbn)
let refs = 1
let e1 = 1e3
let e2 = 1e3
let e3 = 1e3
let z2 = 1
let z3 = 1
meas tran refs avg os from=149.125u to=150.125u
meas tran e1 find ds at=450.115u
meas tran e2 find ds at=1075.115u
meas tran e3 find ds at=1387.615u
* each capacitor still at VSS just before the second and third closings
meas tran z2 find ds at=774.925u
meas tran z3 find ds at=1087.425u
let {$blankp}.zmax = abs(z2) + abs(z3)
let {$blankp}.carry_c = (e2 - e1)/0.00023335
let {$blankp}.carry2x_c = (e3 - e1)/0.00023335
let {$blankp}.static_c = (e1 - refs)/0.00023335

* figures, only from a bias in range, a settled reference and measures that all ran
setplot $blankp
let err_c = abs(hld + carry_c)
let err2x_c = abs(hld + carry2x_c)
let ok = (iu gt 0.25e-6) & (iu lt 1e-6) & (abs(drift_c) lt 0.01) & (abs(ref) lt 1) & (abs(ref20) lt 1)
let ok = ok & (abs(trk) lt 1e3) & (abs(hld) lt 1e3) & (abs(e_w50) lt 1e3) & (abs(e_w250) lt 1e3)
let ok = ok & (abs(carry_c) lt 1) & (abs(carry2x_c) lt 1) & (abs(static_c) lt 1e3) & (zmax lt 1e-3)
let ref_mv = ref*1e3
let iu_ua = iu*1e6
echo "iu_ua = $&iu_ua"
echo "ref_mv = $&ref_mv"
echo "drift_c = $&drift_c"
echo "track_c = $&trk"
echo "held_c = $&hld"
echo "static_c = $&static_c"
echo "carry_c = $&carry_c"
echo "carry2x_c = $&carry2x_c"
echo "e_w50_c = $&e_w50"
echo "e_w100_c = $&e_w100"
echo "e_w150_c = $&e_w150"
echo "e_w200_c = $&e_w200"
echo "e_w250_c = $&e_w250"
echo "mean_c = $&mean_c"
echo "mean2x_c = $&mean2x_c"
if ok
  echo "acq_us = $&acq_us"
  echo "err_c = $&err_c"
  echo "err2x_c = $&err2x_c"
else
  echo "sample: bias, reference drift or a measure out of range: no figure"
end
.endc
.end
