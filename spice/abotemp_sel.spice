* abotemp_sel: blanked track-and-hold selector of the emitter voltages (design review R3).
* Ports: VDD VSS EA EB XP XN SPA SPAB SPB SPBB SNA SNAB SNB SNBB PD
* TG EA->XP on when SPA high (SPAB its complement), EB->XP on SPB, EA->XN on SNA,
* EB->XN on SNB. Signal level 0.55 V (125 C) .. 0.87 V (-40 C).
* Switch flavours (R6: 0.15 V or more above threshold at ss, -40 C, 1.62 V): there the
* signal is 0.78..0.84 V and the nfet (gate 1.62 V, body at VSS) is at or below threshold,
* so the pfet carries the cold end: lvt with its n-well on its hold node (XP or XN), which
* sits at the emitter's level while the switch conducts, so VSB = 0 and the overdrive is
* about 0.22 V. The nfet (lvt) carries the hot end (0.43..0.55 V).
* Wells on the hold node, not on EA/EB: a well on the emitter takes the gate-to-well charge
* of each closing switch (about 6 fC) from the 0.5 uA branch, which recovers with about
* 140 ns against a 250 ns track phase and was sampled 0.37 mV short (about 2 C in the tran
* bench). On the hold node that charge returns at the opening edge onto the same node.
* An off pfet's source junction sees at most the 70..90 mV EA-EB difference forward: pA at
* 125 C. A well on the H bus (a low-impedance node at the high branch's level) gave -0.03 C
* at tt but +0.19 C at ff_hot and -0.15 C at ss_cold, and would need a core port: not used.
* Sizes: minimum L for speed and the least channel charge. nfet W=1; pfet W=2, since it
* alone conducts at ss -40 C: with W=1 its 15 kOhm gave the high branch a 39 ns track time
* constant and 0.37% left after 250 ns; W=2 keeps it near 20 ns.
.subckt abotemp_sel VDD VSS EA EB XP XN SPA SPAB SPB SPBB SNA SNAB SNB SNBB PD
* --- EA -> XP
XNPA XP SPA EA VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPA XP SPAB EA XP sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-size dummies on the hold side, opposite gates: take back the half of the channel
* charge that the switch dumps on XP when it opens; the pfet dummy's well is on XP as well
XNPAD XP SPAB XP VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPPAD XP SPA XP XP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- EB -> XP
XNPB XP SPB EB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPB XP SPBB EB XP sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPBD XP SPBB XP VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPPBD XP SPB XP XP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- EA -> XN
XNNA XN SNA EA VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPNA XN SNAB EA XN sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNNAD XN SNAB XN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPNAD XN SNA XN XN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- EB -> XN
XNNB XN SNB EB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPNB XN SNBB EB XN sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNNBD XN SNBB XN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPNBD XN SNB XN XN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Hold capacitors: about 4 pF each ((44.6+0.15)^2 um2 x 2 fF/um2). The opening switch leaves
* about 0.7 mV on each (channel, overlap and well charge less the dummies' share), a little more
* on XN, whose level is 70 mV lower; through the filter's slow coupling that difference settles
* as an offset of VP-VN proportional to 1/C: 2 pF gave -0.13..-0.17 C over the corners, 4 pF
* -0.04..-0.08 C (hold bench run for 60 us to steady state). The low branch (0.5 uA, re about
* 52 kOhm) then tracks with about 250 ns, so part of each small step carries to the next
* sub-state; over the 32 sub-states those parts cancel.
XCHP XP VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
XCHN XN VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
* Power-down pull-downs on EA and EB (PD high): regular nfet, long L for low leakage at
* 125 C (off: VGS = 0, far under 0.05% of Iu); they only discharge about 25 pF in power-down.
XPDA EA PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDB EB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends abotemp_sel
