// ------------------------------------------------------------------
// bq_strobe.sv : strobe lane's divider, entry tags and FIFO reads
// ------------------------------------------------------------------
module bq_strobe (
    // the strobe lane's own clock
    input  logic       sclk,
    input  logic       sclk_rst_n,
    output logic       run,              // divider release for every lane's relay, on the rising strobe

    // held while the divider stands
    input  logic [3:0] word_slip,
    input  logic       half,
    input  logic       wide,

    // word clock
    input  logic       wclk,
    input  logic       wclk_rst_n,
    input  logic       divider_run,
    input  logic [1:0] epoch,            // Gray
    input  logic [1:0] read_mode,        // pause, run in lockstep, drain, or free
    output logic       read,
    output logic       take,
    output logic       line_valid,
    output logic [1:0] line_tag,         // epoch of the entry's first symbol, binary
    output logic       read_started,
    output logic [2:0] occupancy,
    output logic       underflow
);

    localparam logic [1:0] READ_PAUSE = 2'd0;
    localparam logic [1:0] READ_RUN   = 2'd1;
    localparam logic [1:0] READ_DRAIN = 2'd2;
    localparam logic [1:0] READ_FREE  = 2'd3;

    // In lockstep the reader starts with one entry seen, so slot n is read at least a whole entry
    // before entry n + 4 overwrites it, at every phase of the word clock against the strobe.
    localparam logic [2:0] START = 3'd1;

    // ==============================================================
    // Release and divider
    // ==============================================================

    logic [1:0] epoch_seen, tag_begin, hold_tag, first_tag;
    logic [3:0] divider;
    logic       due, loaded, relayed;

    // One synchroniser for every lane, so all lanes leave the preset on the same strobe edge. Each
    // lane takes the release through a relay flip-flop of its own beside it, so this divider takes
    // it a strobe period later too.
    bq_sync #(.WIDTH(3)) strobe_sync (
        .clk(sclk), .rst_n(sclk_rst_n), .d({divider_run, epoch}), .q({run, epoch_seen}));

    // The same count as each lane's divider, so this write pointer moves with theirs.
    always_ff @(posedge sclk or negedge sclk_rst_n)
        if (!sclk_rst_n) begin
            relayed   <= 1'b0;
            divider   <= '0;
            due       <= 1'b0;
            loaded    <= 1'b0;
            tag_begin <= '0;
            hold_tag  <= '0;
        end else if (!relayed) begin
            relayed <= run;
            if (!loaded) divider <= {word_slip[3], 3'd7 - word_slip[2:0]};
            due    <= 1'b0;
            loaded <= 1'b0;
        end else begin
            relayed <= run;
            divider <= divider + 4'd1;
            due     <= divider[2:0] == 3'd6;
            if (due) begin
                loaded    <= 1'b1;
                tag_begin <= epoch_seen;
                hold_tag  <= tag_begin;
            end
        end

    logic entry_clock;
`ifdef SYNTHESIS
    sg13g2_buf_1 entry_driver (.A(divider[2]), .X(entry_clock));
`else
    assign entry_clock = divider[2];
`endif

    logic second, write;
    assign second = divider[3];
    assign write  = loaded && (!half || second);

    always_ff @(posedge entry_clock)
        if (!second) first_tag <= hold_tag;

    // ==============================================================
    // Tags into the word clock
    // ==============================================================

    logic [1:0] head;

    bq_fifo #(.WIDTH(2)) tags (
        .write_clk(entry_clock), .write_rst_n(sclk_rst_n), .write,
        .write_data((half && !wide) ? first_tag : hold_tag),
        .read_clk(wclk), .read_rst_n(wclk_rst_n), .read, .head, .occupancy);

    logic go;

    always_comb begin
        go   = 1'b0;
        take = 1'b0;
        read = 1'b0;
        case (read_mode)
            READ_RUN: begin
                go   = read_started || occupancy >= START;
                take = go;
                read = go;
            end
            READ_DRAIN:
                read = occupancy != 3'd0;
            READ_FREE: begin
                read = occupancy != 3'd0;
                take = read;
            end
            READ_PAUSE: ;
            default: ;
        endcase
    end

    always_ff @(posedge wclk or negedge wclk_rst_n)
        if (!wclk_rst_n) begin
            read_started <= 1'b0;
            underflow    <= 1'b0;
            line_valid   <= 1'b0;
            line_tag     <= '0;
        end else begin
            read_started <= read_mode == READ_RUN && go;
            if (read_mode == READ_RUN && go && occupancy == 3'd0) underflow <= 1'b1;
            line_valid <= take;
            if (take) line_tag <= {head[1], head[1] ^ head[0]};
        end

endmodule
