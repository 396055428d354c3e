// ------------------------------------------------------------------
// delay_table.hpp : strobe delay runs and their figures
// ------------------------------------------------------------------
#pragma once
#include <array>
#include <string>
#include <utility>
#include <vector>

namespace bq::delay {

constexpr int coarse_settings = 4;
constexpr int fine_codes      = 64;

// Path terms that the coarse 0 run measures at fine code 32
constexpr std::array<const char*, 8> term_names = {
    "s2c_delay_ps", "clkbuf_delay_ps", "duty_cke_pct", "duty_cko_pct",
    "skew_cke_cko_ps", "supply_s2c_ma", "supply_dly_ma", "supply_clkbuf_ma",
};

struct CoarseRun {
    std::array<double, fine_codes> delay{};   // ps, rx_s2c input to cke
    std::array<double, term_names.size()> term{};
};

// The template (bench/delay.sp) made into the deck of one coarse setting: its title line, the
// corner's header and netlist, then its body with the line ".param coarse = 0" set to coarse
std::string coarse_deck(const std::string& deck_template, int coarse, const std::string& header,
                        const std::string& netlist);

// Reads one run's log, which prints its coarse setting, dl[k] for every fine code and, at coarse 0
// alone, the path terms, each exactly once. An error line, another setting or a garbled value throws.
CoarseRun read_run(const std::string& log, int coarse);

struct Figures {
    double step_max = 0;                                 // largest |step| at coarse 0
    double range_early = 0, range_late = 0;              // coarse 0, code 32 against 0 and 63
    std::array<double, coarse_settings> coarse_ps{};     // mean difference over codes 30 to 33
    std::array<double, coarse_settings> coarse_codes{};  // code 0 on the setting below, in fine codes
    double step_max_all = 0, step_min_all = 0;           // signed steps over every setting
    std::array<double, coarse_settings> largest_step{};  // signed, each setting
    double span_ui = 0;                                  // contiguous span from the lowest delay
    double total = 0, line = 0;                          // coarse 0, code 32
    std::array<double, term_names.size()> term{};

    // Printed figures in their order, with their names
    std::vector<std::pair<std::string, double>> named() const;
};

// Throws where code 0 of a setting falls outside the fine range of the setting below
Figures figures(const std::array<CoarseRun, coarse_settings>& runs);

}  // namespace bq::delay
