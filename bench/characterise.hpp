// ------------------------------------------------------------------
// characterise.hpp : transistor runs behind the link model
// ------------------------------------------------------------------
#pragma once
#include <array>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "link_params.hpp"

namespace bq {

struct CornerRun { std::string name, header, netlist, folder, root; double vdd; };
CornerRun corner_from_environment();                  // SIGNOFF_CORNER, _HEADER, _NETLIST, _DIR, _VDD, ROOT
LinkParameters characterise(const CornerRun& corner); // short ngspice block runs, prints their figures

// ==================================================================
// Measurements, kept apart from the decks so that they can be tested
// ==================================================================
namespace measure {

// 50 % crossings of full transitions only: the signal must pass level - band and level + band, so a
// runt or a ripple about the level is not taken. direction > 0 rising, < 0 falling.
std::vector<double> transitions(const std::vector<double>& time, const std::vector<double>& value, double level,
                                double band, int direction);

// First edge after t, which must come within limit
double first_after(const std::vector<double>& edges, double t, double limit);

// Mean over [t0, t1] of a sampled signal, by trapezoids
double window_mean(const std::vector<double>& time, const std::vector<double>& value, double t0, double t1);

// Monotone cubic (Fritsch-Carlson) through points of rising x, evaluated inside them
double monotone_cubic(const std::vector<std::pair<double, double>>& points, double x);

// Linear interpolation, throwing outside the record
double sample(const std::vector<double>& time, const std::vector<double>& value, double t);

// ------------------------------------------------------------------
// Data path: v = g(sum drive[a_n] p(t - t_n))
// ------------------------------------------------------------------

// g is a monotone cubic through the settled points (drive[a], level[a]), continued straight beyond
// them. The driver's level at its pins, scaled so that g has unit slope between the inner levels,
// gives the whole compression. The share after of it acts on the summed response and the rest on
// each symbol's own level ahead of the pulse:
//
//     drive[a] = level[a] + after * (scale * transmit[a] - level[a])
//
// so after = 1 puts all of it behind the pulse, and after = 0 leaves g a straight line of unit slope.
class Compression {
public:
    Compression(const std::array<double, 4>& transmit, const std::array<double, 4>& settled, double after = 1);
    double apply(double x) const;
    double invert(double v) const;
    double after() const { return after_; }
    const std::array<double, 4>& drive() const { return drive_; }
    std::vector<std::pair<double, double>> table(int points, double margin) const;

private:
    double after_ = 1;
    std::array<double, 4> drive_{}, level_{}, slope_{};
};

struct SymbolRecord {
    std::vector<int> levels;        // symbol n's level
    double first_launch = 0;        // launching edge of symbol 0
    double unit_interval = 625e-12;
    std::vector<double> time, value;
    double launch(int n) const { return first_launch + n * unit_interval; }
};

struct PulseFit {
    double start = 0, step = 0;
    std::vector<double> pulse;      // span * samples_a_ui values
    std::vector<double> constant;   // per phase, offset and kick-back the model does not carry
};

// Least squares at each phase of the UI over rows [first, last), after undoing g, with the pulse
// held to sum 1 at UI spacing. Every symbol a row reaches must lie in the record.
PulseFit fit_pulse(const SymbolRecord& record, const Compression& g, double start, int span, int samples_a_ui,
                   int first, int last);

struct FitError { double rms = 0, worst = 0; };
FitError fit_error(const SymbolRecord& record, const Compression& g, const PulseFit& fit, int first, int last,
                   bool with_constant);

// Share of the compression behind the pulse, in hundredths from 0 to 1, with the least rms error
// over the fitted rows [first, last)
struct SplitFit {
    double after = 1;
    PulseFit fit;
    FitError error;
};
SplitFit fit_compression_split(const SymbolRecord& record, const std::array<double, 4>& transmit,
                               const std::array<double, 4>& settled, double start, int span, int samples_a_ui,
                               int first, int last);

// ------------------------------------------------------------------
// Decisions
// ------------------------------------------------------------------

// One decision (0 or 1) at a stimulus value
struct Trial {
    double input;
    int decision;
};

struct Flip {
    double point;     // where the decision flips
    double low, high; // the flip lies between these inputs
    int misplaced;    // decisions on the wrong side of the flip
};

// Decisions should rise with the input. The flip is the cut that leaves the fewest decisions on
// the wrong side, midway between the closest trials either side of it, and the middle of all such
// cuts where several tie. A flip with no trial on one side, or with over a quarter of the
// decisions misplaced, throws.
Flip flip_point(std::vector<Trial> trials);

// ------------------------------------------------------------------
// Strobe delay table
// ------------------------------------------------------------------

// Delays of a stepped run. The code changes at change[k], and window k's delay is taken from the
// input edge that follows skip edges of the same direction after the change. Each input edge maps
// to the line output edge of the same index, which must leave the line before the next change
// (else LineStillBusy), and the clock edge is the first after that. longest_line, where given,
// receives the longest input to line output delay.
struct LineStillBusy : std::runtime_error {
    using std::runtime_error::runtime_error;
};
std::vector<double> stepped_delays(const std::vector<double>& input, const std::vector<double>& line,
                                   const std::vector<double>& clock, const std::vector<double>& change, double end,
                                   int skip, double* longest_line = nullptr);

}  // namespace measure
}  // namespace bq
