* abotemp_filt: one two-pole RC averaging path (used twice: VP and VN).
* Ports: VDD VSS IN OUT BYP BYPB. IN - R1 - n1 - R2 - OUT, C1 at n1, C2 at OUT (to VSS).
* Bypass switches across R1 (TG) and R2 (pfet), on when BYP high (BYPB its complement).
* Driven by the selector's 2 pF hold capacitor on IN; loaded by the ADC's 2 pF
* cap_mim_m3_1 on OUT (outside, in the benches).
*
* Sizing (voltage-driven ladder, 2 pF load): the plan's R1 = R2 = 800 kOhm, C1 = C2 = 10 pF
* gives a dominant time constant of 24 us but only 23.7 dB at 62.5 kHz (the ladder's two
* poles split to 24 and 3.2 us). For a given dominant pole the attenuation grows with the
* second pole, which grows when C1 is large against C2 + load. C2 stays 10 pF (kT/C on OUT
* with the load: 12 pF, 19 uV rms each output, the plan's noise figure); C1 = 20 pF;
* R1 = 420 kOhm, R2 = 1.12 MOhm: poles about 22 and 5.3 us, 26 dB at tt (hand figure).
*
* Resistors: res_high_po_0p35, about 997 Ohm per um of length at tt (325 Ohm/sq over an
* effective width of 0.326 um) plus a 0.7 kOhm head: 100 um segments of about 100 kOhm.
* Body (sub) at VSS.
.subckt abotemp_filt VDD VSS IN OUT BYP BYPB
* R1: 4 x 105 um, about 422 kOhm at tt
XR1A IN r1a VSS sky130_fd_pr__res_high_po_0p35 l=105
XR1B r1a r1b VSS sky130_fd_pr__res_high_po_0p35 l=105
XR1C r1b r1c VSS sky130_fd_pr__res_high_po_0p35 l=105
XR1D r1c n1 VSS sky130_fd_pr__res_high_po_0p35 l=105
* R2: 11 x 101 um, about 1.12 MOhm at tt
XR2A n1 r2a VSS sky130_fd_pr__res_high_po_0p35 l=101
XR2B r2a r2b VSS sky130_fd_pr__res_high_po_0p35 l=101
XR2C r2b r2c VSS sky130_fd_pr__res_high_po_0p35 l=101
XR2D r2c r2d VSS sky130_fd_pr__res_high_po_0p35 l=101
XR2E r2d r2e VSS sky130_fd_pr__res_high_po_0p35 l=101
XR2F r2e r2f VSS sky130_fd_pr__res_high_po_0p35 l=101
XR2G r2f r2g VSS sky130_fd_pr__res_high_po_0p35 l=101
XR2H r2g r2h VSS sky130_fd_pr__res_high_po_0p35 l=101
XR2I r2h r2i VSS sky130_fd_pr__res_high_po_0p35 l=101
XR2J r2i r2j VSS sky130_fd_pr__res_high_po_0p35 l=101
XR2K r2j OUT VSS sky130_fd_pr__res_high_po_0p35 l=101
* C1 = 20 pF: (100+0.15)^2 um2 x 2 fF/um2
XC1 n1 VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
* C2 = 10 pF: (70.6+0.15)^2 um2 x 2 fF/um2
XC2 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6
* estimated wire load: n1 (resistor to cap and bypass wiring)
CWN1 n1 VSS 50f
* estimated wire load: OUT (to the macro pin)
CWOUT OUT VSS 50f
* Bypass TGs (wake-up only): lvt for R6. At ss -40 C the signal is 0.78..0.84 V and the
* nfet (body VSS, gate 1.62 V) is at or below threshold, so the pfet carries it: its
* n-well is tied to one of its own terminals (IN for the R1 switch, n1 for the R2 switch),
* VSB = 0, about 0.25 V of overdrive; both terminals sit within the ripple (mV), so no
* junction forward-biases, and without the well at VDD no reverse-biased p+ junction leaks
* into the filter nodes at 125 C (with the well at VDD: 24 uV at OUT at ff_hot, over the
* 10 uV budget). Same devices on both paths: the leakage error is alike on VP and VN.
* The nfet's drain/source junctions (body VSS) are then the only leakage into the filter,
* about 20..60 pA per junction at 125 C ff (perimeter-dominated). So: one nfet only, across
* R1, minimum width (W=0.42), and none across R2: its junction on OUT would see R1+R2.
* Leakage error at OUT is then one junction times R1 (with nfets on both resistors, W=1:
* 32 uV at ff_hot; W=0.42: 18 uV; against 10 uV). The R2 bypass is a pfet alone (0.29 V of
* overdrive at ss -40 C, 0.57 V at ff_hot); in power-down OUT follows n1 to VSS through the
* pfet down to its threshold, then through R2 (about 13 us with C2 and the load).
* pfet W=1, minimum L: on-resistance tens of kOhm at worst, a bypassed time constant of
* about 1..6 us with 32 pF, against the 12 us pre-charge.
XNB1 IN BYP n1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB1 IN BYPB n1 IN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 n1 BYPB OUT n1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends abotemp_filt
