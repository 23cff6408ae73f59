`timescale 1ps/1fs

module lodq_seq #(
    parameter int LANES = 8
) (
    input  logic                clk,
    input  logic                rst_n,

    input  logic                start,
    input  logic                periodic_en,
    input  logic                tracking_en,
    input  logic [31:0]         timer_period,
    input  logic [6:0]          track_offset,
    input  logic [6:0]          drift_room,
    input  logic [6:0]          vref_dly_spacing,
    input  logic [6:0]          vref_step,
    input  logic [5:0]          train_bursts,
    input  logic [7:0]          vref_dwell,
    input  logic [15:0]         marker,
    input  logic [20*7-1:0]     timeouts,

    input  logic [LANES-1:0]    vref_ovr_en,
    input  logic [LANES-1:0]    dly_ovr_en,
    input  logic [LANES-1:0]    rot_ovr_en,
    input  logic [LANES-1:0]    start_ovr_en,
    input  logic [LANES-1:0]    lat_ovr_en,
    input  logic [LANES-1:0]    arr_ovr_en,
    input  logic [7*LANES-1:0]  vref_ovr,
    input  logic [7*LANES-1:0]  dly_ovr,
    input  logic [3*LANES-1:0]  rot_ovr,
    input  logic [4*LANES-1:0]  start_ovr,
    input  logic [6*LANES-1:0]  lat_ovr,
    input  logic [6*LANES-1:0]  arr_ovr,
    input  logic [LANES-1:0]    edge_ovr_en,
    input  logic [10*LANES-1:0] edge_ovr,

    output logic                busy,
    output logic                owns_bus,
    output logic                done,
    output logic                fail,
    output logic [4:0]          cause,
    output logic [3:0]          step,
    output logic [LANES-1:0]    fail_lanes,
    output logic                zq_open_flag,

    input  logic                txclk_beat,
    output logic                rst_b,
    output logic                rx_en,

    output logic                zq_start,
    output logic                zq_stop,
    input  logic                zq_down_step,
    input  logic                zq_done,
    input  logic                zq_open,
    input  logic [1:0]          zq_pu_end,
    input  logic [1:0]          zq_pd_end,
    input  logic                zq_settled,

    input  logic                bus_quiet,
    output logic                train_read,
    output logic [1:0]          train_pattern,
    output logic [LANES-1:0]    gate_hold,
    output logic                check_clear,
    output logic [LANES-1:0]    entry_check,
    output logic [LANES-1:0]    word_check,
    output logic [LANES-1:0]    word_continue,
    input  logic [LANES-1:0]    failed,
    input  logic [16*LANES-1:0] stream,
    input  logic [16*LANES-1:0] word,

    output logic [7*LANES-1:0]  vref_code,
    output logic [7*LANES-1:0]  dly_code,
    output logic [3*LANES-1:0]  rotation,
    output logic [4*LANES-1:0]  word_start,
    output logic [6*LANES-1:0]  latency,
    output logic [6*LANES-1:0]  arrival,
    output logic [10*LANES-1:0] first_edge,
    output logic [5:0]          arrival_max,
    output logic [5:0]          read_latency,
    output logic [7*LANES-1:0]  vref_lo,
    output logic [7*LANES-1:0]  vref_hi,
    output logic [7*LANES-1:0]  vref_dly,
    output logic [7*LANES-1:0]  dly_lo,
    output logic [7*LANES-1:0]  dly_hi,
    output logic [7*LANES-1:0]  track_offsets
);

    localparam logic [4:0] CAUSE_CLOCK          = 5'd1;
    localparam logic [4:0] CAUSE_ZQ_TIMEOUT     = 5'd2;
    localparam logic [4:0] CAUSE_ZQ_OPEN        = 5'd3;
    localparam logic [4:0] CAUSE_ZQ_PU_WEAK     = 5'd4;
    localparam logic [4:0] CAUSE_GATE           = 5'd5;
    localparam logic [4:0] CAUSE_VREF_NONE      = 5'd6;
    localparam logic [4:0] CAUSE_VREF_RANGE     = 5'd7;
    localparam logic [4:0] CAUSE_CENTRE_NONE    = 5'd8;
    localparam logic [4:0] CAUSE_CENTRE_RANGE   = 5'd9;
    localparam logic [4:0] CAUSE_FRAME          = 5'd10;
    localparam logic [4:0] CAUSE_TRACK_RANGE    = 5'd11;
    localparam logic [4:0] CAUSE_VREF_TIMEOUT   = 5'd12;
    localparam logic [4:0] CAUSE_CENTRE_TIMEOUT = 5'd13;
    localparam logic [4:0] CAUSE_FRAME_TIMEOUT  = 5'd14;
    localparam logic [4:0] CAUSE_TRACK_TIMEOUT  = 5'd15;
    localparam logic [4:0] CAUSE_ZQ_PU_STRONG   = 5'd16;
    localparam logic [4:0] CAUSE_ZQ_PD_WEAK     = 5'd17;
    localparam logic [4:0] CAUSE_ZQ_PD_STRONG   = 5'd18;

    localparam logic [1:0] PRBS7  = 2'd0;
    localparam logic [1:0] ZEROS  = 2'd1;
    localparam logic [1:0] MARKER = 2'd2;
    localparam logic [1:0] ONES   = 2'd3;

    // reads of a training burst train start three cycles after it is launched, so
    // that the codes of the last lane update have reached the slices
    localparam logic [7:0] LEAD = 8'd3;

    // a training train opens with a burst of zeros and closes with one of ones, so every
    // train finds the ring full of ones and its first strobe edge writes the first zero.
    // That edge places the strobe against the word clock for the gate and the checks.

    typedef enum logic [4:0] {
        IDLE, RESET, CLK_RUN, CLK_HOLD, ZQ_RUN, ZQ_LIVE,
        GATE_ONES, GATE_ZEROS, VREF_SWEEP, VREF_LOW, VREF_HIGH, CENTRE,
        FRAME_CUT, FRAME_MARK, FRAME_CHECK,
        READY, PER_ZQ, PER_QUIET, PER_FLUSH, TRACK_MINUS, TRACK_PLUS, FAILED
    } state_t;

    typedef enum logic [2:0] {
        CHECK_NONE, CHECK_ENTRY, CHECK_WORD, CHECK_MARKER
    } check_t;

    state_t      state;
    logic        done_r;
    logic [3:0]  last_step;

    // training burst trains
    logic        t_go, t_busy, t_done, t_wide;
    logic [9:0]  t_k, t_end;
    logic [8:0]  t_lead, lead_next;
    logic [6:0]  t_len;
    check_t      t_check;
    logic [8:0]  t_rel;
    logic        t_cmd_phase;
    logic [1:0]  t_pattern;
    logic [15:0] marker_rot;
    logic [6:0]  bursts;
    logic [7:0]  gate_window;

    assign bursts      = (train_bursts < 6'd12) ? 7'd12 : {1'b0, train_bursts};
    assign gate_window = (timeouts[40 +: 20] > 20'd200) ? 8'd200 : timeouts[40 +: 8];

    assign t_rel       = 9'(t_k - 10'(t_lead));
    assign t_cmd_phase = t_busy && (t_k >= 10'(t_lead));
    assign train_read  = t_cmd_phase && (t_rel < 9'(t_len));
    assign marker_rot  = 16'(({marker, marker} << t_rel[3:0]) >> 16);
    assign check_clear = t_go;

    always_comb
        if (t_pattern == ONES)              train_pattern = ONES;
        else if (t_rel == 0)                train_pattern = ZEROS;
        else if (t_rel + 9'd1 == 9'(t_len)) train_pattern = ONES;
        else                                train_pattern = t_pattern;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            t_busy        <= 1'b0;
            t_done        <= 1'b0;
            t_k           <= '0;
            t_lead        <= 9'(LEAD);
            word_continue <= '0;
        end else begin
            t_done        <= 1'b0;
            word_continue <= word_check;
            if (t_go) begin
                t_busy <= 1'b1;
                t_k    <= '0;
                t_lead <= lead_next;
            end else if (t_busy) begin
                t_k <= t_k + 10'd1;
                if (t_k >= t_end) begin
                    t_busy <= 1'b0;
                    t_done <= 1'b1;
                end
            end
        end

    // step and its time-out
    logic [19:0] step_limit, step_count;
    logic [4:0]  step_timeout_cause;
    logic        step_has_limit;

    always_comb begin
        case (state)
            RESET:                           step = 4'd1;
            CLK_RUN, CLK_HOLD:               step = 4'd2;
            ZQ_RUN:                          step = zq_down_step ? 4'd4 : 4'd3;
            ZQ_LIVE:                         step = 4'd4;
            GATE_ONES, GATE_ZEROS:           step = 4'd5;
            VREF_SWEEP, VREF_LOW, VREF_HIGH: step = 4'd6;
            CENTRE:                          step = 4'd7;
            FRAME_CUT, FRAME_MARK,
            FRAME_CHECK:                     step = 4'd8;
            READY:                           step = 4'd9;
            PER_ZQ:                          step = 4'd10;
            PER_QUIET, PER_FLUSH,
            TRACK_MINUS, TRACK_PLUS:         step = 4'd11;
            FAILED:                          step = 4'd15;
            default:                         step = 4'd0;
        endcase
    end

    always_comb begin
        step_has_limit     = 1'b1;
        step_limit         = '0;
        step_timeout_cause = CAUSE_CLOCK;
        case (step)
            4'd2:              step_limit = timeouts[0 +: 20];
            4'd3, 4'd4, 4'd10: begin step_limit = timeouts[20 +: 20];  step_timeout_cause = CAUSE_ZQ_TIMEOUT;     end
            4'd6:              begin step_limit = timeouts[60 +: 20];  step_timeout_cause = CAUSE_VREF_TIMEOUT;   end
            4'd7:              begin step_limit = timeouts[80 +: 20];  step_timeout_cause = CAUSE_CENTRE_TIMEOUT; end
            4'd8:              begin step_limit = timeouts[100 +: 20]; step_timeout_cause = CAUSE_FRAME_TIMEOUT;  end
            4'd11:             begin step_limit = timeouts[120 +: 20]; step_timeout_cause = CAUSE_TRACK_TIMEOUT;  end
            default:           step_has_limit = 1'b0;
        endcase
    end

    // sweeps in progress, during which overrides give way
    logic vref_sweep, dly_sweep, frame_sweep, gate_sweep;

    assign vref_sweep  = (state == VREF_SWEEP) || (state == VREF_LOW) || (state == VREF_HIGH);
    assign dly_sweep   = vref_sweep || (state == CENTRE);
    assign frame_sweep = (state == FRAME_CUT) || (state == FRAME_MARK);
    assign gate_sweep  = (state == GATE_ONES) || (state == GATE_ZEROS);

    // VrefDQ settles on its decoupling capacitor after every code change, so a VrefDQ or centring train
    // that follows one waits vref_dwell word clocks longer before its first read
    logic [7*LANES-1:0] vref_seen;
    logic               vref_moved;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            vref_seen  <= {LANES{7'd64}};
            vref_moved <= 1'b0;
        end else begin
            vref_seen <= vref_code;
            if (t_go)                        vref_moved <= 1'b0;
            else if (vref_code != vref_seen) vref_moved <= 1'b1;
        end

    assign lead_next = 9'(LEAD) + ((dly_sweep && (vref_moved || vref_code != vref_seen)) ? 9'(vref_dwell) : 9'd0);

    // per-lane state, one lane a cycle through a shared update after each train
    typedef struct packed {
        logic [6:0] vref;
        logic [6:0] dly;
        logic [6:0] dly_live;
        logic [2:0] rot;
        logic [5:0] lat;
        logic [6:0] vlo;
        logic [6:0] vhi;
        logic [6:0] vdly;
        logic [6:0] dlo;
        logic [6:0] dhi;
        logic [4:0] run_len;
        logic [4:0] best_len;
        logic [6:0] run_lo;
        logic [6:0] bis_pass;
        logic [6:0] bis_fail;
        logic       seen_fail;
        logic       in_run;
        logic       after_fail;
        logic       chosen;
        logic       bounded;
        logic       found;
        logic       minus_pass;
    } lane_t;

    localparam lane_t LANE_RESET = lane_t'({7'd64, {($bits(lane_t) - 7){1'b0}}});

    lane_t            lanes [LANES];
    lane_t            cur, nxt;
    logic             upd_go, upd_entry, upd_busy, upd_done;
    logic [2:0]       upd_lane;
    logic [LANES-1:0] ok_mask, a_mask, b_mask;
    logic             lane_ok, lane_a, lane_b;
    logic [5:0]       lat_hi, lat_lo;

    logic [LANES-1:0] pass_bits, ones_seen, zero_seen, marker_found;
    logic [6*LANES-1:0] zero_cycle;
    logic [4*LANES-1:0] zero_bit, start_r;
    logic [6*LANES-1:0] arr_r;
    logic [10*LANES-1:0] edge_r, edge_seen;
    logic             pass;
    logic [5:0]       zero_cycle_of [LANES];
    logic [3:0]       zero_bit_of [LANES];
    logic [3:0]       start_of [LANES];

    logic [6:0]  vcode, dcode;
    logic [2:0]  cut;
    logic [6:0]  track_k, spacing, vstep;
    logic        vref_last;

    assign spacing   = (vref_dly_spacing == 0) ? 7'd1 : vref_dly_spacing;
    assign vstep     = (vref_step == 0) ? 7'd1 : vref_step;
    assign vref_last = (vcode == 7'd127) && (8'(dcode) + 8'(spacing) > 8'd127);

    assign cur             = lanes[upd_lane];
    assign pass            = pass_bits[upd_lane];

    function automatic logic [6:0] mid(input logic [6:0] a, input logic [6:0] b);
        return 7'((8'(a) + 8'(b)) >> 1);
    endfunction

    // probe offset of a lane, half its trained delay window unless the register sets one for all
    function automatic logic [6:0] probe_offset(input logic [6:0] lo, input logic [6:0] hi);
        logic [6:0] half;
        half = (hi > lo) ? 7'((hi - lo) >> 1) : 7'd0;
        if (track_offset != 0) return track_offset;
        return (half == 0) ? 7'd1 : half;
    endfunction

    function automatic logic [3:0] zeros(input logic [7:0] entries);
        logic [3:0] count;
        count = '0;
        for (int b = 0; b < 8; b++) count = count + {3'd0, !entries[b]};
        return count;
    endfunction

    // First strobe edge in steps of 125 ps after the start of the read command's word clock. The ring
    // was full of ones, so the zeros of the first snapshot that holds any count the entries written
    // since that edge, and the older snapshot was taken 2 ns before the cycle in which it shows.
    function automatic logic [9:0] edge_of(input logic [5:0] cycle, input logic [15:0] entries);
        logic [3:0]  older, newer;
        logic [11:0] at;
        older = zeros(entries[7:0]);
        newer = zeros(entries[15:8]);
        at    = (older != 0) ? 12'({cycle, 4'd0}) - 12'(older) : 12'({cycle, 4'd0}) + 12'd8 - 12'(newer);
        return (at < 12'd16) ? 10'd0 : 10'(at - 12'd16);
    endfunction

    function automatic logic close(input logic [6:0] a, input logic [6:0] b);
        return (a > b) ? (a - b <= 7'd1) : (b - a <= 7'd1);
    endfunction

    // shared lane update
    logic [6:0] bp, bf, centre, target;
    logic [7:0] centre_sum;
    logic       first_point, closes, room_ok;

    always_comb begin
        nxt     = cur;
        lane_ok = 1'b1;
        lane_a  = 1'b0;
        lane_b  = 1'b0;

        bp          = pass ? mid(cur.bis_pass, cur.bis_fail) : cur.bis_pass;
        bf          = pass ? cur.bis_fail : mid(cur.bis_pass, cur.bis_fail);
        first_point = (vcode == 0) && (dcode == 0);
        track_k     = probe_offset(cur.dlo, cur.dhi);
        closes      = !pass && cur.in_run && cur.after_fail;
        centre_sum  = 8'(cur.run_lo) + 8'(dcode) - 8'd1;
        centre      = 7'(centre_sum >> 1);
        room_ok     = (centre >= drift_room) && (8'(centre) + 8'(drift_room) <= 8'd127);
        target      = (cur.minus_pass && !pass) ? cur.dly_live - 7'd1
                    : (pass && !cur.minus_pass) ? cur.dly_live + 7'd1 : cur.dly_live;

        case (state)
            RESET:
                nxt = LANE_RESET;

            // widest passing run of VrefDQ points
            VREF_SWEEP: begin
                if (first_point) begin
                    nxt.run_len  = '0;
                    nxt.best_len = '0;
                end
                if (pass) begin
                    nxt.run_len = nxt.run_len + 5'd1;
                    if (nxt.run_len == 5'd1) nxt.run_lo = vcode;
                    if (nxt.run_len > nxt.best_len) begin
                        nxt.best_len = nxt.run_len;
                        nxt.vlo      = nxt.run_lo;
                        nxt.vhi      = vcode;
                        nxt.vdly     = dcode;
                    end
                end else begin
                    nxt.run_len = '0;
                end
                if (vcode == 7'd127) nxt.run_len = '0;
                lane_a = (nxt.best_len == 0);
                lane_b = (nxt.vlo == 7'd0) || (nxt.vhi == 7'd127);
            end

            // bisection of the window edges
            VREF_LOW:
                if (upd_entry) begin
                    nxt.bis_pass = cur.vlo;
                    nxt.bis_fail = cur.vlo - vstep;
                    nxt.vref     = mid(cur.vlo, cur.vlo - vstep);
                    nxt.dly      = cur.vdly;
                end else begin
                    nxt.bis_pass = bp;
                    nxt.bis_fail = bf;
                    nxt.vlo      = bp;
                    nxt.vref     = mid(bp, bf);
                    lane_ok      = close(bp, bf);
                end

            VREF_HIGH:
                if (upd_entry) begin
                    nxt.bis_pass = cur.vhi;
                    nxt.bis_fail = (8'(cur.vhi) + 8'(vstep) > 8'd127) ? 7'd127 : cur.vhi + vstep;
                    nxt.vref     = mid(nxt.bis_pass, nxt.bis_fail);
                end else begin
                    nxt.bis_pass = bp;
                    nxt.bis_fail = bf;
                    nxt.vhi      = bp;
                    nxt.vref     = mid(bp, bf);
                    lane_ok      = close(bp, bf);
                end

            // first closed delay window with room for drift
            CENTRE:
                if (upd_entry) begin
                    nxt.vref       = 7'((8'(cur.vlo) + 8'(cur.vhi) + 8'd1) >> 1);
                    nxt.seen_fail  = 1'b0;
                    nxt.in_run     = 1'b0;
                    nxt.after_fail = 1'b0;
                    nxt.chosen     = 1'b0;
                    nxt.bounded    = 1'b0;
                end else begin
                    if (pass) begin
                        if (!cur.in_run) begin
                            nxt.in_run     = 1'b1;
                            nxt.run_lo     = dcode;
                            nxt.after_fail = cur.seen_fail;
                        end
                    end else begin
                        if (closes) nxt.bounded = 1'b1;
                        if (closes && room_ok && !cur.chosen) begin
                            nxt.chosen   = 1'b1;
                            nxt.dlo      = cur.run_lo;
                            nxt.dhi      = dcode - 7'd1;
                            nxt.dly      = centre;
                            nxt.dly_live = centre;
                        end
                        nxt.in_run    = 1'b0;
                        nxt.seen_fail = 1'b1;
                    end
                    lane_ok = nxt.chosen;
                    lane_a  = !nxt.chosen && !nxt.bounded;
                    lane_b  = !nxt.chosen && nxt.bounded;
                end

            FRAME_CUT:
                if (upd_entry) begin
                    nxt.found = 1'b0;
                end else begin
                    if (pass && !cur.found) begin
                        nxt.found = 1'b1;
                        nxt.rot   = cut;
                    end
                    lane_ok = nxt.found;
                end

            // the zeros burst leads the train, so its first bit gives the word latency
            FRAME_MARK: begin
                nxt.lat = 6'(zero_cycle_of[upd_lane]
                            + ((zero_bit_of[upd_lane] >= start_of[upd_lane]) ? 6'd1 : 6'd0));
                lane_ok = zero_seen[upd_lane] && marker_found[upd_lane];
            end

            FRAME_CHECK:
                lane_ok = pass;

            // probes that would leave the code range stop at its end
            TRACK_MINUS:
                if (upd_entry) begin
                    nxt.dly = (cur.dly_live < track_k) ? 7'd0 : cur.dly_live - track_k;
                end else begin
                    nxt.minus_pass = pass;
                    nxt.dly        = (8'(cur.dly_live) + 8'(track_k) > 8'd127) ? 7'd127 : cur.dly_live + track_k;
                end

            TRACK_PLUS: begin
                if (!dly_ovr_en[upd_lane]) nxt.dly_live = target;
                nxt.dly = nxt.dly_live;
                lane_a  = !dly_ovr_en[upd_lane] && (target != cur.dly_live)
                       && (target == 7'd0 || target == 7'd127);
            end

            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int l = 0; l < LANES; l++) lanes[l] <= LANE_RESET;
            upd_busy <= 1'b0;
            upd_done <= 1'b0;
            upd_lane <= '0;
            ok_mask  <= '0;
            a_mask   <= '0;
            b_mask   <= '0;
            lat_hi   <= '0;
            lat_lo   <= '0;
        end else begin
            upd_done <= 1'b0;
            if (upd_go) begin
                upd_busy <= 1'b1;
                upd_lane <= '0;
                lat_hi   <= '0;
                lat_lo   <= '1;
            end else if (upd_busy) begin
                lanes[upd_lane]   <= nxt;
                ok_mask[upd_lane] <= lane_ok;
                a_mask[upd_lane]  <= lane_a;
                b_mask[upd_lane]  <= lane_b;
                if (nxt.lat > lat_hi) lat_hi <= nxt.lat;
                if (nxt.lat < lat_lo) lat_lo <= nxt.lat;
                if (upd_lane == 3'(LANES - 1)) begin
                    upd_busy <= 1'b0;
                    upd_done <= 1'b1;
                end else begin
                    upd_lane <= upd_lane + 3'd1;
                end
            end
        end

    // main sequence
    logic [31:0] timer;
    logic [2:0]  beat_sync;
    logic [2:0]  beats;
    logic [4:0]  hold;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= IDLE;
            last_step     <= '0;
            t_go          <= 1'b0;
            t_len         <= 7'd12;
            t_end         <= '0;
            t_wide        <= 1'b0;
            t_check       <= CHECK_NONE;
            t_pattern     <= PRBS7;
            upd_go        <= 1'b0;
            upd_entry     <= 1'b0;
            done_r        <= 1'b0;
            fail          <= 1'b0;
            cause         <= '0;
            fail_lanes    <= '0;
            zq_open_flag  <= 1'b0;
            zq_start      <= 1'b0;
            rst_b         <= 1'b0;
            rx_en         <= 1'b0;
            step_count    <= '0;
            timer         <= '0;
            vcode         <= '0;
            dcode         <= '0;
            cut           <= '0;
            beat_sync     <= '0;
            beats         <= '0;
            hold          <= '0;
        end else begin
            t_go      <= 1'b0;
            upd_go    <= 1'b0;
            zq_start  <= 1'b0;
            last_step <= step;
            beat_sync <= {beat_sync[1:0], txclk_beat};

            if (t_go)
                t_end <= t_wide ? 10'(lead_next) + 10'(gate_window)
                                : 10'(lead_next) + 10'(arrival_max) + 10'(t_len) + 10'd4;

            if (step == 4'd0 || step == 4'd9 || step == 4'd15 || step != last_step)
                step_count <= '0;
            else if (step_count != '1)
                step_count <= step_count + 20'd1;

            if (start && (state == IDLE || state == READY || state == FAILED)) begin
                state        <= RESET;
                upd_go       <= 1'b1;
                upd_entry    <= 1'b1;
                done_r       <= 1'b0;
                fail         <= 1'b0;
                cause        <= '0;
                fail_lanes   <= '0;
                zq_open_flag <= 1'b0;
                rst_b        <= 1'b0;
                rx_en        <= 1'b0;
            end else if (step_has_limit && step_count >= step_limit && state != FAILED) begin
                state <= FAILED;
                fail  <= 1'b1;
                cause <= step_timeout_cause;
            end else begin
                case (state)
                    IDLE: ;

                    RESET:
                        if (upd_done) begin
                            state <= CLK_RUN;
                            rst_b <= 1'b1;
                            beats <= '0;
                        end

                    // txclk runs only while its dividers are released
                    CLK_RUN:
                        if (beat_sync[2] != beat_sync[1]) begin
                            if (beats == 3'd3) begin
                                state <= CLK_HOLD;
                                rst_b <= 1'b0;
                                hold  <= 5'd16;
                            end else begin
                                beats <= beats + 3'd1;
                            end
                        end

                    CLK_HOLD:
                        if (hold != 0) begin
                            hold <= hold - 5'd1;
                        end else begin
                            rst_b    <= 1'b1;
                            rx_en    <= 1'b1;
                            state    <= ZQ_RUN;
                            zq_start <= 1'b1;
                        end

                    ZQ_RUN, PER_ZQ:
                        if (zq_done) begin
                            if (zq_open) begin
                                state        <= FAILED;
                                fail         <= 1'b1;
                                cause        <= CAUSE_ZQ_OPEN;
                                zq_open_flag <= 1'b1;
                            end else if (|{zq_pu_end, zq_pd_end}) begin
                                state <= FAILED;
                                fail  <= 1'b1;
                                cause <= zq_pu_end[1] ? CAUSE_ZQ_PU_WEAK
                                       : zq_pu_end[0] ? CAUSE_ZQ_PU_STRONG
                                       : zq_pd_end[1] ? CAUSE_ZQ_PD_WEAK : CAUSE_ZQ_PD_STRONG;
                            end else if (state == ZQ_RUN) begin
                                state <= ZQ_LIVE;
                            end else if (tracking_en) begin
                                state <= PER_QUIET;
                            end else begin
                                state <= READY;
                            end
                        end

                    ZQ_LIVE:
                        if (zq_settled) begin
                            state         <= GATE_ONES;
                            t_go          <= 1'b1;
                            t_wide        <= 1'b1;
                            t_len         <= bursts;
                            t_check       <= CHECK_NONE;
                            t_pattern     <= ONES;
                        end

                    GATE_ONES:
                        if (t_done) begin
                            if (&ones_seen) begin
                                state         <= GATE_ZEROS;
                                t_go          <= 1'b1;
                                t_check       <= CHECK_NONE;
                                t_pattern     <= ZEROS;
                            end else begin
                                state      <= FAILED;
                                fail       <= 1'b1;
                                cause      <= CAUSE_GATE;
                                fail_lanes <= ~ones_seen;
                            end
                        end

                    GATE_ZEROS:
                        if (t_done) begin
                            t_wide <= 1'b0;
                            if (&zero_seen) begin
                                state         <= VREF_SWEEP;
                                vcode         <= '0;
                                dcode         <= '0;
                                t_go          <= 1'b1;
                                t_check       <= CHECK_ENTRY;
                                t_pattern     <= PRBS7;
                            end else begin
                                state      <= FAILED;
                                fail       <= 1'b1;
                                cause      <= CAUSE_GATE;
                                fail_lanes <= ~zero_seen;
                            end
                        end

                    VREF_SWEEP:
                        if (t_done) begin
                            upd_go    <= 1'b1;
                            upd_entry <= 1'b0;
                        end else if (upd_done) begin
                            if (vcode != 7'd127) begin
                                vcode <= (8'(vcode) + 8'(vstep) > 8'd127) ? 7'd127 : vcode + vstep;
                                t_go  <= 1'b1;
                            end else if (!vref_last) begin
                                vcode <= '0;
                                dcode <= dcode + spacing;
                                t_go  <= 1'b1;
                            end else if (|a_mask) begin
                                state      <= FAILED;
                                fail       <= 1'b1;
                                cause      <= CAUSE_VREF_NONE;
                                fail_lanes <= a_mask;
                            end else if (|b_mask) begin
                                state      <= FAILED;
                                fail       <= 1'b1;
                                cause      <= CAUSE_VREF_RANGE;
                                fail_lanes <= b_mask;
                            end else begin
                                state     <= VREF_LOW;
                                upd_go    <= 1'b1;
                                upd_entry <= 1'b1;
                            end
                        end

                    VREF_LOW, VREF_HIGH:
                        if (t_done) begin
                            upd_go    <= 1'b1;
                            upd_entry <= 1'b0;
                        end else if (upd_done) begin
                            if (upd_entry || !(&ok_mask)) begin
                                t_go <= 1'b1;
                            end else if (state == VREF_LOW) begin
                                state     <= VREF_HIGH;
                                upd_go    <= 1'b1;
                                upd_entry <= 1'b1;
                            end else begin
                                state     <= CENTRE;
                                dcode     <= '0;
                                upd_go    <= 1'b1;
                                upd_entry <= 1'b1;
                            end
                        end

                    CENTRE:
                        if (t_done) begin
                            upd_go    <= 1'b1;
                            upd_entry <= 1'b0;
                        end else if (upd_done) begin
                            if (upd_entry) begin
                                t_go <= 1'b1;
                            end else if (&ok_mask) begin
                                state     <= FRAME_CUT;
                                cut       <= '0;
                                upd_go    <= 1'b1;
                                upd_entry <= 1'b1;
                            end else if (dcode == 7'd127) begin
                                state      <= FAILED;
                                fail       <= 1'b1;
                                fail_lanes <= ~ok_mask;
                                cause      <= |a_mask ? CAUSE_CENTRE_NONE : CAUSE_CENTRE_RANGE;
                            end else begin
                                dcode <= dcode + 7'd1;
                                t_go  <= 1'b1;
                            end
                        end

                    FRAME_CUT:
                        if (t_done) begin
                            upd_go    <= 1'b1;
                            upd_entry <= 1'b0;
                        end else if (upd_done) begin
                            if (upd_entry) begin
                                t_go          <= 1'b1;
                                t_len         <= bursts;
                                t_check       <= CHECK_WORD;
                                t_pattern     <= PRBS7;
                            end else if (&ok_mask) begin
                                state         <= FRAME_MARK;
                                t_go          <= 1'b1;
                                t_len         <= bursts + 7'd16;
                                t_check       <= CHECK_MARKER;
                                t_pattern     <= MARKER;
                            end else if (cut == 3'd7) begin
                                state      <= FAILED;
                                fail       <= 1'b1;
                                cause      <= CAUSE_FRAME;
                                fail_lanes <= ~ok_mask;
                            end else begin
                                cut  <= cut + 3'd1;
                                t_go <= 1'b1;
                            end
                        end

                    FRAME_MARK:
                        if (t_done) begin
                            upd_go    <= 1'b1;
                            upd_entry <= 1'b0;
                        end else if (upd_done) begin
                            t_len     <= bursts;
                            t_pattern <= PRBS7;
                            t_check   <= CHECK_NONE;
                            if (&ok_mask && lat_hi - lat_lo <= 6'd2) begin
                                state  <= READY;
                                done_r <= 1'b1;
                                timer  <= '0;
                            end else begin
                                state      <= FAILED;
                                fail       <= 1'b1;
                                cause      <= CAUSE_FRAME;
                                fail_lanes <= &ok_mask ? {LANES{1'b1}} : ~ok_mask;
                            end
                        end

                    READY:
                        if (!periodic_en || timer_period == 0) begin
                            timer <= '0;
                        end else if (timer >= timer_period - 32'd1) begin
                            timer    <= '0;
                            state    <= PER_ZQ;
                            zq_start <= 1'b1;
                        end else begin
                            timer <= timer + 32'd1;
                        end

                    // host and traffic reads leave the ring holding data, so a short train
                    // of ones fills it before the probes
                    PER_QUIET:
                        if (bus_quiet) begin
                            state     <= PER_FLUSH;
                            t_go      <= 1'b1;
                            t_len     <= 7'd2;
                            t_pattern <= ONES;
                            t_check   <= CHECK_NONE;
                        end

                    PER_FLUSH:
                        if (t_done) begin
                            state     <= TRACK_MINUS;
                            upd_go    <= 1'b1;
                            upd_entry <= 1'b1;
                        end

                    TRACK_MINUS:
                        if (t_done) begin
                            upd_go    <= 1'b1;
                            upd_entry <= 1'b0;
                        end else if (upd_done) begin
                            if (upd_entry) begin
                                t_go          <= 1'b1;
                                t_len         <= bursts;
                                t_check       <= CHECK_ENTRY;
                                t_pattern     <= PRBS7;
                            end else begin
                                state <= TRACK_PLUS;
                                t_go  <= 1'b1;
                            end
                        end

                    TRACK_PLUS:
                        if (t_done) begin
                            upd_go    <= 1'b1;
                            upd_entry <= 1'b0;
                        end else if (upd_done) begin
                            if (|a_mask) begin
                                state      <= FAILED;
                                fail       <= 1'b1;
                                cause      <= CAUSE_TRACK_RANGE;
                                fail_lanes <= a_mask;
                            end else begin
                                state   <= FRAME_CHECK;
                                t_go    <= 1'b1;
                                t_check <= CHECK_WORD;
                            end
                        end

                    // drift can move a ring write across the capture edge, so the word path
                    // is checked after every tracking run and framed again if it fails
                    FRAME_CHECK:
                        if (t_done) begin
                            upd_go    <= 1'b1;
                            upd_entry <= 1'b0;
                        end else if (upd_done) begin
                            if (&ok_mask) begin
                                state <= READY;
                            end else begin
                                state     <= FRAME_CUT;
                                cut       <= '0;
                                upd_go    <= 1'b1;
                                upd_entry <= 1'b1;
                            end
                        end

                    FAILED: ;

                    default: state <= IDLE;
                endcase
            end
        end

    assign done     = done_r && !fail;
    assign zq_stop  = (state == FAILED);
    assign busy     = !(state == IDLE || state == READY || state == FAILED);
    assign owns_bus = busy && state != PER_ZQ;

    always_comb begin
        arrival_max  = '0;
        read_latency = '0;
        for (int l = 0; l < LANES; l++) begin
            if (arrival[6*l +: 6] > arrival_max)  arrival_max  = arrival[6*l +: 6];
            if (latency[6*l +: 6] > read_latency) read_latency = latency[6*l +: 6];
        end
    end

    // per-lane work during a train
    for (genvar l = 0; l < LANES; l++) begin : lane
        logic [15:0] lane_stream;
        logic        any_zero, entry_window, word_window;
        logic [8:0]  base;
        // icarus cannot select a field of an unpacked array element, so each lane is copied
        // out whole and only its codes and windows are read here.
        /* verilator lint_off UNUSEDSIGNAL */
        lane_t       mine;
        /* verilator lint_on UNUSEDSIGNAL */

        assign mine = lanes[l];

        assign lane_stream      = stream[16*l +: 16];
        assign any_zero         = (lane_stream != 16'hffff);
        assign pass_bits[l]     = !failed[l];
        assign zero_cycle_of[l] = zero_cycle[6*l +: 6];
        assign zero_bit_of[l]   = zero_bit[4*l +: 4];
        assign start_of[l]      = start_ovr_en[l] ? start_ovr[4*l +: 4] : start_r[4*l +: 4];

        // checks cover only the laps that hold pattern bits and, for the ring entries, the
        // seven laps before them
        assign base         = 9'(arr_r[6*l +: 6]);
        assign entry_window = t_cmd_phase && (t_rel >= base + 9'd6) && (t_rel + 9'd4 <= base + 9'(t_len));
        assign word_window  = t_cmd_phase && (t_rel >= base + 9'd4) && (t_rel + 9'd4 <= base + 9'(t_len));
        assign entry_check[l] = entry_window && (t_check == CHECK_ENTRY);
        assign word_check[l]  = word_window && (t_check == CHECK_WORD);

        // the gate step holds the gate open until the lane has seen its first strobe edge
        assign gate_hold[l] = t_busy && t_wide && (state == GATE_ONES || !zero_seen[l]);

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) begin
                ones_seen[l]          <= 1'b0;
                zero_seen[l]          <= 1'b0;
                marker_found[l]       <= 1'b0;
                edge_r[10*l +: 10]    <= '0;
                edge_seen[10*l +: 10] <= '0;
                zero_cycle[6*l +: 6]  <= '0;
                zero_bit[4*l +: 4]    <= '0;
                start_r[4*l +: 4]     <= '0;
                arr_r[6*l +: 6]       <= '0;
            end else begin
                if (t_go) begin
                    ones_seen[l]    <= 1'b0;
                    zero_seen[l]    <= 1'b0;
                    marker_found[l] <= 1'b0;
                end else if (t_cmd_phase) begin
                    if (lane_stream == 16'hffff) ones_seen[l] <= 1'b1;

                    // first strobe edge of the train, placed within 125 ps by the count of
                    // entries written before each capture
                    if (ones_seen[l] && !zero_seen[l] && any_zero) begin
                        zero_seen[l]         <= 1'b1;
                        zero_cycle[6*l +: 6] <= (t_rel > 9'd63) ? 6'd63 : t_rel[5:0];
                        arr_r[6*l +: 6]      <= (t_rel > 9'd63) ? 6'd63 : t_rel[5:0];
                        edge_seen[10*l +: 10] <= edge_of((t_rel > 9'd63) ? 6'd63 : t_rel[5:0], lane_stream);
                        if (state != VREF_SWEEP)
                            edge_r[10*l +: 10] <= edge_of((t_rel > 9'd63) ? 6'd63 : t_rel[5:0], lane_stream);
                        for (int b = 15; b >= 0; b--)
                            if (!lane_stream[b]) zero_bit[4*l +: 4] <= 4'(b);
                    end

                    if (t_check == CHECK_MARKER && word_window && !marker_found[l]
                        && word[16*l +: 16] == marker_rot) begin
                        marker_found[l]   <= 1'b1;
                        start_r[4*l +: 4] <= t_rel[3:0];
                    end
                end
                // A VrefDQ point outside the eye can read the zeros burst as ones and show a later
                // zero, which would open the gate late and leave its count of eight out of step with
                // the bursts. The sweep therefore moves the gate only on trains that passed.
                if (t_done && state == VREF_SWEEP && zero_seen[l] && !failed[l])
                    edge_r[10*l +: 10] <= edge_seen[10*l +: 10];
                if (state == RESET) begin
                    start_r[4*l +: 4] <= '0;
                    arr_r[6*l +: 6]   <= '0;
                    edge_r[10*l +: 10] <= '0;
                end
            end

        // codes on the slice
        always_comb begin
            if (vref_ovr_en[l] && !vref_sweep) vref_code[7*l +: 7] = vref_ovr[7*l +: 7];
            else if (state == VREF_SWEEP)      vref_code[7*l +: 7] = vcode;
            else                               vref_code[7*l +: 7] = mine.vref;

            if (dly_ovr_en[l] && !dly_sweep)                dly_code[7*l +: 7] = dly_ovr[7*l +: 7];
            else if (state == VREF_SWEEP || state == CENTRE) dly_code[7*l +: 7] = dcode;
            else                                             dly_code[7*l +: 7] = mine.dly;

            if (rot_ovr_en[l] && !frame_sweep)               rotation[3*l +: 3] = rot_ovr[3*l +: 3];
            else if (state == FRAME_CUT && !mine.found)  rotation[3*l +: 3] = cut;
            else                                             rotation[3*l +: 3] = mine.rot;

            if (start_ovr_en[l] && !frame_sweep)                word_start[4*l +: 4] = start_ovr[4*l +: 4];
            else if (state == FRAME_CUT || state == FRAME_MARK) word_start[4*l +: 4] = 4'd0;
            else                                                word_start[4*l +: 4] = start_r[4*l +: 4];

            latency[6*l +: 6] = (lat_ovr_en[l] && !frame_sweep) ? lat_ovr[6*l +: 6] : mine.lat;
            arrival[6*l +: 6] = (arr_ovr_en[l] && !gate_sweep) ? arr_ovr[6*l +: 6] : arr_r[6*l +: 6];
            first_edge[10*l +: 10] = (edge_ovr_en[l] && !gate_sweep) ? edge_ovr[10*l +: 10] : edge_r[10*l +: 10];
        end

        assign vref_lo[7*l +: 7]  = mine.vlo;
        assign vref_hi[7*l +: 7]  = mine.vhi;
        assign vref_dly[7*l +: 7] = mine.vdly;
        assign dly_lo[7*l +: 7]   = mine.dlo;
        assign dly_hi[7*l +: 7]   = mine.dhi;
        assign track_offsets[7*l +: 7] = probe_offset(mine.dlo, mine.dhi);
    end

endmodule
