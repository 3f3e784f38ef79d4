// tb_ash_ctrl: self-checking bench of ash_ctrl around an ideal charge model of the core.
//
// The core model is the capacitor network of cells/ash_core.spice (nodes, capacitors, switches from
// core_map.svh, generated from the netlist), solved by charge conservation in every phase with an
// ideal (or finite-gain) op-amp, an ideal comparator and ash_swdrv's steering of the decided groups.
// The bench checks, phase by phase, every capacitor's charge against thesis Tables 2.1 to 2.4
// (thesis_tables.svh, from tests/cases/thesis_tables.txt), with the sequence and column tracked by
// the bench itself from its own decisions; and checks every code at DRDY against the code that the
// input should give. It prints failures (failed checks) and codes_checked (distinct codes checked).
//
// Runs: (1) equal capacitors, ideal op-amp: every code 0..1023 at the centre of its bin, in a
// scrambled order; (2) mismatched capacitors (alpha 0.1%, beta -0.15%): the tables to first order,
// and codes of a gain-corrected input (the sample is taken on C_sc, the reference on C_rc, so the
// converter's gain is C_sc/C_rc); (3) a reset in the middle of a conversion; (4) design review R8:
// a 60 dB op-amp with 10 mV of offset, codes with the swap's predictive CDS and without it.
`timescale 1ns/1ps
module tb_ash_ctrl;
  `include "core_map.svh"
  `include "thesis_tables.svh"

  localparam real TPH = 71.4;             // one phase, ns
  localparam real LSB = 0.8 / 1024.0;     // V, full scale +-0.4 V differential
  localparam real VREF = 0.2;             // REFP - VCM = VCM - REFN

  logic        cksw = 1'b0, rst_n = 1'b0, cmp = 1'b0;
  logic [29:0] sw;
  logic [3:0]  dsel;
  logic        az, trk, drdy, unc;
  logic [9:0]  dout;

  ash_ctrl dut (.cksw(cksw), .rst_n(rst_n), .test(1'b0), .cmp(cmp), .sw(sw), .dsel(dsel),
                .az(az), .trk(trk), .dout(dout), .drdy(drdy), .unc(unc));

  always #(TPH / 2) cksw = ~cksw;

  // ---- the core model ------------------------------------------------------------------------
  real cval [NC];
  real q    [NC];
  real qpar [NN];
  real vnode[NN];
  real cpar = 1e-9;
  real mu = 0.0;
  real vos = 0.0;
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

  // add coef * V(node) to row 'row': into the matrix, or onto the right side for a fixed node
  function automatic void addv(int row, int node, real coef);
    int r = find(node);
    if (r <= N_VINN) rhs[row] -= coef * src_v(r);
    else amat[row][uidx[r]] += coef;
  endfunction

  // one phase with switch groups g closed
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
          // keep a source (lowest index) or an output as the root
          if (a < b) par[b] = a; else par[a] = b;
        end
      end
    // roots: 0..4 sources, 5..6 outputs; an output root holding a source, or two outputs, is a short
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
    // charge conservation on each floating group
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
    // Gaussian elimination with partial pivoting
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

  // R8 comparison only: the swap's predict phase (phi3) left without its C_e refresh
  bit no_swap_cds = 1'b0;

  // the groups closed this phase: the controller's sw, and its decided groups steered by cmp
  function automatic logic [NG-1:0] groups_now();
    logic [NG-1:0] g;
    logic          x;                   // the pair's choice: sel1 if cmp, else sel0
    for (int k = 0; k < NG; k++) g[k] = sw[G_BIT[k]];
    if (no_swap_cds && dsel[1]) g[G_CN_V] = 1'b0;
    x = cmp ? dsel[3] : dsel[2];
    g[G_SP_BD] = g[G_SP_BD] | (dsel[0] & ~x);
    g[G_SP_BX] = g[G_SP_BX] | (dsel[0] & x);
    g[G_SC_TV] = g[G_SC_TV] | (dsel[1] & x);
    g[G_RC_TV] = g[G_RC_TV] | (dsel[1] & ~x);
    return g;
  endfunction

  // ---- checking --------------------------------------------------------------------------------
  real alpha = 0.0, beta = 0.0, tol = 1e-9;
  int  bcol;                 // the bench's own column: 0 R, 1 S
  int  bop1, bop2;           // the pair's operations (1 = SUB), from the bench's decisions
  int  bpair_ph = -1;        // phase within the pair (1..6), -1 outside a pair
  real qp0, qc0, ip0, ic0;   // the pair's reference charges and integrating charges at its start
  bit  dec;                  // the bench comparator's decision at the end of a convert phase
  bit  last_trk = 1'b0;
  int  checked [1024];
  bit  tables_on = 1'b1;     // the table check holds for an ideal op-amp (and first-order mismatch)
  real err_sum = 0.0;        // sum of |code - expected| over a run without table checks
  int  expect_q[$];          // codes expected, one entry per conversion begun (-1: not checked)
  int  cur_want = -1;        // code expected of the conversion that samples now
  int  cur_code;             // code of the conversion in progress
  bit  running = 1'b0;
  int  bits_b [10];
  int  nbit;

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

  // every phase, just after the controller has moved to it
  always @(posedge cksw) begin
    #1;
    if (last_trk) cmp = dec;             // strobe: the decision arrives after CKSW's edge
    if (!rst_n) begin
      bpair_ph = -1;
    end else begin
      // pair bookkeeping from the bench's own view of the schedule
      case (dut.phase)
        5'd2, 5'd8, 5'd14, 5'd20, 5'd26: begin
          if (dut.phase == 5'd2) bcol = 0;
          bop1 = cmp;                    // the bit decided at this phase's strobe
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
    end
    if (rst_n && dut.run && dut.phase == 5'd0) expect_q.push_back(cur_want);
    run_phase(groups_now());
    if (rst_n && bpair_ph >= 1) begin
      // LSB refresh (26, 27): only its predict and convert phases, and 27 also clears the p set
      if (tables_on) check_pair_phase(bpair_ph, !(dut.phase == 5'd27));
      if (bpair_ph == 6) begin
        if (bop1 == bop2) bcol = 1 - bcol;
        bpair_ph = -1;
      end else if (dut.phase == 5'd27) bpair_ph = -1;
      else bpair_ph++;
    end
    dec = (vnode[N_OUT1] - vnode[N_OUT2]) < 0.0;   // residue above zero: b = 1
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

  // codes: compare at DRDY with the code expected for the input sampled one conversion before
  int want;
  always @(posedge cksw) begin
    #2;
    if (rst_n && drdy) begin
      if (expect_q.size() == 0) begin
        failures++;
        $display("FAIL: DRDY with no conversion outstanding");
      end else begin
        want = expect_q.pop_front();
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

  // ---- stimulus -------------------------------------------------------------------------------
  function automatic real centre(int code, real gain);
    return (code - 511.5) * LSB / gain;
  endfunction

  // wait for the next phase 0, set the input for the conversion that samples in it
  task automatic convert(int code, real gain);
    // look half a nanosecond after each edge, once the controller's registers have moved and
    // before this bench runs the phase (at 1 ns)
    do begin @(posedge cksw); #0.5; end while (!(dut.run && dut.phase == 5'd0));
    // the controller has just entered phase 0: the core samples vin in this phase
    vin = centre(code, gain);
    cur_code = code;
    cur_want = code;
  endtask

  // let the last conversions come out; later conversions are not checked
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

  int ndistinct;
  initial begin
    for (int k = 0; k < 1024; k++) checked[k] = 0;
    for (int c = 0; c < NC; c++) q[c] = 0.0;
    for (int n = 0; n < NN; n++) qpar[n] = 0.0;
    set_caps(0.0, 0.0, 1.0, 1.0, 1.0);
    rst_n = 1'b0;
    repeat (3) @(posedge cksw);
    #5 rst_n = 1'b1;
    // (1) every code, equal capacitors, ideal op-amp; a scrambled order varies the column history
    for (int k = 0; k < 1024; k++) convert((k * 397 + 11) % 1024, 1.0);
    drain();
    // (2) mismatched capacitors: tables to first order, codes of the gain-corrected input. A pair's
    // high bit is decided before its first-order error is cancelled, so its threshold moves by
    // alpha times its step (thesis section 2.3): alpha = 0.1% moves the largest (0.2 V) by 0.26 LSB,
    // inside the half bin that a bin-centre input leaves.
    set_caps(0.001, -0.0015, 1.02, 0.98, 1.05);
    tol = 4.0 * 0.0015 * 0.0015;
    for (int k = 0; k < 128; k++) convert((k * 211 + 5) % 1024, 1.001 / 0.999);
    drain();
    // (3) a reset in the middle of a conversion, then conversions again
    set_caps(0.0, 0.0, 1.0, 1.0, 1.0);
    tol = 1e-9;
    repeat (13) @(posedge cksw);
    #3 rst_n = 1'b0;
    expect_q.delete();
    repeat (2) @(posedge cksw);
    #5 rst_n = 1'b1;
    for (int k = 0; k < 8; k++) convert((k * 131 + 700) % 1024, 1.0);
    drain();
    // (4) design review R8: a 60 dB op-amp with 10 mV offset, codes with the swap's prediction and
    // without it (phi3 leaves C_e alone, so phi4's transfer keeps the error of phi2); no table
    // check. The figure is the sum of code errors over 128 conversions (codes are whole numbers, so
    // a worst case alone hides how many codes move).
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
    $display("failures = %0d", failures);
    $display("codes_checked = %0d", ndistinct);
    $finish;
  end
endmodule
