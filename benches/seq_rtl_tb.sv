// seq_rtl_tb: abotemp_seq from random register contents, to show that reset defines every state
`timescale 1ns/1ps
module seq_rtl_tb;
  localparam int N_BIAS = 8, N_LOW = 28, N_PRE = 40, N_BYP = 96, N_RDY = 184;
  localparam real TCLK = 500.0;   // 2 MHz

  logic clk, en_s;
  initial begin
    clk = 1'b0;
    en_s = 1'b0;
  end
  logic [15:0] lo;
  logic swap, byp, pds, rdy;
  logic [3:0] sel;
  int failures = 0;

  abotemp_seq dut (.clk(clk), .en_s(en_s), .lo(lo), .swap(swap), .sel(sel),
                   .byp(byp), .pds(pds), .rdy(rdy));
  abotemp_model model (.ena(en_s), .lo(lo), .swap(swap), .sel(sel), .byp(byp), .pds(pds));

  // model output from RDY's first rise, every 5 ns for 320 clocks
  localparam real S0 = 233.35e-6;
  localparam int WATCH_CLOCKS = 320, SETTLE_CLOCKS = 128;
  real track [$];
  bit watching = 1'b0;
  always #5 if (watching) track.push_back(model.vp - model.vn);
  initial begin
    @(posedge rdy);
    watching = 1'b1;
    #(WATCH_CLOCKS * TCLK);
    watching = 1'b0;
  end

  always #(TCLK/2) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // The power-down set that SEQ must hold in reset.
  task automatic check_reset_set(input string where);
    if (sel !== 4'b1111 || byp !== 1'b1 || pds !== 1'b1 || rdy !== 1'b0)
      fail($sformatf("%s: outputs not the reset set (sel=%b byp=%b pds=%b rdy=%b)",
                     where, sel, byp, pds, rdy));
  endtask

  // Waits for the rising edge of clk and returns just after the outputs have moved.
  task automatic rise();
    @(posedge clk); #1;
  endtask

  // Runs a full wake-up from EN_S rising (just after a rising edge) and checks
  // every phase; returns the clocks from EN_S to RDY.
  task automatic wake(output int rdy_clk);
    int n;
    bit seen_rdy;
    rdy_clk = -1;
    seen_rdy = 0;
    for (n = 1; n <= 260; n++) begin
      rise();
      // after rising edge n (n >= 2) the count is n - 2: edges 1 and 2 fill the
      // synchroniser, and the count leaves 0 at edge 3. RDY: count N_RDY, edge 2 + N_RDY.
      if (n <= 1 + N_BIAS) begin
        if (pds !== 1'b1) fail($sformatf("edge %0d: PD request missing in the bias wait", n));
        if (sel !== 4'b1111) fail($sformatf("edge %0d: selector not closed in the bias wait", n));
      end else if (n <= 1 + N_LOW) begin
        if (pds !== 1'b0) fail($sformatf("edge %0d: PD request in pre-charge", n));
        if (sel !== 4'b0101) fail($sformatf("edge %0d: pre-charge selector %b, not both on EB", n, sel));
        if (swap !== 1'b0 || lo !== 16'h0001) fail($sformatf("edge %0d: rotation moved in pre-charge", n));
        #(TCLK/2);  // low half: still closed, no blanking
        if (sel !== 4'b0101) fail($sformatf("edge %0d: pre-charge selector blanked", n));
      end else if (n <= 1 + N_PRE) begin
        if (pds !== 1'b0) fail($sformatf("edge %0d: PD request in pre-charge", n));
        if (sel !== 4'b0110) fail($sformatf("edge %0d: selector %b, not VP on EB and VN on EA", n, sel));
        if (swap !== 1'b0 || lo !== 16'h0001) fail($sformatf("edge %0d: rotation moved in pre-charge", n));
        #(TCLK/2);
        if (sel !== 4'b0110) fail($sformatf("edge %0d: low pre-charge selector blanked", n));
      end else begin
        if (sel !== 4'b0000) fail($sformatf("edge %0d: selector not blanked in the high half", n));
        #(TCLK/2);
        if (sel !== (swap ? 4'b1001 : 4'b0110))
          fail($sformatf("edge %0d: tracking pair %b wrong for swap %b", n, sel, swap));
      end
      if (byp !== (n <= 1 + N_BYP)) fail($sformatf("edge %0d: bypass %b", n, byp));
      if (rdy && !seen_rdy) begin
        seen_rdy = 1;
        rdy_clk = n;
      end
      if (!rdy && seen_rdy) fail($sformatf("edge %0d: RDY fell", n));
    end
    if (!seen_rdy) fail("RDY never rose");
    else if (rdy_clk != 2 + N_RDY) fail($sformatf("RDY at %0d clocks, expected %0d", rdy_clk, 2 + N_RDY));
  endtask

  // One full DEM cycle of 32 clocks: one-hot, 32 distinct sub-states, each unit low in
  // both swap states, swap every clock, rotation every second clock.
  task automatic dem_cycle();
    bit [16:0] seen [$];
    bit [1:0] unit_swaps [16];
    logic prev_swap;
    logic [15:0] prev_lo;
    foreach (unit_swaps[i]) unit_swaps[i] = 2'b00;
    prev_swap = swap;
    prev_lo = lo;
    for (int c = 0; c < 32; c++) begin
      rise();
      if (!$onehot(lo)) fail($sformatf("LO not one-hot: %h", lo));
      if (swap === prev_swap) fail("SWAP did not toggle on a clock");
      if (prev_swap == 1'b1) begin
        if (lo !== {prev_lo[14:0], prev_lo[15]}) fail("rotation did not step after both swap states");
      end else if (lo !== prev_lo) fail("rotation stepped inside a swap pair");
      foreach (seen[i]) if (seen[i] == {swap, lo}) fail("sub-state repeated within 32 clocks");
      seen.push_back({swap, lo});
      for (int u = 0; u < 16; u++) if (lo[u]) unit_swaps[u][swap] = 1'b1;
      prev_swap = swap;
      prev_lo = lo;
    end
    if (seen.size() != 32) fail("fewer than 32 sub-states");
    foreach (unit_swaps[u]) if (unit_swaps[u] != 2'b11)
      fail($sformatf("unit %0d not low in both swap states", u));
  endtask

  initial begin
    int rdy_clocks, r2;
    logic [23:0] frozen;

    // 1. Random start, EN_S low: the outputs are the power-down set at once, whatever
    //    the registers hold, and the clock is gated (nothing moves however long the
    //    clock runs).
    #1;
    check_reset_set("EN_S low at start, random registers");
    frozen = {rdy, pds, byp, sel, swap, lo[15:0]};
    repeat (40) begin
      rise();
      if ({rdy, pds, byp, sel, swap, lo} !== frozen) fail("state moved with EN_S low (clock not gated)");
    end
    if (lo !== 16'h0001 || swap !== 1'b0) fail("reset did not define LO and SWAP");

    // 2. Wake-up from EN_S, just after a rising edge.
    #5 en_s = 1'b1;
    wake(rdy_clocks);

    // 3. Two full DEM cycles, then the model's output against its settled value
    dem_cycle();
    dem_cycle();
    wait (!watching && track.size() > 0);
    check_model_output();

    // 4. EN_S falls mid-cycle, in the low half: reset lands at once, without a clock.
    @(negedge clk); #50 en_s = 1'b0; #1;
    check_reset_set("EN_S fell mid-cycle");
    if (lo !== 16'h0001 || swap !== 1'b0) fail("EN_S low did not reset the rotation");
    repeat (5) begin
      rise();
      check_reset_set("EN_S low, clock running");
    end

    // 5. A short EN_S pulse mid-cycle (high for 100 ns, inside the low half): no edge
    //    passes the gate, so nothing moves, and the state stays reset.
    @(negedge clk); #50 en_s = 1'b1; #100 en_s = 1'b0;
    repeat (4) begin
      rise();
      check_reset_set("after a short EN_S pulse");
    end

    // 6. A short EN_S drop in the middle of a wake-up restarts the count from zero.
    @(posedge clk); #5 en_s = 1'b1;
    repeat (60) rise();
    @(negedge clk); #50 en_s = 1'b0; #100 en_s = 1'b1;
    check_reset_set("EN_S drop during wake-up");
    // realign to just after a rising edge, as wake() expects: EN_S is high, so the
    // synchroniser counts from this edge on
    wake_after_drop(r2);

    // figures: rdy_clocks from EN_S rising to RDY, failures one for every failed check
    $display("rdy_clocks = %0d", rdy_clocks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Once RDY is high the model's VP-VN stays within 0.5 C of its settled value, the mean of
  // the last four full DEM cycles of the watch.
  task automatic check_model_output();
    int settle = SETTLE_CLOCKS * int'(TCLK / 5.0);
    real settled = 0.0, worst = 0.0;
    if (track.size() < settle) begin
      fail("model output: too few samples after RDY");
      return;
    end
    for (int i = track.size() - settle; i < track.size(); i++) settled += track[i];
    settled /= settle;
    foreach (track[i]) begin
      if (track[i] - settled > worst) worst = track[i] - settled;
      if (settled - track[i] > worst) worst = settled - track[i];
    end
    $display("model_settled_mv = %.4f, model_rdy_err_c = %.5f (model on its nominal tt parameters)",
             settled * 1e3, worst / S0);
    if (worst > 0.5 * S0) fail($sformatf("model VP-VN %.3f C from settled after RDY", worst / S0));
  endtask

  // After a drop that ended in a low half, the next rising edge is synchroniser edge 1.
  task automatic wake_after_drop(output int rdy_clk);
    wake(rdy_clk);
    if (rdy_clk != 2 + N_RDY) fail("wake-up after an EN_S drop did not restart the full count");
  endtask
endmodule
