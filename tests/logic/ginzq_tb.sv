`timescale 1ps / 1ps

module ginzq_tb #(
  parameter logic [7:0] DRIVE_RESET = 8'd84,
  parameter logic [7:0] ODT_RESET = 8'd24,
  parameter logic [4:0] DQ_CODE_RESET = 5'd12,
  parameter int COUNT_LOW = 50,
  parameter int COUNT_HIGH = 115
);
  logic        clk = 1'b0;
  logic        clk_ser = 1'b0;
  logic        rst_n;
  logic        psel, penable, pwrite;
  logic [11:0] paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [63:0] ser_d;
  logic        cmd_write, oe, cmd_read, odt, en_rx;
  logic [7:0]  gate_d, pu_sel, pd_sel;
  logic [4:0]  dq_code, dqs_code;
  logic        en_ref, en_cal, zq_pre, cmp_clk;
  logic [6:0]  cnt_pu, cnt_pd;
  logic        cmp_pu, cmp_pd;
  logic [7:0]  ck4r, ck4f;
  logic [31:0] qr, qf;
  logic        trained, fault;

  // both clocks from one process, so that their common rising edges fall in one time step
  initial forever begin
    #2500 clk_ser = 1'b0;
    #2500 clk_ser = 1'b1;
    clk = 1'b0;
    #2500 clk_ser = 1'b0;
    #2500 clk_ser = 1'b1;
    clk = 1'b1;
  end

  ginzq_logic #(
    .DRIVE_RESET(DRIVE_RESET), .ODT_RESET(ODT_RESET), .DQ_CODE_RESET(DQ_CODE_RESET),
    .COUNT_LOW(COUNT_LOW), .COUNT_HIGH(COUNT_HIGH)
  ) u_logic (.*);
endmodule
