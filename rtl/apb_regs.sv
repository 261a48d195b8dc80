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
  logic        write, read, in_trace, in_table, table_hit;
  logic [31:0] read_data, selected;
  logic [11:0] read_addr;
  logic        read_done, read_error;
  logic        write_held;
  logic [11:0] addr_held;
  logic [31:0] data_held;
  logic [6:0]  table_count;
  logic [6:0]  pu_index, pd_index;
  logic [4:0]  gate_now, dqs_now;

  // A read takes one wait state. paddr is registered at the end of the setup phase, the
  // selected register or table entry at the end of the first access cycle, and prdata and
  // pslverr leave from those registers in the second, so no path runs from a table entry or
  // the bus to prdata through the read multiplexer. Writes take no wait state.
  assign write = psel && penable && pwrite;
  assign read = psel && penable && !pwrite;
  assign pready = !read || read_done;
  assign prdata = read_data;
  assign in_trace = read_addr[11:7] == TRACE[11:7];
  assign in_table = read_addr[11:9] == TABLE[11:9];
  assign table_count = read_addr[8:2];
  assign table_hit = in_table && table_count >= 7'(COUNT_LOW) && table_count <= 7'(COUNT_HIGH);
  assign trace_index = read_addr[6:2];
  assign {gate_now, dqs_now} = dqs;
  assign pu_index = count_pu - 7'(COUNT_LOW);
  assign pd_index = count_pd - 7'(COUNT_LOW);

  always_comb begin
    selected = '0;
    if (in_trace) selected = {3'd0, trace_gate, 7'd0, trace_pass, trace_errors};
    else if (table_hit) selected = {16'd0, lut[table_count - 7'(COUNT_LOW)]};
    else
      case (read_addr)
        CTRL:           selected = '0;
        STATUS:         selected = status;
        COUNTS:         selected = {17'd0, count_pd, 1'b0, count_pu};
        CODES:          selected = {pd_odt, pu_odt, pd_drive, pu_drive};
        DQ_CODE:        selected = {27'd0, dq_code};
        DQS:            selected = {19'd0, gate_now, 3'd0, dqs_now};
        STARTUP:        selected = {16'd0, startup_wait};
        ZCAL_TIMING:    selected = {12'd0, compare_cycles, 4'd0, settle_cycles, 4'd0, precharge_cycles};
        TIMEOUT_ZCAL:   selected = {16'd0, timeout_zcal};
        TIMEOUT_GATE:   selected = {16'd0, timeout_gate};
        TIMEOUT_CENTRE: selected = {16'd0, timeout_centre};
        TIMEOUT_FINAL:  selected = {16'd0, timeout_final};
        TRAFFIC_BITS:   selected = traffic_bits;
        TRAFFIC_ERRORS: selected = traffic_errors;
        default:        selected = '0;
      endcase
  end

  // the addresses that exist, for reads and writes alike
  function automatic logic known_address(input logic [11:0] addr);
    if (addr[11:7] == TRACE[11:7]) return 1'b1;
    if (addr[11:9] == TABLE[11:9]) return addr[8:2] >= 7'(COUNT_LOW) && addr[8:2] <= 7'(COUNT_HIGH);
    case (addr)
      CTRL, STATUS, COUNTS, CODES, DQ_CODE, DQS, STARTUP, ZCAL_TIMING, TIMEOUT_ZCAL,
      TIMEOUT_GATE, TIMEOUT_CENTRE, TIMEOUT_FINAL, TRAFFIC_BITS, TRAFFIC_ERRORS: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  assign pslverr = write ? !known_address(paddr) : read && read_done && read_error;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      read_addr <= '0;
      read_data <= '0;
      read_error <= 1'b0;
      read_done <= 1'b0;
    end else begin
      if (psel && !penable) read_addr <= paddr;
      if (read && !read_done) begin
        read_data <= selected;
        read_error <= !known_address(read_addr);
      end
      read_done <= read && !read_done;
    end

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
