* abotemp_sel: blanked track-and-hold selector of the emitter voltages (R3)
.subckt abotemp_sel VDD VSS EA EB XP XN SPA SPAB SPB SPBB SNA SNAB SNB SNBB PD
* The signal runs from 0.55 V (125 C) to 0.87 V (-40 C). At ss -40 C, 1.62 V, where R6 asks 0.15 V
* or more above threshold, it is 0.78..0.84 V and the nfet (gate 1.62 V, body at VSS) is at or below
* threshold, so the lvt pfet carries the cold end. Its n-well is on its hold node, which sits at the
* emitter's level while the switch conducts: VSB = 0 and about 0.22 V of overdrive. The lvt nfet
* carries the hot end (0.43..0.55 V).
* The wells are on the hold nodes, not on EA and EB. A well on the emitter takes the gate-to-well
* charge of each closing switch (about 6 fC) from the 0.5 uA branch, which recovers with about 140 ns
* against a 250 ns track phase and was sampled 0.37 mV short (about 2 C in the tran bench); on the
* hold node the dummies below take it back. An off pfet's source junction sees at most the 70..90 mV
* EA-EB difference forward, pA at 125 C. A well on the H bus (a low-impedance node at the high
* branch's level) gave -0.03 C at tt but +0.19 C at ff_hot and -0.15 C at ss_cold, and would need a
* core port.

* EA to XP
XNPA XP SPA EA VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W 1, minimum L for speed and the least channel charge
XPPA XP SPAB EA XP sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W 2, since it alone conducts at ss -40 C: at W 1 its 15 kOhm gave the high branch a 39 ns track time constant and 0.37% left after 250 ns; W 2 keeps it near 20 ns
* Half-size dummies with opposite gates sit on both sides of every switch. When the switch opens,
* the hold-side pair takes back what it leaves on XP: half of its channel charge and, since its
* well is XP, the charge of its gate on the well, which the emitter-side pfet dummy's well (also
* XP) takes back with the hold-side one. When it closes, XP and the emitter are one node and
* lose the whole channel charge, so the emitter-side pair returns the other half. With the
* hold-side pair alone XP was left about 0.35 mV high at each opening, and more on XN at its
* lower level, and the low branch, which recovers over about its re x 4 pF, was left short at
* each closing: VP-VN settled 0.05, 0.09 and 0.17 C low at tt at -40, 27 and 125 C (tran, commit
* 4d015c3).
XNPAD XP SPAB XP VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPPAD XP SPA XP XP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPAE EA SPAB EA VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ emitter side, half of the switch
XPPAE EA SPA EA XP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ emitter side, half of the switch; well on the hold node, never on the emitter

* EB to XP
XNPB XP SPB EB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPB XP SPBB EB XP sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPBD XP SPBB XP VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPPBD XP SPB XP XP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPBE EB SPBB EB VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPPBE EB SPB EB XP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EA to XN
XNNA XN SNA EA VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPNA XN SNAB EA XN sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNNAD XN SNAB XN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPNAD XN SNA XN XN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNNAE EA SNAB EA VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPNAE EA SNA EA XN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EB to XN
XNNB XN SNB EB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPNB XN SNBB EB XN sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNNBD XN SNBB XN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPNBD XN SNB XN XN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNNBE EB SNBB EB VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPNBE EB SNB EB XN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold capacitors, about 4 pF each: (44.6+0.15)^2 um2 x 2 fF/um2
* Sized when only the hold-side dummies existed, against the charge that the opening switch left
* on them; kept, since whatever the dummies leave still scales with 1/C. The low branch (0.5 uA, re
* about 52 kOhm) tracks with about 250 ns, so part of each small step carries to the next
* sub-state; over the 32 sub-states those parts cancel.
XCHP XP VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
XCHN XN VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6

* power-down pull-downs on EA and EB, PD high: they only discharge about 25 pF
XPDA EA PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ regular nfet, long L for low leakage at 125 C (off at VGS = 0, far under 0.05% of Iu)
XPDB EB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends abotemp_sel
