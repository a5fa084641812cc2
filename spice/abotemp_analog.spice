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
* identical filters on VP and VN, so switch charge and leakage match
* The 2 pF sampling loads on VP and VN are the user's (the ADC's) and sit in the benches.
XFP VDD VSS XP VP FBYP FBYPB abotemp_filt
XFN VDD VSS XN VN FBYP FBYPB abotemp_filt
.ends abotemp_analog
