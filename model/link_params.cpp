// ------------------------------------------------------------------
// link_params.cpp : text form of the lane's parameters
// ------------------------------------------------------------------
#include "link_params.hpp"

#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace bq {

namespace {

using Rows = std::map<std::string, std::vector<double>>;

std::string format(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

void put(std::ostream& out, const std::string& key, const double* values, size_t count) {
    out << key;
    for (size_t i = 0; i < count; ++i) out << ' ' << format(values[i]);
    out << '\n';
}

const std::vector<double>& row(const Rows& rows, const std::string& key, size_t count) {
    auto found = rows.find(key);
    if (found == rows.end()) throw std::runtime_error("link parameters: missing key " + key);
    if (count && found->second.size() != count)
        throw std::runtime_error("link parameters: " + key + " has " + std::to_string(found->second.size()) +
                                 " values, expected " + std::to_string(count));
    if (found->second.empty()) throw std::runtime_error("link parameters: " + key + " has no values");
    return found->second;
}

double scalar(const Rows& rows, const std::string& key) { return row(rows, key, 1)[0]; }

template <size_t N>
void fill(std::array<double, N>& target, const Rows& rows, const std::string& key) {
    const auto& values = row(rows, key, N);
    for (size_t i = 0; i < N; ++i) target[i] = values[i];
}

}  // namespace

// ==================================================================
// Writing
// ==================================================================

void write_link_parameters(const LinkParameters& p, const std::string& path) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "corner " << p.corner << '\n';
    put(out, "vdd", &p.vdd, 1);
    put(out, "unit_interval", &p.unit_interval, 1);

    put(out, "drive", p.drive.data(), 4);
    put(out, "level", p.level.data(), 4);
    put(out, "pulse_start", &p.pulse_start, 1);
    put(out, "pulse_step", &p.pulse_step, 1);
    put(out, "pulse", p.pulse.data(), p.pulse.size());
    std::vector<double> pairs;
    for (const auto& point : p.compression) {
        pairs.push_back(point.first);
        pairs.push_back(point.second);
    }
    put(out, "compression", pairs.data(), pairs.size());
    put(out, "balanced_offset", &p.balanced_offset, 1);

    for (int position = 0; position < 3; ++position) {
        std::string suffix = "." + std::to_string(position);
        put(out, "threshold_at_tap" + suffix, p.threshold_at_tap[position].data(), 8);
        put(out, "trim_shift" + suffix, p.trim_shift[position].data(), 32);
    }
    put(out, "aperture", p.aperture.data(), 2);
    put(out, "metastable", &p.metastable, 1);

    for (int coarse = 0; coarse < 4; ++coarse) {
        std::string suffix = "." + std::to_string(coarse);
        put(out, "strobe_e" + suffix, p.strobe_e[coarse].data(), 64);
        put(out, "strobe_o" + suffix, p.strobe_o[coarse].data(), 64);
    }

    put(out, "noise_rms", &p.noise_rms, 1);
    put(out, "jitter_rms", &p.jitter_rms, 1);
    put(out, "skew_max", &p.skew_max, 1);
    put(out, "offset_sigma", &p.offset_sigma, 1);
    if (!out) throw std::runtime_error("failed writing " + path);
}

// ==================================================================
// Reading
// ==================================================================

LinkParameters read_link_parameters(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read link parameters " + path);

    LinkParameters p;
    Rows rows;
    bool have_corner = false;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string key;
        fields >> key;
        if (key == "corner") {
            if (!(fields >> p.corner)) throw std::runtime_error(path + ":" + std::to_string(number) + ": no corner");
            have_corner = true;
            continue;
        }
        std::vector<double> values;
        std::string word;
        while (fields >> word) {
            size_t used = 0;
            double value = 0;
            try {
                value = std::stod(word, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != word.size())
                throw std::runtime_error(path + ":" + std::to_string(number) + ": unparsed value '" + word + "'");
            values.push_back(value);
        }
        if (rows.count(key)) throw std::runtime_error(path + ":" + std::to_string(number) + ": repeated key " + key);
        rows[key] = values;
    }
    if (!have_corner) throw std::runtime_error("link parameters: missing key corner");

    p.vdd = scalar(rows, "vdd");
    p.unit_interval = scalar(rows, "unit_interval");
    fill(p.drive, rows, "drive");
    fill(p.level, rows, "level");
    p.pulse_start = scalar(rows, "pulse_start");
    p.pulse_step = scalar(rows, "pulse_step");
    p.pulse = row(rows, "pulse", 0);
    const auto& pairs = row(rows, "compression", 0);
    if (pairs.size() % 2) throw std::runtime_error("link parameters: compression needs pairs");
    for (size_t i = 0; i < pairs.size(); i += 2) {
        if (i && pairs[i] <= pairs[i - 2]) throw std::runtime_error("link parameters: compression not ascending");
        p.compression.emplace_back(pairs[i], pairs[i + 1]);
    }
    p.balanced_offset = scalar(rows, "balanced_offset");

    for (int position = 0; position < 3; ++position) {
        std::string suffix = "." + std::to_string(position);
        fill(p.threshold_at_tap[position], rows, "threshold_at_tap" + suffix);
        fill(p.trim_shift[position], rows, "trim_shift" + suffix);
    }
    fill(p.aperture, rows, "aperture");
    p.metastable = scalar(rows, "metastable");

    for (int coarse = 0; coarse < 4; ++coarse) {
        std::string suffix = "." + std::to_string(coarse);
        fill(p.strobe_e[coarse], rows, "strobe_e" + suffix);
        fill(p.strobe_o[coarse], rows, "strobe_o" + suffix);
    }

    p.noise_rms = scalar(rows, "noise_rms");
    p.jitter_rms = scalar(rows, "jitter_rms");
    p.skew_max = scalar(rows, "skew_max");
    p.offset_sigma = scalar(rows, "offset_sigma");
    if (p.pulse_step <= 0 || p.unit_interval <= 0) throw std::runtime_error("link parameters: steps must be positive");
    return p;
}

}  // namespace bq
