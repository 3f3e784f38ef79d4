// tb_reset: Icarus reset test of ash_ctrl. With the comparator input unknown (x) and the clock
// running, the asynchronous reset must put every output bit at a defined level, and keep it there
// while reset is held. Prints reset_unknowns = the number of output bits found x or z over the
// samples taken (first 1 ns after reset falls, then at every clock edge while it is held).
`timescale 1ns/1ps
module tb_reset;
  logic        cksw = 1'b0, rst_n = 1'bx, cmp = 1'bx, test = 1'b0;
  logic [29:0] sw;
  logic [3:0]  dsel;
  logic        az, trk, drdy, unc;
  logic [9:0]  dout;
  integer      unknowns = 0;
  integer      samples = 0;

  ash_ctrl dut (.cksw(cksw), .rst_n(rst_n), .test(test), .cmp(cmp), .sw(sw), .dsel(dsel),
                .az(az), .trk(trk), .dout(dout), .drdy(drdy), .unc(unc));

  function automatic integer count_x(input logic [47:0] v);
    integer n = 0;
    for (integer k = 0; k < 48; k++) if (v[k] === 1'bx || v[k] === 1'bz) n++;
    return n;
  endfunction

  task automatic sample();
    unknowns = unknowns + count_x({sw, dsel, az, trk, dout, drdy, unc});
    samples = samples + 1;
  endtask

  always #35.7 cksw = ~cksw;

  initial begin
    #10 rst_n = 1'b0;               // reset falls with the registers still unknown
    #1 sample();
    repeat (40) begin
      @(posedge cksw);
      #2 sample();
    end
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
