`timescale 1ps/1fs

module lodq_logic_tb;
  import lodq_model_pkg::load;
  import lodq_model_pkg::pod_level;
  import lodq_model_pkg::strobe_scale;
  import lodq_model_pkg::corner_vdd;
  import lodq_model_pkg::corner_vddq;
  import lodq_model_pkg::corner_temp;
  import lodq_model_pkg::leg_pu_ohm;
  import lodq_model_pkg::leg_pd_ohm;
  import lodq_model_pkg::leg_pu_tc;
  import lodq_model_pkg::leg_pd_tc;
  import lodq_model_pkg::leg_pu_vc;
  import lodq_model_pkg::leg_pd_vc;
  import lodq_model_pkg::dram_pu_ohm;
  import lodq_model_pkg::dram_pd_ohm;
  import lodq_model_pkg::vref_top_v;
  import lodq_model_pkg::vref_ratio;
  import lodq_model_pkg::dly_ps;
  import lodq_model_pkg::slicer_delay_ps;
  import lodq_model_pkg::slicer_offset_mv;

  localparam int LANES = 8;
  localparam int LOG = 16384;
  localparam int RECEIVED = 65536;

  localparam logic [7:0] CONTROL  = 8'h00;
  localparam logic [7:0] STATUS   = 8'h01;
  localparam logic [7:0] ZQ_LIVE  = 8'h02;
  localparam logic [7:0] ZQ_FOUND = 8'h03;
  localparam logic [7:0] PERIOD   = 8'h04;
  localparam logic [7:0] TRAINING = 8'h05;
  localparam logic [7:0] READS    = 8'h06;
  localparam logic [7:0] LATENCY  = 8'h08;
  localparam logic [7:0] TRAFFIC  = 8'h09;
  localparam logic [7:0] DRAM     = 8'h0a;
  localparam logic [7:0] LANE     = 8'h40;

  localparam logic [31:0] START    = 32'h01;
  localparam logic [31:0] PERIODIC = 32'h02;
  localparam logic [31:0] TRACKING = 32'h04;
  localparam logic [31:0] TRAFFIC_ON = 32'h08;
  localparam logic [31:0] NEAR_EDGE  = 32'h200;

  // quicker training for cases that test something other than the searches
  localparam logic [31:0] QUICK_TRAINING = 32'h10100800;
  localparam logic [31:0] QUICK_READS    = 32'h200c08;

  localparam int CAUSE_CLOCK         = 1;
  localparam int CAUSE_ZQ_TIMEOUT    = 2;
  localparam int CAUSE_ZQ_OPEN       = 3;
  localparam int CAUSE_ZQ_PU_WEAK    = 4;
  localparam int CAUSE_VREF_RANGE    = 7;
  localparam int CAUSE_TRACK_RANGE   = 11;
  localparam int CAUSE_ZQ_PU_STRONG  = 16;
  localparam int CAUSE_ZQ_PD_WEAK    = 17;
  localparam int CAUSE_ZQ_PD_STRONG  = 18;

  // clocks and ports
  logic                clk = 1'b0, clk_capture = 1'b1, rst_n = 1'b0, ck_i = 1'b0, ck_q = 1'b0;
  logic [7:0]          reg_addr = '0;
  logic [31:0]         reg_wdata = '0;
  logic                reg_write = 1'b0;
  logic [31:0]         reg_rdata;
  logic                done, fail;
  logic [4:0]          cause;
  logic                host_write = 1'b0, host_read = 1'b0;
  logic [16*LANES-1:0] host_write_data = '0, read_data;
  logic                read_valid, host_ready;
  logic                txclk, rst_b, wr_en, drv48, odt_en, odt120, rx_en;
  logic [4*LANES-1:0]  txd, rxd_even, rxd_odd;
  logic [4:0]          pu_code, pd_code, zq_pu_try, zq_pd_try;
  logic                zq_en, zq_sel, zq_swap, zq_out;
  logic [7*LANES-1:0]  vref_code, dly_code;
  logic [LANES-1:0]    gate_en, rclk;
  logic [1:0]          dram_command, dram_pattern;
  real                 vdd = 0.7, vddq = 0.7, temp = 25.0;
  bit                  clocks_on = 1;

  always #1000 clk = ~clk;
  always #500 clk_capture = ~clk_capture;

  // ck_pause holds both ck phases once, which moves txclk against the word clock
  real ck_pause = 0.0;

  initial begin
    #125;
    forever begin
      if (clocks_on) ck_i = ~ck_i;
      #62.5;
      if (clocks_on) ck_q = ~ck_q;
      #62.5;
      if (ck_pause > 0.0) begin
        #(ck_pause);
        ck_pause = 0.0;
      end
    end
  end

  lodq_ctrl #(.LANES(LANES)) dut (.*);

  lodq_byte_model #(.LANES(LANES)) model (
    .clk, .ck_i, .ck_q, .txclk, .rst_b, .txd, .wr_en, .drv48, .odt_en, .odt120, .rx_en,
    .pu_code, .pd_code, .zq_pu_try, .zq_pd_try, .zq_en, .zq_sel, .zq_swap, .zq_out,
    .vref_code, .dly_code, .gate_en, .rxd_even, .rxd_odd, .rclk, .dram_command, .dram_pattern,
    .vdd, .vddq, .temp);

  // verdict
  string case_name;
  int    host_reads = 0, host_writes = 0;
  int    errors = 0;
  string first_error = "";

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      if (errors == 0) first_error = what;
      errors++;
      $display("check failed: %s", what);
    end
  endtask

  task automatic verdict();
    $display("host_reads = %0d", host_reads);
    $display("host_writes = %0d", host_writes);
    if (errors == 0) $display("case %s passed", case_name);
    else if (errors == 1) $display("case %s failed: %s", case_name, first_error);
    else $display("case %s failed: %s (and %0d more)", case_name, first_error, errors - 1);
    $finish;
  endtask

  // register driver
  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk);
    reg_addr = address;
    @(negedge clk);
    @(negedge clk);
    value = reg_rdata;
  endtask

  function automatic logic [7:0] lane_register(input int lane, input int offset);
    return LANE + 8'(8 * lane + offset);
  endfunction

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // what the parameter set implies
  function automatic real leg_ohm(input bit pull_up, input int code);
    if (pull_up)
      return leg_pu_ohm[code] * (1.0 + leg_pu_tc * (temp - corner_temp)) * (1.0 + leg_pu_vc * (vddq - corner_vddq));
    return leg_pd_ohm[code] * (1.0 + leg_pd_tc * (temp - corner_temp)) * (1.0 + leg_pd_vc * (vddq - corner_vddq));
  endfunction

  function automatic int nearest_leg(input bit pull_up);
    int best;
    best = 0;
    for (int code = 1; code < 32; code++)
      if (magnitude(leg_ohm(pull_up, code) - 240.0) < magnitude(leg_ohm(pull_up, best) - 240.0)) best = code;
    return best;
  endfunction

  // the two codes whose legs lie either side of a resistance (legs fall as the code rises)
  function automatic bit brackets(input bit pull_up, input int code, input real ohm);
    if (code < 31 && leg_ohm(pull_up, code) >= ohm && leg_ohm(pull_up, code + 1) <= ohm) return 1;
    if (code > 0 && leg_ohm(pull_up, code - 1) >= ohm && leg_ohm(pull_up, code) <= ohm) return 1;
    return 0;
  endfunction

  // middle of the read levels at the pad, DRAM 34 ohm against 60 ohm of pull-up legs
  function automatic real pad_middle(input int pu);
    real legs, high, low;
    legs = 4.0 / leg_ohm(1, pu);
    high = pod_level(vddq, legs, 0.0, 1.0 / dram_pu_ohm, 0.0);
    low  = pod_level(vddq, legs, 0.0, 0.0, 1.0 / dram_pd_ohm);
    return 0.5 * (high + low);
  endfunction

  function automatic real vref_of(input int code);
    return vref_top_v * vddq / corner_vddq * vref_ratio[code];
  endfunction

  function automatic real delay_step(input int code);
    real below, above;
    below = code > 0 ? dly_ps[code] - dly_ps[code - 1] : 0.0;
    above = code < 127 ? dly_ps[code + 1] - dly_ps[code] : 0.0;
    return (below > above ? below : above) * strobe_scale(vdd, temp);
  endfunction

  // sampling window at each slicer, from the amplifier's own answer around every clock edge
  localparam real SETTLE_PS = 300.0;
  localparam real SEARCH_PS = 125.0;
  localparam real COARSE_PS = 8.0;
  localparam real UI_PS = 125.0;
  localparam int  TRAIN_SAMPLES = 1024;
  localparam int  TRAIN_SKIP = 40;
  localparam int  EYE_BURSTS = 24;

  bit  measuring = 0;
  real eye_early [LANES];
  real eye_late [LANES];
  int  eye_samples [LANES];

  for (genvar l = 0; l < LANES; l++) begin : eye
    real due_even, due_odd;

    function automatic bit decides(input real centre);
      return model.lane[l].u_slice.u_rx.mean_at(centre) + 1.0e-3 * slicer_offset_mv > 0.0;
    endfunction

    // distance from the centre to the first change of decision, up to one unit interval
    function automatic real edge_distance(input real centre, input real direction);
      bit   side;
      real  near, far, middle;
      side = decides(centre);
      near = 0.0;
      far  = -1.0;
      for (real distance = COARSE_PS; distance <= SEARCH_PS && far < 0.0; distance += COARSE_PS)
        if (decides(centre + direction * distance) != side) far = distance;
        else near = distance;
      if (far < 0.0) return SEARCH_PS;
      repeat (10) begin
        middle = 0.5 * (near + far);
        if (decides(centre + direction * middle) != side) far = middle;
        else near = middle;
      end
      return 0.5 * (near + far);
    endfunction

    // Samples of a burst train are held until it ends, and only those TRAIN_SKIP edges or more from
    // either end count, so that no decision near the released line around the train enters the eye.
    real train_leading [TRAIN_SAMPLES];
    real train_trailing [TRAIN_SAMPLES];
    int  train_count = 0;
    real last_edge = -1.0e9;

    task automatic fold_train();
      for (int s = TRAIN_SKIP; s < train_count - TRAIN_SKIP && s < TRAIN_SAMPLES; s++) begin
        if (train_leading[s] < eye_early[l]) eye_early[l] = train_leading[s];
        if (train_trailing[s] < eye_late[l]) eye_late[l] = train_trailing[s];
        eye_samples[l]++;
      end
      train_count = 0;
    endtask

    task automatic measure(input real centre);
      if (centre - last_edge > 1.5 * UI_PS) fold_train();
      last_edge = centre;
      if (train_count >= TRAIN_SKIP && train_count < TRAIN_SAMPLES) begin
        train_leading[train_count]  = edge_distance(centre, -1.0);
        train_trailing[train_count] = edge_distance(centre, 1.0);
      end
      train_count++;
    endtask

    always @(posedge model.lane[l].u_slice.clk_even)
      if (measuring) due_even <= #(SETTLE_PS) $realtime + slicer_delay_ps;

    always @(posedge model.lane[l].u_slice.clk_odd)
      if (measuring) due_odd <= #(SETTLE_PS) $realtime + slicer_delay_ps;

    always @(due_even) measure(due_even);
    always @(due_odd) measure(due_odd);
  end

  task automatic fold_lane(input int lane);
    case (lane)
      0: eye[0].fold_train();
      1: eye[1].fold_train();
      2: eye[2].fold_train();
      3: eye[3].fold_train();
      4: eye[4].fold_train();
      5: eye[5].fold_train();
      6: eye[6].fold_train();
      default: eye[7].fold_train();
    endcase
  endtask

  task automatic clear_eyes();
    for (int l = 0; l < LANES; l++) begin
      eye_early[l]   = 1.0e9;
      eye_late[l]    = 1.0e9;
      eye_samples[l] = 0;
    end
  endtask

  // bits the DRAM took on writes, copied as each one arrives
  bit written [LANES][RECEIVED];
  int written_count [LANES];

  for (genvar l = 0; l < LANES; l++) begin : taken
    initial written_count[l] = 0;

    always @(model.lane[l].u_dram_dq.received_count) begin
      written_count[l] = model.lane[l].u_dram_dq.received_count;
      if (written_count[l] > 0)
        written[l][(written_count[l] - 1) % RECEIVED] = model.lane[l].u_dram_dq.last_received;
    end
  end

  // scoreboard of host reads and writes, with training reads of tracking runs between them while bus_shared is set
  int fixed_latency = -1;
  bit bus_shared = 0;

  // a command is taken in a cycle that has host_ready high, so the host waits for it on a falling edge
  task automatic wait_ready();
    while (host_ready === 1'b0) @(negedge clk);
  endtask

  // a run of seamless host reads, which share one lead-in read
  task automatic burst_check(input string label, input int index);
    logic [15:0] sent;
    for (int l = 0; l < LANES; l++) begin
      sent = model.u_dram.sent[l][index % LOG];
      check(read_data[16*l +: 16] === sent, $sformatf("%s: lane %0d read %h, DRAM sent %h", label, l,
                                                      read_data[16*l +: 16], sent));
    end
  endtask

  task automatic host_reads_check(input string label, input int count);
    int          base, prior, waited, latency_clocks, got;
    logic [31:0] value;
    read_register(LATENCY, value);
    latency_clocks = int'(value[5:0]);
    @(negedge clk);
    wait_ready();
    prior     = model.u_dram.reads;
    host_read = 1'b1;
    waited    = 0;
    got       = 0;
    while (got < count && waited < count + 80) begin
      @(negedge clk);
      waited++;
      if (waited == count) host_read = 1'b0;
      // the DRAM has counted the opening burst by the second falling edge, and the bursts follow it
      if (waited == 2) base = model.u_dram.reads - 1;
      if (read_valid === 1'b1) begin
        if (got == 0) begin
          check(waited == latency_clocks, $sformatf("%s: read_valid after %0d cycles, register gives %0d",
                                                    label, waited, latency_clocks));
          if (fixed_latency < 0) fixed_latency = waited;
          check(waited == fixed_latency, $sformatf("%s: latency %0d, earlier reads %0d", label, waited, fixed_latency));
        end
        burst_check($sformatf("%s: burst %0d", label, got), base + 1 + got);
        got++;
      end else begin
        check(got == 0, $sformatf("%s: read_valid fell after %0d of %0d bursts", label, got, count));
      end
    end
    host_read = 1'b0;
    check(got == count, $sformatf("%s: %0d of %0d bursts marked valid in a row", label, got, count));
    if (!bus_shared)
      check(model.u_dram.reads == prior + count + 1, $sformatf("%s: %0d read commands for %0d host reads", label,
                                                                model.u_dram.reads - prior, count));
    host_reads += count;
  endtask

  task automatic host_read_check(input string label);
    host_reads_check(label, 1);
  endtask

  int seed = 17;

  // words that start and end with a zero, so that their place in a stream of idle ones is unique
  function automatic logic [16*LANES-1:0] write_word();
    logic [16*LANES-1:0] word;
    for (int l = 0; l < LANES; l++) word[16*l +: 16] = 16'($random(seed)) & 16'h7ffe;
    return word;
  endfunction

  localparam int RUN = 16;

  logic [16*LANES-1:0] words [RUN];
  int                  start_count [LANES];

  task automatic host_write_check(input string label, input int count);
    int prior;
    prior = model.u_dram.writes;
    for (int l = 0; l < LANES; l++) start_count[l] = written_count[l];
    for (int w = 0; w < count; w++) begin
      words[w] = write_word();
      @(negedge clk);
      wait_ready();
      host_write      = 1'b1;
      host_write_data = words[w];
    end
    @(negedge clk);
    host_write = 1'b0;
    written_check(label, count);
    check(model.u_dram.writes == prior + count, $sformatf("%s: %0d write commands for %0d host writes", label,
                                                           model.u_dram.writes - prior, count));
    host_writes += count;
  endtask

  // every lane shows the words written at one bit of the DRAM's sampled stream, with idle ones around them
  task automatic written_check(input string label, input int count);
    int place [LANES];
    int got, first;
    bit bit_value, wanted;
    idle(24);
    for (int l = 0; l < LANES; l++) begin
      got      = written_count[l] - start_count[l];
      place[l] = -1;
      for (int n = 0; n < got && place[l] < 0; n++)
        if (written[l][(start_count[l] + n) % RECEIVED] === 1'b0) place[l] = n;
      check(got >= 16 * count && place[l] >= 0 && place[l] + 16 * count <= got,
            $sformatf("%s: lane %0d took %0d bits, first zero at %0d", label, l, got, place[l]));
      if (place[l] >= 0 && place[l] + 16 * count <= got) begin
        first = -1;
        for (int n = 0; n < got; n++) begin
          bit_value = written[l][(start_count[l] + n) % RECEIVED];
          wanted    = (n >= place[l] && n < place[l] + 16 * count)
                    ? words[(n - place[l]) / 16][16*l + (n - place[l]) % 16] : 1'b1;
          if (bit_value !== wanted && first < 0) first = n;
        end
        check(first < 0, $sformatf("%s: lane %0d bit %0d of %0d differs from the words written", label, l,
                                   first, got));
      end
      check(place[l] == place[0], $sformatf("%s: lane %0d words start at bit %0d, lane 0 at %0d", label, l,
                                            place[l], place[0]));
    end
  endtask

  // live codes move only between bursts, and by one code
  bit   watch_codes = 0;
  int   code_moves = 0, code_faults = 0;
  logic wr_en_before, odt_en_before;
  logic [4:0] pu_last = 5'd16, pd_last = 5'd16;

  always @(negedge clk) begin
    wr_en_before  = wr_en;
    odt_en_before = odt_en;
  end

  always @(pu_code or pd_code) begin
    #1;
    if (watch_codes) begin
      code_moves++;
      if (wr_en || odt_en || wr_en_before || odt_en_before) begin
        code_faults++;
        check(0, $sformatf("live codes moved to %0d, %0d at %0.1f ns under a burst (wr_en %b, odt_en %b)",
                           pu_code, pd_code, $realtime / 1000.0, wr_en, odt_en));
      end
      if (pu_code > pu_last + 5'd1 || pu_last > pu_code + 5'd1 || pd_code > pd_last + 5'd1 || pd_last > pd_code + 5'd1) begin
        code_faults++;
        check(0, $sformatf("live codes jumped from %0d, %0d to %0d, %0d", pu_last, pd_last, pu_code, pd_code));
      end
    end
    pu_last = pu_code;
    pd_last = pd_code;
  end

  // bring-up
  int cycles;

  task automatic power_up();
    rst_n = 1'b0;
    idle(4);
    rst_n = 1'b1;
    idle(4);
  endtask

  task automatic bring_up(input int limit);
    write_register(CONTROL, START);
    cycles = 0;
    while (!done && !fail && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
    $display("bringup_cycles = %0d", cycles);
    $display("done %0b fail %0b cause %0d after %0d word clocks", done, fail, cause, cycles);
  endtask

  task automatic expect_done();
    logic [31:0] status;
    check(done && !fail, $sformatf("bring-up did not end in done: done %0b fail %0b cause %0d", done, fail, cause));
    if (fail) begin
      read_register(STATUS, status);
      $display("status %h", status);
    end
  endtask

  task automatic expect_cause(input int want, input int limit);
    check(fail && !done && cause == 5'(want), $sformatf("expected fail with cause %0d, got done %0b fail %0b cause %0d after %0d word clocks",
                                                        want, done, fail, cause, limit));
  endtask

  // ZQ and VrefDQ codes against the parameter set, and the delay code against the measured eye
  task automatic check_zq_codes();
    logic [31:0] live, found;
    int          pu_want, pd_want;
    read_register(ZQ_LIVE, live);
    read_register(ZQ_FOUND, found);
    pu_want = nearest_leg(1);
    pd_want = nearest_leg(0);
    $display("zq pu_code %0d (plain %0d, swapped %0d), nearest 240 ohm %0d at %0.1f ohm",
             live[4:0], found[4:0], found[12:8], pu_want, leg_ohm(1, pu_want));
    $display("zq pd_code %0d (plain %0d, swapped %0d), nearest 240 ohm %0d at %0.1f ohm",
             live[12:8], found[20:16], found[28:24], pd_want, leg_ohm(0, pd_want));
    $display("pu_code = %0d", live[4:0]);
    $display("pd_code = %0d", live[12:8]);
    check(int'(live[4:0]) == pu_want, $sformatf("pu_code %0d, the leg nearest 240 ohm is code %0d", live[4:0], pu_want));
    check(int'(live[12:8]) == pd_want, $sformatf("pd_code %0d, the leg nearest 240 ohm is code %0d", live[12:8], pd_want));
  endtask

  task automatic check_vref_codes();
    logic [31:0] codes, window;
    real         middle, error;
    middle = pad_middle(int'(pu_code));
    for (int l = 0; l < LANES; l++) begin
      read_register(lane_register(l, 0), codes);
      read_register(lane_register(l, 2), window);
      error = vref_of(int'(codes[6:0])) - middle;
      $display("lane %0d vref_code %0d (window %0d..%0d at dly %0d): %0.4f V, pad middle %0.4f V",
               l, codes[6:0], window[6:0], window[14:8], window[22:16], vref_of(int'(codes[6:0])), middle);
      check(magnitude(error) <= 2.0 * (vref_of(1) - vref_of(0)),
            $sformatf("lane %0d vref_code %0d is %0.1f mV from the middle of the pad levels, more than two codes",
                      l, codes[6:0], 1.0e3 * error));
    end
  endtask

  task automatic measure_eyes();
    clear_eyes();
    measuring = 1;
    host_reads_check("eye train", EYE_BURSTS);
    measuring = 0;
    idle(4);
    for (int l = 0; l < LANES; l++) fold_lane(l);
  endtask

  task automatic check_delay_codes();
    logic [31:0] codes, window;
    real         offset, step;
    int          code;
    for (int l = 0; l < LANES; l++) begin
      read_register(lane_register(l, 0), codes);
      read_register(lane_register(l, 3), window);
      code   = int'(codes[14:8]);
      offset = 0.5 * (eye_late[l] - eye_early[l]);
      step   = delay_step(code);
      $display("lane %0d dly_code %0d (window %0d..%0d): %0d samples, margins %0.1f ps before and %0.1f ps after, eye centre %+0.1f ps, step %0.2f ps",
               l, code, window[6:0], window[14:8], eye_samples[l], eye_early[l], eye_late[l], offset, step);
      check(eye_samples[l] >= 64, $sformatf("lane %0d: only %0d slicer samples measured", l, eye_samples[l]));
      check(eye_early[l] > 0.0 && eye_late[l] > 0.0 && eye_early[l] < 1.0e8,
            $sformatf("lane %0d: no open sampling window at dly_code %0d", l, code));
      check(magnitude(offset) <= step, $sformatf("lane %0d: dly_code %0d samples %0.1f ps from the eye centre, a step is %0.2f ps",
                                            l, code, offset, step));
    end
  endtask

  // cases
  task automatic run_bringup(input bit quick, input bit eyes);
    power_up();
    if (quick) begin
      write_register(TRAINING, QUICK_TRAINING);
      write_register(READS, QUICK_READS);
    end
    bring_up(40000);
    expect_done();
    if (!done) verdict();
    check_zq_codes();
    check_vref_codes();
    if (eyes) begin
      measure_eyes();
      check_delay_codes();
    end
  endtask

  task automatic case_open_zq();
    logic [31:0] status;
    power_up();
    bring_up(20000);
    expect_cause(CAUSE_ZQ_OPEN, cycles);
    read_register(STATUS, status);
    $display("open_zq_flag = %0d", status[12]);
    check(status[12], "the open flag is not set in the status register");
  endtask

  task automatic case_zq_timeout();
    power_up();
    bring_up(20000);
    expect_cause(CAUSE_ZQ_TIMEOUT, cycles);
  endtask

  // a leg out of trim range ends in its own cause, with the open flag clear and the cause in the status register
  task automatic case_zq_range(input int want);
    logic [31:0] status, found;
    power_up();
    bring_up(20000);
    expect_cause(want, cycles);
    read_register(STATUS, status);
    read_register(ZQ_FOUND, found);
    $display("status %h, pull-up plain %0d swapped %0d, pull-down plain %0d swapped %0d", status, found[4:0],
             found[12:8], found[20:16], found[28:24]);
    check(!status[12], "a leg out of range set the open flag");
    check(int'(status[28:24]) == want, $sformatf("status register gives cause %0d, expected %0d", status[28:24], want));
  endtask

  // The comparator stops settling once the pull-down search has begun, so ZQ times out with the pull-up found at
  // 25 degC. At 100 degC and with the comparator settled, the next bring-up must search both legs afresh.
  bit unsettle_pull_down = 0;

  always @(posedge zq_sel) if (unsettle_pull_down) model.u_zq.u_cmp.unsettled = 1;

  task automatic case_zq_restart();
    logic [31:0] status;
    int          pu_stale;
    power_up();
    unsettle_pull_down = 1;
    bring_up(20000);
    expect_cause(CAUSE_ZQ_TIMEOUT, cycles);
    pu_stale = int'(zq_pu_try);
    unsettle_pull_down = 0;
    model.u_zq.u_cmp.unsettled = 0;
    temp = corner_temp + 75.0;
    write_register(CONTROL, START);
    idle(4);
    cycles = 0;
    status = '0;
    while (!fail && int'(status[11:8]) < 5 && cycles < 4000) begin
      read_register(STATUS, status);
      cycles++;
    end
    check(!fail && int'(status[11:8]) >= 5, $sformatf("ZQ after the time-out ended in step %0d, fail %0b cause %0d",
                                                      status[11:8], fail, cause));
    $display("pull-up found at %0.1f degC before the time-out: %0d, at %0.1f degC: pu_code %0d, pd_code %0d",
             corner_temp, pu_stale, temp, pu_code, pd_code);
    check(!brackets(1, pu_stale, 240.0), "the case needs a stale pull-up code that is wrong at the second temperature");
    check(brackets(1, int'(pu_code), 240.0), $sformatf("pu_code %0d does not bracket 240 ohm at %0.1f degC", pu_code, temp));
    check(brackets(0, int'(pd_code), leg_ohm(1, int'(pu_code))),
          $sformatf("pd_code %0d does not bracket the pull-up's %0.1f ohm at %0.1f degC", pd_code,
                    leg_ohm(1, int'(pu_code)), temp));
  endtask

  task automatic case_clock();
    clocks_on = 0;
    power_up();
    bring_up(20000);
    expect_cause(CAUSE_CLOCK, cycles);
  endtask

  task automatic case_vref_range();
    logic [31:0] status, window;
    power_up();
    write_register(TRAINING, QUICK_TRAINING);
    write_register(READS, QUICK_READS);
    bring_up(40000);
    expect_cause(CAUSE_VREF_RANGE, cycles);
    read_register(STATUS, status);
    check(status[23:16] == 8'hff, $sformatf("lanes flagged %h, all eight expected", status[23:16]));
    for (int l = 0; l < LANES; l++) begin
      read_register(lane_register(l, 2), window);
      $display("lane %0d VrefDQ window %0d..%0d at dly_code %0d", l, window[6:0], window[14:8], window[22:16]);
      check(window[6:0] == 7'd0 || window[14:8] == 7'd127,
            $sformatf("lane %0d VrefDQ window %0d..%0d touches neither end", l, window[6:0], window[14:8]));
    end
  endtask

  task automatic case_sweep();
    run_bringup(0, 1);
  endtask

  task automatic case_byte();
    run_bringup(1, 0);
    for (int r = 0; r < 3; r++) begin
      host_read_check($sformatf("read %0d", r));
      host_write_check($sformatf("write %0d", r), 1);
      host_write_check($sformatf("writes %0d", r), 2);
    end
    idle(10);
    host_read_check("last read");
  endtask

  task automatic case_turnaround();
    int gaps [4] = '{0, 3, 12, 40};
    run_bringup(1, 0);
    foreach (gaps[g]) begin
      host_read_check($sformatf("read before a gap of %0d", gaps[g]));
      idle(gaps[g]);
      host_write_check($sformatf("write after a gap of %0d", gaps[g]), 1);
      host_read_check($sformatf("read after a write, gap %0d", gaps[g]));
    end
  endtask

  // the write is issued while the read's bits are still on their way to the logic, in the word clock
  // after the burst leaves the DRAM
  localparam int WRITE_AFTER_READ = 11;

  task automatic case_bl16();
    int gaps [5] = '{30, 1, 7, 64, 15};
    run_bringup(1, 0);
    foreach (gaps[g]) begin
      idle(gaps[g]);
      fork
        host_read_check($sformatf("read after %0d idle cycles", gaps[g]));
        begin
          @(posedge host_read);
          idle(WRITE_AFTER_READ);
          host_write_check($sformatf("write behind read %0d", g), 1);
        end
      join
    end
    host_read_check("read after the last write");
  endtask

  // temperature and supply ramps, moved once a word clock
  real temp_step = 0.0, vdd_step = 0.0;

  always @(posedge clk) begin
    temp = temp + temp_step;
    vdd  = vdd + vdd_step;
  end

  task automatic case_periodic_zq();
    logic [31:0] value;
    int          ramp = 8000;
    real         start_temp;
    int          pu_start, pd_start;
    run_bringup(1, 0);
    pu_start   = int'(pu_code);
    pd_start   = int'(pd_code);
    start_temp = temp;
    watch_codes = 1;
    write_register(PERIOD, 32'd1000);
    write_register(CONTROL, PERIODIC | TRAFFIC_ON);
    temp_step = 75.0 / ramp;
    idle(ramp);
    temp_step = 0.0;
    temp = start_temp + 75.0;
    idle(2000);
    write_register(CONTROL, 32'h0);
    idle(200);
    watch_codes = 0;
    $display("temperature %0.1f to %0.1f degC, pu_code %0d to %0d, pd_code %0d to %0d, %0d code moves",
             start_temp, temp, pu_start, pu_code, pd_start, pd_code, code_moves);
    $display("code_moves = %0d", code_moves);
    check(code_faults == 0, $sformatf("%0d live code moves under a burst or by more than one", code_faults));
    check(int'(pu_code) >= pu_start + 2, $sformatf("pu_code moved only from %0d to %0d over the ramp", pu_start, pu_code));
    check(brackets(1, int'(pu_code), 240.0), $sformatf("pu_code %0d does not bracket 240 ohm at %0.1f degC", pu_code, temp));
    check(brackets(0, int'(pd_code), leg_ohm(1, int'(pu_code))),
          $sformatf("pd_code %0d does not bracket the pull-up's %0.1f ohm at %0.1f degC", pd_code,
                    leg_ohm(1, int'(pu_code)), temp));
    read_register(TRAFFIC, value);
    $display("traffic writes %0d, read bursts %0d", value[15:0], value[31:16]);
    check(value[15:0] > 16'd100 && value[31:16] > 16'd100, $sformatf("traffic counts %h", value));
  endtask

  // The strobe is slowed by a sag of VDD and a rise of temperature over the specification's range, then by VDD
  // alone past it until tracking runs out of codes.
  localparam real TRACK_RAMP = 16000.0;

  task automatic case_tracking();
    logic [31:0] window, codes, status;
    int          start_code, lowest;
    bit          was_busy;
    int          checked;
    real         vdd_low;
    run_bringup(1, 0);
    read_register(lane_register(0, 3), window);
    read_register(lane_register(0, 0), codes);
    start_code = int'(codes[14:8]);
    $display("first window %0d..%0d, dly_code %0d", window[6:0], window[14:8], start_code);
    check(window[6:0] <= 7'd2, $sformatf("the first window starts at code %0d, not at its lowest phase", window[6:0]));

    write_register(PERIOD, 32'd100);
    write_register(CONTROL, PERIODIC | TRACKING);
    vdd_low   = 0.95 * vdd;
    vdd_step  = -0.05 * vdd / TRACK_RAMP;
    temp_step = 75.0 / TRACK_RAMP;
    checked   = 0;
    was_busy  = 0;
    while (vdd > vdd_low && !fail) begin
      @(negedge clk);
      if (was_busy && !dut.busy && done) begin
        host_read_check($sformatf("read after tracking at %0.3f V", vdd));
        checked++;
      end
      was_busy = dut.busy;
    end
    vdd_step  = 0.0;
    temp_step = 0.0;
    read_register(lane_register(0, 0), codes);
    lowest = int'(codes[14:8]);
    $display("at %0.3f V and %0.1f degC: dly_code %0d, %0d reads checked after tracking runs", vdd, temp, lowest, checked);
    check(!fail, $sformatf("tracking failed with cause %0d near the specification's supply and temperature range", cause));
    check(lowest <= start_code - 2, $sformatf("dly_code moved only from %0d to %0d", start_code, lowest));
    check(checked >= 5, $sformatf("only %0d reads checked after tracking runs", checked));

    vdd_step = -0.15 * vdd / TRACK_RAMP;
    repeat (60000) begin
      @(negedge clk);
      if (fail) break;
    end
    vdd_step = 0.0;
    read_register(STATUS, status);
    $display("tracking ended at %0.3f V: fail %0b cause %0d", vdd, fail, cause);
    check(fail && cause == 5'(CAUSE_TRACK_RANGE), $sformatf("tracking past the range end gave fail %0b cause %0d", fail, cause));
  endtask

  // deserialiser clocks, eight for every burst the DRAM sends
  bit counting = 0;
  int des_edges [LANES];

  for (genvar l = 0; l < LANES; l++) begin : clocked
    always @(posedge model.lane[l].u_slice.clk_even) if (counting) des_edges[l]++;
  end

  // two host reads given spacing word clocks apart, the second held until host_ready takes it, each with its
  // own data and no stray deserialiser clock
  task automatic spaced_reads(input int spacing);
    int          prior, latency_clocks, got, taken, index [2], due [2];
    logic [31:0] value;
    string       label;
    label = $sformatf("reads %0d apart", spacing);
    read_register(LATENCY, value);
    latency_clocks = int'(value[5:0]);
    idle(40);
    for (int l = 0; l < LANES; l++) des_edges[l] = 0;
    counting = 1;
    @(negedge clk);
    wait_ready();
    prior     = model.u_dram.reads;
    index[0]  = prior + 1;
    due[0]    = latency_clocks;
    due[1]    = -1;
    taken     = -1;
    host_read = 1'b1;
    got       = 0;
    for (int cycle = 1; cycle <= spacing + latency_clocks + 24; cycle++) begin
      @(negedge clk);
      host_read = cycle >= spacing && taken < 0;
      if (host_read && host_ready !== 1'b0) begin
        taken    = cycle;
        index[1] = taken == 1 ? prior + 2 : prior + 3;
        due[1]   = taken + latency_clocks;
      end
      if (read_valid === 1'b1) begin
        check(got < 2 && cycle == due[got < 2 ? got : 1], $sformatf("%s: read_valid in cycle %0d", label, cycle));
        if (got < 2)
          burst_check($sformatf("%s: burst %0d", label, got), index[got]);
        got++;
      end
    end
    host_read = 1'b0;
    $display("%s: second read taken in cycle %0d", label, taken);
    check(taken == spacing || taken == spacing + 1, $sformatf("%s: second read taken in cycle %0d", label, taken));
    check(got == 2, $sformatf("%s: %0d bursts marked valid", label, got));
    idle(20);
    counting = 0;
    for (int l = 0; l < LANES; l++)
      check(des_edges[l] == 8 * (model.u_dram.reads - prior),
            $sformatf("%s: lane %0d deserialiser clocked %0d times for %0d bursts", label, l, des_edges[l],
                      model.u_dram.reads - prior));
    host_reads += 2;
  endtask

  task automatic case_read_spacing();
    logic [31:0] framing;
    run_bringup(1, 0);
    for (int l = 0; l < LANES; l++) begin
      read_register(lane_register(l, 1), framing);
      $display("lane %0d arrival %0d early %0d", l, framing[29:24], framing[30]);
    end
    model.u_dqs_rx.chatter_held = 0;
    for (int spacing = 1; spacing <= 4; spacing++) spaced_reads(spacing);
    for (int spacing = 4; spacing >= 1; spacing--) spaced_reads(spacing);
    host_read_check("last read");
  endtask

  // Entries of every des4 read as random bits for a while after each write, once the byte is trained. The case
  // with the nearer edge passes only when some lane then reads wrong, which shows the hazard that the farther
  // edge avoids.
  real settle_ps = 0.0;

  for (genvar l = 0; l < LANES; l++) begin : settle
    always @(settle_ps) model.lane[l].u_slice.u_des.settle_ps = settle_ps;
  end

  task automatic case_capture(input bit near_edge);
    int wrong;
    real settle;
    settle = 60.0;
    void'($value$plusargs("settle_ps=%f", settle));
    run_bringup(1, 0);
    if (near_edge) write_register(CONTROL, NEAR_EDGE);
    settle_ps = settle;
    idle(10);
    wrong = errors;
    for (int r = 0; r < 8; r++) host_reads_check($sformatf("read %0d with %0.0f ps des4 settling", r, settle), 4);
    wrong = errors - wrong;
    $display("capture_errors = %0d", wrong);
    if (near_edge) begin
      errors      = 0;
      first_error = "";
      check(wrong > 0, "every read came back right on the nearer edge, so the hazard did not show");
    end
  endtask

  // a read and a write issued in the same or neighbouring cycles
  task automatic collide(input int write_after_read);
    logic [16*LANES-1:0] word;
    logic [31:0]         value;
    int                  prior, prior_writes, latency_clocks, read_cycle, write_cycle, got;
    string               label;
    label = $sformatf("write %0d cycles after a read", write_after_read);
    read_register(LATENCY, value);
    latency_clocks = int'(value[5:0]);
    idle(30);
    for (int l = 0; l < LANES; l++) start_count[l] = written_count[l];
    word        = write_word();
    words[0]    = word;
    read_cycle  = write_after_read < 0 ? -write_after_read : 0;
    write_cycle = read_cycle + write_after_read;
    @(negedge clk);
    wait_ready();
    prior        = model.u_dram.reads;
    prior_writes = model.u_dram.writes;
    got          = 0;
    for (int cycle = 0; cycle < latency_clocks + 40; cycle++) begin
      host_read       = (cycle == read_cycle);
      host_write      = (cycle == write_cycle);
      host_write_data = word;
      if (cycle == read_cycle || cycle == write_cycle)
        check(host_ready !== 1'b0, $sformatf("%s: host_ready low in cycle %0d", label, cycle));
      @(negedge clk);
      if (read_valid === 1'b1) begin
        check(cycle + 1 == read_cycle + latency_clocks, $sformatf("%s: read_valid %0d cycles after the read", label,
                                                                  cycle + 1 - read_cycle));
        burst_check(label, prior + 1);
        got++;
      end
    end
    host_read  = 1'b0;
    host_write = 1'b0;
    check(got == 1, $sformatf("%s: %0d bursts marked valid", label, got));
    check(model.u_dram.reads == prior + 2, $sformatf("%s: %0d read commands", label, model.u_dram.reads - prior));
    check(model.u_dram.writes == prior_writes + 1, $sformatf("%s: %0d write commands reached the DRAM", label,
                                                             model.u_dram.writes - prior_writes));
    written_check(label, 1);
    host_reads++;
    host_writes++;
  endtask

  task automatic case_collision();
    run_bringup(1, 0);
    for (int offset = -1; offset <= 1; offset++) collide(offset);
    host_write_check("write after the collisions", 2);
    host_read_check("read after the collisions");
  endtask

  // host_ready low through bring-up and the tracking runs, and every command given while it was high served
  int ready_cycles = 0, busy_not_ready = 0, ready_before_done = 0;

  always @(negedge clk) begin
    if (done !== 1'b1 && host_ready !== 1'b0) ready_before_done++;
    if (done === 1'b1 && dut.busy && dut.owns_bus && host_ready === 1'b1) busy_not_ready++;
    if (host_ready === 1'b1) ready_cycles++;
  end

  int tracking_runs = 0;

  always @(posedge dut.owns_bus) if (done === 1'b1) tracking_runs++;

  task automatic case_host_ready();
    power_up();
    write_register(TRAINING, QUICK_TRAINING);
    write_register(READS, QUICK_READS);
    bring_up(40000);
    expect_done();
    if (!done) verdict();
    check(ready_before_done == 0, $sformatf("host_ready high or unknown in %0d cycles before done", ready_before_done));
    write_register(PERIOD, 32'd100);
    write_register(CONTROL, PERIODIC | TRACKING);
    bus_shared = 1;
    for (int r = 0; r < 60 && !fail; r++) begin
      idle($unsigned($random(seed)) % 30);
      if (r % 3 == 2) host_write_check($sformatf("write %0d beside tracking", r), 1);
      else host_read_check($sformatf("read %0d beside tracking", r));
    end
    write_register(CONTROL, 32'h0);
    idle(200);
    $display("ready_cycles = %0d", ready_cycles);
    $display("tracking_runs = %0d", tracking_runs);
    check(!fail, $sformatf("tracking failed with cause %0d", cause));
    check(tracking_runs >= 4, $sformatf("only %0d tracking runs beside the host commands", tracking_runs));
    check(busy_not_ready == 0, $sformatf("host_ready high in %0d cycles while the sequencer held the bus", busy_not_ready));
  endtask

  // The sampling point is centred by tracking while the strobe slows. Probes at a fixed offset inside a wide
  // window leave it off centre until a window edge comes within that offset.
  task automatic case_track_centre();
    logic [31:0] window, codes;
    int          start_code;
    run_bringup(1, 0);
    read_register(lane_register(0, 3), window);
    read_register(lane_register(0, 0), codes);
    start_code = int'(codes[14:8]);
    write_register(PERIOD, 32'd100);
    write_register(CONTROL, PERIODIC | TRACKING);
    temp_step = 75.0 / TRACK_RAMP;
    idle(int'(TRACK_RAMP));
    temp_step = 0.0;
    idle(1000);
    write_register(CONTROL, 32'h0);
    idle(200);
    read_register(lane_register(0, 0), codes);
    $display("window %0d..%0d, dly_code %0d, then %0d at %0.1f degC", window[6:0], window[14:8], start_code,
             codes[14:8], temp);
    check(!fail, $sformatf("tracking failed with cause %0d", cause));
    measure_eyes();
    check_delay_codes();
  endtask

  // A host write, then a host read given one to three word clocks after it, with a DRAM that answers within
  // a few word clocks. The read is taken once the delayed write strobe has left the gates, 7 - L word
  // clocks after the write at the earliest for a read latency of L.
  task automatic read_after_write(input int given, input int dram_latency);
    int          prior, latency_clocks, taken, due, got, earliest;
    logic [31:0] value;
    string       label;
    label = $sformatf("read given %0d after a write", given);
    earliest = 7 - dram_latency > given ? 7 - dram_latency : given;
    read_register(LATENCY, value);
    latency_clocks = int'(value[5:0]);
    idle(40);
    for (int l = 0; l < LANES; l++) begin
      start_count[l] = written_count[l];
      des_edges[l]   = 0;
    end
    words[0] = write_word();
    counting = 1;
    @(negedge clk);
    wait_ready();
    prior           = model.u_dram.reads;
    host_write      = 1'b1;
    host_write_data = words[0];
    taken = -1;
    due   = -1;
    got   = 0;
    for (int cycle = 1; cycle <= given + latency_clocks + 24; cycle++) begin
      @(negedge clk);
      host_write = 1'b0;
      host_read  = cycle >= given && taken < 0;
      if (host_read && host_ready !== 1'b0) begin
        taken = cycle;
        due   = cycle + latency_clocks;
      end
      if (read_valid === 1'b1) begin
        check(got == 0 && cycle == due, $sformatf("%s: read_valid in cycle %0d", label, cycle));
        burst_check(label, prior + 1);
        got++;
      end
    end
    host_read = 1'b0;
    $display("%s: taken in cycle %0d", label, taken);
    check(taken == earliest, $sformatf("%s: taken in cycle %0d, not %0d", label, taken, earliest));
    check(got == 1, $sformatf("%s: %0d bursts marked valid", label, got));
    written_check(label, 1);
    counting = 0;
    for (int l = 0; l < LANES; l++)
      check(des_edges[l] == 8 * (model.u_dram.reads - prior),
            $sformatf("%s: lane %0d deserialiser clocked %0d times for %0d bursts", label, l, des_edges[l],
                      model.u_dram.reads - prior));
    host_reads++;
    host_writes++;
  endtask

  task automatic case_write_read();
    int dram_latency;
    int givens [5] = '{1, 2, 3, 1, 1};
    if (!$value$plusargs("dram_read_latency=%d", dram_latency)) $fatal(1, "%s needs +dram_read_latency", case_name);
    power_up();
    write_register(TRAINING, QUICK_TRAINING);
    write_register(READS, QUICK_READS);
    write_register(DRAM, 32'(dram_latency));
    bring_up(40000);
    expect_done();
    if (!done) verdict();
    foreach (givens[g]) read_after_write(givens[g], dram_latency);
    host_read_check("last read");
  endtask

  // The DRAM's launch moves by 500 ps between four bring-ups and the lanes' strobes lie 62.5 ps apart, so the
  // first edges at the gates cover a word clock in 62.5 ps steps.
  localparam int LAUNCH_STEPS = 4;

  task automatic case_launch_sweep();
    logic [31:0] framing, first;
    power_up();
    write_register(TRAINING, QUICK_TRAINING);
    write_register(READS, QUICK_READS);
    for (int step = 0; step < LAUNCH_STEPS; step++) begin
      model.u_dram.launch_ps = 500.0 * step;
      fixed_latency = -1;
      write_register(CONTROL, START);
      @(negedge clk);
      cycles = 0;
      while (!done && !fail && cycles < 40000) begin
        @(negedge clk);
        cycles++;
      end
      $display("launch %0.1f ps: done %0b fail %0b cause %0d after %0d word clocks", model.u_dram.launch_ps, done,
               fail, cause, cycles);
      expect_done();
      if (!done) verdict();
      for (int l = 0; l < LANES; l++) begin
        read_register(lane_register(l, 1), framing);
        read_register(lane_register(l, 5), first);
        $display("launch %0.1f ps lane %0d: arrival %0d, first edge %0d ps, %0d ps into its word clock",
                 model.u_dram.launch_ps, l, framing[29:24], 125 * first[9:0], (125 * first[9:0]) % 2000);
      end
      for (int r = 0; r < 4; r++) begin
        host_read_check($sformatf("launch %0.1f ps, read %0d", model.u_dram.launch_ps, r));
        host_reads_check($sformatf("launch %0.1f ps, reads %0d", model.u_dram.launch_ps, r), 3);
      end
      host_write_check($sformatf("launch %0.1f ps, write", model.u_dram.launch_ps), 1);
      host_read_check($sformatf("launch %0.1f ps, read after the write", model.u_dram.launch_ps));
    end
  endtask

  // Runs of host writes one word clock apart, from 1 to 16 words, at txclk phases 100 ps apart over a word slot,
  // each compared word by word at the DRAM. The model's txclk restarts from rst_b on the word clock, so ck's phase
  // sets where its slots fall after reset, and each phase is reached by holding ck once while the bus is idle.
  localparam int TX_PHASES = 20;

  int write_waits = 0;

  always @(posedge clk) if (host_write === 1'b1 && host_ready !== 1'b1) write_waits++;

  task automatic case_write_runs();
    int lengths [4] = '{1, 5, 9, RUN};
    int waits;
    run_bringup(1, 0);
    for (int phase = 0; phase < TX_PHASES; phase++) begin
      if (phase > 0) ck_pause = 100.0;
      idle(4);
      foreach (lengths[n]) begin
        waits = write_waits;
        host_write_check($sformatf("txclk phase %0d ps, run of %0d", 100 * phase, lengths[n]), lengths[n]);
        check(write_waits == waits, $sformatf("txclk phase %0d ps: a run of %0d writes waited %0d cycles for host_ready",
                                              100 * phase, lengths[n], write_waits - waits));
      end
    end
    $display("write_runs: %0d txclk phases, %0d host writes", TX_PHASES, host_writes);
    host_read_check("read after the runs");
  endtask

  // watchdog, in simulated time
  real limit_us = 400.0;

  initial begin
    void'($value$plusargs("limit_us=%f", limit_us));
    #(limit_us * 1.0e6);
    check(0, $sformatf("bench watchdog after %0.0f us", limit_us));
    verdict();
  end

  initial begin
    load();
    vdd  = corner_vdd;
    vddq = corner_vddq;
    temp = corner_temp;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no case, give +case=NAME");

    if (case_name == "bringup_typical" || case_name == "bringup_slow" || case_name == "bringup_fast") run_bringup(0, 1);
    else if (case_name == "open_zq") case_open_zq();
    else if (case_name == "zq_timeout") case_zq_timeout();
    else if (case_name == "zq_pu_weak") case_zq_range(CAUSE_ZQ_PU_WEAK);
    else if (case_name == "zq_pu_strong") case_zq_range(CAUSE_ZQ_PU_STRONG);
    else if (case_name == "zq_pd_weak") case_zq_range(CAUSE_ZQ_PD_WEAK);
    else if (case_name == "zq_pd_strong") case_zq_range(CAUSE_ZQ_PD_STRONG);
    else if (case_name == "zq_restart") case_zq_restart();
    else if (case_name == "clock") case_clock();
    else if (case_name == "vref_low" || case_name == "vref_high") case_vref_range();
    else if (case_name == "insertion_sweep" || case_name == "phase_sweep" || case_name == "insertion_sweep_slow"
             || case_name == "phase_sweep_slow") case_sweep();
    else if (case_name == "byte_phases") case_byte();
    else if (case_name == "turnaround") case_turnaround();
    else if (case_name == "bl16") case_bl16();
    else if (case_name == "periodic_zq") case_periodic_zq();
    else if (case_name == "tracking") case_tracking();
    else if (case_name == "read_spacing" || case_name == "read_spacing_chatter") case_read_spacing();
    else if (case_name == "capture_far") case_capture(0);
    else if (case_name == "capture_near") case_capture(1);
    else if (case_name == "collision") case_collision();
    else if (case_name == "host_ready") case_host_ready();
    else if (case_name == "track_centre") case_track_centre();
    else if (case_name == "write_read_5" || case_name == "write_read_6") case_write_read();
    else if (case_name == "launch_sweep") case_launch_sweep();
    else if (case_name == "write_runs") case_write_runs();
    else $fatal(1, "unknown case %s", case_name);
    verdict();
  end

endmodule
