`timescale 1ps/1fs

module lodq_ctrl #(
    parameter int LANES = 8
) (
    input  logic                clk,
    input  logic                clk_capture,
    input  logic                rst_n,

    input  logic [7:0]          reg_addr,
    input  logic [31:0]         reg_wdata,
    input  logic                reg_write,
    output logic [31:0]         reg_rdata,
    output logic                done,
    output logic                fail,
    output logic [4:0]          cause,

    input  logic                host_write,
    input  logic [16*LANES-1:0] host_write_data,
    input  logic                host_read,
    output logic                host_ready,
    output logic [16*LANES-1:0] read_data,
    output logic                read_valid,

    input  logic                txclk,
    output logic                rst_b,
    output logic [4*LANES-1:0]  txd,
    output logic                wr_en,
    output logic                drv48,
    output logic                odt_en,
    output logic                odt120,
    output logic                rx_en,
    output logic [4:0]          pu_code,
    output logic [4:0]          pd_code,
    output logic [4:0]          zq_pu_try,
    output logic [4:0]          zq_pd_try,
    output logic                zq_en,
    output logic                zq_sel,
    output logic                zq_swap,
    input  logic                zq_out,
    output logic [7*LANES-1:0]  vref_code,
    output logic [7*LANES-1:0]  dly_code,
    output logic [LANES-1:0]    gate_en,
    input  logic [4*LANES-1:0]  rxd_even,
    input  logic [4*LANES-1:0]  rxd_odd,
    output logic [1:0]          dram_command,
    output logic [1:0]          dram_pattern
);

    localparam int HIST = 63;

    // wr_en stays high this many word clocks after a write command
    localparam int WRITE_CLOCKS = 7;

    // released strobe's trip after its last edge, the gate's setup time and the 111 ps by which the
    // measured first edge can be late, in steps of 125 ps
    localparam logic [11:0] QUIET = 12'd5;

    // reset release on the word clock
    logic [1:0] rst_sync;
    logic       rst_clk_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= '0;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst_clk_n = rst_sync[1];

    // registers
    logic                start, periodic_en, tracking_en, traffic, clear_errors, near_edge;
    logic [31:0]         timer_period;
    logic [6:0]          track_offset, drift_room, vref_dly_spacing, vref_step;
    logic [7:0]          zq_settle;
    logic [5:0]          train_bursts, dram_latency;
    logic [7:0]          vref_dwell;
    logic [15:0]         marker;
    logic [20*7-1:0]     timeouts;
    logic [LANES-1:0]    vref_ovr_en, dly_ovr_en, rot_ovr_en, start_ovr_en, lat_ovr_en, arr_ovr_en, edge_ovr_en;
    logic [7*LANES-1:0]  vref_ovr, dly_ovr;
    logic [3*LANES-1:0]  rot_ovr;
    logic [4*LANES-1:0]  start_ovr;
    logic [6*LANES-1:0]  lat_ovr, arr_ovr;
    logic [10*LANES-1:0] edge_ovr;

    logic                busy, owns_bus, zq_open_flag, zq_busy;
    logic [3:0]          step;
    logic [LANES-1:0]    fail_lanes;
    logic [4:0]          pu_target, pd_target, pu_plain, pu_swapped, pd_plain, pd_swapped;
    logic [5:0]          read_latency, host_latency, arrival_max;
    logic [15:0]         traffic_writes, traffic_reads;
    logic [7*LANES-1:0]  seq_vref, seq_dly, vref_lo, vref_hi, vref_dly, dly_lo, dly_hi, track_offsets;
    logic [3*LANES-1:0]  rotation;
    logic [4*LANES-1:0]  word_start;
    logic [6*LANES-1:0]  latency, arrival;
    logic [10*LANES-1:0] first_edge;
    logic [LANES-1:0]    failed;
    logic [16*LANES-1:0] traffic_errors, stream, word, host_word;

    lodq_regs #(.LANES(LANES)) regs (
        .clk, .rst_n(rst_clk_n),
        .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .start, .periodic_en, .tracking_en, .traffic, .drv48, .odt120, .near_edge, .clear_errors,
        .timer_period, .track_offset, .drift_room, .vref_dly_spacing, .vref_step,
        .zq_settle, .train_bursts, .vref_dwell, .dram_latency, .marker, .timeouts,
        .vref_ovr_en, .dly_ovr_en, .rot_ovr_en, .start_ovr_en, .lat_ovr_en, .arr_ovr_en, .edge_ovr_en,
        .vref_ovr, .dly_ovr, .rot_ovr, .start_ovr, .lat_ovr, .arr_ovr, .edge_ovr,
        .busy(busy || zq_busy), .done, .fail, .cause, .step, .fail_lanes, .zq_open_flag,
        .pu_code, .pd_code, .pu_target, .pd_target, .pu_plain, .pu_swapped, .pd_plain, .pd_swapped,
        .host_latency, .traffic_writes, .traffic_reads,
        .vref_code, .dly_code, .rotation, .word_start, .latency, .arrival, .first_edge,
        .vref_lo, .vref_hi, .vref_dly, .dly_lo, .dly_hi, .track_offsets, .failed, .traffic_errors
    );

    // sequencer
    logic                txclk_beat, seq_rst_b, seq_rx_en;
    logic                zq_start, zq_stop, zq_down_step, zq_done, zq_open, zq_settled;
    logic [1:0]          zq_pu_end, zq_pd_end;
    logic                quiet, train_read, check_clear;
    logic [1:0]          train_pattern;
    logic [LANES-1:0]    gate_hold, entry_check, seq_word_check, seq_word_continue;

    lodq_seq #(.LANES(LANES)) seq (
        .clk, .rst_n(rst_clk_n),
        .start, .periodic_en, .tracking_en, .timer_period,
        .track_offset, .drift_room, .vref_dly_spacing, .vref_step, .train_bursts, .vref_dwell,
        .marker, .timeouts,
        .vref_ovr_en, .dly_ovr_en, .rot_ovr_en, .start_ovr_en, .lat_ovr_en, .arr_ovr_en, .edge_ovr_en,
        .vref_ovr, .dly_ovr, .rot_ovr, .start_ovr, .lat_ovr, .arr_ovr, .edge_ovr,
        .busy, .owns_bus, .done, .fail, .cause, .step, .fail_lanes, .zq_open_flag,
        .txclk_beat, .rst_b(seq_rst_b), .rx_en(seq_rx_en),
        .zq_start, .zq_stop, .zq_down_step, .zq_done, .zq_open, .zq_pu_end, .zq_pd_end, .zq_settled,
        .bus_quiet(quiet), .train_read, .train_pattern, .gate_hold, .check_clear, .entry_check,
        .word_check(seq_word_check), .word_continue(seq_word_continue),
        .failed, .stream, .word,
        .vref_code(seq_vref), .dly_code(seq_dly), .rotation, .word_start, .latency, .arrival,
        .first_edge, .arrival_max, .read_latency,
        .vref_lo, .vref_hi, .vref_dly, .dly_lo, .dly_hi, .track_offsets
    );

    lodq_zq zq (
        .clk, .rst_n(rst_clk_n),
        .start(zq_start), .stop(zq_stop), .settle(zq_settle), .zq_out, .quiet,
        .zq_en, .zq_sel, .zq_swap, .zq_pu_try, .zq_pd_try,
        .pu_code, .pd_code, .pu_target, .pd_target,
        .pu_plain, .pu_swapped, .pd_plain, .pd_swapped,
        .busy(zq_busy), .down_step(zq_down_step), .done(zq_done), .open(zq_open),
        .pu_end(zq_pu_end), .pd_end(zq_pd_end), .settled(zq_settled)
    );

    // host and traffic commands
    logic                host_ok, traffic_on;
    logic                host_read_now, host_read_last, host_write_now;
    logic                write_held, held_now, write_clear, one_gap, wr_full;
    logic [5:0]          write_age;
    logic [LANES-1:0]    strobe_clear;
    logic [16*LANES-1:0] held_word;
    logic [5:0]          read_gap;
    logic [5:0]          traffic_count;
    logic                traffic_write, traffic_read, traffic_burst;
    logic                read_now, write_now, burst_now;
    logic [HIST-1:0]     read_hist, burst_hist;
    logic [HIST:0]       reads, bursts;
    logic [16*LANES-1:0] gen_word;
    logic [16*LANES-1:0] push_word;

    // A read train that starts one word clock after another ends would raise gate_en within about
    // 100 ps of the released strobe's trip after the first train, so a host command waits a cycle
    // there and the gap becomes two word clocks.
    assign one_gap        = !read_hist[0] && read_hist[1];
    assign host_ok        = done && !owns_bus && !traffic && !write_held && !one_gap && &strobe_clear && !wr_full;
    assign host_ready     = host_ok;
    assign traffic_on     = done && !owns_bus && traffic && !write_held && !wr_full;
    assign host_read_now  = host_read && host_ok;
    assign host_write_now = host_write && host_ok && write_clear;

    assign traffic_write = traffic_on && traffic_count == 6'd0;
    assign traffic_read  = traffic_on && traffic_count >= 6'd32 && traffic_count <= 6'd34;
    assign traffic_burst = traffic_on && traffic_count >= 6'd33 && traffic_count <= 6'd34;

    // every host read is led by one more read, so that the strobe, which lags its data by
    // several unit intervals in dqs_dly, has edges for the first bits of the burst
    assign read_now  = train_read || host_read_now || host_read_last || traffic_read;
    assign burst_now = host_read_last || traffic_burst;

    // A host write that meets a read command, or would turn its driver on before the last read
    // burst has passed the pads, is held until the bus is clear. read_gap is one less than the
    // word clocks since the last read command.
    assign write_clear = !read_now && (7'(read_gap) + 7'd2 >= 7'(arrival_max));
    assign held_now    = write_held && write_clear;
    assign write_now   = host_write_now || held_now || traffic_write;
    assign push_word   = traffic_write ? gen_word : write_held ? held_word : host_write_data;

    assign reads  = {read_hist, read_now};
    assign bursts = {burst_hist, burst_now};

    always_ff @(posedge clk or negedge rst_clk_n)
        if (!rst_clk_n) begin
            host_read_last <= 1'b0;
            read_gap       <= '1;
            write_age      <= '1;
            write_held     <= 1'b0;
            held_word      <= '0;
            traffic_count  <= '0;
            read_hist      <= '0;
            burst_hist     <= '0;
            dram_command   <= 2'd0;
            dram_pattern   <= 2'd0;
            traffic_writes <= '0;
            traffic_reads  <= '0;
        end else begin
            host_read_last <= host_read_now;
            if (read_now)            read_gap <= '0;
            else if (read_gap != '1) read_gap <= read_gap + 6'd1;
            if (write_now)            write_age <= 6'd1;
            else if (write_age != '1) write_age <= write_age + 6'd1;
            if (host_write && host_ok && !write_clear) begin
                write_held <= 1'b1;
                held_word  <= host_write_data;
            end else if (held_now) begin
                write_held <= 1'b0;
            end
            traffic_count  <= traffic_on ? traffic_count + 6'd1 : 6'd0;
            read_hist      <= reads[HIST-1:0];
            burst_hist     <= bursts[HIST-1:0];
            dram_command   <= read_now ? 2'd1 : write_now ? 2'd2 : 2'd0;
            dram_pattern   <= owns_bus ? train_pattern : 2'd0;
            if (clear_errors) begin
                traffic_writes <= '0;
                traffic_reads  <= '0;
            end else begin
                if (traffic_write && traffic_writes != '1) traffic_writes <= traffic_writes + 16'd1;
                if (traffic_burst && traffic_reads != '1)  traffic_reads  <= traffic_reads + 16'd1;
            end
        end

    // termination and driver
    logic [7:0] odt_count;
    logic [3:0] wr_count;

    always_ff @(posedge clk or negedge rst_clk_n)
        if (!rst_clk_n) begin
            odt_count <= '0;
            wr_count  <= '0;
            odt_en    <= 1'b0;
            wr_en     <= 1'b0;
        end else begin
            if (read_now)           odt_count <= 8'(arrival_max) + 8'd4;
            else if (odt_count != 0) odt_count <= odt_count - 8'd1;
            if (write_now)          wr_count <= 4'(WRITE_CLOCKS - 1);
            else if (wr_count != 0) wr_count <= wr_count - 4'd1;
            // the termination is off while the driver is on, so that a write close behind a read keeps its swing
            odt_en  <= (read_now || odt_count != 0 || |gate_hold) && !(write_now || wr_count != 0);
            wr_en   <= write_now || wr_count != 0;
        end

    assign quiet = !read_now && !write_now && !write_held && odt_count == 0 && wr_count == 0 && !odt_en && !wr_en;

    // The strobe gate takes gate_en only while the delayed strobe is low and its count of eight
    // falling edges is at zero, so gate_en must rise before a train's first rising edge and fall
    // inside its last burst. Each read command holds gate_en, in quarters of a word clock, from the
    // quarter 1000 to 1500 ps before its first edge to the quarter nearest 1150 ps after it, from
    // the lane's measured first edge. The plan made in one word clock is launched in the next but
    // one on both edges of clk_capture.
    logic [4*LANES-1:0] plan_next, plan;
    logic               tick;

    for (genvar l = 0; l < LANES; l++) begin : gate
        logic [9:0] edge_at;
        logic [8:0] opens, closes;

        assign edge_at = first_edge[10*l +: 10];
        assign opens   = (edge_at < 10'd40) ? 9'd0 : 9'((edge_at - 10'd40) >> 2);
        assign closes  = (edge_at < 10'd21) ? 9'd0 : 9'((edge_at - 10'd21) >> 2);

        // a window spans four or five quarters, so only reads of two ages can cover a quarter
        logic [8:0] age;
        logic [3:0] after;
        logic       older, newer;

        assign age   = opens >> 2;
        assign after = 4'b1111 << opens[1:0];
        assign older = age <= 9'(HIST) && reads[6'(age)];
        assign newer = age < 9'(HIST) && reads[6'(age + 9'd1)];

        for (genvar q = 0; q < 4; q++) begin : quarter
            assign plan_next[4*l + q] = gate_hold[l]
                || (older && after[q] && {age, 2'(q)} < {2'd0, closes})
                || (newer && {age, 2'(q)} + 11'd4 < {2'd0, closes});
        end

        // A read given within a few word clocks of a write would open the gate while the delayed
        // write strobe still reaches it, as the DRAM can answer before wr_en falls. The strobe path
        // delay is common to both, so from the DRAM's read latency and the lane's first edge the
        // read waits until its gate opens QUIET after the write strobe's last edge. Times are in
        // steps of 125 ps from the write command; the DRAM takes a read two word clocks after it
        // is given and its first rising edge follows the preamble's start by 250 ps.
        logic [11:0] opened, ended;

        assign opened = 12'(write_age) * 12'd16 + (12'(opens) + 12'd8) * 12'd4
                      + (12'(dram_latency) + 12'd2) * 12'd16 + 12'd2;
        assign ended  = 12'(16 * (WRITE_CLOCKS + 1)) + 12'(edge_at) + QUIET;
        assign strobe_clear[l] = opened >= ended;
    end

    always_ff @(posedge clk or negedge rst_clk_n)
        if (!rst_clk_n) begin
            plan <= '0;
            tick <= 1'b0;
        end else begin
            plan <= plan_next;
            tick <= !tick;
        end

    // quarters 0 and 2 leave on rising edges of clk_capture and 1 and 3 on falling ones; gate_en is
    // the exclusive-or of one flop on each edge, so it moves only on the edge that launches it
    logic [1:0]         cap_sync;
    logic               cap_rst_n, tick_seen, second_half;
    logic [3*LANES-1:0] rest;
    logic [LANES-1:0]   rise_flop, fall_flop;

    always_ff @(posedge clk_capture or negedge rst_n)
        if (!rst_n) cap_sync <= '0;
        else        cap_sync <= {cap_sync[0], 1'b1};

    assign cap_rst_n = cap_sync[1];

    always_ff @(posedge clk_capture or negedge cap_rst_n)
        if (!cap_rst_n) begin
            tick_seen   <= 1'b0;
            second_half <= 1'b0;
            rest        <= '0;
            rise_flop   <= '0;
        end else begin
            // tick has not yet moved at a rising edge shared with clk
            tick_seen   <= tick;
            second_half <= tick != tick_seen;
            for (int l = 0; l < LANES; l++)
                if (tick == tick_seen) begin
                    rest[3*l +: 3] <= plan[4*l + 1 +: 3];
                    rise_flop[l]   <= plan[4*l] ^ fall_flop[l];
                end else begin
                    rise_flop[l]   <= rest[3*l + 1] ^ fall_flop[l];
                end
        end

    always_ff @(negedge clk_capture or negedge cap_rst_n)
        if (!cap_rst_n) fall_flop <= '0;
        else
            for (int l = 0; l < LANES; l++)
                fall_flop[l] <= (second_half ? rest[3*l + 2] : rest[3*l]) ^ rise_flop[l];

    assign gate_en = rise_flop ^ fall_flop;

    // slice codes
    always_ff @(posedge clk or negedge rst_clk_n)
        if (!rst_clk_n) begin
            vref_code <= {LANES{7'd64}};
            dly_code  <= '0;
            rst_b     <= 1'b0;
            rx_en     <= 1'b0;
        end else begin
            vref_code <= seq_vref;
            dly_code  <= seq_dly;
            rst_b     <= seq_rst_b;
            rx_en     <= seq_rx_en;
        end

    // gearboxes
    lodq_gear #(.LANES(LANES)) gear (
        .clk, .clk_capture, .txclk, .rst_n,
        .wr_push(write_now), .wr_word(push_word), .wr_full, .txd, .txclk_beat,
        .rxd_even, .rxd_odd, .rotation, .start(word_start), .near_edge,
        .stream, .word, .host_word
    );

    // read words, each lane delayed to the slowest lane
    logic [16*LANES-1:0] aligned;
    logic [HIST-1:0]     traffic_hist;
    logic [HIST:0]       traffic_bursts;
    logic                traffic_check, traffic_check_last;

    assign host_latency = read_latency + 6'd2;

    for (genvar l = 0; l < LANES; l++) begin : align
        logic [15:0] stage [2];
        logic [5:0]  lag;

        assign lag = read_latency - latency[6*l +: 6];

        always_ff @(posedge clk or negedge rst_clk_n)
            if (!rst_clk_n) begin
                stage[0] <= '0;
                stage[1] <= '0;
            end else begin
                stage[0] <= host_word[16*l +: 16];
                stage[1] <= stage[0];
            end

        always_comb
            case (lag)
                6'd0:    aligned[16*l +: 16] = host_word[16*l +: 16];
                6'd1:    aligned[16*l +: 16] = stage[0];
                default: aligned[16*l +: 16] = stage[1];
            endcase
    end

    // traffic bursts are checked once every lane has its word
    assign traffic_bursts = {traffic_hist, traffic_burst};
    assign traffic_check  = traffic_bursts[read_latency];

    always_ff @(posedge clk or negedge rst_clk_n)
        if (!rst_clk_n) begin
            read_valid         <= 1'b0;
            read_data          <= '0;
            traffic_hist       <= '0;
            traffic_check_last <= 1'b0;
        end else begin
            read_valid         <= bursts[read_latency];
            traffic_hist       <= traffic_bursts[HIST-1:0];
            traffic_check_last <= traffic_check;
            if (bursts[read_latency]) read_data <= aligned;
        end

    lodq_prbs #(.LANES(LANES)) prbs (
        .clk, .rst_n(rst_clk_n),
        .gen_load(start), .gen_step(traffic_write), .gen_word,
        .clear(check_clear), .clear_traffic(clear_errors),
        .entry_check, .raw(stream),
        .word_check(seq_word_check | {LANES{traffic_check}}),
        .word_continue(seq_word_continue | {LANES{traffic_check && traffic_check_last}}),
        .traffic({LANES{traffic_check}}),
        .word(owns_bus ? word : aligned), .failed, .traffic_errors
    );

endmodule
