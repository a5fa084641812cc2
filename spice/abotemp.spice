* abotemp: the temperature-sensing macro. Ports VDD VDDD VSS EN CLK VP VN RDY.
* abotemp_analog with the Schmitt clock input and the sequencer (rtl/abotemp_seq.sv) run in
* ngspice's d_cosim through its Verilator library, built by `make cosim` into
* build/cosim/abotemp_seq_cosim.so. The deck that instantiates abotemp defines the model
* `abotemp_seq_lib` (d_cosim, simulation = that library, by $ROOT), since the library's path
* is the project's and only a deck knows it; a deck without it fails to parse.
* Bridges: inputs read 0 below 0.3 VDDD and 1 above 0.7 VDDD; outputs drive 0 or VDDD with
* 1 ns edges (the vddd parameter is the sequencer's supply, a corner parameter).
* In a d_cosim instance the first node of each list is the vector's most significant bit:
* din = {en_s, clk}; dout = {rdy, pds, byp, sel[3:0], swap, lo[15:0]}.
.subckt abotemp VDD VDDD VSS EN CLK VP VN RDY
XANA VDD VDDD VSS EN LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9 LO10 LO11 LO12 LO13 LO14 LO15
+ SWAP SEL3 SEL2 SEL1 SEL0 BYP PDS VP VN ENS abotemp_analog
XCLK VDDD VSS CLK CLKO abotemp_clkin
AIN [ENS CLKO] [ens_d clk_d] abotemp_adc
ASEQ [ens_d clk_d] [rdy_d pds_d byp_d sel3_d sel2_d sel1_d sel0_d swap_d
+ lo15_d lo14_d lo13_d lo12_d lo11_d lo10_d lo9_d lo8_d lo7_d lo6_d lo5_d lo4_d lo3_d lo2_d lo1_d lo0_d]
+ abotemp_seq_lib
AOUT [rdy_d pds_d byp_d sel3_d sel2_d sel1_d sel0_d swap_d
+ lo15_d lo14_d lo13_d lo12_d lo11_d lo10_d lo9_d lo8_d lo7_d lo6_d lo5_d lo4_d lo3_d lo2_d lo1_d lo0_d]
+ [RDY PDS BYP SEL3 SEL2 SEL1 SEL0 SWAP
+ LO15 LO14 LO13 LO12 LO11 LO10 LO9 LO8 LO7 LO6 LO5 LO4 LO3 LO2 LO1 LO0] abotemp_dac
.model abotemp_adc adc_bridge in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=1e-10 fall_delay=1e-10
.model abotemp_dac dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=1e-9 t_fall=1e-9
.ends abotemp
