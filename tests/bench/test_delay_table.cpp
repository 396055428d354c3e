// ------------------------------------------------------------------
// test_delay_table.cpp : tests of the strobe delay runs and figures
// ------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>

#include "delay_table.hpp"

#include "check.hpp"

namespace {

using namespace bq::delay;

using test::check;
using test::failed;
using test::near;
using test::passed;
using test::throws;

using Table = std::array<CoarseRun, coarse_settings>;

// 2000 ps at coarse 0 code 0, 200 ps a coarse setting and 7 ps a fine code
Table straight_table() {
    Table runs;
    for (int n = 0; n < coarse_settings; ++n)
        for (int k = 0; k < fine_codes; ++k) runs[n].delay[k] = 2000 + 200 * n + 7 * k;
    runs[0].term = {500, 250, 49, 51, -1.5, 0.35, 2.25, 2.75};
    return runs;
}

std::map<std::string, double> by_name(const Figures& f) {
    std::map<std::string, double> map;
    for (const auto& [name, value] : f.named()) map[name] = value;
    return map;
}

// A log as the deck prints it, among the lines ngspice prints around it
std::string log_of(const CoarseRun& run, int coarse, bool with_terms) {
    std::ostringstream log;
    log << "Note: Starting dynamic gmin stepping\n\ntin                 =  1.875071e-08\n"
        << "dd                  =  2.443323e-09 targ=  2.119403e-08 trig=  1.875071e-08\n"
        << "coarse = " << coarse << ".000000000e+00\n";
    for (int k = 0; k < fine_codes; ++k) log << "dl[" << k << "] = " << run.delay[k] << "\n";
    if (with_terms)
        for (size_t k = 0; k < term_names.size(); ++k) log << term_names[k] << " = " << run.term[k] << "\n";
    log << "Note: Simulation executed from .control section \n";
    return log.str();
}

// ==================================================================
// Figures
// ==================================================================

void test_known_answer() {
    auto f = by_name(figures(straight_table()));
    check(near(f["step_max_ps"], 7, 1e-9), "figures: fine step");
    check(near(f["range_early_ps"], 224, 1e-9) && near(f["range_late_ps"], 217, 1e-9), "figures: early and late range");
    check(near(f["coarse_step2_ps"], 200, 1e-9), "figures: coarse step in ps");
    check(near(f["coarse_step3_codes"], 200.0 / 7, 1e-9), "figures: coarse step in fine codes");
    check(near(f["step_max_all_ps"], 7, 1e-9) && near(f["step_min_all_ps"], 7, 1e-9), "figures: steps over every setting");
    check(near(f["span_ui"], (2600 + 7 * 63 - 2000) / 625.0, 1e-12), "figures: contiguous span");
    check(near(f["total_delay_ps"], 2224, 1e-9), "figures: total delay at code 32");
    check(near(f["s2c_delay_ps"], 500, 0) && near(f["clkbuf_delay_ps"], 250, 0), "figures: path terms");
    check(near(f["dly_delay_ps"], 2224 - 500 - 250, 1e-9), "figures: line delay is the rest of the path");
    check(near(f["skew_cke_cko_ps"], -1.5, 0) && near(f["supply_clkbuf_ma"], 2.75, 0), "figures: skew and supply");

    // names and order as the sign-off rows and the datasheet read them
    const char* order[] = {"step_max_ps", "range_early_ps", "range_late_ps", "coarse_step1_ps", "coarse_step2_ps",
                           "coarse_step3_ps", "coarse_step1_codes", "coarse_step2_codes", "coarse_step3_codes",
                           "step_max_all_ps", "step_min_all_ps", "span_ui", "total_delay_ps", "s2c_delay_ps",
                           "dly_delay_ps", "clkbuf_delay_ps", "duty_cke_pct", "duty_cko_pct", "skew_cke_cko_ps",
                           "supply_s2c_ma", "supply_dly_ma", "supply_clkbuf_ma"};
    auto named = figures(straight_table()).named();
    bool same = named.size() == sizeof order / sizeof order[0];
    for (size_t i = 0; same && i < named.size(); ++i) same = named[i].first == order[i];
    check(same, "figures: every name in its place");
}

void test_scaled() {
    auto runs = straight_table();
    for (auto& run : runs)
        for (double& d : run.delay) d *= 2;
    auto f = by_name(figures(runs));
    check(near(f["step_max_ps"], 14, 1e-9), "scaled: a doubled table doubles the step");
    check(near(f["range_early_ps"], 448, 1e-9), "scaled: and the range");
    check(near(f["coarse_step1_ps"], 400, 1e-9), "scaled: and the coarse step in ps");
    check(near(f["coarse_step1_codes"], 200.0 / 7, 1e-9), "scaled: but not the coarse step in codes");
    check(near(f["span_ui"], 2 * (2600 + 7 * 63 - 2000) / 625.0, 1e-12), "scaled: and the span");
}

void test_worst_steps() {
    // one wide step on coarse 1 and one narrow one on coarse 3, then the other way round
    for (int wide : {1, 3}) {
        int narrow = 4 - wide;
        auto runs = straight_table();
        for (int k = 41; k < fine_codes; ++k) runs[wide].delay[k] += 4;
        for (int k = 11; k < fine_codes; ++k) runs[narrow].delay[k] -= 3;
        auto f = figures(runs);
        std::string order = " (wide step on coarse " + std::to_string(wide) + ")";
        check(near(f.step_max_all, 11, 1e-9), "worst: largest step over every setting" + order);
        check(near(f.step_min_all, 4, 1e-9), "worst: smallest step over every setting" + order);
        check(near(f.largest_step[wide], 11, 1e-9) && near(f.largest_step[narrow], 7, 1e-9),
              "worst: each setting's largest step" + order);
        check(near(f.step_max, 7, 1e-9), "worst: the fine step is coarse 0's alone" + order);
    }

    // A falling step at coarse 0 counts by its size in step_max but by its sign in the others.
    auto runs = straight_table();
    for (int k = 21; k < fine_codes; ++k) runs[0].delay[k] -= 16;
    auto f = figures(runs);
    check(near(f.step_max, 9, 1e-9), "worst: a falling step at coarse 0 by its size");
    check(near(f.step_min_all, -9, 1e-9) && near(f.step_max_all, 7, 1e-9), "worst: a falling step by its sign");
}

void test_order() {
    auto runs = straight_table();
    std::swap(runs[1], runs[2]);
    check(throws([&] { figures(runs); }), "order: swapped coarse runs leave code 0 outside the setting below");

    // code 0 of coarse 1 one code below the start of coarse 0
    runs = straight_table();
    for (double& d : runs[1].delay) d -= 200 + 7;
    check(throws([&] { figures(runs); }), "order: code 0 below the setting below throws");

    // A gap wider than a fine step ends the span.
    runs = straight_table();
    for (int n = 2; n < coarse_settings; ++n)
        for (double& d : runs[n].delay) d += 300;
    check(throws([&] { figures(runs); }), "order: a gap between settings throws");
}

// ==================================================================
// Logs and decks
// ==================================================================

void test_logs() {
    auto table = straight_table();
    auto run = read_run(log_of(table[0], 0, true), 0);
    check(run.delay == table[0].delay && run.term == table[0].term, "log: delays and terms read back");
    auto upper = read_run(log_of(table[2], 2, false), 2);
    check(upper.delay == table[2].delay, "log: a setting above 0 carries no terms");

    std::string good = log_of(table[1], 1, false);
    auto without = [&](const std::string& line) {
        std::string text = good;
        text.erase(text.find(line), line.size());
        return text;
    };
    check(throws([&] { read_run("", 0); }), "log: an empty log throws");
    check(throws([&] { read_run(good, 2); }), "log: a log of another setting throws");
    check(throws([&] { read_run(without("coarse = 1.000000000e+00\n"), 1); }), "log: a log without its setting throws");
    check(throws([&] { read_run(without("dl[17] = 2319\n"), 1); }), "log: a missing code throws");
    check(throws([&] { read_run(good + "dl[17] = 2319\n", 1); }), "log: a code twice throws");
    check(throws([&] { read_run(good + "dl[64] = 2319\n", 1); }), "log: a code out of range throws");
    check(throws([&] { read_run(good + "dl[x] = 2319\n", 1); }), "log: a garbled code throws");
    check(throws([&] { read_run(without("dl[63] = 2641\n") + "dl[63] =\n", 1); }), "log: a cut line throws");
    std::string garbled = good;
    garbled.replace(garbled.find("= 2319"), 6, "= 23x9");
    check(throws([&] { read_run(garbled, 1); }), "log: a garbled number throws");
    garbled = good;
    garbled.replace(garbled.find("= 2319"), 6, "= nan ");
    check(throws([&] { read_run(garbled, 1); }), "log: a nan throws");
    check(throws([&] { read_run("error: coarse 1 code 5 is still in the line when the next code arrives\n" + good, 1); }),
          "log: an error line throws");
    check(throws([&] { read_run(log_of(table[0], 0, false), 0); }), "log: coarse 0 without its terms throws");
    check(throws([&] { read_run(log_of(table[1], 1, true), 1); }), "log: terms outside coarse 0 throw");
    std::string terms = log_of(table[0], 0, true);
    check(throws([&] { read_run(terms + "skew_cke_cko_ps = -1\n", 0); }), "log: a term twice throws");
}

void test_case_file(const std::string& cases) {
    std::ifstream in(cases + "/delay_c0.log");
    std::ostringstream text;
    text << in.rdbuf();
    check(static_cast<bool>(in), "case file: delay_c0.log read");
    auto run = read_run(text.str(), 0);
    check(near(run.delay[0], 2443.323, 1e-9) && near(run.delay[32], 2663.812, 1e-9),
          "case file: codes 0 and 32 of the coarse 0 run at tt");
    check(near(run.term[0], 541.4, 1e-9) && near(run.term[4], -0.9, 1e-9), "case file: rx_s2c delay and skew");
    check(throws([&] { read_run(text.str(), 1); }), "case file: read as coarse 1 throws");
    std::string cut = text.str().substr(0, text.str().find("dl[40]"));
    check(throws([&] { read_run(cut, 0); }), "case file: a log cut short throws");
}

void test_decks() {
    std::string deck_template = "delay: title\n* comment\n.param coarse = 0\nvc0 c0s 0 0\n.end\n";
    std::string deck = coarse_deck(deck_template, 3, "/run/header.spice", "/run/netlist.spice");
    check(deck == "delay: title\n.include /run/header.spice\n.include /run/netlist.spice\n* comment\n"
                  ".param coarse = 3\nvc0 c0s 0 0\n.end\n",
          "deck: title, header and netlist, then the body at its coarse setting");
    check(throws([&] { coarse_deck("delay: title\nvc0 c0s 0 0\n.end\n", 1, "h", "n"); }),
          "deck: a template without the coarse line throws");
    check(throws([&] { coarse_deck(deck_template + ".param coarse = 0\n", 1, "h", "n"); }),
          "deck: a template with two coarse lines throws");
    check(throws([&] { coarse_deck(deck_template, 4, "h", "n"); }), "deck: coarse 4 throws");
    check(throws([&] { coarse_deck("", 0, "h", "n"); }), "deck: an empty template throws");
}

}  // namespace

int main(int argc, char** argv) {
    std::string cases = argc > 1 ? argv[1] : "tests/cases";
    try {
        test_known_answer();
        test_scaled();
        test_worst_steps();
        test_order();
        test_logs();
        test_case_file(cases);
        test_decks();
    } catch (const std::exception& error) {
        std::printf("FAIL unexpected exception: %s\n", error.what());
        ++failed;
    }
    std::printf("test_delay_table: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
