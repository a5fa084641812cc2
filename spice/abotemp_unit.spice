* abotemp_unit: cascoded pfet current unit with two steering switches
.subckt abotemp_unit VDD VBP VBC GL GH L H
* D needs no wire estimate: it is local (a few fF) and moves only at a rotation step, when the bus
* and emitter loads in abotemp_core dominate.

* mirror, Iu = 0.5 uA at tt 27 C
* Two W 4 devices in series, L 20 and L 10, make one of L 30, since the kit's bins stop at L 20.
* In strong inversion sigma(dI/I) = (gm/Id) sigma(Vt) falls as 1/L at a given VSG: L 20 alone gave
* 0.46%, L 30 about 0.31% (WL = 120 um2, sigma(Vt) 0.53 mV, gm/Id about 5.8/V), under the 0.4%
* unit-matching budget that the 62.5 kHz ripple tone at ff_hot sets (second review, case 2).
* W/L = 0.13: vdsat about 0.25..0.34 V.
XM1 Sm VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1B S VBP Sm VDD sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series half of the same mirror: L = 20 + 10 um (the kit's bins stop at L = 20 um)
XM2 D VBC S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode: lvt for a small VSG (about 0.5 V at 0.5 uA), so the stack fits 1.62 V over a 0.87 V emitter; L 4 for gm*ro (rout error under 10 uV with the 70 mV EA-EB step); W 2 keeps it in weak or moderate inversion, vdsat about 0.1 V; body at VDD (own well)

* steering switches, active low, made make-before-break by DRV so D never floats
* lvt with the n-well on D, so VSB = 0 and VSG is the bus voltage (0.8..0.87 V at -40 C) with the
* gate at 0 V, against |Vth| of about 0.45..0.55 V at ss -40 C. Minimum L (0.35 um), since they
* carry current (R6). W 1: 8..14 mV of on drop at ss -40 C and 0.5 uA (simulated). Small S/D areas
* keep the junction leakage at 125 C far under 0.05% of Iu: the off switch's bus-side junction sees
* at most the 70..90 mV EA-EB difference forward.
XML L GL D D sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH H GH D D sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends abotemp_unit
