* abotemp_ls: level shifter, VDDD domain (IN, 0..VDDD) to VDD domain (OUT = IN, OUTB = not IN, 0..VDD).
* Cross-coupled pfet latch on VDD set and reset by two nfets driven by IN and its VDDD-domain complement.
* No static current: in either state one side of the latch is off. Flips at VDD 1.98 V with VDDD 1.62 V at
* ss -40 C, the hard case: the nfet (Vgs = VDDD) must overpower the pfet it fights (Vgs = VDD); sized for a
* pull-down to pull-up current ratio of about 10 there (bench benches/drv.sp shows it flipping).
* ENA low blocks the set side and ENAB resets the latch: OUT = 0, OUTB = VDD whatever IN does, VDDD or not.
* Leakage: no pfet at L 0.15 um. The kit's pfet_01v8 leaks about 200 nA per um of W at L 0.15, ff 125 C, 1.98 V,
* and under 0.1 nA per um at L 0.25 (0.6 times the drive): every pfet here is L 0.25 or longer, 1.5 times wider.
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um.
.subckt abotemp_ls VDD VDDD VSS ENA ENAB IN OUT OUTB
* input inverter on VDDD: makes the reset drive INB; it loads one nfet gate. pfet L 0.25 (leakage), W 1.26
XMIP inb in VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMIN inb in VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* set: IN over ENA, series nfets W 2 um each, about the W 1 um single nfet that beats a 1.98 V pfet by about
* 10x with a 1.62 V gate at ss -40 C
XMS xb in s VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME s ENA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset: W 1 um at minimum L, as the set side
XMR x inb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down reset. Without it, IN low with VDDD absent left both nfets off: the latch nodes floated near
* VDD - |VTP|, one drifted through mid-rail at 125 C and its output inverter drew 7.3 uA (ff 125 C).
* Minimum W: its gate is at VDD
XMF x ENAB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latch pfets: minimum width, L 0.5 um to weaken them against the nfets (ratio above); still pull up in ns
XML1 xb x VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML2 x xb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverters on VDD: square up the latch's slow pfet edge; each drives one or two gates inside abotemp_drv;
* pfets L 0.25 W 1.26 (leakage; about the drive of W 0.84 at L 0.15)
XMOP OUT xb VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMON OUT xb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP OUTB x VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMBN OUTB x VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends abotemp_ls
