// ------------------------------------------------------------------
// link_harness.cpp : clocks of the Verilated bq_top around the model
// ------------------------------------------------------------------
#include "link_harness.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "Vbq_top.h"
#include "verilated.h"

namespace bq {

namespace {

// Stated assumption: q rises this long after its bank's clock edge, the latest rise at the slow corner
// read from the transistor lane's waveform. Each bank's flops take q a whole strobe period later.
constexpr double slicer_clock_to_q = 560e-12;

// A slicer needs a whole strobe period between its clock edges; a shorter one is counted.
constexpr int64_t shortest_slicer_period = 2 * unit_interval_fs - 1000;

int64_t to_femtoseconds(double seconds) {
    return static_cast<int64_t>(std::llround(seconds * static_cast<double>(femtoseconds_a_second)));
}

double to_seconds(int64_t femtoseconds) {
    return static_cast<double>(femtoseconds) / static_cast<double>(femtoseconds_a_second);
}

template <std::size_t N>
uint32_t field(const VlWide<N>& value, int low, int width) {
    size_t word = static_cast<size_t>(low / 32);
    uint64_t pair = value.at(word);
    if (word + 1 < N) pair |= static_cast<uint64_t>(value.at(word + 1)) << 32;
    return static_cast<uint32_t>((pair >> (low % 32)) & ((uint64_t{1} << width) - 1));
}

uint32_t field(uint64_t value, int low, int width) {
    return static_cast<uint32_t>((value >> low) & ((uint64_t{1} << width) - 1));
}

template <std::size_t N>
void set_field(VlWide<N>& value, int low, int width, uint32_t data) {
    for (int i = 0; i < width; ++i) {
        int bit = low + i;
        uint32_t mask = 1u << (bit % 32);
        if ((data >> i) & 1u)
            value.at(bit / 32) |= mask;
        else
            value.at(bit / 32) &= ~mask;
    }
}

}  // namespace

// ==================================================================
// Set-up
// ==================================================================

LinkHarness::LinkHarness(const LinkParameters& parameters, const ModelCase& model_case)
    : parameters_(parameters),
      case_(model_case),
      link_(parameters, model_case),
      context_(new VerilatedContext),
      word_generator_(model_case.seed * 7 + 5) {
    top_.reset(new Vbq_top(context_.get(), "bq_top"));
    Vbq_top& t = *top_;
    t.rst_n = 0;
    t.wclk = 0;
    t.clk200 = 0;
    set_strobe(case_.s2c_sign > 0);
    t.tx_valid = 0;
    t.train_req = 0;
    t.idle_req = 0;
    t.wake_req = 0;
    t.reg_we = 0;
    t.reg_addr = 0;
    t.reg_wdata = 0;
    for (int i = 0; i < lane_count; ++i) t.tx_word.at(i) = 0;
    for (int i = 0; i < 3; ++i) t.rx_q.at(i) = 0;
    evaluate();
    next_source_word();
    schedule_candidate(0);
}

LinkHarness::~LinkHarness() {
    if (top_) top_->final();
}

void LinkHarness::evaluate() {
    context_->time(static_cast<uint64_t>(now_ / 1000));
    top_->eval();
}

void LinkHarness::reset(int word_clocks) {
    top_->rst_n = 0;
    clock(word_clocks);
    // Every domain releases its reset through a two-flop synchroniser, so the slice listens from the third edge
    top_->rst_n = 1;
    clock(3);
}

void LinkHarness::write_register(int address, int value) {
    top_->reg_we = 1;
    top_->reg_addr = static_cast<uint8_t>(address);
    top_->reg_wdata = static_cast<uint16_t>(value);
    clock();
    top_->reg_we = 0;
}

int LinkHarness::read_register(int address) {
    top_->reg_addr = static_cast<uint8_t>(address);
    evaluate();
    return top_->reg_rdata;
}

// ==================================================================
// Event loop
// ==================================================================

void LinkHarness::clock(int count) {
    for (int i = 0; i < count; ++i) clock();
}

// Events at equal times run in the order below, so decisions reach rx_q before any edge and the word
// and serialiser clocks rise together in one evaluation.
void LinkHarness::clock() {
    word_edge_done_ = false;
    while (!word_edge_done_) {
        enum Event { decision, fall_sclk, fall_clk200, rise_clk200, candidate };
        Event event = rise_clk200;
        int64_t time = next_clk200_rise_;
        auto consider = [&](int64_t at, Event kind) {
            if (at < 0) return;
            if (at < time || (at == time && kind < event)) {
                time = at;
                event = kind;
            }
        };
        if (!decisions_.empty()) consider(decisions_.front().time, decision);
        consider(sclk_fall_time_, fall_sclk);
        consider(next_clk200_fall_, fall_clk200);
        consider(candidate_time_, candidate);

        now_ = time;
        switch (event) {
            case decision:    decide(); break;
            case fall_sclk:   sclk_fall(); break;
            case fall_clk200: clk200_fall(); break;
            case rise_clk200: clk200_rise(); break;
            case candidate:   strobe_candidate(); break;
        }
    }
}

void LinkHarness::clk200_rise() {
    Vbq_top& t = *top_;
    bool word_rise = word_phase_ == 0;
    if (word_rise) {
        word_divider_ = t.mode_half ? 4 : 2;
        if (t.tx_valid && t.tx_ready) {
            accepted_.push_back(source_word_);
            accepted_at_.push_back(word_clocks_);
            next_source_word();
        }
        if (t.rx_valid) {
            Word word;
            for (int i = 0; i < lane_count; ++i) word[i] = t.rx_word.at(i);
            delivered_.push_back(word);
            delivered_at_.push_back(word_clocks_);
        }
        t.wclk = 1;
    } else if (word_phase_ == word_divider_ / 2) {
        t.wclk = 0;
    }
    t.clk200 = 1;
    evaluate();

    launch_planes();
    word_phase_ = (word_phase_ + 1) % word_divider_;
    ++clk200_cycle_;
    next_clk200_rise_ += clk200_period;

    if (word_rise) {
        ++word_clocks_;
        t.tx_valid = source_on_ ? 1 : 0;
        for (int i = 0; i < lane_count; ++i) t.tx_word.at(i) = source_word_[i];
        word_edge_done_ = true;
    }
}

void LinkHarness::clk200_fall() {
    top_->clk200 = 0;
    evaluate();
    next_clk200_fall_ += clk200_period;
}

// Planes captured at the previous rise go out in this cycle, with this cycle's driver state
void LinkHarness::launch_planes() {
    const Vbq_top& t = *top_;
    DriveState state = !t.tx_en ? DriveState::off : (t.tx_bal ? DriveState::balanced : DriveState::data);
    if (pending_planes_) {
        int64_t first = 8 * clk200_cycle_;
        for (int i = 0; i < 8; ++i) {
            std::array<int, lane_count> levels{};
            for (int lane = 0; lane < lane_count; ++lane) {
                int bit = lane * 8 + i;
                int b1 = (pending_msb_[bit / 32] >> (bit % 32)) & 1;
                int b0 = (pending_lsb_[bit / 32] >> (bit % 32)) & 1;
                levels[lane] = 2 * b1 + b0;
            }
            link_.launch(first + i, levels, state);
        }
    }
    for (int i = 0; i < 4; ++i) {
        pending_msb_[i] = t.tx_msb.at(i);
        pending_lsb_[i] = t.tx_lsb.at(i);
    }
    pending_planes_ = true;
}

// ==================================================================
// Strobe, gate and slicers
// ==================================================================

void LinkHarness::schedule_candidate(int64_t index) {
    int coarse = strobe_coarse(), fine = strobe_fine();
    int64_t delay = to_femtoseconds(delay_e(coarse, fine));
    for (;; ++index) {
        int64_t launch = 2 * unit_interval_fs * index + unit_interval_fs / 2;
        int64_t time = launch + delay;
        if (time > now_) {
            candidate_ = index;
            candidate_time_ = time;
            candidate_launch_ = launch;
            candidate_coarse_ = coarse;
            candidate_fine_ = fine;
            return;
        }
    }
}

// The gate passes an edge of a running strobe while clk_en is high. A positive rx_s2c offset leaves
// one extra edge as the gate closes and then rests high. A negative one rests low and lets one extra
// edge through as the strobe restarts, before the gate opens.
void LinkHarness::strobe_candidate() {
    Vbq_top& t = *top_;
    bool present = link_.state_of(2 * candidate_) != DriveState::off;
    bool open = present && t.clk_en;

    bool edge = open;
    if (!open && case_.s2c_sign > 0 && previous_open_) edge = true;
    if (!open && case_.s2c_sign < 0 && present && !strobe_was_present_) edge = true;

    if (edge) {
        if (t.sclk) {
            set_strobe(false);
            evaluate();
        }
        set_strobe(true);
        evaluate();
        ++sclk_edges_;
        if (last_edge_ >= 0 && now_ - last_edge_ < shortest_slicer_period) ++short_periods_;
        last_edge_ = now_;
        bool rests_high = !open && case_.s2c_sign > 0;
        sclk_fall_time_ = rests_high ? -1 : now_ + unit_interval_fs;

        // Each bank's decisions reach rx_q a clock-to-q after that bank's clock edge
        double launch = to_seconds(candidate_launch_);
        double edge_o = launch + delay_o(candidate_coarse_, candidate_fine_);
        const auto& skew = link_.mismatch().skew;
        double skew_latest = std::max(0.0, *std::max_element(skew.begin(), skew.end()));
        PendingDecision bank_e, bank_o;
        bank_e.bank = 0;
        bank_e.sample = to_seconds(now_) + parameters_.aperture[0] + link_.jitter();
        bank_e.time = std::max(now_ + 1, to_femtoseconds(to_seconds(now_) + skew_latest + slicer_clock_to_q));
        bank_o.bank = 1;
        bank_o.sample = edge_o + parameters_.aperture[1] + link_.jitter();
        bank_o.time = std::max(now_ + 1, to_femtoseconds(edge_o + skew_latest + slicer_clock_to_q));
        insert_decision(bank_e);
        insert_decision(bank_o);
    }
    previous_open_ = open;
    strobe_was_present_ = present;
    schedule_candidate(candidate_ + 1);
}

// The strobe lane and every DQ lane take the same strobe, each from its own spine tap
void LinkHarness::set_strobe(bool high) {
    top_->sclk = high ? 1 : 0;
    top_->lane_clk = high ? static_cast<uint16_t>((1u << lane_count) - 1) : 0;
}

void LinkHarness::sclk_fall() {
    set_strobe(false);
    evaluate();
    sclk_fall_time_ = -1;
}

void LinkHarness::insert_decision(const PendingDecision& pending) {
    auto later = std::upper_bound(decisions_.begin(), decisions_.end(), pending,
                                  [](const PendingDecision& a, const PendingDecision& b) { return a.time < b.time; });
    decisions_.insert(later, pending);
}

void LinkHarness::decide() {
    PendingDecision pending = decisions_.front();
    decisions_.erase(decisions_.begin());

    Vbq_top& t = *top_;
    bool zero = t.rx_zero;
    const auto& skew = link_.mismatch().skew;
    int first = 3 * pending.bank;
    for (int lane = 0; lane < lane_count; ++lane) {
        SlicerCodes codes = slicer_codes(lane);
        double v = link_.input(lane, pending.sample + skew[lane]);
        uint32_t bits = 0;
        for (int s = 0; s < 3; ++s)
            bits |= static_cast<uint32_t>(link_.decide(lane, first + s, v, codes, zero)) << s;
        set_field(t.rx_q, lane * slicer_count + first, 3, bits);
    }
    evaluate();
}

SlicerCodes LinkHarness::slicer_codes(int lane) const {
    const Vbq_top& t = *top_;
    SlicerCodes codes;
    codes.tap = static_cast<int>(field(static_cast<uint64_t>(t.rx_tap), lane * 3, 3));
    for (int s = 0; s < slicer_count; ++s)
        codes.trim[s] = static_cast<int>(field(t.rx_trim, lane * 30 + 5 * s, 5));
    return codes;
}

int LinkHarness::strobe_coarse() const { return top_->strobe_coarse & 3; }
int LinkHarness::strobe_fine() const { return top_->strobe_fine & 63; }

double LinkHarness::delay_e(int coarse, int fine) const {
    return parameters_.strobe_e[coarse][fine] + case_.strobe_shift;
}

double LinkHarness::delay_o(int coarse, int fine) const {
    return parameters_.strobe_o[coarse][fine] + case_.strobe_shift;
}

// ==================================================================
// Traffic
// ==================================================================

void LinkHarness::set_source(bool on) {
    source_on_ = on;
    top_->tx_valid = on ? 1 : 0;
    for (int i = 0; i < lane_count; ++i) top_->tx_word.at(i) = source_word_[i];
}

void LinkHarness::next_source_word() {
    for (auto& lane : source_word_) lane = static_cast<uint32_t>(word_generator_());
}

void LinkHarness::clear_traffic() {
    accepted_.clear();
    delivered_.clear();
    accepted_at_.clear();
    delivered_at_.clear();
}

}  // namespace bq
