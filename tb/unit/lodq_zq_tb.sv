`timescale 1ps/1fs

module lodq_zq_tb;

    logic       clk = 1'b0, rst_n = 1'b0;
    logic       start = 1'b0, stop = 1'b0, quiet = 1'b1;
    logic [7:0] settle = 8'd6;
    logic       zq_out = 1'b0;
    logic       zq_en, zq_sel, zq_swap;
    logic [4:0] zq_pu_try, zq_pd_try, pu_code, pd_code, pu_target, pd_target;
    logic [4:0] pu_plain, pu_swapped, pd_plain, pd_swapped;
    logic       busy, down_step, done, open, settled;
    logic [1:0] pu_end, pd_end;

    int failures = 0;

    always #1000 clk = ~clk;

    lodq_zq dut (.*);

    // the pull-up node rises with its code, the pull-down node falls with its
    // code, and the offset shifts both thresholds by opposite amounts plain and swapped
    int pu_edge, pd_edge, offset, skew;
    bit resistor_open, chatter;

    always @(posedge clk) begin
        #100;
        if (chatter)
            zq_out = ~zq_out;
        else if (!zq_sel)
            zq_out = resistor_open ? 1'b1 : (int'(zq_pu_try) > pu_edge + (zq_swap ? skew - offset : offset));
        else
            zq_out = int'(zq_pd_try) <= pd_edge + (zq_swap ? skew - offset : offset);
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // ends[1:0] the pull-up's code ends, ends[3:2] the pull-down's
    logic [3:0] ends;

    task automatic run(input int limit, output bit finished, output bit was_open, output bit was_range);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        finished  = 0;
        was_open  = 0;
        was_range = 0;
        ends      = '0;
        for (int c = 0; c < limit && !finished; c++) begin
            @(posedge clk);
            #1;
            if (done) begin
                finished  = 1;
                was_open  = open;
                ends      = {pd_end, pu_end};
                was_range = |ends;
            end
        end
        @(negedge clk);
    endtask

    // a skew of one leaves plain and swapped an odd sum apart, which the mean must round half up
    task automatic calibrate(input int pu, input int pd, input int off, input int odd, input string name);
        bit finished, was_open, was_range;
        int pu_want, pd_want;
        pu_edge = pu;
        pd_edge = pd;
        offset  = off;
        skew    = odd;
        pu_want = (2 * pu + odd + 1) / 2;
        pd_want = (2 * pd + odd + 1) / 2;
        run(2000, finished, was_open, was_range);
        check(finished && !was_open && !was_range, {name, ": search ends cleanly"});
        check(pu_plain == 5'(pu + off) && pu_swapped == 5'(pu + odd - off),
              $sformatf("%s: pull-up plain %0d swapped %0d, expected %0d and %0d", name, pu_plain, pu_swapped,
                        pu + off, pu + odd - off));
        check(pd_plain == 5'(pd + off) && pd_swapped == 5'(pd + odd - off),
              $sformatf("%s: pull-down plain %0d swapped %0d, expected %0d and %0d", name, pd_plain, pd_swapped,
                        pd + off, pd + odd - off));
        check(pu_target == 5'(pu_want) && pd_target == 5'(pd_want),
              $sformatf("%s: targets %0d %0d, expected %0d %0d, the rounded mean of plain and swapped", name,
                        pu_target, pd_target, pu_want, pd_want));
    endtask

    // live codes move one code at a time and only while quiet
    int         steps = 0, bad_steps = 0;
    logic [4:0] pu_seen = 5'd16, pd_seen = 5'd16;

    always @(posedge clk) begin
        #2;
        if (pu_code != pu_seen || pd_code != pd_seen) begin
            steps++;
            if (pu_code > pu_seen + 5'd1 || pu_seen > pu_code + 5'd1) bad_steps++;
            if (pd_code > pd_seen + 5'd1 || pd_seen > pd_code + 5'd1) bad_steps++;
        end
        pu_seen = pu_code;
        pd_seen = pd_code;
    end

    logic [4:0] pu_hold, pd_hold;
    bit         finished, was_open, was_range;

    initial begin
        #3000;
        rst_n = 1'b1;

        calibrate(20, 11, 0, 0, "no offset");
        calibrate(13, 22, 3, 0, "offset 3");
        calibrate(24, 7, 5, 0, "offset 5");
        calibrate(20, 11, 2, 1, "odd sum, offset 2");
        calibrate(9, 24, -3, -1, "odd sum, offset -3");
        calibrate(15, 15, 0, 1, "odd sum, no offset");

        // an offset that the swap cancels, with the live codes held while not quiet
        quiet = 1'b0;
        calibrate(18, 14, 4, 0, "held");
        pu_hold = pu_code;
        pd_hold = pd_code;
        repeat (40) @(negedge clk);
        check(pu_code == pu_hold && pd_code == pd_hold, "live codes hold while a burst is on");
        quiet = 1'b1;
        repeat (40) @(negedge clk);
        check(pu_code == 5'd18 && pd_code == 5'd14, $sformatf("live codes %0d %0d after quiet", pu_code, pd_code));
        check(bad_steps == 0 && steps > 0, $sformatf("%0d of %0d live steps moved more than one code", bad_steps, steps));

        // open resistor, both pull-up searches at code 0 and the pad high at code 0 both ways
        resistor_open = 1;
        run(2000, finished, was_open, was_range);
        check(finished && was_open && !was_range, "open resistor flagged");
        check(pu_plain == 0 && pu_swapped == 0, $sformatf("open resistor codes %0d %0d", pu_plain, pu_swapped));
        check(pu_target == 5'd18, "targets kept after an open resistor");
        resistor_open = 0;

        // legs out of trim range at each end, each flagged apart from an open resistor
        offset  = 0;
        skew    = 0;
        pd_edge = 14;
        pu_edge = 40;
        run(2000, finished, was_open, was_range);
        check(finished && !was_open && ends == 4'b0010, $sformatf("pull-up too weak: open %0b ends %b", was_open, ends));
        pu_edge = 0;
        run(2000, finished, was_open, was_range);
        check(finished && !was_open && ends == 4'b0001, $sformatf("pull-up too strong: open %0b ends %b", was_open, ends));
        pu_edge = 16;
        pd_edge = 40;
        run(2000, finished, was_open, was_range);
        check(finished && !was_open && ends == 4'b1000, $sformatf("pull-down too weak: open %0b ends %b", was_open, ends));
        pd_edge = -5;
        run(2000, finished, was_open, was_range);
        check(finished && !was_open && ends == 4'b0100, $sformatf("pull-down too strong: open %0b ends %b", was_open, ends));
        check(pu_target == 5'd18 && pd_target == 5'd14, "targets kept after a leg out of range");

        // a comparator that never repeats leaves the search running
        chatter = 1;
        run(2000, finished, was_open, was_range);
        check(!finished && busy, "search without repeated decisions does not finish");

        // stop ends it, and the next start searches afresh
        @(negedge clk);
        stop = 1'b1;
        @(negedge clk);
        stop = 1'b0;
        check(!busy && !zq_en, "stop ends a search");
        chatter = 0;
        calibrate(21, 8, 2, 1, "after a stop");

        // a start during a search begins again from the first trial
        chatter = 1;
        run(200, finished, was_open, was_range);
        chatter = 0;
        calibrate(12, 19, 1, 0, "restarted");

        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1);
        $finish;
    end

endmodule
