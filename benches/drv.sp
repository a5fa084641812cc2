* drv: abotemp_drv alone at both opposite-end supply pairs (VDD 1.98 / VDDD 1.62, VDD 1.62 / VDDD 1.98)
* Prints ls_delay_ns (worst level-shifter delay, VDDD input 50% to VDD output 50%), margin_ns (least time
* from the selector lines reaching their off level, SPx below 10% and SPxB above 90% of VDD, to the first
* move of a steering or crossbar gate, 10% of VDD away from its old level), mbb_ok (1 if no steering or
* crossbar pair was ever off together, both gates above 35% of VDD), state_ok (every output within 50 mV of
* its rail in two DC states with static inputs, the first solved from every latch's wrong state, and at
* the end of the stepped transient) and pd_ok (the power-down set
* with EN low and with VDDD at 0, ENS low with VDD at 0). Also ileak_vdd_ua: the DC current into VDD with EN
* low (power-down) at VDD 1.98 V, VDDD 1.62 V, magnitude, in uA (the pd_current row's share of DRV). Supplies
* are set here, not from the corner's vdd.
* A figure is printed only if every measure behind it succeeded.
.param vh = 1.98 vl = 1.62
VVDD VDD 0 {vh}
VVDDD VDDD 0 {vl}
* controls: 0/1 waveforms scaled by VDDD (SEQ's outputs on VDDD), edges of 0.5 ns
VEN cEN 0 dc 1
BEN EN 0 V = v(VDDD) * v(cEN)
VLO0 cLO0 0 dc 1 pwl(0 1 600n 1 600.5n 0)
BLO0 LO0 0 V = v(VDDD) * v(cLO0)
VLO1 cLO1 0 dc 0 pwl(0 0 600n 0 600.5n 1 1600n 1 1600.5n 0)
BLO1 LO1 0 V = v(VDDD) * v(cLO1)
VLO2 cLO2 0 dc 0 pwl(0 0 1600n 0 1600.5n 1)
BLO2 LO2 0 V = v(VDDD) * v(cLO2)
VLO3 cLO3 0 dc 0
BLO3 LO3 0 V = v(VDDD) * v(cLO3)
VLO4 cLO4 0 dc 0
BLO4 LO4 0 V = v(VDDD) * v(cLO4)
VLO5 cLO5 0 dc 0
BLO5 LO5 0 V = v(VDDD) * v(cLO5)
VLO6 cLO6 0 dc 0
BLO6 LO6 0 V = v(VDDD) * v(cLO6)
VLO7 cLO7 0 dc 0
BLO7 LO7 0 V = v(VDDD) * v(cLO7)
VLO8 cLO8 0 dc 0
BLO8 LO8 0 V = v(VDDD) * v(cLO8)
VLO9 cLO9 0 dc 0
BLO9 LO9 0 V = v(VDDD) * v(cLO9)
VLO10 cLO10 0 dc 0
BLO10 LO10 0 V = v(VDDD) * v(cLO10)
VLO11 cLO11 0 dc 0
BLO11 LO11 0 V = v(VDDD) * v(cLO11)
VLO12 cLO12 0 dc 0
BLO12 LO12 0 V = v(VDDD) * v(cLO12)
VLO13 cLO13 0 dc 0
BLO13 LO13 0 V = v(VDDD) * v(cLO13)
VLO14 cLO14 0 dc 0
BLO14 LO14 0 V = v(VDDD) * v(cLO14)
VLO15 cLO15 0 dc 0
BLO15 LO15 0 V = v(VDDD) * v(cLO15)
VSWAP cSWAP 0 dc 0 pwl(0 0 100n 0 100.5n 1 600n 1 600.5n 0 1100n 0 1100.5n 1 1600n 1 1600.5n 0)
BSWAP SWAP 0 V = v(VDDD) * v(cSWAP)
VSEL3 cSEL3 0 dc 0 pwl(0 0 350n 0 350.5n 1 600n 1 600.5n 0 1350n 0 1350.5n 1 1600n 1 1600.5n 0)
BSEL3 SEL3 0 V = v(VDDD) * v(cSEL3)
VSEL2 cSEL2 0 dc 1 pwl(0 1 100n 1 100.5n 0 850n 0 850.5n 1 1100n 1 1100.5n 0 1850n 0 1850.5n 1)
BSEL2 SEL2 0 V = v(VDDD) * v(cSEL2)
VSEL1 cSEL1 0 dc 1 pwl(0 1 100n 1 100.5n 0 850n 0 850.5n 1 1100n 1 1100.5n 0 1850n 0 1850.5n 1)
BSEL1 SEL1 0 V = v(VDDD) * v(cSEL1)
VSEL0 cSEL0 0 dc 0 pwl(0 0 350n 0 350.5n 1 600n 1 600.5n 0 1350n 0 1350.5n 1 1600n 1 1600.5n 0)
BSEL0 SEL0 0 V = v(VDDD) * v(cSEL0)
VBYP cBYP 0 dc 1
BBYP BYP 0 V = v(VDDD) * v(cBYP)
VPDS cPDS 0 dc 0
BPDS PDS 0 V = v(VDDD) * v(cPDS)
* DC uniqueness: every latch (each level shifter's x/xb, the ENA latch) starts from its WRONG state for the
* first DC state below; a DC state that still lands on the right rails has no second solution there
.nodeset v(xdut.xlsel3.xb)=0 v(xdut.xlsel3.x)=1.8
.nodeset v(xdut.xlsel2.xb)=1.8 v(xdut.xlsel2.x)=0
.nodeset v(xdut.xlsel1.xb)=1.8 v(xdut.xlsel1.x)=0
.nodeset v(xdut.xlsel0.xb)=0 v(xdut.xlsel0.x)=1.8
.nodeset v(xdut.xlbyp.xb)=1.8 v(xdut.xlbyp.x)=0
.nodeset v(xdut.xlpds.xb)=0 v(xdut.xlpds.x)=1.8
.nodeset v(xdut.xlswap.xb)=0 v(xdut.xlswap.x)=1.8
.nodeset v(xdut.xllo0.xb)=1.8 v(xdut.xllo0.x)=0
.nodeset v(xdut.xllo1.xb)=0 v(xdut.xllo1.x)=1.8
.nodeset v(xdut.xllo2.xb)=0 v(xdut.xllo2.x)=1.8
.nodeset v(xdut.xllo3.xb)=0 v(xdut.xllo3.x)=1.8
.nodeset v(xdut.xllo4.xb)=0 v(xdut.xllo4.x)=1.8
.nodeset v(xdut.xllo5.xb)=0 v(xdut.xllo5.x)=1.8
.nodeset v(xdut.xllo6.xb)=0 v(xdut.xllo6.x)=1.8
.nodeset v(xdut.xllo7.xb)=0 v(xdut.xllo7.x)=1.8
.nodeset v(xdut.xllo8.xb)=0 v(xdut.xllo8.x)=1.8
.nodeset v(xdut.xllo9.xb)=0 v(xdut.xllo9.x)=1.8
.nodeset v(xdut.xllo10.xb)=0 v(xdut.xllo10.x)=1.8
.nodeset v(xdut.xllo11.xb)=0 v(xdut.xllo11.x)=1.8
.nodeset v(xdut.xllo12.xb)=0 v(xdut.xllo12.x)=1.8
.nodeset v(xdut.xllo13.xb)=0 v(xdut.xllo13.x)=1.8
.nodeset v(xdut.xllo14.xb)=0 v(xdut.xllo14.x)=1.8
.nodeset v(xdut.xllo15.xb)=0 v(xdut.xllo15.x)=1.8
.nodeset v(xdut.ea)=0 v(xdut.eab)=1.8
XDUT VDD VDDD VSS EN LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9 LO10 LO11 LO12 LO13 LO14 LO15 SWAP SEL3 SEL2 SEL1 SEL0 BYP PDS GL0 GL1 GL2 GL3 GL4 GL5 GL6 GL7 GL8 GL9 GL10 GL11 GL12 GL13 GL14 GL15 GH0 GH1 GH2 GH3 GH4 GH5 GH6 GH7 GH8 GH9 GH10 GH11 GH12 GH13 GH14 GH15 GLA GLB GHA GHB SPA SPAB SPB SPBB SNA SNAB SNB SNBB FBYP FBYPB ENA ENAB PD ENS abotemp_drv
VVSS VSS 0 0
* loads as in the core, estimates until the blocks are drawn: unit steering gate 2 fF, crossbar gate 10 fF,
* selector TG gate 10 fF, bypass gate 20 fF, ENA/ENAB 50 fF (bias and every NAND), PD 10 fF, ENS 10 fF (SEQ)
CGL0 GL0 0 2f
CGL1 GL1 0 2f
CGL2 GL2 0 2f
CGL3 GL3 0 2f
CGL4 GL4 0 2f
CGL5 GL5 0 2f
CGL6 GL6 0 2f
CGL7 GL7 0 2f
CGL8 GL8 0 2f
CGL9 GL9 0 2f
CGL10 GL10 0 2f
CGL11 GL11 0 2f
CGL12 GL12 0 2f
CGL13 GL13 0 2f
CGL14 GL14 0 2f
CGL15 GL15 0 2f
CGH0 GH0 0 2f
CGH1 GH1 0 2f
CGH2 GH2 0 2f
CGH3 GH3 0 2f
CGH4 GH4 0 2f
CGH5 GH5 0 2f
CGH6 GH6 0 2f
CGH7 GH7 0 2f
CGH8 GH8 0 2f
CGH9 GH9 0 2f
CGH10 GH10 0 2f
CGH11 GH11 0 2f
CGH12 GH12 0 2f
CGH13 GH13 0 2f
CGH14 GH14 0 2f
CGH15 GH15 0 2f
CGLA GLA 0 10f
CGLB GLB 0 10f
CGHA GHA 0 10f
CGHB GHB 0 10f
CSPA SPA 0 10f
CSPAB SPAB 0 10f
CSPB SPB 0 10f
CSPBB SPBB 0 10f
CSNA SNA 0 10f
CSNAB SNAB 0 10f
CSNB SNB 0 10f
CSNBB SNBB 0 10f
CFBYP FBYP 0 20f
CFBYPB FBYPB 0 20f
CENA ENA 0 50f
CENAB ENAB 0 50f
CPD PD 0 10f
CENS ENS 0 10f
.control
* flags and worst figures live in shell variables: vectors belong to one analysis' plot
set vhs = ( 1.98 1.62 )
set lsw = 0
set mgw = 1
set mbbw = 0
set stok = 1
set pdok = 1
set lsok = 1
set mgok = 1
set ilkok = 0
foreach vh $vhs
  if $vh = 1.62
    alterparam vh = 1.62
    alterparam vl = 1.98
    reset
    set vl = 1.98
  else
    set vl = 1.62
  end
  let h10 = 0.1 * $vh
  set h10 = "$&h10"
  let h90 = 0.9 * $vh
  set h90 = "$&h90"
  let h50 = 0.5 * $vh
  set h50 = "$&h50"
  let l50 = 0.5 * $vl
  set l50 = "$&l50"
  * ---- DC state with static inputs: every output within 50 mV of its rail ----
  op
  foreach n GH0 GL1 GL2 GL3 GL4 GL5 GL6 GL7 GL8 GL9 GL10 GL11 GL12 GL13 GL14 GL15 GLB GHA SPAB SPB SNA SNBB FBYP ENA
    if abs(v($n) - $vh) > 0.05
      set stok = 0
      echo "state: $n off its rail in DC at VDD $vh"
    end
  end
  foreach n GL0 GH1 GH2 GH3 GH4 GH5 GH6 GH7 GH8 GH9 GH10 GH11 GH12 GH13 GH14 GH15 GLA GHB SPA SPBB SNAB SNB FBYPB ENAB PD
    if abs(v($n)) > 0.05
      set stok = 0
      echo "state: $n off its rail in DC at VDD $vh"
    end
  end
  let iqa = abs(i(vvdd)) * 1e9
  let iqd = abs(i(vvddd)) * 1e9
  echo "static current in DC at VDD $vh, VDDD $vl: I(VDD) $&iqa nA, I(VDDD) $&iqd nA (leakage only)"
  if abs(v(ENS) - $vl) > 0.05
    set stok = 0
  end
  * ---- second DC state: every level shifter but LO2..15 at its other level ----
  alter vSWAP dc=1
  alter vLO0 dc=0
  alter vLO1 dc=1
  alter vSEL3 dc=1
  alter vSEL2 dc=0
  alter vSEL1 dc=0
  alter vSEL0 dc=1
  alter vBYP dc=0
  alter vPDS dc=1
  op
  foreach n GL0 GL2 GL3 GL4 GL5 GL6 GL7 GL8 GL9 GL10 GL11 GL12 GL13 GL14 GL15 GH1 GLA GHB SPA SPBB SNAB SNB FBYPB PD ENA
    if abs(v($n) - $vh) > 0.05
      set stok = 0
      echo "state: $n off its rail in the second DC state at VDD $vh"
    end
  end
  foreach n GH0 GH2 GH3 GH4 GH5 GH6 GH7 GH8 GH9 GH10 GH11 GH12 GH13 GH14 GH15 GL1 GLB GHA SPAB SPB SNA SNBB FBYP ENAB
    if abs(v($n)) > 0.05
      set stok = 0
      echo "state: $n off its rail in the second DC state at VDD $vh"
    end
  end
  alter vSWAP dc=0
  alter vLO0 dc=1
  alter vLO1 dc=0
  alter vSEL3 dc=0
  alter vSEL2 dc=1
  alter vSEL1 dc=1
  alter vSEL0 dc=0
  alter vBYP dc=1
  alter vPDS dc=0
  * ---- stepped transient, 4 rising and 4 falling edges of the 2 MHz clock ----
  tran 0.5n 2000n
  let nend = length(time) - 1
  foreach n GL0 GL1 GH2 GL3 GL4 GL5 GL6 GL7 GL8 GL9 GL10 GL11 GL12 GL13 GL14 GL15 GLB GHA SPAB SPB SNA SNBB FBYP ENA
    let vv = v($n)
    if abs(vv[nend] - $vh) > 0.05
      set stok = 0
      echo "state: $n off its rail at the end of the transient at VDD $vh"
    end
  end
  foreach n GH0 GH1 GL2 GH3 GH4 GH5 GH6 GH7 GH8 GH9 GH10 GH11 GH12 GH13 GH14 GH15 GLA GHB SPA SPBB SNAB SNB FBYPB ENAB PD
    let vv = v($n)
    if abs(vv[nend]) > 0.05
      set stok = 0
      echo "state: $n off its rail at the end of the transient at VDD $vh"
    end
  end
  * ---- level-shifter delays: VDDD input 50% to the shifter's VDD output 50% (a fast shifter may lead the
  * slow input's midpoint: a negative delay is real; the sentinel 1 s marks a failed measure) ----
  let d0 = 1
  meas tran d0 trig v(SWAP) val=$l50 td=95n rise=1 targ v(xdut.swaph) val=$h50 td=95n rise=1
  if d0 > 0.5
    set lsok = 0
  else
    if d0 > $lsw
      set lsw = "$&d0"
    end
  end
  let d1 = 1
  meas tran d1 trig v(SWAP) val=$l50 td=595n fall=1 targ v(xdut.swaph) val=$h50 td=595n fall=1
  if d1 > 0.5
    set lsok = 0
  else
    if d1 > $lsw
      set lsw = "$&d1"
    end
  end
  let d2 = 1
  meas tran d2 trig v(LO1) val=$l50 td=595n rise=1 targ v(xdut.lo1h) val=$h50 td=595n rise=1
  if d2 > 0.5
    set lsok = 0
  else
    if d2 > $lsw
      set lsw = "$&d2"
    end
  end
  let d3 = 1
  meas tran d3 trig v(LO1) val=$l50 td=1595n fall=1 targ v(xdut.lo1h) val=$h50 td=1595n fall=1
  if d3 > 0.5
    set lsok = 0
  else
    if d3 > $lsw
      set lsw = "$&d3"
    end
  end
  let d4 = 1
  meas tran d4 trig v(SEL3) val=$l50 td=345n rise=1 targ v(xdut.sel3h) val=$h50 td=345n rise=1
  if d4 > 0.5
    set lsok = 0
  else
    if d4 > $lsw
      set lsw = "$&d4"
    end
  end
  let d5 = 1
  meas tran d5 trig v(SEL3) val=$l50 td=595n fall=1 targ v(xdut.sel3h) val=$h50 td=595n fall=1
  if d5 > 0.5
    set lsok = 0
  else
    if d5 > $lsw
      set lsw = "$&d5"
    end
  end
  let d6 = 1
  meas tran d6 trig v(SEL2) val=$l50 td=95n fall=1 targ v(xdut.sel2h) val=$h50 td=95n fall=1
  if d6 > 0.5
    set lsok = 0
  else
    if d6 > $lsw
      set lsw = "$&d6"
    end
  end
  let d7 = 1
  meas tran d7 trig v(SEL2) val=$l50 td=845n rise=1 targ v(xdut.sel2h) val=$h50 td=845n rise=1
  if d7 > 0.5
    set lsok = 0
  else
    if d7 > $lsw
      set lsw = "$&d7"
    end
  end
  * ---- margin: selector lines off (SPx below 10%, SPxB above 90% of VDD) to the first steering move ----
  let topen = 0
  let tmove = 1
  let s = -1
  meas tran s when v(SPB)=$h10 fall=1 td=100n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(SNA)=$h10 fall=1 td=100n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(SPBB)=$h90 rise=1 td=100n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(SNAB)=$h90 rise=1 td=100n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(GLA)=$h10 cross=1 td=100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GLA)=$h90 cross=1 td=100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GLB)=$h10 cross=1 td=100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GLB)=$h90 cross=1 td=100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHA)=$h10 cross=1 td=100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHA)=$h90 cross=1 td=100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHB)=$h10 cross=1 td=100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHB)=$h90 cross=1 td=100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  if tmove > 0.5
    set mgok = 0
  end
  let mg = tmove - topen
  echo "edge 100 ns at VDD $vh: selector off at $&topen, first gate move at $&tmove"
  if mg < $mgw
    set mgw = "$&mg"
  end
  let topen = 0
  let tmove = 1
  let s = -1
  meas tran s when v(SPA)=$h10 fall=1 td=600n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(SNB)=$h10 fall=1 td=600n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(SPAB)=$h90 rise=1 td=600n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(SNBB)=$h90 rise=1 td=600n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(GLA)=$h10 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GLA)=$h90 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GLB)=$h10 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GLB)=$h90 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHA)=$h10 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHA)=$h90 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHB)=$h10 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHB)=$h90 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GL0)=$h10 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GL0)=$h90 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GH0)=$h10 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GH0)=$h90 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GL1)=$h10 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GL1)=$h90 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GH1)=$h10 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GH1)=$h90 cross=1 td=600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  if tmove > 0.5
    set mgok = 0
  end
  let mg = tmove - topen
  echo "edge 600 ns at VDD $vh: selector off at $&topen, first gate move at $&tmove"
  if mg < $mgw
    set mgw = "$&mg"
  end
  let topen = 0
  let tmove = 1
  let s = -1
  meas tran s when v(SPB)=$h10 fall=1 td=1100n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(SNA)=$h10 fall=1 td=1100n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(SPBB)=$h90 rise=1 td=1100n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(SNAB)=$h90 rise=1 td=1100n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(GLA)=$h10 cross=1 td=1100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GLA)=$h90 cross=1 td=1100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GLB)=$h10 cross=1 td=1100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GLB)=$h90 cross=1 td=1100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHA)=$h10 cross=1 td=1100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHA)=$h90 cross=1 td=1100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHB)=$h10 cross=1 td=1100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHB)=$h90 cross=1 td=1100n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  if tmove > 0.5
    set mgok = 0
  end
  let mg = tmove - topen
  echo "edge 1100 ns at VDD $vh: selector off at $&topen, first gate move at $&tmove"
  if mg < $mgw
    set mgw = "$&mg"
  end
  let topen = 0
  let tmove = 1
  let s = -1
  meas tran s when v(SPA)=$h10 fall=1 td=1600n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(SNB)=$h10 fall=1 td=1600n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(SPAB)=$h90 rise=1 td=1600n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(SNBB)=$h90 rise=1 td=1600n
  if s < 0
    set mgok = 0
  end
  if s > topen
    let topen = s
  end
  let s = -1
  meas tran s when v(GLA)=$h10 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GLA)=$h90 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GLB)=$h10 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GLB)=$h90 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHA)=$h10 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHA)=$h90 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHB)=$h10 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GHB)=$h90 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GL1)=$h10 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GL1)=$h90 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GH1)=$h10 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GH1)=$h90 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GL2)=$h10 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GL2)=$h90 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GH2)=$h10 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  let s = -1
  meas tran s when v(GH2)=$h90 cross=1 td=1600n
  if s < 0
    let s = 1
  end
  if s < tmove
    let tmove = s
  end
  if tmove > 0.5
    set mgok = 0
  end
  let mg = tmove - topen
  echo "edge 1600 ns at VDD $vh: selector off at $&topen, first gate move at $&tmove"
  if mg < $mgw
    set mgw = "$&mg"
  end
  * ---- make-before-break: worst level at which both gates of a pair stand together ----
  let n0 = 20
  let both = (v(GLA) + v(GLB) - abs(v(GLA) - v(GLB))) / 2
  let bm = vecmax(both[n0,nend]) / $vh
  if bm > $mbbw
    set mbbw = "$&bm"
  end
  let both = (v(GHA) + v(GHB) - abs(v(GHA) - v(GHB))) / 2
  let bm = vecmax(both[n0,nend]) / $vh
  if bm > $mbbw
    set mbbw = "$&bm"
  end
  let both = (v(GL0) + v(GH0) - abs(v(GL0) - v(GH0))) / 2
  let bm = vecmax(both[n0,nend]) / $vh
  if bm > $mbbw
    set mbbw = "$&bm"
  end
  let both = (v(GL1) + v(GH1) - abs(v(GL1) - v(GH1))) / 2
  let bm = vecmax(both[n0,nend]) / $vh
  if bm > $mbbw
    set mbbw = "$&bm"
  end
  let both = (v(GL2) + v(GH2) - abs(v(GL2) - v(GH2))) / 2
  let bm = vecmax(both[n0,nend]) / $vh
  if bm > $mbbw
    set mbbw = "$&bm"
  end
  * ---- power-down set: EN low; then VDDD at 0 with EN high; then VDD at 0 (ENS only) ----
  foreach case en vddd
    set ilkcase = 0
    if $case = en
      alter vEN dc=0
      set ilkcase = 1
    else
      alter vEN dc=1
      alter vvddd dc=0
    end
    op
    if $ilkcase = 1
      let ilk = abs(i(vvdd)) * 1e6
      let ilkd = abs(i(vvddd)) * 1e9
      echo "leakage in power-down (EN low) at VDD $vh, VDDD $vl: I(VDD) $&ilk uA, I(VDDD) $&ilkd nA"
      if $vh = 1.98
        set ilkv = "$&ilk"
        set ilkok = 1
      end
    end
    foreach n SPA SPB SNA SNB FBYP PD ENAB
      if abs(v($n) - $vh) > 0.05
        set pdok = 0
        echo "pd: $n off its rail, $case case, VDD $vh"
      end
    end
    foreach n SPAB SPBB SNAB SNBB FBYPB ENA ENS
      if abs(v($n)) > 0.05
        set pdok = 0
        echo "pd: $n off its rail, $case case, VDD $vh"
      end
    end
  end
  alter vvddd dc=$vl
  alter vvdd dc=0
  op
  if abs(v(ENS)) > 0.05
    set pdok = 0
    echo "pd: ENS high with VDD at 0, VDDD $vl"
  end
  alter vvdd dc=$vh
  alter vEN dc=1
end
* ---- figures: none from a failed measure ----
if $lsok = 1
  let ls_delay_ns = $lsw * 1e9
  print ls_delay_ns
end
if $mgok = 1
  let margin_ns = $mgw * 1e9
  print margin_ns
end
if $mgok = 1
  if $mbbw > 0.35
    let mbb_ok = 0
  else
    let mbb_ok = 1
  end
  print mbb_ok
end
let state_ok = $stok
print state_ok
let pd_ok = $pdok
print pd_ok
if $ilkok = 1
  let ileak_vdd_ua = $ilkv
  print ileak_vdd_ua
end
let mbb_worst = $mbbw
print mbb_worst
.endc
.end
