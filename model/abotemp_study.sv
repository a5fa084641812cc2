// Static studies of the real-number model: mismatch samples and the linearity sweep.
`timescale 1ns / 1ps
module abotemp_study;
  localparam real S0 = 233.35e-6;

  logic [15:0] lo = 16'h0001;
  logic [3:0] sel = 4'hf;
  logic ena = 1'b0, swap = 1'b0, byp = 1'b1, pds = 1'b1;
  abotemp_model model (.ena(ena), .lo(lo), .swap(swap), .sel(sel), .byp(byp), .pds(pds));

  // one standard normal draw, resolved to 1e-6
  integer seed = 1;
  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Mismatch: unit currents, PNP saturation currents and ideality, selector offset, each a
  // normal draw around the nominal parameters; the reading error against nominal, in C.
  task automatic mismatch(input int samples, input real sigma_iu, input real sigma_is,
                          input real sigma_n, input real sigma_offset_c, input string file);
    real iu0 [16], iul0 [16], is0 [4], n0 [4];
    real nominal, error, sum = 0.0, sum2 = 0.0, worst = 0.0, g, mean, sigma;
    int fd;
    fd = $fopen(file, "w");
    if (fd == 0) $fatal(1, "abotemp_study: cannot write %s", file);
    foreach (iu0[k]) begin
      iu0[k] = model.iu[k];
      iul0[k] = model.iul[k];
    end
    foreach (is0[q]) begin
      is0[q] = model.is_q[q];
      n0[q] = model.n_q[q];
    end
    nominal = model.static_average();
    for (int i = 0; i < samples; i++) begin
      foreach (iu0[k]) begin
        g = gauss();
        model.iu[k] = iu0[k] * (1.0 + sigma_iu * g);
        model.iul[k] = iul0[k] * (1.0 + sigma_iu * g);
      end
      foreach (is0[q]) begin
        model.is_q[q] = is0[q] * (1.0 + sigma_is * gauss());
        model.n_q[q] = n0[q] + sigma_n * gauss();
      end
      model.offset_v = sigma_offset_c * S0 * gauss();
      error = (model.static_average() - nominal) / S0;
      $fdisplay(fd, "%.6f", error);
      sum += error;
      sum2 += error * error;
      if (error > worst) worst = error;
      if (-error > worst) worst = -error;
    end
    $fclose(fd);
    mean = sum / samples;
    sigma = $sqrt(sum2 / samples - mean * mean);
    $display("samples = %0d", samples);
    $display("mean_c = %.5f", mean);
    $display("sigma_c = %.5f", sigma);
    $display("three_sigma_c = %.5f", 3.0 * sigma);
    $display("worst_c = %.5f", worst);
  endtask

  // Linearity: the 32 static sub-states at every degree, in the DC benches' file format.
  task automatic linearity(input string file);
    int fd;
    real va, vb;
    fd = $fopen(file, "w");
    if (fd == 0) $fatal(1, "abotemp_study: cannot write %s", file);
    for (int t = -40; t <= 125; t++) begin
      model.temp_c = t;
      for (int k = 0; k < 32; k++) begin
        va = model.emitter(16'h0001 << (k / 2), k[0], 1'b0);
        vb = model.emitter(16'h0001 << (k / 2), k[0], 1'b1);
        if (k[0]) $fdisplay(fd, "%0d %0d %.12e %.12e", t, k, va, vb);
        else $fdisplay(fd, "%0d %0d %.12e %.12e", t, k, vb, va);
      end
    end
    $fclose(fd);
  endtask

  initial begin
    string study, file;
    int samples;
    real sigma_iu, sigma_is, sigma_n, sigma_offset_c;
    #1;
    if (!$value$plusargs("study=%s", study)) $fatal(1, "abotemp_study: no +study=");
    if (!$value$plusargs("out=%s", file)) $fatal(1, "abotemp_study: no +out=");
    if (study == "mismatch") begin
      if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("seed=%d", seed) ||
          !$value$plusargs("sigma_iu=%g", sigma_iu) || !$value$plusargs("sigma_is=%g", sigma_is) ||
          !$value$plusargs("sigma_n=%g", sigma_n) ||
          !$value$plusargs("sigma_offset_c=%g", sigma_offset_c))
        $fatal(1, "abotemp_study: mismatch needs +samples +seed +sigma_iu +sigma_is +sigma_n +sigma_offset_c");
      mismatch(samples, sigma_iu, sigma_is, sigma_n, sigma_offset_c, file);
    end else if (study == "linearity") linearity(file);
    else $fatal(1, "abotemp_study: unknown study %s", study);
    $finish;
  end
endmodule
