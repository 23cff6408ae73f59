`timescale 1ps/1fs

module lodq_slice_model #(parameter int LANE = 0) (
  input clk,
  input ck_i,
  input rst_b,
  input [3:0] txd,
  input master_txclk,
  input master_held,
  input real master_half,
  output txclk,
  input wr_en,
  input drv48,
  input odt_en,
  input odt120,
  input rx_en,
  input [4:0] pu_code,
  input [4:0] pd_code,
  input [6:0] vref_code,
  input [6:0] dly_code,
  input gate_en,
  input dqs_in,
  input real pad,
  output real pu_siemens,
  output real pd_siemens,
  output [3:0] rxd_even,
  output [3:0] rxd_odd,
  output rclk,
  input real vdd,
  input real vddq,
  input real temp
);
  import lodq_model_pkg::*;

  // write
  wire serial;
  real driver_pu, termination_pu;

  // the driver ignores its input while wr_en is low, so it is held there to save events
  wire din = wr_en & serial;

  wire held;
  real half;

  ser4_model #(.PHASE_BIT(LANE), .FOLLOWER(1)) u_ser (.ck(ck_i), .rst_b(rst_b), .d(txd), .master_txclk(master_txclk),
                                                     .master_held(master_held), .master_half(master_half),
                                                     .txclk(txclk), .held(held), .half(half), .dout(serial));

  pod_drv_model u_drv (.din(din), .wr_en(wr_en), .drv48(drv48), .pu_code(pu_code), .pd_code(pd_code),
                       .vddq(vddq), .temp(temp), .pu_siemens(driver_pu), .pd_siemens(pd_siemens));

  pod_odt_model u_odt (.odt_en(odt_en), .odt120(odt120), .pu_code(pu_code), .vddq(vddq), .temp(temp),
                       .pu_siemens(termination_pu));

  always @(driver_pu or termination_pu) pu_siemens = driver_pu + termination_pu;

  // VrefDQ and the amplifier
  real pump, top, vref, ask_even, ask_odd, answer_even, answer_odd;

  vref_boost_model u_boost (.clk(clk), .en(rx_en), .vddq(vddq), .pump(pump), .top(top));

  vref_dac_model u_dac (.top(top), .code(vref_code), .vref(vref));

  rx_amp_model u_rx (.pad(pad), .vref(vref), .en(rx_en), .ask_even(ask_even), .ask_odd(ask_odd),
                     .answer_even(answer_even), .answer_odd(answer_odd));

  // strobe
  wire strobe, clk_even, clk_odd;

  dqs_dly_model #(.LANE(LANE)) u_dly (.in(dqs_in), .code(dly_code), .vdd(vdd), .temp(temp), .strobe(strobe));

  dqs_gate_model #(.LANE(LANE)) u_gate (.strobe(strobe), .gate_en(gate_en), .clk_even(clk_even), .clk_odd(clk_odd));

  // slicers and deserialiser
  wire q_even, q_odd, decided_even, decided_odd;

  slicer_model u_slicer_even (.clk(clk_even), .answer(answer_even), .ask(ask_even), .q(q_even),
                              .decided(decided_even));

  slicer_model u_slicer_odd (.clk(clk_odd), .answer(answer_odd), .ask(ask_odd), .q(q_odd),
                             .decided(decided_odd));

  des4_model #(.LANE(LANE)) u_des (.clk_even(clk_even), .clk_odd(clk_odd), .d_even(q_even), .d_odd(q_odd),
                                   .decided_even(decided_even), .decided_odd(decided_odd), .rst_b(rst_b),
                                   .even(rxd_even), .odd(rxd_odd), .rclk(rclk));

endmodule
