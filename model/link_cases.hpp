// ------------------------------------------------------------------
// link_cases.hpp : training, idle, wake and traffic on the model
// ------------------------------------------------------------------
#pragma once
#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "link_eye.hpp"
#include "link_harness.hpp"

namespace bq {

constexpr int phase_count = 6;   // OFFSET, STROBE coarse, THRESHOLD, STROBE fine, ALIGN, CHECK
extern const std::array<const char*, 7> phase_names;

// Counts by word clock, never by time
constexpr int64_t training_limit = 16384;
constexpr int64_t idle_limit     = 512;
constexpr int64_t wake_limit     = 512;
constexpr int64_t idle_hold      = 50;      // 500 ns at full rate, twice that at half speed

// ==================================================================
// Training
// ==================================================================

// Lane 0's codes at one word clock of training, for the datasheet's training trace
struct TraceRow {
    int64_t clock = 0;
    int phase = 0;
    Codes codes;
};

struct TrainingOutcome {
    bool trained = false;
    bool flagged = false;
    bool timed_out = false;
    bool mode_half = false;
    int error_lane = -1, error_slicer = -1, error_phase = -1;
    int64_t cycles = 0;                                  // bq_top's own count
    int symbols_per_code = 0;                            // fewest symbols counted at one code
    std::array<int64_t, phase_count> phase_clocks{};     // word clocks seen in each phase
    Codes codes;                                         // lane 0
    std::array<SlicerCodes, lane_count> lanes{};
    double instant_e = 0, instant_o = 0;                 // s after the launch of the sampled symbol
    int crossing_coarse = 0, crossing_fine = 0;          // strobe code of the middle-trim search
    std::vector<TraceRow> trace;                         // every word clock from the request on
    std::string failure;                                 // empty when trained without a flag
};

// Reset, set the case's mode and train from cold
TrainingOutcome train_cold(const LinkParameters& parameters, const ModelCase& model_case);
TrainingOutcome run_training(LinkHarness& harness);
TrainingOutcome run_training(LinkHarness& harness, bool half);

// ==================================================================
// Traffic, idle and wake
// ==================================================================

struct TrafficOutcome {
    int64_t accepted = 0, delivered = 0, errors = 0;
    int64_t latency_min = 0, latency_max = 0;            // word clocks from acceptance to delivery
    std::string failure;
};

// Sends words until count are accepted, then waits for every one to be delivered
TrafficOutcome send_words(LinkHarness& harness, int count);

// Compares what was accepted with what was delivered, word by word and in order
TrafficOutcome compare_words(const LinkHarness& harness);

struct IdleOutcome {
    bool idle = false;
    int64_t word_clocks = 0;
    int64_t accepted = 0, delivered = 0;                 // at the moment the slice gated
    std::string failure;
};

// Raises idle_req until the slice has drained and gated. With a word, that word is offered in the same clock.
IdleOutcome enter_idle(LinkHarness& harness, bool write_with_request = false);

struct WakeOutcome {
    bool woke = false;
    bool flagged = false;
    bool mode_half = false;
    int64_t cycles = 0;
    int64_t balanced_clocks = 0;                         // word clocks balanced after tx_en rose
    std::string failure;
};

// The driver's tails take about 1.5 ns to return after tx_en rises, so its symbols may follow a whole
// word clock later at the earliest
constexpr int64_t wake_balanced_least = 1;

WakeOutcome wake(LinkHarness& harness);

// Mode register, in effect from the next wake
void set_mode(LinkHarness& harness, bool half);

// ==================================================================
// Cases of the model bench
// ==================================================================

enum class Scenario { cold, wake_same_mode, switch_mode };

struct CaseSpec {
    ModelCase model;
    Scenario scenario = Scenario::cold;
    int words_before = 64;
    int words_after = 128;
};

struct CaseResult {
    std::string name;
    bool passed = false;
    std::string failure;
    bool failed_at_wake = false;                         // idle, wake or the words after it
    TrainingOutcome training;
    std::vector<WakeOutcome> wakes;
    int64_t words_compared = 0, word_errors = 0;
};

CaseResult run_case(const LinkParameters& parameters, const CaseSpec& spec);

// Cold training in each mode at both ends of the strobe spread, wakes with either sign of rx_s2c
// offset, and mode switches after odd and even word counts
std::vector<CaseSpec> model_cases();

}  // namespace bq
