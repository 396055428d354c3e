// ------------------------------------------------------------------
// power_bench.cpp : supply power of one lane in each mode
// ------------------------------------------------------------------
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise.hpp"
#include "decisions.hpp"
#include "lane_deck.hpp"
#include "prbs.hpp"
#include "spice.hpp"
#include "waveform.hpp"

namespace {

using namespace bq::lane_plan;

// ==================================================================
// Run plan
// ==================================================================

constexpr int    words        = 28;         // planes cover the whole run
constexpr double idle_entry   = 20e-9;      // a word clock edge
constexpr double window_start = 40e-9;
constexpr double window_end   = 140e-9;     // 20 words, 80 strobe periods
constexpr double stop_time    = 141e-9;
constexpr int    preroll      = 8;
constexpr int    checked      = 127;

struct Mode {
    std::string name, title;
    bool half, idle;
    double bit_rate;    // 0 where no data flows
};

const std::vector<Mode> modes = {
    {"full", "PRBS7Q at 1.6 GBd on fixed codes", false, false, 3.2e9},
    {"half", "half speed, PRBS7Q at 0.8 GBd on fixed codes", true, false, 1.6e9},
    {"idle", "idle from 20 ns, driver tails and slicer clocks off, fixed codes kept", false, true, 0},
};

// Lane 0's codes as the logic trained them at tt on the extracted rx_cgfe (datasheet, code ranges).
// Power runs skip the block runs and the training, so they take these at every corner.
bq::Codes fixed_codes() {
    bq::Codes codes;
    codes.coarse = 1;
    codes.fine = 61;
    codes.tap = 5;
    codes.impedance = 8;
    codes.trim = {16, 17, 17, 17, 17, 18};
    return codes;
}

const std::vector<bq::Bank> slicer_banks = {{"v(cke)", "v(qe0)", "v(qe1)", "v(qe2)"},
                                            {"v(cko)", "v(qo0)", "v(qo1)", "v(qo2)"}};

const Mode& mode_named(const std::string& name) {
    for (const Mode& mode : modes)
        if (mode.name == name) return mode;
    throw std::invalid_argument("no mode named " + name + " (full, half, idle)");
}

// ==================================================================
// One mode
// ==================================================================

void run_mode(const bq::CornerRun& corner, const Mode& mode, const bq::Codes& codes) {
    // In idle the generator keeps filling the line word, so the planes still carry PRBS7Q.
    int symbols = words * symbols_a_word;
    auto levels = mode.half ? bq::each_twice(bq::prbs7q_levels(symbols / 2)) : bq::prbs7q_levels(symbols);

    bq::LaneDrive drive;
    drive.title = mode.title;
    if (mode.idle) drive.idle_from = idle_entry + launch_delay;
    drive.probes = " v(xlane.xrx.sck)";

    std::string name = "power_" + mode.name;
    bq::run_ngspice(corner.folder, name, bq::lane_deck(corner, levels, codes, stop_time, name + ".txt", drive));
    auto wave = bq::Waveform::read(corner.folder + "/" + name + ".txt");

    // supplies over the window and over each half of it
    double middle = 0.5 * (window_start + window_end);
    auto whole = bq::supply_powers(wave, corner.vdd, window_start, window_end);
    auto early = bq::supply_powers(wave, corner.vdd, window_start, middle);
    auto late = bq::supply_powers(wave, corner.vdd, middle, window_end);
    double total = 0, total_early = 0, total_late = 0;
    for (size_t k = 0; k < whole.size(); ++k) {
        std::printf("%s_%s_mw = %.3f\n", mode.name.c_str(), whole[k].supply.c_str(), whole[k].watts * 1e3);
        total += whole[k].watts;
        total_early += early[k].watts;
        total_late += late[k].watts;
    }
    std::printf("%s_total_mw = %.3f\n", mode.name.c_str(), total * 1e3);
    std::printf("%s_halves_differ_pct = %.2f\n", mode.name.c_str(), (total_late - total_early) / total * 100);
    if (mode.bit_rate > 0) std::printf("%s_pj_per_bit = %.3f\n", mode.name.c_str(), total / mode.bit_rate * 1e12);

    // strobe at rx_s2c and the slicer clocks
    std::printf("%s_strobe_mhz = %.1f\n", mode.name.c_str(),
                bq::edge_rate(wave, "v(xlane.xrx.sck)", corner.vdd, window_start, window_end) * 1e-6);
    std::printf("%s_cke_mhz = %.1f\n", mode.name.c_str(),
                bq::edge_rate(wave, "v(cke)", corner.vdd, window_start, window_end) * 1e-6);
    std::printf("%s_cko_mhz = %.1f\n", mode.name.c_str(),
                bq::edge_rate(wave, "v(cko)", corner.vdd, window_start, window_end) * 1e-6);
    std::printf("%s_cke_high_pct = %.1f\n", mode.name.c_str(),
                bq::high_fraction(wave, "v(cke)", corner.vdd, window_start, window_end) * 100);
    std::printf("%s_cko_high_pct = %.1f\n", mode.name.c_str(),
                bq::high_fraction(wave, "v(cko)", corner.vdd, window_start, window_end) * 100);

    // data carried on the fixed codes
    if (!mode.idle) {
        auto decisions = bq::read_decisions(wave, slicer_banks, corner.vdd, settle_time);
        int matches = 0, errors = 0;
        int lag = bq::best_lag(decisions, levels, preroll, preroll + checked, matches);
        int error_free = bq::error_free_symbols(decisions, levels, lag, preroll, checked, errors);
        std::printf("%s_symbol_errors = %d\n%s_error_free_uis = %d\n", mode.name.c_str(), errors,
                    mode.name.c_str(), error_free);
    }
}

int run(int argc, char** argv) {
    std::vector<std::string> chosen;
    for (int k = 1; k < argc; ++k) chosen.push_back(argv[k]);
    if (chosen.empty())
        for (const Mode& mode : modes) chosen.push_back(mode.name);
    for (const std::string& name : chosen) mode_named(name);

    bq::CornerRun corner = bq::corner_from_environment();
    bq::Codes codes = fixed_codes();
    std::printf("corner %s, vdd %.3f V, window %.0f to %.0f ns\n", corner.name.c_str(), corner.vdd,
                window_start * 1e9, window_end * 1e9);
    std::printf("codes (fixed, lane 0 as trained at tt): coarse %d, fine %d, tap %d, impedance %d, "
                "trims %d %d %d %d %d %d\n",
                codes.coarse, codes.fine, codes.tap, codes.impedance, codes.trim[0], codes.trim[1], codes.trim[2],
                codes.trim[3], codes.trim[4], codes.trim[5]);

    // one ngspice at a time
    for (const std::string& name : chosen) {
        run_mode(corner, mode_named(name), codes);
        std::fflush(stdout);
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "power bench: %s\n", error.what());
        return 2;
    }
}
