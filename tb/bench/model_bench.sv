`timescale 1ps/1fs

module model_bench;
  localparam int LANES = 8;
  localparam real UI_PS = 125.0;
  localparam real CLK_PS = 2000.0;

  localparam int STEP_READY = 9;

  logic clk = 1'b0, clk_capture = 1'b1, ck_i = 1'b0, ck_q = 1'b0, rst_n = 1'b0;
  logic [7:0] reg_addr = '0;
  logic [31:0] reg_wdata = '0, reg_rdata;
  logic reg_write = 1'b0;
  logic done, fail;
  logic [4:0] cause;
  logic host_write = 1'b0, host_read = 1'b0, read_valid, host_ready;
  logic [16*LANES-1:0] host_write_data = '0, read_data;
  logic txclk, rst_b, wr_en, drv48, odt_en, odt120, rx_en;
  logic [4*LANES-1:0] txd, rxd_even, rxd_odd;
  logic [4:0] pu_code, pd_code, zq_pu_try, zq_pd_try;
  logic zq_en, zq_sel, zq_swap, zq_out;
  logic [7*LANES-1:0] vref_code, dly_code;
  logic [LANES-1:0] gate_en, rclk;
  logic [1:0] dram_command, dram_pattern;
  real vdd, vddq, temp;

  always #(CLK_PS / 2) clk = ~clk;
  always #(CLK_PS / 4) clk_capture = ~clk_capture;
  always #(UI_PS) ck_i = ~ck_i;
  initial begin
    #(UI_PS / 2);
    forever #(UI_PS) ck_q = ~ck_q;
  end

  lodq_ctrl #(.LANES(LANES)) dut (.*);

  lodq_byte_model #(.LANES(LANES)) model (
    .clk, .ck_i, .ck_q, .txclk, .rst_b, .txd, .wr_en, .drv48, .odt_en, .odt120, .rx_en, .pu_code, .pd_code,
    .zq_pu_try, .zq_pd_try, .zq_en, .zq_sel, .zq_swap, .zq_out, .vref_code, .dly_code, .gate_en, .rxd_even,
    .rxd_odd, .rclk, .dram_command, .dram_pattern, .vdd, .vddq, .temp);

  // settings
  real corner_vdd, corner_vddq, corner_temp, temp_high, temp_low, supply_high, supply_low;
  real real_period, real_temp_rate, real_supply_rate, temp_extra, compression, temp_rate, supply_rate;
  int termination_120, tracking, period, ramps, measure_temp, measure_supply, measure_every, update_cycles;
  int record_cycles, bringup_limit;
  int measure_reads, track_offset, warmup, drift_room;

  function automatic real real_arg(input string name, input real fallback);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) value = fallback;
    return value;
  endfunction

  function automatic int int_arg(input string name, input int fallback);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) value = fallback;
    return value;
  endfunction

  initial begin
    corner_vdd = real_arg("vdd", 0.7);
    corner_vddq = real_arg("vddq", corner_vdd);
    corner_temp = real_arg("temp", 25.0);
    termination_120 = int_arg("odt120", 0);
    tracking = int_arg("tracking", 1);
    period = int_arg("period", 400);
    ramps = int_arg("ramps", 1);
    real_period = real_arg("real_period", 0.2);
    real_temp_rate = real_arg("real_temp_rate", 1.0);
    real_supply_rate = real_arg("real_supply_rate", 0.015);
    temp_extra = real_arg("temp_extra", 1.0);
    warmup = int_arg("warmup", 2);
    temp_low = real_arg("temp_low", 0.0);
    temp_high = real_arg("temp_high", 100.0);
    supply_low = real_arg("supply_low", 0.665);
    supply_high = real_arg("supply_high", 0.735);
    measure_temp = int_arg("measure_temp", 10);
    measure_supply = int_arg("measure_supply", 2);
    measure_reads = int_arg("measure_reads", 9);
    track_offset = int_arg("track_offset", -1);
    drift_room = int_arg("drift_room", -1);
    update_cycles = int_arg("update_cycles", 100);
    record_cycles = int_arg("record_cycles", 250);
    bringup_limit = int_arg("bringup_limit", 60000);
    vdd = corner_vdd;
    vddq = corner_vddq;
    temp = corner_temp;
  end

  // register access
  task automatic reg_put(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic reg_get(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk);
    reg_addr = address;
    @(negedge clk);
    @(negedge clk);
    value = reg_rdata;
  endtask

  // live legs: every value that one takes is folded in, which covers its value at every word clock
  bit sampling = 1'b0;
  real pu_low, pu_high, pd_low, pd_high;
  int sampled;
  event refold;

  task automatic fold(input real ohm, input bit pull_up);
    if (pull_up) begin
      if (ohm < pu_low) pu_low = ohm;
      if (ohm > pu_high) pu_high = ohm;
    end else begin
      if (ohm < pd_low) pd_low = ohm;
      if (ohm > pd_high) pd_high = ohm;
    end
  endtask

  task automatic clear_legs();
    pu_low = 1.0e30;
    pu_high = -1.0e30;
    pd_low = 1.0e30;
    pd_high = -1.0e30;
    sampled = 0;
    -> refold;
  endtask

  initial clear_legs();

  always @(posedge clk) if (sampling) sampled++;

  always @(refold or model.u_strobe.u_drv_t.u_leg_pu.ohm or model.u_strobe.u_drv_c.u_leg_pu.ohm
           or model.u_strobe.u_odt_t.u_leg.ohm or model.u_strobe.u_odt_c.u_leg.ohm
           or model.u_strobe.u_drv_t.u_leg_pd.ohm or model.u_strobe.u_drv_c.u_leg_pd.ohm) if (sampling) begin
    #1;
    fold(model.u_strobe.u_drv_t.u_leg_pu.ohm, 1'b1);
    fold(model.u_strobe.u_drv_c.u_leg_pu.ohm, 1'b1);
    fold(model.u_strobe.u_odt_t.u_leg.ohm, 1'b1);
    fold(model.u_strobe.u_odt_c.u_leg.ohm, 1'b1);
    fold(model.u_strobe.u_drv_t.u_leg_pd.ohm, 1'b0);
    fold(model.u_strobe.u_drv_c.u_leg_pd.ohm, 1'b0);
  end

  for (genvar i = 0; i < LANES; i++) begin : legs
    always @(refold or model.lane[i].u_slice.u_drv.u_leg_pu.ohm or model.lane[i].u_slice.u_odt.u_leg.ohm
             or model.lane[i].u_slice.u_drv.u_leg_pd.ohm) if (sampling) begin
      #1;
      fold(model.lane[i].u_slice.u_drv.u_leg_pu.ohm, 1'b1);
      fold(model.lane[i].u_slice.u_odt.u_leg.ohm, 1'b1);
      fold(model.lane[i].u_slice.u_drv.u_leg_pd.ohm, 1'b0);
    end
  end

  string phase = "trained";

  task automatic print_legs();
    if (sampled > 0)
      $display("legs %s %0.3f %0.4f %0.5f %0.5f %0d %0d %0.5f %0.5f %0.5f %0.5f", phase, $realtime / 1000.0, temp, vdd,
               vddq, pu_code, pd_code, pu_low, pu_high, pd_low, pd_high);
    clear_legs();
  endtask

  always @(negedge clk) if (sampling && sampled >= record_cycles) print_legs();

  // data crossings at the slicer input between neighbouring slicer edges, while a measurement is open
  bit capturing = 1'b0;
  int tag = 0;
  int edge_count [LANES];
  localparam real LATE_PS = 250.0;

  for (genvar i = 0; i < LANES; i++) begin : watch
    real pending [$];
    int pending_tag [$];
    real last_time, last_value;
    int last_tag = -1;

    function automatic real slicer_in(input real t);
      return model.lane[i].u_slice.u_rx.out_at(t);
    endfunction

    function automatic real refine(input real low, input real high, input real value_low);
      real middle, value;
      for (int k = 0; k < 12; k++) begin
        middle = 0.5 * (low + high);
        value = slicer_in(middle);
        if ((value > 0.0) == (value_low > 0.0)) begin
          low = middle;
          value_low = value;
        end else begin
          high = middle;
        end
      end
      return 0.5 * (low + high);
    endfunction

    // one sign change between two edges is taken as one crossing
    task automatic report(input real edge_time, input int edge_tag);
      real value;
      value = slicer_in(edge_time);
      edge_count[i]++;
      if (edge_tag == last_tag && (value > 0.0) != (last_value > 0.0))
        $display("crossing %0d %0d %0d %0.3f %0.3f %0.3f", edge_tag, i, edge_count[i] - 2, last_time, edge_time,
                 refine(last_time, edge_time, last_value));
      last_time = edge_time;
      last_value = value;
      last_tag = edge_tag;
    endtask

    always @(posedge model.lane[i].u_slice.clk_even) if (capturing) begin
      pending.push_back($realtime);
      pending_tag.push_back(tag);
    end

    always @(posedge model.lane[i].u_slice.clk_odd) if (capturing) begin
      pending.push_back($realtime);
      pending_tag.push_back(tag);
    end

    // an edge is worked out once the input is known well past it
    always @(posedge clk)
      while (pending.size() > 0 && pending[0] + LATE_PS <= $realtime)
        report(pending.pop_front(), pending_tag.pop_front());
  end

  // a measurement: one train of host reads at the live codes
  bit measure_request = 1'b0, measuring = 1'b0;
  int valid_seen;

  task automatic print_codes(input string kind);
    string line;
    line = $sformatf("%s %0d %s %0.3f %0.4f %0.5f %0.5f %0d %0d", kind, tag, phase, $realtime / 1000.0, temp,
                     vdd, vddq, pu_code, pd_code);
    for (int lane = 0; lane < LANES; lane++) line = {line, $sformatf(" %0d", dly_code[7*lane +: 7])};
    $display("%s", line);
  endtask

  always @(posedge measure_request) begin
    measuring = 1'b1;
    print_codes("measure");
    @(negedge clk);
    capturing = 1'b1;
    valid_seen = 0;
    // a read counts only in a cycle with host_ready high, and a tracking run can take the bus in between
    for (int taken = 0; taken < measure_reads; ) begin
      host_read = host_ready;
      @(negedge clk);
      if (host_read) taken++;
    end
    host_read = 1'b0;
    for (int cycle = 0; cycle < 200 && valid_seen < measure_reads; cycle++) begin
      @(negedge clk);
      if (read_valid) valid_seen++;
    end
    repeat (4) @(negedge clk);
    capturing = 1'b0;
    repeat (2) @(negedge clk);
    for (int lane = 0; lane < LANES; lane++) begin
      $display("measured %0d %0d %0d %0d", tag, lane, valid_seen, edge_count[lane]);
      edge_count[lane] = 0;
    end
    tag++;
    measuring = 1'b0;
    measure_request = 1'b0;
  end

  // lane 0's training trains as the sequencer judges them: step, VrefDQ code, delay code, pass
  bit bringing_up = 1'b0, zq_told = 1'b0;

  always @(negedge clk)
    if (bringing_up && dut.seq.upd_busy && !dut.seq.upd_entry && dut.seq.upd_lane == 0
        && (dut.seq.step == 4'd6 || dut.seq.step == 4'd7))
      $display("train %0d %0d %0d %0d", dut.seq.step, vref_code[6:0], dly_code[6:0], dut.seq.pass);

  // the live leg codes are final once bring-up has passed the ZQ steps, and a reader may start on them
  always @(negedge clk)
    if (bringing_up && !zq_told && dut.seq.step >= 4'd5 && dut.seq.step <= 4'd9) begin
      zq_told = 1'b1;
      $display("zq_live %0d %0d", pu_code, pd_code);
      $fflush();
    end

  // ramps, one word clock at a time
  real temp_now, supply_now;
  int periods, since_update, since_measure, last_step;
  real first_period, last_period;
  bit broke;
  logic [31:0] status;

  task automatic cycle();
    @(negedge clk);
    status = reg_rdata;
    if (status[2]) broke = 1'b1;
    if (status[11:8] == STEP_READY && last_step != STEP_READY) begin
      periods++;
      if (periods == 1) first_period = $realtime;
      last_period = $realtime;
      $display("period %s %0d %0.3f", phase, periods, $realtime / 1000.0);
      since_measure++;
    end

    // a measurement still open defers the next one
    if (since_measure >= measure_every && !measuring && !measure_request) begin
      since_measure = 0;
      measure_request = 1'b1;
    end
    last_step = status[11:8];
    since_update++;
    if (since_update >= update_cycles) begin
      since_update = 0;
      temp = temp_now;
      vdd = supply_now;
      vddq = supply_now;
    end
  endtask

  task automatic ramp_temp(input real target);
    real step;
    step = temp_rate * CLK_PS * 1.0e-6;
    if (!(step > 0.0)) broke = 1'b1;
    while (temp_now != target && !broke) begin
      if (temp_now < target) temp_now = temp_now + step > target ? target : temp_now + step;
      else temp_now = temp_now - step < target ? target : temp_now - step;
      cycle();
    end
  endtask

  task automatic ramp_supply(input real target);
    real step;
    step = supply_rate * CLK_PS * 1.0e-6;
    if (!(step > 0.0)) broke = 1'b1;
    while (supply_now != target && !broke) begin
      if (supply_now < target) supply_now = supply_now + step > target ? target : supply_now + step;
      else supply_now = supply_now - step < target ? target : supply_now - step;
      cycle();
    end
  endtask

  // bring-up, then the ramps
  logic [31:0] word, codes, framing, vref_window, dly_window, zq_live, zq_found;
  int cycles;

  initial begin
    #(5 * CLK_PS);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    reg_get(8'h05, word);
    if (drift_room >= 0) begin
      reg_put(8'h05, {word[31:15], 7'(drift_room), word[7:0]});
      reg_get(8'h05, word);
    end
    $display("drift_room = %0d", word[14:8]);
    bringing_up = 1'b1;
    reg_put(8'h00, 32'h1 | (termination_120 << 5));
    cycles = 0;
    while (!done && !fail && cycles < bringup_limit) begin
      @(negedge clk);
      cycles++;
    end
    bringing_up = 1'b0;
    $display("done = %0d", done);
    $display("fail = %0d", fail);
    $display("cause = %0d", cause);
    $display("bringup_cycles = %0d", cycles);
    reg_get(8'h02, zq_live);
    reg_get(8'h03, zq_found);
    $display("pu_code = %0d", zq_live[4:0]);
    $display("pd_code = %0d", zq_live[12:8]);
    $display("pu_plain = %0d", zq_found[4:0]);
    $display("pu_swapped = %0d", zq_found[12:8]);
    $display("pd_plain = %0d", zq_found[20:16]);
    $display("pd_swapped = %0d", zq_found[28:24]);
    for (int lane = 0; lane < LANES; lane++) begin
      reg_get(8'h40 + 8 * lane, codes);
      reg_get(8'h41 + 8 * lane, framing);
      reg_get(8'h42 + 8 * lane, vref_window);
      reg_get(8'h43 + 8 * lane, dly_window);
      $display("lane%0d_vref_code = %0d", lane, codes[6:0]);
      $display("lane%0d_dly_code = %0d", lane, codes[14:8]);
      $display("lane%0d_rotation = %0d", lane, framing[2:0]);
      $display("lane%0d_start = %0d", lane, framing[11:8]);
      $display("lane%0d_parity = %0d", lane, (framing[2:0] + framing[11:8]) % 2);
      $display("lane%0d_latency = %0d", lane, framing[21:16]);
      $display("lane%0d_vref_low = %0d", lane, vref_window[6:0]);
      $display("lane%0d_vref_high = %0d", lane, vref_window[14:8]);
      $display("lane%0d_vref_window_dly = %0d", lane, vref_window[22:16]);
      $display("lane%0d_dly_low = %0d", lane, dly_window[6:0]);
      $display("lane%0d_dly_high = %0d", lane, dly_window[14:8]);
    end

    if (done && !fail && ramps) begin
      temp_now = corner_temp;
      supply_now = corner_vdd;
      periods = 0;
      since_update = 0;
      since_measure = 0;
      broke = 1'b0;
      measure_request = 1'b1;
      wait (!measuring && !measure_request);
      // probes at the edges of the narrowest trained delay window, unless given
      if (track_offset < 0) begin
        track_offset = 127;
        for (int lane = 0; lane < LANES; lane++) begin
          reg_get(8'h43 + 8 * lane, dly_window);
          if ((dly_window[14:8] - dly_window[6:0]) / 2 < track_offset)
            track_offset = (dly_window[14:8] - dly_window[6:0]) / 2;
        end
      end
      reg_get(8'h05, word);
      reg_put(8'h05, {word[31:7], 7'(track_offset)});
      $display("track_offset = %0d", track_offset);
      reg_put(8'h04, period);
      reg_put(8'h00, 32'h2 | (tracking << 2) | (termination_120 << 5));
      @(negedge clk);
      reg_addr = 8'h01;
      @(negedge clk);
      last_step = reg_rdata[11:8];
      sampling = 1'b1;
      clear_legs();

      // the interval between two periodic runs, the timer's period and the run itself, stands for 200 ms
      phase = "warmup";
      measure_every = 1 << 30;
      $display("phase warmup %0.3f", $realtime / 1000.0);
      for (int count = 0; periods < warmup + 1 && !broke; count++) begin
        if (count > (warmup + 1) * (period + 20000)) begin
          $display("warm-up saw %0d periodic runs in %0d word clocks", periods, count);
          broke = 1'b1;
        end
        cycle();
      end
      compression = real_period / ((last_period - first_period) / warmup * 1.0e-12);
      temp_rate = real_temp_rate * compression * temp_extra * 1.0e-6;
      supply_rate = real_supply_rate * compression * 1.0e-6;
      $display("warmup_interval_cycles = %0.6f", (last_period - first_period) / warmup / CLK_PS);
      $display("compression = %0.6e", compression);
      $display("temp_rate_c_per_us = %0.6e", temp_rate);
      $display("supply_rate_v_per_us = %0.6e", supply_rate);
      print_legs();

      phase = "temp";
      measure_every = measure_temp;
      since_measure = 0;
      $display("phase temp %0.3f", $realtime / 1000.0);
      ramp_temp(temp_high);
      ramp_temp(temp_low);
      ramp_temp(corner_temp);

      print_legs();
      phase = "supply";
      measure_every = measure_supply;
      since_measure = 0;
      $display("phase supply %0.3f", $realtime / 1000.0);
      ramp_supply(supply_high);
      ramp_supply(supply_low);

      $display("phase end %0.3f", $realtime / 1000.0);
      print_legs();
      sampling = 1'b0;
      wait (!measuring && !measure_request);
      $display("periods = %0d", periods);
      $display("ramp_failed = %0d", broke);
      $display("ramp_cause = %0d", cause);
    end
    $finish;
  end

endmodule
