// ash_ctrl: conversion controller of the Ashledger algorithmic ADC.
//
// One conversion is 28 phases of one CKSW period (71.4 ns at 14 MHz):
//   phase 0       setting 1   sample, predict (p set samples the input through the op-amp)
//   phase 1       setting 2   sample, convert (c set transfers its sample)       -> b9 at its end
//   phases 2..7   pair 1      phi1 predict, phi2 convert, phi3/phi4 swap, phi5 predict, phi6 convert
//   phases 8..13  pair 2, 14..19 pair 3, 20..25 pair 4                            -> b8 .. b1
//   phase 26      LSB predict, phase 27 LSB convert                               -> b0
// Each pair's six settings come from thesis Tables 2.1 to 2.4 (Error Canceling Low Voltage SAR-ADC,
// sections 2.3 and 2.4): the first operation (ADD or SUB) is set by the bit decided just before the
// pair, the second by the pair's high bit, and the column flag col says whether the error-free
// reference charge sits on C_rc (R, col = 0) or on C_sc (S, col = 1). ADD/ADD and SUB/SUB flip the
// column, ADD/SUB and SUB/ADD keep it; a conversion starts in column R.
//
// Sign convention: the c set's integrating charge is +C times the residue r (input referred), so a
// decided bit b = 1 means r > 0 and the next operation subtracts (SUB), as in thesis section 3.2.
// The comparator's cmp input is that bit, held by the latch's SR stage until its next strobe.
//
// Timing (design review R4): CKSW rises 1.5 ns after CLK, after the core's switches have opened
// (group A at 0.5 ns, group B at 1.0 ns) and before ash_swdrv makes the new groups at 3 ns. In phi1
// and phi3 the comparator decides during the phase itself: those switches are not in sw but are
// named by dsel, and ash_swdrv steers them by the comparator's output once it is valid. This
// controller registers the same held decision at the next CKSW edge.
//
// Reset (R7): the op-amp in unity feedback, every plate at analog ground, the comparator in
// autozero; after reset is released it stays there for WARMUP phases more, and DRDY rises only
// after a whole conversion, so the common-mode loop has settled before the first code.
//
// TEST: the production test mode's pin. It is held low in this release; the test mode itself is
// not built yet and is listed in signoff/pending.

module ash_ctrl #(
    parameter int WARMUP = 8              // phases in the reset configuration after rst_n rises
) (
    input  logic        cksw,             // controller clock from ash_clkgen (CLK + 1.5 ns)
    input  logic        rst_n,            // asynchronous reset, active low
    input  logic        test,             // production test mode pin (not built yet: ignored)
    input  logic        cmp,              // held comparator decision: 1 = residue above zero
    output logic [29:0] sw,               // switch groups closed in this phase (see the bit list)
    output logic [3:0]  dsel,             // {sel1, sel0, d2, d1}: groups steered by cmp in ash_swdrv
    output logic        az,               // comparator autozero in this phase
    output logic        trk,              // comparator tracks the op-amp (a convert phase)
    output logic [9:0]  dout,             // last code, offset binary (512 at +0 V)
    output logic        drdy,             // high for the phase after dout is updated
    output logic        unc               // test mode: dout is an uncancelled code (always 0 here)
);

  // ---- switch groups: bit positions in sw (both sides share a group) -------------------------
  // p set (predict): C_rp, C_sp, C_ip; c set (convert): C_rc, C_sc, C_ic; top/bottom plates.
  localparam int NSW = 30;
  localparam int B_RP_REF = 0;   // C_rp top to the reference
  localparam int B_RP_TV  = 1;   // C_rp top to analog ground
  localparam int B_P_JOIN = 2;   // C_rp top to C_sp top (predict share)
  localparam int B_RP_DST = 3;   // C_rp top to summing node and bottom to output (swap destination)
  localparam int B_RP_BV  = 4;   // C_rp bottom to analog ground
  localparam int B_SP_VIN = 5;   // C_sp top to the input
  localparam int B_SP_TV  = 6;   // C_sp top to analog ground
  localparam int B_SP_TN  = 7;   // C_sp top to the summing node (swap source)
  localparam int B_SP_BV  = 8;   // C_sp bottom to analog ground
  localparam int B_SP_BD  = 9;   // C_sp bottom to its own side's summing node (ADD)
  localparam int B_SP_BX  = 10;  // C_sp bottom to the other side's summing node (SUB)
  localparam int B_IP_FB  = 11;  // C_ip between summing node and output (predict feedback)
  localparam int B_IP_CLR = 12;  // C_ip both plates to analog ground
  localparam int B_RC_REF = 13;  // C_rc top to the reference
  localparam int B_RC_TV  = 14;  // C_rc top to analog ground
  localparam int B_C_JOIN = 15;  // C_rc top to C_sc top (convert share)
  localparam int B_RC_TC  = 16;  // C_rc top to the c node (swap source or destination)
  localparam int B_RC_BV  = 17;  // C_rc bottom to analog ground
  localparam int B_RC_BO  = 18;  // C_rc bottom to the output (swap destination)
  localparam int B_SC_VIN = 19;  // C_sc top to the input
  localparam int B_SC_TV  = 20;  // C_sc top to analog ground
  localparam int B_SC_TC  = 21;  // C_sc top to the c node (sample transfer, swap)
  localparam int B_SC_BV  = 22;  // C_sc bottom to analog ground
  localparam int B_SC_BD  = 23;  // C_sc bottom to its own side's c node (direct share)
  localparam int B_SC_BX  = 24;  // C_sc bottom to the other side's c node (crossed share)
  localparam int B_SC_BO  = 25;  // C_sc bottom to the output (swap destination)
  localparam int B_IC_FB  = 26;  // C_ic between c node and output (convert feedback)
  localparam int B_IC_CLR = 27;  // C_ic both plates to analog ground
  localparam int B_CN_V   = 28;  // c node to analog ground: C_e stores the op-amp error (predict)
  localparam int B_RST    = 29;  // summing node to output: op-amp in unity feedback (reset)

  localparam logic [NSW-1:0] RP_REF = NSW'(1) << B_RP_REF;
  localparam logic [NSW-1:0] RP_TV  = NSW'(1) << B_RP_TV;
  localparam logic [NSW-1:0] P_JOIN = NSW'(1) << B_P_JOIN;
  localparam logic [NSW-1:0] RP_DST = NSW'(1) << B_RP_DST;
  localparam logic [NSW-1:0] RP_BV  = NSW'(1) << B_RP_BV;
  localparam logic [NSW-1:0] SP_VIN = NSW'(1) << B_SP_VIN;
  localparam logic [NSW-1:0] SP_TV  = NSW'(1) << B_SP_TV;
  localparam logic [NSW-1:0] SP_TN  = NSW'(1) << B_SP_TN;
  localparam logic [NSW-1:0] SP_BV  = NSW'(1) << B_SP_BV;
  localparam logic [NSW-1:0] SP_BD  = NSW'(1) << B_SP_BD;
  localparam logic [NSW-1:0] SP_BX  = NSW'(1) << B_SP_BX;
  localparam logic [NSW-1:0] IP_FB  = NSW'(1) << B_IP_FB;
  localparam logic [NSW-1:0] IP_CLR = NSW'(1) << B_IP_CLR;
  localparam logic [NSW-1:0] RC_REF = NSW'(1) << B_RC_REF;
  localparam logic [NSW-1:0] RC_TV  = NSW'(1) << B_RC_TV;
  localparam logic [NSW-1:0] C_JOIN = NSW'(1) << B_C_JOIN;
  localparam logic [NSW-1:0] RC_TC  = NSW'(1) << B_RC_TC;
  localparam logic [NSW-1:0] RC_BV  = NSW'(1) << B_RC_BV;
  localparam logic [NSW-1:0] RC_BO  = NSW'(1) << B_RC_BO;
  localparam logic [NSW-1:0] SC_VIN = NSW'(1) << B_SC_VIN;
  localparam logic [NSW-1:0] SC_TV  = NSW'(1) << B_SC_TV;
  localparam logic [NSW-1:0] SC_TC  = NSW'(1) << B_SC_TC;
  localparam logic [NSW-1:0] SC_BV  = NSW'(1) << B_SC_BV;
  localparam logic [NSW-1:0] SC_BD  = NSW'(1) << B_SC_BD;
  localparam logic [NSW-1:0] SC_BX  = NSW'(1) << B_SC_BX;
  localparam logic [NSW-1:0] SC_BO  = NSW'(1) << B_SC_BO;
  localparam logic [NSW-1:0] IC_FB  = NSW'(1) << B_IC_FB;
  localparam logic [NSW-1:0] IC_CLR = NSW'(1) << B_IC_CLR;
  localparam logic [NSW-1:0] CN_V   = NSW'(1) << B_CN_V;
  localparam logic [NSW-1:0] RST    = NSW'(1) << B_RST;

  // ---- the fourteen switch settings (thesis Figs. 2.3 to 2.6, derived from Tables 2.1 to 2.4) ----
  // Rules (thesis section 2.3): a charge reaches an integrating capacitor only from C_s, whose
  // bottom plate is at the summing node while it shares with C_r (C_r's bottom at analog ground);
  // C_s's bottom plate is at analog ground in the phase before it shares. Sharing is the same
  // connection whichever of C_r, C_s holds the charge: C_i gains C_s's gain when C_r held it and
  // loses C_s's loss when C_s held it, so the direct/crossed coupling gives ADD or SUB with the
  // column. A swap moves one capacitor's charge wholly onto the other through the op-amp: source
  // top at the summing node, bottom at ground; destination top at the summing node, bottom at the
  // output. Predict phases (c node at ground: C_e stores the op-amp's input error) run on the p set,
  // convert phases (C_e in series) on the c set. "Hold" leaves a C_r/C_s bottom at ground with its
  // top floating, and a C_i with both plates floating.
  //
  // 1: p samples the input through the op-amp (C_sp top to VIN, bottom to sn, C_ip feedback);
  //    c samples passively (C_sc top to VIN, bottom to ground); C_ic, C_rp, C_rc cleared.
  localparam logic [NSW-1:0] SET_1  = SP_VIN | SP_BD | IP_FB | RP_TV | RP_BV
                                    | SC_VIN | SC_BV | IC_CLR | RC_TV | RC_BV | CN_V;
  // 2: c transfers its sample into C_ic through C_sc's bottom plate (top to ground, bottom to the
  //    other side's c node: crossed, so C_ic gains +C vin as C_ip did in setting 1), C_e in series.
  //    Through the bottom plate, which sat at analog ground while sampling, so the charge that the
  //    top plate's parasitics took from VIN goes back to ground and not into C_ic. C_rp and C_rc take
  //    the reference (q) on their tops, bottoms at ground, so the tops' parasitics charge with them and
  //    a matched share still halves it; C_sp cleared; C_ip holds the predicted sample.
  localparam logic [NSW-1:0] SET_2  = SC_TV | SC_BX | IC_FB | RC_REF | RC_BV
                                    | RP_REF | RP_BV | SP_TV | SP_BV;
  // 3: phi3, p swap C_sp -> C_rp predicted (c node at ground, R8); c clears C_rc, holds C_sc.
  localparam logic [NSW-1:0] SET_3  = SP_TN | SP_BV | RP_DST | RC_TV | RC_BV | SC_BV | CN_V;
  // 4: phi3, p swap as in 3; c clears C_sc, holds C_rc.
  localparam logic [NSW-1:0] SET_4  = SP_TN | SP_BV | RP_DST | SC_TV | SC_BV | RC_BV | CN_V;
  // 5: phi4, c swap C_rc -> C_sc with C_e in series (R8); p holds C_rp, clears C_sp.
  localparam logic [NSW-1:0] SET_5  = RC_TC | RC_BV | SC_TC | SC_BO | RP_BV | SP_TV | SP_BV;
  // 6: phi4, c swap C_sc -> C_rc with C_e in series; p as in 5.
  localparam logic [NSW-1:0] SET_6  = SC_TC | SC_BV | RC_TC | RC_BO | RP_BV | SP_TV | SP_BV;
  // 7: predict share, ADD (direct): C_rp shares with C_sp into C_ip; c prepares column S
  //    (clears C_rc, holds C_sc with its bottom at ground).
  localparam logic [NSW-1:0] SET_7  = P_JOIN | RP_BV | SP_BD | IP_FB | RC_TV | RC_BV | SC_BV | CN_V;
  // 9: predict share, SUB (crossed); c prepares column S.
  localparam logic [NSW-1:0] SET_9  = P_JOIN | RP_BV | SP_BX | IP_FB | RC_TV | RC_BV | SC_BV | CN_V;
  // 11: predict share, ADD (direct); c prepares column R (clears C_sc, holds C_rc).
  localparam logic [NSW-1:0] SET_11 = P_JOIN | RP_BV | SP_BD | IP_FB | SC_TV | SC_BV | RC_BV | CN_V;
  // 13: predict share, SUB (crossed); c prepares column R.
  localparam logic [NSW-1:0] SET_13 = P_JOIN | RP_BV | SP_BX | IP_FB | SC_TV | SC_BV | RC_BV | CN_V;
  // 8: convert share, direct (ADD from C_rc, SUB from C_sc) into C_ic; p clears C_rp, holds C_sp.
  localparam logic [NSW-1:0] SET_8  = C_JOIN | RC_BV | SC_BD | IC_FB | RP_TV | RP_BV | SP_BV;
  // 10: convert share, crossed (SUB from C_rc, ADD from C_sc); p as in 8.
  localparam logic [NSW-1:0] SET_10 = C_JOIN | RC_BV | SC_BX | IC_FB | RP_TV | RP_BV | SP_BV;
  // 12: convert share, direct; p clears C_sp, holds C_rp (the next pair's reference).
  localparam logic [NSW-1:0] SET_12 = C_JOIN | RC_BV | SC_BD | IC_FB | SP_TV | SP_BV | RP_BV;
  // 14: convert share, crossed; p as in 12.
  localparam logic [NSW-1:0] SET_14 = C_JOIN | RC_BV | SC_BX | IC_FB | SP_TV | SP_BV | RP_BV;
  // LSB phase 27 adds the p-set clear that readies setting 1 (thesis section 4.4.1, signal LSB).
  localparam logic [NSW-1:0] SET_LSBCLR = SP_TV | SP_BV | IP_CLR;
  // Reset (R7): every plate at analog ground, op-amp in unity feedback, c nodes at ground.
  localparam logic [NSW-1:0] SET_RESET = RP_TV | RP_BV | SP_TV | SP_BV | IP_CLR
                                       | RC_TV | RC_BV | SC_TV | SC_BV | IC_CLR | CN_V | RST;

  // ---- state ----------------------------------------------------------------------------------
  logic [4:0] phase;        // phase now being run, 0..27
  logic       run;          // converting (else the reset configuration)
  logic [3:0] warm;         // phases left in the reset configuration
  logic       col;          // 0: error-free charge on C_rc (R), 1: on C_sc (S)
  logic       op1;          // first operation of the current pair: 1 = SUB
  logic       op2;          // second operation (the pair's high bit), from phi4 on: 1 = SUB
  logic       onsc;         // after phi4: the c-set charge sits on C_sc (setting 5)
  logic [9:1] bits;         // bits of the conversion in progress
  logic       have;         // a whole conversion has been run since reset

  logic [4:0] ph_n;
  assign ph_n = (phase == 5'd27) ? 5'd0 : phase + 5'd1;

  // the column that phase ph_n runs in: R at the first pair; at the first phase of a later pair (and
  // of the LSB refresh) the pair just ended has flipped it if its two operations were equal
  logic col_n;
  always_comb begin
    col_n = col;
    case (ph_n)
      5'd2: col_n = 1'b0;
      5'd8, 5'd14, 5'd20, 5'd26: col_n = col ^ ~(op1 ^ op2);
      default: ;
    endcase
  end

  // the switch setting and comparator control of phase ph_n, given the decision cmp held now
  logic [NSW-1:0] sw_n;
  logic [3:0]     dsel_n;
  logic           trk_n;
  always_comb begin
    sw_n   = SET_RESET;
    dsel_n = 4'b0000;
    trk_n  = 1'b0;
    case (ph_n)
      5'd0:  sw_n = SET_1;
      5'd1:  begin sw_n = SET_2; trk_n = 1'b1; end
      // phi1 of each pair and the LSB predict: the coupling waits on the bit now being decided,
      // so only what the ADD and SUB settings share is closed here (7/9 in column S, 11/13 in R)
      5'd2, 5'd8, 5'd14, 5'd20, 5'd26: begin
        sw_n   = col_n ? (SET_7 & SET_9) : (SET_11 & SET_13);
        dsel_n = 4'b1001;                 // crossed (SUB) if cmp = 1
      end
      // phi2 and the LSB convert: cmp is the bit decided in the phase just ended (= first op)
      5'd3, 5'd9, 5'd15, 5'd21, 5'd27: begin
        sw_n  = (cmp ^ col) ? SET_10 : SET_8;
        if (ph_n == 5'd27) sw_n = sw_n | SET_LSBCLR;
        trk_n = 1'b1;
      end
      // phi3: which of C_rc/C_sc is cleared waits on the high bit now being decided;
      // clear C_sc (setting 4) when high bit ^ op1 ^ col is 0, else C_rc (setting 3)
      5'd4, 5'd10, 5'd16, 5'd22: begin
        sw_n   = SET_3 & SET_4;
        dsel_n = {op1 ^ col, ~(op1 ^ col), 2'b10};
      end
      // phi4: cmp is the high bit; setting 5 (C_rc -> C_sc) when high bit ^ op1 ^ col is 0
      5'd5, 5'd11, 5'd17, 5'd23:
        sw_n = (cmp ^ op1 ^ col) ? SET_6 : SET_5;
      // phi5: predict share by the high bit, prepared for where phi4 left the charge
      5'd6, 5'd12, 5'd18, 5'd24:
        sw_n = onsc ? (op2 ? SET_9 : SET_7) : (op2 ? SET_13 : SET_11);
      // phi6: crossed when op1 is ADD in column R or SUB in column S
      5'd7, 5'd13, 5'd19, 5'd25: begin
        sw_n  = (op1 ^ col) ? SET_12 : SET_14;
        trk_n = 1'b1;
      end
      default: sw_n = SET_RESET;
    endcase
  end

  always_ff @(posedge cksw or negedge rst_n) begin
    if (!rst_n) begin
      phase <= 5'd27;
      run   <= 1'b0;
      warm  <= 4'(WARMUP);
      col   <= 1'b0;
      op1   <= 1'b0;
      op2   <= 1'b0;
      onsc  <= 1'b0;
      bits  <= '0;
      have  <= 1'b0;
      sw    <= SET_RESET;
      dsel  <= 4'b0000;
      az    <= 1'b1;
      trk   <= 1'b0;
      dout  <= 10'd0;
      drdy  <= 1'b0;
    end else if (!run) begin
      // warm-up in the reset configuration; phase stays at 27 so the next phase is 0
      if (warm != 4'd0) warm <= warm - 4'd1;
      else begin
        run   <= 1'b1;
        phase <= 5'd0;
        sw    <= SET_1;
        az    <= 1'b1;
        trk   <= 1'b0;
      end
    end else begin
      phase <= ph_n;
      sw    <= sw_n;
      dsel  <= dsel_n;
      trk   <= trk_n;
      az    <= ~trk_n;
      drdy  <= 1'b0;
      case (ph_n)
        5'd1: begin                       // b0 of the conversion just ended
          if (have) begin
            dout <= {bits, cmp};
            drdy <= 1'b1;
          end
        end
        5'd3:  begin bits[9] <= cmp; op1 <= cmp; end
        5'd5:  begin bits[8] <= cmp; op2 <= cmp; onsc <= ~(cmp ^ op1 ^ col); end
        5'd9:  begin bits[7] <= cmp; op1 <= cmp; end
        5'd11: begin bits[6] <= cmp; op2 <= cmp; onsc <= ~(cmp ^ op1 ^ col); end
        5'd15: begin bits[5] <= cmp; op1 <= cmp; end
        5'd17: begin bits[4] <= cmp; op2 <= cmp; onsc <= ~(cmp ^ op1 ^ col); end
        5'd21: begin bits[3] <= cmp; op1 <= cmp; end
        5'd23: begin bits[2] <= cmp; op2 <= cmp; onsc <= ~(cmp ^ op1 ^ col); end
        5'd27: begin bits[1] <= cmp; have <= 1'b1; end
        default: ;
      endcase
      col <= col_n;
    end
  end


  assign unc = 1'b0;
  // test is not used until the test mode is built
  logic unused_test;
  assign unused_test = test;

endmodule
