// ------------------------------------------------------------------
// link_harness.hpp : clocks of the Verilated bq_top around the model
// ------------------------------------------------------------------
#pragma once
#include <array>
#include <cstdint>
#include <memory>
#include <random>
#include <vector>

#include "link_model.hpp"

class Vbq_top;
class VerilatedContext;

namespace bq {

using Word = std::array<uint32_t, lane_count>;   // lane L's 16 symbols in element L

// Planes of clk200 cycle k launch symbols 8 (k + launch_latency) + i
constexpr int launch_latency = 1;

constexpr int64_t femtoseconds_a_second = 1000000000000000;
constexpr int64_t clk200_period         = 5000000;   // fs
constexpr int64_t unit_interval_fs      = 625000;

class LinkHarness {
public:
    LinkHarness(const LinkParameters& parameters, const ModelCase& model_case);
    ~LinkHarness();
    LinkHarness(const LinkHarness&) = delete;
    LinkHarness& operator=(const LinkHarness&) = delete;

    Vbq_top& top() { return *top_; }
    LinkModel& link() { return link_; }
    const ModelCase& model_case() const { return case_; }

    // Word clocks with rst_n low, then released after a rising edge
    void reset(int word_clocks = 8);

    // Runs through the next rising wclk edge. Inputs set after a call are seen at the edge after it.
    void clock();
    void clock(int count);

    // One word clock with reg_we high
    void write_register(int address, int value);

    // The read port is combinational, so a read takes no clock
    int read_register(int address);

    // ==============================================================
    // Traffic
    // ==============================================================

    void set_source(bool on);
    const std::vector<Word>& accepted() const { return accepted_; }
    const std::vector<Word>& delivered() const { return delivered_; }
    const std::vector<int64_t>& accepted_at() const { return accepted_at_; }
    const std::vector<int64_t>& delivered_at() const { return delivered_at_; }
    void clear_traffic();

    int64_t word_clocks() const { return word_clocks_; }
    int64_t now() const { return now_; }
    int64_t sclk_edges() const { return sclk_edges_; }

    // Slicer clock periods shorter than a strobe period, which a code change while the clocks run makes
    int64_t short_clock_periods() const { return short_periods_; }

    // Codes of a lane and the strobe as the logic drives them now
    SlicerCodes slicer_codes(int lane) const;
    int strobe_coarse() const;
    int strobe_fine() const;

    // Strobe delays with the case's shift, launching edge to the slicer clock
    double delay_e(int coarse, int fine) const;
    double delay_o(int coarse, int fine) const;

private:
    void evaluate();
    void clk200_rise();
    void clk200_fall();
    void strobe_candidate();
    void set_strobe(bool high);
    void sclk_fall();
    void decide();
    void launch_planes();
    void schedule_candidate(int64_t after);
    void next_source_word();

    LinkParameters parameters_;
    ModelCase case_;
    LinkModel link_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vbq_top> top_;

    int64_t now_ = 0;
    int64_t word_clocks_ = 0;
    int64_t sclk_edges_ = 0;

    // word and serialiser clocks
    int64_t clk200_cycle_ = 0;
    int64_t next_clk200_rise_ = 0;
    int64_t next_clk200_fall_ = clk200_period / 2;
    int word_phase_ = 0;
    int word_divider_ = 2;
    bool word_edge_done_ = false;
    std::array<uint32_t, 4> pending_msb_{}, pending_lsb_{};
    bool pending_planes_ = false;

    // strobe and gate
    int64_t candidate_ = 0;                 // index m of the next strobe launch
    int64_t candidate_time_ = 0;
    int64_t candidate_launch_ = 0;
    int candidate_coarse_ = 0, candidate_fine_ = 0;
    int64_t sclk_fall_time_ = -1;
    bool previous_open_ = false;
    bool strobe_was_present_ = false;

    struct PendingDecision {
        int64_t time = 0;          // q of the bank reaches rx_q
        double sample = 0;         // s, effective sampling instant
        int bank = 0;              // 0 E, 1 O
    };
    std::vector<PendingDecision> decisions_;     // by time
    void insert_decision(const PendingDecision& pending);
    int64_t last_edge_ = -1;
    int64_t short_periods_ = 0;

    // traffic
    bool source_on_ = false;
    Word source_word_{};
    std::mt19937_64 word_generator_;
    std::vector<Word> accepted_, delivered_;
    std::vector<int64_t> accepted_at_, delivered_at_;
};

}  // namespace bq
