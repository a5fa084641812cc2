* startup: abotemp_bias settling from ENA rising (a) and from a 10 us VDD ramp with ENA tied high (b)
* Two copies of the same circuit in one deck, one per case (separate instances, separate supplies).
* Load per copy: 16 separate unit replicas (pfet_01v8 W=4 L=20+10 series mirror + pfet_01v8_lvt W=2 L=4
* cascode) with drains on one node held at 0.9 V, plus estimated wire load on VBP and VBC.
* Units have their own supply source, so I(VDD) of the bias excludes them.
* Prints: settle_en_us, settle_vdd_us, settle_us, iu_ua, ibias_ua, istart_na, and ipd_na
* (bias current with ENA low, case a before the edge).
* A figure is printed only if its measures succeeded and the final unit current is plausible
* (0.15..1.5 uA); otherwise the deck says why and exits with code 1. One exception: if the
* current measures succeeded and the reference never started (under 0.15 uA at the end of the
* 40 us run), it prints settle_us = 40, the run's length, as a lower bound (a failing figure).

.param tr_vdd=10u
* gear: trapezoidal integration left a 2-4% false step in the unit current at breakpoints (ff_hot)
.option method=gear

* ---- case (a): VDD at {vdd} from t=0, ENA rises at 2 us ----
Vdda vdda 0 {vdd}
Vddua vddua 0 {vdd}
Vena ena_a 0 pwl(0 0 2u 0 2.01u {vdd})
Venab enab_a 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Xba vdda 0 ena_a enab_a vbp_a vbc_a abotemp_bias
* estimated wire load: about 400 um of route to and across the unit array, 0.2 fF/um
Cwpa vbp_a 0 80f
Cwca vbc_a 0 80f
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

* ---- case (b): VDD ramps 0 -> {vdd} over 10 us, ENA tied to VDD ----
Vddb vddb 0 pwl(0 0 {tr_vdd} {vdd})
Vddub vddub 0 pwl(0 0 {tr_vdd} {vdd})
Xbb vddb 0 vddb 0 vbp_b vbc_b abotemp_bias
* estimated wire load (as in case a)
Cwpb vbp_b 0 80f
Cwcb vbc_b 0 80f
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

* one unit replica: the two current-carrying devices of abotemp_unit (switches left out)
.subckt unitrep D VBP VBC VDD
XM1 Sm VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1B S VBP Sm VDD sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series half of the same mirror: L = 20 + 10 um (the kit's bins stop at L = 20 um)
XM2 D VBC S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends unitrep

.save i(Vla) i(Vlb) i(Vdda) v(vddb)
* start-up branch of case (a): injection MS3, clearing MS2, arming MND2
.save @m.xba.xms3.msky130_fd_pr__pfet_01v8[id] @m.xba.xms2.msky130_fd_pr__pfet_01v8[id] @m.xba.xmnd2.msky130_fd_pr__nfet_01v8[id]
.control
tran 20n 40u 0 50n
* mean unit current in uA
let iua = i(Vla)/16*1e6
let iub = -i(Vlb)/16*1e6
let ok = 1
* final values: mean of the last 2 us
let fa = -1
let fb = -1
let ib = -1
meas tran fa avg iua from=38u to=40u
meas tran fb avg iub from=38u to=40u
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
if ok = 0
  if (fa ge 0) & (fb ge 0) & (fa lt 1.5) & (fb lt 1.5)
    echo "startup: the reference did not start within the 40 us run; settle_us is the run's length, a lower bound"
    echo "settle_us = 40"
    quit 0
  end
  quit 1
end
* start-up branch current at the end (case a)
let isu = abs(@m.xba.xms3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xba.xms2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xba.xmnd2.msky130_fd_pr__nfet_01v8[id])
let ist = -1
meas tran ist avg isu from=38u to=40u
* relative error to the final value; the last 1% crossing is the settling instant
let ea = abs(iua/fa - 1)
let eb = abs(iub/fb - 1)
let tsa = -1
let tsb = -1
let t90 = -1
meas tran tsa when ea=0.01 cross=last
meas tran tsb when eb=0.01 cross=last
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
if ist < 0
  echo "startup: start-up branch current measure failed"
  let ok = 0
end
if ipd > 0.5
  echo "startup: power-down current measure failed"
  let ok = 0
end
if ok = 0
  quit 1
end
let settle_en_us = (tsa - 2u)*1e6
let settle_vdd_us = (tsb - t90)*1e6
if settle_vdd_us < 0
  let settle_vdd_us = 0
end
let settle_us = settle_en_us
if settle_vdd_us > settle_us
  let settle_us = settle_vdd_us
end
let iu_ua = fa
let ibias_ua = -ib*1e6
let istart_na = ist*1e9
let ipd_na = abs(ipd)*1e9
print settle_en_us settle_vdd_us settle_us iu_ua ibias_ua istart_na ipd_na
.endc
.end
