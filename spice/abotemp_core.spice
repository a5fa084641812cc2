* abotemp_core: 16 current units, crossbar and PNP quad
.subckt abotemp_core VDD VSS VBP VBC GL0 GL1 GL2 GL3 GL4 GL5 GL6 GL7 GL8 GL9 GL10 GL11 GL12 GL13 GL14 GL15 GH0 GH1 GH2 GH3 GH4 GH5 GH6 GH7 GH8 GH9 GH10 GH11 GH12 GH13 GH14 GH15 GLA GLB GHA GHB EA EB
* No wire estimates here: the core is drawn (layout/abotemp_core.tcl) and its loads come from extraction.

* units, no m=: each carries its own mismatch draw, which rotation cancels
XU0 VDD VBP VBC GL0 GH0 L H abotemp_unit
XU1 VDD VBP VBC GL1 GH1 L H abotemp_unit
XU2 VDD VBP VBC GL2 GH2 L H abotemp_unit
XU3 VDD VBP VBC GL3 GH3 L H abotemp_unit
XU4 VDD VBP VBC GL4 GH4 L H abotemp_unit
XU5 VDD VBP VBC GL5 GH5 L H abotemp_unit
XU6 VDD VBP VBC GL6 GH6 L H abotemp_unit
XU7 VDD VBP VBC GL7 GH7 L H abotemp_unit
XU8 VDD VBP VBC GL8 GH8 L H abotemp_unit
XU9 VDD VBP VBC GL9 GH9 L H abotemp_unit
XU10 VDD VBP VBC GL10 GH10 L H abotemp_unit
XU11 VDD VBP VBC GL11 GH11 L H abotemp_unit
XU12 VDD VBP VBC GL12 GH12 L H abotemp_unit
XU13 VDD VBP VBC GL13 GH13 L H abotemp_unit
XU14 VDD VBP VBC GL14 GH14 L H abotemp_unit
XU15 VDD VBP VBC GL15 GH15 L H abotemp_unit

* crossbar, all gates active low
* lvt at minimum L, since the switches carry current (R6). The body sits on the bus side, so VSB = 0
* and VSG is the bus voltage (about 0.87 V at ss -40 C): overdrive about 0.3 V against R6's 0.15 V.
* A body at VDD would add about 0.2 V of body effect at 1.62 V. An off switch's emitter-side junction
* sees at most the 70..90 mV EA-EB difference forward: fA..pA at 0.29 um2, under 0.05% of Iu.
XLA EA GLA L L sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W 6 for 15 Iu (7.5 uA): W 2 dropped 69 mV at ss -40 C (VSG 0.90 V, |Vth| 0.55 V), eating the cascode's margin; W 6 a third of that (cascode VSD-VDSAT 113 -> 157 mV)
XLB EB GLB L L sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XHA EA GHA H H sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XHB EB GHB H H sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PNP quad, substrate devices, no m=: one mismatch draw each, cancelled by the swap
* Two per branch halve the current density: 3.75 and 0.25 uA per device, about 1% of IKF (R1).
XQ1 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends abotemp_core
