`timescale 1ps/1fs

module lodq_gear_tb;

    localparam int LANES = 8;
    localparam int UI = 125;

    logic                clk = 1'b0, clk_capture = 1'b1, txclk = 1'b0, rst_n = 1'b0;
    logic                wr_push = 1'b0;
    logic [16*LANES-1:0] wr_word = '0;
    logic [4*LANES-1:0]  txd;
    logic                txclk_beat, wr_full;
    logic [4*LANES-1:0]  rxd_even = '0, rxd_odd = '0;
    logic [3*LANES-1:0]  rotation = '0;
    logic [4*LANES-1:0]  start = '0;
    logic [16*LANES-1:0] stream, word, host_word;
    logic                near_edge = 1'b0;

    int failures = 0;

    always #1000 clk = ~clk;
    always #500 clk_capture = ~clk_capture;
    // tx_pause holds txclk once, moving its phase against clk
    int tx_pause = 0;

    initial begin
        #130;
        forever begin
            #250 txclk = ~txclk;
            if (tx_pause != 0) begin
                #(tx_pause);
                tx_pause = 0;
            end
        end
    end

    lodq_gear #(.LANES(LANES)) dut (.*);

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // serial stream of each lane as the serialiser sends it, txd[0] first
    bit serial [LANES][1024];
    int sent_bits = 0;

    always @(posedge txclk) begin
        if (sent_bits <= 1020)
            for (int l = 0; l < LANES; l++)
                for (int b = 0; b < 4; b++) serial[l][sent_bits + b] = txd[4*l + b];
        sent_bits += 4;
    end

    // PRBS7 reference stream, in which every 16-bit window is unique
    bit prbs [127];

    initial begin
        logic [6:0] s;
        s = 7'h7f;
        for (int t = 0; t < 127; t++) begin
            prbs[t] = s[6] ^ s[5];
            s = {s[5:0], prbs[t]};
        end
    end

    function automatic int locate(input logic [15:0] w);
        int found;
        bit same;
        found = -1;
        for (int x = 0; x < 127; x++) begin
            same = 1;
            for (int i = 0; i < 16; i++) if (w[i] != prbs[(x + i) % 127]) same = 0;
            if (same) found = x;
        end
        return found;
    endfunction

    // des4 ring writer, bit t at phase + t * UI into ring position t mod 8, each entry unknown for
    // settle ps after its write
    bit  writing = 0;
    int  phase = 10;
    int  settle = 0;

    initial forever begin
        longint t0;
        wait (writing);
        t0 = ($time / 8000 + 2) * 8000 + phase;
        #(t0 - $time);
        for (int t = 0; writing; t++) begin
            for (int l = 0; l < LANES; l++)
                if (settle == 0 && t % 2 == 0) rxd_even[4*l + (t % 8) / 2] = prbs[t % 127];
                else if (settle == 0)          rxd_odd[4*l + (t % 8) / 2]  = prbs[t % 127];
                else if (t % 2 == 0) begin
                    rxd_even[4*l + (t % 8) / 2] = 1'bx;
                    rxd_even[4*l + (t % 8) / 2] <= #(settle) prbs[t % 127];
                end else begin
                    rxd_odd[4*l + (t % 8) / 2] = 1'bx;
                    rxd_odd[4*l + (t % 8) / 2] <= #(settle) prbs[t % 127];
                end
            #(UI);
        end
    end

    // fifo occupancy as the word clock sees it
    int peak = 0, fills = 0;

    function automatic logic [3:0] binary(input logic [3:0] g);
        return {g[3], g[3] ^ g[2], g[3] ^ g[2] ^ g[1], g[3] ^ g[2] ^ g[1] ^ g[0]};
    endfunction

    always @(posedge clk) begin
        #1;
        if (int'(4'(dut.wr_bin - binary(dut.rd_gray_clk))) > peak) peak = int'(4'(dut.wr_bin - binary(dut.rd_gray_clk)));
        if (wr_full) fills++;
    end

    logic [15:0] run_words [16];

    task automatic run_check(input int count, input int shift);
        int first;
        bit matched, idle_high;
        sent_bits = 0;
        fills     = 0;
        for (int k = 0; k < count; k++) begin
            @(negedge clk);
            run_words[k] = 16'($urandom) & 16'h7ffe;
            wr_push = 1'b1;
            for (int l = 0; l < LANES; l++) wr_word[16*l +: 16] = run_words[k] ^ 16'(l * 16'h0110);
        end
        @(negedge clk);
        wr_push = 1'b0;
        repeat (20) @(negedge clk);
        check(fills == 0, $sformatf("phase %0d: fifo full in %0d cycles of a run", shift, fills));
        for (int l = 0; l < LANES; l++) begin
            first = -1;
            for (int i = 0; i < sent_bits && first < 0; i++) if (!serial[l][i]) first = i;
            matched = first >= 0 && first + 16 * count <= sent_bits;
            for (int k = 0; k < count && matched; k++)
                for (int b = 0; b < 16; b++)
                    if (serial[l][first + 16 * k + b] != ((run_words[k] ^ 16'(l * 16'h0110)) >> b & 1)) matched = 0;
            idle_high = 1;
            for (int i = first + 16 * count; matched && i < sent_bits; i++) if (!serial[l][i]) idle_high = 0;
            check(matched && idle_high, $sformatf("phase %0d lane %0d: the run of %0d words left broken", shift, l,
                                                  count));
        end
    endtask

    logic [15:0] sent [3];
    int          position [LANES];
    int          first, matched, kept;
    logic [LANES-1:0] broken;
    logic [15:0]      lane_word;

    initial begin
        #2500;
        rst_n = 1'b1;
        repeat (8) @(negedge clk);

        // three words back to back leave bit 0 first and unbroken
        sent_bits = 0;
        sent[0] = 16'h3c5a;
        sent[1] = 16'h0ff1;
        sent[2] = 16'h8421;
        for (int k = 0; k < 3; k++) begin
            @(negedge clk);
            wr_push = 1'b1;
            for (int l = 0; l < LANES; l++) wr_word[16*l +: 16] = sent[k] ^ 16'(l * 16'h1110);
        end
        @(negedge clk);
        wr_push = 1'b0;
        repeat (12) @(negedge clk);
        for (int l = 0; l < LANES; l++) begin
            first = -1;
            for (int i = 0; i < sent_bits && first < 0; i++) if (!serial[l][i]) first = i;
            matched = 1;
            // each word starts with a zero bit, so the first zero on the wire is bit 0 of the first word
            for (int k = 0; k < 3; k++)
                for (int b = 0; b < 16; b++)
                    if (first < 0 || serial[l][first + 16 * k + b] != ((sent[k] ^ 16'(l * 16'h1110)) >> b & 1)) matched = 0;
            check(matched == 1, $sformatf("lane %0d serial order", l));
            check(first % 4 == 0, $sformatf("lane %0d word starts inside a txclk nibble", l));
            for (int i = first + 48; i < sent_bits; i++)
                if (!serial[l][i]) matched = 0;
            check(matched == 1, $sformatf("lane %0d idles high after the words", l));
        end

        // runs of 16 words one word clock apart at 20 txclk phases over a word slot: none lost, none
        // repeated, and the fifo never full
        for (int shift = 0; shift < 20; shift++) begin
            tx_pause = 100;
            repeat (6) @(negedge clk);
            run_check(16, shift);
        end
        $display("case runs: 20 phases of 16 writes, at most %0d words in the fifo seen from the word clock", peak);
        check(peak <= 6, $sformatf("runs: %0d words in the fifo seen from the word clock", peak));

        // read assembly at every capture cut and word start
        for (int j = 0; j < 8; j++) begin
            int cut;
            phase   = 10 + UI * j;
            cut     = (8 - j) % 8;
            writing = 1;
            for (int half = 0; half < 2; half++) begin
                for (int l = 0; l < LANES; l++) begin
                    rotation[3*l +: 3] = 3'(cut);
                    start[4*l +: 4]    = 4'(8 * half + l);
                end
                repeat (30) @(negedge clk);
                for (int l = 0; l < LANES; l++) position[l] = locate(word[16*l +: 16]);
                for (int l = 0; l < LANES; l++) begin
                    check(position[l] >= 0, $sformatf("cut %0d start %0d: word %h is not a stream window",
                                                      cut, 8 * half + l, word[16*l +: 16]));
                    check(position[l] == (position[0] + l) % 127,
                          $sformatf("cut %0d start %0d: window at %0d, lane 0 at %0d", cut, 8 * half + l,
                                    position[l], position[0]));
                end
                check(host_word === word, $sformatf("cut %0d, starts from %0d: host words differ from training words",
                                                   cut, 8 * half));
                kept = position[0];
                @(negedge clk);
                check(locate(word[15:0]) == (kept + 16) % 127, $sformatf("cut %0d: next word not 16 bits on", cut));
            end

            // a wrong cut breaks the stream somewhere, though a run of equal bits can hide it
            for (int l = 0; l < LANES; l++) rotation[3*l +: 3] = 3'(cut + 1 + l % 7);
            repeat (4) @(negedge clk);
            broken = '0;
            repeat (20) begin
                @(negedge clk);
                for (int l = 0; l < LANES; l++)
                    if (locate(word[16*l +: 16]) < 0 || locate(stream[16*l +: 16]) < 0) broken[l] = 1'b1;
            end
            check(&broken, $sformatf("cut %0d: a wrong rotation kept a stream on lanes %b", cut, ~broken));
            writing = 0;
            repeat (4) @(negedge clk);
        end

        // an entry written 20 ps before each rising capture edge and unknown for 40 ps after: the
        // rising edge takes it unknown, host words take it on the falling edge after
        phase   = 105;
        settle  = 40;
        writing = 1;
        for (int l = 0; l < LANES; l++) begin
            rotation[3*l +: 3] = 3'd0;
            start[4*l +: 4]    = 4'(l);
        end
        repeat (30) @(negedge clk);
        broken = '0;
        kept   = 0;
        repeat (20) begin
            @(negedge clk);
            for (int l = 0; l < LANES; l++) begin
                lane_word = word[16*l +: 16];
                if ($isunknown(lane_word)) broken[l] = 1'b1;
                lane_word = host_word[16*l +: 16];
                if ($isunknown(lane_word) || locate(lane_word) < 0) kept++;
            end
        end
        check(&broken, $sformatf("settling entries: the rising edge took known bits on lanes %b", ~broken));
        check(kept == 0, $sformatf("settling entries: %0d host words unknown or out of the stream", kept));
        near_edge = 1'b1;
        repeat (4) @(negedge clk);
        broken = '0;
        repeat (20) begin
            @(negedge clk);
            for (int l = 0; l < LANES; l++) begin
                lane_word = host_word[16*l +: 16];
                if ($isunknown(lane_word)) broken[l] = 1'b1;
            end
        end
        check(&broken, $sformatf("settling entries: host words on the nearer edge known on lanes %b", ~broken));
        writing = 0;

        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1);
        $finish;
    end

endmodule
