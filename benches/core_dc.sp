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
* Gate levels: ideal 0 / VDD from behavioural sources driven by two control voltages
* (KSEL = unit k on the L bus, SW = SWAP), stepped with alter in one parse (R4).
* Sub-state s = 2k + SWAP. SWAP=1: L bus -> EB, H bus -> EA, VP = V(EA), VN = V(EB).
* SWAP=0: L bus -> EA, H bus -> EB, VP = V(EB), VN = V(EA).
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
* control voltages (stepped by alter) and the gate high level
VK ksel 0 0
VSW swp 0 1
BVG vg 0 V = v(vdd)
BGL0 GL0 0 V = v(vg) * (abs(v(ksel) - 0) < 0.5 ? 0 : 1)
BGL1 GL1 0 V = v(vg) * (abs(v(ksel) - 1) < 0.5 ? 0 : 1)
BGL2 GL2 0 V = v(vg) * (abs(v(ksel) - 2) < 0.5 ? 0 : 1)
BGL3 GL3 0 V = v(vg) * (abs(v(ksel) - 3) < 0.5 ? 0 : 1)
BGL4 GL4 0 V = v(vg) * (abs(v(ksel) - 4) < 0.5 ? 0 : 1)
BGL5 GL5 0 V = v(vg) * (abs(v(ksel) - 5) < 0.5 ? 0 : 1)
BGL6 GL6 0 V = v(vg) * (abs(v(ksel) - 6) < 0.5 ? 0 : 1)
BGL7 GL7 0 V = v(vg) * (abs(v(ksel) - 7) < 0.5 ? 0 : 1)
BGL8 GL8 0 V = v(vg) * (abs(v(ksel) - 8) < 0.5 ? 0 : 1)
BGL9 GL9 0 V = v(vg) * (abs(v(ksel) - 9) < 0.5 ? 0 : 1)
BGL10 GL10 0 V = v(vg) * (abs(v(ksel) - 10) < 0.5 ? 0 : 1)
BGL11 GL11 0 V = v(vg) * (abs(v(ksel) - 11) < 0.5 ? 0 : 1)
BGL12 GL12 0 V = v(vg) * (abs(v(ksel) - 12) < 0.5 ? 0 : 1)
BGL13 GL13 0 V = v(vg) * (abs(v(ksel) - 13) < 0.5 ? 0 : 1)
BGL14 GL14 0 V = v(vg) * (abs(v(ksel) - 14) < 0.5 ? 0 : 1)
BGL15 GL15 0 V = v(vg) * (abs(v(ksel) - 15) < 0.5 ? 0 : 1)
BGH0 GH0 0 V = v(vg) * (abs(v(ksel) - 0) < 0.5 ? 1 : 0)
BGH1 GH1 0 V = v(vg) * (abs(v(ksel) - 1) < 0.5 ? 1 : 0)
BGH2 GH2 0 V = v(vg) * (abs(v(ksel) - 2) < 0.5 ? 1 : 0)
BGH3 GH3 0 V = v(vg) * (abs(v(ksel) - 3) < 0.5 ? 1 : 0)
BGH4 GH4 0 V = v(vg) * (abs(v(ksel) - 4) < 0.5 ? 1 : 0)
BGH5 GH5 0 V = v(vg) * (abs(v(ksel) - 5) < 0.5 ? 1 : 0)
BGH6 GH6 0 V = v(vg) * (abs(v(ksel) - 6) < 0.5 ? 1 : 0)
BGH7 GH7 0 V = v(vg) * (abs(v(ksel) - 7) < 0.5 ? 1 : 0)
BGH8 GH8 0 V = v(vg) * (abs(v(ksel) - 8) < 0.5 ? 1 : 0)
BGH9 GH9 0 V = v(vg) * (abs(v(ksel) - 9) < 0.5 ? 1 : 0)
BGH10 GH10 0 V = v(vg) * (abs(v(ksel) - 10) < 0.5 ? 1 : 0)
BGH11 GH11 0 V = v(vg) * (abs(v(ksel) - 11) < 0.5 ? 1 : 0)
BGH12 GH12 0 V = v(vg) * (abs(v(ksel) - 12) < 0.5 ? 1 : 0)
BGH13 GH13 0 V = v(vg) * (abs(v(ksel) - 13) < 0.5 ? 1 : 0)
BGH14 GH14 0 V = v(vg) * (abs(v(ksel) - 14) < 0.5 ? 1 : 0)
BGH15 GH15 0 V = v(vg) * (abs(v(ksel) - 15) < 0.5 ? 1 : 0)
BGLA GLA 0 V = v(vg) * (v(swp) > 0.5 ? 1 : 0)
BGHB GHB 0 V = v(vg) * (v(swp) > 0.5 ? 1 : 0)
BGLB GLB 0 V = v(vg) * (v(swp) > 0.5 ? 0 : 1)
BGHA GHA 0 V = v(vg) * (v(swp) > 0.5 ? 0 : 1)
XCORE vdd 0 vbp vbc GL0 GL1 GL2 GL3 GL4 GL5 GL6 GL7 GL8 GL9 GL10 GL11 GL12 GL13 GL14 GL15 GH0 GH1 GH2 GH3 GH4 GH5 GH6 GH7 GH8 GH9 GH10 GH11 GH12 GH13 GH14 GH15 GLA GLB GHA GHB EA EB abotemp_core
.control
* the run folder is the working directory (signoff includes cells.spice from it)
shell rm -f core_dc.txt core_dc.part
* tolerances: the default reltol of 1e-3 lets an op stop up to about 0.8 mV from the
* solution at 0.8 V, which showed as 0.3..0.5 mV jumps in VP-VN at the cold end (nl_c 1.96
* instead of about 0.2); the figure needs sub-uV convergence
option reltol=1e-6 vntol=1e-10 abstol=1e-15
set wr_singlescale
set appendwrite
let inom = 0.5e-6
let ok = 1
let nbad = 0
let t = -40
while t < 126
  option temp = $&t
  let s = 0
  while s < 32
    let k = floor(s / 2)
    let sw = s - 2 * k
    alter @vk[dc] = k
    alter @vsw[dc] = sw
    op
let iu0 = abs(@m.xcore.xu0.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let iu1 = abs(@m.xcore.xu1.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let iu2 = abs(@m.xcore.xu2.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let iu3 = abs(@m.xcore.xu3.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let iu4 = abs(@m.xcore.xu4.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let iu5 = abs(@m.xcore.xu5.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let iu6 = abs(@m.xcore.xu6.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let iu7 = abs(@m.xcore.xu7.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let iu8 = abs(@m.xcore.xu8.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let iu9 = abs(@m.xcore.xu9.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let iu10 = abs(@m.xcore.xu10.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let iu11 = abs(@m.xcore.xu11.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let iu12 = abs(@m.xcore.xu12.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let iu13 = abs(@m.xcore.xu13.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let iu14 = abs(@m.xcore.xu14.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let iu15 = abs(@m.xcore.xu15.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
    let iusum = iu0 + iu1 + iu2 + iu3 + iu4 + iu5 + iu6 + iu7 + iu8 + iu9 + iu10 + iu11 + iu12 + iu13 + iu14 + iu15
    let iumin = 1
    let iumax = 0
if iu0 < iumin
 let iumin = iu0
end
if iu0 > iumax
 let iumax = iu0
end
if iu1 < iumin
 let iumin = iu1
end
if iu1 > iumax
 let iumax = iu1
end
if iu2 < iumin
 let iumin = iu2
end
if iu2 > iumax
 let iumax = iu2
end
if iu3 < iumin
 let iumin = iu3
end
if iu3 > iumax
 let iumax = iu3
end
if iu4 < iumin
 let iumin = iu4
end
if iu4 > iumax
 let iumax = iu4
end
if iu5 < iumin
 let iumin = iu5
end
if iu5 > iumax
 let iumax = iu5
end
if iu6 < iumin
 let iumin = iu6
end
if iu6 > iumax
 let iumax = iu6
end
if iu7 < iumin
 let iumin = iu7
end
if iu7 > iumax
 let iumax = iu7
end
if iu8 < iumin
 let iumin = iu8
end
if iu8 > iumax
 let iumax = iu8
end
if iu9 < iumin
 let iumin = iu9
end
if iu9 > iumax
 let iumax = iu9
end
if iu10 < iumin
 let iumin = iu10
end
if iu10 > iumax
 let iumax = iu10
end
if iu11 < iumin
 let iumin = iu11
end
if iu11 > iumax
 let iumax = iu11
end
if iu12 < iumin
 let iumin = iu12
end
if iu12 > iumax
 let iumax = iu12
end
if iu13 < iumin
 let iumin = iu13
end
if iu13 > iumax
 let iumax = iu13
end
if iu14 < iumin
 let iumin = iu14
end
if iu14 > iumax
 let iumax = iu14
end
if iu15 < iumin
 let iumin = iu15
end
if iu15 > iumax
 let iumax = iu15
end
    let ia = abs(@m.xcore.xla.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xcore.xha.msky130_fd_pr__pfet_01v8_lvt[id])
    let ib = abs(@m.xcore.xlb.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xcore.xhb.msky130_fd_pr__pfet_01v8_lvt[id])
    let ilow = ia
    let ihigh = ib
    let vh = v(eb)
    let vl = v(ea)
    if sw > 0.5
      let ilow = ib
      let ihigh = ia
      let vh = v(ea)
      let vl = v(eb)
    end
* the unit on the L bus is unit k; its own current must be the low branch's
    let iuk = 0
    let j = 0
    if k = 0
      let iuk = iu0
    end
    if k = 1
      let iuk = iu1
    end
    if k = 2
      let iuk = iu2
    end
    if k = 3
      let iuk = iu3
    end
    if k = 4
      let iuk = iu4
    end
    if k = 5
      let iuk = iu5
    end
    if k = 6
      let iuk = iu6
    end
    if k = 7
      let iuk = iu7
    end
    if k = 8
      let iuk = iu8
    end
    if k = 9
      let iuk = iu9
    end
    if k = 10
      let iuk = iu10
    end
    if k = 11
      let iuk = iu11
    end
    if k = 12
      let iuk = iu12
    end
    if k = 13
      let iuk = iu13
    end
    if k = 14
      let iuk = iu14
    end
    if k = 15
      let iuk = iu15
    end

* state check: each unit 0.5x..2x nominal; low branch = unit k and high branch = the
* other 15 units, each within 1% (current conservation: no lost or leaked current,
* no switch left off or half on)
    let elow = abs(ilow / iuk - 1)
    let ehigh = abs(ihigh / (iusum - iuk) - 1)
    if iumin < 0.5 * inom
      let ok = 0
    end
    if iumax > 2 * inom
      let ok = 0
    end
    if elow > 0.01
      let ok = 0
    end
    if ehigh > 0.01
      let ok = 0
    end
    if vh < vl
      let ok = 0
    end
    if ok < 0.5
      echo "core_dc: bad state at temp $&t substate $&s: iumin $&iumin iumax $&iumax elow $&elow ehigh $&ehigh"
      let nbad = nbad + 1
      let ok = 1
    end
    let tcol = t
    let scol = s
    setscale tcol
    wrdata core_dc.part scol vh vl
* drop the finished op plot (1088 of them slow the loop down)
    destroy all
    let s = s + 1
  end
  let t = t + 5
end
if nbad > 0
  echo "core_dc: $&nbad bad sub-states: no file written"
  shell rm -f core_dc.part
else
  shell mv core_dc.part core_dc.txt
  echo "core_dc: state checks passed, core_dc.txt written"
end
.endc
.end
