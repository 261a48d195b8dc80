module ser16to8 (
  input  logic        clk_ser,
  input  logic        rst_ser_n,
  input  logic        first_half,
  input  logic [15:0] word,
  input  logic        valid,
  output logic [7:0]  d,
  output logic        active
);
  // word and valid come from the clk domain, which is phase-locked at half the rate
  always_ff @(posedge clk_ser or negedge rst_ser_n)
    if (!rst_ser_n) begin
      d <= '0;
      active <= 1'b0;
    end else begin
      d <= !valid ? 8'h00 : first_half ? word[7:0] : word[15:8];
      active <= valid;
    end
endmodule
