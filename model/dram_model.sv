`timescale 1ps/1fs

module dram_model #(parameter int LANES = 8) (
  input clk,
  input [1:0] command,
  input [1:0] pattern,
  input real dqs_t_level,
  input real dqs_c_level,
  output reg [LANES-1:0] dq_drive,
  output reg [LANES-1:0] dq_value,
  output reg dqs_drive,
  output reg dqs_value,
  output real sample_time
);
  import lodq_model_pkg::*;

  localparam int LOG = 16384;
  localparam int QUEUE = 64;
  localparam real PREAMBLE_PS = 250.0;
  localparam real CONFIRM_PS = 40.0;
  localparam real ARMED_V = 0.05;
  localparam real FAR_V = 1.0e9;
  localparam int PRBS7 = 0, ZEROS = 1, MARKER = 2, ONES = 3;

  step_sum_model #(.KERNEL(1)) u_strobe ();

  int latency;
  real launch_ps;
  reg [15:0] marker;
  reg [6:0] prbs [0:LANES-1];
  reg due [0:QUEUE-1];
  reg [1:0] due_pattern [0:QUEUE-1];
  int cycle, reads, writes;
  bit bursting, starting;

  reg [15:0] sent [0:LANES-1][0:LOG-1];
  int sent_count;

  // write strobe crossings: side of zero the strobe is armed on (0 while within ARMED_V of it)
  int side, plan_kind, plan_id, wake;
  real plan_time, crossing;
  localparam int ARM = 0, CHECK = 1;
  int arm_side;

  reg [6:0] prbs_start [0:7];

  initial begin
    load();
    prbs_start[0] = 7'h7F;
    prbs_start[1] = 7'h1E;
    prbs_start[2] = 7'h5B;
    prbs_start[3] = 7'h33;
    prbs_start[4] = 7'h6A;
    prbs_start[5] = 7'h0D;
    prbs_start[6] = 7'h47;
    prbs_start[7] = 7'h72;
    for (int lane = 0; lane < LANES; lane++) prbs[lane] = prbs_start[lane % 8];
    latency = plus_int("dram_read_latency", 8);
    if (latency < 1 || latency >= QUEUE) $fatal(1, "+dram_read_latency=%0d is outside 1 to %0d", latency, QUEUE - 1);
    launch_ps = plus_real("dram_launch_ps", 0.0);
    if (launch_ps < 0.0) $fatal(1, "+dram_launch_ps=%0.1f is below zero", launch_ps);
    marker = 16'h0F35;
    void'($value$plusargs("marker=%h", marker));
    for (int slot = 0; slot < QUEUE; slot++) due[slot] = 1'b0;
    cycle = 0;
    reads = 0;
    writes = 0;
    sent_count = 0;
    bursting = 0;
    dq_drive = '0;
    dq_value = '0;
    dqs_drive = 1'b0;
    dqs_value = 1'b0;
    sample_time = -1.0;
    side = 0;
    plan_time = -1.0;
    plan_id = 0;
  end

  // x^7 + x^6 + 1, the new bit shifted in at the bottom and sent
  function reg [15:0] burst_word(input int lane, input int kind);
    reg [6:0] state;
    case (kind)
      ZEROS: return 16'h0000;
      ONES: return 16'hFFFF;
      MARKER: return marker;
      default: begin
        state = prbs[lane];
        for (int index = 0; index < 16; index++) begin
          state = {state[5:0], state[6] ^ state[5]};
          burst_word[index] = state[0];
        end
        prbs[lane] = state;
      end
    endcase
  endfunction

  task burst(input int kind);
    reg [LANES-1:0] word;
    reg [15:0] lane_word [0:LANES-1];
    real at;
    if (!bursting) begin
      dqs_drive <= #(launch_ps) 1'b1;
      dqs_value <= #(launch_ps) 1'b0;
    end
    for (int lane = 0; lane < LANES; lane++) begin
      lane_word[lane] = burst_word(lane, kind);
      sent[lane][sent_count % LOG] = lane_word[lane];
    end
    sent_count++;
    for (int index = 0; index < 16; index++) begin
      at = launch_ps + PREAMBLE_PS + index * UI_PS;
      for (int lane = 0; lane < LANES; lane++) word[lane] = lane_word[lane][index];
      dq_value <= #(at) word;
      dqs_value <= #(at) index % 2 == 0;
    end
    dq_drive <= #(launch_ps + PREAMBLE_PS) '1;
  endtask

  always @(posedge clk) begin
    if (command == 2'd1) begin
      due[(cycle + latency) % QUEUE] = 1'b1;
      due_pattern[(cycle + latency) % QUEUE] = pattern;
      reads++;
    end
    if (command == 2'd2) writes++;
    starting = due[cycle % QUEUE];
    if (starting) begin
      due[cycle % QUEUE] = 1'b0;
      burst(due_pattern[cycle % QUEUE]);
    end else if (bursting) begin
      // the last bit of the burst before ends 250 ps after this edge, the postamble 125 ps later
      dq_drive <= #(launch_ps + PREAMBLE_PS) '0;
      dqs_drive <= #(launch_ps + PREAMBLE_PS + UI_PS) 1'b0;
    end
    bursting = starting;
    cycle++;
  end

  // The bits of a file (one 0 or 1 a line) on every DQ line from start_ps on, with a running
  // edge-aligned strobe and no preamble, for the replay bench.
  task replay(input string name, input real start_ps);
    string line, text;
    int fd, number, count;
    reg value;
    fd = $fopen(name, "r");
    if (fd == 0) $fatal(1, "%s: cannot open the bit file", name);
    number = 0;
    count = 0;
    while ($fgets(line, fd)) begin
      number++;
      text = "";
      for (int i = 0; i < line.len(); i++)
        if (line[i] != 8'd32 && line[i] != 8'd9 && line[i] != 8'd10 && line[i] != 8'd13) text = {text, line.substr(i, i)};
      if (text.len() == 0) continue;
      if (text != "0" && text != "1") $fatal(1, "%s:%0d: %s is not a bit", name, number, text);
      value = text == "1";
      dq_value <= #(start_ps + count * UI_PS - $realtime) {LANES{value}};
      dqs_value <= #(start_ps + count * UI_PS - $realtime) count % 2 == 0;
      count++;
    end
    $fclose(fd);
    if (count == 0) $fatal(1, "%s: no bits", name);
    dq_drive <= #(start_ps - $realtime) '1;
    dqs_drive <= #(start_ps - $realtime) 1'b1;
    dq_drive <= #(start_ps + count * UI_PS - $realtime) '0;
    dqs_drive <= #(start_ps + count * UI_PS - $realtime) 1'b0;
  endtask

  // write strobe at the DRAM pads; a crossing counts once the strobe is ARMED_V beyond zero on the
  // other side CONFIRM_PS later, so the start and end of a write strobe and a released strobe
  // give no sample
  task plan(input real from);
    plan_time = -1.0;
    if (side == 0) begin
      plan_time = u_strobe.next_exit(from, -ARMED_V, ARMED_V, -1.0);
      arm_side = u_strobe.exit_up ? 1 : -1;
      plan_kind = ARM;
    end else begin
      crossing = side > 0 ? u_strobe.next_exit(from, 0.0, FAR_V, -1.0) : u_strobe.next_exit(from, -FAR_V, 0.0, -1.0);
      if (crossing >= 0.0) plan_time = crossing + CONFIRM_PS;
      plan_kind = CHECK;
    end
    plan_id++;
    if (plan_time >= 0.0) wake <= #(plan_time - $realtime) plan_id;
  endtask

  // nothing is sampled while the DRAM drives the strobe itself
  always @(dqs_t_level or dqs_c_level) begin
    u_strobe.move_to($realtime, dqs_t_level - dqs_c_level);
    if (u_strobe.ready && dqs_drive !== 1'b1 && !(plan_time >= 0.0 && plan_time <= $realtime + u_strobe.onset))
      plan($realtime + u_strobe.onset);
  end

  always @(posedge dqs_drive) begin
    side = 0;
    plan_time = -1.0;
    plan_id++;
  end

  always @(wake)
    if (wake == plan_id) begin
      if (plan_kind == ARM) side = arm_side;
      else if (side * u_strobe.value_at(plan_time) < -ARMED_V) begin
        side = -side;
        if (dqs_drive !== 1'b1) sample_time = crossing;
      end else side = 0;
      plan(plan_time);
    end

endmodule
