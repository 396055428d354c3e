// ------------------------------------------------------------------
// bq_capture_tb.sv : strobe-domain capture of the lanes
// ------------------------------------------------------------------
`timescale 1ps / 1ps

module bq_capture_tb;

    parameter int LANES        = 2;
    parameter int CLOCK_TO_Q_E = 560;     // ps after the rising strobe
    parameter int CLOCK_TO_Q_O = 560;     // ps after the falling strobe
    parameter int BANK_SLIP    = 0;
    parameter int COUNT        = 64;      // entries checked after the aligning one
    parameter int WORD_PHASE   = 200;     // ps from a rising strobe to the word clock's rise

    localparam int HALF_PERIOD = 625;
    localparam int WORD_LIMIT  = COUNT + 64;
    localparam int SYMBOLS     = 16 * (WORD_LIMIT + 16);

    localparam logic [1:0] READ_PAUSE = 2'd0;
    localparam logic [1:0] READ_RUN   = 2'd1;
    localparam logic [1:0] READ_DRAIN = 2'd2;

    // ==============================================================
    // Clocks and resets
    // ==============================================================

    logic sclk = 1'b0, wclk = 1'b0;
    logic sclk_rst_n, wclk_rst_n;

    always #HALF_PERIOD sclk = ~sclk;

    // word clock rising WORD_PHASE after a rising strobe, eight strobe periods a word
    initial begin
        #(HALF_PERIOD + WORD_PHASE);
        forever begin
            wclk = 1'b1;
            #(8 * HALF_PERIOD);
            wclk = 1'b0;
            #(8 * HALF_PERIOD);
        end
    end

    // ==============================================================
    // Slicers
    // ==============================================================

    // Stream symbol n is sampled at strobe edge n, so even symbols belong to bank E and odd ones to bank O.
    logic [1:0]         sent [0:LANES-1][0:SYMBOLS-1];
    logic [LANES*3-1:0] slicer_e = '0, slicer_o = '0;
    logic [LANES*6-1:0] rx_q;
    logic [31:0]        noise = 32'h1234_5678;
    int                 symbols_sent = 0;

    for (genvar lane = 0; lane < LANES; lane++) begin : slicers
        assign rx_q[lane*6     +: 3] = slicer_e[lane*3 +: 3];
        assign rx_q[lane*6 + 3 +: 3] = slicer_o[lane*3 +: 3];
    end

    function automatic logic [2:0] thermometer(input logic [1:0] level);
        case (level)
            2'd0:    return 3'b000;
            2'd1:    return 3'b001;
            2'd2:    return 3'b011;
            default: return 3'b111;
        endcase
    endfunction

    function automatic logic [1:0] level_of(input logic [2:0] code);
        case (code)
            3'b000:  return 2'd0;
            3'b001:  return 2'd1;
            3'b011:  return 2'd2;
            3'b111:  return 2'd3;
            default: return 2'bxx;
        endcase
    endfunction

    // Each q is a transport delay from its own edge, so a clock-to-q beyond a period still keeps every symbol.
    always @(posedge sclk or negedge sclk) begin
        logic [LANES*3-1:0] code;
        if (symbols_sent >= SYMBOLS) $fatal(1, "more than %0d symbols sent", SYMBOLS);
        if (sclk !== ((symbols_sent % 2) == 0)) $fatal(1, "symbol %0d on the wrong strobe edge", symbols_sent);
        for (int lane = 0; lane < LANES; lane++) begin
            for (int bit_index = 0; bit_index < 2; bit_index++)
                noise = {noise[30:0], noise[31] ^ noise[21] ^ noise[1] ^ noise[0]};
            sent[lane][symbols_sent] = noise[1:0];
            code[lane*3 +: 3] = thermometer(noise[1:0]);
        end
        if (sclk) slicer_e <= #(CLOCK_TO_Q_E) code;
        else      slicer_o <= #(CLOCK_TO_Q_O) code;
        symbols_sent++;
    end

    // ==============================================================
    // Device
    // ==============================================================

    logic                divider_run = 1'b0;
    logic [1:0]          read_mode = READ_PAUSE;
    logic                run, read, take, line_valid, read_started, underflow;
    logic [LANES*48-1:0] line;
    logic [1:0]          line_tag;
    logic [2:0]          occupancy;

    bq_strobe strobe (
        .sclk, .sclk_rst_n, .run,
        .word_slip(4'd0), .half(1'b0), .wide(1'b0),
        .wclk, .wclk_rst_n, .divider_run, .epoch(2'd0), .read_mode,
        .read, .take, .line_valid, .line_tag, .read_started, .occupancy, .underflow);

    // every lane on the same strobe, as from its own spine tap
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        logic [31:0] data_word;
        logic        run_relay;

        // the release's relay beside the lane, as in bq_top
        always_ff @(posedge sclk or negedge sclk_rst_n)
            if (!sclk_rst_n) run_relay <= 1'b0;
            else             run_relay <= run;

        bq_rx_deser deserialiser (
            .lane_clk(sclk), .lane_rst_n(sclk_rst_n), .rx_q(rx_q[lane*6 +: 6]), .run(run_relay),
            .bank_slip(1'(BANK_SLIP)), .word_slip(4'd0), .half(1'b0), .wide(1'b0),
            .wclk, .wclk_rst_n, .read, .take, .line(line[lane*48 +: 48]), .data_word);
    end

    // ==============================================================
    // Sequencer steps
    // ==============================================================

    initial begin
        if (CLOCK_TO_Q_E <= 0 || CLOCK_TO_Q_O <= 0) $fatal(1, "clock-to-q must be positive");
        if (COUNT < 1) $fatal(1, "COUNT must be at least 1");
        if (BANK_SLIP != 0 && BANK_SLIP != 1) $fatal(1, "BANK_SLIP must be 0 or 1");
        if (WORD_PHASE < 1 || WORD_PHASE >= 16 * HALF_PERIOD) $fatal(1, "WORD_PHASE must lie inside a word period");

        // Both resets start unknown, so the fall to low is an edge that the asynchronous resets see.
        sclk_rst_n = 1'b0;
        wclk_rst_n = 1'b0;
        repeat (4) @(negedge wclk);
        @(negedge sclk) sclk_rst_n = 1'b1;
        @(negedge wclk) wclk_rst_n = 1'b1;

        // start and hold: divider held, FIFO drained
        @(posedge wclk);
        divider_run <= 1'b0;
        read_mode   <= READ_DRAIN;
        repeat (6) @(posedge wclk);
        while (occupancy != 3'd0) @(posedge wclk);

        // prime: one word paused, then the divider runs and the FIFO is read
        read_mode <= READ_PAUSE;
        @(posedge wclk);
        divider_run <= 1'b1;
        read_mode   <= READ_RUN;
    end

    // ==============================================================
    // Check
    // ==============================================================

    int alignment = -1;             // stream index of symbol 0 of the first entry
    int first_symbol = -1;          // and of the entry being checked
    int entries_read = 0, entries_checked = 0, symbols_checked = 0, errors = 0;
    int words = 0;

    function automatic logic [1:0] received(input int lane, input int index);
        return level_of(line[lane*48 + 3*index +: 3]);
    endfunction

    function automatic int wrong_at(input int start);
        int wrong;
        wrong = 0;
        for (int lane = 0; lane < LANES; lane++)
            for (int i = 0; i < 16; i++)
                if (received(lane, i) !== sent[lane][start + i]) wrong++;
        return wrong;
    endfunction

    // ==============================================================
    // FIFO margin: from the read of an entry to the write that overwrites its slot
    // ==============================================================

    localparam int ENTRY_LIMIT = WORD_LIMIT + 8;

    longint read_at [0:ENTRY_LIMIT-1];
    int     writes = 0, reads = 0;
    longint margin = -1;

    always @(posedge strobe.entry_clock)
        if (strobe.write) begin
            if (writes >= 4 && writes - 4 < ENTRY_LIMIT) begin
                longint left;
                left = writes - 4 < reads ? $time - read_at[writes - 4] : -1;
                if (left < 0) $display("entry %0d overwritten before it was read", writes - 4);
                if (margin < 0 || left < margin) margin = left;
            end
            writes++;
        end

    always @(posedge wclk)
        if (wclk_rst_n && strobe.read) begin
            if (reads < ENTRY_LIMIT) read_at[reads] = $time;
            reads++;
        end

    task automatic report();
        $display("capture_alignment = %0d", alignment);
        $display("capture_symbols_checked = %0d", symbols_checked);
        $display("capture_errors = %0d", errors);
        $display("capture_fifo_margin_ps = %0d", margin);
    endtask

    // The latency is not known, so the first entry must match the sent stream at exactly one place.
    task automatic align();
        int places, best, best_wrong;
        places = 0;
        best = -1;
        best_wrong = 16 * LANES + 1;
        for (int start = 0; start + 16 <= symbols_sent; start++) begin
            int wrong;
            wrong = wrong_at(start);
            if (wrong == 0) begin
                places++;
                alignment = start;
            end
            if (wrong < best_wrong) begin
                best = start;
                best_wrong = wrong;
            end
        end
        if (places != 1) begin
            report();
            $fatal(1, "first entry matches the sent stream at %0d places (closest at symbol %0d, %0d of %0d wrong)",
                   places, best, best_wrong, 16 * LANES);
        end
        if (alignment % 2 != BANK_SLIP) begin
            report();
            $fatal(1, "entries start on bank %s with bank slip %0d", alignment % 2 ? "O" : "E", BANK_SLIP);
        end
        first_symbol = alignment;
    endtask

    task automatic compare();
        first_symbol += 16;
        if (first_symbol + 16 > symbols_sent) begin
            report();
            $fatal(1, "entry %0d is ahead of the sent stream", entries_read);
        end
        for (int lane = 0; lane < LANES; lane++)
            for (int i = 0; i < 16; i++) begin
                if (received(lane, i) !== sent[lane][first_symbol + i]) begin
                    if (errors < 8)
                        $display("mismatch: entry %0d lane %0d symbol %0d, sent level %0d, received %b",
                                 entries_read, lane, i, sent[lane][first_symbol + i], line[lane*48 + 3*i +: 3]);
                    errors++;
                end
                symbols_checked++;
            end
        entries_checked++;
    endtask

    always @(negedge wclk) begin
        if (wclk_rst_n) words++;
        if (words > WORD_LIMIT) begin
            report();
            $fatal(1, "%0d of %0d entries checked in %0d word clocks", entries_checked, COUNT, WORD_LIMIT);
        end

        // Icarus gives $isunknown of a concatenation as true, so a reduction finds unknown bits instead.
        if (wclk_rst_n && (^{line_valid, underflow}) === 1'bx) begin
            report();
            $fatal(1, "line_valid or underflow unknown");
        end
        if (wclk_rst_n && underflow) begin
            report();
            $fatal(1, "FIFO underflow");
        end

        if (wclk_rst_n && line_valid) begin
            if ((^line) === 1'bx)
                for (int lane = 0; lane < LANES; lane++)
                    for (int i = 0; i < 16; i++)
                        if ((^line[lane*48 + 3*i +: 3]) === 1'bx) begin
                            report();
                            $fatal(1, "unknown bit in entry %0d, lane %0d, symbol %0d", entries_read, lane, i);
                        end

            if (alignment < 0) align();
            else               compare();
            entries_read++;

            if (entries_checked == COUNT) begin
                report();
                if (symbols_checked == 0) $fatal(1, "no symbol checked");
                if (errors != 0) $fatal(1, "%0d of %0d symbols wrong", errors, symbols_checked);
                $finish;
            end
        end
    end

endmodule
