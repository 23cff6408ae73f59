`timescale 1ps/1fs

module lodq_regs #(
    parameter int LANES = 8
) (
    input  logic                clk,
    input  logic                rst_n,

    input  logic [7:0]          reg_addr,
    input  logic [31:0]         reg_wdata,
    input  logic                reg_write,
    output logic [31:0]         reg_rdata,

    output logic                start,
    output logic                periodic_en,
    output logic                tracking_en,
    output logic                traffic,
    output logic                drv48,
    output logic                odt120,
    output logic                near_edge,
    output logic                clear_errors,
    output logic [31:0]         timer_period,
    output logic [6:0]          track_offset,
    output logic [6:0]          drift_room,
    output logic [6:0]          vref_dly_spacing,
    output logic [6:0]          vref_step,
    output logic [7:0]          zq_settle,
    output logic [5:0]          train_bursts,
    output logic [7:0]          vref_dwell,
    output logic [5:0]          dram_latency,
    output logic [15:0]         marker,
    output logic [20*7-1:0]     timeouts,

    output logic [LANES-1:0]    vref_ovr_en,
    output logic [LANES-1:0]    dly_ovr_en,
    output logic [LANES-1:0]    rot_ovr_en,
    output logic [LANES-1:0]    start_ovr_en,
    output logic [LANES-1:0]    lat_ovr_en,
    output logic [LANES-1:0]    arr_ovr_en,
    output logic [7*LANES-1:0]  vref_ovr,
    output logic [7*LANES-1:0]  dly_ovr,
    output logic [3*LANES-1:0]  rot_ovr,
    output logic [4*LANES-1:0]  start_ovr,
    output logic [6*LANES-1:0]  lat_ovr,
    output logic [6*LANES-1:0]  arr_ovr,
    output logic [LANES-1:0]    edge_ovr_en,
    output logic [10*LANES-1:0] edge_ovr,

    input  logic                busy,
    input  logic                done,
    input  logic                fail,
    input  logic [4:0]          cause,
    input  logic [3:0]          step,
    input  logic [LANES-1:0]    fail_lanes,
    input  logic                zq_open_flag,
    input  logic [4:0]          pu_code,
    input  logic [4:0]          pd_code,
    input  logic [4:0]          pu_target,
    input  logic [4:0]          pd_target,
    input  logic [4:0]          pu_plain,
    input  logic [4:0]          pu_swapped,
    input  logic [4:0]          pd_plain,
    input  logic [4:0]          pd_swapped,
    input  logic [5:0]          host_latency,
    input  logic [15:0]         traffic_writes,
    input  logic [15:0]         traffic_reads,
    input  logic [7*LANES-1:0]  vref_code,
    input  logic [7*LANES-1:0]  dly_code,
    input  logic [3*LANES-1:0]  rotation,
    input  logic [4*LANES-1:0]  word_start,
    input  logic [6*LANES-1:0]  latency,
    input  logic [6*LANES-1:0]  arrival,
    input  logic [10*LANES-1:0] first_edge,
    input  logic [7*LANES-1:0]  vref_lo,
    input  logic [7*LANES-1:0]  vref_hi,
    input  logic [7*LANES-1:0]  vref_dly,
    input  logic [7*LANES-1:0]  dly_lo,
    input  logic [7*LANES-1:0]  dly_hi,
    input  logic [7*LANES-1:0]  track_offsets,
    input  logic [LANES-1:0]    failed,
    input  logic [16*LANES-1:0] traffic_errors
);

    localparam logic [7:0] CONTROL  = 8'h00;
    localparam logic [7:0] STATUS   = 8'h01;
    localparam logic [7:0] ZQ_LIVE  = 8'h02;
    localparam logic [7:0] ZQ_FOUND = 8'h03;
    localparam logic [7:0] PERIOD   = 8'h04;
    localparam logic [7:0] TRAINING = 8'h05;
    localparam logic [7:0] READS    = 8'h06;
    localparam logic [7:0] MARK     = 8'h07;
    localparam logic [7:0] LATENCY  = 8'h08;
    localparam logic [7:0] TRAFFIC  = 8'h09;
    localparam logic [7:0] DRAM     = 8'h0a;
    localparam logic [7:0] TIMEOUT  = 8'h10;
    localparam logic [7:0] LANE     = 8'h40;

    localparam logic [20*7-1:0] TIMEOUT_RESET = {
        20'd4000, 20'd8000, 20'd40000, 20'd200000, 20'd64, 20'd4096, 20'd1024
    };

    logic [2:0] lane_reg;
    logic [2:0] lane_index;
    logic       lane_hit;

    assign lane_hit   = ((reg_addr & 8'hc0) == LANE);
    assign lane_index = reg_addr[5:3];
    assign lane_reg   = reg_addr[2:0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start            <= 1'b0;
            clear_errors     <= 1'b0;
            periodic_en      <= 1'b0;
            tracking_en      <= 1'b0;
            traffic          <= 1'b0;
            drv48            <= 1'b0;
            odt120           <= 1'b0;
            near_edge        <= 1'b0;
            timer_period     <= 32'd100_000_000;
            track_offset     <= 7'd0;
            drift_room       <= 7'd8;
            vref_dly_spacing <= 7'd8;
            vref_step        <= 7'd8;
            zq_settle        <= 8'd8;
            train_bursts     <= 6'd16;
            vref_dwell       <= 8'd32;
            dram_latency     <= 6'd8;
            marker           <= 16'h0f35;
            timeouts         <= TIMEOUT_RESET;
        end else begin
            start        <= 1'b0;
            clear_errors <= 1'b0;
            if (reg_write) begin
                case (reg_addr)
                    CONTROL: begin
                        start        <= reg_wdata[0];
                        periodic_en  <= reg_wdata[1];
                        tracking_en  <= reg_wdata[2];
                        traffic      <= reg_wdata[3];
                        drv48        <= reg_wdata[4];
                        odt120       <= reg_wdata[5];
                        clear_errors <= reg_wdata[8];
                        near_edge    <= reg_wdata[9];
                    end
                    PERIOD:   timer_period <= reg_wdata;
                    TRAINING: begin
                        track_offset     <= reg_wdata[6:0];
                        drift_room       <= reg_wdata[14:8];
                        vref_dly_spacing <= reg_wdata[22:16];
                        vref_step        <= reg_wdata[30:24];
                    end
                    READS: begin
                        zq_settle    <= reg_wdata[7:0];
                        train_bursts <= reg_wdata[13:8];
                        vref_dwell   <= reg_wdata[23:16];
                    end
                    MARK: marker <= reg_wdata[15:0];
                    DRAM: dram_latency <= reg_wdata[5:0];
                    default:
                        for (int i = 0; i < 7; i++)
                            if (reg_addr == TIMEOUT + 8'(i)) timeouts[20*i +: 20] <= reg_wdata[19:0];
                endcase
            end
        end

    // lane registers, eight addresses a lane
    logic [31:0] lane_word [LANES][6];

    for (genvar l = 0; l < LANES; l++) begin : lane
        logic hit;

        assign hit = reg_write && lane_hit && lane_index == 3'(l);

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) begin
                vref_ovr[7*l +: 7]  <= '0;
                vref_ovr_en[l]      <= 1'b0;
                dly_ovr[7*l +: 7]   <= '0;
                dly_ovr_en[l]       <= 1'b0;
                rot_ovr[3*l +: 3]   <= '0;
                rot_ovr_en[l]       <= 1'b0;
                start_ovr[4*l +: 4] <= '0;
                start_ovr_en[l]     <= 1'b0;
                lat_ovr[6*l +: 6]   <= '0;
                lat_ovr_en[l]       <= 1'b0;
                arr_ovr[6*l +: 6]   <= '0;
                arr_ovr_en[l]       <= 1'b0;
                edge_ovr[10*l +: 10] <= '0;
                edge_ovr_en[l]      <= 1'b0;
            end else if (hit && lane_reg == 3'd0) begin
                vref_ovr[7*l +: 7] <= reg_wdata[6:0];
                vref_ovr_en[l]     <= reg_wdata[7];
                dly_ovr[7*l +: 7]  <= reg_wdata[14:8];
                dly_ovr_en[l]      <= reg_wdata[15];
            end else if (hit && lane_reg == 3'd1) begin
                rot_ovr[3*l +: 3]   <= reg_wdata[2:0];
                rot_ovr_en[l]       <= reg_wdata[7];
                start_ovr[4*l +: 4] <= reg_wdata[11:8];
                start_ovr_en[l]     <= reg_wdata[15];
                lat_ovr[6*l +: 6]   <= reg_wdata[21:16];
                lat_ovr_en[l]       <= reg_wdata[23];
                arr_ovr[6*l +: 6]   <= reg_wdata[29:24];
                arr_ovr_en[l]       <= reg_wdata[31];
            end else if (hit && lane_reg == 3'd5) begin
                edge_ovr[10*l +: 10] <= reg_wdata[9:0];
                edge_ovr_en[l]       <= reg_wdata[15];
            end

        assign lane_word[l][0] = {16'd0, dly_ovr_en[l], dly_code[7*l +: 7], vref_ovr_en[l], vref_code[7*l +: 7]};
        assign lane_word[l][1] = {arr_ovr_en[l], 1'b0, arrival[6*l +: 6], lat_ovr_en[l], 1'b0, latency[6*l +: 6],
                                  start_ovr_en[l], 3'd0, word_start[4*l +: 4], rot_ovr_en[l], 4'd0, rotation[3*l +: 3]};
        assign lane_word[l][2] = {9'd0, vref_dly[7*l +: 7], 1'b0, vref_hi[7*l +: 7], 1'b0, vref_lo[7*l +: 7]};
        assign lane_word[l][3] = {9'd0, track_offsets[7*l +: 7], 1'b0, dly_hi[7*l +: 7], 1'b0, dly_lo[7*l +: 7]};
        assign lane_word[l][4] = {15'd0, failed[l], traffic_errors[16*l +: 16]};
        assign lane_word[l][5] = {16'd0, edge_ovr_en[l], 5'd0, first_edge[10*l +: 10]};
    end

    // reads give the value in use
    logic [31:0] read_value;

    always_comb begin
        read_value = '0;
        case (reg_addr)
            CONTROL:  read_value = {22'd0, near_edge, 3'd0, odt120, drv48, traffic, tracking_en, periodic_en, 1'b0};
            STATUS:   read_value = {3'd0, cause, 8'(fail_lanes), 3'd0, zq_open_flag, step,
                                    5'd0, fail, done, busy};
            ZQ_LIVE:  read_value = {3'd0, pd_target, 3'd0, pu_target, 3'd0, pd_code, 3'd0, pu_code};
            ZQ_FOUND: read_value = {3'd0, pd_swapped, 3'd0, pd_plain, 3'd0, pu_swapped, 3'd0, pu_plain};
            PERIOD:   read_value = timer_period;
            TRAINING: read_value = {1'b0, vref_step, 1'b0, vref_dly_spacing, 1'b0, drift_room,
                                    1'b0, track_offset};
            READS:    read_value = {8'd0, vref_dwell, 2'd0, train_bursts, zq_settle};
            MARK:     read_value = {16'd0, marker};
            LATENCY:  read_value = {26'd0, host_latency};
            TRAFFIC:  read_value = {traffic_reads, traffic_writes};
            DRAM:     read_value = {26'd0, dram_latency};
            default: begin
                for (int i = 0; i < 7; i++)
                    if (reg_addr == TIMEOUT + 8'(i)) read_value = {12'd0, timeouts[20*i +: 20]};
                if (lane_hit && lane_reg <= 3'd5)
                    read_value = lane_word[lane_index][lane_reg];
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reg_rdata <= '0;
        else        reg_rdata <= read_value;

endmodule
