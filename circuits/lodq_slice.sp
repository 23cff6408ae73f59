.subckt lodq_slice vdd vddq vdds vddqs vss ck_i ck_q
+ txd0 txd1 txd2 txd3 txclk wr_en drv48
+ pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4
+ zq_pu_try0 zq_pu_try1 zq_pu_try2 zq_pu_try3 zq_pu_try4 zq_pd_try0 zq_pd_try1 zq_pd_try2 zq_pd_try3 zq_pd_try4
+ odt_en odt120 rx_en
+ vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5 vref_code6
+ dly_code0 dly_code1 dly_code2 dly_code3 dly_code4 dly_code5 dly_code6 gate_en
+ rst_b rxd_even0 rxd_even1 rxd_even2 rxd_even3 rxd_odd0 rxd_odd1 rxd_odd2 rxd_odd3 rclk
+ zq_en zq_clk zq_sel zq_swap zq_out dq dqs_t dqs_c zq

* write data
xser_dq ck_i rst_b txd0 txd1 txd2 txd3 txclk ser_dq vdd vss ser4
xdrv_dq ser_dq wr_en drv48 pu_code0 pu_code1 pu_code2 pu_code3 pu_code4
+ pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 dq vddq vss pod_drv

* write strobe, copies of the data path on the quadrature clock
xser_dqst ck_q rst_b vdds vss vdds vss txclk_t ser_dqst vdds vss ser4
xser_dqsc ck_q rst_b vss vdds vss vdds txclk_c ser_dqsc vdds vss ser4
xdrv_dqst ser_dqst wr_en drv48 pu_code0 pu_code1 pu_code2 pu_code3 pu_code4
+ pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 dqs_t vddqs vss pod_drv
xdrv_dqsc ser_dqsc wr_en drv48 pu_code0 pu_code1 pu_code2 pu_code3 pu_code4
+ pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 dqs_c vddqs vss pod_drv

* termination
xodt_dq odt_en odt120 pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 dq vddq vss pod_odt
xodt_dqst odt_en odt120 pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 dqs_t vddqs vss pod_odt
xodt_dqsc odt_en odt120 pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 dqs_c vddqs vss pod_odt

* calibration
xzq zq_en zq_clk zq_sel zq_swap zq_out zq_pu_try0 zq_pu_try1 zq_pu_try2 zq_pu_try3 zq_pu_try4
+ zq_pd_try0 zq_pd_try1 zq_pd_try2 zq_pd_try3 zq_pd_try4 zq vdd vddq vss zq_cal

* read data
xboost zq_clk rx_en vref_top vddq vss vref_boost
xdac vref_top vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5 vref_code6 vref vdd vss vref_dac
xrx dq vref rx_en rx_p rx_n vdd vss rx_amp

* read strobe
xdqs_rx dqs_t dqs_c rx_en dqs_in vdds vss dqs_rx
xdly dqs_in dly_code0 dly_code1 dly_code2 dly_code3 dly_code4 dly_code5 dly_code6 strobe_dly strobe_dly_b vdds vss dqs_dly
xgate strobe_dly strobe_dly_b gate_en rst_b strobe strobe_b gate_closed vdds vss dqs_gate

* slicers and deserialisers
xslice_even rx_p rx_n strobe q_even q_even_b vdd vss slicer
xslice_odd rx_p rx_n strobe_b q_odd q_odd_b vdd vss slicer
xdes_even strobe q_even rst_b rclk rclk rxd_even0 rxd_even1 rxd_even2 rxd_even3 vdd vss des4
xdes_odd strobe_b q_odd vss rclk wck_odd rxd_odd0 rxd_odd1 rxd_odd2 rxd_odd3 vdd vss des4
.ends lodq_slice
