// ------------------------------------------------------------------
// delay_table.cpp : strobe delay runs and their figures
// ------------------------------------------------------------------
#include "delay_table.hpp"

#include <cmath>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

namespace bq::delay {

namespace {

constexpr double unit_interval_ps = 625;

double number(const std::string& text, const std::string& line) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error("delay log: not a number in \"" + line + "\"");
    return value;
}

int whole(const std::string& text, const std::string& line) {
    double value = number(text, line);
    if (value != std::floor(value)) throw std::runtime_error("delay log: not a whole number in \"" + line + "\"");
    return static_cast<int>(value);
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> list;
    for (std::string word; in >> word;) list.push_back(word);
    return list;
}

}  // namespace

// ==================================================================
// Decks and logs
// ==================================================================

std::string coarse_deck(const std::string& deck_template, int coarse, const std::string& header,
                        const std::string& netlist) {
    if (coarse < 0 || coarse >= coarse_settings) throw std::invalid_argument("no coarse setting " + std::to_string(coarse));
    const std::string marker = ".param coarse = 0";
    std::istringstream in(deck_template);
    std::ostringstream deck;
    std::string line;
    if (!std::getline(in, line) || line.empty()) throw std::runtime_error("delay deck: no title line");
    deck << line << "\n.include " << header << "\n.include " << netlist << "\n";
    int markers = 0;
    while (std::getline(in, line)) {
        if (line == marker) {
            line = ".param coarse = " + std::to_string(coarse);
            ++markers;
        }
        deck << line << "\n";
    }
    if (markers != 1) throw std::runtime_error("delay deck: \"" + marker + "\" must appear exactly once");
    return deck.str();
}

CoarseRun read_run(const std::string& log, int coarse) {
    std::string where = "delay log of coarse " + std::to_string(coarse);
    CoarseRun run;
    int settings = 0;
    std::array<int, fine_codes> seen{};
    std::array<int, term_names.size()> terms{};
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        auto list = words(line);
        if (list.empty()) continue;
        const std::string& name = list[0];
        if (name.rfind("error", 0) == 0 || name.rfind("Error", 0) == 0) throw std::runtime_error(where + ": " + line);

        size_t term = 0;
        while (term < term_names.size() && name != term_names[term]) ++term;
        bool code = name.rfind("dl[", 0) == 0;
        if (name != "coarse" && !code && term == term_names.size()) continue;
        if (list.size() != 3 || list[1] != "=") throw std::runtime_error(where + ": garbled line \"" + line + "\"");
        double value = number(list[2], line);

        if (name == "coarse") {
            if (value != coarse) throw std::runtime_error(where + " holds \"" + line + "\"");
            ++settings;
        } else if (code) {
            if (name.back() != ']') throw std::runtime_error(where + ": garbled line \"" + line + "\"");
            int k = whole(name.substr(3, name.size() - 4), line);
            if (k < 0 || k >= fine_codes) throw std::runtime_error(where + ": no fine code in \"" + line + "\"");
            run.delay[k] = value;
            ++seen[k];
        } else {
            run.term[term] = value;
            ++terms[term];
        }
    }
    if (settings != 1) throw std::runtime_error(where + ": the coarse setting appears " + std::to_string(settings) + " times");
    for (int k = 0; k < fine_codes; ++k)
        if (seen[k] != 1)
            throw std::runtime_error(where + ": fine code " + std::to_string(k) + " appears " + std::to_string(seen[k]) +
                                     " times");
    for (size_t k = 0; k < term_names.size(); ++k)
        if (terms[k] != (coarse == 0 ? 1 : 0))
            throw std::runtime_error(where + ": term " + term_names[k] + " appears " + std::to_string(terms[k]) + " times");
    return run;
}

// ==================================================================
// Figures
// ==================================================================

Figures figures(const std::array<CoarseRun, coarse_settings>& runs) {
    Figures f;
    auto dl = [&](int n, int k) { return runs[n].delay[k]; };

    // fine steps
    f.step_min_all = 1e3;
    for (int n = 0; n < coarse_settings; ++n)
        for (int k = 0; k + 1 < fine_codes; ++k) {
            double step = dl(n, k + 1) - dl(n, k);
            f.step_max_all = std::max(f.step_max_all, step);
            f.step_min_all = std::min(f.step_min_all, step);
            f.largest_step[n] = std::max(f.largest_step[n], step);
            if (n == 0) f.step_max = std::max(f.step_max, std::fabs(step));
        }
    f.range_early = dl(0, 32) - dl(0, 0);
    f.range_late = dl(0, 63) - dl(0, 32);

    // Coarse steps. In ps, the mean difference at equal fine code over codes 30 to 33, which both
    // settings cover in the overlap. In fine codes, where code 0 of a setting lands on the fine
    // line of the setting below.
    for (int n = 1; n < coarse_settings; ++n) {
        double difference = 0;
        for (int k = 30; k < 34; ++k) difference += dl(n, k) - dl(n - 1, k);
        f.coarse_ps[n] = difference / 4;
        f.coarse_codes[n] = -1;
        double base = dl(n, 0);
        for (int k = 0; k + 1 < fine_codes; ++k) {
            double lo = dl(n - 1, k), hi = dl(n - 1, k + 1);
            if (base >= lo && base < hi) {
                f.coarse_codes[n] = k + (base - lo) / (hi - lo);
                break;
            }
        }
        if (f.coarse_codes[n] < 0)
            throw std::runtime_error("code 0 of coarse " + std::to_string(n) +
                                     " lies outside the fine range of the setting below");
    }

    // Contiguous span. From the lowest delay, a setting extends the span when its range starts no
    // more than one fine step above the span's end. Four passes reach any order of settings.
    double lowest = dl(0, 0), reach = dl(0, fine_codes - 1);
    for (int n = 1; n < coarse_settings; ++n)
        if (dl(n, 0) < lowest) {
            lowest = dl(n, 0);
            reach = dl(n, fine_codes - 1);
        }
    for (int pass = 0; pass < coarse_settings; ++pass)
        for (int n = 0; n < coarse_settings; ++n)
            if (dl(n, 0) <= reach + f.step_max_all && dl(n, fine_codes - 1) > reach) reach = dl(n, fine_codes - 1);
    f.span_ui = (reach - lowest) / unit_interval_ps;

    // path at coarse 0, code 32
    f.term = runs[0].term;
    f.total = dl(0, 32);
    f.line = f.total - f.term[0] - f.term[1];
    return f;
}

std::vector<std::pair<std::string, double>> Figures::named() const {
    std::vector<std::pair<std::string, double>> list = {
        {"step_max_ps", step_max}, {"range_early_ps", range_early}, {"range_late_ps", range_late}};
    for (int n = 1; n < coarse_settings; ++n) list.push_back({"coarse_step" + std::to_string(n) + "_ps", coarse_ps[n]});
    for (int n = 1; n < coarse_settings; ++n)
        list.push_back({"coarse_step" + std::to_string(n) + "_codes", coarse_codes[n]});
    list.push_back({"step_max_all_ps", step_max_all});
    list.push_back({"step_min_all_ps", step_min_all});
    list.push_back({"span_ui", span_ui});
    list.push_back({"total_delay_ps", total});
    list.push_back({"s2c_delay_ps", term[0]});
    list.push_back({"dly_delay_ps", line});
    for (size_t k = 1; k < term_names.size(); ++k) list.push_back({term_names[k], term[k]});
    return list;
}

}  // namespace bq::delay
