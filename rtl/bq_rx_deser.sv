// ------------------------------------------------------------------
// bq_rx_deser.sv : slicer capture, 1:8 per bank, FIFO, line word
// ------------------------------------------------------------------
module bq_rx_deser #(
    parameter int LANES = 16
) (
    // strobe domain
    input  logic                 sclk,
    input  logic                 sclk_rst_n,
    input  logic [LANES*6-1:0]   rx_q,

    // word clock domain
    input  logic                 wclk,
    input  logic                 wclk_rst_n,
    input  logic                 divider_run,
    input  logic                 bank_slip,
    input  logic [2:0]           word_slip,
    input  logic [1:0]           epoch,            // Gray
    input  logic [1:0]           read_mode,
    input  logic                 half,
    input  logic                 stall,

    output logic                 line_valid,
    output logic [LANES*96-1:0]  line,             // 32 symbols {t2,t1,t0} a lane
    output logic [1:0]           line_tag,         // epoch of the first entry, binary
    output logic                 read_started,
    output logic [3:0]           occupancy,
    output logic                 underflow,

    output logic                 marker_found,
    output logic [4:0]           marker_position,
    output logic [LANES*32-1:0]  data_word
);

    localparam logic [1:0] READ_PAUSE = 2'd0;
    localparam logic [1:0] READ_RUN   = 2'd1;
    localparam logic [1:0] READ_DRAIN = 2'd2;

    localparam logic [3:0] START_FULL = 4'd2;
    localparam logic [3:0] START_HALF = 4'd3;

    localparam int ENTRY = LANES * 48;

    // ==============================================================
    // Strobe domain: capture and 1:8 per bank
    // ==============================================================

    logic [LANES*6-1:0] history [0:10];
    logic [ENTRY-1:0]   entry;
    logic               run_seen;
    logic [1:0]         epoch_seen, tag, tag_late, tag_later;
    logic [2:0]         count, count_next;
    logic               due, write, write_request;

    bq_sync #(.WIDTH(3)) strobe_sync (
        .clk(sclk), .rst_n(sclk_rst_n), .d({divider_run, epoch}), .q({run_seen, epoch_seen}));

    // No reset on the history, whose first periods are never written to the FIFO.
    always_ff @(posedge sclk) begin
        history[0] <= rx_q;
        for (int i = 1; i <= 10; i++) history[i] <= history[i-1];
    end

    // Entry symbol k in line order. The FIFO takes the entry two periods after the last symbol's
    // period, so the entry starts two stages deep. Bank slip 1 starts it one symbol earlier, on bank O.
    always_comb
        for (int lane = 0; lane < LANES; lane++)
            for (int i = 0; i < 8; i++) begin
                if (bank_slip) begin
                    entry[lane*48 + 6*i     +: 3] = history[10-i][lane*6 + 3 +: 3];
                    entry[lane*48 + 6*i + 3 +: 3] = history[9-i][lane*6     +: 3];
                end else begin
                    entry[lane*48 + 6*i     +: 3] = history[9-i][lane*6     +: 3];
                    entry[lane*48 + 6*i + 3 +: 3] = history[9-i][lane*6 + 3 +: 3];
                end
            end

    // The divider holds while the run request is low. Word slip moves the write by whole strobe
    // periods; both slips are changed only while the divider is held. The count is compared a
    // period early, because the request fans out to every group's loads at the strobe rate.
    assign count_next    = run_seen ? count + 3'd1 : count;
    assign write_request = run_seen && due;

    always_ff @(posedge sclk or negedge sclk_rst_n)
        if (!sclk_rst_n) begin
            count     <= '0;
            due       <= 1'b0;
            write     <= 1'b0;
            tag       <= '0;
            tag_late  <= '0;
            tag_later <= '0;
        end else begin
            count     <= count_next;
            due       <= count_next == word_slip;
            write     <= write_request;
            if (write) tag <= epoch_seen;
            tag_late  <= tag;
            tag_later <= tag_late;
        end

    // ==============================================================
    // FIFO into the word clock
    // ==============================================================

    logic [ENTRY+1:0] first, second;
    logic [1:0]       read_count;
    logic             go, reading_line;

    bq_fifo #(.WIDTH(ENTRY + 2), .GROUPS(LANES * 3)) fifo (
        .write_clk(sclk), .write_rst_n(sclk_rst_n), .write(write_request), .write_data({tag_later, entry}),
        .read_clk(wclk), .read_rst_n(wclk_rst_n), .read_count(read_count),
        .first(first), .second(second), .occupancy(occupancy));

    always_comb begin
        go = 1'b0;
        reading_line = 1'b0;
        read_count = 2'd0;
        case (read_mode)
            READ_RUN: begin
                go = read_started || occupancy >= (half ? START_HALF : START_FULL);
                reading_line = go && !(half && stall);
                if (go) read_count = (half && !stall) ? 2'd2 : 2'd1;
            end
            READ_DRAIN:
                if (occupancy != 4'd0) read_count = 2'd1;
            READ_PAUSE: ;
            default: ;
        endcase
    end

    // ==============================================================
    // Line word
    // ==============================================================

    always_ff @(posedge wclk or negedge wclk_rst_n)
        if (!wclk_rst_n) begin
            read_started <= 1'b0;
            underflow    <= 1'b0;
            line_valid   <= 1'b0;
            line         <= '0;
            line_tag     <= '0;
        end else begin
            read_started <= read_mode == READ_RUN && go;
            if (read_mode == READ_RUN && go && occupancy < {2'b00, read_count}) underflow <= 1'b1;
            line_valid <= reading_line;
            if (reading_line) begin
                for (int lane = 0; lane < LANES; lane++)
                    line[lane*96 +: 96] <= {second[lane*48 +: 48], first[lane*48 +: 48]};
                line_tag <= {first[ENTRY+1], first[ENTRY+1] ^ first[ENTRY]};
            end
        end

    // ==============================================================
    // Alignment marker on lane 0: level 3 after eight symbols of level 0
    // ==============================================================

    logic [23:0] previous;          // last 8 symbols of lane 0
    logic [39:0] zero;
    logic [31:0] hit;

    always_comb begin
        for (int i = 0; i < 8; i++)
            zero[i] = ~previous[3*i + 1] & ~previous[3*i];
        for (int k = 0; k < 32; k++)
            zero[8 + k] = ~line[3*k + 1] & ~line[3*k];
        for (int k = 0; k < 32; k++)
            hit[k] = line[3*k + 2] & line[3*k + 1] & (&zero[k +: 8]) & (half || k < 16);
    end

    always_ff @(posedge wclk or negedge wclk_rst_n)
        if (!wclk_rst_n) begin
            previous        <= '0;
            marker_found    <= 1'b0;
            marker_position <= '0;
        end else begin
            marker_found <= line_valid && hit != '0;
            if (line_valid) begin
                previous <= half ? line[72 +: 24] : line[24 +: 24];
                for (int k = 31; k >= 0; k--)
                    if (hit[k]) marker_position <= 5'(k);
            end
        end

    // ==============================================================
    // Data word: Gray from thermometer, later sample of a pair in half speed
    // ==============================================================

    logic [LANES*32-1:0] data_next;

    always_comb
        for (int lane = 0; lane < LANES; lane++)
            for (int i = 0; i < 16; i++) begin
                logic [2:0] t;
                t = half ? line[lane*96 + 3*(2*i + 1) +: 3] : line[lane*96 + 3*i +: 3];
                data_next[lane*32 + 2*i +: 2] = {t[1], t[1] ? ~t[2] : t[0]};
            end

    always_ff @(posedge wclk or negedge wclk_rst_n)
        if (!wclk_rst_n)     data_word <= '0;
        else if (line_valid) data_word <= data_next;

endmodule
