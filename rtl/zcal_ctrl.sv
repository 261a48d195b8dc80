module zcal_ctrl #(
  parameter int COUNT_LOW = 50,
  parameter int COUNT_HIGH = 115
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [15:0] startup_wait,
  input  logic [3:0]  precharge_cycles,
  input  logic [3:0]  settle_cycles,
  input  logic [3:0]  compare_cycles,
  input  logic        cmp_pu,
  input  logic        cmp_pd,
  output logic        en_ref,
  output logic        en_cal,
  output logic        precharge,
  output logic        cmp_clk,
  output logic [6:0]  cnt_pu,
  output logic [6:0]  cnt_pd,
  output logic        busy,
  output logic        done,
  output logic        flagged,
  output logic [6:0]  count_pu,
  output logic [6:0]  count_pd
);
  typedef enum logic [2:0] {OFF, STARTUP, PRECHARGE, SETTLE, COMPARE, DECIDE} state_t;

  state_t      state;
  logic [15:0] timer;
  logic [2:0]  bit_index;
  logic [6:0]  trial;
  logic [6:0]  kept_pu, kept_pd;

  function automatic logic failed(input logic [6:0] count);
    return count == 7'd0 || count == 7'd127 || count < 7'(COUNT_LOW) || count > 7'(COUNT_HIGH);
  endfunction

  assign trial = 7'd1 << bit_index;

  // a comparator output of 1 asks for more units, so the trial bit is kept
  assign kept_pu = cmp_pu ? cnt_pu : cnt_pu & ~trial;
  assign kept_pd = cmp_pd ? cnt_pd : cnt_pd & ~trial;
  assign busy = state != OFF;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      timer <= '0;
      bit_index <= '0;
      en_ref <= 1'b0;
      en_cal <= 1'b0;
      precharge <= 1'b0;
      cmp_clk <= 1'b0;
      cnt_pu <= '0;
      cnt_pd <= '0;
      done <= 1'b0;
      flagged <= 1'b0;
      count_pu <= '0;
      count_pd <= '0;
    end else begin
      // the reference also biases the delay lines, so it stays on after reset
      en_ref <= 1'b1;
      done <= 1'b0;
      timer <= timer + 16'd1;
      if (abort) begin
        state <= OFF;
        en_cal <= 1'b0;
        precharge <= 1'b0;
        cmp_clk <= 1'b0;
        cnt_pu <= '0;
        cnt_pd <= '0;
      end else
        case (state)
          OFF:
            if (start) begin
              state <= STARTUP;
              timer <= '0;
              en_cal <= 1'b1;
              cnt_pu <= '0;
              cnt_pd <= '0;
            end

          STARTUP:
            if (timer >= startup_wait) begin
              state <= PRECHARGE;
              timer <= '0;
              bit_index <= 3'd6;
              cnt_pu <= 7'd64;
              cnt_pd <= 7'd64;
              precharge <= 1'b1;
            end

          // each of the seven steps: precharge to VDDQ/2, settle, then clock the comparators
          PRECHARGE:
            if (timer + 16'd1 >= 16'(precharge_cycles)) begin
              state <= SETTLE;
              timer <= '0;
              precharge <= 1'b0;
            end

          SETTLE:
            if (timer + 16'd1 >= 16'(settle_cycles)) begin
              state <= COMPARE;
              timer <= '0;
              cmp_clk <= 1'b1;
            end

          COMPARE:
            if (timer + 16'd1 >= 16'(compare_cycles)) begin
              state <= DECIDE;
              cmp_clk <= 1'b0;
            end

          DECIDE: begin
            timer <= '0;
            if (bit_index == 3'd0) begin
              state <= OFF;
              en_cal <= 1'b0;
              done <= 1'b1;
              cnt_pu <= kept_pu;
              cnt_pd <= kept_pd;
              count_pu <= kept_pu;
              count_pd <= kept_pd;
              flagged <= failed(kept_pu) || failed(kept_pd);
            end else begin
              state <= PRECHARGE;
              precharge <= 1'b1;
              bit_index <= bit_index - 3'd1;
              cnt_pu <= kept_pu | (trial >> 1);
              cnt_pd <= kept_pd | (trial >> 1);
            end
          end

          default: state <= OFF;
        endcase
    end
endmodule
