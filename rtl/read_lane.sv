module read_lane (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clk_ser,
  input  logic        rst_ser_n,
  input  logic        rst_async_n,
  input  logic        ck4r,
  input  logic [3:0]  qr,
  input  logic        ck4f,
  input  logic [3:0]  qf,
  input  logic        flush,
  output logic [15:0] word,
  output logic        word_valid,
  output logic        overflow
);
  logic [3:0] rise_data, fall_data;
  logic       rise_empty, fall_empty, rise_overflow, fall_overflow;
  logic       pair, pop_rise, pop_fall;
  logic [7:0] burst, low_half;
  logic       burst_valid, high_next, toggle;
  logic [15:0] word_ser;
  logic       toggle_seen;
  logic [1:0] overflow_sync;

  // one FIFO for each des4 word clock
  async_fifo #(.WIDTH(4), .ADDR(3)) u_rise (
    .wclk(ck4r), .wrst_n(rst_async_n), .wdata(qr), .overflow(rise_overflow),
    .rclk(clk_ser), .rrst_n(rst_ser_n), .read(pop_rise), .rdata(rise_data), .empty(rise_empty)
  );

  async_fifo #(.WIDTH(4), .ADDR(3)) u_fall (
    .wclk(ck4f), .wrst_n(rst_async_n), .wdata(qf), .overflow(fall_overflow),
    .rclk(clk_ser), .rrst_n(rst_ser_n), .read(pop_fall), .rdata(fall_data), .empty(fall_empty)
  );

  // the rising des4 holds the even bits of a burst, the falling des4 the odd bits
  assign pair = !rise_empty && !fall_empty;
  assign pop_rise = flush ? !rise_empty : pair;
  assign pop_fall = flush ? !fall_empty : pair;

  always_ff @(posedge clk_ser or negedge rst_ser_n)
    if (!rst_ser_n) begin
      burst <= '0;
      burst_valid <= 1'b0;
      low_half <= '0;
      high_next <= 1'b0;
      word_ser <= '0;
      toggle <= 1'b0;
    end else begin
      burst_valid <= pair && !flush;
      for (int i = 0; i < 4; i++) {burst[2*i+1], burst[2*i]} <= {fall_data[i], rise_data[i]};
      if (flush) high_next <= 1'b0;
      else if (burst_valid) begin
        if (high_next) begin
          word_ser <= {burst, low_half};
          toggle <= ~toggle;
        end else low_half <= burst;
        high_next <= ~high_next;
      end
    end

  // clk_ser is phase-locked to clk, and a word lasts at least one clk period
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word <= '0;
      word_valid <= 1'b0;
      toggle_seen <= 1'b0;
      overflow_sync <= '0;
      overflow <= 1'b0;
    end else begin
      word_valid <= toggle != toggle_seen;
      toggle_seen <= toggle;
      if (toggle != toggle_seen) word <= word_ser;
      overflow_sync <= {overflow_sync[0], rise_overflow | fall_overflow};
      overflow <= overflow_sync[1];
    end
endmodule
