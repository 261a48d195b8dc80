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
  logic [4:0] first;
  logic       launch, live;
  logic [2:0] word;
  logic [4:0] gate_first;

  assign launch = request && first_half && next_word == '0;
  assign live = launch || next_word != '0;
  assign word = launch ? 3'd0 : next_word;
  assign gate_first = launch ? gate_ui : first;

  // bit i of word w is UI 8 w + i after the read command
  function automatic logic [7:0] gate_word(input logic [2:0] index, input logic [4:0] from);
    logic [6:0] ui;
    for (int i = 0; i < 8; i++) begin
      ui = {1'b0, index, 3'(i)};
      gate_word[i] = ui >= 7'(from) && ui < 7'(from) + 7'(GATE_UI);
    end
  endfunction

  always_ff @(posedge clk_ser or negedge rst_ser_n)
    if (!rst_ser_n) begin
      command <= 1'b0;
      window <= 1'b0;
      gate_d <= '0;
      first <= '0;
      next_word <= '0;
    end else begin
      command <= launch;
      window <= live;
      if (launch) first <= gate_ui;
      next_word <= live && word != 3'(WORDS - 1) ? word + 3'd1 : 3'd0;
      gate_d <= live ? gate_word(word, gate_first) : 8'h00;
    end
endmodule
