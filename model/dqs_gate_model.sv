`timescale 1ps/1fs

module dqs_gate_model #(parameter int LANE = 0, parameter real SETUP_PS = 20.0, parameter real HOLD_PS = 20.0) (
  input strobe,
  input gate_en,
  output reg clk_even,
  output reg clk_odd
);
  reg open, last, enable, sampled_enable;
  reg [2:0] falls;
  real changed_at, sampled_at;
  int seed;

  initial begin
    open = 1'b0;
    last = 1'b0;
    enable = 1'b0;
    sampled_enable = 1'b0;
    falls = 3'd0;
    clk_even = 1'b0;
    clk_odd = 1'b1;
    changed_at = -1.0e9;
    sampled_at = -1.0e9;
    seed = 101 + LANE;
  end

  // The latch is transparent only while the strobe is low and a whole burst (eight falling edges)
  // has passed since it opened, so it closes right after a burst's last falling edge whichever way
  // dqs_rx idles. The odd clock is the complement of strobe itself, so no input skew can glitch.
  // The rising edge that ends a transparent phase samples gate_en. A change of gate_en within
  // SETUP_PS before that edge or HOLD_PS after it gives a random outcome, as a latch would.
  always @(strobe or gate_en) begin
    if ((gate_en === 1'b1) != enable) begin
      enable = gate_en === 1'b1;
      changed_at = $realtime;
      if (last && $realtime - sampled_at < HOLD_PS && $random(seed) % 2 == 0) begin
        // the edge took the new value after all: a late clock edge or a runt
        if (enable != sampled_enable) begin
          sampled_enable = enable;
          open = enable;
          clk_even = enable;
          clk_odd = !enable;
        end
      end
    end
    if (strobe === 1'b1 && last === 1'b0 && falls == 3'd0) begin
      if ($realtime - changed_at < SETUP_PS) open = $random(seed) % 2 == 0;
      sampled_at = $realtime;
      sampled_enable = open;
    end
    if (open && strobe === 1'b1 && last === 1'b0) begin
      clk_even = 1'b1;
      clk_odd = 1'b0;
    end
    if (open && strobe !== 1'b1 && last === 1'b1) begin
      clk_even = 1'b0;
      clk_odd = 1'b1;
      falls = falls + 3'd1;
    end
    last = strobe === 1'b1;
    if (!last && falls == 3'd0) open = enable;
  end

endmodule
