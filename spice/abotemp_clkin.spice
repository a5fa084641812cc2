* abotemp_clkin: clock input of abotemp on VDDD. CLK comes through 1 kOhm into the pin's capacitance, so its
* edges take a few ns; a Schmitt trigger (six transistors) with an output inverter clocks once per edge.
* CLKO = CLK (non-inverting: the Schmitt stage inverts, the output inverter restores).
* Thresholds (slow triangle, 2 us a ramp): rising 0.97 to 1.03 V at VDDD 1.62 V and 1.12 to 1.15 V at 1.98 V;
* falling 0.50 to 0.91 V; hysteresis 0.21 to 0.24 V (ff 125 C), 0.32 to 0.37 V (tt), 0.42 to 0.53 V (ss -40 C).
* No static current with CLK at a rail: each feedback device only lifts or lowers the middle node of a stack
* whose outer device is off. Leakage at ff 125 C, VDDD 1.98 V: 18 nA with CLK low, 1 nA with CLK high. The
* kit's pfet_01v8 leaks about 190 nA per um of W at L 0.15 there and 20 at L 0.17: MP1 and MOP, which hold off
* the whole VDDD, are L 0.2 and 0.25; the 18 nA is MP3 (L 0.17, it sets the falling threshold).
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um.
.subckt abotemp_clkin VDDD VSS CLK CLKO
* pull-down stack: W 1 um, minimum L; with MN3 it sets the rising threshold near 0.55 VDDD
XMN1 n1 CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 x CLK n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet feedback: holds n1 up while x is high; W 0.42 L 0.2 against MN1's 1 um puts the rise 0.15 V over mid-rail
XMN3 VDDD x n1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up stack: W 2 um (twice the nfets, for the pfet's lower mobility); the outer pfet MP1 is W 4 L 0.2:
* with CLK high it holds off VDDD less MP3's threshold, and at W 2 L 0.15 leaked 130 nA into MP3 at ff 125 C;
* W 4 keeps the falling threshold within 40 mV of the W 2 L 0.15 design (L 0.25 lowered it 60 to 80 mV)
XMP1 p1 CLK VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 x CLK p1 VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet feedback: holds p1 down while x is low; W 0.84 L 0.17 sets the falling threshold and most of the corner
* spread; in a first DC sweep W 0.84 L 0.15 gave 0.24 V at ff 125 C and L 0.2 only 0.18 V there
XMP3 VSS x p1 VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.17 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output inverter: squares x and drives SEQ's clock input and a short wire (about 10 fF): nfet 0.84 um; pfet
* W 2.5 L 0.25, not L 0.15: the kit's pfet_01v8 at L 0.15 leaks about 190 nA per um at ff 125 C with CLK low
* (320 nA here), under 0.1 nA per um at L 0.25; 1.5 times the width keeps about the drive
XMOP CLKO x VDDD VDDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMON CLKO x VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends abotemp_clkin
