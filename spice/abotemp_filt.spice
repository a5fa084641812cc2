* abotemp_filt: two-pole RC averaging path, one each for VP and VN
.subckt abotemp_filt VDD VSS IN OUT BYP BYPB
* Sizes for a voltage-driven ladder with a 2 pF load. R1 = R2 = 800 kOhm with C1 = C2 = 10 pF gives a
* dominant time constant of 24 us but only 23.7 dB at 62.5 kHz (the poles split to 24 and 3.2 us). For
* a given dominant pole the attenuation grows with the second pole, which grows when C1 is large
* against C2 + load: these sizes give poles of about 22 and 5.3 us, 26 dB at tt (hand figure).
* res_high_po_0p35 is about 997 Ohm per um of length at tt (325 Ohm/sq over an effective width of
* 0.326 um) plus a 0.7 kOhm head: 100 um segments of about 100 kOhm.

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
XC1 n1 VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 $ C1 = 20 pF: (100+0.15)^2 um2 x 2 fF/um2
XC2 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 $ C2 = 10 pF, (70.6+0.15)^2 um2: kT/C on OUT with the load (12 pF) is 19 uV rms each output
CWN1 n1 VSS 50f $ estimated wire load: resistor to cap and bypass wiring
CWOUT OUT VSS 50f $ estimated wire load: route to the macro pin

* bypass switches, on when BYP is high (pre-charge and power-down)
* lvt for R6. At ss -40 C the signal is 0.78..0.84 V and an nfet with its body at VSS (gate 1.62 V)
* is at or below threshold, so every switch has its body on one of its own terminals, VSB = 0 in DC:
* the pfet wells on IN (R1) and n1 (R2), both nfets in one isolated p-well (deep n-well at VDD) on IN.
* Every junction on n1 and OUT then lies within the ripple of its body and leaks nothing into R1 or
* R2; the p-well's own junction leaks into IN, which the selector drives. A junction to VSS on n1 or
* OUT would add its leakage times R1 (n1) or R1 + R2 (OUT): at ff_hot about 8 pA for a minimum nfet,
* 3 uV on n1 and 11 uV on OUT, against 10 uV. Same devices on both paths.
* across R1: on-resistance tens of kOhm at worst, a bypassed time constant of about 1..6 us with 32 pF, against the 12 us pre-charge
XNB1 IN BYP n1 IN sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB1 IN BYPB n1 IN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 n1 BYPB OUT n1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ across R2: W 1, 0.29 V of overdrive at ss -40 C, stops near its threshold in power-down; its n-well stays on n1, since on IN it gave VP-VN a slow 1.7 uV tail at ss_cold
XNB2 IN BYP OUT IN sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ IN to OUT for power-down: through R2 alone OUT took 73 us (tt) to 99.9 us (ss -40 C) to fall from the pfet's threshold to 1 mV; minimum size, its gate sees VDD with IN grounded
.ends abotemp_filt
