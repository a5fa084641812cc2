// seq_reset_tb: Icarus reset test of abotemp_seq (bench seq_reset)
`timescale 1ns/1ps
module seq_reset_tb;
  localparam real TCLK       = 500.0;     // 2 MHz
  localparam real T_EN       = 20_130.0;  // inside a high half, off the clock grid
  localparam int  MAX_CLOCKS = 260;
  localparam int  NOUT       = 24;

  // Declaration values give no event at time 0, so no register sees a reset edge and
  // every register and latch stays x until the logic itself defines it. The clock
  // starts high, which keeps the gate's latch closed for the first half period.
  logic clk  = 1'b1;
  logic en_s = 1'b0;

  logic [15:0] lo;
  logic        swap, byp, pds, rdy;
  logic [3:0]  sel;

  abotemp_seq dut (.clk(clk), .en_s(en_s), .lo(lo), .swap(swap), .sel(sel),
                   .byp(byp), .pds(pds), .rdy(rdy));

  always #(TCLK/2) clk = ~clk;

  // output watch
  wire [NOUT-1:0] outs = {rdy, pds, byp, sel, swap, lo};
  logic [NOUT-1:0] unknown = '0;
  bit watching = 1'b0;

  function automatic string bit_name(input int i);
    if (i < 16)  return $sformatf("lo[%0d]", i);
    if (i == 16) return "swap";
    if (i < 21)  return $sformatf("sel[%0d]", i - 17);
    if (i == 21) return "byp";
    if (i == 22) return "pds";
    return "rdy";
  endfunction

  always @(outs or watching)
    if (watching)
      for (int i = 0; i < NOUT; i++)
        if (!unknown[i] && (outs[i] === 1'bx || outs[i] === 1'bz)) begin
          unknown[i] = 1'b1;
          $display("UNKNOWN %s = %b first at %t", bit_name(i), outs[i], $time);
        end

  // stimulus
  initial begin
    int clocks, count;
    bit rose;

    $timeformat(-9, 0, " ns", 0);
    #(TCLK) watching = 1'b1;

    #(T_EN - TCLK) en_s = 1'b1;
    rose = 1'b0;
    clocks = 0;
    while (!rose && clocks < MAX_CLOCKS) begin
      @(posedge clk) #1;
      clocks++;
      rose = (rdy === 1'b1);
    end

    // one more clock, both halves, with RDY high
    if (rose) #(TCLK);
    watching = 1'b0;

    count = 0;
    for (int i = 0; i < NOUT; i++) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    if (rose) $display("rdy_clocks = %0d", clocks);
    else $display("RDY never rose within %0d clocks of EN_S", MAX_CLOCKS);
    $finish;
  end
endmodule
