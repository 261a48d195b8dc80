module dqs_centre (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       valid,
  input  logic [4:0] code,
  input  logic       pass,
  output logic       found,
  output logic [4:0] centre,
  output logic       cut_run
);
  logic       in_run;
  logic [4:0] run_start;
  logic [4:0] best_start;
  logic [5:0] best_length;
  logic [5:0] length;

  assign length = 6'(code) - 6'(run_start);
  assign found = best_length != '0;
  assign centre = 5'(6'(best_start) + ((best_length - 6'd1) >> 1));

  // codes arrive in order 0 to 31; a run that touches either end is never chosen
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      in_run <= 1'b0;
      run_start <= '0;
      best_start <= '0;
      best_length <= '0;
      cut_run <= 1'b0;
    end else if (clear) begin
      in_run <= 1'b0;
      run_start <= '0;
      best_start <= '0;
      best_length <= '0;
      cut_run <= 1'b0;
    end else if (valid) begin
      if (pass) begin
        if (!in_run) run_start <= code;
        in_run <= code != 5'd31;
        if (code == 5'd31 || (!in_run && code == 5'd0)) cut_run <= 1'b1;
      end else begin
        in_run <= 1'b0;
        if (in_run && run_start != 5'd0 && length > best_length) begin
          best_start <= run_start;
          best_length <= length;
        end
      end
    end
endmodule
