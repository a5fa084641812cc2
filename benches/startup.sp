* startup: abotemp_bias settling after enable, a VDD ramp from 0 and a VDD dip (row startup)
.param tr_vdd=10u
.param vdip=0.9 tdip=10u tedge=1u tdip0=5u
* gear: trapezoidal integration left a 2-4% false step in the unit current at breakpoints (ff_hot)
.option method=gear

* one copy of the circuit per event, each with its own supplies and load

* ---- case (a): VDD at {vdd} from t=0, ENA rises at 2 us ----
* The load is 16 separate unit replicas with drains on one node at 0.9 V, wire estimates on VBP and
* VBC, and a gate and wire on BOK. The units have their own supply, so I(VDD) of the bias excludes them.
Vdda vdda 0 {vdd}
Vddua vddua 0 {vdd}
Vena ena_a 0 pwl(0 0 2u 0 2.01u {vdd})
Venab enab_a 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Xba vdda 0 ena_a enab_a vbp_a vbc_a bok_a abotemp_bias
* estimated wire load: about 400 um of route to and across the unit array, 0.2 fF/um
Cwpa vbp_a 0 80f
Cwca vbc_a 0 80f
* BOK: about 40 um of route and one gate input in the driver
Cboka bok_a 0 10f
Vla dra 0 0.9
Xua0 dra vbp_a vbc_a vddua unitrep
Xua1 dra vbp_a vbc_a vddua unitrep
Xua2 dra vbp_a vbc_a vddua unitrep
Xua3 dra vbp_a vbc_a vddua unitrep
Xua4 dra vbp_a vbc_a vddua unitrep
Xua5 dra vbp_a vbc_a vddua unitrep
Xua6 dra vbp_a vbc_a vddua unitrep
Xua7 dra vbp_a vbc_a vddua unitrep
Xua8 dra vbp_a vbc_a vddua unitrep
Xua9 dra vbp_a vbc_a vddua unitrep
Xua10 dra vbp_a vbc_a vddua unitrep
Xua11 dra vbp_a vbc_a vddua unitrep
Xua12 dra vbp_a vbc_a vddua unitrep
Xua13 dra vbp_a vbc_a vddua unitrep
Xua14 dra vbp_a vbc_a vddua unitrep
Xua15 dra vbp_a vbc_a vddua unitrep

* ---- case (b): VDD ramps 0 -> {vdd} over 10 us, ENA tied to VDD; timed from VDD at 90% ----
Vddb vddb 0 pwl(0 0 {tr_vdd} {vdd})
Vddub vddub 0 pwl(0 0 {tr_vdd} {vdd})
Xbb vddb 0 vddb 0 vbp_b vbc_b bok_b abotemp_bias
* estimated wire load (as in case a)
Cwpb vbp_b 0 80f
Cwcb vbc_b 0 80f
Cbokb bok_b 0 10f
* the load node follows VDD/2 up to 0.9 V (an emitter cannot sit above a missing supply)
Blb drb 0 v = min(0.9, 0.5*v(vddb))
Vlb drb drb2 0
Xub0 drb2 vbp_b vbc_b vddub unitrep
Xub1 drb2 vbp_b vbc_b vddub unitrep
Xub2 drb2 vbp_b vbc_b vddub unitrep
Xub3 drb2 vbp_b vbc_b vddub unitrep
Xub4 drb2 vbp_b vbc_b vddub unitrep
Xub5 drb2 vbp_b vbc_b vddub unitrep
Xub6 drb2 vbp_b vbc_b vddub unitrep
Xub7 drb2 vbp_b vbc_b vddub unitrep
Xub8 drb2 vbp_b vbc_b vddub unitrep
Xub9 drb2 vbp_b vbc_b vddub unitrep
Xub10 drb2 vbp_b vbc_b vddub unitrep
Xub11 drb2 vbp_b vbc_b vddub unitrep
Xub12 drb2 vbp_b vbc_b vddub unitrep
Xub13 drb2 vbp_b vbc_b vddub unitrep
Xub14 drb2 vbp_b vbc_b vddub unitrep
Xub15 drb2 vbp_b vbc_b vddub unitrep

* ---- case (c): VDD dips to {vdip} from {tdip0}, ENA tied to VDD; the units share the dip ----
* timed from the end of the dip, read from the supply so that the dip's parameters can move
Vddc vddc 0 pwl(0 {vdd} {tdip0} {vdd} {tdip0+tedge} {vdip} {tdip0+tedge+tdip} {vdip} {tdip0+2*tedge+tdip} {vdd})
Vdduc vdduc 0 pwl(0 {vdd} {tdip0} {vdd} {tdip0+tedge} {vdip} {tdip0+tedge+tdip} {vdip} {tdip0+2*tedge+tdip} {vdd})
Xbc vddc 0 vddc 0 vbp_c vbc_c bok_c abotemp_bias
Cwpc vbp_c 0 80f
Cwcc vbc_c 0 80f
Cbokc bok_c 0 10f
Blc drc 0 v = min(0.9, 0.5*v(vddc))
Vlc drc drc2 0
Xuc0 drc2 vbp_c vbc_c vdduc unitrep
Xuc1 drc2 vbp_c vbc_c vdduc unitrep
Xuc2 drc2 vbp_c vbc_c vdduc unitrep
Xuc3 drc2 vbp_c vbc_c vdduc unitrep
Xuc4 drc2 vbp_c vbc_c vdduc unitrep
Xuc5 drc2 vbp_c vbc_c vdduc unitrep
Xuc6 drc2 vbp_c vbc_c vdduc unitrep
Xuc7 drc2 vbp_c vbc_c vdduc unitrep
Xuc8 drc2 vbp_c vbc_c vdduc unitrep
Xuc9 drc2 vbp_c vbc_c vdduc unitrep
Xuc10 drc2 vbp_c vbc_c vdduc unitrep
Xuc11 drc2 vbp_c vbc_c vdduc unitrep
Xuc12 drc2 vbp_c vbc_c vdduc unitrep
Xuc13 drc2 vbp_c vbc_c vdduc unitrep
Xuc14 drc2 vbp_c vbc_c vdduc unitrep
Xuc15 drc2 vbp_c vbc_c vdduc unitrep

* one unit replica: the two current-carrying devices of abotemp_unit (switches left out)
.subckt unitrep D VBP VBC VDD
XM1 Sm VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1B S VBP Sm VDD sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series half of the same mirror: L = 20 + 10 um (the kit's bins stop at L = 20 um)
XM2 D VBC S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends unitrep

* case (c) starts from the running point
.nodeset v(vbp_c)={vdd-1.3} v(vbc_c)={vdd-1.75}
.save i(Vla) i(Vlb) i(Vlc) i(Vdda) v(vddb) v(vddc) v(bok_a) v(bok_b) v(bok_c)
* start-up and BOK devices of case (a) that draw from VDD, VBP or VBC: every start-up current passes one of them
.save @m.xba.xcore.xmsk.msky130_fd_pr__pfet_01v8[id] @m.xba.xcore.xmsi.msky130_fd_pr__pfet_01v8[id] @m.xba.xcore.xmw2.msky130_fd_pr__pfet_01v8[id] @m.xba.xcore.xmw3.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xba.xcore.xmip.msky130_fd_pr__pfet_01v8[id] @m.xba.xcore.xmgp1.msky130_fd_pr__pfet_01v8[id] @m.xba.xcore.xmgp2.msky130_fd_pr__pfet_01v8[id] @m.xba.xcore.xmop1.msky130_fd_pr__pfet_01v8[id]
.control
tran 20n 40u 0 50n
* mean unit current in uA
let iua = i(Vla)/16*1e6
let iub = -i(Vlb)/16*1e6
let iuc = -i(Vlc)/16*1e6
* A figure is printed only if every measure succeeded, the final unit currents are plausible
* (0.15..1.5 uA) and BOK is in its state; otherwise the deck says why and exits with code 1.
let ok = 1
* final values: mean of the last 2 us
let fa = -1
let fb = -1
let fc = -1
let ib = -1
meas tran fa avg iua from=38u to=40u
meas tran fb avg iub from=38u to=40u
meas tran fc avg iuc from=38u to=40u
meas tran ib avg i(Vdda) from=38u to=40u
let ipd = 1
meas tran ipd avg i(Vdda) from=1u to=1.9u
if fa < 0.15
  echo "startup: case (a) final unit current missing or below 0.15 uA: reference did not start"
  let ok = 0
end
if fa > 1.5
  echo "startup: case (a) final unit current above 1.5 uA"
  let ok = 0
end
if fb < 0.15
  echo "startup: case (b) final unit current missing or below 0.15 uA: reference did not start"
  let ok = 0
end
if fb > 1.5
  echo "startup: case (b) final unit current above 1.5 uA"
  let ok = 0
end
if fc < 0.15
  echo "startup: case (c) final unit current missing or below 0.15 uA: reference did not restart"
  let ok = 0
end
if fc > 1.5
  echo "startup: case (c) final unit current above 1.5 uA"
  let ok = 0
end
* A reference that never starts prints settle_us = 40, the run's length, as a failing lower bound.
if ok = 0
  if (fa ge 0) & (fb ge 0) & (fc ge 0) & (fa lt 1.5) & (fb lt 1.5) & (fc lt 1.5)
    echo "startup: the reference did not start within the 40 us run; settle_us is the run's length, a lower bound"
    echo "settle_us = 40"
    quit 0
  end
  quit 1
end

* the dip's instants, from case (c)'s own supply: start, end of the low part, end (back at VDD)
let vcn = (v(vddc) - vecmin(v(vddc)))/(vecmax(v(vddc)) - vecmin(v(vddc)))
let tc0 = -1
let tc1 = -1
let tc2 = -1
meas tran tc0 when vcn=0.999 fall=1
meas tran tc1 when vcn=0.001 rise=1
meas tran tc2 when vcn=0.999 rise=1
if (tc0 < 2u) | (tc1 < tc0) | (tc2 < tc1) | (tc2 > 30u)
  echo "startup: case (c) dip instants not found"
  quit 1
end
let tpre = tc0 - 2u
let tlow = tc1 - 5u
* the dip must find the reference running
let pc = -1
meas tran pc avg iuc from=$&tpre to=$&tc0
if abs(pc/fc - 1) > 0.01
  echo "startup: case (c) unit current before the dip is not its final value"
  let ok = 0
end

* start-up and BOK devices' current, running (end) and in power-down (case a before the edge)
let isu = abs(@m.xba.xcore.xmsk.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xba.xcore.xmsi.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xba.xcore.xmw2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xba.xcore.xmw3.msky130_fd_pr__pfet_01v8_lvt[id])
let isu = isu + abs(@m.xba.xcore.xmip.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xba.xcore.xmgp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xba.xcore.xmgp2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xba.xcore.xmop1.msky130_fd_pr__pfet_01v8[id])
let ist = -1
let istpd = -1
meas tran ist avg isu from=38u to=40u
meas tran istpd avg isu from=1u to=1.9u

* BOK: highest in power-down (a) and over the last 5 us of the dip's low part (c), lowest at the end
let bpd = -1
let bdip = -1
let bea = -1
let beb = -1
let bec = -1
meas tran bpd max v(bok_a) from=0.2u to=1.9u
meas tran bdip max v(bok_c) from=$&tlow to=$&tc1
meas tran bea min v(bok_a) from=38u to=40u
meas tran beb min v(bok_b) from=38u to=40u
meas tran bec min v(bok_c) from=38u to=40u

* relative error to the final value; the last 1% crossing is the settling instant
let ea = abs(iua/fa - 1)
let eb = abs(iub/fb - 1)
let ec = abs(iuc/fc - 1)
let tsa = -1
let tsb = -1
let tsc = -1
let t90 = -1
meas tran tsa when ea=0.01 cross=last
meas tran tsb when eb=0.01 cross=last
meas tran tsc when ec=0.01 cross=last
let vddn = v(vddb)/vecmax(v(vddb))
meas tran t90 when vddn=0.9 rise=1
if tsa < 2.1u
  echo "startup: case (a) settling measure failed"
  let ok = 0
end
if tsb < 0
  echo "startup: case (b) settling measure failed"
  let ok = 0
end
if tsc < tc0
  echo "startup: case (c) settling measure failed"
  let ok = 0
end
if t90 < 0
  echo "startup: case (b) 90% VDD measure failed"
  let ok = 0
end
if tsa > 37u
  echo "startup: case (a) not settled before the final window"
  let ok = 0
end
if tsb > 37u
  echo "startup: case (b) not settled before the final window"
  let ok = 0
end
if tsc > 37u
  echo "startup: case (c) not settled before the final window"
  let ok = 0
end
if (ist < 0) | (istpd < 0)
  echo "startup: start-up current measure failed"
  let ok = 0
end
if ipd > 0.5
  echo "startup: power-down current measure failed"
  let ok = 0
end
if (bpd < 0) | (bdip < 0) | (bea < 0) | (beb < 0) | (bec < 0)
  echo "startup: BOK measure failed"
  let ok = 0
end
let bok_end_v = bea
if beb < bok_end_v
  let bok_end_v = beb
end
if bec < bok_end_v
  let bok_end_v = bec
end
if bpd > 0.1
  echo "startup: BOK at $&bpd V in power-down, not low"
  let ok = 0
end
if bdip > 0.1
  echo "startup: BOK at $&bdip V during the dip, not low"
  let ok = 0
end
if bok_end_v < vecmax(v(vddb)) - 0.1
  echo "startup: BOK at $&bok_end_v V at the end, not high"
  let ok = 0
end
if ok = 0
  quit 1
end

* figures
* settle_us is the largest of the three settling times; istart_na and istart_pd_na: start-up and BOK
* devices running (case a) and in power-down; ipd_na: the whole block in power-down; bok_pd_v and
* bok_dip_v: highest BOK in power-down and over the last 5 us of the dip; bok_end_v: lowest at the end
let settle_en_us = (tsa - 2u)*1e6
let settle_ramp_us = (tsb - t90)*1e6
if settle_ramp_us < 0
  let settle_ramp_us = 0
end
let settle_dip_us = (tsc - tc2)*1e6
if settle_dip_us < 0
  let settle_dip_us = 0
end
let settle_us = settle_en_us
if settle_ramp_us > settle_us
  let settle_us = settle_ramp_us
end
if settle_dip_us > settle_us
  let settle_us = settle_dip_us
end
let iu_ua = fa
let ibias_ua = -ib*1e6
let istart_na = ist*1e9
let istart_pd_na = istpd*1e9
let ipd_na = abs(ipd)*1e9
let bok_pd_v = bpd
let bok_dip_v = bdip
print settle_en_us settle_ramp_us settle_dip_us settle_us iu_ua ibias_ua istart_na istart_pd_na ipd_na bok_pd_v bok_dip_v bok_end_v
.endc
.end
