// ------------------------------------------------------------------
// bq_seq.sv : training, idle, wake and mode change
// ------------------------------------------------------------------
module bq_seq #(
    parameter int LANES = 16
) (
    input  logic                 clk,
    input  logic                 rst_n,

    // requests
    input  logic                 train_req,
    input  logic                 idle_req,
    input  logic                 wake_req,
    input  logic                 tx_valid,

    // codes in effect
    input  logic [5:0]           coarse_step,
    input  logic                 mode_request,
    input  logic                 bank_slip,
    input  logic [3:0]           word_slip,

    // code writes
    output logic                 strobe_load,
    output logic [1:0]           coarse_value,
    output logic [5:0]           fine_value,
    output logic                 slip_load,
    output logic                 bank_slip_value,
    output logic [3:0]           word_slip_value,
    output logic                 train_cycles_load,
    output logic                 wake_cycles_load,

    // training steps of every lane, and what the lanes found
    output logic                 sar_middle_only,
    output logic                 trim_init,
    output logic                 trim_trial,
    output logic [4:0]           sar_bit,
    output logic                 middle_keep,
    output logic                 trim_mean,
    output logic                 tap_start,
    output logic                 sweep_clear,
    output logic [4:0]           issue_code,
    output logic                 tap_issue,
    output logic                 outer_issue,
    output logic [4:0]           record_code,
    output logic                 record_first,
    output logic                 tap_record,
    output logic                 outer_record,
    output logic                 tap_final,
    output logic                 outer_final,
    output logic [1:0]           flag_kind,
    output logic                 all_slicers,
    output logic [4:0]           done_count,
    output logic                 count_check,
    input  logic [LANES-1:0]     lane_bad,
    input  logic [LANES*2-1:0]   middle_high,
    input  logic [LANES*6-1:0]   flags,

    // transmit side
    output logic                 tx_en,
    output logic                 tx_bal,
    output logic                 tx_ready,
    output logic                 tx_accept,
    output logic [1:0]           tx_kind,
    output logic                 tx_wide,
    output logic                 tx_gen_load,
    output logic                 alternate_phase,
    output logic                 mode_half,

    // receive side
    output logic                 rx_zero,
    output logic                 clk_en,
    output logic                 divider_run,
    output logic [1:0]           read_mode,
    output logic                 rx_wide,
    output logic [1:0]           epoch_gray,
    output logic                 count_errors,
    output logic                 stats_add,
    output logic                 stats_fresh,
    output logic                 ref_load,
    output logic                 check,
    input  logic                 line_valid,
    input  logic [1:0]           line_tag,
    input  logic                 read_started,
    input  logic [2:0]           occupancy,
    input  logic                 marker_found,
    input  logic                 marker_high,
    input  logic [3:0]           marker_position,
    output logic                 rx_valid,

    // status
    output logic                 trained,
    output logic                 busy,
    output logic                 error_flag,
    output logic [3:0]           error_lane,
    output logic [2:0]           error_slicer,
    output logic [2:0]           error_phase,
    output logic [15:0]          cycles,
    output logic [2:0]           phase,
    output logic [4:0]           latency,
    output logic [15:0]          words_accepted,
    output logic [15:0]          words_delivered,
    output logic [4:0]           fewest_counted,
    output logic [7:0]           crossing_code,
    output logic [7:0]           unit_measured
);

    // ==============================================================
    // Constants
    // ==============================================================

    localparam logic [1:0] KIND_PRBS      = 2'd0;
    localparam logic [1:0] KIND_DATA      = 2'd1;
    localparam logic [1:0] KIND_MARKER    = 2'd2;
    localparam logic [1:0] KIND_ALTERNATE = 2'd3;

    localparam logic [1:0] READ_PAUSE = 2'd0;
    localparam logic [1:0] READ_RUN   = 2'd1;
    localparam logic [1:0] READ_DRAIN = 2'd2;
    localparam logic [1:0] READ_FREE  = 2'd3;

    localparam logic [2:0] PHASE_OFFSET = 3'd0;
    localparam logic [2:0] PHASE_COARSE = 3'd1;
    localparam logic [2:0] PHASE_THRESH = 3'd2;
    localparam logic [2:0] PHASE_FINE   = 3'd3;
    localparam logic [2:0] PHASE_ALIGN  = 3'd4;
    localparam logic [2:0] PHASE_CHECK  = 3'd5;
    localparam logic [2:0] PHASE_WAKE   = 3'd6;
    localparam logic [2:0] PHASE_NONE   = 3'd7;

    localparam logic [2:0] STROBE_SLICER = 3'd7;

    // Dwell lengths in word clocks and entries measured in each. Every code counts at least 8 whole
    // entries of its own after the gate and the dropped first entry, so it sees the whole PRBS7Q period.
    localparam logic [15:0] DWELL_STROBE = 16'd12;
    localparam logic [15:0] DWELL_TAP    = 16'd16;
    localparam logic [15:0] DWELL_OUTER  = 16'd10;
    localparam logic [4:0]  ENTRIES_SAR   = 5'd16;
    localparam logic [4:0]  ENTRIES_SWEEP = 5'd8;
    localparam logic [4:0]  ENTRIES_TAP   = 5'd14;

    // The fine sweep covers the coarse window and this many codes on either side of it.
    localparam logic [9:0]  FINE_MARGIN  = 10'd12;

    localparam logic [7:0]  CHECK_TRAIN  = 8'd64;
    localparam logic [7:0]  CHECK_WAKE   = 8'd16;
    localparam logic [7:0]  MARK_WAIT    = 8'd40;

    // Phase time-outs in word clocks. A strobe sweep takes at most 256 codes of 12 word clocks.
    function automatic logic [15:0] time_limit(input logic [2:0] which);
        case (which)
            PHASE_OFFSET: return 16'd512;
            PHASE_COARSE: return 16'd3328;
            PHASE_THRESH: return 16'd1024;
            PHASE_FINE:   return 16'd3328;
            PHASE_ALIGN:  return 16'd160;
            PHASE_CHECK:  return 16'd160;
            PHASE_WAKE:   return 16'd64;
            default:      return 16'hffff;
        endcase
    endfunction

    // joined strobe scale: position = coarse * K + fine, lowest coarse setting that reaches it
    typedef logic signed [9:0] position_t;

    function automatic logic [7:0] code_of(input position_t position, input logic [5:0] step);
        logic [8:0] fine;
        logic [1:0] coarse;
        fine = position < 0 ? 9'd0 : position[8:0];
        coarse = 2'd0;
        for (int i = 0; i < 3; i++)
            if (fine > 9'd63) begin
                fine = fine - {3'd0, step};
                coarse = coarse + 2'd1;
            end
        if (fine > 9'd63) fine = 9'd63;
        return {coarse, fine[5:0]};
    endfunction

    // The bank swap makes the scale periodic in one unit interval, so a position beyond either end
    // is reached one unit interval away. Only a sweep that had to join its ends wraps.
    function automatic position_t wrapped(input position_t position, input position_t limit, input position_t period);
        if (position < 0)     return position + period;
        if (position > limit) return position - period;
        return position;
    endfunction

    function automatic logic [6:0] first_set(input logic [LANES*6-1:0] found);
        logic [6:0] index;
        index = '0;
        for (int i = LANES*6 - 1; i >= 0; i--)
            if (found[i]) index = 7'(i);
        return index;
    endfunction

    // The epoch crosses into the strobe domain, so it leaves here in Gray code from a flop.
    function automatic logic [1:0] gray2(input logic [1:0] value);
        return value ^ {1'b0, value[1]};
    endfunction

    // ==============================================================
    // States
    // ==============================================================

    typedef enum logic [4:0] {
        ST_UNTRAINED, ST_READY, ST_FAILED, ST_IDLE,
        ST_START, ST_HOLD, ST_PRIME,
        ST_OFFSET, ST_COARSE, ST_TAP, ST_OUTER, ST_CROSS, ST_MIDDLE, ST_FINE,
        ST_MARK, ST_CHECK, ST_SETTLE,
        ST_DRAIN, ST_GATE, ST_WAKE
    } state_t;

    typedef enum logic [1:0] {
        MARK_ALIGN_FIRST, MARK_ALIGN_SECOND, MARK_WAKE
    } mark_t;

    state_t      state, resume, after_settle;
    logic        clocks_on;
    mark_t       mark;
    logic [15:0] word_count, timer, phase_timer;
    logic        waking, wake_pending;
    logic [1:0]  epoch;
    logic [2:0]  sar_step;              // 0 to 4: bits 4 to 0, 5: verify
    logic        middle_pass;

    // sweep
    logic [1:0]  sweep_coarse;
    logic [5:0]  sweep_fine;
    position_t   sweep_position, sweep_end, centre, initial_end, highest;
    logic        start_clean, initial_run;
    logic [LANES-1:0] lane_start_clean;
    logic [4:0]  sweep_code;
    logic        sweep_last, sweep_closed;
    logic [7:0]  issued, results;
    position_t   step_value [0:3];
    logic        joined_scale;
    position_t   unit_held, window_half;

    // crossing search
    logic              cross_up, cross_measured;
    logic [7:0]        cross_low, cross_high, cross_probe;
    logic [LANES*2-1:0] cross_reference;
    position_t         crossing, cross_position;
    logic              cross_begin, cross_result, cross_flip, cross_done, cross_missed, cross_issue;
    logic [7:0]        cross_room, cross_low_next, cross_high_next, cross_limit, cross_next;
    logic [6:0]        cross_changed;

    // measurement
    logic        arm, measure_done;
    logic [4:0]  entries_wanted;
    logic [1:0]  measure_epoch, done_epoch;
    logic        measure_active, measure_skipped, measure_reported;
    logic [4:0]  measure_count;

    // marker and lockstep
    logic [15:0] mark_word;
    logic [7:0]  check_count;
    logic [4:0]  slip_pending;

    // strobe code changes, made only while the slicer clocks are gated
    logic        strobe_request, clock_gate;
    logic [1:0]  gate_step;
    logic [1:0]  request_coarse, gate_coarse;
    logic [5:0]  request_fine, gate_fine;

    // ==============================================================
    // Derived values
    // ==============================================================

    logic [5:0] fine_start;
    position_t  position_limit, span, step_value_now;
    logic [7:0] coarse_times_step;
    logic [6:0] flagged_index;

    assign fine_start     = (coarse_step >= 6'd60) ? 6'd0 : 6'd60 - coarse_step;
    assign position_limit = 10'(3 * {4'd0, coarse_step} + 10'd63);
    assign span           = window_half + FINE_MARGIN;

    assign coarse_times_step = 8'(sweep_coarse) * {2'b00, coarse_step};

    // Each lane returns its flags of the kind that the state asks for: trims at a rail in the trim
    // searches, outer trims without a clean middle, and lockstep mismatches.
    localparam logic [1:0] FLAG_MISMATCH = 2'd0;
    localparam logic [1:0] FLAG_TRIM     = 2'd1;
    localparam logic [1:0] FLAG_OUTER    = 2'd2;

    assign flag_kind   = (state == ST_OFFSET || state == ST_MIDDLE) ? FLAG_TRIM
                       : state == ST_OUTER ? FLAG_OUTER : FLAG_MISMATCH;
    assign all_slicers = state == ST_FINE;

    logic [LANES*6-1:0] saturated, outer_failed, mismatch;
    assign saturated    = flags;
    assign outer_failed = flags;
    assign mismatch     = flags;

    logic checked;

    // ==============================================================
    // Measurement of one dwell
    // ==============================================================

    // Each entry carries the epoch that the strobe domain saw when it began, so a dwell counts only
    // entries taken wholly under its own codes, whatever the latency of the path. The first entry of
    // an epoch is dropped to let the analog settle.
    logic tag_same, tag_next;
    assign tag_same    = line_valid && measure_active && line_tag == measure_epoch;
    assign tag_next    = line_valid && measure_active && line_tag == measure_epoch + 2'd1;
    assign stats_add   = tag_same && measure_skipped && !measure_reported && measure_count < entries_wanted;
    assign stats_fresh = measure_count == 5'd0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            measure_epoch    <= '0;
            measure_active   <= 1'b0;
            measure_skipped  <= 1'b0;
            measure_reported <= 1'b0;
            measure_count    <= '0;
            measure_done     <= 1'b0;
            done_epoch       <= '0;
            done_count       <= '0;
        end else begin
            measure_done <= 1'b0;
            if (arm) begin
                measure_active   <= 1'b1;
                measure_epoch    <= epoch;
                measure_skipped  <= 1'b0;
                measure_reported <= 1'b0;
                measure_count    <= '0;
            end else if (tag_same) begin
                if (!measure_skipped) measure_skipped <= 1'b1;
                else if (stats_add) begin
                    measure_count <= measure_count + 5'd1;
                    if (measure_count + 5'd1 == entries_wanted) begin
                        measure_done     <= 1'b1;
                        measure_reported <= 1'b1;
                        done_epoch       <= measure_epoch;
                        done_count       <= measure_count + 5'd1;
                    end
                end
            end else if (tag_next) begin
                if (!measure_reported) begin
                    measure_done <= 1'b1;
                    done_epoch   <= measure_epoch;
                    done_count   <= measure_count;
                end
                measure_epoch    <= measure_epoch + 2'd1;
                measure_skipped  <= 1'b1;
                measure_reported <= 1'b0;
                measure_count    <= '0;
            end
        end

    // ==============================================================
    // Outputs decoded from the state
    // ==============================================================

    // Slips in line symbols: a strobe period is two, and in half speed the entry of a pair is sixteen.
    // A level-3 marker ends the word. A wide word's first half ends on a level-2 marker, and in half-speed
    // data a marker at symbol 7 shows the pair taken one entry off.
    logic        marker_expected, marker_swapped, marker_good, realign, half_repeat;
    logic [4:0]  sigma_now, sigma_new, sigma_mask;
    assign half_repeat = mode_half && !rx_wide;
    assign sigma_mask  = mode_half ? 5'h1f : 5'h0f;
    assign sigma_now   = {word_slip, 1'b0} - {4'd0, bank_slip};
    assign sigma_new   = sigma_now + 5'(marker_position) + 5'd1 + ((mode_half && marker_high) ? 5'd16 : 5'd0);

    assign marker_expected = marker_position == 4'd15 && marker_high;
    assign marker_swapped  = half_repeat && marker_position == 4'd7 && marker_high;
    // A release after wake can land a strobe period off the one that ALIGN trained against, so the
    // wake's marker may move the slips once, as ALIGN's first marker does.
    assign realign = state == ST_MARK && marker_found && (half_repeat ? marker_swapped
                     : (mark == MARK_ALIGN_FIRST || mark == MARK_WAKE)
                       && ((sigma_new ^ sigma_now) & sigma_mask) != 5'd0);

    assign marker_good = state == ST_MARK && marker_found && !realign && marker_expected;
    assign ref_load    = marker_good;
    assign check       = state == ST_CHECK && line_valid;
    assign tx_accept   = state == ST_READY && tx_ready && tx_valid;
    assign alternate_phase = middle_pass;
    assign count_errors = state == ST_COARSE || state == ST_TAP || state == ST_OUTER || state == ST_FINE;

    always_comb begin
        tx_kind = KIND_PRBS;
        tx_gen_load = 1'b0;
        case (state)
            ST_READY:  tx_kind = KIND_DATA;
            ST_CROSS, ST_MIDDLE: tx_kind = KIND_ALTERNATE;
            ST_MARK: begin
                if (timer == 16'd0) tx_kind = KIND_MARKER;
                tx_gen_load = timer == 16'd2;
            end
            default: ;
        endcase
    end

    // ==============================================================
    // Code writes
    // ==============================================================

    logic sweep_issue, sweep_done;
    assign sweep_issue = timer == 16'd0 && !sweep_last;
    assign sweep_done  = sweep_closed && results == issued && !measure_done;

    logic [1:0]  window_state    [0:LANES-1];
    logic        run_open, run_left_edge, seen_bad, have_best;
    position_t   run_start, run_end, best_start, best_end;

    // A coarse sweep that starts and ends inside the eye with one crossing between and no whole window
    // joins its two end runs, one unit interval apart, into one window. The line shows a single crossing
    // there, so the unit interval cannot be measured. It is taken midway between the least that keeps
    // the next crossings outside the sweep and the sweep's span less four codes, which the delay line
    // exceeds by at least four fine steps.
    logic      joined_window;
    position_t unit_low, unit_high, unit_estimate;
    assign unit_low      = (position_limit - initial_end > run_start) ? position_limit - initial_end : run_start;
    assign unit_high     = position_limit - 10'sd4;
    assign unit_estimate = unit_low >= unit_high ? unit_low : (unit_low + unit_high) >>> 1;
    assign joined_window = start_clean && run_open && run_left_edge && !have_best;

    // first lane without a window of its own
    logic [3:0] lane_without;
    always_comb begin
        lane_without = '0;
        for (int lane = LANES - 1; lane >= 0; lane--)
            if (window_state[lane] != 2'd3
                && !(state == ST_COARSE && lane_start_clean[lane] && window_state[lane] == 2'd2))
                lane_without = 4'(lane);
    end

    position_t best_centre, joined_centre;
    assign best_centre   = (best_start + best_end) >>> 1;
    assign joined_centre = (run_start + initial_end + unit_estimate) >>> 1;

    // Trim steps of every lane: the trial bit set first, then kept while the slicer decides mostly one.
    logic in_sar_state;
    assign in_sar_state = state == ST_OFFSET || state == ST_MIDDLE;
    assign sar_bit      = 5'd16 >> sar_step;
    assign trim_init    = in_sar_state && timer == 16'd0 && sar_step == 3'd0;
    assign trim_trial   = in_sar_state && !trim_init && measure_done && sar_step < 3'd5;
    assign trim_mean    = in_sar_state && !trim_init && measure_done && sar_step >= 3'd5
                          && state == ST_MIDDLE && middle_pass;

    // Tap and outer-trim sweeps, and the records each lane keeps of them
    assign tap_start    = state == ST_START && timer == 16'd0;
    assign issue_code   = sweep_code;
    assign tap_issue    = state == ST_TAP && sweep_issue;
    assign outer_issue  = state == ST_OUTER && sweep_issue;
    assign tap_final    = state == ST_TAP && !sweep_issue && sweep_done;
    assign outer_final  = state == ST_OUTER && !sweep_issue && sweep_done;
    assign record_code  = step_value[done_epoch][4:0];
    assign record_first = results == 8'd0;

    // Every strobe code but the coarse sweep's comes from a position on the joined scale, through one
    // wrap and one conversion.
    position_t request_position;
    logic      request_direct, request_wrap;
    logic [7:0] direct_code, position_code;

    position_t wrap_unit;
    assign wrap_unit     = state == ST_COARSE ? unit_estimate : unit_held;
    assign position_code = code_of(request_wrap ? wrapped(request_position, position_limit, wrap_unit)
                                                : request_position, coarse_step);
    assign {request_coarse, request_fine} = request_direct ? direct_code : position_code;

    always_comb begin
        strobe_request = 1'b0;
        request_direct = 1'b1;
        request_wrap = 1'b0;
        request_position = sweep_position;
        direct_code = {2'd0, 6'd32};
        slip_load = 1'b0;
        bank_slip_value = slip_pending[0];
        word_slip_value = slip_pending[4:1];
        step_value_now = sweep_position;

        case (state)
            ST_START:
                if (timer == 16'd0) strobe_request = 1'b1;

            ST_HOLD:
                slip_load = timer >= 16'd4 && occupancy == 3'd0;

            ST_CROSS:
                if (cross_issue) begin
                    strobe_request = 1'b1;
                    request_direct = 1'b0;
                    request_position = cross_position;
                end

            ST_MIDDLE:
                if (trim_init || trim_mean) begin
                    strobe_request = 1'b1;
                    request_direct = 1'b0;
                    request_position = trim_init ? crossing : centre;
                end

            ST_COARSE, ST_FINE:
                if (sweep_issue) begin
                    strobe_request = 1'b1;
                    if (state == ST_COARSE) begin
                        direct_code    = {sweep_coarse, sweep_fine};
                        step_value_now = {2'b00, coarse_times_step} + {4'd0, sweep_fine};
                    end else begin
                        request_direct = 1'b0;
                        request_wrap   = 1'b1;
                    end
                end else if (sweep_done) begin
                    strobe_request   = 1'b1;
                    request_direct   = 1'b0;
                    request_wrap     = state == ST_FINE || joined_window;
                    request_position = (state == ST_COARSE && joined_window) ? joined_centre : best_centre;
                end

            ST_TAP, ST_OUTER:
                if (sweep_issue) step_value_now = {5'd0, sweep_code};

            default: ;
        endcase
    end

    // The code reaches the delay line a word clock after the gate closes and the gate opens a word clock
    // later, so no slicer clock pulse is cut short and the strobe-side divider, clocked through the same
    // gate, stands while the code moves.
    assign clk_en       = clocks_on && !clock_gate;
    assign strobe_load  = gate_step == 2'd1;
    assign coarse_value = gate_coarse;
    assign fine_value   = gate_fine;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gate_step   <= '0;
            clock_gate  <= 1'b0;
            gate_coarse <= '0;
            gate_fine   <= '0;
        end else if (strobe_request) begin
            gate_step   <= 2'd1;
            clock_gate  <= 1'b1;
            gate_coarse <= request_coarse;
            gate_fine   <= request_fine;
        end else if (gate_step == 2'd1) begin
            gate_step <= 2'd2;
        end else if (gate_step == 2'd2) begin
            gate_step  <= 2'd0;
            clock_gate <= 1'b0;
        end

    // ==============================================================
    // Lockstep errors
    // ==============================================================

    // Each lane counts its own lockstep errors in CHECK.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) checked <= 1'b0;
        else        checked <= check;

    assign count_check   = state == ST_CHECK && checked;
    assign flagged_index = first_set(mismatch);

    // ==============================================================
    // Sequence
    // ==============================================================

    // A phase time-out is taken before a training request, and a request before the step of the state.
    // The steps below are shared by the blocks that follow.
    logic timed_out, restart, stepping;
    assign timed_out = busy && phase != PHASE_NONE && phase_timer >= time_limit(phase);
    assign restart   = !timed_out && train_req && (state == ST_UNTRAINED || state == ST_READY || state == ST_FAILED
                                                   || state == ST_IDLE || state == ST_DRAIN || state == ST_GATE);
    assign stepping  = !timed_out && !restart;

    // receive path restart
    logic hold_done, prime_done;
    assign hold_done  = stepping && state == ST_HOLD && timer >= 16'd4 && occupancy == 3'd0;
    assign prime_done = stepping && state == ST_PRIME && read_started;

    // OFFSET and middle trims
    logic in_sar, sar_begin, sar_trial, sar_end, offset_done, middle_repeat, middle_done;
    assign in_sar        = stepping && (state == ST_OFFSET || state == ST_MIDDLE);
    assign sar_begin     = in_sar && timer == 16'd0 && sar_step == 3'd0;
    assign sar_trial     = in_sar && !sar_begin && measure_done && sar_step < 3'd5;
    assign sar_end       = in_sar && measure_done && sar_step >= 3'd5;
    assign offset_done   = sar_end && saturated == '0 && state == ST_OFFSET;
    assign middle_repeat = sar_end && saturated == '0 && state == ST_MIDDLE && !middle_pass;
    assign middle_done   = sar_end && saturated == '0 && state == ST_MIDDLE && middle_pass;

    // Crossing search: a bisection from the coarse centre towards the end with more room, on the
    // alternating pattern, for the first code at which most middle slicers of all lanes and both banks
    // decide otherwise than at the centre. The next crossing lies a unit interval further, beyond 127.

    assign cross_begin  = stepping && state == ST_CROSS && timer == 16'd0 && !cross_measured;
    assign cross_result = stepping && state == ST_CROSS && measure_done && cross_measured;

    always_comb begin
        cross_changed = '0;
        for (int i = 0; i < LANES*2; i++)
            cross_changed = cross_changed + {6'd0, middle_high[i] ^ cross_reference[i]};
    end
    assign cross_flip = cross_probe != 8'd0 && cross_changed > 7'(LANES);

    assign cross_room  = position_limit - centre >= centre ? 8'(position_limit - centre) : 8'(centre);
    assign cross_limit = cross_room > 8'd127 ? 8'd127 : cross_room;

    assign cross_low_next  = (cross_probe != 8'd0 && !cross_flip) ? cross_probe : cross_low;
    assign cross_high_next = cross_flip ? cross_probe : cross_high;
    assign cross_done      = cross_result && cross_high_next - cross_low_next <= 8'd1;
    assign cross_missed    = cross_done && cross_high_next > cross_limit;

    assign cross_issue = cross_begin || (cross_result && !cross_done);
    assign cross_next  = cross_begin ? 8'd0 : 8'((({1'b0, cross_low_next} + {1'b0, cross_high_next}) >> 1));
    assign cross_position = cross_up ? centre + {2'b00, cross_next} : centre - {2'b00, cross_next};

    // sweeps
    logic in_sweep, dwell_end, sweep_close, window_found;
    logic coarse_done, fine_done, tap_done, outer_done, sweep_start;
    assign in_sweep     = stepping && (state == ST_COARSE || state == ST_FINE || state == ST_TAP || state == ST_OUTER);
    assign dwell_end    = timer == (state == ST_TAP ? DWELL_TAP : state == ST_OUTER ? DWELL_OUTER : DWELL_STROBE) - 16'd1;
    assign sweep_close  = in_sweep && dwell_end && sweep_last && !sweep_closed;
    assign window_found = have_best || (state == ST_COARSE && joined_window);
    assign coarse_done  = stepping && state == ST_COARSE && sweep_done && window_found;
    assign fine_done    = stepping && state == ST_FINE && sweep_done && window_found;
    assign tap_done     = stepping && state == ST_TAP && sweep_done;
    assign outer_done   = stepping && state == ST_OUTER && sweep_done && outer_failed == '0;
    assign sweep_start  = offset_done || middle_done || coarse_done || tap_done;

    // ALIGN, CHECK and wake marker
    logic mark_slip, mark_taken, check_step, check_done;
    assign mark_slip  = stepping && realign;
    assign mark_taken = stepping && marker_good;
    assign check_step = stepping && state == ST_CHECK && checked;
    assign check_done = check_step && mismatch == '0 && check_count + 8'd1 == (waking ? CHECK_WAKE : CHECK_TRAIN);

    // wake
    logic wake_start, wake_release;
    assign wake_start   = stepping && state == ST_IDLE && (wake_req || wake_pending);
    assign wake_release = stepping && state == ST_WAKE && timer == 16'd2;

    // ==============================================================
    // States and transitions
    // ==============================================================

    task automatic fail(input logic [2:0] which, input logic [3:0] lane, input logic [2:0] slicer);
        error_flag   <= 1'b1;
        error_phase  <= which;
        error_lane   <= lane;
        error_slicer <= slicer;
        trained      <= 1'b0;
        busy         <= 1'b0;
        phase        <= PHASE_NONE;
        tx_en        <= 1'b0;
        tx_bal       <= 1'b0;
        rx_zero      <= 1'b0;
        clocks_on    <= 1'b0;
        divider_run  <= 1'b0;
        read_mode    <= READ_PAUSE;
        state        <= ST_FAILED;
    endtask

    task automatic flagged_fail(input logic [2:0] which, input logic [6:0] index);
        fail(which, 4'(index / 7'd6), 3'(index % 7'd6));
    endtask

    task automatic enter_phase(input logic [2:0] which);
        phase       <= which;
        phase_timer <= '0;
    endtask

    task automatic finish_training();
        trained  <= 1'b1;
        busy     <= 1'b0;
        phase    <= PHASE_NONE;
        tx_ready <= 1'b1;
        if (waking) wake_cycles_load <= 1'b1;
        else        train_cycles_load <= 1'b1;
    endtask

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state             <= ST_UNTRAINED;
            resume            <= ST_UNTRAINED;
            after_settle      <= ST_UNTRAINED;
            timer             <= '0;
            phase_timer       <= '0;
            phase             <= PHASE_NONE;
            cycles            <= '0;
            trained           <= 1'b0;
            busy              <= 1'b0;
            tx_ready          <= 1'b0;
            error_flag        <= 1'b0;
            error_lane        <= '0;
            error_slicer      <= '0;
            error_phase       <= '0;
            train_cycles_load <= 1'b0;
            wake_cycles_load  <= 1'b0;
            tx_en             <= 1'b0;
            tx_bal            <= 1'b0;
            rx_zero           <= 1'b0;
            clocks_on         <= 1'b0;
            divider_run       <= 1'b0;
            read_mode         <= READ_PAUSE;
        end else begin
            timer             <= timer + 16'd1;
            phase_timer       <= phase_timer + 16'd1;
            train_cycles_load <= 1'b0;
            wake_cycles_load  <= 1'b0;
            if (busy && state != ST_DRAIN && state != ST_GATE && cycles != 16'hffff)
                cycles <= cycles + 16'd1;

            if (timed_out)
                fail(phase, 4'd0, STROBE_SLICER);
            else if (restart) begin
                // cold training at the line rate
                state        <= ST_START;
                timer        <= '0;
                enter_phase(PHASE_OFFSET);
                cycles       <= '0;
                busy         <= 1'b1;
                trained      <= 1'b0;
                error_flag   <= 1'b0;
                error_lane   <= '0;
                error_slicer <= '0;
                error_phase  <= '0;
                tx_ready     <= 1'b0;
                tx_en        <= 1'b1;
                tx_bal       <= 1'b1;
                rx_zero      <= 1'b1;
                clocks_on    <= 1'b1;
                divider_run  <= 1'b0;
                read_mode    <= READ_DRAIN;
            end else
                case (state)
                    ST_UNTRAINED, ST_FAILED: ;

                    // ----------------------------------------------
                    // Restart of the receive path
                    // ----------------------------------------------
                    ST_START:
                        if (timer >= 16'd2) begin
                            state  <= ST_HOLD;
                            timer  <= '0;
                            resume <= ST_OFFSET;
                        end

                    // Writer held and FIFO read empty, then slips applied while the divider stands.
                    ST_HOLD: begin
                        divider_run <= 1'b0;
                        read_mode   <= READ_DRAIN;
                        if (hold_done) begin
                            state     <= ST_PRIME;
                            timer     <= '0;
                            read_mode <= READ_PAUSE;
                        end
                    end

                    ST_PRIME: begin
                        divider_run <= 1'b1;
                        read_mode   <= READ_RUN;
                        if (prime_done) begin
                            state <= resume;
                            timer <= '0;
                            if (resume == ST_READY) finish_training();
                            // The strobe gates of training leave the FIFO empty for a while, so until
                            // ALIGN an entry is read whenever one is there.
                            if (resume == ST_OFFSET) read_mode <= READ_FREE;
                        end
                    end

                    // ----------------------------------------------
                    // OFFSET and the middle trims
                    // ----------------------------------------------
                    ST_OFFSET, ST_MIDDLE:
                        if (sar_end && saturated != '0)
                            // A trim at either rail without a crossing is never taken as converged.
                            flagged_fail(state == ST_OFFSET ? PHASE_OFFSET : PHASE_THRESH, first_set(saturated));
                        else if (middle_repeat)
                            timer <= '0;
                        else if (offset_done) begin
                            state   <= ST_COARSE;
                            timer   <= '0;
                            enter_phase(PHASE_COARSE);
                            tx_bal  <= 1'b0;
                            rx_zero <= 1'b0;
                        end else if (middle_done) begin
                            state        <= ST_SETTLE;
                            timer        <= '0;
                            after_settle <= ST_FINE;
                            enter_phase(PHASE_FINE);
                        end

                    // ----------------------------------------------
                    // Sweeps
                    // ----------------------------------------------
                    ST_COARSE, ST_FINE, ST_TAP, ST_OUTER: begin
                        if (dwell_end) timer <= '0;

                        if (coarse_done) begin
                            state        <= ST_SETTLE;
                            timer        <= '0;
                            after_settle <= ST_TAP;
                            enter_phase(PHASE_THRESH);
                        end else if (fine_done) begin
                            // The strobe gates stopped the divider for whole word clocks, so ALIGN
                            // starts from a fresh release, where the slips say where an entry begins.
                            state        <= ST_SETTLE;
                            after_settle <= ST_HOLD;
                            resume       <= ST_MARK;
                            enter_phase(PHASE_ALIGN);
                        end else if (tap_done) begin
                            state <= ST_OUTER;
                            timer <= '0;
                        end else if (outer_done) begin
                            state <= ST_CROSS;
                            timer <= '0;
                        end else if (sweep_done) begin
                            // outer trim without a clean middle, or strobe sweep without a window
                            if (state == ST_OUTER)
                                flagged_fail(PHASE_THRESH, first_set(outer_failed));
                            else
                                fail(state == ST_COARSE ? PHASE_COARSE : PHASE_FINE, lane_without, STROBE_SLICER);
                        end
                    end

                    // a crossing beyond the bisection's reach is a window edge outside the sweep
                    ST_CROSS:
                        if (cross_missed)
                            fail(PHASE_THRESH, 4'd0, STROBE_SLICER);
                        else if (cross_done) begin
                            state <= ST_MIDDLE;
                            timer <= '0;
                        end

                    // the next phase starts once the strobe gate has opened again
                    ST_SETTLE:
                        if (gate_step == 2'd0) begin
                            state <= after_settle;
                            timer <= '0;
                        end

                    // ----------------------------------------------
                    // ALIGN, CHECK and the wake marker
                    // ----------------------------------------------
                    ST_MARK:
                        if (mark_slip) begin
                            state  <= ST_HOLD;
                            timer  <= '0;
                            resume <= ST_MARK;
                        end else if (mark_taken) begin
                            state <= ST_CHECK;
                            if (!waking) enter_phase(PHASE_CHECK);
                        end else if (marker_found || timer >= 16'(MARK_WAIT))
                            fail(waking ? PHASE_WAKE : PHASE_ALIGN, 4'd0, STROBE_SLICER);

                    ST_CHECK:
                        if (checked && mismatch != '0)
                            flagged_fail(waking ? PHASE_WAKE : PHASE_CHECK, flagged_index);
                        else if (check_done) begin
                            if (rx_wide) begin
                                // half-speed data keeps the later sample of a pair, so the receive
                                // side restarts with the divider held
                                state  <= ST_HOLD;
                                timer  <= '0;
                                resume <= ST_READY;
                            end else begin
                                state <= ST_READY;
                                finish_training();
                            end
                        end

                    // ----------------------------------------------
                    // Data, idle and wake
                    // ----------------------------------------------
                    ST_READY:
                        if (idle_req) begin
                            state    <= ST_DRAIN;
                            tx_ready <= 1'b0;
                            busy     <= 1'b1;
                        end

                    // every accepted word delivered at the DRAM side, then the writer stops
                    ST_DRAIN:
                        if (words_accepted == words_delivered && !tx_accept) begin
                            state       <= ST_GATE;
                            timer       <= '0;
                            divider_run <= 1'b0;
                            read_mode   <= READ_DRAIN;
                        end

                    ST_GATE:
                        if (timer >= 16'd4 && occupancy == 3'd0) begin
                            state     <= ST_IDLE;
                            tx_en     <= 1'b0;
                            clocks_on <= 1'b0;
                            read_mode <= READ_PAUSE;
                            busy      <= 1'b0;
                        end

                    // The planes keep their symbols through idle, so the driver wakes balanced and
                    // sends them only a word clock later, once its tails have been restored.
                    ST_IDLE:
                        if (wake_start) begin
                            state  <= ST_WAKE;
                            timer  <= '0;
                            enter_phase(PHASE_WAKE);
                            cycles <= '0;
                            busy   <= 1'b1;
                            tx_en  <= 1'b1;
                            tx_bal <= 1'b1;
                        end

                    // two words of strobe preamble, then the slicer clocks, then the divider
                    ST_WAKE: begin
                        if (timer == 16'd0) tx_bal <= 1'b0;
                        if (timer == 16'd1) clocks_on <= 1'b1;
                        if (wake_release) begin
                            state       <= ST_MARK;
                            timer       <= '0;
                            divider_run <= 1'b1;
                            read_mode   <= READ_RUN;
                        end
                    end

                    default: ;
                endcase
        end

    // ==============================================================
    // Dwell epochs
    // ==============================================================

    // one epoch a dwell, and one more to close a sweep
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            epoch          <= '0;
            epoch_gray     <= '0;
            arm            <= 1'b0;
            entries_wanted <= ENTRIES_SAR;
        end else begin
            arm <= 1'b0;
            if (sar_begin || sar_trial || cross_issue || (in_sweep && sweep_issue) || sweep_close) begin
                epoch      <= epoch + 2'd1;
                epoch_gray <= gray2(epoch + 2'd1);
            end
            if (sar_begin || sar_trial || cross_issue || (in_sweep && sweep_issue && issued == 8'd0))
                arm <= 1'b1;

            if (sar_begin)   entries_wanted <= ENTRIES_SAR;
            if (outer_done)  entries_wanted <= ENTRIES_SWEEP;
            if (sweep_start) entries_wanted <= coarse_done ? ENTRIES_TAP : ENTRIES_SWEEP;
        end

    // ==============================================================
    // OFFSET and the middle trims
    // ==============================================================

    // The second middle pass runs with the pattern one symbol on, so each bank sees the other crossing.
    assign middle_keep = middle_repeat;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sar_step        <= '0;
            sar_middle_only <= 1'b0;
            middle_pass     <= 1'b0;
        end else begin
            // every slicer for OFFSET, the middle slicers after the outer trims
            if (prime_done) begin
                sar_step <= '0;
                if (resume == ST_OFFSET) sar_middle_only <= 1'b0;
            end
            if (outer_done) begin
                sar_step        <= '0;
                middle_pass     <= 1'b0;
                sar_middle_only <= 1'b1;
            end

            if (sar_trial) sar_step <= sar_step + 3'd1;

            if (middle_repeat) begin
                middle_pass <= 1'b1;
                sar_step    <= '0;
            end
        end

    // ==============================================================
    // Sweeps
    // ==============================================================

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sweep_coarse   <= '0;
            sweep_fine     <= '0;
            sweep_position <= '0;
            sweep_end      <= '0;
            sweep_code     <= '0;
            sweep_last     <= 1'b0;
            sweep_closed   <= 1'b0;
            issued         <= '0;
            results        <= '0;
            centre         <= '0;
            for (int i = 0; i < 4; i++) step_value[i] <= '0;
            joined_scale   <= 1'b0;
            unit_held      <= '0;
            window_half    <= '0;
        end else begin
            // issue
            if (in_sweep && sweep_issue) begin
                step_value[epoch + 2'd1] <= step_value_now;
                issued <= issued + 8'd1;
                case (state)
                    ST_COARSE: begin
                        sweep_last <= sweep_coarse == 2'd3 && sweep_fine == 6'd63;
                        if (sweep_fine == 6'd63) begin
                            sweep_coarse <= sweep_coarse + 2'd1;
                            sweep_fine   <= fine_start;
                        end else
                            sweep_fine <= sweep_fine + 6'd1;
                    end
                    ST_FINE: begin
                        sweep_last     <= sweep_position >= sweep_end;
                        sweep_position <= sweep_position + 10'sd1;
                    end
                    default: begin
                        sweep_last <= sweep_code == (state == ST_TAP ? 5'd7 : 5'd31);
                        sweep_code <= sweep_code + 5'd1;
                    end
                endcase
            end
            if (sweep_close) sweep_closed <= 1'b1;
            if (in_sweep && measure_done) results <= results + 8'd1;

            // next sweep
            if (sweep_start) begin
                issued       <= '0;
                results      <= '0;
                sweep_last   <= 1'b0;
                sweep_closed <= 1'b0;
                sweep_coarse <= '0;
                sweep_fine   <= '0;
                sweep_code   <= '0;
            end
            // A joined sweep wraps at the ends, and any other stays inside the coarse scale.
            if (middle_done) begin
                sweep_position <= (joined_scale || centre >= span) ? centre - span : '0;
                sweep_end      <= (joined_scale || centre + span <= position_limit) ? centre + span : position_limit;
            end

            // strobe centre and the coarse window's half width
            if (coarse_done) begin
                centre       <= joined_window ? wrapped(joined_centre, position_limit, unit_estimate) : best_centre;
                joined_scale <= joined_window;
                unit_held    <= joined_window ? unit_estimate : '0;
                window_half  <= joined_window ? (initial_end + unit_estimate - run_start) >>> 1
                                              : (best_end - best_start) >>> 1;
            end
            if (fine_done)   centre <= wrapped(best_centre, position_limit, unit_held);
        end

    // --------------------------------------------------------------
    // Crossing search
    // --------------------------------------------------------------

    // The first probe, at the centre, gives each middle slicer's reference decision. The crossing lies
    // half a unit interval from the centre, so twice its distance is read back as the unit interval.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cross_up        <= 1'b0;
            cross_measured  <= 1'b0;
            cross_low       <= '0;
            cross_high      <= '0;
            cross_probe     <= '0;
            cross_reference <= '0;
            crossing        <= '0;
            unit_measured   <= '0;
        end else begin
            if (restart) unit_measured <= '0;
            if (outer_done) begin
                cross_up       <= position_limit - centre >= centre;
                cross_measured <= 1'b0;
                cross_low      <= '0;
                cross_high     <= cross_limit + 8'd1;
                cross_probe    <= '0;
            end
            if (cross_issue) begin
                cross_probe    <= cross_next;
                cross_measured <= 1'b1;
            end
            if (cross_result) begin
                if (cross_probe == 8'd0) cross_reference <= middle_high;
                cross_low  <= cross_low_next;
                cross_high <= cross_high_next;
            end
            if (cross_done && !cross_missed) begin
                crossing      <= cross_up ? centre + {2'b00, cross_high_next} : centre - {2'b00, cross_high_next};
                unit_measured <= {cross_high_next[6:0], 1'b0};
            end
        end

    // --------------------------------------------------------------
    // Sweep records
    // --------------------------------------------------------------

    // Each lane records its own tap and outer-trim results; the strobe window is shared.
    assign tap_record   = in_sweep && measure_done && state == ST_TAP;
    assign outer_record = in_sweep && measure_done && state == ST_OUTER;
    assign sweep_clear  = sweep_start;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            highest          <= '0;
            start_clean      <= 1'b0;
            initial_run      <= 1'b0;
            initial_end      <= '0;
            lane_start_clean <= '0;
            run_open         <= 1'b0;
            run_left_edge    <= 1'b0;
            seen_bad         <= 1'b0;
            have_best        <= 1'b0;
            run_start        <= '0;
            run_end          <= '0;
            best_start       <= '0;
            best_end         <= '0;
            for (int lane = 0; lane < LANES; lane++) window_state[lane] <= '0;
        end else begin
            if (in_sweep && measure_done)
                case (state)
                    // The overlap codes of a coarse setting come back to positions already seen, and
                    // only the first visit of a position enters the record.
                    ST_COARSE, ST_FINE: if (results == 8'd0 || step_value[done_epoch] > highest) begin
                        highest <= step_value[done_epoch];
                        if (results == 8'd0) begin
                            start_clean      <= lane_bad == '0;
                            initial_run      <= lane_bad == '0;
                            initial_end      <= step_value[done_epoch];
                            lane_start_clean <= ~lane_bad;
                        end else if (initial_run && lane_bad == '0 && step_value[done_epoch] > initial_end)
                            initial_end <= step_value[done_epoch];
                        if (lane_bad != '0) initial_run <= 1'b0;
                        if (lane_bad != '0) begin
                            if (run_open && run_left_edge
                                && (!have_best || run_end - run_start > best_end - best_start)) begin
                                have_best  <= 1'b1;
                                best_start <= run_start;
                                best_end   <= run_end;
                            end
                            run_open <= 1'b0;
                            seen_bad <= 1'b1;
                        end else if (!run_open) begin
                            run_open      <= 1'b1;
                            run_left_edge <= seen_bad;
                            run_start     <= step_value[done_epoch];
                            run_end       <= step_value[done_epoch];
                        end else if (step_value[done_epoch] > run_end)
                            run_end <= step_value[done_epoch];
                        for (int lane = 0; lane < LANES; lane++)
                            case (window_state[lane])
                                2'd0: if (lane_bad[lane])  window_state[lane] <= 2'd1;
                                2'd1: if (!lane_bad[lane]) window_state[lane] <= 2'd2;
                                2'd2: if (lane_bad[lane])  window_state[lane] <= 2'd3;
                                default: ;
                            endcase
                    end
                    default: ;
                endcase

            if (sweep_start) begin
                run_open      <= 1'b0;
                run_left_edge <= 1'b0;
                seen_bad      <= 1'b0;
                have_best     <= 1'b0;
                start_clean   <= 1'b0;
                initial_run   <= 1'b0;
                for (int lane = 0; lane < LANES; lane++) window_state[lane] <= '0;
            end
        end

    // ==============================================================
    // ALIGN, CHECK and the wake marker
    // ==============================================================

    logic [4:0] marker_latency;
    assign marker_latency = 5'(word_count - mark_word);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            word_count   <= '0;
            mark         <= MARK_ALIGN_FIRST;
            mark_word    <= '0;
            latency      <= '0;
            check_count  <= '0;
            slip_pending <= '0;
        end else begin
            word_count <= word_count + 16'd1;

            // slips in effect at the request, then those the marker asks for
            if (restart) slip_pending <= {word_slip, bank_slip};
            if (mark_slip)
                slip_pending <= half_repeat ? {word_slip ^ 4'b1000, bank_slip}
                                            : {sigma_new[4:1] + {3'b000, sigma_new[0]}, sigma_new[0]};

            if (fine_done)    mark <= MARK_ALIGN_FIRST;
            if (mark_slip)    mark <= MARK_ALIGN_SECOND;
            if (wake_release) mark <= MARK_WAKE;

            // first word after the release
            if (prime_done && resume == ST_MARK) mark_word <= word_count + 16'd1;
            if (wake_release)                    mark_word <= word_count + 16'd1;

            if (mark_taken) begin
                latency     <= marker_latency;
                check_count <= '0;
            end
            if (check_step) check_count <= check_count + 8'd1;
        end

    // ==============================================================
    // Data, idle and wake
    // ==============================================================

    logic [31:0] valid_pipe;
    logic        train_half;
    // The data word is decoded from the line register itself, a word clock ahead of the registered
    // marker flag that the latency was counted to.
    assign rx_valid = latency > 5'd1 && valid_pipe[latency - 5'd2];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            valid_pipe      <= '0;
            words_accepted  <= '0;
            words_delivered <= '0;
            waking          <= 1'b0;
            wake_pending    <= 1'b0;
            mode_half       <= 1'b0;
            train_half      <= 1'b0;
            tx_wide         <= 1'b0;
            rx_wide         <= 1'b0;
        end else begin
            // words accepted against words delivered
            valid_pipe <= {valid_pipe[30:0], tx_accept};
            if (tx_accept) words_accepted  <= words_accepted + 16'd1;
            if (rx_valid)  words_delivered <= words_delivered + 16'd1;

            // a wake asked for while the slice drains
            if (wake_req && (state == ST_DRAIN || state == ST_GATE)) wake_pending <= 1'b1;

            // A cold training takes the mode asked for, with wide words in half speed until CHECK ends.
            // The mode changes only once the strobe side has stopped writing, and the receive side takes
            // the width of the transmit side at each restart.
            if (restart) begin
                waking       <= 1'b0;
                wake_pending <= 1'b0;
                train_half   <= mode_request;
            end
            if (hold_done) begin
                if (resume == ST_OFFSET) begin
                    mode_half <= train_half;
                    tx_wide   <= train_half;
                    rx_wide   <= train_half;
                end else
                    rx_wide <= tx_wide;
            end
            if (check_done) tx_wide <= 1'b0;

            if (wake_start) begin
                waking       <= 1'b1;
                wake_pending <= 1'b0;
                mode_half    <= mode_request;
                tx_wide      <= 1'b0;
                rx_wide      <= 1'b0;
            end
        end

    // strobe code at which the middle trims are searched
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                                   crossing_code <= '0;
        else if (state == ST_MIDDLE && trim_init)     crossing_code <= {request_coarse, request_fine};

    // fewest entries counted at one code since training started
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)        fewest_counted <= '1;
        else if (restart)  fewest_counted <= '1;
        else if (measure_done && done_count < fewest_counted)
            fewest_counted <= done_count;

endmodule
