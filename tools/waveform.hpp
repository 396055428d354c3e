// ------------------------------------------------------------------
// waveform.hpp : ngspice wrdata tables and waveform queries
// ------------------------------------------------------------------
#pragma once
#include <string>
#include <vector>

namespace bq {

// One time scale and named columns, as written by ngspice's wrdata with
// wr_singlescale and wr_vecnames set
class Waveform {
public:
    static Waveform read(const std::string& path);
    static Waveform from_columns(std::vector<std::string> names, std::vector<double> time,
                                 std::vector<std::vector<double>> columns);

    int column(const std::string& name) const;
    const std::vector<double>& time() const { return time_; }
    const std::vector<double>& values(int column) const { return columns_.at(column); }
    double at(int column, double t) const;
    double difference_at(int plus, int minus, double t) const { return at(plus, t) - at(minus, t); }

    // Times where the column crosses level; rising > 0 only rising, < 0 only falling
    std::vector<double> crossings(int column, double level, int rising) const;

    // Integral over [t0, t1] by trapezoids
    double integral(int column, double t0, double t1) const;

    double start() const { return time_.front(); }
    double stop() const { return time_.back(); }

private:
    std::vector<std::string> names_;
    std::vector<double> time_;
    std::vector<std::vector<double>> columns_;
};

}  // namespace bq
