// ash_ctrl_cosim: ash_ctrl packed into vectors for ngspice's d_cosim (Verilator through
// 'ngspice vlnggen'). The generated wrapper orders ports by its own rules, so the deck's bridges
// follow the order that the build reads back from the wrapper (Makefile target cosim checks it):
//   din  [3:0]  = {test, cmp, rst_n, cksw}
//   sw_o [29:0] = sw
//   st_o [17:0] = {unc, drdy, dout[9:0], trk, az, dsel[3:0]}
// No output vector is wider than 31 bits: the d_cosim shim of ngspice 45 tests output bits with a
// 32-bit shift, so bit 32 and above of a wider port read back as bits 0 upward (seen here).
`timescale 1ns/1ps
module ash_ctrl_cosim (
    input  logic [3:0]  din,
    output logic [29:0] sw_o,
    output logic [17:0] st_o
);
  logic [3:0] dsel;
  logic       az, trk, drdy, unc;
  logic [9:0] code;

  ash_ctrl u_ctrl (.cksw(din[0]), .rst_n(din[1]), .cmp(din[2]), .test(din[3]),
                   .sw(sw_o), .dsel(dsel), .az(az), .trk(trk), .dout(code), .drdy(drdy), .unc(unc));

  assign st_o = {unc, drdy, code, trk, az, dsel};
endmodule
