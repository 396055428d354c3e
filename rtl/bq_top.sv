// ------------------------------------------------------------------
// bq_top.sv : Bunquat write-data slice, 16 lanes and the strobe
// ------------------------------------------------------------------
module bq_top #(
    parameter int LANES = 16
) (
    input  logic                 rst_n,
    input  logic                 wclk,
    input  logic                 clk200,
    input  logic                 sclk,             // the strobe lane's own clock
    input  logic [LANES-1:0]     lane_clk,         // each lane's bank clocks from its spine tap

    input  logic [LANES*32-1:0]  tx_word,
    input  logic                 tx_valid,
    output logic                 tx_ready,
    input  logic                 train_req,
    input  logic                 idle_req,
    input  logic                 wake_req,

    input  logic                 reg_we,
    input  logic [7:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    output logic [15:0]          reg_rdata,

    output logic [LANES*8-1:0]   tx_msb,
    output logic [LANES*8-1:0]   tx_lsb,
    output logic                 tx_en,
    output logic                 tx_bal,

    output logic                 rx_zero,
    output logic [3:0]           rx_zcode,
    output logic [LANES*3-1:0]   rx_tap,
    output logic [LANES*30-1:0]  rx_trim,
    output logic [1:0]           strobe_coarse,
    output logic [5:0]           strobe_fine,
    output logic                 clk_en,
    input  logic [LANES*6-1:0]   rx_q,

    output logic [LANES*32-1:0]  rx_word,
    output logic                 rx_valid,
    output logic                 mode_half,
    output logic                 trained,
    output logic                 busy,
    output logic                 error_flag,
    output logic [3:0]           error_lane,
    output logic [2:0]           error_slicer,
    output logic [2:0]           error_phase,
    output logic [15:0]          cycles,
    output logic [2:0]           phase
);

    // ==============================================================
    // Resets
    // ==============================================================

    logic wclk_rst_n, clk200_rst_n, sclk_rst_n;

    bq_reset_sync wclk_reset   (.clk(wclk),   .rst_n(rst_n), .rst_sync_n(wclk_rst_n));
    bq_reset_sync clk200_reset (.clk(clk200), .rst_n(rst_n), .rst_sync_n(clk200_rst_n));
    bq_reset_sync sclk_reset   (.clk(sclk),   .rst_n(rst_n), .rst_sync_n(sclk_rst_n));

    // ==============================================================
    // Sequencer and registers
    // ==============================================================

    logic                strobe_load, slip_load, bank_slip_value, train_cycles_load, wake_cycles_load;
    logic [1:0]          coarse_value;
    logic [5:0]          fine_value, coarse_step;
    logic [7:0]          unit_measured;
    logic [3:0]          word_slip_value, word_slip;
    logic                mode_request, bank_slip;
    logic                tx_accept, tx_wide, tx_gen_load, alternate_phase;
    logic [1:0]          tx_kind;
    logic                divider_run, rx_wide, count_errors, stats_add, stats_fresh;
    logic                ref_load, check;
    logic [1:0]          read_mode, epoch_gray, line_tag;
    logic                line_valid, read_started, underflow, marker_found, marker_high;
    logic [2:0]          occupancy;
    logic [3:0]          marker_position;
    logic [4:0]          latency, fewest_counted;
    logic [7:0]          crossing_code;
    logic [15:0]         words_accepted, words_delivered;

    // every lane's training steps and results
    logic                sar_middle_only, trim_init, trim_trial, middle_keep, trim_mean;
    logic                tap_start, sweep_clear, tap_issue, outer_issue, record_first;
    logic                tap_record, outer_record, tap_final, outer_final, all_slicers, count_check;
    logic [4:0]          sar_bit, issue_code, record_code, done_count;
    logic [1:0]          flag_kind;
    logic [LANES-1:0]    lane_bad;
    logic [LANES*2-1:0]  middle_high;
    logic [LANES*6-1:0]  flags;

    // register port into the lanes
    logic [LANES-1:0]    host_write, host_read;
    logic [1:0]          host_field;
    logic [LANES*16-1:0] lane_read_data;

    bq_seq #(.LANES(LANES)) sequencer (
        .clk(wclk), .rst_n(wclk_rst_n),
        .train_req, .idle_req, .wake_req, .tx_valid,
        .coarse_step, .mode_request, .bank_slip, .word_slip,
        .strobe_load, .coarse_value, .fine_value,
        .slip_load, .bank_slip_value, .word_slip_value, .train_cycles_load, .wake_cycles_load,
        .sar_middle_only, .trim_init, .trim_trial, .sar_bit, .middle_keep, .trim_mean,
        .tap_start, .sweep_clear, .issue_code, .tap_issue, .outer_issue, .record_code, .record_first,
        .tap_record, .outer_record, .tap_final, .outer_final, .flag_kind, .all_slicers, .done_count,
        .count_check, .lane_bad, .middle_high, .flags,
        .tx_en, .tx_bal, .tx_ready, .tx_accept, .tx_kind, .tx_wide, .tx_gen_load, .alternate_phase,
        .mode_half,
        .rx_zero, .clk_en, .divider_run, .read_mode, .rx_wide, .epoch_gray, .count_errors,
        .stats_add, .stats_fresh, .ref_load, .check,
        .line_valid, .line_tag, .read_started, .occupancy, .marker_found, .marker_high, .marker_position,
        .rx_valid,
        .trained, .busy, .error_flag, .error_lane, .error_slicer, .error_phase, .cycles, .phase,
        .latency, .words_accepted, .words_delivered, .fewest_counted, .crossing_code, .unit_measured);

    bq_regs #(.LANES(LANES)) registers (
        .clk(wclk), .rst_n(wclk_rst_n),
        .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .busy, .strobe_load, .coarse_value,
        .fine_value, .slip_load, .bank_slip_value, .word_slip_value, .train_cycles_load,
        .wake_cycles_load, .cycles,
        .host_write, .host_read, .host_field, .lane_read_data,
        .trained, .error_flag, .mode_half, .tx_ready, .phase, .error_lane, .error_slicer,
        .error_phase, .latency, .words_accepted, .words_delivered, .occupancy, .clocks_gated(!clk_en),
        .underflow, .fewest_counted, .crossing_code, .unit_measured,
        .zcode(rx_zcode), .strobe_coarse, .strobe_fine,
        .coarse_step, .mode_request, .bank_slip, .word_slip);

    // ==============================================================
    // Transmit words, serialiser slots and PRBS7Q
    // ==============================================================

    localparam logic [1:0] KIND_DATA      = 2'd1;
    localparam logic [1:0] KIND_MARKER    = 2'd2;
    localparam logic [1:0] KIND_ALTERNATE = 2'd3;

    // PRBS7Q comes from the serialiser's own generators, so only data, markers and the alternating
    // pattern cross from the word clock.
    logic                word_toggle, word_generated, word_restart, word_marker, word_repeat, word_wide;
    logic                from_host, load, held_generated, held_marker, held_repeat, held_wide;
    logic [1:0]          out_slot;
    logic [LANES*16-1:0] generated_bits;

    assign from_host = tx_kind == KIND_DATA && tx_accept;

    // Each lane's word register stays here on the word clock, so the crossing into its planes'
    // clk200 register is timed with both trees of this block.
    for (genvar lane = 0; lane < LANES; lane++) begin : transmit
        logic [31:0] next_word, line_word;

        // marker: level 0 to the last symbol, which is level 3; alternate: levels 1 and 2
        assign next_word = from_host                   ? tx_word[lane*32 +: 32]
                         : (tx_kind == KIND_MARKER)    ? 32'h8000_0000
                         : (tx_kind == KIND_ALTERNATE) ? (alternate_phase ? {8{4'b0111}} : {8{4'b1101}})
                         : 32'd0;

        always_ff @(posedge wclk or negedge wclk_rst_n)
            if (!wclk_rst_n) line_word <= '0;
            else             line_word <= next_word;

        bq_tx_lane planes (
            .clk200, .rst_n(clk200_rst_n), .line_word,
            .load, .out_slot, .held_generated, .held_marker, .held_repeat, .held_wide,
            .generated_bits(generated_bits[lane*16 +: 16]),
            .tx_msb(tx_msb[lane*8 +: 8]), .tx_lsb(tx_lsb[lane*8 +: 8]));
    end

    always_ff @(posedge wclk or negedge wclk_rst_n)
        if (!wclk_rst_n) begin
            word_toggle    <= 1'b0;
            word_generated <= 1'b1;
            word_restart   <= 1'b0;
            word_marker    <= 1'b0;
            word_repeat    <= 1'b0;
            word_wide      <= 1'b0;
        end else begin
            word_toggle    <= ~word_toggle;
            word_generated <= !from_host && tx_kind != KIND_MARKER && tx_kind != KIND_ALTERNATE;
            word_restart   <= tx_gen_load;
            word_marker    <= tx_kind == KIND_MARKER;
            word_repeat    <= mode_half && !tx_wide;
            word_wide      <= tx_wide;
        end

    bq_ser16to8 #(.LANES(LANES)) serialiser (
        .clk200, .rst_n(clk200_rst_n),
        .word_toggle, .generated(word_generated), .restart(word_restart),
        .marker(word_marker), .repeat_symbols(word_repeat), .wide(word_wide),
        .load, .out_slot, .held_generated, .held_marker, .held_repeat, .held_wide, .generated_bits);

    // ==============================================================
    // Strobe lane
    // ==============================================================

    logic run, read, take;

    bq_strobe strobe (
        .sclk, .sclk_rst_n, .run,
        .word_slip, .half(mode_half), .wide(rx_wide),
        .wclk, .wclk_rst_n, .divider_run, .epoch(epoch_gray), .read_mode,
        .read, .take, .line_valid, .line_tag, .read_started, .occupancy, .underflow);

    // ==============================================================
    // DQ lanes
    // ==============================================================

    // Every lane's lockstep reference, one entry a word clock. A wide word's first 16 symbols are
    // never written on the receive side, so the ring skips them at its restart.
    logic [LANES*32-1:0] reference;

    bq_prbs7_ring #(.LANES(LANES), .WINDOW(32), .SHORT(32), .LONG(64), .SKIP(32)) reference_ring (
        .clk(wclk), .rst_n(wclk_rst_n), .restart(ref_load), .step(1'b1), .long_step(rx_wide),
        .windows(reference));

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        // The release crosses the die in two strobe periods, through a relay beside the lane, so no
        // single period has to reach the farthest lane. It is low through the reset, so its release
        // is safe.
        logic run_relay;

        always_ff @(posedge lane_clk[lane] or negedge rst_n)
            if (!rst_n) run_relay <= 1'b0;
            else        run_relay <= run;

        bq_lane slice (
            .lane_clk(lane_clk[lane]), .rst_n, .rx_q(rx_q[lane*6 +: 6]), .run(run_relay),
            .bank_slip, .word_slip, .half(mode_half), .wide(rx_wide),
            .wclk, .wclk_rst_n, .read, .take, .line_valid, .data_word(rx_word[lane*32 +: 32]),
            .expected(reference[lane*32 +: 32]), .check, .count_check,
            .count_errors, .stats_add, .stats_fresh, .done_count, .all_slicers, .lane_bad(lane_bad[lane]),
            .middle_high(middle_high[lane*2 +: 2]),
            .sar_middle_only, .trim_init, .trim_trial, .sar_bit, .middle_keep, .trim_mean,
            .tap_start, .sweep_clear, .issue_code, .tap_issue, .outer_issue, .record_code, .record_first,
            .tap_record, .outer_record, .tap_final, .outer_final, .flag_kind, .flags(flags[lane*6 +: 6]),
            .host_write(host_write[lane]), .host_read(host_read[lane]), .host_field, .host_data(reg_wdata[14:0]),
            .read_data(lane_read_data[lane*16 +: 16]),
            .trim(rx_trim[lane*30 +: 30]), .tap(rx_tap[lane*3 +: 3]));
    end

    // ==============================================================
    // Alignment marker on lane 0: level 2 or 3 after eight symbols of level 0
    // ==============================================================

    // Gray symbols: level 0 is 00, level 2 is 11 and level 3 is 10.
    logic [15:0] previous;          // last 8 symbols of lane 0
    logic [23:0] zero;
    logic [15:0] hit;
    logic [31:0] marker_word;

    assign marker_word = rx_word[31:0];

    always_comb begin
        for (int i = 0; i < 8; i++)
            zero[i] = previous[2*i +: 2] == 2'b00;
        for (int k = 0; k < 16; k++)
            zero[8 + k] = marker_word[2*k +: 2] == 2'b00;
        for (int k = 0; k < 16; k++)
            hit[k] = marker_word[2*k + 1] & (&zero[k +: 8]);
    end

    always_ff @(posedge wclk or negedge wclk_rst_n)
        if (!wclk_rst_n) begin
            previous        <= '0;
            marker_found    <= 1'b0;
            marker_high     <= 1'b0;
            marker_position <= '0;
        end else begin
            marker_found <= line_valid && hit != '0;
            if (line_valid) begin
                previous <= marker_word[16 +: 16];
                for (int k = 15; k >= 0; k--)
                    if (hit[k]) begin
                        marker_position <= 4'(k);
                        marker_high     <= !marker_word[2*k];
                    end
            end
        end

endmodule
