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
  logic [15:0] checked, missed;
  logic [4:0]  compared, wrong;

  // self-seeded from the first seven bits, then each bit is predicted from the received history
  function automatic logic [43:0] judge(input logic [15:0] word, input logic [6:0] from,
                                         input logic [2:0] filled, input logic nonzero,
                                         input logic changed);
    logic [6:0] shift;
    logic [2:0] count;
    logic [15:0] tested, mismatched;
    shift = from;
    count = filled;
    tested = '0;
    mismatched = '0;
    for (int i = 0; i < 16; i++) begin
      if (count == 3'd7) begin
        tested[i] = 1'b1;
        mismatched[i] = (shift[6] ^ shift[5]) != word[i];
        if (shift[0] != word[i]) changed = 1'b1;
        shift = {shift[5:0], word[i]};
      end else begin
        shift = {shift[5:0], word[i]};
        count = count + 3'd1;
        if (count == 3'd7) nonzero = |shift;
      end
    end
    return {shift, count, nonzero, changed, tested, mismatched};
  endfunction

  // population count as an adder tree
  function automatic logic [4:0] ones(input logic [15:0] flags);
    logic [15:0] pairs;
    logic [11:0] quads;
    logic [7:0] octets;
    for (int i = 0; i < 8; i++) pairs[2*i +: 2] = {1'b0, flags[2*i]} + {1'b0, flags[2*i+1]};
    for (int i = 0; i < 4; i++) quads[3*i +: 3] = {1'b0, pairs[4*i +: 2]} + {1'b0, pairs[4*i+2 +: 2]};
    for (int i = 0; i < 2; i++) octets[4*i +: 4] = {1'b0, quads[6*i +: 3]} + {1'b0, quads[6*i+3 +: 3]};
    return {1'b0, octets[3:0]} + {1'b0, octets[7:4]};
  endfunction

  assign {next_history, next_fill, next_seed_nonzero, next_transitions, checked, missed} =
    valid ? judge(data, history, fill, seed_nonzero, transitions)
          : {history, fill, seed_nonzero, transitions, 32'd0};
  assign compared = ones(checked);
  assign wrong = ones(missed);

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
      word_bits <= '0;
      word_errors <= '0;
    end else if (clear) begin
      history <= '0;
      fill <= '0;
      seed_nonzero <= 1'b0;
      transitions <= 1'b0;
      bits <= '0;
      errors <= '0;
      word_bits <= '0;
      word_errors <= '0;
    end else begin
      history <= next_history;
      fill <= next_fill;
      seed_nonzero <= next_seed_nonzero;
      transitions <= next_transitions;
      bits <= bits_sum[16] ? 16'hffff : bits_sum[15:0];
      errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
      word_bits <= compared;
      word_errors <= wrong;
    end

  // no strobe, a FIFO at reset or a parked DQ would otherwise read as error free
  assign pass = bits >= MIN_BITS && errors == 0 && seed_nonzero && transitions;
endmodule
