module apb_regs #(
  parameter logic [7:0] DRIVE_RESET = 8'd84,
  parameter logic [7:0] ODT_RESET = 8'd24,
  parameter logic [4:0] DQ_CODE_RESET = 5'd12,
  parameter int COUNT_LOW = 50,
  parameter int COUNT_HIGH = 115
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [11:0] paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        start,
  output logic        recal,
  output logic [4:0]  dq_code,
  output logic [15:0] startup_wait,
  output logic [3:0]  precharge_cycles,
  output logic [3:0]  settle_cycles,
  output logic [3:0]  compare_cycles,
  output logic [15:0] timeout_zcal,
  output logic [15:0] timeout_gate,
  output logic [15:0] timeout_centre,
  output logic [15:0] timeout_final,
  input  logic        cal_load,
  input  logic [6:0]  count_pu,
  input  logic [6:0]  count_pd,
  output logic [7:0]  pu_drive,
  output logic [7:0]  pd_drive,
  output logic [7:0]  pu_odt,
  output logic [7:0]  pd_odt,
  input  logic [31:0] status,
  input  logic [9:0]  dqs,
  input  logic [31:0] traffic_bits,
  input  logic [31:0] traffic_errors,
  output logic [4:0]  trace_index,
  input  logic [15:0] trace_errors,
  input  logic        trace_pass,
  input  logic [4:0]  trace_gate
);
  localparam int ENTRIES = COUNT_HIGH - COUNT_LOW + 1;

  localparam logic [11:0] CTRL = 12'h000;
  localparam logic [11:0] STATUS = 12'h004;
  localparam logic [11:0] COUNTS = 12'h008;
  localparam logic [11:0] CODES = 12'h00c;
  localparam logic [11:0] DQ_CODE = 12'h010;
  localparam logic [11:0] DQS = 12'h014;
  localparam logic [11:0] STARTUP = 12'h018;
  localparam logic [11:0] ZCAL_TIMING = 12'h01c;
  localparam logic [11:0] TIMEOUT_ZCAL = 12'h020;
  localparam logic [11:0] TIMEOUT_GATE = 12'h024;
  localparam logic [11:0] TIMEOUT_CENTRE = 12'h028;
  localparam logic [11:0] TIMEOUT_FINAL = 12'h02c;
  localparam logic [11:0] TRAFFIC_BITS = 12'h030;
  localparam logic [11:0] TRAFFIC_ERRORS = 12'h034;
  localparam logic [11:0] TRACE = 12'h080;
  localparam logic [11:0] TABLE = 12'h200;

  logic [15:0] lut [ENTRIES];
  logic        write, in_trace, in_table, table_hit, known;
  logic        write_held;
  logic [11:0] addr_held;
  logic [31:0] data_held;
  logic [6:0]  table_count;
  logic [6:0]  pu_index, pd_index;
  logic [4:0]  gate_now, dqs_now;

  assign write = psel && penable && pwrite;
  assign pready = 1'b1;
  assign in_trace = paddr[11:7] == TRACE[11:7];
  assign in_table = paddr[11:9] == TABLE[11:9];
  assign table_count = paddr[8:2];
  assign table_hit = in_table && table_count >= 7'(COUNT_LOW) && table_count <= 7'(COUNT_HIGH);
  assign trace_index = paddr[6:2];
  assign {gate_now, dqs_now} = dqs;
  assign pu_index = count_pu - 7'(COUNT_LOW);
  assign pd_index = count_pd - 7'(COUNT_LOW);

  always_comb begin
    known = 1'b1;
    prdata = '0;
    if (in_trace) prdata = {3'd0, trace_gate, 7'd0, trace_pass, trace_errors};
    else if (table_hit) prdata = {16'd0, lut[table_count - 7'(COUNT_LOW)]};
    else
      case (paddr)
        CTRL:           prdata = '0;
        STATUS:         prdata = status;
        COUNTS:         prdata = {17'd0, count_pd, 1'b0, count_pu};
        CODES:          prdata = {pd_odt, pu_odt, pd_drive, pu_drive};
        DQ_CODE:        prdata = {27'd0, dq_code};
        DQS:            prdata = {19'd0, gate_now, 3'd0, dqs_now};
        STARTUP:        prdata = {16'd0, startup_wait};
        ZCAL_TIMING:    prdata = {12'd0, compare_cycles, 4'd0, settle_cycles, 4'd0, precharge_cycles};
        TIMEOUT_ZCAL:   prdata = {16'd0, timeout_zcal};
        TIMEOUT_GATE:   prdata = {16'd0, timeout_gate};
        TIMEOUT_CENTRE: prdata = {16'd0, timeout_centre};
        TIMEOUT_FINAL:  prdata = {16'd0, timeout_final};
        TRAFFIC_BITS:   prdata = traffic_bits;
        TRAFFIC_ERRORS: prdata = traffic_errors;
        default:        known = 1'b0;
      endcase
  end

  assign pslverr = psel && penable && !known;

  // Register and table writes land one clock after the access phase, which no APB read can
  // see, so that the table's decode starts at a register rather than at the bus.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      write_held <= 1'b0;
      addr_held <= '0;
      data_held <= '0;
    end else begin
      write_held <= write;
      addr_held <= paddr;
      data_held <= pwdata;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start <= 1'b0;
      recal <= 1'b0;
      dq_code <= DQ_CODE_RESET;
      startup_wait <= 16'd800;
      precharge_cycles <= 4'd2;
      settle_cycles <= 4'd6;
      compare_cycles <= 4'd2;
      timeout_zcal <= 16'd4096;
      timeout_gate <= 16'd2048;
      timeout_centre <= 16'd16384;
      timeout_final <= 16'd512;
      pu_drive <= DRIVE_RESET;
      pd_drive <= DRIVE_RESET;
      pu_odt <= ODT_RESET;
      pd_odt <= ODT_RESET;
      for (int i = 0; i < ENTRIES; i++) lut[i] <= {ODT_RESET, DRIVE_RESET};
    end else begin
      start <= write && paddr == CTRL && pwdata[0];
      recal <= write && paddr == CTRL && pwdata[1];
      for (int i = 0; i < ENTRIES; i++)
        if (write_held && addr_held[11:9] == TABLE[11:9] && addr_held[8:2] == 7'(COUNT_LOW + i))
          lut[i] <= data_held[15:0];
      if (write_held)
        case (addr_held)
          DQ_CODE:        dq_code <= data_held[4:0];
          STARTUP:        startup_wait <= data_held[15:0];
          ZCAL_TIMING:    {compare_cycles, settle_cycles, precharge_cycles} <= {data_held[19:16], data_held[11:8], data_held[3:0]};
          TIMEOUT_ZCAL:   timeout_zcal <= data_held[15:0];
          TIMEOUT_GATE:   timeout_gate <= data_held[15:0];
          TIMEOUT_CENTRE: timeout_centre <= data_held[15:0];
          TIMEOUT_FINAL:  timeout_final <= data_held[15:0];
          default: ;
        endcase
      // a flagged calibration never loads, so the previous codes are held
      if (cal_load) begin
        {pu_odt, pu_drive} <= lut[pu_index];
        {pd_odt, pd_drive} <= lut[pd_index];
      end
    end
endmodule
