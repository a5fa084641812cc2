* abotemp_filt: one two-pole RC averaging path (used twice: VP and VN).
* Ports: VDD VSS IN OUT BYP BYPB. IN - R1 - n1 - R2 - OUT, C1 at n1, C2 at OUT (to VSS).
* Bypass switches across R1 (TG), R2 (pfet) and both (nfet), on when BYP high (BYPB its complement).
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
* Bypass switches (pre-charge and power-down, BYP high): lvt for R6. At ss -40 C the signal is
* 0.78..0.84 V and an nfet with its body at VSS (gate 1.62 V) is at or below threshold, so every
* switch has its body on one of its own terminals, VSB = 0 in DC: the pfets' n-wells on IN (R1)
* and n1 (R2), both nfets in one isolated p-well (deep n-well at VDD) on IN. In operation every
* junction of these devices on n1 and OUT then lies within the ripple of its body and leaks
* nothing into R1 or R2; the p-well's own junction leaks into IN, which the selector drives. A
* junction to VSS on n1 or OUT would add its leakage times R1 (n1) or R1 + R2 (OUT): at ff_hot
* about 8 pA for a minimum nfet, 3 uV on n1 and 11 uV on OUT, against 10 uV. Same devices on both
* paths. The R2 pfet's n-well stays on n1: on IN it gave VP-VN a slow 1.7 uV tail at ss_cold.
* across R1: nfet W 0.42 and pfet W 1; on-resistance tens of kOhm at worst, a bypassed time
* constant of about 1..6 us with 32 pF, against the 12 us pre-charge
XNB1 IN BYP n1 IN sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB1 IN BYPB n1 IN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* across R2: pfet W 1 (0.29 V of overdrive at ss -40 C); in power-down it stops near its threshold
XPB2 n1 BYPB OUT n1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IN to OUT: nfet for power-down, since through R2 alone OUT took 73 us (tt) to 99.9 us (ss -40 C)
* to fall from the pfet's threshold to 1 mV; minimum size, its gate sees VDD with IN grounded
XNB2 IN BYP OUT IN sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends abotemp_filt
