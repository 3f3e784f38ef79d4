// ash_ctrl: conversion controller of the Ashledger ADC

module ash_ctrl #(
    parameter int WARMUP = 8              // reset phases after rst_n rises
) (
    input  logic        cksw,             // CLK + 1.5 ns, from ash_clkgen
    input  logic        rst_n,            // asynchronous, active low
    input  logic        test,             // production test mode
    input  logic        cmp,              // held decision: residue above zero
    output logic [29:0] sw,               // switch groups closed
    output logic [3:0]  dsel,             // {sel1, sel0, d2, d1}
    output logic        az,               // comparator autozero
    output logic        trk,              // comparator tracks (convert phase)
    output logic [9:0]  dout,             // offset binary, 512 at +0 V
    output logic        drdy,             // dout updated
    output logic        unc               // dout from an uncancelled conversion
);

  // switch groups: bit positions in sw
  localparam int NSW = 30;
  localparam int B_RP_REF = 0;   // C_rp top to reference
  localparam int B_RP_TV  = 1;   // C_rp top to ground
  localparam int B_P_JOIN = 2;   // C_rp top to C_sp top
  localparam int B_RP_DST = 3;   // C_rp swap destination
  localparam int B_RP_BV  = 4;   // C_rp bottom to ground
  localparam int B_SP_VIN = 5;   // C_sp top to input
  localparam int B_SP_TV  = 6;   // C_sp top to ground
  localparam int B_SP_TN  = 7;   // C_sp swap source
  localparam int B_SP_BV  = 8;   // C_sp bottom to ground
  localparam int B_SP_BD  = 9;   // C_sp bottom direct (ADD)
  localparam int B_SP_BX  = 10;  // C_sp bottom crossed (SUB)
  localparam int B_IP_FB  = 11;  // C_ip predict feedback
  localparam int B_IP_CLR = 12;  // C_ip cleared
  localparam int B_RC_REF = 13;  // C_rc top to reference
  localparam int B_RC_TV  = 14;  // C_rc top to ground
  localparam int B_C_JOIN = 15;  // C_rc top to C_sc top
  localparam int B_RC_TC  = 16;  // C_rc top to c node
  localparam int B_RC_BV  = 17;  // C_rc bottom to ground
  localparam int B_RC_BO  = 18;  // C_rc bottom to output
  localparam int B_SC_VIN = 19;  // C_sc top to input
  localparam int B_SC_TV  = 20;  // C_sc top to ground
  localparam int B_SC_TC  = 21;  // C_sc top to c node
  localparam int B_SC_BV  = 22;  // C_sc bottom to ground
  localparam int B_SC_BD  = 23;  // C_sc bottom direct
  localparam int B_SC_BX  = 24;  // C_sc bottom crossed
  localparam int B_SC_BO  = 25;  // C_sc bottom to output
  localparam int B_IC_FB  = 26;  // C_ic convert feedback
  localparam int B_IC_CLR = 27;  // C_ic cleared
  localparam int B_CN_V   = 28;  // c node to ground
  localparam int B_RST    = 29;  // op-amp in unity feedback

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

  // settings: thesis Figs. 2.3 to 2.6
  // 1: p samples through the op-amp, c passively
  localparam logic [NSW-1:0] SET_1  = SP_VIN | SP_BD | IP_FB | RP_TV | RP_BV
                                    | SC_VIN | SC_BV | IC_CLR | RC_TV | RC_BV | CN_V;
  // 2: C_sc -> C_ic by its bottom plate; reference loaded
  localparam logic [NSW-1:0] SET_2  = SC_TV | SC_BX | IC_FB | RC_REF | RC_BV
                                    | RP_REF | RP_BV | SP_TV | SP_BV;
  // 3: p swap C_sp -> C_rp; c clears C_rc
  localparam logic [NSW-1:0] SET_3  = SP_TN | SP_BV | RP_DST | RC_TV | RC_BV | SC_BV | CN_V;
  // 4: p swap; c clears C_sc
  localparam logic [NSW-1:0] SET_4  = SP_TN | SP_BV | RP_DST | SC_TV | SC_BV | RC_BV | CN_V;
  // 5: c swap C_rc -> C_sc; p holds C_rp
  localparam logic [NSW-1:0] SET_5  = RC_TC | RC_BV | SC_TC | SC_BO | RP_BV | SP_TV | SP_BV;
  // 6: c swap C_sc -> C_rc; p holds C_rp
  localparam logic [NSW-1:0] SET_6  = SC_TC | SC_BV | RC_TC | RC_BO | RP_BV | SP_TV | SP_BV;
  // 7: predict ADD; c readies column S
  localparam logic [NSW-1:0] SET_7  = P_JOIN | RP_BV | SP_BD | IP_FB | RC_TV | RC_BV | SC_BV | CN_V;
  // 9: predict SUB; c readies column S
  localparam logic [NSW-1:0] SET_9  = P_JOIN | RP_BV | SP_BX | IP_FB | RC_TV | RC_BV | SC_BV | CN_V;
  // 11: predict ADD; c readies column R
  localparam logic [NSW-1:0] SET_11 = P_JOIN | RP_BV | SP_BD | IP_FB | SC_TV | SC_BV | RC_BV | CN_V;
  // 13: predict SUB; c readies column R
  localparam logic [NSW-1:0] SET_13 = P_JOIN | RP_BV | SP_BX | IP_FB | SC_TV | SC_BV | RC_BV | CN_V;
  // 8: convert direct; p clears C_rp
  localparam logic [NSW-1:0] SET_8  = C_JOIN | RC_BV | SC_BD | IC_FB | RP_TV | RP_BV | SP_BV;
  // 10: convert crossed; p clears C_rp
  localparam logic [NSW-1:0] SET_10 = C_JOIN | RC_BV | SC_BX | IC_FB | RP_TV | RP_BV | SP_BV;
  // 12: convert direct; p keeps C_rp (next reference)
  localparam logic [NSW-1:0] SET_12 = C_JOIN | RC_BV | SC_BD | IC_FB | SP_TV | SP_BV | RP_BV;
  // 14: convert crossed; p keeps C_rp
  localparam logic [NSW-1:0] SET_14 = C_JOIN | RC_BV | SC_BX | IC_FB | SP_TV | SP_BV | RP_BV;
  // LSB: p set cleared (thesis 4.4.1)
  localparam logic [NSW-1:0] SET_LSBCLR = SP_TV | SP_BV | IP_CLR;
  // reset (R7)
  localparam logic [NSW-1:0] SET_RESET = RP_TV | RP_BV | SP_TV | SP_BV | IP_CLR
                                       | RC_TV | RC_BV | SC_TV | SC_BV | IC_CLR | CN_V | RST;
  // test (R10): setting 1 at ground
  localparam logic [NSW-1:0] SET_1T = SP_TV | SP_BD | IP_FB | RP_TV | RP_BV
                                    | SC_TV | SC_BV | IC_CLR | RC_TV | RC_BV | CN_V;
  // uncancelled S, phase 1: reference onto C_rc, C_sc; C_sp kept on sn from 1T (its top at ground):
  // with no c capacitor on c, it holds the loop's feedback factor below setting 2's (DM margin)
  localparam logic [NSW-1:0] SET_2S = RC_REF | C_JOIN | RC_BV | SC_BV | IC_FB
                                    | RP_REF | RP_BV | SP_TV | SP_BD;
  // uncancelled phi4: every capacitor held, op-amp reset
  localparam logic [NSW-1:0] SET_U4 = RST | RP_BV | SP_TV | SP_BV | RC_BV | SC_BV | CN_V;

  logic [4:0] phase;        // 0..27
  logic       run;          // converting
  logic [3:0] warm;         // reset phases left
  logic       col;          // column: 0 R, 1 S
  logic       op1;          // pair's first op: 1 SUB
  logic       op2;          // pair's high bit: 1 SUB
  logic       onsc;         // phi4 left it on C_sc
  logic [9:1] bits;
  logic       have;         // a whole conversion run
  logic       tmode;        // test conversion
  logic [2:0] tcnt;         // place in the test cycle
  logic       unc_last;     // last conversion uncancelled

  // test cycle: pair tcnt[2:1], uncancelled if tcnt[0]
  logic uncv, tf, colu;
  assign uncv = tmode & tcnt[0];
  assign tf   = ~tcnt[1];     // forced b9
  assign colu = tcnt[2];      // uncancelled column

  logic [4:0] ph_n;
  assign ph_n = (phase == 5'd27) ? 5'd0 : phase + 5'd1;

  // column of phase ph_n: flips after ADD/ADD, SUB/SUB
  logic col_n;
  always_comb begin
    col_n = col;
    case (ph_n)
      5'd2: col_n = 1'b0;
      5'd8, 5'd14, 5'd20, 5'd26: col_n = col ^ ~(op1 ^ op2);
      default: ;
    endcase
  end

  // uncancelled: one column throughout
  logic col_t;
  assign col_t = uncv ? colu : col_n;

  // b9: forced in test mode
  logic b9;
  assign b9 = tmode ? tf : cmp;

  // where phi4 leaves the c charge
  logic onsc_n;
  assign onsc_n = uncv ? colu : ~(cmp ^ op1 ^ col);

  // setting of phase ph_n
  logic [NSW-1:0] sw_n;
  logic [3:0]     dsel_n;
  logic           trk_n;
  always_comb begin
    sw_n   = SET_RESET;
    dsel_n = 4'b0000;
    trk_n  = 1'b0;
    case (ph_n)
      5'd0:  sw_n = test ? SET_1T : SET_1;
      5'd1:  begin sw_n = (uncv && colu) ? SET_2S : SET_2; trk_n = 1'b1; end
      // phi1: coupling by the bit now decided
      5'd2, 5'd8, 5'd14, 5'd20, 5'd26: begin
        sw_n   = col_t ? (SET_7 & SET_9) : (SET_11 & SET_13);
        dsel_n = 4'b1001;
        if (ph_n == 5'd2 && tmode) dsel_n = {tf, tf, 2'b01};
      end
      // phi2: by the first op
      5'd3, 5'd9, 5'd15, 5'd21, 5'd27: begin
        sw_n  = (((ph_n == 5'd3) ? b9 : cmp) ^ col) ? SET_10 : SET_8;
        if (ph_n == 5'd27) sw_n = sw_n | SET_LSBCLR;
        trk_n = 1'b1;
      end
      // phi3: 4 or 3 by the high bit
      5'd4, 5'd10, 5'd16, 5'd22: begin
        sw_n   = SET_3 & SET_4;
        dsel_n = uncv ? {~colu, ~colu, 2'b10} : {op1 ^ col, ~(op1 ^ col), 2'b10};
      end
      // phi4: 5 or 6 by the high bit
      5'd5, 5'd11, 5'd17, 5'd23:
        sw_n = uncv ? SET_U4 : (cmp ^ op1 ^ col) ? SET_6 : SET_5;
      // phi5: predict by the high bit
      5'd6, 5'd12, 5'd18, 5'd24:
        sw_n = onsc ? (op2 ? SET_9 : SET_7) : (op2 ? SET_13 : SET_11);
      // phi6: convert, crossed or direct
      5'd7, 5'd13, 5'd19, 5'd25: begin
        if (uncv) sw_n = (op2 ^ colu) ? SET_14 : SET_12;
        else      sw_n = (op1 ^ col) ? SET_12 : SET_14;
        trk_n = 1'b1;
      end
      default: sw_n = SET_RESET;
    endcase
  end

  always_ff @(posedge cksw or negedge rst_n) begin
    if (!rst_n) begin
      phase    <= 5'd27;
      run      <= 1'b0;
      warm     <= 4'(WARMUP);
      col      <= 1'b0;
      op1      <= 1'b0;
      op2      <= 1'b0;
      onsc     <= 1'b0;
      bits     <= '0;
      have     <= 1'b0;
      tmode    <= 1'b0;
      tcnt     <= 3'd0;
      unc_last <= 1'b0;
      sw       <= SET_RESET;
      dsel     <= 4'b0000;
      az       <= 1'b1;
      trk      <= 1'b0;
      dout     <= 10'd0;
      drdy     <= 1'b0;
      unc      <= 1'b0;
    end else if (!run && warm != 4'd0) begin
      warm <= warm - 4'd1;
    end else begin
      // warm-up ends: 27 -> 0
      run   <= 1'b1;
      phase <= ph_n;
      sw    <= sw_n;
      dsel  <= dsel_n;
      trk   <= trk_n;
      az    <= ~trk_n;
      drdy  <= 1'b0;
      case (ph_n)
        5'd0: begin                       // test sampled
          unc_last <= uncv;
          tmode    <= test;
          tcnt     <= (test && tmode) ? tcnt + 3'd1 : 3'd0;
        end
        5'd1: begin                       // last code out
          if (have) begin
            dout <= {bits, cmp};
            unc  <= unc_last;
            drdy <= 1'b1;
          end
        end
        5'd3:  begin bits[9] <= b9;  op1 <= b9; end
        5'd9:  begin bits[7] <= cmp; op1 <= cmp; end
        5'd15: begin bits[5] <= cmp; op1 <= cmp; end
        5'd21: begin bits[3] <= cmp; op1 <= cmp; end
        5'd5:  begin bits[8] <= cmp; op2 <= cmp; onsc <= onsc_n; end
        5'd11: begin bits[6] <= cmp; op2 <= cmp; onsc <= onsc_n; end
        5'd17: begin bits[4] <= cmp; op2 <= cmp; onsc <= onsc_n; end
        5'd23: begin bits[2] <= cmp; op2 <= cmp; onsc <= onsc_n; end
        5'd27: begin bits[1] <= cmp; have <= 1'b1; end
        default: ;
      endcase
      col <= col_t;
    end
  end

endmodule
