// abotemp_seq_cosim: abotemp_seq with one input and one output vector, for ngspice's d_cosim
//
// vlnggen reorders ports, so the wrapper has one vector each way, and it names the library
// after the first .v argument, so this SystemVerilog file is a .v. In a d_cosim instance the
// first node of each list is the vector's most significant bit:
// [ens clko] [rdy pds byp sel3 sel2 sel1 sel0 swap lo15 ... lo0].
module abotemp_seq_cosim (
  input  logic [1:0]  din,
  output logic [23:0] dout
);
  logic [15:0] lo;
  logic        swap, byp, pds, rdy;
  logic [3:0]  sel;

  abotemp_seq u_seq (
    .clk (din[0]),
    .en_s(din[1]),
    .lo  (lo),
    .swap(swap),
    .sel (sel),
    .byp (byp),
    .pds (pds),
    .rdy (rdy)
  );

  assign dout = {rdy, pds, byp, sel, swap, lo};
endmodule
