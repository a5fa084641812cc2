core_dc: abotemp_core alone, ideal bias and gate levels, 32 sub-states x -40..125 C
* Design review R1: splits the PNP curvature (high injection, VAR) from the rest of the chain.
* Writes core_dc.txt (temp substate v_high v_low) in the run folder for tools/nonlin.py.
*
* Ideal bias: a replica of one unit (same mirror and cascode devices) carries an ideal
* 0.5 uA, with the mirror gate taken from the cascode's drain, so every unit copies exactly
* 0.5 uA at every temperature (a flat Iu: PNP curvature alone, nothing from a bias TC).
* VBC comes from a diode-connected replica cascode whose source sits an ideal 0.45 V below
* VDD, so every mirror gets VSD = 0.45 V (vdsat 0.21..0.28 V) and the cascode the rest.
* Replica, not a fixed voltage per temperature: it follows process, temperature and VDD.
* Gate levels: ideal 0 / VDD from behavioural sources of one control voltage KK, the
* sub-state s = 2k + SWAP (unit k on the L bus), swept in one parse (R4): a nested DC sweep,
* temperature inside. SWAP=1: L bus -> EB, H bus -> EA, VP = V(EA), VN = V(EB).
* SWAP=0: L bus -> EA, H bus -> EB, VP = V(EB), VN = V(EA).
* State check on node voltages and the supply current (device names inside the drawn core
* are not the schematic's): each unit's drain within 50 mV of the bus it is steered to,
* each bus within 50 mV of the emitter the crossbar gives it, the core's current 0.5 to 2
* times 16 x 0.5 uA, and VP above VN. core_dc.txt is written only if every point passes.
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
* replica unit: mirror gate = cascode drain = VBP, ideal 0.5 uA sink
XR1 srm vbp vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1B sr vbp srm vddb sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series half of the same mirror: L = 20 + 10 um (the kit's bins stop at L = 20 um)
XR2 vbp vbc sr vddb sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
IREF vbp 0 0.5u
* cascode bias: diode-connected replica cascode, source 0.45 V under VDD, ideal 0.5 uA
VCS vddb sc 0.45
XR3 vbc vbc sc vddb sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBC vbc 0 0.5u
.nodeset v(vbp)=0.45 v(vbc)=0.75
* sub-state control and the gate high level
VKK kk 0 0
BVG vg 0 V = v(vdd)
BGL0 GL0 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 0) < 0.5 ? 0 : 1)
BGL1 GL1 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 1) < 0.5 ? 0 : 1)
BGL2 GL2 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 2) < 0.5 ? 0 : 1)
BGL3 GL3 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 3) < 0.5 ? 0 : 1)
BGL4 GL4 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 4) < 0.5 ? 0 : 1)
BGL5 GL5 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 5) < 0.5 ? 0 : 1)
BGL6 GL6 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 6) < 0.5 ? 0 : 1)
BGL7 GL7 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 7) < 0.5 ? 0 : 1)
BGL8 GL8 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 8) < 0.5 ? 0 : 1)
BGL9 GL9 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 9) < 0.5 ? 0 : 1)
BGL10 GL10 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 10) < 0.5 ? 0 : 1)
BGL11 GL11 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 11) < 0.5 ? 0 : 1)
BGL12 GL12 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 12) < 0.5 ? 0 : 1)
BGL13 GL13 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 13) < 0.5 ? 0 : 1)
BGL14 GL14 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 14) < 0.5 ? 0 : 1)
BGL15 GL15 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 15) < 0.5 ? 0 : 1)
BGH0 GH0 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 0) < 0.5 ? 1 : 0)
BGH1 GH1 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 1) < 0.5 ? 1 : 0)
BGH2 GH2 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 2) < 0.5 ? 1 : 0)
BGH3 GH3 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 3) < 0.5 ? 1 : 0)
BGH4 GH4 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 4) < 0.5 ? 1 : 0)
BGH5 GH5 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 5) < 0.5 ? 1 : 0)
BGH6 GH6 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 6) < 0.5 ? 1 : 0)
BGH7 GH7 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 7) < 0.5 ? 1 : 0)
BGH8 GH8 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 8) < 0.5 ? 1 : 0)
BGH9 GH9 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 9) < 0.5 ? 1 : 0)
BGH10 GH10 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 10) < 0.5 ? 1 : 0)
BGH11 GH11 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 11) < 0.5 ? 1 : 0)
BGH12 GH12 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 12) < 0.5 ? 1 : 0)
BGH13 GH13 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 13) < 0.5 ? 1 : 0)
BGH14 GH14 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 14) < 0.5 ? 1 : 0)
BGH15 GH15 0 V = v(vg) * (abs(floor(v(kk)/2 + 0.25) - 15) < 0.5 ? 1 : 0)
BGLA GLA 0 V = v(vg) * (v(kk) - 2*floor(v(kk)/2 + 0.25))
BGHB GHB 0 V = v(vg) * (v(kk) - 2*floor(v(kk)/2 + 0.25))
BGLB GLB 0 V = v(vg) * (1 - (v(kk) - 2*floor(v(kk)/2 + 0.25)))
BGHA GHA 0 V = v(vg) * (1 - (v(kk) - 2*floor(v(kk)/2 + 0.25)))
XCORE vdd 0 vbp vbc GL0 GL1 GL2 GL3 GL4 GL5 GL6 GL7 GL8 GL9 GL10 GL11 GL12 GL13 GL14 GL15 GH0 GH1 GH2 GH3 GH4 GH5 GH6 GH7 GH8 GH9 GH10 GH11 GH12 GH13 GH14 GH15 GLA GLB GHA GHB EA EB abotemp_core
.control
* the run folder is the working directory (signoff includes cells.spice from it)
shell rm -f core_dc.txt
* tolerances: the default reltol of 1e-3 lets an op stop up to about 0.8 mV from the
* solution at 0.8 V, which showed as 0.3..0.5 mV jumps in VP-VN at the cold end (nl_c 1.96
* instead of about 0.2); the figure needs sub-uV convergence
option reltol=1e-6 vntol=1e-10 abstol=1e-15
set wr_singlescale
dc temp -40 125 5 vkk 0 31 1
let unit = floor(v(kk)/2 + 0.25)
let sw = v(kk) - 2*unit
* SWAP = 1: L bus on EB, H bus on EA
let worst = abs(v(xcore.l) - (sw*v(eb) + (1 - sw)*v(ea)))
let x = abs(v(xcore.h) - (sw*v(ea) + (1 - sw)*v(eb)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu0.d) - ((unit eq 0)*v(xcore.l) + (unit ne 0)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu1.d) - ((unit eq 1)*v(xcore.l) + (unit ne 1)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu2.d) - ((unit eq 2)*v(xcore.l) + (unit ne 2)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu3.d) - ((unit eq 3)*v(xcore.l) + (unit ne 3)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu4.d) - ((unit eq 4)*v(xcore.l) + (unit ne 4)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu5.d) - ((unit eq 5)*v(xcore.l) + (unit ne 5)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu6.d) - ((unit eq 6)*v(xcore.l) + (unit ne 6)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu7.d) - ((unit eq 7)*v(xcore.l) + (unit ne 7)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu8.d) - ((unit eq 8)*v(xcore.l) + (unit ne 8)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu9.d) - ((unit eq 9)*v(xcore.l) + (unit ne 9)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu10.d) - ((unit eq 10)*v(xcore.l) + (unit ne 10)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu11.d) - ((unit eq 11)*v(xcore.l) + (unit ne 11)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu12.d) - ((unit eq 12)*v(xcore.l) + (unit ne 12)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu13.d) - ((unit eq 13)*v(xcore.l) + (unit ne 13)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu14.d) - ((unit eq 14)*v(xcore.l) + (unit ne 14)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let x = abs(v(xcore.xu15.d) - ((unit eq 15)*v(xcore.l) + (unit ne 15)*v(xcore.h)))
let worst = worst + (x - worst)*(x gt worst)
let icore = abs(i(vdd))/16
let vh = sw*v(ea) + (1 - sw)*v(eb)
let vl = sw*v(eb) + (1 - sw)*v(ea)
let ok = (worst lt 0.05) & (icore gt 0.25e-6) & (icore lt 1e-6) & (vh gt vl)
let nok = mean(ok)*length(ok)
if nok eq 1088
  let sub = v(kk)
  wrdata core_dc.txt sub vh vl
  echo "core_dc: state checks passed at 1088 points, core_dc.txt written"
else
  let wmax = vecmax(worst)
  echo "core_dc: $&nok of 1088 points passed their state check (worst node $&wmax V off): no file written"
end
.endc
.end
