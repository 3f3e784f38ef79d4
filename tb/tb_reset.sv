// tb_reset: no unknown output bit under reset, test low and high
`timescale 1ns/1ps
module tb_reset;
  logic        cksw = 1'b0, rst_n = 1'bx, cmp = 1'bx, test = 1'b0;
  logic [29:0] sw;
  logic [3:0]  dsel;
  logic        az, trk, drdy, unc;
  logic [9:0]  dout;
  logic [29:0] sw_h;
  logic [3:0]  dsel_h;
  logic        az_h, trk_h, drdy_h, unc_h;
  logic [9:0]  dout_h;
  integer      unknowns = 0;
  integer      samples = 0;

  ash_ctrl dut (.cksw(cksw), .rst_n(rst_n), .test(test), .cmp(cmp), .sw(sw), .dsel(dsel),
                .az(az), .trk(trk), .dout(dout), .drdy(drdy), .unc(unc));
  // test high from power-up
  ash_ctrl dut_h (.cksw(cksw), .rst_n(rst_n), .test(1'b1), .cmp(cmp), .sw(sw_h), .dsel(dsel_h),
                  .az(az_h), .trk(trk_h), .dout(dout_h), .drdy(drdy_h), .unc(unc_h));

  function automatic integer count_x(input logic [47:0] v);
    integer n = 0;
    for (integer k = 0; k < 48; k++) if (v[k] === 1'bx || v[k] === 1'bz) n++;
    return n;
  endfunction

  task automatic sample();
    unknowns = unknowns + count_x({sw, dsel, az, trk, dout, drdy, unc})
                        + count_x({sw_h, dsel_h, az_h, trk_h, dout_h, drdy_h, unc_h});
    samples = samples + 1;
  endtask

  // reset falls, then 40 edges held
  task automatic hold_reset();
    rst_n = 1'b0;
    #1 sample();
    repeat (40) begin
      @(posedge cksw);
      #2 sample();
    end
  endtask

  always #35.7 cksw = ~cksw;

  initial begin
    // registers unknown: test low (dut), high (dut_h)
    #10 hold_reset();
    // converting with test high and cmp unknown, then reset
    test = 1'b1;
    #5 rst_n = 1'b1;
    repeat (200) @(posedge cksw);
    #7 hold_reset();
    // released with cmp defined: test cycle defined
    cmp = 1'b0;
    #5 rst_n = 1'b1;
    repeat (3 * 28 + 10) begin
      @(posedge cksw);
      #2 sample();
    end
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
