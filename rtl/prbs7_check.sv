module prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        valid,
  input  logic [15:0] data,
  output logic [4:0]  word_bits,
  output logic [4:0]  word_errors,
  output logic [15:0] bits,
  output logic [15:0] errors,
  output logic        seed_nonzero,
  output logic        transitions,
  output logic        pass
);
  localparam int MIN_BITS = 127;

  logic [6:0] history, next_history;
  logic [2:0] fill, next_fill;
  logic       next_seed_nonzero, next_transitions;
  logic [16:0] bits_sum, errors_sum;

  // self-seeded from the first seven bits, then each bit is predicted from the received history
  function automatic logic [21:0] judge(input logic [15:0] word, input logic [6:0] from,
                                         input logic [2:0] filled, input logic nonzero,
                                         input logic changed);
    logic [6:0] shift;
    logic [2:0] count;
    logic [4:0] compared, wrong;
    shift = from;
    count = filled;
    compared = '0;
    wrong = '0;
    for (int i = 0; i < 16; i++) begin
      if (count == 3'd7) begin
        compared = compared + 5'd1;
        if ((shift[6] ^ shift[5]) != word[i]) wrong = wrong + 5'd1;
        if (shift[0] != word[i]) changed = 1'b1;
        shift = {shift[5:0], word[i]};
      end else begin
        shift = {shift[5:0], word[i]};
        count = count + 3'd1;
        if (count == 3'd7) nonzero = |shift;
      end
    end
    return {shift, count, nonzero, changed, compared, wrong};
  endfunction

  assign {next_history, next_fill, next_seed_nonzero, next_transitions, word_bits, word_errors} =
    valid ? judge(data, history, fill, seed_nonzero, transitions)
          : {history, fill, seed_nonzero, transitions, 10'd0};

  assign bits_sum = bits + word_bits;
  assign errors_sum = errors + word_errors;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      fill <= '0;
      seed_nonzero <= 1'b0;
      transitions <= 1'b0;
      bits <= '0;
      errors <= '0;
    end else if (clear) begin
      history <= '0;
      fill <= '0;
      seed_nonzero <= 1'b0;
      transitions <= 1'b0;
      bits <= '0;
      errors <= '0;
    end else begin
      history <= next_history;
      fill <= next_fill;
      seed_nonzero <= next_seed_nonzero;
      transitions <= next_transitions;
      bits <= bits_sum[16] ? 16'hffff : bits_sum[15:0];
      errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
    end

  // no strobe, a FIFO at reset or a parked DQ would otherwise read as error free
  assign pass = bits >= MIN_BITS && errors == 0 && seed_nonzero && transitions;
endmodule
