* tran_twin: DC twin of tran's analog chain, gates at the rails from B sources (no .end: decks include it)
* VTKK selects the sub-state k = 2 r + s (unit r on the low branch, SWAP = s), as in the DC benches
VTVDD tvdd 0 {vdd}
VTENA tena 0 {vdd}
VTENAB tenab 0 0
VTKK tkk 0 0
BTGL0 tgl0 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 0) > 0.5)
BTGH0 tgh0 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 0) < 0.5)
BTGL1 tgl1 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 1) > 0.5)
BTGH1 tgh1 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 1) < 0.5)
BTGL2 tgl2 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 2) > 0.5)
BTGH2 tgh2 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 2) < 0.5)
BTGL3 tgl3 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 3) > 0.5)
BTGH3 tgh3 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 3) < 0.5)
BTGL4 tgl4 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 4) > 0.5)
BTGH4 tgh4 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 4) < 0.5)
BTGL5 tgl5 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 5) > 0.5)
BTGH5 tgh5 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 5) < 0.5)
BTGL6 tgl6 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 6) > 0.5)
BTGH6 tgh6 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 6) < 0.5)
BTGL7 tgl7 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 7) > 0.5)
BTGH7 tgh7 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 7) < 0.5)
BTGL8 tgl8 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 8) > 0.5)
BTGH8 tgh8 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 8) < 0.5)
BTGL9 tgl9 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 9) > 0.5)
BTGH9 tgh9 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 9) < 0.5)
BTGL10 tgl10 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 10) > 0.5)
BTGH10 tgh10 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 10) < 0.5)
BTGL11 tgl11 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 11) > 0.5)
BTGH11 tgh11 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 11) < 0.5)
BTGL12 tgl12 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 12) > 0.5)
BTGH12 tgh12 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 12) < 0.5)
BTGL13 tgl13 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 13) > 0.5)
BTGH13 tgh13 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 13) < 0.5)
BTGL14 tgl14 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 14) > 0.5)
BTGH14 tgh14 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 14) < 0.5)
BTGL15 tgl15 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 15) > 0.5)
BTGH15 tgh15 0 V = v(tvdd)*(abs(floor(v(tkk)/2 + 0.25) - 15) < 0.5)
* SWAP = 1: GLB, GHA low; SPA, SNB high
BTGLA tgla 0 V = v(tvdd)*(v(tkk) - 2*floor(v(tkk)/2 + 0.25))
BTGLB tglb 0 V = v(tvdd)*(1 - (v(tkk) - 2*floor(v(tkk)/2 + 0.25)))
BTGHA tgha 0 V = v(tvdd)*(1 - (v(tkk) - 2*floor(v(tkk)/2 + 0.25)))
BTGHB tghb 0 V = v(tvdd)*(v(tkk) - 2*floor(v(tkk)/2 + 0.25))
BTSPA tspa 0 V = v(tvdd)*(v(tkk) - 2*floor(v(tkk)/2 + 0.25))
BTSPAB tspab 0 V = v(tvdd)*(1 - (v(tkk) - 2*floor(v(tkk)/2 + 0.25)))
BTSPB tspb 0 V = v(tvdd)*(1 - (v(tkk) - 2*floor(v(tkk)/2 + 0.25)))
BTSPBB tspbb 0 V = v(tvdd)*(v(tkk) - 2*floor(v(tkk)/2 + 0.25))
BTSNA tsna 0 V = v(tvdd)*(1 - (v(tkk) - 2*floor(v(tkk)/2 + 0.25)))
BTSNAB tsnab 0 V = v(tvdd)*(v(tkk) - 2*floor(v(tkk)/2 + 0.25))
BTSNB tsnb 0 V = v(tvdd)*(v(tkk) - 2*floor(v(tkk)/2 + 0.25))
BTSNBB tsnbb 0 V = v(tvdd)*(1 - (v(tkk) - 2*floor(v(tkk)/2 + 0.25)))
VTPD tpd 0 0
VTBYP tbyp 0 0
VTBYPB tbypb 0 {vdd}
* bias, core, selector and filters with the 2 pF loads
* tran sources this after its transient as a circuit of its own: with the sequencer's event-driven
* instances in the circuit, ngspice's DC sweep settled the twin into a false state, and the twin alone
* solves cleanly.
XTB tvdd 0 tena tenab tvbp tvbc tbok abotemp_bias
XTC tvdd 0 tvbp tvbc tgl0 tgl1 tgl2 tgl3 tgl4 tgl5 tgl6 tgl7 tgl8 tgl9 tgl10 tgl11 tgl12 tgl13 tgl14 tgl15 tgh0 tgh1 tgh2 tgh3 tgh4 tgh5 tgh6 tgh7 tgh8 tgh9 tgh10 tgh11 tgh12 tgh13 tgh14 tgh15 tgla tglb tgha tghb tea teb abotemp_core
XTS tvdd 0 tea teb txp txn tspa tspab tspb tspbb tsna tsnab tsnb tsnbb tpd abotemp_sel
XTFP tvdd 0 txp tvp tbyp tbypb abotemp_filt
XTFN tvdd 0 txn tvn tbyp tbypb abotemp_filt
XTCP tvp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XTCN tvn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
.nodeset v(tvbp)={vdd-1.37} v(tvbc)={vdd-1.27} v(xtb.xcore.vbn)=0.63 v(xtb.vbd)={vdd-0.86}
.save v(tvp) v(tvn) @m.xtb.xcore.xmp2.msky130_fd_pr__pfet_01v8[id]
