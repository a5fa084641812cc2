* abotemp_clkin: Schmitt-trigger clock input on VDDD, CLKO = CLK
.subckt abotemp_clkin VDDD VSS CLK CLKO
* CLK comes through 1 kOhm into the pin's capacitance, so its edges take a few ns: the Schmitt
* stage (it inverts, the output inverter restores) clocks once per edge. Thresholds from a slow
* triangle, 2 us a ramp: rising 0.97 to 1.03 V at VDDD 1.62 V and 1.12 to 1.15 V at 1.98 V,
* falling 0.50 to 0.91 V; hysteresis 0.21 to 0.24 V (ff 125 C), 0.32 to 0.37 V (tt), 0.42 to
* 0.53 V (ss -40 C). No static current with CLK at a rail: each feedback device only moves the
* middle node of a stack whose outer device is off. Leakage at ff 125 C, VDDD 1.98 V: 18 nA with
* CLK low (MP3), 1 nA with CLK high.

* pull-down stack
XMN1 n1 CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W 1, minimum L: with MN3 it sets the rising threshold near 0.55 VDDD
XMN2 x CLK n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 VDDD x n1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, holds n1 up while x is high: W 0.42 L 0.2 against MN1's 1 um puts the rise 0.15 V over mid-rail

* pull-up stack, twice the nfets' width for the pfet's lower mobility
XMP1 p1 CLK VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W 4 L 0.2: with CLK high it holds off VDDD less MP3's threshold, and at W 2 L 0.15 leaked 130 nA into MP3 at ff 125 C; W 4 keeps the falling threshold within 40 mV of that design (L 0.25 lowered it 60 to 80 mV)
XMP2 x CLK p1 VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 VSS x p1 VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.17 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback, holds p1 down while x is low: W 0.84 L 0.17 sets the falling threshold and most of the corner spread (a first DC sweep gave 0.24 V at ff 125 C with L 0.15, only 0.18 V with L 0.2); at L 0.17 it leaks about 20 nA per um, against 190 at L 0.15

* output inverter: SEQ's clock input and a short wire, about 10 fF
XMOP CLKO x VDDD VDDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ L 0.25, not 0.15: at L 0.15 the kit's pfet leaks about 190 nA per um at ff 125 C with CLK low (320 nA here), under 0.1 nA per um at L 0.25; 1.5 times the width keeps about the drive
XMON CLKO x VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends abotemp_clkin
