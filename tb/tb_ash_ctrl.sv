// tb_ash_ctrl: ash_ctrl around an ideal charge model of ash_core
`timescale 1ns/1ps
module tb_ash_ctrl;
  `include "core_map.svh"
  `include "thesis_tables.svh"

  localparam real TPH = 71.4;             // phase, ns
  localparam real LSB = 0.8 / 1024.0;     // V
  localparam real VREF = 0.2;             // REFP - VCM

  logic        cksw = 1'b0, rst_n = 1'b0, cmp = 1'b0, test = 1'b0;
  logic [29:0] sw;
  logic [3:0]  dsel;
  logic        az, trk, drdy, unc;
  logic [9:0]  dout;

  ash_ctrl dut (.cksw(cksw), .rst_n(rst_n), .test(test), .cmp(cmp), .sw(sw), .dsel(dsel),
                .az(az), .trk(trk), .dout(dout), .drdy(drdy), .unc(unc));

  always #(TPH / 2) cksw = ~cksw;

  // core model
  real cval [NC];
  real q    [NC];
  real qpar [NN];
  real vnode[NN];
  real cpar = 1e-9;
  real mu = 0.0;                          // op-amp 1/A
  real vos = 0.0;                         // op-amp offset
  real voff = 0.0;                        // comparator offset
  real vin = 0.0;
  real amat [NN][NN];
  real rhs  [NN];
  int  par  [NN];
  int  uidx [NN];
  int  failures = 0;

  function automatic real fabs(real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic int find(int n);
    while (par[n] != n) n = par[n];
    return n;
  endfunction

  function automatic real src_v(int n);
    case (n)
      N_REFP: return VREF;
      N_REFN: return -VREF;
      N_VINP: return vin / 2.0;
      N_VINN: return -vin / 2.0;
      default: return 0.0;
    endcase
  endfunction

  // coef * V(node) into row
  function automatic void addv(int row, int node, real coef);
    int r = find(node);
    if (r <= N_VINN) rhs[row] -= coef * src_v(r);
    else amat[row][uidx[r]] += coef;
  endfunction

  // one phase with groups g closed
  task automatic run_phase(input logic [NG-1:0] g);
    int nu, r, piv, a, b, src_of, out_of;
    real f, t;
    real x [NN];
    for (int n = 0; n < NN; n++) par[n] = n;
    for (int s = 0; s < NS; s++)
      if (g[SW_G[s]]) begin
        a = find(SW_A[s]);
        b = find(SW_B[s]);
        if (a != b) begin
          // a source or output stays root
          if (a < b) par[b] = a; else par[a] = b;
        end
      end
    // shorts between sources and outputs
    for (int n = 0; n <= N_OUT2; n++)
      for (int m = n + 1; m <= N_OUT2; m++)
        if (find(n) == find(m)) begin
          failures++;
          $display("FAIL: nodes %s and %s shorted", NODE_NAME[n], NODE_NAME[m]);
        end
    nu = 0;
    for (int n = 0; n < NN; n++) uidx[n] = -1;
    for (int n = N_OUT1; n < NN; n++)
      if (find(n) == n) begin uidx[n] = nu; nu++; end
    for (int i = 0; i < nu; i++) begin
      rhs[i] = 0.0;
      for (int j = 0; j < nu; j++) amat[i][j] = 0.0;
    end
    // charge on each floating group
    for (int n = N_OUT2 + 1; n < NN; n++) begin
      r = find(n);
      if (r != n || r <= N_OUT2) continue;
      for (int c = 0; c < NC; c++) begin
        if (find(CAP_TOP[c]) == r) begin
          addv(uidx[r], CAP_TOP[c], cval[c]);
          addv(uidx[r], CAP_BOT[c], -cval[c]);
          rhs[uidx[r]] += q[c];
        end
        if (find(CAP_BOT[c]) == r) begin
          addv(uidx[r], CAP_TOP[c], -cval[c]);
          addv(uidx[r], CAP_BOT[c], cval[c]);
          rhs[uidx[r]] -= q[c];
        end
      end
      for (int m = N_OUT1; m < NN; m++)
        if (find(m) == r) begin
          addv(uidx[r], m, cpar);
          rhs[uidx[r]] += qpar[m];
        end
    end
    // op-amp: mu (out1 - out2) = (sn2 - sn1) + vos; out1 + out2 = 0
    addv(uidx[N_OUT1], N_OUT1, mu);
    addv(uidx[N_OUT1], N_OUT2, -mu);
    addv(uidx[N_OUT1], N_SN2, -1.0);
    addv(uidx[N_OUT1], N_SN1, 1.0);
    rhs[uidx[N_OUT1]] += vos;
    addv(uidx[N_OUT2], N_OUT1, 1.0);
    addv(uidx[N_OUT2], N_OUT2, 1.0);
    // Gaussian elimination, partial pivoting
    for (int k = 0; k < nu; k++) begin
      piv = k;
      for (int i = k + 1; i < nu; i++) if (fabs(amat[i][k]) > fabs(amat[piv][k])) piv = i;
      if (fabs(amat[piv][k]) < 1e-15) begin
        failures++;
        $display("FAIL: singular core network (phase %0d)", dut.phase);
        return;
      end
      if (piv != k) begin
        for (int j = 0; j < nu; j++) begin t = amat[k][j]; amat[k][j] = amat[piv][j]; amat[piv][j] = t; end
        t = rhs[k]; rhs[k] = rhs[piv]; rhs[piv] = t;
      end
      for (int i = k + 1; i < nu; i++) begin
        f = amat[i][k] / amat[k][k];
        if (f != 0.0) begin
          for (int j = k; j < nu; j++) amat[i][j] -= f * amat[k][j];
          rhs[i] -= f * rhs[k];
        end
      end
    end
    for (int i = nu - 1; i >= 0; i--) begin
      t = rhs[i];
      for (int j = i + 1; j < nu; j++) t -= amat[i][j] * x[j];
      x[i] = t / amat[i][i];
    end
    for (int n = 0; n < NN; n++) begin
      r = find(n);
      vnode[n] = (r <= N_VINN) ? src_v(r) : x[uidx[r]];
    end
    for (int c = 0; c < NC; c++) q[c] = cval[c] * (vnode[CAP_TOP[c]] - vnode[CAP_BOT[c]]);
    for (int n = N_OUT1; n < NN; n++) qpar[n] = cpar * vnode[n];
  endtask

  // R8 only: phi3 without its C_e refresh
  bit no_swap_cds = 1'b0;

  // sw, and the decided groups steered as ash_swdrv does
  function automatic logic [NG-1:0] groups_now();
    logic [NG-1:0] g;
    logic          x;                   // sel1 if cmp, else sel0
    for (int k = 0; k < NG; k++) g[k] = sw[G_BIT[k]];
    if (no_swap_cds && dsel[1]) g[G_CN_V] = 1'b0;
    x = cmp ? dsel[3] : dsel[2];
    g[G_SP_BD] = g[G_SP_BD] | (dsel[0] & ~x);
    g[G_SP_BX] = g[G_SP_BX] | (dsel[0] & x);
    g[G_SC_TV] = g[G_SC_TV] | (dsel[1] & x);
    g[G_RC_TV] = g[G_RC_TV] | (dsel[1] & ~x);
    return g;
  endfunction

  // checking
  real alpha = 0.0, beta = 0.0, tol = 1e-9;
  int  bcol;                 // bench's column: 0 R, 1 S
  int  bop1, bop2;           // pair's ops, 1 = SUB
  int  bpair_ph = -1;        // phase in pair, 1..6
  real qp0, qc0, ip0, ic0;   // charges at pair start
  bit  dec;                  // bench comparator
  bit  last_trk = 1'b0;
  int  checked [1024];
  bit  tables_on = 1'b1;
  real err_sum = 0.0;        // sum |code - expected|
  int  expect_q[$];          // per conversion: code, -1 unchecked, -2 - k test conversion k
  int  cur_want = -1;
  int  cur_code;
  bit  test_s = 1'b0;        // test at the last edge
  bit  btm = 1'b0;           // bench's own test-mode flag
  // pair end: C_ic and the retained reference against the tables
  real ptol = 1e-6;          // relative to the pair's q (parasitics)
  real perr_max = 0.0;
  int  pair_fail = 0;
  int  pcount [4][2];
  // test mode
  int  tm_code [64];
  bit  tm_got [64];
  int  tm_b9_against = 0;    // b9 decisions against the forced bit
  int  tm_k;                 // test conversion now running
  bit  tm_unc, tm_f, tm_colu;  // its arm, forced b9, column
  int  upairs [2];           // uncancelled pairs checked, by column
  bit  tm_against = 1'b0;    // comparator offset against b9

  function automatic real tab(int seq, int col, int ph, int cap);
    return TAB[seq][col][ph - 1][cap][0] + TAB[seq][col][ph - 1][cap][1] * alpha
         + TAB[seq][col][ph - 1][cap][2] * beta;
  endfunction

  task automatic check_cap(string name, int c1, int c2, real want, int seq, int ph);
    if (fabs(q[c1] - want) > tol * 1.0 || fabs(q[c2] + want) > tol * 1.0) begin
      failures++;
      if (failures < 20)
        $display("FAIL: code %0d pair phase %0d seq %0d col %0d: C_%s %.6f/%.6f, table %.6f",
                 cur_code, ph, seq, bcol, name, q[c1], q[c2], want);
    end
  endtask

  task automatic check_pair_phase(int ph, bit pset);
    int seq = bop1 * 2 + bop2;
    check_cap("rc", C_RC1, C_RC2, tab(seq, bcol, ph, 3) * qc0, seq, ph);
    check_cap("sc", C_SC1, C_SC2, tab(seq, bcol, ph, 4) * qc0, seq, ph);
    check_cap("ic", C_IC1, C_IC2, ic0 + tab(seq, bcol, ph, 5) * qc0, seq, ph);
    if (pset) begin
      check_cap("rp", C_RP1, C_RP2, tab(seq, bcol, ph, 0) * qp0, seq, ph);
      check_cap("sp", C_SP1, C_SP2, tab(seq, bcol, ph, 1) * qp0, seq, ph);
      check_cap("ip", C_IP1, C_IP2, ip0 + tab(seq, bcol, ph, 2) * qp0, seq, ph);
    end
  endtask

  // after phi6: no first-order error in C_ic's gain or the next pair's q
  task automatic check_pair_end();
    int  seq = bop1 * 2 + bop2;
    int  ncol = (bop1 == bop2) ? 1 - bcol : bcol;
    real gic = q[C_IC1] - ic0;
    real ret = ncol ? q[C_SC1] : q[C_RC1];
    real e1 = fabs(gic - TAB[seq][bcol][5][5][0] * qc0) / fabs(qc0);
    real e2 = fabs(ret - TAB[seq][bcol][5][ncol ? 4 : 3][0] * qc0) / fabs(qc0);
    real e = (e1 > e2) ? e1 : e2;
    if (fabs(qc0) < 1e-12) e = 1.0;       // no reference
    pcount[seq][bcol]++;
    if (e > perr_max) perr_max = e;
    if (e > ptol) begin
      failures++;
      pair_fail++;
      if (pair_fail < 10)
        $display("FAIL: pair end seq %0d col %0d: C_ic gain %.3g, reference %.3g of q off (limit %.3g)",
                 seq, bcol, e1, e2, ptol);
    end
  endtask

  // uncancelled pair end: the untracked sequence's charges
  task automatic check_unc_pair_end();
    real s1 = bop1 ? -1.0 : 1.0;
    real s2 = bop2 ? -1.0 : 1.0;
    real g1 = bcol ? (1.0 - alpha) / 2.0 : (1.0 + alpha) / 2.0;   // C_sig's share of q
    real r1 = 1.0 - g1;
    real gic = q[C_IC1] - ic0;
    real ret = bcol ? q[C_SC1] : q[C_RC1];
    real e1 = fabs(gic - (s1 * g1 + s2 * g1 * r1) * qc0) / fabs(qc0);
    real e2 = fabs(ret - r1 * r1 * qc0) / fabs(qc0);
    upairs[bcol]++;
    if (fabs(qc0) < 1e-12 || e1 > 1e-6 || e2 > 1e-6) begin
      failures++;
      $display("FAIL: uncancelled pair seq %0d col %0d: C_ic gain %.3g, reference %.3g of q off",
               bop1 * 2 + bop2, bcol, e1, e2);
    end
  endtask

  always @(posedge cksw) test_s <= test;

  // every phase, just after the controller has moved
  always @(posedge cksw) begin
    #1;
    if (last_trk) cmp = dec;             // strobe
    if (!rst_n) begin
      bpair_ph = -1;
    end else begin
      case (dut.phase)
        5'd0: if (dut.run) btm = test_s;
        5'd2, 5'd8, 5'd14, 5'd20, 5'd26: begin
          if (dut.phase == 5'd2) bcol = (btm && tm_unc) ? tm_colu : 0;
          bop1 = (btm && dut.phase == 5'd2) ? tm_f : cmp;
          bop2 = 0;
          qp0 = q[C_RP1];
          qc0 = bcol ? q[C_SC1] : q[C_RC1];
          ip0 = q[C_IP1];
          ic0 = q[C_IC1];
          bpair_ph = 1;
        end
        5'd4, 5'd10, 5'd16, 5'd22: bop2 = cmp;
        default: ;
      endcase
      // b9 against the forced bit
      if (btm && dut.phase == 5'd2 && cmp == tm_f) tm_b9_against--;
      if (btm && dut.phase == 5'd2) tm_b9_against++;
    end
    if (rst_n && dut.run && dut.phase == 5'd0) expect_q.push_back(cur_want);
    run_phase(groups_now());
    if (rst_n && bpair_ph >= 1) begin
      // LSB refresh: predict, convert
      if (tables_on && !(btm && tm_unc)) begin
        check_pair_phase(bpair_ph, !(dut.phase == 5'd27));
        if (bpair_ph == 6) check_pair_end();
      end
      if (btm && tm_unc && bpair_ph == 6) check_unc_pair_end();
      if (bpair_ph == 6) begin
        if (bop1 == bop2 && !(btm && tm_unc)) bcol = 1 - bcol;
        bpair_ph = -1;
      end else if (dut.phase == 5'd27) bpair_ph = -1;
      else bpair_ph++;
    end
    dec = (vnode[N_OUT1] - vnode[N_OUT2] + voff) < 0.0;   // b = 1: residue above zero
    last_trk = trk;
    // reset clears every plate
    if (!rst_n || (dut.run == 1'b0)) begin
      for (int c = 0; c < NC; c++)
        if (fabs(q[c]) > 1e-12) begin
          failures++;
          $display("FAIL: capacitor %0d holds %.3g in the reset configuration", c, q[c]);
        end
    end
  end

  // codes at DRDY, one conversion late
  int want;
  always @(posedge cksw) begin
    #2;
    if (rst_n && drdy) begin
      if (expect_q.size() == 0) begin
        failures++;
        $display("FAIL: DRDY with no conversion outstanding");
      end else begin
        want = expect_q.pop_front();
        if (want <= -2) begin
          tm_code[-2 - want] = dout;
          tm_got[-2 - want] = 1'b1;
          if (unc !== 1'(((-2 - want) % 2))) begin
            failures++;
            $display("FAIL: test conversion %0d: unc %b", -2 - want, unc);
          end
        end else if (unc !== 1'b0) begin
          failures++;
          $display("FAIL: unc high outside test mode (code %0d)", dout);
        end
        if (want >= 0 && tables_on) checked[want]++;
        if (want >= 0 && !tables_on) begin
          err_sum += fabs(real'(dout) - real'(want));
        end else if (want >= 0 && dout !== want[9:0]) begin
          failures++;
          if (failures < 40) $display("FAIL: code %0d read as %0d", want, dout);
        end
      end
    end
  end

  // stimulus
  function automatic real centre(int code, real gain);
    return (code - 511.5) * LSB / gain;
  endfunction

  // input of the conversion that samples in the next phase 0
  task automatic convert(int code, real gain);
    // 0.5 ns after each edge: registers moved, phase not yet run
    do begin @(posedge cksw); #0.5; end while (!(dut.run && dut.phase == 5'd0));
    vin = centre(code, gain);
    cur_code = code;
    cur_want = code;
  endtask

  // test conversion k: any input, comparator offset against b9 if asked
  task automatic convert_test(int k, real v);
    do begin @(posedge cksw); #0.5; end while (!(dut.run && dut.phase == 5'd0));
    vin = v;
    tm_k = k;
    tm_unc = k % 2;
    tm_f = ((k / 2) % 2 == 0);
    tm_colu = ((k / 2) % 4 >= 2);
    cur_code = -1;
    cur_want = -2 - k;
    voff = tm_against ? (((k / 2) % 2 == 0) ? 20e-6 : -20e-6) : 0.0;
  endtask

  // last conversions out, unchecked
  task automatic drain();
    do begin @(posedge cksw); #0.5; end while (!(dut.run && dut.phase == 5'd0));
    cur_want = -1;
    repeat (2 * 28 + 2) @(posedge cksw);
  endtask

  task automatic set_caps(real a, real b, real ci, real cip, real ce);
    alpha = a;
    beta = b;
    for (int side = 0; side < 2; side++) begin
      int o = side * 7;
      cval[C_RC1 + o] = 1.0 - a;  cval[C_SC1 + o] = 1.0 + a;
      cval[C_RP1 + o] = 1.0 - b;  cval[C_SP1 + o] = 1.0 + b;
      cval[C_IC1 + o] = ci;       cval[C_IP1 + o] = cip;   cval[C_E1 + o] = ce;
    end
  endtask

  // C_sig/C_ref = ratio on both sets, pair ends checked
  task automatic pair_run(real ratio, string tag);
    real a = (ratio - 1.0) / (ratio + 1.0);
    string sname [4] = '{"add_add", "add_sub", "sub_add", "sub_sub"};
    int least = 1 << 30;
    set_caps(a, a, 1.0, 1.0, 1.0);
    tol = 4.0 * a * a * VREF;
    ptol = 2.0 * a * a;
    perr_max = 0.0;
    for (int s = 0; s < 4; s++) for (int c = 0; c < 2; c++) pcount[s][c] = 0;
    for (int k = 0; k < 32; k++) begin
      convert((k * 317 + 29) % 1024, 1.0);
      cur_want = -1;                     // high bits move by alpha
    end
    drain();
    for (int s = 0; s < 4; s++)
      for (int c = 0; c < 2; c++) begin
        $display("pairs_%s_%s_%s = %0d", tag, sname[s], c ? "s" : "r", pcount[s][c]);
        if (pcount[s][c] < least) least = pcount[s][c];
      end
    $display("pair_err_max_a2_%s = %.3f", tag, perr_max / (a * a));
    if (least == 0) begin
      failures++;
      $display("FAIL: a sequence case not reached at C_sig/C_ref %.3f", ratio);
    end
    set_caps(0.0, 0.0, 1.0, 1.0, 1.0);
    tol = 1e-9;
    ptol = 1e-6;
  endtask

  real tm_abs_r, tm_abs_s;

  // n test conversions (pairs), then one normal conversion; prints mean |dcode| by column
  task automatic test_run(int n, real v, bit equal, string tag);
    int np [2], sabs [2], ssum [2];
    for (int k = 0; k < n; k++) tm_got[k] = 1'b0;
    tm_b9_against = 0;
    upairs[0] = 0;
    upairs[1] = 0;
    tol = 4.0 * alpha * alpha * VREF + 1e-9;
    ptol = 2.0 * alpha * alpha + 1e-6;
    test = 1'b1;
    for (int k = 0; k < n; k++) convert_test(k, v);
    test = 1'b0;
    convert(700, 1.0);
    voff = 0.0;
    if (!equal) cur_want = -1;
    drain();
    tol = 1e-9;
    ptol = 1e-6;
    for (int c = 0; c < 2; c++) begin np[c] = 0; sabs[c] = 0; ssum[c] = 0; end
    for (int j = 0; j < n / 2; j++) begin
      int p = j % 4;
      int ideal = (p % 2 == 0) ? 512 : 511;
      int cu = p / 2;
      int d = tm_code[2 * j + 1] - tm_code[2 * j];
      if (!tm_got[2 * j] || !tm_got[2 * j + 1]) begin
        failures++;
        $display("FAIL: test pair %0d gave no code", j);
        continue;
      end
      if (tm_code[2 * j] != ideal || (equal && tm_code[2 * j + 1] != ideal)) begin
        failures++;
        $display("FAIL: %s test pair %0d: codes %0d (cancelled), %0d (uncancelled), want %0d",
                 tag, j, tm_code[2 * j], tm_code[2 * j + 1], ideal);
      end
      np[cu]++;
      sabs[cu] += (d < 0) ? -d : d;
      ssum[cu] += d;
    end
    $display("tm_%s_dcode_abs_mean_r = %.3f", tag, real'(sabs[0]) / np[0]);
    $display("tm_%s_dcode_abs_mean_s = %.3f", tag, real'(sabs[1]) / np[1]);
    $display("tm_%s_dcode_mean_r = %.3f", tag, real'(ssum[0]) / np[0]);
    $display("tm_%s_dcode_mean_s = %.3f", tag, real'(ssum[1]) / np[1]);
    $display("tm_%s_b9_against = %0d", tag, tm_b9_against);
    $display("tm_%s_unc_pairs_r = %0d", tag, upairs[0]);
    $display("tm_%s_unc_pairs_s = %0d", tag, upairs[1]);
    if (upairs[0] != n || upairs[1] != n) begin   // four pairs of n / 4 conversions each
      failures++;
      $display("FAIL: %s: uncancelled pairs checked %0d (R), %0d (S)", tag, upairs[0], upairs[1]);
    end
    tm_abs_r = real'(sabs[0]) / np[0];
    tm_abs_s = real'(sabs[1]) / np[1];
    if (tm_against && tm_b9_against != n) begin
      failures++;
      $display("FAIL: the comparator went against b9 in %0d of %0d", tm_b9_against, n);
    end
  endtask

  int ndistinct;
  initial begin
    for (int k = 0; k < 1024; k++) checked[k] = 0;
    for (int c = 0; c < NC; c++) q[c] = 0.0;
    for (int n = 0; n < NN; n++) qpar[n] = 0.0;
    set_caps(0.0, 0.0, 1.0, 1.0, 1.0);
    rst_n = 1'b0;
    repeat (3) @(posedge cksw);
    #5 rst_n = 1'b1;
    // (1) every code, equal capacitors, scrambled order
    for (int k = 0; k < 1024; k++) convert((k * 397 + 11) % 1024, 1.0);
    drain();
    // (2) alpha 0.1%, beta -0.15%: a high bit's threshold moves by alpha times its step (0.26 LSB)
    set_caps(0.001, -0.0015, 1.02, 0.98, 1.05);
    tol = 4.0 * 0.0015 * 0.0015;
    for (int k = 0; k < 128; k++) convert((k * 211 + 5) % 1024, 1.001 / 0.999);
    drain();
    // (3) C_sig/C_ref 1.02, 0.98: every pair's end to second order
    pair_run(1.02, "c102");
    pair_run(0.98, "c098");
    // (4) reset mid-conversion
    set_caps(0.0, 0.0, 1.0, 1.0, 1.0);
    tol = 1e-9;
    repeat (13) @(posedge cksw);
    #3 rst_n = 1'b0;
    expect_q.delete();
    repeat (2) @(posedge cksw);
    #5 rst_n = 1'b1;
    for (int k = 0; k < 8; k++) convert((k * 131 + 700) % 1024, 1.0);
    // (5) test mode: two cycles at equal capacitors, input ignored
    test_run(16, 0.3, 1'b1, "eq");
    // comparator against the forced b9
    tm_against = 1'b1;
    test_run(16, -0.3, 1'b1, "against");
    tm_against = 1'b0;
    // issue 4 case 1: C_sig/C_ref 1.006, 0.994
    set_caps(0.003 / 1.003, 0.003 / 1.003, 1.0, 1.0, 1.0);
    test_run(16, 0.0, 1'b0, "c1006");
    begin
      bit r1006, s1006;
      r1006 = tm_abs_r > 0.0;
      s1006 = tm_abs_s > 0.0;
      set_caps(-0.003 / 0.997, -0.003 / 0.997, 1.0, 1.0, 1.0);
      test_run(16, 0.0, 1'b0, "c0994");
      // one column moves, the other with the other order
      if (r1006 == s1006 || r1006 != (tm_abs_s > 0.0) || s1006 != (tm_abs_r > 0.0)) begin
        failures++;
        $display("FAIL: issue 4 case 1: columns R and S do not move in opposite orders");
      end
    end
    set_caps(0.0, 0.0, 1.0, 1.0, 1.0);
    // (6) R8: 60 dB op-amp, 10 mV offset; sum of code errors with and without the swap's CDS
    begin
      real with_cds, without_cds;
      set_caps(0.0, 0.0, 1.0, 1.0, 1.0);
      mu = 1e-3;
      vos = 0.01;
      tables_on = 1'b0;
      err_sum = 0.0;
      for (int k = 0; k < 128; k++) convert((k * 347 + 3) % 1024, 1.0);
      drain();
      with_cds = err_sum;
      no_swap_cds = 1'b1;
      err_sum = 0.0;
      for (int k = 0; k < 128; k++) convert((k * 347 + 3) % 1024, 1.0);
      drain();
      without_cds = err_sum;
      no_swap_cds = 1'b0;
      $display("r8_err_sum_swap_cds_lsb = %0.0f", with_cds);
      $display("r8_err_sum_no_swap_cds_lsb = %0.0f", without_cds);
      if (!(with_cds < without_cds)) begin
        failures++;
        $display("FAIL: R8: code error %0.1f LSB with the swap's CDS, %0.1f without", with_cds, without_cds);
      end
      mu = 0.0;
      vos = 0.0;
      tables_on = 1'b1;
    end
    foreach (expect_q[k])
      if (expect_q[k] >= 0) begin
        failures++;
        $display("FAIL: the conversion of code %0d gave no DRDY", expect_q[k]);
      end
    ndistinct = 0;
    for (int k = 0; k < 1024; k++) if (checked[k] > 0) ndistinct++;
    $display("pair_end_failures = %0d", pair_fail);
    $display("failures = %0d", failures);
    $display("codes_checked = %0d", ndistinct);
    $finish;
  end
endmodule
