module gate_ser (
  input  logic       clk_ser,
  input  logic       rst_ser_n,
  input  logic       first_half,
  input  logic       request,
  input  logic [4:0] gate_ui,
  output logic       command,
  output logic [7:0] gate_d,
  output logic       window
);
  // stbuf closes the strobe itself after the fourth fall, and only if the gate is low by then
  localparam int GATE_UI = 4;
  localparam int WORDS = 6;

  logic [2:0] next_word;
  logic       launch, live;
  logic [2:0] word;
  logic [8*WORDS-1:0] opened;
  logic [8*WORDS-9:0] rest;

  assign launch = request && first_half && next_word == '0;
  assign live = launch || next_word != '0;
  assign word = launch ? 3'd0 : next_word;

  // bit u of the window is UI u after the read command, sent one word a clock
  assign opened = (8*WORDS)'({GATE_UI{1'b1}}) << gate_ui;

  always_ff @(posedge clk_ser or negedge rst_ser_n)
    if (!rst_ser_n) begin
      command <= 1'b0;
      window <= 1'b0;
      gate_d <= '0;
      rest <= '0;
      next_word <= '0;
    end else begin
      command <= launch;
      window <= live;
      next_word <= live && word != 3'(WORDS - 1) ? word + 3'd1 : 3'd0;
      gate_d <= launch ? opened[7:0] : live ? rest[7:0] : 8'h00;
      rest <= launch ? opened[8*WORDS-1:8] : rest >> 8;
    end
endmodule
