`timescale 1ps/1fs

// Two copies of the logic start from power-up with every input unknown: one with its clocks running and
// one with them stopped, so that each meets reset with all of its flip-flops unknown.
module lodq_reset_tb;

  localparam int LANES = 8;
  localparam int WIDTH = 32 + 1 + 1 + 5 + 16 * LANES + 1 + 1 + 1 + 4 * LANES + 1 + 1 + 1 + 1 + 1 + 5 + 5 + 5 + 5 + 1 + 1 + 1
                       + 7 * LANES + 7 * LANES + LANES + 2 + 2;

  logic                rst_n = 1'bx;
  logic [7:0]          reg_addr = 'x;
  logic [31:0]         reg_wdata = 'x;
  logic                reg_write = 1'bx, host_write = 1'bx, host_read = 1'bx, zq_out = 1'bx;
  logic [16*LANES-1:0] host_write_data = 'x;
  logic [4*LANES-1:0]  rxd_even = 'x, rxd_odd = 'x;

  logic                clk = 1'b0, clk_capture = 1'b0, txclk = 1'b0;

  always #1000 clk = ~clk;
  always #500 clk_capture = ~clk_capture;
  always #250 txclk = ~txclk;

  for (genvar copy = 0; copy < 2; copy++) begin : logic_copy
    logic [31:0]         reg_rdata;
    logic                done, fail, host_ready, read_valid, rst_b, wr_en, drv48, odt_en, odt120, rx_en;
    logic                zq_en, zq_sel, zq_swap;
    logic [4:0]          cause;
    logic [16*LANES-1:0] read_data;
    logic [4*LANES-1:0]  txd;
    logic [4:0]          pu_code, pd_code, zq_pu_try, zq_pd_try;
    logic [7*LANES-1:0]  vref_code, dly_code;
    logic [LANES-1:0]    gate_en;
    logic [1:0]          dram_command, dram_pattern;

    lodq_ctrl #(.LANES(LANES)) dut (
      .clk(copy == 0 ? clk : 1'b0), .clk_capture(copy == 0 ? clk_capture : 1'b0), .rst_n,
      .reg_addr, .reg_wdata, .reg_write, .reg_rdata, .done, .fail, .cause,
      .host_write, .host_write_data, .host_read, .host_ready, .read_data, .read_valid,
      .txclk(copy == 0 ? txclk : 1'b0), .rst_b, .txd, .wr_en, .drv48, .odt_en, .odt120, .rx_en,
      .pu_code, .pd_code, .zq_pu_try, .zq_pd_try, .zq_en, .zq_sel, .zq_swap, .zq_out,
      .vref_code, .dly_code, .gate_en, .rxd_even, .rxd_odd, .dram_command, .dram_pattern);

    wire [WIDTH-1:0] outputs = {reg_rdata, done, fail, cause, read_data, host_ready, read_valid, rst_b, txd, wr_en, drv48, odt_en,
                                odt120, rx_en, pu_code, pd_code, zq_pu_try, zq_pd_try, zq_en, zq_sel, zq_swap,
                                vref_code, dly_code, gate_en, dram_command, dram_pattern};

    function automatic int unknown_bits();
      int count;
      count = 0;
      for (int i = 0; i < WIDTH; i++)
        if ($isunknown(outputs[i])) count++;
      return count;
    endfunction
  end

  int running, stopped;

  initial begin
    #20000;
    $display("unknown output bits before reset: %0d with the clocks running, %0d with them stopped",
             logic_copy[0].unknown_bits(), logic_copy[1].unknown_bits());
    rst_n = 1'b0;
    #20000;
    running = logic_copy[0].unknown_bits();
    stopped = logic_copy[1].unknown_bits();
    $display("unknown output bits in reset: %0d of %0d with the clocks running, %0d of %0d with them stopped",
             running, WIDTH, stopped, WIDTH);
    $display("unknown_outputs = %0d", running + stopped);
    $finish;
  end

endmodule
