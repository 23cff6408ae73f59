`timescale 1ps/1fs

module lodq_ctrl_tb;

    localparam int LANES = 8;

    localparam logic [7:0] CONTROL  = 8'h00;
    localparam logic [7:0] STATUS   = 8'h01;
    localparam logic [7:0] ZQ_LIVE  = 8'h02;
    localparam logic [7:0] ZQ_FOUND = 8'h03;
    localparam logic [7:0] PERIOD   = 8'h04;
    localparam logic [7:0] TRAINING = 8'h05;
    localparam logic [7:0] LATENCY  = 8'h08;
    localparam logic [7:0] TRAFFIC  = 8'h09;

    logic                clk = 1'b0, clk_capture = 1'b1, rst_n = 1'b1;
    bit                  clocks_on = 0;
    logic [7:0]          reg_addr = '0;
    logic [31:0]         reg_wdata = '0;
    logic                reg_write = 1'b0;
    logic [31:0]         reg_rdata;
    logic                done, fail;
    logic [4:0]          cause;
    logic                host_write = 1'b0, host_read = 1'b0;
    logic [16*LANES-1:0] host_write_data = '0;
    logic [16*LANES-1:0] read_data;
    logic                read_valid, host_ready;
    logic                txclk, rst_b, wr_en, drv48, odt_en, odt120, rx_en;
    logic [4*LANES-1:0]  txd, rxd_even, rxd_odd;
    logic [4:0]          pu_code, pd_code, zq_pu_try, zq_pd_try;
    logic                zq_en, zq_sel, zq_swap, zq_out;
    logic [7*LANES-1:0]  vref_code, dly_code;
    logic [LANES-1:0]    gate_en;
    logic [1:0]          dram_command, dram_pattern;

    int failures = 0;

    initial forever begin
        #1000;
        if (clocks_on) clk = ~clk;
    end

    initial forever begin
        #500;
        if (clocks_on) clk_capture = ~clk_capture;
    end

    lodq_ctrl dut (.*);

    byte_stub #(.LANES(LANES)) stub (
        .clk, .rst_b, .txclk, .txd, .wr_en, .odt_en, .pu_code, .pd_code,
        .zq_pu_try, .zq_pd_try, .zq_en, .zq_sel, .zq_swap, .zq_out,
        .vref_code, .dly_code, .gate_en, .rxd_even, .rxd_odd,
        .dram_command, .dram_pattern
    );

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // Icarus answered $isunknown wrongly on one concatenation of every output, though each output
    // alone was known, so each is checked by itself
    function automatic bit outputs_known();
        return !$isunknown(reg_rdata) && !$isunknown(done) && !$isunknown(fail) && !$isunknown(cause)
            && !$isunknown(read_data) && !$isunknown(host_ready) && !$isunknown(read_valid) && !$isunknown(rst_b)
            && !$isunknown(txd) && !$isunknown(wr_en) && !$isunknown(drv48) && !$isunknown(odt_en)
            && !$isunknown(odt120) && !$isunknown(rx_en) && !$isunknown(pu_code) && !$isunknown(pd_code)
            && !$isunknown(zq_pu_try) && !$isunknown(zq_pd_try) && !$isunknown(zq_en) && !$isunknown(zq_sel)
            && !$isunknown(zq_swap) && !$isunknown(vref_code) && !$isunknown(dly_code) && !$isunknown(gate_en)
            && !$isunknown(dram_command) && !$isunknown(dram_pattern);
    endfunction

    task automatic reg_wr(input logic [7:0] a, input logic [31:0] d);
        @(negedge clk);
        reg_addr  = a;
        reg_wdata = d;
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
    endtask

    task automatic reg_rd(input logic [7:0] a, output logic [31:0] d);
        @(negedge clk);
        reg_addr = a;
        @(negedge clk);
        @(negedge clk);
        d = reg_rdata;
    endtask

    task automatic reset_dut();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        check(outputs_known(), "outputs known in reset, clocks running");
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
    endtask

    task automatic bring_up(input int limit, output int cycles);
        reg_wr(CONTROL, 32'h1);
        cycles = 0;
        while (!done && !fail && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    // expected delay window of a lane from the stand-in's eye
    function automatic bit eye_pass(int l, int code);
        int phase;
        phase = (stub.insertion_ps[l] + code * stub.step_ps + stub.drift_ps) % 125;
        return phase >= stub.eye_lo && phase <= stub.eye_hi;
    endfunction

    task automatic expected_window(input int l, input int room, output int lo, output int hi);
        bit seen_fail, in_run, after_fail;
        int run_lo;
        seen_fail  = 0;
        in_run     = 0;
        after_fail = 0;
        run_lo     = 0;
        lo = -1;
        hi = -1;
        for (int c = 0; c < 128 && lo < 0; c++) begin
            if (eye_pass(l, c)) begin
                if (!in_run) begin
                    in_run     = 1;
                    run_lo     = c;
                    after_fail = seen_fail;
                end
            end else begin
                if (in_run && after_fail && (run_lo + c - 1) / 2 >= room && (run_lo + c - 1) / 2 + room <= 127) begin
                    lo = run_lo;
                    hi = c - 1;
                end
                in_run    = 0;
                seen_fail = 1;
            end
        end
    endtask

    task automatic host_read_check(input int count);
        int sent;
        int got;
        @(negedge clk);
        while (!host_ready) @(negedge clk);
        sent = stub.reads;
        host_read = 1'b1;
        repeat (count) @(negedge clk);
        host_read = 1'b0;
        got = 0;
        for (int w = 0; w < 80 && got < count; w++) begin
            @(negedge clk);
            if (read_valid) begin
                for (int l = 0; l < LANES; l++)
                    check(read_data[16*l +: 16] == stub.burst_log[l][(sent + 1 + got) % 64],
                          $sformatf("host read %0d lane %0d: %h, sent %h", got, l, read_data[16*l +: 16],
                                    stub.burst_log[l][(sent + 1 + got) % 64]));
                got++;
            end
        end
        check(got == count, $sformatf("host reads answered %0d of %0d", got, count));
        check(stub.reads == sent + count + 1, "one lead-in read ahead of the host reads");
    endtask

    logic [31:0] training = {1'b0, 7'd8, 1'b0, 7'd8, 1'b0, 7'd8, 1'b0, 7'd4};

    task automatic expect_fail(input string name, input logic [4:0] want, input int limit,
                               input logic [7:0] extra_addr = 8'h00, input logic [31:0] extra_value = '0);
        int cycles;
        reset_dut();
        reg_wr(TRAINING, training);
        if (extra_addr != 8'h00) reg_wr(extra_addr, extra_value);
        bring_up(limit, cycles);
        check(fail && cause == want, $sformatf("%s: fail %0b cause %0d, expected cause %0d after %0d cycles",
                                              name, fail, cause, want, cycles));
        check(outputs_known(), {name, ": outputs known"});
        $display("case %-14s cause %0d after %0d cycles", name, cause, cycles);
    endtask

    logic [31:0] value;
    int          cycles, lo, hi;

    // every VrefDQ and centring read comes 32 word clocks or more after the last vref_code change
    localparam int DWELL = 32;

    int                 ticks = 0, changed_at = -1000, sweep_reads = 0, early_reads = 0, shortest = 1000;
    logic [7*LANES-1:0] vref_last;

    always @(posedge clk) begin
        ticks++;
        if (vref_code !== vref_last) changed_at = ticks;
        vref_last = vref_code;
        if (dram_command == 2'd1 && dut.seq.dly_sweep) begin
            sweep_reads++;
            if (ticks - changed_at < shortest) shortest = ticks - changed_at;
            if (ticks - changed_at < DWELL) early_reads++;
        end
    end

    initial begin
        // reset with no clock running, then with clocks, three receivers idling high
        for (int l = 0; l < LANES; l++) stub.set_idle_high(l, l % 3 == 1);
        #100;
        rst_n = 1'b0;
        #200;
        check(outputs_known(), "outputs known in reset, no clock");
        clocks_on = 1;
        #20000;
        check(outputs_known(), "outputs known in reset, clocks running");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // nominal bring-up
        bring_up(40000, cycles);
        $display("case nominal       done %0b fail %0b cause %0d after %0d cycles (%0d ns)",
                 done, fail, cause, cycles, cycles * 2);
        check(done && !fail, "nominal bring-up ends in done");
        reg_rd(ZQ_LIVE, value);
        check(value[4:0] == 5'd20 && value[12:8] == 5'd11, $sformatf("live zq codes %h", value));
        reg_rd(ZQ_FOUND, value);
        check(value == {3'd0, 5'd8, 3'd0, 5'd14, 3'd0, 5'd17, 3'd0, 5'd23}, $sformatf("zq searches %h", value));
        for (int l = 0; l < LANES; l++) begin
            reg_rd(8'h40 + 8'(8 * l) + 8'd2, value);
            check(value[6:0] == 7'd30 && value[14:8] == 7'd100, $sformatf("lane %0d vref window %h", l, value));
            reg_rd(8'h40 + 8'(8 * l), value);
            check(value[6:0] == 7'd65, $sformatf("lane %0d vref code %0d", l, value[6:0]));
            expected_window(l, 8, lo, hi);
            check(value[14:8] == 7'((lo + hi) / 2), $sformatf("lane %0d dly code %0d, expected %0d", l, value[14:8], (lo + hi) / 2));
            reg_rd(8'h40 + 8'(8 * l) + 8'd3, value);
            check(value[6:0] == 7'(lo) && value[14:8] == 7'(hi), $sformatf("lane %0d delay window %0d..%0d, expected %0d..%0d",
                                                                          l, value[6:0], value[14:8], lo, hi));
        end
        reg_rd(LATENCY, value);
        $display("host read latency %0d cycles", value[5:0]);
        host_read_check(1);
        host_read_check(3);
        check(outputs_known(), "outputs known after bring-up");
        if ($test$plusargs("nominal")) begin
            $display("failures = %0d", failures);
            $finish;
        end

        // traffic with a periodic zq that moves the live codes
        reg_wr(PERIOD, 32'd3000);
        reg_wr(CONTROL, 32'b1010);
        repeat (2000) @(negedge clk);
        stub.pu_edge = 23;
        stub.pd_edge = 9;
        repeat (8000) @(negedge clk);
        reg_rd(ZQ_LIVE, value);
        check(value[4:0] == 5'd23 && value[12:8] == 5'd9, $sformatf("live codes after periodic zq %h", value));
        check(stub.code_errors == 0, $sformatf("%0d live code moves under a burst or by more than one", stub.code_errors));
        reg_rd(TRAFFIC, value);
        check(value[15:0] > 16'd100 && value[31:16] > 16'd100, $sformatf("traffic counts %h", value));
        for (int l = 0; l < LANES; l++) begin
            reg_rd(8'h40 + 8'(8 * l) + 8'd4, value);
            check(value[15:0] == 16'd0, $sformatf("lane %0d traffic errors %0d", l, value[15:0]));
        end

        // read tracking follows a slow strobe drift, then runs out of range
        reg_wr(CONTROL, 32'b1110);
        for (int step = 0; step < 40; step++) begin
            stub.drift_ps = stub.drift_ps + 1;
            repeat (1500) @(negedge clk);
        end
        check(!fail, $sformatf("tracking over 40 ps of drift: fail %0b cause %0d", fail, cause));
        reg_rd(8'h44, value);
        $display("lane 0 traffic errors during the drift %0d", value[15:0]);
        repeat (7000) @(negedge clk);
        reg_wr(CONTROL, 32'b1_0000_1110);
        repeat (5000) @(negedge clk);
        for (int l = 0; l < LANES; l++) begin
            reg_rd(8'h40 + 8'(8 * l), value);
            check(eye_pass(l, int'(value[14:8]) - 3) && eye_pass(l, int'(value[14:8]) + 3),
                  $sformatf("lane %0d tracked dly code %0d not within 3 codes of the eye edges", l, value[14:8]));
            reg_rd(8'h40 + 8'(8 * l) + 8'd4, value);
            check(value[15:0] == 16'd0, $sformatf("lane %0d traffic errors while tracking %0d", l, value[15:0]));
        end
        reg_wr(CONTROL, 32'b0000);
        repeat (400) @(negedge clk);
        host_read_check(2);
        reg_wr(CONTROL, 32'b0110);
        for (int step = 0; step < 200 && !fail; step++) begin
            stub.drift_ps = stub.drift_ps + 2;
            repeat (1500) @(negedge clk);
        end
        check(fail && cause == 5'd11, $sformatf("tracking to the end of the range: cause %0d", cause));
        reg_wr(CONTROL, 32'h0);
        stub.drift_ps = 0;
        stub.pu_edge  = 20;
        stub.pd_edge  = 11;

        // failing cases
        stub.zq_open_res = 1;
        expect_fail("zq_open", 4'd3, 20000);
        reg_rd(STATUS, value);
        check(value[12], "open zq resistor flagged in status");
        stub.zq_open_res = 0;

        stub.zq_chatter = 1;
        expect_fail("zq_timeout", 4'd2, 20000);
        stub.zq_chatter = 0;

        stub.txclk_dead = 1;
        expect_fail("clock", 4'd1, 20000);
        stub.txclk_dead = 0;

        // legs out of trim range at either end, each apart from the open resistor
        stub.pu_edge = 40;
        expect_fail("zq_pu_weak", 5'd4, 20000);
        stub.pu_edge = 0;
        stub.zq_offset = 0;
        expect_fail("zq_pu_strong", 5'd16, 20000);
        reg_rd(STATUS, value);
        check(!value[12], "a pull-up at code 0 with the resistor present is not flagged open");
        stub.zq_offset = 3;
        stub.pu_edge = 20;
        stub.pd_edge = 40;
        expect_fail("zq_pd_weak", 5'd17, 20000);
        stub.pd_edge = -5;
        expect_fail("zq_pd_strong", 5'd18, 20000);
        stub.pd_edge = 11;

        stub.eye_lo = 120;
        stub.eye_hi = 5;
        expect_fail("vref_none", 4'd6, 60000);
        stub.eye_lo = 20;
        stub.eye_hi = 105;

        stub.marker = 16'h1d6b;
        expect_fail("frame", 4'd10, 60000);
        stub.marker = 16'h0f35;

        expect_fail("vref_timeout", 4'd12, 60000, 8'h13, 32'd2000);
        expect_fail("centre_timeout", 4'd13, 60000, 8'h14, 32'd500);
        expect_fail("frame_timeout", 4'd14, 60000, 8'h15, 32'd100);

        stub.vref_low = 0;
        expect_fail("vref_range", 4'd7, 60000);
        stub.vref_low = 30;

        stub.eye_lo = 0;
        stub.eye_hi = 124;
        expect_fail("centre_none", 4'd8, 60000);
        stub.eye_lo = 20;
        stub.eye_hi = 105;

        training[14:8] = 7'd60;
        expect_fail("centre_range", 4'd9, 60000);
        training[14:8] = 7'd8;

        stub.latency_clk = 200;
        expect_fail("gate", 4'd5, 60000);
        stub.latency_clk = 8;

        // bring-up again after the failures, with another latency, lane skew and every
        // receiver idling high
        stub.latency_clk = 13;
        for (int l = 0; l < LANES; l++) begin
            stub.insertion_ps[l] = 420 + 23 * l;
            stub.set_idle_high(l, 1);
        end
        reset_dut();
        bring_up(40000, cycles);
        $display("case skewed       done %0b fail %0b cause %0d after %0d cycles", done, fail, cause, cycles);
        check(done && !fail, "skewed bring-up ends in done");
        host_read_check(2);

        // a tracking run longer than its time-out
        reg_wr(8'h16, 32'd20);
        reg_wr(PERIOD, 32'd1000);
        reg_wr(CONTROL, 32'b0110);
        repeat (3000) @(negedge clk);
        check(fail && cause == 5'd15, $sformatf("tracking time-out: fail %0b cause %0d", fail, cause));
        $display("case track_timeout cause %0d", cause);

        $display("case dwell         %0d search reads, the nearest %0d word clocks after a vref_code change",
                 sweep_reads, shortest);
        check(sweep_reads > 1000 && early_reads == 0,
              $sformatf("%0d of %0d search reads within %0d word clocks of a vref_code change", early_reads,
                        sweep_reads, DWELL));

        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1);
        $finish;
    end

endmodule
