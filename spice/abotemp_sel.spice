* abotemp_sel: blanked track-and-hold selector of the emitter voltages (design review R3).
* Ports: VDD VSS EA EB XP XN SPA SPAB SPB SPBB SNA SNAB SNB SNBB PD
* TG EA->XP on when SPA high (SPAB its complement), EB->XP on SPB, EA->XN on SNA,
* EB->XN on SNB. Signal level 0.55 V (125 C) .. 0.87 V (-40 C).
* Switch flavours (R6: 0.15 V or more above threshold at ss, -40 C, 1.62 V): there the
* signal is 0.78..0.84 V, and the nfet (gate 1.62 V, body at VSS) is at or below threshold
* (-59 mV at 0.83 V, simulated), so the pfet carries the cold end: lvt with its n-well tied
* to its emitter side (EA or EB), VSB = 0, overdrive about 0.25 V. With the well at VDD it
* had 145 mV (high branch) and 81 mV (low branch) only. The nfet (lvt) carries the hot end
* (0.43..0.55 V). An off pfet's hold-side junction sees at most the 70..90 mV EA-EB
* difference forward: at 0.29 um2, pA at 125 C, nV on 2 pF in a hold phase.
* The dummy pfets have their wells on their own hold node, like the switch's VSB = 0, so
* their channel charge tracks the switch's.
* Sizes: minimum L for speed and the least channel charge. nfet W=1; pfet W=2, since it
* alone conducts at ss -40 C: with W=1 its 15 kOhm gave the high branch (re 3.5 kOhm) a
* 39 ns track time constant and 0.37% left after 250 ns; W=2 keeps it near 20 ns. The low
* branch (re about 52 kOhm for 0.5 uA in two PNPs) sets its own 80..100 ns with the 2 pF:
* steady-state steps there are a few mV and the tracking is linear, so the average is kept.
* Channel charge about 1..2 fC, about 1 mV on 2 pF before the dummies.
.subckt abotemp_sel VDD VSS EA EB XP XN SPA SPAB SPB SPBB SNA SNAB SNB SNBB PD
* --- EA -> XP
XNPA XP SPA EA VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPA XP SPAB EA EA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-size dummies on the hold side, opposite gates: take back the half of the channel
* charge that the switch dumps on XP when it opens
XNPAD XP SPAB XP VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPPAD XP SPA XP XP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- EB -> XP
XNPB XP SPB EB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPB XP SPBB EB EB sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPBD XP SPBB XP VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPPBD XP SPB XP XP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- EA -> XN
XNNA XN SNA EA VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPNA XN SNAB EA EA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNNAD XN SNAB XN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPNAD XN SNA XN XN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- EB -> XN
XNNB XN SNB EB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPNB XN SNBB EB EB sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNNBD XN SNBB XN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPNBD XN SNB XN XN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Hold capacitors: about 2 pF each ((31.5+0.15)^2 um2 x 2 fF/um2 = 2.0 pF at tt). Large
* enough that 1 fC of residual switch charge moves XP/XN by 0.5 mV at most and the filter
* input never floats (R3); small enough that the low branch (0.5 uA, re about 52 kOhm)
* recharges its 0..few-mV step within the 250 ns track phase to a fraction that the
* linear averaging then removes (see benches/sel_filt.sp).
XCHP XP VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCHN XN VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
* Power-down pull-downs on EA and EB (PD high): regular nfet, long L for low leakage at
* 125 C (off: VGS = 0, far under 0.05% of Iu); they only discharge about 25 pF in power-down.
XPDA EA PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDB EB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends abotemp_sel
