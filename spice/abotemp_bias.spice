* abotemp_bias: beta-multiplier current reference on res_high_po with a self-disabling
* start-up and a wide-swing cascode bias for the 16 current units.
* Ports: VDD VSS ENA ENAB VBP VBC
*   VBP: gate of the unit mirrors (two pfet_01v8 W=4 in series, L=20 and L=10, source VDD)
*   VBC: gate of the unit cascodes (pfet_01v8_lvt W=2 L=4)
*   ENA high (ENAB low) = on. ENA low: VBP, VBC at VDD, no current in any branch.
* Iu = dV/R1 with dV = VGS(MN1) - VGS(MN2), MN2 eight times MN1 (weak/moderate inversion).
* The reference's PMOS side is two unit replicas (same mirror and cascode as a unit), so
* the units copy branch 2 at the same VSD. Branch 2 drives VBP through the follower MF,
* which lifts the MN2 drain (node VBD) high enough for the cascode MNC2: the MN2 drain
* then does not follow VDD (nfet subthreshold output slope is about 1.5%/100 mV, L-independent).
* Unit mirror VSD = I(MN4) x RC (a unit replica MC3 makes the cascode VSG).
.subckt abotemp_bias VDD VSS ENA ENAB VBP VBC
* --- branch 1: unit replica into the NMOS composite diode (sets VBN) ---
XMP1 S1m VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror replica: same density and VSD as a unit
XMP1B S1 VBP S1m VDD sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series half of the same mirror: L = 20 + 10 um (the kit's bins stop at L = 20 um)
XMC1 VBN VBC S1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode replica: holds S1 at the unit's VSD
XMNC1 VBN VBN A1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt top of the composite diode: MN1 sees the same low VDS as MN2
XMN1 A1 VBN NS VSS sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1x of the pair; 40 um2 keeps its VT sigma at 0.54 mV (0.6% of dV)
* --- branch 2: unit replica, cascoded 8x device with R1 ---
XMP2 S2m VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror replica: the units copy this device at equal VSD
XMP2B S2 VBP S2m VDD sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series half of the same mirror: L = 20 + 10 um (the kit's bins stop at L = 20 um)
XMC2 VBD VBC S2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode replica
XMNC2 VBD VBN A2 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode, 8x MNC1: keeps VBD (follows VDD) off the MN2 drain
XMN2 A2 VBN VR VSS sky130_fd_pr__nfet_01v8 W=32 L=10 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8x MN1 (K=8): dV about nVT ln8 plus moderate-inversion part
XR1 VR NS VSS sky130_fd_pr__res_high_po_0p35 l=180 $ sets Iu = dV/R1 (about 0.5 uA at tt 27 C); fold in layout
* --- follower: VBP = VBD - VGS(MF) ---
XMF VDD VBD VBP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, wide: low VGS so VBD stays below the replica cascode source at ff hot
XMN5 VBP VBN NS VSS sky130_fd_pr__nfet_01v8 W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower bias about 2 Iu: slews the 1.6 pF on VBP at start-up; its VDS follows VDD, which only moves VGS(MF)
XCC VBD VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.2 pF: dominant pole at VBD for the loop through MF and the VBP load; to VDD so VBP follows supply steps
* --- cascode bias: VBC = VDD - I(MN4) x RC - VSG(MC3) ---
XRC VDD VC VSS sky130_fd_pr__res_high_po_0p35 l=1000 $ unit mirror VSD = Iu x RC; same resistor type as R1, so VSD = dV x RC/R1
XMC3 VBC VBC VC VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode replica at Iu: its VSG equals the unit cascode's
XMN4 VBC VBN NS VSS sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of MN1: about Iu into the VBC branch
* --- enable / power-down ---
* Every NMOS source is on NS and MEN alone joins NS to VSS: with ENA low there is no path to
* VSS, so the armed start-up (XL low, MS3 on) draws nothing; VBN and NS float up to VDD.
XMEN NS ENA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ common source switch: a few mV at 2 uA, common to MN1 and R1 so it cancels; L=1 cuts off-leakage
XMPD1 VBP ENA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ power-down: VBP to VDD (minimal)
XMPD2 VBC ENA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ power-down: VBC to VDD (minimal)
* --- start-up: XL low, MS3 feeds VBN (every NMOS on: VBP, VBC, VBD pulled down, the loop comes
* to its operating point from above); once VBP is down, MS2 lifts XL to VDD: MS3 and MS2 carry
* no current while running. XL is re-armed only by ENA low (MND2) or by a
* VDD ramp from 0 (CX) ---
XMND2 XL ENAB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ arms start-up: XL to VSS while off (minimal)
XCX XL VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 200 fF: holds XL low through a VDD ramp with ENA tied high (beats MS3's gate coupling)
XMS2 XL VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears start-up: unit-mirror copy, about Iu/2 at the operating VBP, XL up in about 1 us
XMS3 VBN XL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ injection into VBN, a few uA at full VSG; off (VSG=0) once XL=VDD
.ends abotemp_bias
