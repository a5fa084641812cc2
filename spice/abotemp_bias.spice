* abotemp_bias: beta-multiplier current reference on res_high_po with a watching start-up and the units' cascode bias
.subckt abotemp_bias_core VDD VSS ENA ENAB VBP VBC BOK VBD VBDF
* branch 1: unit replica into the composite diode (VBN)
XMP1 S1m VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror replica: same density and VSD as a unit
XMP1B S1 VBP S1m VDD sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series half of the same mirror: L = 20 + 10 um (the kit's bins stop at L = 20 um)
XMC1 VBN VBC S1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode replica: holds S1 at the unit's VSD
XMNC1 VBN VBN A1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt top of the composite diode: MN1 sees the same low VDS as MN2
XMN1 A1 VBN NS VSS sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1x of the pair; 40 um2 keeps its VT sigma at 0.54 mV (0.6% of dV)

* branch 2: unit replica, cascoded 8x device and R1
XMP2 S2m VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror replica: the units copy this device at equal VSD
XMP2B S2 VBP S2m VDD sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series half of the same mirror: L = 20 + 10 um (the kit's bins stop at L = 20 um)
XMC2 VBD VBC S2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode replica
XMNC2 VBD VBN A2 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode, 8x MNC1: keeps VBD (follows VDD) off the MN2 drain
XMN2 A2 VBN VR VSS sky130_fd_pr__nfet_01v8 W=32 L=10 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8x MN1 (K=8): dV about nVT ln8 plus moderate-inversion part
XR1 VR NS VSS sky130_fd_pr__res_high_po_0p35 l=180 $ sets Iu = dV/R1 (about 0.5 uA at tt 27 C); fold in layout

* follower: VBP = VBDF - VGS(MF)
* The follower lifts VBD high enough for the cascode MNC2, so the MN2 drain does not follow VDD
* (the nfet subthreshold output slope is about 1.5%/100 mV at any L). Its gate is a port of its
* own (VBDF) so that the stability bench can open the loop there.
XMF VDD VBDF VBP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, wide: low VGS so VBD stays below the replica cascode source at ff hot
XMN5 VBP VBN NS VSS sky130_fd_pr__nfet_01v8 W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower bias about 2 Iu: slews the 13 pF of mirror gates on VBP at start-up; its VDS follows VDD, which only moves VGS(MF)
XCC VBD VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ about 0.8 pF: dominant pole at VBD; 55 deg at a 280 kHz crossover with 13 pF on VBP (0.2 pF gave 26 deg); to VDD so VBP follows supply steps

* cascode bias: VBC = VDD - Iu x RC - VSG(MC3)
XRC VDD VC VSS sky130_fd_pr__res_high_po_0p35 l=1000 $ unit mirror VSD = Iu x RC; same resistor type as R1, so VSD = dV x RC/R1
XMC3 VBC VBC VC VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode replica at Iu: its VSG equals the unit cascode's
XMN4 VBC VBN NS VSS sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of MN1: about Iu into the VBC branch

* enable
* MEN alone joins NS to VSS. With ENA low, VBP and VBC sit at VDD, VBN at VSS and the injector
* is off, so neither a branch nor the start-up draws current.
XMEN NS ENA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ common source switch: a few mV at 2 uA, common to MN1 and R1 so it cancels; L=1 cuts off-leakage
XMPD1 VBP ENA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ power-down: VBP to VDD (minimal)
XMPD2 VBC ENA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ power-down: VBC to VDD (minimal)
XMPD3 VBN ENAB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ power-down: VBN to VSS (minimal)

* start-up
* K is high while the reference runs: MSK copies the unit mirror and stops at VSD = 0. Three
* watchers take K low whenever the reference is off, and each has VGS below zero while it runs.
* MW1 sees a supply dip (VBD emptied while the 3 pF of gates on VBN still hold it up), MW2 a
* reference that never started (VBP above VBN) and MW3 a follower left without drive (VBD below
* VBC); the last two act through J. K low turns on the injector into VBN. BOK follows K, so it
* stays low until the reference has restarted.
XMSK KM VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ running sense: unit-mirror copy at the unit's L = 20 + 10 um, about Iu/4
XMSKB K VBP KM VDD sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series half: a shorter copy conducts at a VBP where the units do not, and lifted K after a dip at ss -40 C
XMW1 K VBN VBD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt: on at 0.5 V at ss -40 C in a dip; running VBN - VBD is -0.06 V (ss -40 C, 1.6 V) to -0.54 V
XMW2 J VBN VBP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ running VBP - VBN is -0.46 V (ss -40 C) to +0.07 V (ff 125 C, 1.98 V); body at VDD raises its VT there
XMW3 J VBD VBC VBC sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ running VBC - VBD is -0.42..-0.45 V at every corner; lvt in a well on VBC: no body effect, on at 0.5 V at ss -40 C
XMJD J VBD JN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt: clears J only while VBD drives the follower (about 0.75 V or more running); off below 0.2 V
XMJN JN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ and while VBN drives the NMOS side; L=8 weak, so a watcher at low drive still lifts J
XMKJ K J VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt: J rises only to VBC or VBP
XMKD K ENAB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ power-down: K low (minimal)
XMSI VBN G VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ injector: 1.6..4.3 uA at full VSG, about 1 V/us on VBN; VSG = 0 while running

* logic on VDD: G = not (KB and ENA), BOK = K and ENA
XMIP KB K VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=1: little crowbar current while K moves slowly
XMIN KB K VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=1: as MIP
XMGP1 G KB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 throughout the logic: minimum L leaked 6 nA at ff 125 C
XMGP2 G ENA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimal
XMGN1 G KB GN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimal
XMGN2 GN ENA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimal
XMOP1 BO1 KB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair: twice the nfet width
XMOP2 BOK ENAB BO1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as MOP1
XMON1 BOK KB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimal: BOK drives one gate
XMON2 BOK ENAB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimal
.ends abotemp_bias_core

* the loop closed at the follower's gate
.subckt abotemp_bias VDD VSS ENA ENAB VBP VBC BOK
XCORE VDD VSS ENA ENAB VBP VBC BOK VBD VBD abotemp_bias_core
.ends abotemp_bias
