* abotemp: temperature-sensing macro
.subckt abotemp VDD VDDD VSS EN CLK VP VN RDY
XANA VDD VDDD VSS EN LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9 LO10 LO11 LO12 LO13 LO14 LO15
+ SWAP SEL3 SEL2 SEL1 SEL0 BYP PDS VP VN ENS abotemp_analog
XCLK VDDD VSS CLK CLKO abotemp_clkin
* sequencer in d_cosim
* The including deck must define the model abotemp_seq_lib on the library from `make cosim`
* (build/cosim/abotemp_seq_cosim.so), since only a deck knows the project's path. In each list the
* first node is the vector's most significant bit: din = {en_s, clk}, dout = {rdy, pds, byp,
* sel[3:0], swap, lo[15:0]}.
AIN [ENS CLKO] [ens_d clk_d] abotemp_adc
ASEQ [ens_d clk_d] [rdy_d pds_d byp_d sel3_d sel2_d sel1_d sel0_d swap_d
+ lo15_d lo14_d lo13_d lo12_d lo11_d lo10_d lo9_d lo8_d lo7_d lo6_d lo5_d lo4_d lo3_d lo2_d lo1_d lo0_d]
+ abotemp_seq_lib
AOUT [rdy_d pds_d byp_d sel3_d sel2_d sel1_d sel0_d swap_d
+ lo15_d lo14_d lo13_d lo12_d lo11_d lo10_d lo9_d lo8_d lo7_d lo6_d lo5_d lo4_d lo3_d lo2_d lo1_d lo0_d]
+ [RDY PDS BYP SEL3 SEL2 SEL1 SEL0 SWAP
+ LO15 LO14 LO13 LO12 LO11 LO10 LO9 LO8 LO7 LO6 LO5 LO4 LO3 LO2 LO1 LO0] abotemp_dac
* bridges at the vddd parameter
* The bridges follow the corner's vddd, not the VDDD pin, so the controls stay driven while VDDD
* is absent.
.model abotemp_adc adc_bridge in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=1e-10 fall_delay=1e-10
.model abotemp_dac dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=1e-9 t_fall=1e-9
.ends abotemp
