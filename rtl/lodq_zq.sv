`timescale 1ps/1fs

module lodq_zq (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       start,
    input  logic       stop,
    input  logic [7:0] settle,
    input  logic       zq_out,
    input  logic       quiet,

    output logic       zq_en,
    output logic       zq_sel,
    output logic       zq_swap,
    output logic [4:0] zq_pu_try,
    output logic [4:0] zq_pd_try,

    output logic [4:0] pu_code,
    output logic [4:0] pd_code,
    output logic [4:0] pu_target,
    output logic [4:0] pd_target,
    output logic [4:0] pu_plain,
    output logic [4:0] pu_swapped,
    output logic [4:0] pd_plain,
    output logic [4:0] pd_swapped,

    output logic       busy,
    output logic       down_step,
    output logic       done,
    output logic       open,
    output logic [1:0] pu_end,
    output logic [1:0] pd_end,
    output logic       settled
);

    typedef enum logic [1:0] {IDLE, TRIAL, SAMPLE} state_t;

    state_t     state;
    logic [1:0] out_sync;
    logic [7:0] wait_count;
    logic [2:0] bit_index;
    logic [4:0] code, trial;
    logic       first_seen, first_value;
    logic       probe, probe_high;
    logic       keep;
    logic [4:0] result;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) out_sync <= '0;
        else        out_sync <= {out_sync[0], zq_out};

    // pull-up keeps a bit while the node is below VDDQ/2, pull-down while above
    assign trial  = code | (5'd1 << bit_index);
    assign keep   = zq_sel ? out_sync[1] : !out_sync[1];
    assign result = keep ? trial : code;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            zq_en       <= 1'b0;
            zq_sel      <= 1'b0;
            zq_swap     <= 1'b0;
            zq_pu_try   <= 5'd16;
            zq_pd_try   <= 5'd16;
            pu_target   <= 5'd16;
            pd_target   <= 5'd16;
            pu_plain    <= '0;
            pu_swapped  <= '0;
            pd_plain    <= '0;
            pd_swapped  <= '0;
            wait_count  <= '0;
            bit_index   <= '0;
            code        <= '0;
            first_seen  <= 1'b0;
            first_value <= 1'b0;
            probe       <= 1'b0;
            probe_high  <= 1'b0;
            done        <= 1'b0;
            open        <= 1'b0;
            pu_end      <= '0;
            pd_end      <= '0;
        end else begin
            done   <= 1'b0;
            open   <= 1'b0;
            pu_end <= '0;
            pd_end <= '0;

            // a search left behind by a time-out ends here, so its result never reaches a later start
            if (stop) begin
                state   <= IDLE;
                zq_en   <= 1'b0;
                zq_sel  <= 1'b0;
                zq_swap <= 1'b0;
                probe   <= 1'b0;
            end else if (start) begin
                state      <= TRIAL;
                zq_en      <= 1'b1;
                zq_sel     <= 1'b0;
                zq_swap    <= 1'b0;
                probe      <= 1'b0;
                code       <= '0;
                bit_index  <= 3'd4;
                zq_pu_try  <= 5'd16;
                wait_count <= settle;
            end else case (state)
                IDLE: ;

                TRIAL:
                    if (wait_count != 0) begin
                        wait_count <= wait_count - 8'd1;
                    end else begin
                        state      <= SAMPLE;
                        first_seen <= 1'b0;
                    end

                // a decision counts only when two samples in a row agree
                SAMPLE:
                    if (!first_seen || first_value != out_sync[1]) begin
                        first_seen  <= 1'b1;
                        first_value <= out_sync[1];
                    end else begin
                        first_seen <= 1'b0;
                        if (probe) begin
                            // code 0 is weaker than 240 ohm, so only an open pad stays high there both ways
                            if (!zq_swap) begin
                                probe_high <= out_sync[1];
                                zq_swap    <= 1'b1;
                                wait_count <= settle;
                                state      <= TRIAL;
                            end else begin
                                state   <= IDLE;
                                zq_en   <= 1'b0;
                                zq_swap <= 1'b0;
                                probe   <= 1'b0;
                                done    <= 1'b1;
                                if (probe_high && out_sync[1]) open <= 1'b1;
                                else                          pu_end <= 2'b01;
                            end
                        end else if (bit_index != 0) begin
                            code       <= result;
                            bit_index  <= bit_index - 3'd1;
                            state      <= TRIAL;
                            wait_count <= settle;
                            if (zq_sel) zq_pd_try <= result | (5'd1 << (bit_index - 3'd1));
                            else        zq_pu_try <= result | (5'd1 << (bit_index - 3'd1));
                        end else begin
                            code       <= '0;
                            bit_index  <= 3'd4;
                            wait_count <= settle;
                            state      <= TRIAL;
                            if (!zq_swap) begin
                                zq_swap <= 1'b1;
                                if (zq_sel) begin
                                    pd_plain  <= result;
                                    zq_pd_try <= 5'd16;
                                end else begin
                                    pu_plain  <= result;
                                    zq_pu_try <= 5'd16;
                                end
                            end else if (!zq_sel) begin
                                pu_swapped <= result;
                                zq_swap    <= 1'b0;
                                if (result == pu_plain && result == 5'd0) begin
                                    probe     <= 1'b1;
                                    zq_pu_try <= 5'd0;
                                end else if (result == pu_plain && result == 5'd31) begin
                                    state  <= IDLE;
                                    zq_en  <= 1'b0;
                                    done   <= 1'b1;
                                    pu_end <= 2'b10;
                                end else begin
                                    zq_sel    <= 1'b1;
                                    zq_pu_try <= 5'((6'(pu_plain) + 6'(result) + 6'd1) >> 1);
                                    zq_pd_try <= 5'd16;
                                end
                            end else begin
                                pd_swapped <= result;
                                state      <= IDLE;
                                zq_en      <= 1'b0;
                                zq_swap    <= 1'b0;
                                zq_sel     <= 1'b0;
                                done       <= 1'b1;
                                if (result == pd_plain && result == 5'd0) begin
                                    pd_end <= 2'b01;
                                end else if (result == pd_plain && result == 5'd31) begin
                                    pd_end <= 2'b10;
                                end else begin
                                    pu_target <= zq_pu_try;
                                    pd_target <= 5'((6'(pd_plain) + 6'(result) + 6'd1) >> 1);
                                end
                            end
                        end
                    end

                default: state <= IDLE;
            endcase
        end

    assign busy     = (state != IDLE);
    assign down_step = zq_sel;

    // live legs follow the targets one code at a time, never under a burst
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pu_code <= 5'd16;
            pd_code <= 5'd16;
        end else if (quiet) begin
            if (pu_code < pu_target)      pu_code <= pu_code + 5'd1;
            else if (pu_code > pu_target) pu_code <= pu_code - 5'd1;
            if (pd_code < pd_target)      pd_code <= pd_code + 5'd1;
            else if (pd_code > pd_target) pd_code <= pd_code - 5'd1;
        end

    assign settled = (pu_code == pu_target) && (pd_code == pd_target);

endmodule
