// ------------------------------------------------------------------
// waveform.cpp : ngspice wrdata tables and waveform queries
// ------------------------------------------------------------------
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace bq {

Waveform Waveform::read(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open waveform file " + path);

    Waveform wave;
    std::string line;
    if (!std::getline(in, line)) throw std::runtime_error("empty waveform file " + path);
    std::istringstream header(line);
    std::string name;
    while (header >> name) wave.names_.push_back(name);
    if (wave.names_.size() < 2) throw std::runtime_error("no vector names in " + path);
    wave.columns_.resize(wave.names_.size() - 1);

    int row = 1;
    while (std::getline(in, line)) {
        ++row;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        std::vector<double> numbers;
        std::string field;
        while (fields >> field) {
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
                throw std::runtime_error(path + ": unreadable number '" + field + "' in row " +
                                         std::to_string(row));
            numbers.push_back(value);
        }
        if (numbers.size() != wave.names_.size())
            throw std::runtime_error(path + ": row " + std::to_string(row) + " has " +
                                     std::to_string(numbers.size()) + " fields, expected " +
                                     std::to_string(wave.names_.size()));
        if (!wave.time_.empty() && numbers[0] < wave.time_.back())
            throw std::runtime_error(path + ": time goes backwards in row " + std::to_string(row));
        wave.time_.push_back(numbers[0]);
        for (size_t c = 1; c < numbers.size(); ++c) wave.columns_[c - 1].push_back(numbers[c]);
    }
    if (wave.time_.size() < 2) throw std::runtime_error("fewer than two samples in " + path);
    return wave;
}

Waveform Waveform::from_columns(std::vector<std::string> names, std::vector<double> time,
                                std::vector<std::vector<double>> columns) {
    if (columns.size() != names.size() || time.size() < 2)
        throw std::invalid_argument("a waveform needs a name for every column and two samples");
    for (const auto& column : columns)
        if (column.size() != time.size()) throw std::invalid_argument("columns of unequal length");
    for (size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1]) throw std::invalid_argument("time goes backwards");
    Waveform wave;
    wave.names_.push_back("time");
    for (auto& name : names) wave.names_.push_back(std::move(name));
    wave.time_ = std::move(time);
    wave.columns_ = std::move(columns);
    return wave;
}

int Waveform::column(const std::string& name) const {
    for (size_t i = 1; i < names_.size(); ++i)
        if (names_[i] == name) return static_cast<int>(i - 1);
    throw std::runtime_error("no vector named " + name);
}

double Waveform::at(int column, double t) const {
    const auto& v = columns_.at(column);
    if (t < time_.front() || t > time_.back()) throw std::out_of_range("time outside the waveform");
    auto upper = std::upper_bound(time_.begin(), time_.end(), t);
    if (upper == time_.end()) return v.back();
    size_t i = static_cast<size_t>(upper - time_.begin());
    if (i == 0) return v.front();
    double t0 = time_[i - 1], t1 = time_[i];
    if (t1 == t0) return v[i];
    return v[i - 1] + (v[i] - v[i - 1]) * (t - t0) / (t1 - t0);
}

std::vector<double> Waveform::crossings(int column, double level, int rising) const {
    const auto& v = columns_.at(column);
    std::vector<double> times;
    for (size_t i = 1; i < v.size(); ++i) {
        double a = v[i - 1] - level, b = v[i] - level;
        bool up = a < 0 && b >= 0;
        bool down = a >= 0 && b < 0;
        if ((up && rising >= 0) || (down && rising <= 0)) {
            double f = a / (a - b);
            times.push_back(time_[i - 1] + f * (time_[i] - time_[i - 1]));
        }
    }
    return times;
}

double Waveform::integral(int column, double t0, double t1) const {
    if (t1 <= t0) throw std::invalid_argument("empty integration window");
    if (t0 < time_.front() || t1 > time_.back()) throw std::out_of_range("window outside the waveform");
    const auto& v = columns_.at(column);
    double sum = 0;
    double previous_t = t0, previous_v = at(column, t0);
    auto first = std::upper_bound(time_.begin(), time_.end(), t0);
    for (size_t i = static_cast<size_t>(first - time_.begin()); i < time_.size() && time_[i] < t1; ++i) {
        sum += 0.5 * (previous_v + v[i]) * (time_[i] - previous_t);
        previous_t = time_[i];
        previous_v = v[i];
    }
    sum += 0.5 * (previous_v + at(column, t1)) * (t1 - previous_t);
    return sum;
}

}  // namespace bq
