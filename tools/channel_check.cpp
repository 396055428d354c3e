// ---------------------------------------------------------------------------
// channel_check.cpp : channel pulse response against its S21
// ---------------------------------------------------------------------------

#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using Complex = std::complex<double>;

const double pi = std::acos(-1.0);

struct Spectrum {
    std::vector<double> frequency;
    std::vector<Complex> s21;
};

struct Pulse {
    std::vector<double> time;
    std::vector<double> input;
    std::vector<double> output;
};

struct Limits {
    double rms_pct  = 2.0;
    double peak_pct = 5.0;
};

// ===========================================================================
// Input files
// ===========================================================================

std::vector<std::vector<double>> read_table(const std::string& path, std::size_t columns)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);

    std::vector<std::vector<double>> rows;
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;

        std::istringstream fields(line);
        std::vector<double> row;
        std::string field;
        while (fields >> field) {
            char* end = nullptr;
            const double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
                throw std::runtime_error(path + ":" + std::to_string(number) + ": not a number: " + field);
            row.push_back(value);
        }
        if (row.size() < columns)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected " +
                                     std::to_string(columns) + " columns, found " +
                                     std::to_string(row.size()));
        rows.push_back(std::move(row));
    }
    if (rows.size() < 8)
        throw std::runtime_error(path + ": too few rows (" + std::to_string(rows.size()) + ")");
    return rows;
}

Spectrum read_spectrum(const std::string& path)
{
    Spectrum spectrum;
    for (const auto& row : read_table(path, 3)) {
        if (row[0] <= 0.0)
            throw std::runtime_error(path + ": frequency must be positive");
        if (!spectrum.frequency.empty() && row[0] <= spectrum.frequency.back())
            throw std::runtime_error(path + ": frequency not increasing at " + std::to_string(row[0]));
        spectrum.frequency.push_back(row[0]);
        spectrum.s21.emplace_back(row[1], row[2]);
    }
    return spectrum;
}

// Columns: time, incident wave, received wave (wrdata with wr_singlescale).
// A repeated time point from a breakpoint keeps its last value.
Pulse read_pulse(const std::string& path)
{
    Pulse pulse;
    for (const auto& row : read_table(path, 3)) {
        if (!pulse.time.empty()) {
            if (row[0] < pulse.time.back())
                throw std::runtime_error(path + ": time not increasing at " + std::to_string(row[0]));
            if (row[0] == pulse.time.back()) {
                pulse.input.back() = row[1];
                pulse.output.back() = row[2];
                continue;
            }
        }
        pulse.time.push_back(row[0]);
        pulse.input.push_back(row[1]);
        pulse.output.push_back(row[2]);
    }
    return pulse;
}

// ===========================================================================
// Interpolation
// ===========================================================================

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    const auto upper = std::upper_bound(x.begin(), x.end(), at);
    const std::size_t i = static_cast<std::size_t>(upper - x.begin());
    const double share = (at - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + share * (y[i] - y[i - 1]);
}

// Below the first point the response runs to a real DC value of the same
// magnitude; above the last point it is taken as zero.
Complex s21_at(const Spectrum& spectrum, double frequency)
{
    const auto& f = spectrum.frequency;
    const auto& s = spectrum.s21;
    if (frequency > f.back())
        return 0.0;
    if (frequency <= f.front()) {
        const Complex dc(std::abs(s.front()), 0.0);
        return dc + (s.front() - dc) * (frequency / f.front());
    }
    const auto upper = std::upper_bound(f.begin(), f.end(), frequency);
    const std::size_t i = static_cast<std::size_t>(upper - f.begin());
    const double share = (frequency - f[i - 1]) / (f[i] - f[i - 1]);
    return s[i - 1] + share * (s[i] - s[i - 1]);
}

double loss_db(const Spectrum& spectrum, double frequency)
{
    if (frequency < spectrum.frequency.front() || frequency > spectrum.frequency.back())
        throw std::runtime_error("S21 does not cover " + std::to_string(frequency) + " Hz");
    return -20.0 * std::log10(std::abs(s21_at(spectrum, frequency)));
}

// ===========================================================================
// Pulse response from S21
// ===========================================================================

class Transform {
public:
    explicit Transform(std::size_t size)
        : size_(size),
          time_(fftw_alloc_real(size)),
          spectrum_(fftw_alloc_complex(size / 2 + 1))
    {
        if (!time_ || !spectrum_)
            throw std::runtime_error("out of memory for the FFT");
        const int n = static_cast<int>(size);
        forward_ = fftw_plan_dft_r2c_1d(n, time_, spectrum_, FFTW_ESTIMATE);
        inverse_ = fftw_plan_dft_c2r_1d(n, spectrum_, time_, FFTW_ESTIMATE);
    }
    ~Transform()
    {
        fftw_destroy_plan(forward_);
        fftw_destroy_plan(inverse_);
        fftw_free(time_);
        fftw_free(spectrum_);
    }
    Transform(const Transform&) = delete;
    Transform& operator=(const Transform&) = delete;

    // Multiplies the spectrum of the record by weight(bin) and transforms
    // back. The record is continued from its last value down to zero along a
    // half cosine over the padding, so a cut record does not ring at its end.
    template <typename Weight>
    std::vector<double> filter(const std::vector<double>& samples, Weight weight)
    {
        const std::size_t count = samples.size();
        std::copy(samples.begin(), samples.end(), time_);
        const double last = samples.back();
        const double padding = static_cast<double>(size_ - count);
        for (std::size_t i = count; i < size_; ++i) {
            const double share = static_cast<double>(i - count + 1) / padding;
            time_[i] = last * 0.5 * (1.0 + std::cos(pi * share));
        }

        fftw_execute(forward_);
        for (std::size_t k = 0; k <= size_ / 2; ++k) {
            const Complex value = Complex(spectrum_[k][0], spectrum_[k][1]) * weight(k);
            spectrum_[k][0] = value.real() / static_cast<double>(size_);
            spectrum_[k][1] = value.imag() / static_cast<double>(size_);
        }
        fftw_execute(inverse_);
        return std::vector<double>(time_, time_ + count);
    }

private:
    std::size_t size_;
    double* time_;
    fftw_complex* spectrum_;
    fftw_plan forward_;
    fftw_plan inverse_;
};

struct Agreement {
    double rms_pct;
    double peak_pct;
};

Agreement compare(const Spectrum& spectrum, const Pulse& pulse)
{
    // Uniform grid fine against the top frequency and the record
    const double start = pulse.time.front();
    const double span = pulse.time.back() - start;
    if (span <= 0.0)
        throw std::runtime_error("pulse file spans no time");
    const double f_max = spectrum.frequency.back();
    const double step = std::min(1.0 / (20.0 * f_max), span / 2000.0);
    const std::size_t samples = static_cast<std::size_t>(std::floor(span / step)) + 1;

    std::vector<double> input(samples), output(samples);
    for (std::size_t i = 0; i < samples; ++i) {
        const double t = start + static_cast<double>(i) * step;
        input[i] = interpolate(pulse.time, pulse.input, t);
        output[i] = interpolate(pulse.time, pulse.output, t);
    }

    // Padding to eight records keeps the response's tail from wrapping
    std::size_t size = 1;
    while (size < 8 * samples)
        size *= 2;
    const double bin = 1.0 / (static_cast<double>(size) * step);

    // S21 ends at f_max, so both sides pass the same raised-cosine low-pass
    // from 0.8 f_max to f_max before they are compared.
    auto taper = [&](std::size_t k) {
        const double f = static_cast<double>(k) * bin;
        if (f <= 0.8 * f_max)
            return 1.0;
        if (f >= f_max)
            return 0.0;
        return 0.5 * (1.0 + std::cos(pi * (f - 0.8 * f_max) / (0.2 * f_max)));
    };

    Transform transform(size);
    const std::vector<double> expected = transform.filter(input, [&](std::size_t k) {
        return s21_at(spectrum, static_cast<double>(k) * bin) * taper(k);
    });
    const std::vector<double> simulated = transform.filter(output, [&](std::size_t k) {
        return Complex(taper(k), 0.0);
    });

    // Peak-normalised differences
    double peak = 0.0, sum = 0.0, worst = 0.0;
    for (std::size_t i = 0; i < samples; ++i) {
        const double difference = expected[i] - simulated[i];
        peak = std::max(peak, std::abs(simulated[i]));
        sum += difference * difference;
        worst = std::max(worst, std::abs(difference));
    }
    if (peak <= 0.0)
        throw std::runtime_error("pulse response is zero");
    return {100.0 * std::sqrt(sum / static_cast<double>(samples)) / peak, 100.0 * worst / peak};
}

// ===========================================================================
// Command line
// ===========================================================================

void usage()
{
    std::cerr << "usage: channel_check S21_FILE PULSE_FILE [--max-rms PCT] [--max-peak PCT]\n";
}

double parse_limit(const std::string& text)
{
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !(value > 0.0))
        throw std::runtime_error("bad limit: " + text);
    return value;
}

}  // namespace

int main(int argc, char** argv)
{
    std::vector<std::string> files;
    Limits limits;
    try {
        for (int i = 1; i < argc; ++i) {
            const std::string argument = argv[i];
            if ((argument == "--max-rms" || argument == "--max-peak") && i + 1 < argc) {
                const double value = parse_limit(argv[++i]);
                (argument == "--max-rms" ? limits.rms_pct : limits.peak_pct) = value;
            } else if (!argument.empty() && argument[0] == '-') {
                usage();
                return 2;
            } else {
                files.push_back(argument);
            }
        }
        if (files.size() != 2) {
            usage();
            return 2;
        }

        const Spectrum spectrum = read_spectrum(files[0]);
        const Pulse pulse = read_pulse(files[1]);
        const Agreement agreement = compare(spectrum, pulse);

        std::cout << "loss_db_800mhz = " << loss_db(spectrum, 800e6) << "\n";
        std::cout << "pulse_rms_diff_pct = " << agreement.rms_pct << "\n";
        std::cout << "pulse_peak_diff_pct = " << agreement.peak_pct << "\n";

        if (agreement.rms_pct > limits.rms_pct || agreement.peak_pct > limits.peak_pct) {
            std::cerr << "channel_check: pulse response disagrees with S21 (limits "
                      << limits.rms_pct << " % rms, " << limits.peak_pct << " % peak)\n";
            return 1;
        }
    } catch (const std::exception& error) {
        std::cerr << "channel_check: " << error.what() << "\n";
        return 2;
    }
    return 0;
}
