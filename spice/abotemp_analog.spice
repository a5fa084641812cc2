* abotemp_analog: the analog level of abotemp (everything but the sequencer and the clock input).
* Bias, core (16 units, crossbar, PNP quad), selector (track-and-hold), two averaging filters and the
* driver (level shifters, make-before-break, gate timing, power-down by ENA). DC benches drive its
* controls from sources; the macro abotemp drives them from the sequencer in d_cosim.
* Ports: supplies VDD (analog) VDDD (sequencer) VSS; EN (VDDD level); the sequencer's controls
* LO0..LO15 SWAP SEL3..SEL0 (SPA SPB SNA SNB) BYP PDS on VDDD; outputs VP VN; ENS (VDDD level):
* EN and both supplies present, the sequencer's enable and reset (second review of the plan, case 1).
* The 2 pF cap_mim_m3_1 sampling loads on VP and VN belong to the user (the ADC) and sit in the benches.
* Children: abotemp_bias, abotemp_core (abotemp_unit), abotemp_sel, abotemp_filt, abotemp_drv (abotemp_ls).
.subckt abotemp_analog VDD VDDD VSS EN LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9 LO10 LO11 LO12 LO13 LO14 LO15 SWAP SEL3 SEL2 SEL1 SEL0 BYP PDS VP VN ENS
XDRV VDD VDDD VSS EN LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9 LO10 LO11 LO12 LO13 LO14 LO15 SWAP SEL3 SEL2 SEL1 SEL0 BYP PDS
+ GL0 GL1 GL2 GL3 GL4 GL5 GL6 GL7 GL8 GL9 GL10 GL11 GL12 GL13 GL14 GL15 GH0 GH1 GH2 GH3 GH4 GH5 GH6 GH7 GH8 GH9 GH10 GH11 GH12 GH13 GH14 GH15 GLA GLB GHA GHB
+ SPA SPAB SPB SPBB SNA SNAB SNB SNBB FBYP FBYPB ENA ENAB PD ENS BOK abotemp_drv
XBIAS VDD VSS ENA ENAB VBP VBC BOK abotemp_bias
XCORE VDD VSS VBP VBC GL0 GL1 GL2 GL3 GL4 GL5 GL6 GL7 GL8 GL9 GL10 GL11 GL12 GL13 GL14 GL15 GH0 GH1 GH2 GH3 GH4 GH5 GH6 GH7 GH8 GH9 GH10 GH11 GH12 GH13 GH14 GH15 GLA GLB GHA GHB EA EB abotemp_core
XSEL VDD VSS EA EB XP XN SPA SPAB SPB SPBB SNA SNAB SNB SNBB PD abotemp_sel
* estimated until the top level is drawn: EA from the core's right edge (metal3) to the selector,
* about 50 um at 0.4 um width, 87 aF/um
CWEA EA VSS 5f
* estimated until the top level is drawn: EB, the same route on metal2 beside EA (83 aF/um)
CWEB EB VSS 5f
* one averaging path each for VP and VN, identical, so switch charge and leakage match on both
XFP VDD VSS XP VP FBYP FBYPB abotemp_filt
XFN VDD VSS XN VN FBYP FBYPB abotemp_filt
.ends abotemp_analog
