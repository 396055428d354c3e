// ------------------------------------------------------------------
// lane_deck.hpp : transistor lane deck and its supply power
// ------------------------------------------------------------------
#pragma once
#include <array>
#include <string>
#include <vector>

#include "characterise.hpp"
#include "link_eye.hpp"
#include "waveform.hpp"

namespace bq {

// ==================================================================
// Timing plan
// ==================================================================
namespace lane_plan {

constexpr double unit_interval  = 625e-12;
constexpr double word_period    = 5e-9;       // one 200 MHz cycle carries 8 symbols
constexpr int    symbols_a_word = 8;
constexpr double settle_time    = 10e-9;      // from the operating point to the first data word
constexpr double edge_time      = 70e-12;
constexpr double max_step       = 25e-12;
constexpr double launch_delay   = 250e-12;

}  // namespace lane_plan

// ==================================================================
// Deck
// ==================================================================

// What the logic drives besides planes and codes. The defaults are those of data at either speed.
struct LaneDrive {
    std::string title = "PRBS7Q at 1.6 GBd on trained codes";
    double idle_from = -1;           // en and clken fall together here; negative keeps them high
    std::string probes;              // vectors written after the usual ones, space first
};

// levels holds one symbol a UI, a whole number of words
std::string lane_deck(const CornerRun& corner, const std::vector<int>& levels, const Codes& codes, double stop,
                      const std::string& output, const LaneDrive& drive = LaneDrive{});

// Half speed: every symbol held for two UIs
std::vector<int> each_twice(const std::vector<int>& levels);

// ==================================================================
// Supply power
// ==================================================================

inline const std::array<const char*, 5> lane_supplies = {"vddclk", "vddtx", "vddtxs", "vddrx", "vddrxs"};

struct SupplyPower {
    std::string supply;
    double watts;
};

// Mean power of each lane supply over [from, to], read from i(v<supply>) of the source feeding it
std::vector<SupplyPower> supply_powers(const Waveform& wave, double vdd, double from, double to);

// Rising crossings of vdd / 2 a second over [from, to]
double edge_rate(const Waveform& wave, const std::string& vector, double vdd, double from, double to);

// Share of [from, to] spent above vdd / 2
double high_fraction(const Waveform& wave, const std::string& vector, double vdd, double from, double to);

}  // namespace bq
