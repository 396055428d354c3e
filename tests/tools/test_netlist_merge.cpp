// ------------------------------------------------------------------
// test_netlist_merge.cpp : tests of the parallel-finger merge
// ------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#define NETLIST_MERGE_NO_MAIN
#include "netlist_merge.cpp"

#include "check.hpp"

namespace {

using test::check;
using test::near;
using test::passed;
using test::failed;
using test::throws;

std::string cases;

using Fields = std::vector<std::string>;

std::string read(const std::string& name) {
    std::ifstream in(cases + "/" + name);
    if (!in) throw std::runtime_error("missing case file " + name);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string merged(const std::string& name, bq::MergeCount& count) {
    return bq::merge_netlist(read(name), name, count);
}

std::string merged(const std::string& name) {
    bq::MergeCount count;
    return merged(name, count);
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) lines.push_back(line);
    return lines;
}

Fields fields_of(const std::string& line) {
    Fields fields;
    std::istringstream stream(line);
    for (std::string field; stream >> field;) fields.push_back(field);
    return fields;
}

std::vector<Fields> mos_lines(const std::string& text) {
    std::vector<Fields> devices;
    for (const auto& line : lines_of(text)) {
        Fields fields = fields_of(line);
        if (fields.size() > 5 && fields[0][0] == 'X' && bq::is_mos_model(fields[5])) devices.push_back(fields);
    }
    return devices;
}

// Parameters after the model, numbers where they parse
std::map<std::string, double> numbers(const Fields& fields) {
    std::map<std::string, double> values;
    for (std::size_t i = 6; i < fields.size(); ++i) {
        const std::size_t equals = fields[i].find('=');
        try {
            values[fields[i].substr(0, equals)] = bq::parse_spice_number(fields[i].substr(equals + 1));
        } catch (const std::exception&) {
        }
    }
    return values;
}

bool relative(double a, double b, double tolerance) { return near(a, b, tolerance * std::fabs(b)); }

bool exists(const std::string& path) { return std::ifstream(path).good(); }

// ==================================================================
// SPICE numbers
// ==================================================================

void test_numbers() {
    check(relative(bq::parse_spice_number("0.76p"), 0.76e-12, 1e-12), "0.76p read");
    check(relative(bq::parse_spice_number("4.38U"), 4.38e-6, 1e-12), "suffix in upper case read");
    check(relative(bq::parse_spice_number("1Meg"), 1e6, 1e-12), "meg is mega");
    check(relative(bq::parse_spice_number("3m"), 3e-3, 1e-12), "m is milli");
    check(relative(bq::parse_spice_number("2.5k"), 2.5e3, 1e-12), "k is kilo");
    check(relative(bq::parse_spice_number("7.632e-16"), 7.632e-16, 1e-12), "exponent read");
    check(throws([] { bq::parse_spice_number("4x"); }), "unknown suffix refused");
    check(throws([] { bq::parse_spice_number("big"); }), "word refused");
    check(throws([] { bq::parse_spice_number("inf"); }), "infinity refused");

    check(bq::format_spice_number(4.38e-6) == "4.38u", "4.38u written");
    check(bq::format_spice_number(1.36e-12) == "1.36p", "1.36p written");
    bool round_trip = true;
    for (double value : {0.76e-12, 4.38e-6, 11.5e-12 / 3, 19e-6 / 3, 0.13e-6, 16.0, 2.2e6, 3.3e9, 0.0})
        round_trip &= near(bq::parse_spice_number(bq::format_spice_number(value)), value, 1e-9 * std::fabs(value));
    check(round_trip, "written numbers read back to 1e-9");
}

// ==================================================================
// Merging
// ==================================================================

// X3 is turned round, so its 9p source area becomes drain area
void test_known_answer() {
    bq::MergeCount count;
    const std::string text = merged("fingers.spice", count);
    check(count.read == 3 && count.written == 1, "three fingers give one line");
    const auto devices = mos_lines(text);
    check(devices.size() == 1, "one MOS line written");
    if (devices.size() != 1) return;

    const Fields& device = devices[0];
    check(device[0] == "X1" && device[1] == "a" && device[2] == "g" && device[3] == "b" && device[4] == "vss",
          "first member's name and nodes kept");
    auto values = numbers(device);
    check(values["m"] == 3.0, "m is 3");
    check(relative(values["ad"], 11.5e-12 / 3, 1e-9), "drain area is the mean after the turn");
    check(relative(values["as"], 8.5e-12 / 3, 1e-9), "source area is the mean after the turn");
    check(relative(values["pd"], 19e-6 / 3, 1e-9), "drain perimeter is the mean after the turn");
    check(relative(values["ps"], 17e-6 / 3, 1e-9), "source perimeter is the mean after the turn");
    check(relative(values["w"], 2e-6, 1e-12) && relative(values["l"], 0.13e-6, 1e-12), "w and l kept");
    check(text.find("pre_layout=0") != std::string::npos, "other parameters kept");
    check(lines_of(text)[0].rfind("* Generated by build/bin/netlist_merge from fingers.spice", 0) == 0,
          "first line names the program and input");
}

void test_groups_apart() {
    bq::MergeCount count;
    merged("gate_apart.spice", count);
    check(count.read == 2 && count.written == 2, "fingers on two gates stay apart");
    merged("length_apart.spice", count);
    check(count.read == 2 && count.written == 2, "fingers of two lengths stay apart");
    merged("two_cells.spice", count);
    check(count.read == 2 && count.written == 2, "fingers of two subcircuits stay apart");
}

// Areas are weighted by m, so the 4p mean differs from the plain 3.5p
void test_multiple() {
    const auto devices = mos_lines(merged("multiple.spice"));
    check(devices.size() == 1, "m=2 and m=3 give one line");
    if (devices.size() != 1) return;
    auto values = numbers(devices[0]);
    check(values["m"] == 5.0, "m=2 and m=3 give m=5");
    check(relative(values["ad"], 4e-12, 1e-9) && relative(values["pd"], 10e-6, 1e-9), "areas weighted by m");
    check(relative(values["as"], 2e-12, 1e-9) && relative(values["ps"], 6e-6, 1e-9), "equal areas kept");
}

void test_copied_lines() {
    const auto lines = lines_of(merged("passives.spice"));
    const std::vector<std::string> expected = {"* passives around two fingers",
                                               ".subckt passives d g s vss",
                                               "C0 d g 7.632e-16",
                                               "XR1 d n1 rppd w=0.5u l=2u",
                                               "",
                                               "XC1 n1 vss cap_cmim w=5u l=5u",
                                               "C1 d s 7.39907e-15",
                                               ".ends passives"};
    bool same = lines.size() == expected.size() + 1;
    for (std::size_t i = 0; same && i < expected.size(); ++i)
        same = i == 4 ? lines[i + 1].rfind("X1 d g s vss sg13_lv_nmos ", 0) == 0 : lines[i + 1] == expected[i];
    check(same, "passives copied in order, merged line where X1 stood");

    bq::MergeCount count;
    const std::string text = merged("continued.spice", count);
    check(count.read == 2 && count.written == 1, "continued finger merged with its neighbour");
    check(text.find("\n+") == std::string::npos, "no continuation line left");
    const auto devices = mos_lines(text);
    check(devices.size() == 1 && numbers(devices[0])["m"] == 2.0 &&
              relative(numbers(devices[0])["ps"], 3e-6, 1e-9),
          "parameters of the continuation read");
}

// ==================================================================
// Garbled inputs and files
// ==================================================================

void test_garbled() {
    for (const char* name : {"no_subckt.spice", "few_nodes.spice", "not_key_value.spice", "bad_width.spice",
                             "bad_area.spice", "no_length.spice", "no_mos.spice"})
        check(exists(cases + "/" + name) && throws([&] { merged(name); }), std::string(name) + " refused");
    bq::MergeCount count;
    check(throws([&] { bq::merge_netlist("+ w=2u\n.subckt a\n", "leading", count); }),
          "continuation without a statement refused");

    char folder[] = "/tmp/netlist_merge_XXXXXX";
    if (!mkdtemp(folder)) {
        check(false, "temporary folder made");
        return;
    }
    const std::string good = std::string(folder) + "/good.spice";
    const std::string bad = std::string(folder) + "/bad.spice";
    bq::merge_file(cases + "/fingers.spice", good, count);
    check(exists(good) && !exists(good + ".partial") && count.read == 3, "merged netlist written");
    check(throws([&] { bq::merge_file(cases + "/bad_area.spice", bad, count); }), "garbled file refused");
    check(!exists(bad) && !exists(bad + ".partial"), "no partial netlist left");
    check(throws([&] { bq::merge_file(cases + "/no_such_file.spice", bad, count); }), "missing file refused");
    check(throws([&] { bq::merge_file(cases + "/fingers.spice", std::string(folder) + "/none/out.spice", count); }),
          "unwritable output refused");
    std::remove(good.c_str());
    std::remove(folder);
}

}  // namespace

int main(int argc, char** argv) {
    cases = std::string(argc > 1 ? argv[1] : "tests/cases") + "/netlist";
    try {
        test_numbers();
        test_known_answer();
        test_groups_apart();
        test_multiple();
        test_copied_lines();
        test_garbled();
    } catch (const std::exception& error) {
        check(false, error.what());
    }
    std::printf("netlist_merge: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
