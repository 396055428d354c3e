// ------------------------------------------------------------------
// lane_deck.cpp : transistor lane deck and its supply power
// ------------------------------------------------------------------
#include "lane_deck.hpp"

#include <algorithm>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "prbs.hpp"

namespace bq {

using namespace lane_plan;

namespace {

std::string number(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string bit_node(int value, int bit, const char* supply) {
    return ((value >> bit) & 1) ? supply : "0";
}

std::string pwl_for_plane(const std::vector<int>& levels, int plane, int position, double vdd) {
    std::ostringstream pwl;
    int words = static_cast<int>(levels.size()) / symbols_a_word;
    auto bit = [&](int word) {
        int level = levels[word * symbols_a_word + position];
        return plane == 1 ? msb_plane(level) : lsb_plane(level);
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

}  // namespace

// ==================================================================
// Deck
// ==================================================================

std::string lane_deck(const CornerRun& corner, const std::vector<int>& levels, const Codes& codes, double stop,
                      const std::string& output, const LaneDrive& drive) {
    if (levels.empty() || levels.size() % symbols_a_word != 0)
        throw std::invalid_argument("lane deck: the symbols must fill whole words");
    std::ostringstream deck;
    double vdd = corner.vdd;
    deck << "* bunquat lane, " << drive.title << "\n"
         << ".include " << corner.header << "\n"
         << ".include " << corner.netlist << "\n"
         << ".include " << corner.root << "/ip/tx/tx_lane.sp\n"
         << ".include " << corner.root << "/ip/ch/channel.sp\n"
         << ".include " << corner.root << "/ip/rx/rx_lane.sp\n"
         << ".include " << corner.root << "/ip/lane.sp\n\n";

    deck << "* supplies and bias references, 50 uA through 1 Mohm and 1 pF\n";
    for (const char* supply : lane_supplies)
        deck << "v" << supply << " " << supply << " 0 " << number(vdd) << "\n";
    for (const char* side : {"tx", "rx"}) {
        const char* supply = std::string(side) == "tx" ? "vddtx" : "vddrx";
        deck << "iiref_" << side << " " << supply << " iref_" << side << " 50u\n"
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

    bool idles = drive.idle_from >= 0;
    if (idles) {
        deck << "\n* en and clken fall on one word clock edge, as the logic enters idle\n";
        for (const char* name : {"en", "clken"})
            deck << "v" << name << " " << name << " 0 pwl(0 " << number(vdd) << " " << number(drive.idle_from) << " "
                 << number(vdd) << " " << number(drive.idle_from + edge_time) << " 0)\n";
    }

    deck << "\n* trained codes, tied to the supplies as the register outputs hold them\n";
    deck << "xlane ck400_0 ck400_1 ck400_2 ck400_3 ck400_4 ck400_5 ck400_6 ck400_7 ck200_0 ck200_180\n"
         << "+ m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7 iref_tx 0 " << (idles ? "en" : "vddtx") << " c200\n"
         << "+ iref_rx";
    for (int bit = 0; bit < 4; ++bit) deck << " " << bit_node(codes.impedance, bit, "vddrx");
    deck << " 0";
    for (int bit = 0; bit < 3; ++bit) deck << " " << bit_node(codes.tap, bit, "vddrx");
    deck << "\n+";
    for (int slicer = 0; slicer < 6; ++slicer)
        for (int bit = 0; bit < 5; ++bit) deck << " " << bit_node(codes.trim[slicer], bit, "vddrx");
    deck << "\n+";
    for (int bit = 0; bit < 2; ++bit) deck << " " << bit_node(codes.coarse, bit, "vddrxs");
    for (int bit = 0; bit < 6; ++bit) deck << " " << bit_node(codes.fine, bit, "vddrxs");
    deck << " " << (idles ? "clken" : "vddrxs") << "\n"
         << "+ qe0 qe1 qe2 qo0 qo1 qo2 sp sn cke cko\n"
         << "+ vddclk vddtx vddtxs vddrx vddrxs 0 lane\n\n";

    deck << "* constant-gm current, read by a unit device mirroring ibias\n"
         << "vicgm icgm 0 0.6\n"
         << "xmicgm icgm xlane.xrx.ibias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u\n\n";

    deck << ".options klu\n"
         << ".tran " << number(max_step) << " " << number(stop) << "\n"
         << ".control\n"
         << "set wr_singlescale\n"
         << "set wr_vecnames\n"
         << "run\n"
         << "wrdata " << output
         << " v(sp) v(sn) v(qe0) v(qe1) v(qe2) v(qo0) v(qo1) v(qo2) v(cke) v(cko)"
         << " v(xlane.rxp) v(xlane.xrx.fn) v(xlane.xrx.xfe.sp) v(xlane.txp) i(vicgm)"
         << " i(vvddclk) i(vvddtx) i(vvddtxs) i(vvddrx) i(vvddrxs)" << drive.probes << "\n"
         << ".endc\n.end\n";
    return deck.str();
}

std::vector<int> each_twice(const std::vector<int>& levels) {
    std::vector<int> doubled;
    for (int level : levels) doubled.insert(doubled.end(), 2, level);
    return doubled;
}

// ==================================================================
// Supply power
// ==================================================================

std::vector<SupplyPower> supply_powers(const Waveform& wave, double vdd, double from, double to) {
    if (!(vdd > 0)) throw std::invalid_argument("supply power: no supply voltage");
    if (!(to > from)) throw std::invalid_argument("supply power: empty window");
    std::vector<SupplyPower> powers;
    for (const char* supply : lane_supplies) {
        // the source's current flows into its positive node, so a load draws negative current
        double charge = wave.integral(wave.column(std::string("i(v") + supply + ")"), from, to);
        powers.push_back({supply, -vdd * charge / (to - from)});
    }
    return powers;
}

double edge_rate(const Waveform& wave, const std::string& vector, double vdd, double from, double to) {
    if (!(to > from)) throw std::invalid_argument("edge rate: empty window");
    if (from < wave.start() || to > wave.stop()) throw std::out_of_range("edge rate: window outside the waveform");
    int edges = 0;
    for (double edge : wave.crossings(wave.column(vector), vdd / 2, +1)) edges += edge >= from && edge < to;
    return edges / (to - from);
}

double high_fraction(const Waveform& wave, const std::string& vector, double vdd, double from, double to) {
    if (!(to > from)) throw std::invalid_argument("high fraction: empty window");
    if (from < wave.start() || to > wave.stop()) throw std::out_of_range("high fraction: window outside the waveform");
    const auto& time = wave.time();
    const auto& value = wave.values(wave.column(vector));
    double high = 0;
    for (size_t i = 1; i < time.size(); ++i) {
        double start = std::max(time[i - 1], from), end = std::min(time[i], to);
        if (end <= start) continue;
        double a = value[i - 1] - vdd / 2, b = value[i] - vdd / 2;
        if (a >= 0 && b >= 0) {
            high += end - start;
        } else if (a >= 0 || b >= 0) {
            // the crossing splits the step
            double crossing = time[i - 1] + a / (a - b) * (time[i] - time[i - 1]);
            high += a >= 0 ? std::max(0.0, std::min(crossing, end) - start) : std::max(0.0, end - std::max(crossing, start));
        }
    }
    return high / (to - from);
}

}  // namespace bq
