module ginzq_logic #(
  parameter logic [7:0] DRIVE_RESET = 8'd84,
  parameter logic [7:0] ODT_RESET = 8'd24,
  parameter logic [4:0] DQ_CODE_RESET = 5'd12,
  parameter int COUNT_LOW = 50,
  parameter int COUNT_HIGH = 115
) (
  input  logic        clk,
  input  logic        clk_ser,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [11:0] paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic [63:0] ser_d,
  output logic        cmd_write,
  output logic        oe,
  output logic        cmd_read,
  output logic [7:0]  gate_d,
  output logic        odt,
  output logic        en_rx,
  output logic [7:0]  pu_sel,
  output logic [7:0]  pd_sel,
  output logic [4:0]  dq_code,
  output logic [4:0]  dqs_code,

  output logic        en_ref,
  output logic        en_cal,
  output logic        zq_pre,
  output logic        cmp_clk,
  output logic [6:0]  cnt_pu,
  output logic [6:0]  cnt_pd,
  input  logic        cmp_pu,
  input  logic        cmp_pd,

  input  logic [7:0]  ck4r,
  input  logic [31:0] qr,
  input  logic [7:0]  ck4f,
  input  logic [31:0] qf,

  output logic        trained,
  output logic        fault
);
  localparam int LANES = 8;

  logic rst_clk_n, rst_ser_n;
  logic tick, tick_ser, first_half;

  logic start, recal;
  logic [15:0] startup_wait, timeout_zcal, timeout_gate, timeout_centre, timeout_final;
  logic [3:0] precharge_cycles, settle_cycles, compare_cycles;
  logic [7:0] pu_drive, pd_drive, pu_odt, pd_odt;
  logic [7:0] live_pu_drive, live_pd_drive, live_pu_odt, live_pd_odt;
  logic gap;

  logic zcal_start, zcal_abort, zcal_busy, zcal_done, zcal_flagged, cal_load;
  logic [6:0] count_pu, count_pd;

  logic advance, read_request, flush, check_clear, rx_on, window;
  logic [4:0] gate_ui;
  logic [2:0] state;
  logic zcal_flag, gate_flag, centre_flag, cut_run, timeout;
  logic [2:0] timeout_step;
  logic [31:0] traffic_bits, traffic_errors, status;
  logic [4:0] trace_index, trace_gate;
  logic [15:0] trace_errors;
  logic trace_pass;

  logic [LANES-1:0] write_active, word_valid, lane_pass, lane_overflow;
  logic [LANES*16-1:0] lane_errors;
  logic [LANES*5-1:0] lane_word_bits, lane_word_errors;

  rst_sync u_rst_clk (.clk, .rst_n, .rst_sync_n(rst_clk_n));
  rst_sync u_rst_ser (.clk(clk_ser), .rst_n, .rst_sync_n(rst_ser_n));

  // first clk_ser cycle of each clk period
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) tick <= 1'b0;
    else tick <= ~tick;

  // The flag is registered one clk_ser cycle ahead (it alternates), so that clk to clk_ser
  // paths start at a register rather than at the comparison of tick with tick_ser.
  always_ff @(posedge clk_ser or negedge rst_ser_n)
    if (!rst_ser_n) begin
      tick_ser <= 1'b0;
      first_half <= 1'b0;
    end else begin
      tick_ser <= tick;
      first_half <= tick == tick_ser;
    end

  apb_regs #(
    .DRIVE_RESET(DRIVE_RESET), .ODT_RESET(ODT_RESET), .DQ_CODE_RESET(DQ_CODE_RESET),
    .COUNT_LOW(COUNT_LOW), .COUNT_HIGH(COUNT_HIGH)
  ) u_regs (
    .clk, .rst_n(rst_clk_n), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .start, .recal, .dq_code, .startup_wait, .precharge_cycles, .settle_cycles, .compare_cycles,
    .timeout_zcal, .timeout_gate, .timeout_centre, .timeout_final,
    .cal_load, .count_pu, .count_pd, .pu_drive, .pd_drive, .pu_odt, .pd_odt,
    .status, .dqs({gate_ui, dqs_code}), .traffic_bits, .traffic_errors,
    .trace_index, .trace_errors, .trace_pass, .trace_gate
  );

  zcal_ctrl #(.COUNT_LOW(COUNT_LOW), .COUNT_HIGH(COUNT_HIGH)) u_zcal (
    .clk, .rst_n(rst_clk_n), .start(zcal_start), .abort(zcal_abort), .startup_wait,
    .precharge_cycles, .settle_cycles, .compare_cycles, .cmp_pu, .cmp_pd,
    .en_ref, .en_cal, .precharge(zq_pre), .cmp_clk, .cnt_pu, .cnt_pd,
    .busy(zcal_busy), .done(zcal_done), .flagged(zcal_flagged), .count_pu, .count_pd
  );

  train_seq #(.LANES(LANES)) u_seq (
    .clk, .rst_n(rst_clk_n), .start, .recal,
    .timeout_zcal, .timeout_gate, .timeout_centre, .timeout_final,
    .zcal_busy, .zcal_done, .zcal_flagged,
    .word_valid, .lane_pass, .lane_errors, .lane_word_bits, .lane_word_errors,
    .trace_index, .trace_errors, .trace_pass, .trace_gate,
    .state_out(state), .zcal_start, .zcal_abort, .cal_load, .advance, .read_request, .flush,
    .check_clear, .rx_on, .gate_ui, .dqs_code, .trained, .zcal_flag, .gate_flag, .centre_flag,
    .cut_run, .timeout, .timeout_step, .traffic_bits, .traffic_errors
  );

  assign status = {18'd0, zcal_busy, |lane_overflow, timeout_step, timeout, cut_run, centre_flag,
                   gate_flag, zcal_flag, trained, state};
  assign fault = zcal_flag | gate_flag | centre_flag | timeout;

  // lanes
  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    logic [15:0] write_word, read_word;

    prbs7_gen #(.SEED(7'(lane + 1))) u_gen (
      .clk, .rst_n(rst_clk_n), .advance, .word(write_word)
    );

    ser16to8 u_ser (
      .clk_ser, .rst_ser_n, .first_half, .word(write_word), .valid(advance),
      .d(ser_d[8*lane +: 8]), .active(write_active[lane])
    );

    read_lane u_read (
      .clk, .rst_n(rst_clk_n), .clk_ser, .rst_ser_n, .rst_async_n(rst_n),
      .ck4r(ck4r[lane]), .qr(qr[4*lane +: 4]), .ck4f(ck4f[lane]), .qf(qf[4*lane +: 4]),
      .flush, .word(read_word), .word_valid(word_valid[lane]), .overflow(lane_overflow[lane])
    );

    prbs7_check u_check (
      .clk, .rst_n(rst_clk_n), .clear(check_clear), .valid(word_valid[lane]), .data(read_word),
      .word_bits(lane_word_bits[5*lane +: 5]), .word_errors(lane_word_errors[5*lane +: 5]),
      .bits(), .errors(lane_errors[16*lane +: 16]), .seed_nonzero(), .transitions(),
      .pass(lane_pass[lane])
    );
  end

  assign cmd_write = write_active[0];
  assign oe = write_active[0];

  gate_ser u_gate (
    .clk_ser, .rst_ser_n, .first_half, .request(read_request), .gate_ui,
    .command(cmd_read), .gate_d, .window
  );

  // New calibration codes are taken only in a traffic gap, a cycle whose driver output is
  // high impedance, because a code that moved inside a burst would switch legs mid-bit.
  assign gap = !advance && !window;

  always_ff @(posedge clk_ser or negedge rst_ser_n)
    if (!rst_ser_n) begin
      live_pu_drive <= DRIVE_RESET;
      live_pd_drive <= DRIVE_RESET;
      live_pu_odt <= ODT_RESET;
      live_pd_odt <= ODT_RESET;
    end else if (gap) begin
      live_pu_drive <= pu_drive;
      live_pd_drive <= pd_drive;
      live_pu_odt <= pu_odt;
      live_pd_odt <= pd_odt;
    end

  // drive codes while writing, ODT codes while a read is open, high impedance otherwise
  always_ff @(posedge clk_ser or negedge rst_ser_n)
    if (!rst_ser_n) begin
      pu_sel <= '0;
      pd_sel <= '0;
      odt <= 1'b0;
      en_rx <= 1'b0;
    end else begin
      pu_sel <= advance ? live_pu_drive : window ? live_pu_odt : 8'h00;
      pd_sel <= advance ? live_pd_drive : window ? live_pd_odt : 8'h00;
      odt <= window && !advance;
      en_rx <= rx_on;
    end
endmodule
