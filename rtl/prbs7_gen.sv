module prbs7_gen #(
  parameter logic [6:0] SEED = 7'h7f
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        advance,
  output logic [15:0] word
);
  logic [6:0] state;
  logic [6:0] next_state;

  // x^7 + x^6 + 1, bit 0 of the word first in time
  function automatic logic [22:0] run(input logic [6:0] from);
    logic [6:0] register_bits;
    logic [15:0] bits;
    register_bits = from;
    for (int i = 0; i < 16; i++) begin
      bits[i] = register_bits[6] ^ register_bits[5];
      register_bits = {register_bits[5:0], bits[i]};
    end
    return {register_bits, bits};
  endfunction

  assign {next_state, word} = run(state);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)       state <= SEED;
    else if (advance) state <= next_state;
endmodule
