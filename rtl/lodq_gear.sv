`timescale 1ps/1fs

module lodq_gear #(
    parameter int LANES = 8
) (
    input  logic                clk,
    input  logic                clk_capture,
    input  logic                txclk,
    input  logic                rst_n,

    input  logic                wr_push,
    input  logic [16*LANES-1:0] wr_word,
    output logic                wr_full,
    output logic [4*LANES-1:0]  txd,
    output logic                txclk_beat,

    input  logic [4*LANES-1:0]  rxd_even,
    input  logic [4*LANES-1:0]  rxd_odd,
    input  logic [3*LANES-1:0]  rotation,
    input  logic [4*LANES-1:0]  start,
    input  logic                near_edge,
    output logic [16*LANES-1:0] stream,
    output logic [16*LANES-1:0] word,
    output logic [16*LANES-1:0] host_word
);

    localparam int W = 16*LANES;

    // reset release in each domain
    logic [1:0] clk_rst_sync, tx_rst_sync, cap_rst_sync;
    logic       clk_rst_n, tx_rst_n, cap_rst_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) clk_rst_sync <= '0;
        else        clk_rst_sync <= {clk_rst_sync[0], 1'b1};

    always_ff @(posedge txclk or negedge rst_n)
        if (!rst_n) tx_rst_sync <= '0;
        else        tx_rst_sync <= {tx_rst_sync[0], 1'b1};

    always_ff @(posedge clk_capture or negedge rst_n)
        if (!rst_n) cap_rst_sync <= '0;
        else        cap_rst_sync <= {cap_rst_sync[0], 1'b1};

    assign clk_rst_n = clk_rst_sync[1];
    assign tx_rst_n  = tx_rst_sync[1];
    assign cap_rst_n = cap_rst_sync[1];

    // write fifo, clk to txclk
    // Eight entries hold a run of writes one word clock apart, which peaks at four words seen from the
    // word clock, and wr_full takes host_ready down should the clocks ever drift apart.
    localparam int DEPTH = 8;

    logic [W-1:0] fifo [DEPTH];
    logic [3:0]   wr_bin, wr_gray, rd_bin, rd_gray;
    logic [3:0]   wr_gray_tx1, wr_gray_tx, rd_gray_clk1, rd_gray_clk;
    logic         full, empty;

    function automatic logic [3:0] gray(input logic [3:0] b);
        return b ^ (b >> 1);
    endfunction

    assign full    = (wr_gray == {~rd_gray_clk[3:2], rd_gray_clk[1:0]});
    assign wr_full = full;

    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            wr_bin  <= '0;
            wr_gray <= '0;
        end else if (wr_push && !full) begin
            wr_bin  <= wr_bin + 4'd1;
            wr_gray <= gray(wr_bin + 4'd1);
        end

    always_ff @(posedge clk)
        if (wr_push && !full) fifo[wr_bin[2:0]] <= wr_word;

    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) {rd_gray_clk, rd_gray_clk1} <= '0;
        else        {rd_gray_clk, rd_gray_clk1} <= {rd_gray_clk1, rd_gray};

    always_ff @(posedge txclk or negedge tx_rst_n)
        if (!tx_rst_n) {wr_gray_tx, wr_gray_tx1} <= '0;
        else           {wr_gray_tx, wr_gray_tx1} <= {wr_gray_tx1, wr_gray};

    assign empty = (rd_gray == wr_gray_tx);

    // 16 to 4 gearbox, one word every four txclk cycles
    // a stream waits one word slot after the fifo is first seen non-empty, so that
    // every later word of the stream has crossed before its slot comes round.
    logic [1:0]         slot;
    logic               primed, sending;
    logic [W-1:0]       current;
    logic [3:0]         beat;
    logic [4*LANES-1:0] nibble [4];

    // nibbles wired apart, so that a txclk edge makes one selection and not a loop of eight,
    // which Icarus runs slowly
    for (genvar s = 0; s < 4; s++) begin : slot_nibble
        for (genvar l = 0; l < LANES; l++) begin : lane_nibble
            assign nibble[s][4*l +: 4] = current[16*l + 4*s +: 4];
        end
    end

    always_ff @(posedge txclk or negedge tx_rst_n)
        if (!tx_rst_n) begin
            slot    <= '0;
            primed  <= 1'b0;
            sending <= 1'b0;
            current <= '1;
            rd_bin  <= '0;
            rd_gray <= '0;
            txd     <= '1;
            beat    <= '0;
        end else begin
            slot <= slot + 2'd1;
            beat <= beat + 4'd1;
            txd  <= nibble[slot];
            if (slot == 2'd3) begin
                if (!empty && (primed || sending)) begin
                    current <= fifo[rd_bin[2:0]];
                    rd_bin  <= rd_bin + 4'd1;
                    rd_gray <= gray(rd_bin + 4'd1);
                    sending <= 1'b1;
                    primed  <= 1'b0;
                end else begin
                    current <= '1;
                    sending <= 1'b0;
                    primed  <= !empty;
                end
            end
        end

    assign txclk_beat = beat[3];

    // ring snapshots on both capture edges
    logic [8*LANES-1:0] ring, snap, snap_prev, fall, fall_prev, fall_old;

    for (genvar l = 0; l < LANES; l++) begin : lane_ring
        for (genvar x = 0; x < 4; x++) begin : entry
            assign ring[8*l + 2*x]     = rxd_even[4*l + x];
            assign ring[8*l + 2*x + 1] = rxd_odd[4*l + x];
        end
    end

    always_ff @(posedge clk_capture or negedge cap_rst_n)
        if (!cap_rst_n) begin
            snap      <= '0;
            snap_prev <= '0;
        end else begin
            snap      <= ring;
            snap_prev <= snap;
        end

    always_ff @(negedge clk_capture or negedge cap_rst_n)
        if (!cap_rst_n) begin
            fall      <= '0;
            fall_prev <= '0;
            fall_old  <= '0;
        end else begin
            fall      <= ring;
            fall_prev <= fall;
            fall_old  <= fall_prev;
        end

    function automatic logic [7:0] turn(input logic [7:0] entries, input logic [2:0] by);
        return 8'({entries, entries} >> by);
    endfunction

    // two laps a word clock, turned by the trained cut, then cut at the word start
    logic [W-1:0] turned, far, stream_prev, host_stream, host_stream_prev;

    // Training sees every entry as the rising edge took it. Host words take the two entries written
    // last before each rising edge from the falling edge after it, and the two written first from the
    // falling edge before it, so that every entry is taken 250 ps or more after its write.
    function automatic logic [7:0] far_lap(input logic [7:0] rise, input logic [7:0] late,
                                           input logic [7:0] early, input logic [2:0] by);
        return (turn(late, by) & 8'hc0) | (turn(rise, by) & 8'h3c) | (turn(early, by) & 8'h03);
    endfunction

    for (genvar l = 0; l < LANES; l++) begin : lane_word
        logic [2:0] cut;

        assign cut = rotation[3*l +: 3];

        assign turned[16*l +: 16] = {turn(snap[8*l +: 8], cut), turn(snap_prev[8*l +: 8], cut)};
        assign far[16*l +: 16]    = {far_lap(snap[8*l +: 8], fall[8*l +: 8], fall_prev[8*l +: 8], cut),
                                     far_lap(snap_prev[8*l +: 8], fall_prev[8*l +: 8], fall_old[8*l +: 8], cut)};

        assign word[16*l +: 16]      = 16'({stream[16*l +: 16], stream_prev[16*l +: 16]} >> start[4*l +: 4]);
        assign host_word[16*l +: 16] = 16'({host_stream[16*l +: 16], host_stream_prev[16*l +: 16]}
                                           >> start[4*l +: 4]);
    end

    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            stream           <= '0;
            stream_prev      <= '0;
            host_stream      <= '0;
            host_stream_prev <= '0;
        end else begin
            stream           <= turned;
            stream_prev      <= stream;
            host_stream      <= near_edge ? turned : far;
            host_stream_prev <= host_stream;
        end

endmodule
