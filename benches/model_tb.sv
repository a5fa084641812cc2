// Testbench of the model bench: the sequencer drives the real-number model through a wake-up.
`timescale 1ns / 1ps
module model_tb;
  localparam real S0 = 233.35e-6;
  localparam real T_EN = 5000.0, T_END = 300200.0, T_SETTLE = 236200.0;

  logic clk = 1'b0, en_s = 1'b0;
  logic [15:0] lo;
  logic [3:0] sel;
  logic swap, byp, pds, rdy;

  abotemp_seq seq (.clk(clk), .en_s(en_s), .lo(lo), .swap(swap), .sel(sel), .byp(byp), .pds(pds),
                   .rdy(rdy));
  abotemp_model model (.ena(en_s), .lo(lo), .swap(swap), .sel(sel), .byp(byp), .pds(pds));

  always #250 clk = ~clk;

  // EN_S rises at 5 us; a 2 ns pulse at the start gives the asynchronous reset its edge
  initial begin
    #1 en_s = 1'b1;
    #2 en_s = 1'b0;
    #(T_EN - 3.0) en_s = 1'b1;
  end

  // VP-VN every 5 ns, the settled mean over the last four full cycles
  real diff [$];
  real times [$];
  real sum = 0.0, top = -1.0, bottom = 1.0;
  int count = 0;
  always #5 begin
    diff.push_back(model.vp - model.vn);
    times.push_back($realtime);
    if ($realtime > T_SETTLE && $realtime <= T_END) begin
      sum += model.vp - model.vn;
      count++;
      if (model.vp - model.vn > top) top = model.vp - model.vn;
      if (model.vp - model.vn < bottom) bottom = model.vp - model.vn;
    end
  end

  initial begin
    real settled;
    real wake;
    wake = 0.0;
    #(T_END + 1.0);
    if (count == 0) $fatal(1, "model_tb: no samples in the settling window");
    settled = sum / count;
    foreach (diff[i])
      if ((diff[i] - settled > 0.5 * S0 || settled - diff[i] > 0.5 * S0) && times[i] > wake)
        wake = times[i];
    $display("model_settled_mv = %.6f", settled * 1e3);
    $display("model_static_mv = %.6f", model.static_average() * 1e3);
    $display("model_wake_us = %.3f", (wake - T_EN) * 1e-3);
    $display("model_ripple_c = %.6f", (top - bottom) / S0);
    $finish;
  end
endmodule
