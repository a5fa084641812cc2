* bias_loop: return ratio of the reference's loop, opened at the follower's gate (row bias_stability)

Vdd vdd 0 {vdd}
Vddu vddu 0 {vdd}
Xb vdd 0 vdd 0 vbp vbc bok vbd vbdf abotemp_bias_core
* The loop runs from VBDF through VBP, the PMOS replicas, VBN and the 8x branch back to VBD. Middlebrook's
* double injection at the break keeps the loading on both sides, and the 0 V probe keeps the DC bias exact.
* the break: VBDF is driven from VBD through the probe
Vprobe vbdf vbd DC 0 AC 1
Iprobe 0 vbd DC 0 AC 0
* load as in the startup bench
* estimated wire load: about 400 um of route to and across the unit array, 0.2 fF/um
Cwp vbp 0 80f
Cwc vbc 0 80f
Cbok bok 0 10f
Vl dr 0 0.9
Xu0 dr vbp vbc vddu unitrep
Xu1 dr vbp vbc vddu unitrep
Xu2 dr vbp vbc vddu unitrep
Xu3 dr vbp vbc vddu unitrep
Xu4 dr vbp vbc vddu unitrep
Xu5 dr vbp vbc vddu unitrep
Xu6 dr vbp vbc vddu unitrep
Xu7 dr vbp vbc vddu unitrep
Xu8 dr vbp vbc vddu unitrep
Xu9 dr vbp vbc vddu unitrep
Xu10 dr vbp vbc vddu unitrep
Xu11 dr vbp vbc vddu unitrep
Xu12 dr vbp vbc vddu unitrep
Xu13 dr vbp vbc vddu unitrep
Xu14 dr vbp vbc vddu unitrep
Xu15 dr vbp vbc vddu unitrep

* intact twin, the DC reference: the opened copy must hold its unit current to 1 ppm
Vddr vddr 0 {vdd}
Vddur vddur 0 {vdd}
Xr vddr 0 vddr 0 vbpr vbcr bokr abotemp_bias
Cwpr vbpr 0 80f
Cwcr vbcr 0 80f
Cbokr bokr 0 10f
Vlr drr 0 0.9
Xur0 drr vbpr vbcr vddur unitrep
Xur1 drr vbpr vbcr vddur unitrep
Xur2 drr vbpr vbcr vddur unitrep
Xur3 drr vbpr vbcr vddur unitrep
Xur4 drr vbpr vbcr vddur unitrep
Xur5 drr vbpr vbcr vddur unitrep
Xur6 drr vbpr vbcr vddur unitrep
Xur7 drr vbpr vbcr vddur unitrep
Xur8 drr vbpr vbcr vddur unitrep
Xur9 drr vbpr vbcr vddur unitrep
Xur10 drr vbpr vbcr vddur unitrep
Xur11 drr vbpr vbcr vddur unitrep
Xur12 drr vbpr vbcr vddur unitrep
Xur13 drr vbpr vbcr vddur unitrep
Xur14 drr vbpr vbcr vddur unitrep
Xur15 drr vbpr vbcr vddur unitrep

* one unit replica: the two current-carrying devices of abotemp_unit (switches left out)
.subckt unitrep D VBP VBC VDD
XM1 Sm VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1B S VBP Sm VDD sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series half of the same mirror: L = 20 + 10 um (the kit's bins stop at L = 20 um)
XM2 D VBC S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends unitrep

.nodeset v(vbp)={vdd-1.3} v(vbc)={vdd-1.75} v(vbpr)={vdd-1.3} v(vbcr)={vdd-1.75}
.save v(vdd) v(vbd) v(vbdf) i(vprobe) i(vl) i(vlr) v(bok)
.control
* no transient operating point: a failed op stops the deck
optran 1 1 1 0 0 0
op
set oplot = $curplot
let iu_ua = i(vl)/16*1e6
let iur = i(vlr)/16*1e6
let bokv = v(bok)
let vdd_op = v(vdd)
if (iu_ua < 0.15) | (iu_ua > 1.5)
  echo "bias_loop: unit current $&iu_ua uA at the operating point: reference not running"
  quit 1
end
if abs(iu_ua/iur - 1) > 1e-6
  echo "bias_loop: opened loop at $&iu_ua uA against $&iur uA intact: the break moves the bias"
  quit 1
end
if bokv < vdd_op - 0.1
  echo "bias_loop: BOK low at the operating point"
  quit 1
end

* voltage injection: Tv = -v(VBD)/v(VBDF)
ac dec 50 1 1g
let tv = -v(vbd)/v(vbdf)
set vplot = $curplot

* current injection: Ti = i into VBD's side / i into VBDF's side; T = (Tv Ti - 1)/(Tv + Ti + 2)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1 1g
let ti = (1 + i(vprobe))/(-i(vprobe))
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
let f = frequency

* the loop must be negative feedback at low frequency
let t0_db = tdb[0]
let ph0 = tph[0]
if abs(ph0) > 10
  echo "bias_loop: return ratio phase $&ph0 deg at 1 Hz: not a negative-feedback loop there"
  quit 1
end

* every 0 dB crossing: fc_khz is the lowest, pm_deg the least 180 + phase(T), 180 if |T| stays under 0 dB
let n = length(f)
let pm_deg = 180
let fc_khz = -1
let k = 1
while k < n
  let d0 = tdb[k-1]
  let d1 = tdb[k]
  if ((d0 ge 0) & (d1 lt 0)) | ((d0 lt 0) & (d1 ge 0))
    let w = d0/(d0 - d1)
    let fx = f[k-1]*exp(w*ln(f[k]/f[k-1]))
    let px = 180 + tph[k-1] + w*(tph[k] - tph[k-1])
    if px < pm_deg
      let pm_deg = px
    end
    if fc_khz < 0
      let fc_khz = real(fx)/1e3
    end
  end
  let k = k + 1
end
if (fc_khz < 0) & (t0_db > 0)
  echo "bias_loop: no 0 dB crossing below 1 GHz"
  quit 1
end
let t0_db = real(t0_db)
let pm_deg = real(pm_deg)
let iu_ua = {$oplot}.iu_ua
if fc_khz < 0
  echo "bias_loop: the return ratio stays under 0 dB"
  print t0_db pm_deg iu_ua
else
  print t0_db fc_khz pm_deg iu_ua
end
.endc
.end
