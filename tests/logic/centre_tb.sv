`timescale 1ps / 1ps

module centre_tb;
  logic       clk = 1'b0;
  logic       rst_n, clear, valid, pass_code;
  logic [4:0] code, centre;
  logic       found, cut_run;

  dqs_centre u_centre (.clk, .rst_n, .clear, .valid, .code, .pass(pass_code), .found, .centre, .cut_run);
endmodule
