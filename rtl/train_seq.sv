module train_seq #(
  parameter int LANES = 8,
  parameter logic [4:0] DQS_RESET = 5'd16,
  parameter logic [4:0] GATE_RESET = 5'd7
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic                 recal,
  input  logic [15:0]          timeout_zcal,
  input  logic [15:0]          timeout_gate,
  input  logic [15:0]          timeout_centre,
  input  logic [15:0]          timeout_final,
  input  logic                 zcal_busy,
  input  logic                 zcal_done,
  input  logic                 zcal_flagged,
  input  logic [LANES-1:0]     word_valid,
  input  logic [LANES-1:0]     lane_pass,
  input  logic [LANES*16-1:0]  lane_errors,
  input  logic [LANES*5-1:0]   lane_word_bits,
  input  logic [LANES*5-1:0]   lane_word_errors,
  input  logic [4:0]           trace_index,
  output logic [15:0]          trace_errors,
  output logic                 trace_pass,
  output logic [4:0]           trace_gate,
  output logic [2:0]           state_out,
  output logic                 zcal_start,
  output logic                 zcal_abort,
  output logic                 cal_load,
  output logic                 advance,
  output logic                 read_request,
  output logic                 flush,
  output logic                 check_clear,
  output logic                 rx_on,
  output logic [4:0]           gate_ui,
  output logic [4:0]           dqs_code,
  output logic                 trained,
  output logic                 zcal_flag,
  output logic                 gate_flag,
  output logic                 centre_flag,
  output logic                 cut_run,
  output logic                 timeout,
  output logic [2:0]           timeout_step,
  output logic [31:0]          traffic_bits,
  output logic [31:0]          traffic_errors
);
  typedef enum logic [2:0] {IDLE, ZCAL, GATE, CENTRE, FINAL, TRAFFIC, FAIL} state_t;
  typedef enum logic [2:0] {P_FLUSH, P_RUN, P_SUM, P_EVAL, P_DONE, P_PICK} phase_t;

  localparam int FLUSH_CYCLES = 4;
  localparam int DRAIN_CYCLES = 16;
  localparam logic [3:0] GATE_PROBE = 4'd1;
  localparam logic [3:0] CODE_PROBE = 4'd10;
  localparam int TURN_BITS = $clog2(LANES);

  state_t     state;
  phase_t     phase;
  logic [15:0] step_timer, step_limit;
  logic [4:0] phase_timer;
  logic       measuring;
  logic [4:0] gate_try, gate_low, gate_good, dqs_good, gate_last;
  logic [LANES-1:0] seen;
  logic       whole, all_pass;
  logic [19:0] error_sum;
  logic [15:0] code_errors;
  logic [TURN_BITS-1:0] sum_lane, turn;
  logic [7:0] pending_bits [LANES];
  logic [7:0] pending_errors [LANES];
  logic [7:0] picked_bits, picked_errors;
  logic [4:0] centre_gate;

  // transaction engine: one 16-bit word written, then read back as two bursts, every 8 word clocks
  logic       engine_go, engine_run, engine_forever, engine_done;
  logic [3:0] engine_count, engine_left;
  logic [2:0] engine_phase;
  logic [4:0] engine_drain;

  logic [15:0] trace_errors_mem [32];
  logic       trace_pass_mem [32];
  logic [4:0] trace_gate_mem [32];

  logic       centre_clear, centre_valid, centre_found;
  logic [4:0] centre_code;

  dqs_centre u_centre (
    .clk, .rst_n, .clear(centre_clear), .valid(centre_valid), .code(dqs_code),
    .pass(all_pass && measuring), .found(centre_found), .centre(centre_code), .cut_run
  );

  assign state_out = state;
  assign whole = &seen;
  assign all_pass = &lane_pass;
  assign trace_errors = trace_errors_mem[trace_index];
  assign trace_pass = trace_pass_mem[trace_index];
  assign trace_gate = trace_gate_mem[trace_index];
  assign rx_on = (state == GATE || state == CENTRE || state == FINAL || state == TRAFFIC);
  assign centre_valid = state == CENTRE && phase == P_EVAL && (measuring || (!whole && gate_try == gate_low));

  assign code_errors = error_sum > 20'hffff ? 16'hffff : error_sum[15:0];

  always_comb
    case (state)
      ZCAL:    step_limit = timeout_zcal;
      GATE:    step_limit = timeout_gate;
      CENTRE:  step_limit = timeout_centre;
      FINAL:   step_limit = timeout_final;
      TRAFFIC: step_limit = timeout_zcal;
      default: step_limit = 16'hffff;
    endcase

  // Each lane's word counts wait in its own counter until its turn, one lane a clock, so
  // that no path adds the eight lanes at once. A counter is emptied every LANES clocks and
  // takes at most 16 bits a clock, so 8 bits hold it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      turn <= '0;
      picked_bits <= '0;
      picked_errors <= '0;
      for (int i = 0; i < LANES; i++) begin
        pending_bits[i] <= '0;
        pending_errors[i] <= '0;
      end
    end else begin
      turn <= turn == TURN_BITS'(LANES - 1) ? '0 : turn + 1'b1;
      picked_bits <= state == TRAFFIC ? pending_bits[turn] : 8'd0;
      picked_errors <= state == TRAFFIC ? pending_errors[turn] : 8'd0;
      for (int i = 0; i < LANES; i++)
        if (state != TRAFFIC) begin
          pending_bits[i] <= '0;
          pending_errors[i] <= '0;
        end else begin
          pending_bits[i] <= (turn == TURN_BITS'(i) ? 8'd0 : pending_bits[i]) + 8'(lane_word_bits[5*i +: 5]);
          pending_errors[i] <= (turn == TURN_BITS'(i) ? 8'd0 : pending_errors[i]) + 8'(lane_word_errors[5*i +: 5]);
        end
    end

  // engine
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      engine_run <= 1'b0;
      engine_left <= '0;
      engine_phase <= '0;
      engine_drain <= '0;
      engine_done <= 1'b0;
      advance <= 1'b0;
      read_request <= 1'b0;
    end else begin
      engine_done <= 1'b0;
      advance <= 1'b0;
      read_request <= 1'b0;
      if (!((state == GATE || state == CENTRE || state == FINAL || state == TRAFFIC))) begin
        engine_run <= 1'b0;
        engine_drain <= '0;
      end else if (engine_go) begin
        engine_run <= 1'b1;
        engine_left <= engine_count;
        engine_phase <= '0;
        engine_drain <= '0;
      end else if (engine_run) begin
        engine_phase <= engine_phase + 3'd1;
        advance <= engine_phase == 3'd0;
        read_request <= engine_phase == 3'd2 || engine_phase == 3'd6;
        if (engine_phase == 3'd7 && !engine_forever) begin
          engine_left <= engine_left - 4'd1;
          if (engine_left == 4'd1) begin
            engine_run <= 1'b0;
            engine_drain <= 5'(DRAIN_CYCLES);
          end
        end
      end else if (engine_drain != '0) begin
        engine_drain <= engine_drain - 5'd1;
        engine_done <= engine_drain == 5'd1;
      end
    end

  // sequencer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      phase <= P_FLUSH;
      phase_timer <= '0;
      step_timer <= '0;
      sum_lane <= '0;
      error_sum <= '0;
      measuring <= 1'b0;
      gate_try <= '0;
      gate_low <= '0;
      gate_last <= GATE_RESET;
      centre_gate <= '0;
      gate_good <= GATE_RESET;
      dqs_good <= DQS_RESET;
      gate_ui <= GATE_RESET;
      dqs_code <= DQS_RESET;
      seen <= '0;
      zcal_start <= 1'b0;
      zcal_abort <= 1'b0;
      cal_load <= 1'b0;
      centre_clear <= 1'b0;
      flush <= 1'b0;
      check_clear <= 1'b0;
      engine_go <= 1'b0;
      engine_count <= '0;
      engine_forever <= 1'b0;
      trained <= 1'b0;
      zcal_flag <= 1'b0;
      gate_flag <= 1'b0;
      centre_flag <= 1'b0;
      timeout <= 1'b0;
      timeout_step <= '0;
      traffic_bits <= '0;
      traffic_errors <= '0;
      for (int i = 0; i < 32; i++) begin
        trace_errors_mem[i] <= '0;
        trace_pass_mem[i] <= 1'b0;
        trace_gate_mem[i] <= '0;
      end
    end else begin
      zcal_start <= 1'b0;
      zcal_abort <= 1'b0;
      cal_load <= 1'b0;
      centre_clear <= 1'b0;
      engine_go <= 1'b0;
      check_clear <= 1'b0;
      step_timer <= step_timer + 16'd1;
      if (step_timer == 16'hffff) step_timer <= step_timer;
      seen <= seen | word_valid;

      // probe: flush the read path, run the engine, then judge
      if ((state == GATE || state == CENTRE || state == FINAL) && phase == P_FLUSH) begin
        flush <= 1'b1;
        check_clear <= 1'b1;
        seen <= '0;
        phase_timer <= phase_timer + 5'd1;
        if (phase_timer == 5'(FLUSH_CYCLES - 1)) begin
          flush <= 1'b0;
          phase <= P_RUN;
          engine_go <= 1'b1;
          engine_count <= measuring ? CODE_PROBE : GATE_PROBE;
        end
      end
      if (phase == P_RUN && engine_done) begin
        phase <= P_SUM;
        sum_lane <= '0;
        error_sum <= '0;
      end

      // the lanes' error counts are summed one lane a clock
      if (phase == P_SUM) begin
        error_sum <= error_sum + 20'(lane_errors[16*sum_lane +: 16]);
        sum_lane <= sum_lane + 1'b1;
        if (sum_lane == TURN_BITS'(LANES - 1)) phase <= P_EVAL;
      end

      if (start && (state == IDLE || state == TRAFFIC || state == FAIL)) begin
        state <= ZCAL;
        step_timer <= '0;
        zcal_start <= 1'b1;
        trained <= 1'b0;
        zcal_flag <= 1'b0;
        gate_flag <= 1'b0;
        centre_flag <= 1'b0;
        timeout <= 1'b0;
        traffic_bits <= '0;
        traffic_errors <= '0;
        engine_forever <= 1'b0;
        flush <= 1'b0;
        gate_ui <= gate_good;
        dqs_code <= dqs_good;
      end else if ((state == ZCAL || state == GATE || state == CENTRE || state == FINAL) && step_timer >= step_limit) begin
        // every code stays at its last good value
        state <= FAIL;
        timeout <= 1'b1;
        timeout_step <= state;
        zcal_abort <= 1'b1;
        flush <= 1'b0;
        gate_ui <= gate_good;
        dqs_code <= dqs_good;
      end else
        case (state)
          ZCAL:
            if (zcal_done) begin
              if (zcal_flagged) begin
                state <= FAIL;
                zcal_flag <= 1'b1;
              end else begin
                cal_load <= 1'b1;
                state <= GATE;
                step_timer <= '0;
                phase <= P_FLUSH;
                phase_timer <= '0;
                measuring <= 1'b0;
                dqs_code <= 5'd0;
                gate_try <= 5'd31;
                gate_ui <= 5'd31;
              end
            end

          // latest gate position at code 0 that still captures the first word
          GATE:
            if (phase == P_EVAL) begin
              phase <= P_FLUSH;
              phase_timer <= '0;
              if (whole) begin
                state <= CENTRE;
                step_timer <= '0;
                centre_clear <= 1'b1;
                gate_last <= gate_try;
                gate_try <= gate_try == 5'd31 ? 5'd31 : gate_try + 5'd1;
                gate_ui <= gate_try == 5'd31 ? 5'd31 : gate_try + 5'd1;
                gate_low <= gate_try < 5'd2 ? 5'd0 : gate_try - 5'd2;
              end else if (gate_try == 5'd0) begin
                state <= FAIL;
                gate_flag <= 1'b1;
                gate_ui <= gate_good;
                dqs_code <= dqs_good;
              end else begin
                gate_try <= gate_try - 5'd1;
                gate_ui <= gate_try - 5'd1;
              end
            end

          // at each code the gate is moved to follow the strobe, then the data are checked
          CENTRE:
            if (phase == P_EVAL) begin
              phase <= P_FLUSH;
              phase_timer <= '0;
              if (!measuring && whole) begin
                measuring <= 1'b1;
                gate_last <= gate_try;
              end else if (!measuring && gate_try != gate_low) begin
                gate_try <= gate_try - 5'd1;
                gate_ui <= gate_try - 5'd1;
              end else begin
                trace_errors_mem[dqs_code] <= measuring ? code_errors : 16'hffff;
                trace_pass_mem[dqs_code] <= measuring && all_pass;
                trace_gate_mem[dqs_code] <= measuring ? gate_try : gate_last;
                measuring <= 1'b0;
                if (dqs_code == 5'd31) phase <= P_DONE;
                else begin
                  dqs_code <= dqs_code + 5'd1;
                  gate_try <= gate_last == 5'd31 ? 5'd31 : gate_last + 5'd1;
                  gate_ui <= gate_last == 5'd31 ? 5'd31 : gate_last + 5'd1;
                  gate_low <= gate_last < 5'd2 ? 5'd0 : gate_last - 5'd2;
                end
              end
            end else if (phase == P_DONE) begin
              phase <= P_PICK;
              centre_gate <= trace_gate_mem[centre_code];
            end else if (phase == P_PICK) begin
              phase <= P_FLUSH;
              phase_timer <= '0;
              measuring <= 1'b0;
              if (centre_found) begin
                state <= FINAL;
                step_timer <= '0;
                dqs_code <= centre_code;
                gate_try <= centre_gate == 5'd31 ? 5'd31 : centre_gate + 5'd1;
                gate_ui <= centre_gate == 5'd31 ? 5'd31 : centre_gate + 5'd1;
                gate_low <= centre_gate < 5'd2 ? 5'd0 : centre_gate - 5'd2;
              end else begin
                state <= FAIL;
                centre_flag <= 1'b1;
                gate_ui <= gate_good;
                dqs_code <= dqs_good;
              end
            end

          // the gate is placed again at the chosen code, inside its preamble
          FINAL:
            if (phase == P_EVAL) begin
              phase <= P_FLUSH;
              phase_timer <= '0;
              if (!measuring && whole && gate_try != 5'd0) begin
                measuring <= 1'b1;
                gate_last <= gate_try;
                gate_try <= gate_try - 5'd1;
                gate_ui <= gate_try - 5'd1;
              end else if (whole || measuring) begin
                // The latest capturing gate opens only just ahead of the setup time, so
                // one UI earlier is kept when a full check there is clean. Opened before
                // the driven preamble it lets in a stray edge, and the latest one stays.
                state <= TRAFFIC;
                step_timer <= '0;
                trained <= 1'b1;
                measuring <= 1'b0;
                if (measuring && !(whole && all_pass)) begin
                  gate_try <= gate_last;
                  gate_ui <= gate_last;
                  gate_good <= gate_last;
                end else
                  gate_good <= gate_try;
                dqs_good <= dqs_code;
                check_clear <= 1'b1;
                engine_go <= 1'b1;
                engine_forever <= 1'b1;
              end else if (gate_try == gate_low) begin
                state <= FAIL;
                gate_flag <= 1'b1;
                gate_ui <= gate_good;
                dqs_code <= dqs_good;
              end else begin
                gate_try <= gate_try - 5'd1;
                gate_ui <= gate_try - 5'd1;
              end
            end

          // traffic goes on through a recalibration, whose failure holds the codes
          TRAFFIC: begin
            traffic_bits <= traffic_bits + 32'(picked_bits);
            traffic_errors <= traffic_errors + 32'(picked_errors);
            if (recal && !zcal_busy) begin
              zcal_start <= 1'b1;
              step_timer <= '0;
              zcal_flag <= 1'b0;
            end else if (zcal_busy && step_timer >= step_limit) begin
              zcal_abort <= 1'b1;
              timeout <= 1'b1;
              timeout_step <= ZCAL;
            end
            if (zcal_done) begin
              if (zcal_flagged) zcal_flag <= 1'b1;
              else cal_load <= 1'b1;
            end
          end

          default: ;
        endcase
    end
endmodule
