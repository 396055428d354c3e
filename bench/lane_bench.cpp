// ------------------------------------------------------------------
// lane_bench.cpp : PRBS7Q through the transistor lane
// ------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "decisions.hpp"
#include "eye.hpp"
#include "prbs.hpp"
#include "spice.hpp"
#include "waveform.hpp"

namespace {

// ==================================================================
// Timing plan
// ==================================================================

constexpr double unit_interval  = 625e-12;
constexpr double word_period    = 5e-9;       // one 200 MHz cycle carries 8 symbols
constexpr int    symbols_a_word = 8;
constexpr double ramp_time      = 5e-9;
constexpr double settle_time    = 55e-9;      // bias start-ups and strobe path before data
constexpr double edge_time      = 70e-12;
constexpr double max_step       = 25e-12;
constexpr double launch_delay   = 250e-12;
constexpr int    preroll        = 8;
constexpr int    checked        = 127;
constexpr int    trailing       = 24;         // covers the lane's latency
constexpr int    probe_symbols  = 48;

// Default codes until training on the model exists
constexpr int default_strobe_code = 32;
constexpr int default_tap_code    = 4;
constexpr int default_trim_code   = 16;
constexpr int default_impedance   = 8;

struct Codes {
    int coarse    = 0;
    int strobe    = default_strobe_code;
    int tap       = default_tap_code;
    int impedance = default_impedance;
    int trim[6]   = {default_trim_code, default_trim_code, default_trim_code,
                     default_trim_code, default_trim_code, default_trim_code};
};

struct Corner {
    std::string name, header, netlist, folder, root, pdk;
    double vdd;
};

std::string number(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string bit_node(int value, int bit, const char* supply) {
    return ((value >> bit) & 1) ? supply : "0";
}

// ==================================================================
// Lane deck
// ==================================================================

std::string pwl_for_plane(const std::vector<int>& levels, int plane, int position, double vdd) {
    std::ostringstream pwl;
    int words = static_cast<int>(levels.size()) / symbols_a_word;
    auto bit = [&](int word) {
        int level = levels[word * symbols_a_word + position];
        return plane == 1 ? bq::msb_plane(level) : bq::lsb_plane(level);
    };
    pwl << "pwl(0 " << number(bit(0) * vdd);
    for (int word = 1; word < words; ++word) {
        // as a flip-flop launching on c200: clock buffer and clock-to-output delay after the edge
        double change = settle_time + word * word_period + launch_delay;
        if (bit(word) == bit(word - 1)) continue;
        pwl << " " << number(change) << " " << number(bit(word - 1) * vdd) << " "
            << number(change + edge_time) << " " << number(bit(word) * vdd);
    }
    pwl << ")";
    return pwl.str();
}

std::string lane_deck(const Corner& corner, const std::vector<int>& levels, const Codes& codes,
                      double stop, const std::string& output) {
    std::ostringstream deck;
    double vdd = corner.vdd;
    deck << "* bunquat lane, PRBS7Q at 1.6 GBd\n"
         << ".include " << corner.header << "\n"
         << ".include " << corner.netlist << "\n"
         << ".include " << corner.root << "/ip/tx/tx_lane.sp\n"
         << ".include " << corner.root << "/ip/ch/channel.sp\n"
         << ".include " << corner.root << "/ip/rx/rx_lane.sp\n"
         << ".include " << corner.root << "/ip/lane.sp\n\n";

    deck << "* supplies, ramped for the constant-gm start-up\n";
    for (const char* supply : {"vddclk", "vddtx", "vddtxs", "vddrx", "vddrxs"})
        deck << "v" << supply << " " << supply << " 0 pwl(0 0 " << number(ramp_time) << " " << number(vdd)
             << ")\n";

    deck << "\n* bias references, 50 uA through 1 Mohm and 1 pF\n";
    for (const char* side : {"tx", "rx"}) {
        const char* supply = std::string(side) == "tx" ? "vddtx" : "vddrx";
        deck << "iiref_" << side << " " << supply << " iref_" << side << " pwl(0 0 " << number(ramp_time)
             << " 50u)\n"
             << "riref_" << side << " iref_" << side << " 0 1meg\n"
             << "ciref_" << side << " iref_" << side << " 0 1p\n";
    }

    deck << "\n* clocks through 50 ohm\n";
    for (int phase = 0; phase < 8; ++phase)
        deck << "vck400_" << phase << " sck400_" << phase << " 0 pulse(0 " << number(vdd) << " "
             << number(phase * unit_interval / 2) << " " << number(edge_time) << " " << number(edge_time) << " "
             << number(1.25e-9 - edge_time) << " 2.5e-9)\n"
             << "rck400_" << phase << " sck400_" << phase << " ck400_" << phase << " 50\n";
    for (int half = 0; half < 2; ++half)
        deck << "vck200_" << half << " sck200_" << half << " 0 pulse(0 " << number(vdd) << " "
             << number(half * 2.5e-9) << " " << number(edge_time) << " " << number(edge_time) << " "
             << number(2.5e-9 - edge_time) << " 5e-9)\n"
             << "rck200_" << half << " sck200_" << half << " ck200_" << (half ? "180" : "0") << " 50\n";

    deck << "\n* planes of the 16:8 stage, 70 ps edges through 200 ohm\n";
    for (int plane = 1; plane >= 0; --plane)
        for (int position = 0; position < symbols_a_word; ++position) {
            std::string name = std::string(plane ? "m" : "l") + std::to_string(position);
            deck << "vd" << name << " dd" << name << " 0 " << pwl_for_plane(levels, plane, position, vdd) << "\n"
                 << "rd" << name << " dd" << name << " " << name << " 200\n";
        }

    deck << "\n* codes\n";
    deck << "xlane ck400_0 ck400_1 ck400_2 ck400_3 ck400_4 ck400_5 ck400_6 ck400_7 ck200_0 ck200_180\n"
         << "+ m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7 iref_tx 0 vddtx c200\n"
         << "+ iref_rx";
    for (int bit = 0; bit < 4; ++bit) deck << " " << bit_node(codes.impedance, bit, "vddrx");
    deck << " 0";
    for (int bit = 0; bit < 3; ++bit) deck << " " << bit_node(codes.tap, bit, "vddrx");
    deck << "\n+";
    for (int slicer = 0; slicer < 6; ++slicer)
        for (int bit = 0; bit < 5; ++bit) deck << " " << bit_node(codes.trim[slicer], bit, "vddrx");
    deck << "\n+ " << (codes.coarse ? "vddrxs" : "0");
    for (int bit = 0; bit < 6; ++bit) deck << " " << bit_node(codes.strobe, bit, "vddrxs");
    deck << " vddrxs\n"
         << "+ qe0 qe1 qe2 qo0 qo1 qo2 sp sn cke cko\n"
         << "+ vddclk vddtx vddtxs vddrx vddrxs 0 lane\n\n";

    deck << "* constant-gm current, read by a unit device mirroring ibias\n"
         << "vicgm icgm 0 0.6\n"
         << "xmicgm icgm xlane.xrx.ibias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u\n\n";

    deck << ".tran " << number(max_step) << " " << number(stop) << "\n"
         << ".control\n"
         << "set wr_singlescale\n"
         << "set wr_vecnames\n"
         << "run\n"
         << "wrdata " << output
         << " v(sp) v(sn) v(qe0) v(qe1) v(qe2) v(qo0) v(qo1) v(qo2) v(cke) v(cko)"
         << " v(xlane.xrx.thp) v(xlane.xrx.thn) v(xlane.rxp) v(xlane.rxn)"
         << " v(xlane.xrx.fn) v(xlane.xrx.xfe.sp) v(xlane.txp) i(vicgm)"
         << " i(vvddclk) i(vvddtx) i(vvddtxs) i(vvddrx) i(vvddrxs)\n"
         << ".endc\n.end\n";
    return deck.str();
}

// ==================================================================
// Decisions
// ==================================================================

using bq::Decision;

const std::vector<bq::Bank> slicer_banks = {{"v(cke)", "v(qe0)", "v(qe1)", "v(qe2)"},
                                            {"v(cko)", "v(qo0)", "v(qo1)", "v(qo2)"}};

// ==================================================================
// Eye at the sampling instants
// ==================================================================

struct EyeScan {
    std::vector<double> instants;   // one a checked symbol
    std::vector<int> levels;
};

EyeScan eye_scan(const std::vector<Decision>& decisions, const std::vector<int>& levels, int lag, int first,
                 int last) {
    EyeScan scan;
    for (int n = first; n < last; ++n) {
        int j = n - lag;
        if (j < 0 || j >= static_cast<int>(decisions.size()))
            throw std::runtime_error("the run ended before symbol " + std::to_string(n) + " was sampled");
        scan.instants.push_back(decisions[j].instant);
        scan.levels.push_back(levels[n]);
    }
    return scan;
}

std::vector<double> samples_at(const bq::Waveform& wave, const EyeScan& scan, double offset) {
    int plus = wave.column("v(sp)"), minus = wave.column("v(sn)");
    std::vector<double> samples;
    for (double instant : scan.instants) samples.push_back(wave.difference_at(plus, minus, instant + offset));
    return samples;
}

// Folded eye and height against sampling offset, for the datasheet's plots
void write_eye_files(const std::string& folder, const bq::Waveform& wave, const EyeScan& scan) {
    int plus = wave.column("v(sp)"), minus = wave.column("v(sn)");
    FILE* traces = std::fopen((folder + "/eye.dat").c_str(), "w");
    FILE* heights = std::fopen((folder + "/eye_scan.dat").c_str(), "w");
    if (!traces || !heights) throw std::runtime_error("cannot write the eye files");
    for (double instant : scan.instants) {
        if (instant - unit_interval < wave.start() || instant + unit_interval > wave.stop()) continue;
        for (double x = -unit_interval; x <= unit_interval + 1e-15; x += 5e-12)
            std::fprintf(traces, "%.1f %.2f\n", x * 1e12, wave.difference_at(plus, minus, instant + x) * 1e3);
        std::fprintf(traces, "\n");
    }
    for (double x = -unit_interval / 2; x <= unit_interval / 2 + 1e-15; x += 5e-12) {
        auto eye = bq::eye_heights(samples_at(wave, scan, x), scan.levels);
        std::fprintf(heights, "%.1f %.2f %.2f %.2f\n", x * 1e12, eye.height[0] * 1e3, eye.height[1] * 1e3,
                     eye.height[2] * 1e3);
    }
    std::fclose(traces);
    std::fclose(heights);
}

// ==================================================================
// Strobe delay step, from a short run of the strobe path
// ==================================================================

struct DelayTable {
    double step;     // average fine step
    double coarse;   // coarse step at code 32
};

DelayTable strobe_delay(const Corner& corner) {
    struct Setting {
        int coarse, code;
    } settings[3] = {{0, 0}, {0, 63}, {1, 0}};
    std::ostringstream deck;
    double vdd = corner.vdd;
    deck << "* bunquat strobe path delay codes\n"
         << ".include " << corner.header << "\n"
         << ".include " << corner.netlist << "\n"
         << "vdd vdd 0 pwl(0 0 " << number(ramp_time) << " " << number(vdd) << ")\n"
         << "vcm cm 0 " << number(vdd - 0.35) << "\n"
         << "vsp ssp cm pulse(-0.25 0.25 2n 100p 100p 525p 1.25n)\n"
         << "vsn ssn cm pulse(0.25 -0.25 2n 100p 100p 525p 1.25n)\n"
         << "rsp ssp sp 50\nrsn ssn sn 50\n";
    for (int i = 0; i < 3; ++i) {
        deck << "xs2c" << i << " sp sn sck" << i << " vdd 0 rx_s2c\n"
             << "xdly" << i << " sck" << i << " " << (settings[i].coarse ? "vdd" : "0");
        for (int bit = 0; bit < 6; ++bit) deck << " " << bit_node(settings[i].code, bit, "vdd");
        deck << " y" << i << " vdd 0 rx_dly\n"
             << "xclk" << i << " y" << i << " vdd cke" << i << " cko" << i << " vdd 0 rx_clkbuf\n";
    }
    deck << ".tran 5p 70n\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n"
         << "wrdata strobe.txt v(sp) v(sn) v(cke0) v(cke1) v(cke2)\n.endc\n.end\n";
    bq::run_ngspice(corner.folder, "strobe", deck.str());

    auto wave = bq::Waveform::read(corner.folder + "/strobe.txt");
    auto last_edge = [&](const char* name) {
        auto edges = wave.crossings(wave.column(name), vdd / 2, +1);
        if (edges.size() < 3) throw std::runtime_error(std::string("strobe run: too few edges on ") + name);
        return edges.back();
    };
    double d0 = last_edge("v(cke0)"), d63 = last_edge("v(cke1)"), c0 = last_edge("v(cke2)");
    // the latest edges of one 1.25 ns clock, so fold differences into one period
    auto fold = [](double d) {
        while (d < -0.625e-9) d += 1.25e-9;
        while (d > 0.625e-9) d -= 1.25e-9;
        return d;
    };
    DelayTable table;
    table.step = fold(d63 - d0) / 63;
    table.coarse = fold(c0 - d0);
    if (table.step <= 0) throw std::runtime_error("strobe run: delay does not rise with the code");
    return table;
}

// ==================================================================
// Main
// ==================================================================

struct LaneRun {
    bq::Waveform wave;
    std::vector<Decision> decisions;
};

LaneRun run_lane(const Corner& corner, const std::vector<int>& levels, const Codes& codes, const char* name) {
    int words = static_cast<int>(levels.size()) / symbols_a_word;
    double stop = settle_time + words * word_period + 2e-9;
    std::string output = std::string(name) + ".txt";
    bq::run_ngspice(corner.folder, name, lane_deck(corner, levels, codes, stop, output));
    auto wave = bq::Waveform::read(corner.folder + "/" + output);
    auto decisions = bq::read_decisions(wave, slicer_banks, corner.vdd, settle_time);
    return {std::move(wave), std::move(decisions)};
}

int run() {
    Corner corner;
    corner.name = bq::environment_or("SIGNOFF_CORNER", "tt");
    corner.header = bq::environment("SIGNOFF_HEADER");
    corner.netlist = bq::environment("SIGNOFF_NETLIST");
    corner.folder = bq::environment("SIGNOFF_DIR");
    corner.vdd = std::stod(bq::environment("SIGNOFF_VDD"));
    corner.pdk = bq::environment("PDK_ROOT");
    corner.root = bq::environment_or("ROOT", ".");
    if (corner.root == ".") corner.root = std::filesystem::current_path().string();
    std::printf("corner %s, vdd %.3f V, schematic netlists with estimated wire loads\n", corner.name.c_str(),
                corner.vdd);

    // probe run at default codes: where the eye sits against the strobe
    Codes codes;
    auto probe_levels = bq::prbs7q_levels(probe_symbols);
    auto probe = run_lane(corner, probe_levels, codes, "probe");
    auto table = strobe_delay(corner);
    std::printf("strobe path: fine step %.2f ps, coarse step %.1f ps (short run of the strobe path)\n",
                table.step * 1e12, table.coarse * 1e12);

    double best_height = -1e9, best_offset = 0;
    int best_lag_probe = 0;
    {
        int count = static_cast<int>(probe.decisions.size());
        for (int lag = -count; lag < probe_symbols; ++lag) {
            int first = std::max(preroll / 2, lag), last = std::min(probe_symbols, count + lag);
            if (last - first < 24) continue;
            EyeScan scan = eye_scan(probe.decisions, probe_levels, lag, first, last);
            for (double offset = -unit_interval / 2; offset < unit_interval / 2; offset += 5e-12) {
                if (scan.instants.back() + offset > probe.wave.stop()) continue;
                double height = bq::eye_heights(samples_at(probe.wave, scan, offset), scan.levels).smallest();
                if (height > best_height) {
                    best_height = height;
                    best_offset = offset;
                    best_lag_probe = lag;
                }
            }
        }
    }
    std::printf("probe run: best eye %.1f mV at %+.1f ps from the strobe edge (lag %d)\n", best_height * 1e3,
                best_offset * 1e12, best_lag_probe);

    // strobe codes: the shift nearest the probe's best instant, modulo whole UIs
    {
        double best_cost = 1e9;
        for (int coarse = 0; coarse < 2; ++coarse)
            for (int whole = -3; whole <= 3; ++whole) {
                double shift = best_offset + whole * unit_interval - coarse * table.coarse;
                int code = default_strobe_code + static_cast<int>(std::lround(shift / table.step));
                if (code < 0 || code > 63) continue;
                double cost = std::abs(code - default_strobe_code) + coarse * 0.5;
                if (cost < best_cost) {
                    best_cost = cost;
                    codes.coarse = coarse;
                    codes.strobe = code;
                }
            }
    }

    // ladder tap: scale the thresholds to the probe's levels
    {
        EyeScan scan;
        int count = static_cast<int>(probe.decisions.size());
        int first = std::max(preroll / 2, best_lag_probe);
        int last = std::min(probe_symbols, count + best_lag_probe);
        scan = eye_scan(probe.decisions, probe_levels, best_lag_probe, first, last);
        auto samples = samples_at(probe.wave, scan, best_offset);
        double low[4] = {1e9, 1e9, 1e9, 1e9}, high[4] = {-1e9, -1e9, -1e9, -1e9};
        for (size_t i = 0; i < samples.size(); ++i) {
            low[scan.levels[i]] = std::min(low[scan.levels[i]], samples[i]);
            high[scan.levels[i]] = std::max(high[scan.levels[i]], samples[i]);
        }
        double needed = 0.25 * ((low[3] + high[2]) - (low[1] + high[0]));
        int plus = probe.wave.column("v(xlane.xrx.thp)"), minus = probe.wave.column("v(xlane.xrx.thn)");
        double ladder = probe.wave.difference_at(plus, minus, probe.wave.stop());
        double scale = 0.70 + 0.05 * default_tap_code;
        int tap = static_cast<int>(std::lround((needed / ladder * scale - 0.70) / 0.05));
        codes.tap = std::clamp(tap, 0, 7);
        std::printf("probe run: outer threshold wanted %.1f mV, ladder gives %.1f mV at tap %d\n", needed * 1e3,
                    ladder * 1e3, default_tap_code);
    }
    std::printf("codes (from the probe and strobe runs above, not from training on the model): coarse %d, "
                "strobe %d, tap %d, impedance %d, trims %d (untrained)\n",
                codes.coarse, codes.strobe, codes.tap, codes.impedance, default_trim_code);

    // the measured run
    int symbols = preroll + checked + trailing;
    symbols = (symbols + symbols_a_word - 1) / symbols_a_word * symbols_a_word;
    auto levels = bq::prbs7q_levels(symbols);
    auto lane = run_lane(corner, levels, codes, "lane");

    int matches = 0, errors = 0;
    int lag = bq::best_lag(lane.decisions, levels, preroll, preroll + checked, matches);
    int error_free = bq::error_free_symbols(lane.decisions, levels, lag, preroll, checked, errors);
    double latency = 0;
    {
        int j = preroll - lag;
        if (j >= 0 && j < static_cast<int>(lane.decisions.size()))
            latency = lane.decisions[j].instant - (settle_time + preroll * unit_interval);
    }
    std::printf("bits_simulated = %d\n", 2 * symbols);
    std::printf("probe_bits_simulated = %d\n", 2 * probe_symbols);
    std::printf("preroll_symbols = %d\n", preroll);
    std::printf("latency_symbols = %d\n", -lag);
    std::printf("latency_ns = %.3f\n", latency * 1e9);
    std::printf("symbol_errors = %d\n", errors);
    std::printf("error_free_symbols = %d\n", error_free);

    // eye over the checked symbols
    EyeScan scan = eye_scan(lane.decisions, levels, lag, preroll, preroll + checked);
    auto eye = bq::eye_heights(samples_at(lane.wave, scan, 0), scan.levels);
    double width = bq::eye_width([&](double offset) { return samples_at(lane.wave, scan, offset); }, scan.levels,
                                 1e-12, unit_interval / 2);
    std::printf("eye_low_mv = %.2f\neye_middle_mv = %.2f\neye_high_mv = %.2f\n", eye.height[0] * 1e3,
                eye.height[1] * 1e3, eye.height[2] * 1e3);
    std::printf("eye_height_mv = %.2f\n", eye.smallest() * 1e3);
    write_eye_files(corner.folder, lane.wave, scan);
    std::printf("eye_width_ui = %.4f\n", width / unit_interval);

    // energy over the checked symbols, every metered supply
    double from = scan.instants.front(), to = from + checked * unit_interval;
    double energy = 0;
    for (const char* supply : {"vddclk", "vddtx", "vddtxs", "vddrx", "vddrxs"}) {
        double part = -corner.vdd * lane.wave.integral(lane.wave.column(std::string("i(v") + supply + ")"), from, to);
        std::printf("energy_%s_pj = %.2f\n", supply, part * 1e12);
        energy += part;
    }
    std::printf("energy_pj_per_bit = %.3f\n", energy / (2.0 * checked) * 1e12);

    // stack terms on the heavy side (inp at level 3), worst over the checked symbols
    {
        auto worst = [&](const char* name, bool lowest) {
            int column = lane.wave.column(name);
            const auto& time = lane.wave.time();
            const auto& value = lane.wave.values(column);
            double extreme = lowest ? 1e9 : -1e9;
            for (size_t i = 0; i < time.size(); ++i)
                if (time[i] >= from && time[i] <= to)
                    extreme = lowest ? std::min(extreme, value[i]) : std::max(extreme, value[i]);
            return extreme;
        };
        int pad = lane.wave.column("v(xlane.rxp)"), source = lane.wave.column("v(xlane.xrx.xfe.sp)");
        int drain = lane.wave.column("v(xlane.xrx.fn)");
        double drain_source = 1e9, resistor_drop = -1e9;
        const auto& time = lane.wave.time();
        for (size_t i = 0; i < time.size(); ++i) {
            if (time[i] < from || time[i] > to) continue;
            drain_source = std::min(drain_source, lane.wave.values(drain)[i] - lane.wave.values(source)[i]);
            resistor_drop = std::max(resistor_drop, lane.wave.values(source)[i] - lane.wave.values(pad)[i]);
        }
        std::printf("stack_load_drop_v = %.3f\n", corner.vdd - worst("v(xlane.xrx.fn)", true));
        std::printf("stack_cg_drain_source_v = %.3f\n", drain_source);
        std::printf("stack_rz_drop_v = %.3f\n", resistor_drop);
        std::printf("stack_pad_heavy_v = %.3f\n", worst("v(xlane.rxp)", true));
        std::printf("stack_driver_pad_v = %.3f\n", worst("v(xlane.txp)", true));
        double current = -lane.wave.integral(lane.wave.column("i(vicgm)"), from, to) / (to - from);
        std::printf("icgm_ua = %.2f\n", current * 1e6);
    }
    return 0;
}

}  // namespace

int main() {
    try {
        return run();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane bench: %s\n", error.what());
        return 2;
    }
}
