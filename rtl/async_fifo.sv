module async_fifo #(
  parameter int WIDTH = 4,
  parameter int ADDR = 3
) (
  input  logic             wclk,
  input  logic             wrst_n,
  input  logic [WIDTH-1:0] wdata,
  output logic             overflow,
  input  logic             rclk,
  input  logic             rrst_n,
  input  logic             read,
  output logic [WIDTH-1:0] rdata,
  output logic             empty
);
  localparam int DEPTH = 1 << ADDR;

  logic [WIDTH-1:0] memory [DEPTH];
  logic [ADDR:0] wbin, wgray, rbin, rgray;
  logic [ADDR:0] rgray_w1, rgray_w2, wgray_r1, wgray_r2;
  logic [ADDR:0] wbin_next, rbin_next;
  logic full;

  // write side, one word on every rising edge of the des4 word clock
  assign wbin_next = wbin + 1'b1;
  assign full = (wgray ^ {2'b11, {(ADDR - 1){1'b0}}}) == rgray_w2;

  // the word clock only runs during bursts, so the write side has no synchronised reset
  always_ff @(posedge wclk or negedge wrst_n)
    if (!wrst_n) begin
      wbin <= '0;
      wgray <= '0;
      overflow <= 1'b0;
      {rgray_w2, rgray_w1} <= '0;
    end else begin
      {rgray_w2, rgray_w1} <= {rgray_w1, rgray};
      if (full) overflow <= 1'b1;
      else begin
        wbin <= wbin_next;
        wgray <= wbin_next ^ (wbin_next >> 1);
      end
    end

  always_ff @(posedge wclk)
    if (!full) memory[wbin[ADDR-1:0]] <= wdata;

  // read side
  assign rbin_next = rbin + 1'b1;
  assign empty = rgray == wgray_r2;
  assign rdata = memory[rbin[ADDR-1:0]];

  always_ff @(posedge rclk or negedge rrst_n)
    if (!rrst_n) begin
      rbin <= '0;
      rgray <= '0;
      {wgray_r2, wgray_r1} <= '0;
    end else begin
      {wgray_r2, wgray_r1} <= {wgray_r1, wgray};
      if (read && !empty) begin
        rbin <= rbin_next;
        rgray <= rbin_next ^ (rbin_next >> 1);
      end
    end
endmodule
