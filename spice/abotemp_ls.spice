* abotemp_ls: level shifter from VDDD to VDD, OUT = IN, OUTB = not IN
.subckt abotemp_ls VDD VDDD VSS ENA ENAB IN OUT OUTB
* The hard case is VDD 1.98 V with VDDD 1.62 V at ss -40 C: an nfet with Vgs = VDDD must overpower
* a pfet with Vgs = VDD. Sized for a pull-down to pull-up current ratio of about 10 there (the drv
* bench shows it flipping). No static current in either state. Every pfet is L 0.25 or longer, 1.5 times wider: the
* kit's pfet_01v8 leaks about 200 nA per um at L 0.15 (ff 125 C, 1.98 V) and under 0.1 nA per um at
* L 0.25, with 0.6 times the drive.

* input inverter on VDDD: INB for the reset nfet, one gate of load
XMIP inb in VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMIN inb in VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set and reset
* The set side is blocked by ENA low, and ENAB resets the latch: OUT = 0, OUTB = VDD whatever IN does,
* with VDDD or without.
XMS xb in s VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set: series nfets W 2 each, about the single W 1 that beats a 1.98 V pfet 10 times with a 1.62 V gate at ss -40 C
XME s ENA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR x inb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset: W 1 at minimum L, as the set side
XMF x ENAB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down reset, minimum W (gate at VDD); without it, IN low with VDDD absent left the latch floating near VDD - |VTP|, one node drifted through mid-rail at 125 C and its output inverter drew 7.3 uA (ff 125 C)

* latch, minimum width at L 0.5 to weaken it against the nfets; still pulls up in ns
XML1 xb x VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML2 x xb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters: square the latch's slow pfet edge, one or two gates each; pfet W 1.26 L 0.25 for about the drive of W 0.84 at L 0.15
XMOP OUT xb VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMON OUT xb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP OUTB x VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMBN OUTB x VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends abotemp_ls
