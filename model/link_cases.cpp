// ------------------------------------------------------------------
// link_cases.cpp : training, idle, wake and traffic on the model
// ------------------------------------------------------------------
#include "link_cases.hpp"

#include <algorithm>

#include "Vbq_top.h"

namespace bq {

const std::array<const char*, 7> phase_names = {"offset", "strobe_coarse", "threshold", "strobe_fine",
                                                "align",  "check",         "wake"};

namespace {

// Register map of bq_regs
constexpr int mode_register        = 0x02;
constexpr int mode_half_bit        = 0x0001;
constexpr int counted_register     = 0x0c;      // fewest entries counted at one code
constexpr int crossing_register    = 0x0d;      // strobe code of the middle-trim search
constexpr int symbols_an_entry     = 16;

std::string flag_text(int lane, int slicer, int phase) {
    std::string slicer_name = std::to_string(slicer);
    if (slicer == 7) slicer_name = "strobe";
    if (slicer >= 0 && slicer < 6) slicer_name = std::string(slicer < 3 ? "qe" : "qo") + std::to_string(slicer % 3);
    std::string phase_name = phase >= 0 && phase < 7 ? phase_names[phase] : std::to_string(phase);
    return "error flag names lane " + std::to_string(lane) + ", slicer " + slicer_name + ", phase " + phase_name;
}

std::string short_period_text(const LinkHarness& harness) {
    return std::to_string(harness.short_clock_periods()) + " slicer clock periods shorter than a strobe period";
}

}  // namespace

// ==================================================================
// Training
// ==================================================================

void set_mode(LinkHarness& harness, bool half) {
    harness.write_register(mode_register, half ? mode_half_bit : 0);
}

TrainingOutcome run_training(LinkHarness& harness) {
    return run_training(harness, harness.model_case().half);
}

TrainingOutcome run_training(LinkHarness& harness, bool half) {
    TrainingOutcome outcome;
    Vbq_top& t = harness.top();
    const LinkParameters& p = harness.link().parameters();

    if (half || t.mode_half) set_mode(harness, half);

    t.train_req = 1;
    harness.clock();
    t.train_req = 0;

    bool started = false;
    int64_t clocks = 1;
    for (; clocks < training_limit; ++clocks) {
        TraceRow row;
        row.clock = clocks;
        row.phase = t.phase;
        row.codes.coarse = harness.strobe_coarse();
        row.codes.fine = harness.strobe_fine();
        row.codes.impedance = t.rx_zcode;
        SlicerCodes lane0 = harness.slicer_codes(0);
        row.codes.tap = lane0.tap;
        row.codes.trim = lane0.trim;
        outcome.trace.push_back(row);

        if (t.busy) {
            started = true;
            if (t.phase < phase_count) ++outcome.phase_clocks[t.phase];
        }
        if (t.error_flag || (started && !t.busy)) break;
        harness.clock();
    }

    outcome.timed_out = clocks >= training_limit;
    outcome.trained = t.trained;
    outcome.flagged = t.error_flag;
    outcome.mode_half = t.mode_half;
    if (outcome.flagged) {
        outcome.error_lane = t.error_lane;
        outcome.error_slicer = t.error_slicer;
        outcome.error_phase = t.error_phase;
    }
    outcome.cycles = t.cycles;
    outcome.symbols_per_code = symbols_an_entry * harness.read_register(counted_register);
    int crossing = harness.read_register(crossing_register);
    outcome.crossing_coarse = (crossing >> 6) & 3;
    outcome.crossing_fine = crossing & 63;
    outcome.codes.coarse = harness.strobe_coarse();
    outcome.codes.fine = harness.strobe_fine();
    outcome.codes.impedance = t.rx_zcode;
    for (int lane = 0; lane < lane_count; ++lane) outcome.lanes[lane] = harness.slicer_codes(lane);
    outcome.codes.tap = outcome.lanes[0].tap;
    outcome.codes.trim = outcome.lanes[0].trim;
    double shift = harness.model_case().strobe_shift;
    outcome.instant_e = instant_e(p, outcome.codes.coarse, outcome.codes.fine, shift);
    outcome.instant_o = instant_o(p, outcome.codes.coarse, outcome.codes.fine, shift);

    if (outcome.timed_out)
        outcome.failure = "training timed out after " + std::to_string(training_limit) + " word clocks in phase " +
                          std::to_string(static_cast<int>(t.phase));
    else if (outcome.flagged)
        outcome.failure = flag_text(outcome.error_lane, outcome.error_slicer, outcome.error_phase);
    else if (!outcome.trained)
        outcome.failure = "training ended without trained";
    else if (outcome.mode_half != half)
        outcome.failure = "training ended in the wrong mode";
    else if (harness.short_clock_periods() > 0)
        outcome.failure = short_period_text(harness);
    return outcome;
}

TrainingOutcome train_cold(const LinkParameters& parameters, const ModelCase& model_case) {
    LinkHarness harness(parameters, model_case);
    harness.reset();
    return run_training(harness);
}

// ==================================================================
// Traffic
// ==================================================================

TrafficOutcome compare_words(const LinkHarness& harness) {
    TrafficOutcome outcome;
    const auto& sent = harness.accepted();
    const auto& received = harness.delivered();
    outcome.accepted = static_cast<int64_t>(sent.size());
    outcome.delivered = static_cast<int64_t>(received.size());
    size_t common = std::min(sent.size(), received.size());
    for (size_t i = 0; i < common; ++i) {
        if (sent[i] != received[i]) ++outcome.errors;
        int64_t latency = harness.delivered_at()[i] - harness.accepted_at()[i];
        if (i == 0 || latency < outcome.latency_min) outcome.latency_min = latency;
        if (i == 0 || latency > outcome.latency_max) outcome.latency_max = latency;
    }
    outcome.errors += std::max(sent.size(), received.size()) - common;
    if (outcome.errors)
        outcome.failure = std::to_string(outcome.errors) + " word errors in " + std::to_string(outcome.accepted) +
                          " words accepted, " + std::to_string(outcome.delivered) + " delivered";
    return outcome;
}

TrafficOutcome send_words(LinkHarness& harness, int count) {
    harness.clear_traffic();
    harness.set_source(true);
    int64_t limit = 8 * static_cast<int64_t>(count) + 256;
    for (int64_t i = 0; i < limit && static_cast<int64_t>(harness.accepted().size()) < count; ++i) harness.clock();
    harness.set_source(false);
    for (int64_t i = 0; i < 256 && harness.delivered().size() < harness.accepted().size(); ++i) harness.clock();

    // A few more clocks show any word delivered twice or out of nowhere
    harness.clock(16);
    TrafficOutcome outcome = compare_words(harness);
    if (outcome.accepted < count && outcome.failure.empty())
        outcome.failure = "only " + std::to_string(outcome.accepted) + " of " + std::to_string(count) +
                          " words accepted";
    return outcome;
}

// ==================================================================
// Idle and wake
// ==================================================================

IdleOutcome enter_idle(LinkHarness& harness, bool write_with_request) {
    IdleOutcome outcome;
    Vbq_top& t = harness.top();
    if (write_with_request) harness.set_source(true);
    t.idle_req = 1;
    harness.clock();
    if (write_with_request) harness.set_source(false);

    int64_t clocks = 1;
    for (; clocks < idle_limit; ++clocks) {
        if (!t.tx_en && !t.clk_en && !t.busy) break;
        harness.clock();
    }
    outcome.word_clocks = clocks;
    outcome.accepted = static_cast<int64_t>(harness.accepted().size());
    outcome.delivered = static_cast<int64_t>(harness.delivered().size());
    outcome.idle = clocks < idle_limit && !t.error_flag;
    if (!outcome.idle)
        outcome.failure = t.error_flag ? "error flag raised entering idle"
                                       : "slice not idle after " + std::to_string(idle_limit) + " word clocks";
    return outcome;
}

WakeOutcome wake(LinkHarness& harness) {
    WakeOutcome outcome;
    Vbq_top& t = harness.top();
    t.idle_req = 0;
    t.wake_req = 1;
    harness.clock();
    t.wake_req = 0;

    // word clocks with the tails on and the driver balanced, before its first symbols
    bool started = false, enabled = false, sending = false;
    int64_t clocks = 1;
    for (; clocks < wake_limit; ++clocks) {
        if (t.tx_en && !enabled) enabled = true;
        if (enabled && !sending) {
            if (t.tx_bal) ++outcome.balanced_clocks;
            else sending = true;
        }
        if (t.busy) started = true;
        if (t.error_flag || (started && !t.busy)) break;
        harness.clock();
    }
    outcome.flagged = t.error_flag;
    outcome.mode_half = t.mode_half;
    outcome.cycles = t.cycles;
    outcome.woke = started && !t.busy && !t.error_flag && t.tx_en && t.clk_en;
    if (outcome.flagged)
        outcome.failure = "wake: " + flag_text(t.error_lane, t.error_slicer, t.error_phase);
    else if (!outcome.woke)
        outcome.failure = "no wake within " + std::to_string(wake_limit) + " word clocks";
    else if (outcome.balanced_clocks < wake_balanced_least)
        outcome.failure = "wake: the driver sent symbols " + std::to_string(outcome.balanced_clocks) +
                          " word clocks after tx_en rose, while its tails were still off";
    return outcome;
}

// ==================================================================
// Cases
// ==================================================================

CaseResult run_case(const LinkParameters& parameters, const CaseSpec& spec) {
    CaseResult result;
    result.name = spec.model.name;
    LinkHarness harness(parameters, spec.model);
    harness.reset();

    result.training = run_training(harness);
    if (!result.training.failure.empty()) {
        result.failure = result.training.failure;
        return result;
    }

    TrafficOutcome before = send_words(harness, spec.words_before);
    result.words_compared += before.accepted;
    result.word_errors += before.errors;
    if (!before.failure.empty()) {
        result.failure = "after training: " + before.failure;
        return result;
    }
    if (spec.scenario == Scenario::cold) {
        result.passed = harness.short_clock_periods() == 0;
        if (!result.passed) result.failure = short_period_text(harness);
        return result;
    }

    result.failed_at_wake = true;
    IdleOutcome idle = enter_idle(harness);
    if (!idle.idle) {
        result.failure = idle.failure;
        return result;
    }
    bool half_after = spec.model.half;
    if (spec.scenario == Scenario::switch_mode) {
        half_after = !spec.model.half;
        set_mode(harness, half_after);
    }
    harness.clock(static_cast<int>(idle_hold));

    WakeOutcome woken = wake(harness);
    result.wakes.push_back(woken);
    if (!woken.failure.empty()) {
        result.failure = woken.failure;
        return result;
    }
    if (woken.mode_half != half_after) {
        result.failure = "wake ended in the wrong mode";
        return result;
    }

    TrafficOutcome after = send_words(harness, spec.words_after);
    result.words_compared += after.accepted;
    result.word_errors += after.errors;
    if (!after.failure.empty()) {
        result.failure = "after wake: " + after.failure;
        return result;
    }
    if (spec.scenario == Scenario::wake_same_mode &&
        (before.latency_min != before.latency_max || after.latency_min != after.latency_max ||
         before.latency_min != after.latency_min)) {
        result.failure = "latency moved across the wake: " + std::to_string(before.latency_min) + " to " +
                         std::to_string(after.latency_max) + " word clocks";
        return result;
    }
    if (harness.short_clock_periods() > 0) {
        result.failure = short_period_text(harness);
        return result;
    }
    result.passed = true;
    result.failed_at_wake = false;
    return result;
}

std::vector<CaseSpec> model_cases() {
    std::vector<CaseSpec> cases;
    uint64_t seed = 100;
    auto add = [&](const std::string& name, bool half, Scenario scenario, double shift, int sign, int before) {
        CaseSpec spec;
        spec.model.name = name;
        spec.model.half = half;
        spec.model.strobe_shift = shift;
        spec.model.s2c_sign = sign;
        spec.model.seed = ++seed;
        spec.scenario = scenario;
        spec.words_before = before;
        cases.push_back(spec);
    };

    // The strobe delay at both ends of its spread moves every code's delay by 65 ps
    const double spread = 65e-12;
    add("cold_full_nominal", false, Scenario::cold, 0, +1, 128);
    add("cold_full_early", false, Scenario::cold, -spread, +1, 128);
    add("cold_full_late", false, Scenario::cold, +spread, -1, 128);
    add("cold_half_nominal", true, Scenario::cold, 0, +1, 128);
    add("cold_half_early", true, Scenario::cold, -spread, -1, 128);
    add("cold_half_late", true, Scenario::cold, +spread, +1, 128);
    add("half_train_wake_full", true, Scenario::switch_mode, 0, +1, 64);
    add("full_to_half_odd", false, Scenario::switch_mode, 0, +1, 37);
    add("full_to_half_even", false, Scenario::switch_mode, 0, -1, 38);
    add("wake_full_s2c_high", false, Scenario::wake_same_mode, 0, +1, 64);
    add("wake_full_s2c_low", false, Scenario::wake_same_mode, 0, -1, 64);
    add("wake_half_s2c_high", true, Scenario::wake_same_mode, 0, +1, 64);
    add("wake_half_s2c_low", true, Scenario::wake_same_mode, 0, -1, 64);
    return cases;
}

}  // namespace bq
