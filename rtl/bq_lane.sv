// ------------------------------------------------------------------
// bq_lane.sv : one DQ lane's receive logic, codes and training
// ------------------------------------------------------------------
module bq_lane (
    // strobe domain: the lane's own bank clocks from its spine tap
    input  logic        lane_clk,
    input  logic        rst_n,
    input  logic [5:0]  rx_q,
    input  logic        run,

    // held while the divider stands
    input  logic        bank_slip,
    input  logic [3:0]  word_slip,
    input  logic        half,
    input  logic        wide,

    // word clock
    input  logic        wclk,
    input  logic        wclk_rst_n,
    input  logic        read,
    input  logic        take,
    input  logic        line_valid,
    output logic [31:0] data_word,

    // lockstep check
    input  logic [31:0] expected,
    input  logic        check,
    input  logic        count_check,

    // event counts of a dwell
    input  logic        count_errors,
    input  logic        stats_add,
    input  logic        stats_fresh,
    input  logic [4:0]  done_count,
    input  logic        all_slicers,
    output logic        lane_bad,
    output logic [1:0]  middle_high,

    // training steps, the same for every lane
    input  logic        sar_middle_only,
    input  logic        trim_init,
    input  logic        trim_trial,
    input  logic [4:0]  sar_bit,
    input  logic        middle_keep,
    input  logic        trim_mean,
    input  logic        tap_start,
    input  logic        sweep_clear,
    input  logic [4:0]  issue_code,
    input  logic        tap_issue,
    input  logic        outer_issue,
    input  logic [4:0]  record_code,
    input  logic        record_first,
    input  logic        tap_record,
    input  logic        outer_record,
    input  logic        tap_final,
    input  logic        outer_final,
    input  logic [1:0]  flag_kind,
    output logic [5:0]  flags,

    // register port
    input  logic        host_write,
    input  logic        host_read,
    input  logic [1:0]  host_field,
    input  logic [14:0] host_data,
    output logic [15:0] read_data,

    // codes
    output logic [29:0] trim,
    output logic [2:0]  tap
);

    localparam logic [1:0] FIELD_TAP    = 2'd0;
    localparam logic [1:0] FIELD_TRIM_E = 2'd1;
    localparam logic [1:0] FIELD_TRIM_O = 2'd2;
    localparam logic [1:0] FIELD_ERRORS = 2'd3;

    localparam logic [1:0] FLAG_MISMATCH = 2'd0;
    localparam logic [1:0] FLAG_TRIM     = 2'd1;
    localparam logic [1:0] FLAG_OUTER    = 2'd2;

    // ==============================================================
    // Receive path
    // ==============================================================

    logic        lane_rst_n;
    logic [47:0] line;
    logic [47:0] counts;
    logic [5:0]  mismatch;

    bq_reset_sync lane_reset (.clk(lane_clk), .rst_n, .rst_sync_n(lane_rst_n));

    bq_rx_deser deserialiser (
        .lane_clk, .lane_rst_n, .rx_q, .run,
        .bank_slip, .word_slip, .half, .wide,
        .wclk, .wclk_rst_n, .read, .take, .line, .data_word);

    bq_stats stats (
        .clk(wclk), .rst_n(wclk_rst_n),
        .line_valid, .line, .skip(half && wide), .first_bank(bank_slip),
        .count_errors, .add(stats_add), .fresh(stats_fresh), .counts);

    bq_prbs7 lockstep (
        .clk(wclk), .rst_n(wclk_rst_n),
        .reference(expected), .check, .repeated(half && !wide), .first_bank(bank_slip), .line, .mismatch);

    // ==============================================================
    // Results of a dwell
    // ==============================================================

    // slicer s: qe0 qe1 qe2 qo0 qo1 qo2; position 1 is the middle slicer of a bank
    function automatic logic is_middle(input int s);
        return (s % 3) == 1;
    endfunction

    // outer slicer index: 0 qe0, 1 qe2, 2 qo0, 3 qo2
    function automatic int outer_slicer(input int index);
        return (index / 2) * 3 + (index % 2) * 2;
    endfunction

    // ones above half of the samples, eight a slicer an entry
    logic [5:0] mostly_ones, any_errors, sar_mask;
    always_comb
        for (int s = 0; s < 6; s++) begin
            logic [7:0] count;
            count = counts[8*s +: 8];
            mostly_ones[s] = {2'b00, count} > {3'b000, done_count, 2'b00};
            any_errors[s]  = count != 8'd0 || done_count == 5'd0;
            sar_mask[s]    = !sar_middle_only || is_middle(s);
        end

    // middle slicers of both banks, mostly one, for the crossing search
    assign middle_high = {mostly_ones[4], mostly_ones[1]};

    // strobe sweep: any error of the slicers in use
    always_comb begin
        lane_bad = 1'b0;
        for (int s = 0; s < 6; s++)
            if (any_errors[s] && (all_slicers || is_middle(s))) lane_bad = 1'b1;
    end

    // outer-slicer errors at one tap
    logic [9:0] tap_errors;
    assign tap_errors = done_count == 5'd0 ? 10'h3ff
                      : {2'b00, counts[0 +: 8]} + {2'b00, counts[16 +: 8]}
                      + {2'b00, counts[24 +: 8]} + {2'b00, counts[40 +: 8]};

    // ==============================================================
    // Trim search
    // ==============================================================

    logic [5:0]  saturated;
    logic [29:0] sar_next;
    logic [4:0]  middle_first [0:1];

    always_comb
        for (int s = 0; s < 6; s++) begin
            logic [4:0] code;
            code = trim[5*s +: 5];
            saturated[s] = sar_mask[s] && (code == 5'd31 || (code == 5'd0 && !mostly_ones[s]));
            // trial bit kept while the slicer decides mostly one, then the next bit set
            sar_next[5*s +: 5] = (mostly_ones[s] ? code : code & ~sar_bit) | (sar_bit >> 1);
        end

    // ==============================================================
    // Sweep records
    // ==============================================================

    logic [9:0] tap_best_errors;
    logic [2:0] tap_best, tap_zero_first, tap_zero_last;
    logic       tap_zero_seen;
    logic [4:0] outer_first [0:3];
    logic [4:0] outer_last  [0:3];
    logic [3:0] outer_seen;

    // middle of each outer slicer's error-free run of codes
    logic [4:0] outer_middle [0:3];
    logic [5:0] outer_failed;
    always_comb begin
        outer_failed = '0;
        for (int i = 0; i < 4; i++) begin
            outer_middle[i] = 5'(({1'b0, outer_first[i]} + {1'b0, outer_last[i]}) >> 1);
            if (!outer_seen[i] || outer_middle[i] == 5'd0 || outer_middle[i] == 5'd31)
                outer_failed[outer_slicer(i)] = 1'b1;
        end
    end

    always_ff @(posedge wclk or negedge wclk_rst_n)
        if (!wclk_rst_n) begin
            tap_best_errors <= '0;
            tap_best        <= '0;
            tap_zero_first  <= '0;
            tap_zero_last   <= '0;
            tap_zero_seen   <= 1'b0;
            outer_seen      <= '0;
            for (int i = 0; i < 4; i++) begin
                outer_first[i] <= '0;
                outer_last[i]  <= '0;
            end
            middle_first[0] <= '0;
            middle_first[1] <= '0;
        end else begin
            if (tap_record) begin
                if (record_first || tap_errors < tap_best_errors) begin
                    tap_best_errors <= tap_errors;
                    tap_best        <= record_code[2:0];
                end
                if (tap_errors == 10'd0) begin
                    if (!tap_zero_seen) tap_zero_first <= record_code[2:0];
                    tap_zero_last <= record_code[2:0];
                    tap_zero_seen <= 1'b1;
                end
            end
            if (outer_record)
                for (int i = 0; i < 4; i++)
                    if (!any_errors[outer_slicer(i)]) begin
                        if (!outer_seen[i]) outer_first[i] <= record_code;
                        outer_last[i] <= record_code;
                        outer_seen[i] <= 1'b1;
                    end
            if (sweep_clear) begin
                tap_zero_seen <= 1'b0;
                outer_seen    <= '0;
            end

            // second middle pass: the codes found on the first
            if (middle_keep) begin
                middle_first[0] <= trim[5 +: 5];
                middle_first[1] <= trim[20 +: 5];
            end
        end

    // ==============================================================
    // Codes
    // ==============================================================

    // Training's writes win over the register port's.
    logic [7:0] errors;

    always_ff @(posedge wclk or negedge wclk_rst_n)
        if (!wclk_rst_n) begin
            trim   <= {6{5'd16}};
            tap    <= 3'd4;
            errors <= '0;
        end else begin
            // port
            if (host_write)
                case (host_field)
                    FIELD_TAP:    tap         <= host_data[2:0];
                    FIELD_TRIM_E: trim[14:0]  <= host_data[14:0];
                    FIELD_TRIM_O: trim[29:15] <= host_data[14:0];
                    default: ;
                endcase
            if (host_write && host_field == FIELD_ERRORS)
                errors <= '0;
            else if (count_check && mismatch != 6'd0 && errors != 8'hff)
                errors <= errors + 8'd1;

            // trims
            for (int s = 0; s < 6; s++) begin
                if (trim_init && sar_mask[s])  trim[5*s +: 5] <= 5'd16;
                if (trim_trial && sar_mask[s]) trim[5*s +: 5] <= sar_next[5*s +: 5];
            end
            // mean of the codes found on rising and on falling crossings
            if (trim_mean)
                for (int bank = 0; bank < 2; bank++)
                    trim[5*(3*bank + 1) +: 5] <=
                        5'(({1'b0, middle_first[bank]} + {1'b0, trim[5*(3*bank + 1) +: 5]} + 6'd1) >> 1);
            for (int i = 0; i < 4; i++) begin
                if (outer_issue) trim[5*outer_slicer(i) +: 5] <= issue_code;
                if (outer_final) trim[5*outer_slicer(i) +: 5] <= outer_middle[i];
            end

            // tap
            if (tap_start) tap <= 3'd4;
            if (tap_issue) tap <= issue_code[2:0];
            if (tap_final)
                tap <= tap_zero_seen ? 3'(({1'b0, tap_zero_first} + {1'b0, tap_zero_last}) >> 1) : tap_best;
        end

    // ==============================================================
    // Flags and reads
    // ==============================================================

    always_comb
        case (flag_kind)
            FLAG_TRIM:  flags = saturated;
            FLAG_OUTER: flags = outer_failed;
            FLAG_MISMATCH: flags = mismatch;
            default:    flags = mismatch;
        endcase

    always_comb begin
        read_data = '0;
        if (host_read)
            case (host_field)
                FIELD_TAP:    read_data = {13'd0, tap};
                FIELD_TRIM_E: read_data = {1'b0, trim[14:0]};
                FIELD_TRIM_O: read_data = {1'b0, trim[29:15]};
                default:      read_data = {8'd0, errors};
            endcase
    end

endmodule
