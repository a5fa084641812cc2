* abotemp_analog: abotemp without the sequencer and the clock input
.subckt abotemp_analog VDD VDDD VSS EN LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9 LO10 LO11 LO12 LO13 LO14 LO15 SWAP SEL3 SEL2 SEL1 SEL0 BYP PDS VP VN ENS
* driver; ENS, the sequencer's enable and reset, needs EN, both supplies and BOK (second review, case 1)
XDRV VDD VDDD VSS EN LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9 LO10 LO11 LO12 LO13 LO14 LO15 SWAP SEL3 SEL2 SEL1 SEL0 BYP PDS
+ GL0 GL1 GL2 GL3 GL4 GL5 GL6 GL7 GL8 GL9 GL10 GL11 GL12 GL13 GL14 GL15 GH0 GH1 GH2 GH3 GH4 GH5 GH6 GH7 GH8 GH9 GH10 GH11 GH12 GH13 GH14 GH15 GLA GLB GHA GHB
+ SPA SPAB SPB SPBB SNA SNAB SNB SNBB FBYP FBYPB ENA ENAB PD ENS BOK abotemp_drv
XBIAS VDD VSS ENA ENAB VBP VBC BOK abotemp_bias
XCORE VDD VSS VBP VBC GL0 GL1 GL2 GL3 GL4 GL5 GL6 GL7 GL8 GL9 GL10 GL11 GL12 GL13 GL14 GL15 GH0 GH1 GH2 GH3 GH4 GH5 GH6 GH7 GH8 GH9 GH10 GH11 GH12 GH13 GH14 GH15 GLA GLB GHA GHB EA EB abotemp_core
XSEL VDD VSS EA EB XP XN SPA SPAB SPB SPBB SNA SNAB SNB SNBB PD abotemp_sel
* emitter wires, estimated until the top level is drawn
CWEA EA VSS 5f $ from the core to the selector on metal3: about 50 um at 0.4 um width, 87 aF/um
CWEB EB VSS 5f $ the same route on metal2 beside EA, 83 aF/um

* Route estimates until the top level is drawn, at 0.1 fF/um (0.15 over the core). Lengths come from the
* floorplan: the driver in a column right of the core with one slice per unit row, the bias above the core,
* the selector below the core's emitter pins and the filters right of the driver. No route carries series
* resistance: the longest (ENA, about 250 um of metal2) is about 100 Ohm against the kOhms of its driver.

* unit gates, each slice's outputs straight across to the core's right edge
CWGL0 GL0 VSS 1.2f $ estimate, 12 um
CWGH0 GH0 VSS 1.2f $ estimate, 12 um
CWGL1 GL1 VSS 1.2f $ estimate, 12 um
CWGH1 GH1 VSS 1.2f $ estimate, 12 um
CWGL2 GL2 VSS 1.2f $ estimate, 12 um
CWGH2 GH2 VSS 1.2f $ estimate, 12 um
CWGL3 GL3 VSS 1.2f $ estimate, 12 um
CWGH3 GH3 VSS 1.2f $ estimate, 12 um
CWGL4 GL4 VSS 1.2f $ estimate, 12 um
CWGH4 GH4 VSS 1.2f $ estimate, 12 um
CWGL5 GL5 VSS 1.2f $ estimate, 12 um
CWGH5 GH5 VSS 1.2f $ estimate, 12 um
CWGL6 GL6 VSS 1.2f $ estimate, 12 um
CWGH6 GH6 VSS 1.2f $ estimate, 12 um
CWGL7 GL7 VSS 1.2f $ estimate, 12 um
CWGH7 GH7 VSS 1.2f $ estimate, 12 um
CWGL8 GL8 VSS 1.2f $ estimate, 12 um
CWGH8 GH8 VSS 1.2f $ estimate, 12 um
CWGL9 GL9 VSS 1.2f $ estimate, 12 um
CWGH9 GH9 VSS 1.2f $ estimate, 12 um
CWGL10 GL10 VSS 1.2f $ estimate, 12 um
CWGH10 GH10 VSS 1.2f $ estimate, 12 um
CWGL11 GL11 VSS 1.2f $ estimate, 12 um
CWGH11 GH11 VSS 1.2f $ estimate, 12 um
CWGL12 GL12 VSS 1.2f $ estimate, 12 um
CWGH12 GH12 VSS 1.2f $ estimate, 12 um
CWGL13 GL13 VSS 1.2f $ estimate, 12 um
CWGH13 GH13 VSS 1.2f $ estimate, 12 um
CWGL14 GL14 VSS 1.2f $ estimate, 12 um
CWGH14 GH14 VSS 1.2f $ estimate, 12 um
CWGL15 GL15 VSS 1.2f $ estimate, 12 um
CWGH15 GH15 VSS 1.2f $ estimate, 12 um

* crossbar gates, from the driver's lower part across the core on metal3 to its left edge
CWGLA GLA VSS 10f $ estimate, 65 um
CWGLB GLB VSS 10f $ estimate, 65 um
CWGHA GHA VSS 10f $ estimate, 65 um
CWGHB GHB VSS 10f $ estimate, 65 um

* selector gates, from the driver's lower part to the selector below it, matched for XP and XN
CWSPA SPA VSS 2f $ estimate, 20 um
CWSPAB SPAB VSS 2f $ estimate, 20 um
CWSPB SPB VSS 2f $ estimate, 20 um
CWSPBB SPBB VSS 2f $ estimate, 20 um
CWSNA SNA VSS 2f $ estimate, 20 um
CWSNAB SNAB VSS 2f $ estimate, 20 um
CWSNB SNB VSS 2f $ estimate, 20 um
CWSNBB SNBB VSS 2f $ estimate, 20 um

* bypass, enables and flags
CWFBYP FBYP VSS 18f $ estimate, 180 um: driver to both filters' switches
CWFBYPB FBYPB VSS 18f $ estimate, as FBYP
CWENA ENA VSS 25f $ estimate, 250 um: up the driver's column past its shifters to the bias
CWENAB ENAB VSS 25f $ estimate, as ENA
CWPD PD VSS 2f $ estimate, 20 um: driver to the selector's pull-downs
CWBOK BOK VSS 20f $ estimate, 200 um: bias to the driver's lower part

* identical filters on VP and VN, so switch charge and leakage match
* The 2 pF sampling loads on VP and VN are the user's (the ADC's) and sit in the benches.
XFP VDD VSS XP VP FBYP FBYPB abotemp_filt
XFN VDD VSS XN VN FBYP FBYPB abotemp_filt
.ends abotemp_analog
