// The sequencer of abotemp runs in the VDDD domain and steers the macro from the 2 MHz
// clock: the one-hot rotation of the sixteen current units (LO), the PNP swap, the
// selector lines and the filter bypass. While EN_S is low it holds the power-down set
// (every selector closed, bypass on, power-down requested, RDY low) and gates its clock
// off. Once EN_S rises we count through the wake-up (bias, pre-charge, rotation with the
// filter bypassed, filter in) and raise RDY N_RDY clocks after the synchroniser lets go.
// In each clock the selector opens in the high half and closes on the new tracking pair
// in the low half.
module abotemp_seq #(
  parameter int N_BIAS = 8,
  parameter int N_LOW  = 28,
  parameter int N_PRE  = 40,
  parameter int N_BYP  = 96,
  parameter int N_RDY  = 184
) (
  input  logic        clk,   // clean clock from CLKIN
  input  logic        en_s,  // ENS from DRV: EN and both supplies present
  output logic [15:0] lo,    // one-hot: the unit that feeds the low branch
  output logic        swap,  // 0: L bus to branch A (EA low); 1: L bus to branch B
  output logic [3:0]  sel,   // {SPA, SPB, SNA, SNB}, 1 = closed
  output logic        byp,   // 1: filter resistors bypassed
  output logic        pds,   // 1: power-down request (PD on EA and EB)
  output logic        rdy    // output valid
);
  localparam int CW = $clog2(N_RDY + 1);

  // ---- clock gate ------------------------------------------------------------------
  // latch open while clk is low: no short gclk pulse
  logic en_lat;
  always_latch begin
    if (!clk) en_lat = en_s;
  end
  wire gclk = clk & en_lat;

  // ---- reset synchroniser ----------------------------------------------------------
  // The synchroniser runs on the free clock so that its flops take clock edges while
  // EN_S holds them in reset. A simulator then defines them even when EN_S was low from
  // power-up with no falling edge. Release still lands on gclk's first edge, since the
  // gate's latch samples EN_S at the same clock edge.
  logic [1:0] sync;
  always_ff @(posedge clk or negedge en_s) begin
    if (!en_s) sync <= 2'b00;
    else       sync <= {sync[0], 1'b1};
  end
  wire rst_n = sync[1];
  wire run   = en_s && rst_n;

  // ---- wake-up count, rotation and swap --------------------------------------------
  // Reset synchronously as well while the synchroniser fills. gclk has no edge while
  // EN_S is low, so a register that powered up with EN_S low is set here in simulation.
  // The hardware's asynchronous reset already covers it.
  logic [CW-1:0] count;
  logic [3:0]    rot;     // index of the unit on the low branch
  logic          swap_q;

  // wake-up phases, RDY within 200 clocks of EN
  wire in_bias = count < CW'(N_BIAS);                   // bias settles, PD on
  wire in_pre  = !in_bias && (count < CW'(N_PRE));      // pre-charge on the high branch
  wire dem     = count >= CW'(N_PRE);                   // rotation and swap running

  always_ff @(posedge gclk or negedge en_s) begin
    if (!en_s) begin
      count  <= '0;
      rot    <= '0;
      swap_q <= 1'b0;
    end else if (!rst_n) begin
      count  <= '0;
      rot    <= '0;
      swap_q <= 1'b0;
    end else begin
      if (count != CW'(N_RDY)) count <= count + 1'b1;
      if (dem) begin
        swap_q <= ~swap_q;
        if (swap_q) rot <= rot + 1'b1;   // step after both swap states
      end
    end
  end

  // ---- outputs ---------------------------------------------------------------------
  // tracking pair: SWAP = 0 makes EA the low branch, so VN <- EA (SNA), VP <- EB (SPB)
  wire [3:0] track = swap_q ? 4'b1001 : 4'b0110;

  always_comb begin
    lo   = 16'h0001 << (run ? rot : 4'd0);
    swap = run && swap_q;
    if (!run || in_bias) begin
      sel = 4'b1111;                 // power-down set
      pds = 1'b1;
    end else if (in_pre) begin
      // both outputs on EB (high), then VN on EA (low) unblanked
      sel = (count < CW'(N_LOW)) ? 4'b0101 : track;
      pds = 1'b0;
    end else begin
      sel = gclk ? 4'b0000 : track;  // blanked in the high half
      pds = 1'b0;
    end
    byp = !run || (count < CW'(N_BYP));   // filter in from N_BYP
    rdy = run && (count >= CW'(N_RDY));
  end
endmodule
