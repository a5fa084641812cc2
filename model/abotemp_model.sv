// Real-number model of abotemp's analog chain, driven by the sequencer's outputs. Each branch
// holds two PNPs whose emitter voltage follows VEB = n Vt ln(IE/IS); IS and n are fitted to
// block runs at the operating currents, so beta, reverse Early and high injection there are
// lumped into them. The sixteen units carry their own currents, the selector tracks the branch
// that SEL names and holds it while blanked, and each output is the filter's two-pole RC ladder,
// bypassed while BYP is high. Parameters come from the file named by +model_params=FILE.
`timescale 1ns / 1ps
module abotemp_model (
  input logic        ena,
  input logic [15:0] lo,
  input logic        swap,
  input logic [3:0]  sel,    // {SPA, SPB, SNA, SNB}, 1 = closed
  input logic        byp,
  input logic        pds
);
  localparam real K_Q = 8.617333262e-5;   // V/K
  localparam real STEP_NS = 5.0;

  // parameters
  real tref_c = 27.0;                      // temperature of the block runs
  real temp_c = 27.0;                      // temperature the model runs at
  real iu [16];                            // unit currents on the high branch at tref_c, A
  real iul [16];                           // the same units on the low branch
  real is_q [4];                           // Q1..Q4 saturation current at tref_c, A
  real n_q [4];                            // Q1..Q4 ideality at tref_c
  real eg = 1.125, xti = 5.0;              // IS(T), as the kit's card writes it
  real n_t1 = 0.0, n_t2 = 0.0;             // n(T) - n(tref), per K and K^2
  real iu_t1 = 0.0, iu_t2 = 0.0;           // relative unit current change, per K and K^2
  real r1, r2, c1, c2, c_hold, c_load, r_byp;
  real offset_v = 0.0;                     // selector offset, referred to VP-VN

  // state
  real ea, eb;                             // emitter nodes
  real xp, xn;                             // hold nodes
  real n1p, n1n;                           // ladder middle nodes
  real vp, vn;                             // outputs

  // diode law
  function automatic real vt();
    return K_Q * (temp_c + 273.15);
  endfunction

  function automatic real ideality(int q);
    real dt = temp_c - tref_c;
    return n_q[q] + n_t1 * dt + n_t2 * dt * dt;
  endfunction

  function automatic real sat_current(int q);
    real ratio = (temp_c + 273.15) / (tref_c + 273.15);
    real n = ideality(q);
    return is_q[q] * $pow(ratio, xti / n) * $exp(eg / (n * vt()) * (ratio - 1.0));
  endfunction

  function automatic real unit_current(int k, bit on_low);
    real dt = temp_c - tref_c;
    return (on_low ? iul[k] : iu[k]) * (1.0 + iu_t1 * dt + iu_t2 * dt * dt);
  endfunction

  // Emitter voltage of two parallel PNPs carrying ie: Newton on the sum of their diode currents.
  function automatic real branch_veb(int qa, int qb, real ie);
    real v, f, df, ia, ib, na, nb, isa, isb;
    if (ie <= 0.0) return 0.0;
    na = ideality(qa) * vt();
    nb = ideality(qb) * vt();
    isa = sat_current(qa);
    isb = sat_current(qb);
    v = 0.5 * (na + nb) * $ln(ie / (isa + isb));
    for (int i = 0; i < 50; i++) begin
      ia = isa * $exp(v / na);
      ib = isb * $exp(v / nb);
      f = ia + ib - ie;
      df = ia / na + ib / nb;
      v = v - f / df;
      if (f / df < 1e-13 && f / df > -1e-13) break;
    end
    return v;
  endfunction

  // Branch current of sub-state k = 2 r + s: unit r on the low branch, SWAP = s.
  // SWAP = 0 puts the low branch on A (Q1, Q2), SWAP = 1 on B (Q3, Q4).
  function automatic real branch_current(logic [15:0] low_units, logic swapped, logic branch_b);
    real i_low = 0.0, i_high = 0.0;
    for (int k = 0; k < 16; k++)
      if (low_units[k]) i_low += unit_current(k, 1'b1);
      else i_high += unit_current(k, 1'b0);
    return (branch_b ^ swapped) ? i_high : i_low;
  endfunction

  function automatic real emitter(logic [15:0] low_units, logic swapped, logic branch_b);
    real ie = branch_current(low_units, swapped, branch_b);
    return branch_b ? branch_veb(2, 3, ie) : branch_veb(0, 1, ie);
  endfunction

  // Averaged VP-VN of the 32 static sub-states, as the DC benches take it.
  function automatic real static_average();
    real va, vb, sum = 0.0;
    for (int r = 0; r < 16; r++)
      for (int s = 0; s < 2; s++) begin
        va = emitter(16'h0001 << r, s[0], 1'b0);
        vb = emitter(16'h0001 << r, s[0], 1'b1);
        sum += (s != 0) ? (va - vb) : (vb - va);
      end
    return sum / 32.0 + offset_v;
  endfunction

  // parameter file
  function automatic void read_params(string file);
    int fd, fields, index, dot, found_iu = 0, found_iul = 0, found_is = 0, found_n = 0, found_rc = 0;
    string line, key, prefix, suffix;
    real value;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "abotemp_model: cannot open parameter file %s", file);
    while ($fgets(line, fd) != 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%s %g", key, value);
      if (fields != 2) $fatal(1, "abotemp_model: unreadable line in %s: %s", file, line);
      dot = 0;
      for (int i = 0; i < key.len(); i++) if (key[i] == ".") dot = i;
      prefix = key;
      suffix = "";
      if (dot > 0) begin
        prefix = key.substr(0, dot - 1);
        suffix = key.substr(dot + 1, key.len() - 1);
      end
      index = suffix.atoi();
      if (prefix == "iu" && dot > 0 && index >= 0 && index < 16) begin
        iu[index] = value;
        found_iu |= 1 << index;
      end else if (prefix == "iul" && dot > 0 && index >= 0 && index < 16) begin
        iul[index] = value;
        found_iul |= 1 << index;
      end else if (prefix == "is" && dot > 0 && index >= 1 && index <= 4) begin
        is_q[index - 1] = value;
        found_is |= 1 << (index - 1);
      end else if (prefix == "n" && dot > 0 && index >= 1 && index <= 4) begin
        n_q[index - 1] = value;
        found_n |= 1 << (index - 1);
      end else begin
        if (key == "tref_c") tref_c = value;
        else if (key == "temp_c") temp_c = value;
        else if (key == "eg") eg = value;
        else if (key == "xti") xti = value;
        else if (key == "n_t1") n_t1 = value;
        else if (key == "n_t2") n_t2 = value;
        else if (key == "iu_t1") iu_t1 = value;
        else if (key == "iu_t2") iu_t2 = value;
        else if (key == "offset_v") offset_v = value;
        else if (key == "r1") begin r1 = value; found_rc |= 1; end
        else if (key == "r2") begin r2 = value; found_rc |= 2; end
        else if (key == "c1") begin c1 = value; found_rc |= 4; end
        else if (key == "c2") begin c2 = value; found_rc |= 8; end
        else if (key == "c_hold") begin c_hold = value; found_rc |= 16; end
        else if (key == "c_load") begin c_load = value; found_rc |= 32; end
        else if (key == "r_byp") begin r_byp = value; found_rc |= 64; end
        else $fatal(1, "abotemp_model: unknown parameter %s in %s", key, file);
      end
    end
    $fclose(fd);
    if (found_iu != 'hffff || found_iul != 'hffff || found_is != 'hf || found_n != 'hf || found_rc != 'h7f)
      $fatal(1, "abotemp_model: %s lacks parameters (units %h %h, IS %h, n %h, filter %h)",
             file, found_iu, found_iul, found_is, found_n, found_rc);
  endfunction

  initial begin
    string file;
    if (!$value$plusargs("model_params=%s", file))
      $fatal(1, "abotemp_model: no +model_params=FILE");
    read_params(file);
    ea = 0.0; eb = 0.0; xp = 0.0; xn = 0.0;
    n1p = 0.0; n1n = 0.0; vp = 0.0; vn = 0.0;
  end

  // One path of the filter, forward Euler. A hold node follows its tracked emitter; while
  // blanked it is a capacitor on R1. BYP shorts R1 and R2 and joins IN to OUT.
  task automatic ladder(input bit tracking, input real source, input real dt,
                        inout real hold, inout real mid, inout real out);
    real g1 = 1.0 / r1, g2 = 1.0 / r2, gb = 0.0;
    real i1, i2, ib;
    if (byp) begin
      g1 += 1.0 / r_byp;
      g2 += 1.0 / r_byp;
      gb = 1.0 / r_byp;
    end
    i1 = (hold - mid) * g1;
    i2 = (mid - out) * g2;
    ib = (hold - out) * gb;
    if (tracking) hold = source;
    else hold -= (i1 + ib) * dt / c_hold;
    mid += (i1 - i2) * dt / c1;
    out += (i2 + ib) * dt / (c2 + c_load);
  endtask

  // emitters: solved again only when the sub-state changes
  always @(ena, pds, lo, swap) begin
    if (!ena || pds) begin
      ea = 0.0;
      eb = 0.0;
    end else begin
      ea = emitter(lo, swap, 1'b0);
      eb = emitter(lo, swap, 1'b1);
    end
  end

  // selector and filter: a closed pair of switches shorts EA and EB onto the hold node
  always #(STEP_NS) begin : filter_step
    real src_p, src_n;
    src_p = sel[3] && sel[2] ? 0.5 * (ea + eb) : (sel[3] ? ea : eb);
    src_n = sel[1] && sel[0] ? 0.5 * (ea + eb) : (sel[1] ? ea : eb);
    ladder(sel[3] || sel[2], src_p + 0.5 * offset_v, STEP_NS * 1e-9, xp, n1p, vp);
    ladder(sel[1] || sel[0], src_n - 0.5 * offset_v, STEP_NS * 1e-9, xn, n1n, vn);
  end
endmodule
