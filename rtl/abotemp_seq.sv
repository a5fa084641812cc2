// abotemp_seq: the sequencer of abotemp (VDDD domain).
//
// Makes the 16-phase one-hot rotation of the current units (LO), the PNP swap, the
// selector lines with blanking, the filter bypass, the power-down request and RDY,
// and runs the wake-up count of the architecture ("abotemp architecture", section
// "Timing: one sub-state per clock").
//
// Clock gating: the clock passes only while EN_S is high, through a latch-based gate
// (the latch is transparent while CLK is low, so the gated clock never has a short
// pulse). EN_S is DRV's ENS: EN and both supplies present, so the sequencer is held
// in reset until the pin and both supplies are valid, in either supply order.
//
// Reset: asserted asynchronously by EN_S low, released through a two-flop
// synchroniser on the gated clock. While in reset every selector line is closed, the
// bypass is on and power-down is requested, as DRV's own power-down set.
//
// Timing of one sub-state (one clock, 500 ns at 2 MHz): at the rising edge SWAP
// toggles (every clock) and the rotation steps (every second clock), and every
// selector line opens at once (blanking, the high half); at the falling edge the
// selector closes on the new tracking pair: VP to the branch with fifteen units, VN to
// the branch with one.
//
// Wake-up counts, in gated clocks after the synchroniser (each phase waits for the
// one before; the architecture's budget: RDY within 200 clocks of EN):
//   count < N_BIAS          bias settles; PD holds the outputs at VSS
//   N_BIAS <= count < N_PRE both outputs on the high branch, selector closed (no
//                           blanking), filter bypassed: pre-charge
//   N_PRE <= count < N_BYP  rotation and swap running, blanked, filter bypassed
//   count >= N_BYP          filter resistors switched in
//   count >= N_RDY          RDY high
module abotemp_seq #(
  parameter int N_BIAS = 24,
  parameter int N_PRE  = 48,
  parameter int N_BYP  = 104,
  parameter int N_RDY  = 192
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

  // ---- clock gate: latch transparent while clk is low ------------------------------
  logic en_lat;
  always_latch begin
    if (!clk) en_lat = en_s;
  end
  wire gclk = clk & en_lat;

  // ---- reset: asynchronous assert by en_s low, synchronous release -----------------
  logic [1:0] sync;
  always_ff @(posedge gclk or negedge en_s) begin
    if (!en_s) sync <= 2'b00;
    else       sync <= {sync[0], 1'b1};
  end
  wire rst_n = sync[1];

  // ---- wake-up count, rotation and swap -----------------------------------------
  // Reset asynchronously by EN_S low and, while the synchroniser is filling,
  // synchronously too: the second path makes simulation agree with the level-sensitive
  // reset of the hardware where no reset edge happens (a register that powers up with
  // EN_S already low), and costs nothing in the hardware.
  logic [CW-1:0] count;
  logic [3:0]    rot;     // index of the unit on the low branch
  logic          swap_q;
  wire in_bias = count < CW'(N_BIAS);
  wire in_pre  = !in_bias && (count < CW'(N_PRE));
  wire dem     = count >= CW'(N_PRE);
  always_ff @(posedge gclk or negedge en_s) begin
    if (!en_s || !rst_n) begin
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

  wire run     = en_s && rst_n;   // level: reset set while EN_S is low, whatever the registers

  // ---- outputs --------------------------------------------------------------------
  // LO is decoded from the rotation index, so it is one-hot by construction.
  // Tracking pair: SWAP = 0 makes EA the low branch, so VN <- EA (SNA), VP <- EB (SPB).
  wire [3:0] track = swap_q ? 4'b1001 : 4'b0110;

  always_comb begin
    lo   = 16'h0001 << (run ? rot : 4'd0);
    swap = run && swap_q;
    if (!run || in_bias) begin
      sel = 4'b1111;                 // every selector closed, as in power-down
      pds = 1'b1;
    end else if (in_pre) begin
      sel = 4'b0101;                 // SPB and SNB: both outputs on EB, the high branch
      pds = 1'b0;
    end else begin
      sel = gclk ? 4'b0000 : track;  // blanked in the high half of each clock
      pds = 1'b0;
    end
    byp = !run || (count < CW'(N_BYP));
    rdy = run && (count >= CW'(N_RDY));
  end
endmodule
