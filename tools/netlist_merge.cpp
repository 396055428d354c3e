// ------------------------------------------------------------------
// netlist_merge.cpp : merges parallel MOS fingers of extracted netlists
// ------------------------------------------------------------------
#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace bq {

struct MergeCount {
    int read    = 0;
    int written = 0;
};

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// ==================================================================
// SPICE numbers
// ==================================================================

double parse_spice_number(const std::string& text) {
    const char* start = text.c_str();
    char* end = nullptr;
    const double value = std::strtod(start, &end);
    const std::string number(start, static_cast<std::size_t>(end - start));
    const bool plain = !number.empty() && number.find_first_not_of("0123456789.eE+-") == std::string::npos;
    if (!plain || !std::isfinite(value)) throw std::runtime_error("not a SPICE number: " + text);

    static const std::map<std::string, double> scales = {
        {"", 1.0},   {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3}, {"k", 1e3},   {"meg", 1e6}, {"g", 1e9}};
    const auto scale = scales.find(lower(end));
    if (scale == scales.end()) throw std::runtime_error("not a SPICE number: " + text);
    return value * scale->second;
}

// Twelve significant digits keep a mean times m within 1e-11 of the sum
std::string format_spice_number(double value) {
    static const std::pair<double, const char*> units[] = {{1e9, "g"},  {1e6, "meg"}, {1e3, "k"},
                                                           {1.0, ""},   {1e-3, "m"},  {1e-6, "u"},
                                                           {1e-9, "n"}, {1e-12, "p"}, {1e-15, "f"}};
    char text[64];
    for (const auto& unit : units)
        if (std::fabs(value) >= unit.first * (1.0 - 1e-12)) {
            std::snprintf(text, sizeof text, "%.12g%s", value / unit.first, unit.second);
            return text;
        }
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

// ==================================================================
// MOS lines
// ==================================================================

const char* const area_keys[] = {"ad", "as", "pd", "ps"};

struct Device {
    std::string name, drain, gate, source, bulk, model, width, length;
    double area[4]   = {0, 0, 0, 0};
    bool present[4]  = {false, false, false, false};
    double multiple  = 1.0;
    std::map<std::string, std::string> others;
};

bool is_mos_model(const std::string& name) {
    const std::string model = lower(name);
    return model == "sg13_lv_nmos" || model == "sg13_lv_pmos" || model == "sg13_hv_nmos" || model == "sg13_hv_pmos";
}

// Returns false for a line that is no MOS instance
bool parse_device(const std::vector<std::string>& fields, Device& device) {
    if (fields.empty() || std::toupper(static_cast<unsigned char>(fields[0][0])) != 'X') return false;
    std::size_t model = 0;
    for (std::size_t i = 1; i < fields.size() && fields[i].find('=') == std::string::npos; ++i)
        if (is_mos_model(fields[i])) model = i;
    if (model == 0) return false;
    if (model != 5) throw std::runtime_error("MOS instance " + fields[0] + " needs four nodes before its model");

    device.name   = fields[0];
    device.drain  = fields[1];
    device.gate   = fields[2];
    device.source = fields[3];
    device.bulk   = fields[4];
    device.model  = fields[5];
    for (std::size_t i = 6; i < fields.size(); ++i) {
        const std::size_t equals = fields[i].find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == fields[i].size())
            throw std::runtime_error("parameter of " + device.name + " is not key=value: " + fields[i]);
        const std::string key = lower(fields[i].substr(0, equals));
        const std::string value = fields[i].substr(equals + 1);

        const auto area = std::find(std::begin(area_keys), std::end(area_keys), key);
        const auto number = [&] {
            try {
                return parse_spice_number(value);
            } catch (const std::exception& error) {
                throw std::runtime_error(device.name + " " + key + ": " + error.what());
            }
        };
        if (key == "w" || key == "l") {
            number();
            (key == "w" ? device.width : device.length) = value;
        } else if (area != std::end(area_keys)) {
            device.area[area - std::begin(area_keys)] = number();
            device.present[area - std::begin(area_keys)] = true;
        } else if (key == "m") {
            device.multiple = number();
            if (device.multiple <= 0) throw std::runtime_error(device.name + " m must be positive: " + value);
        } else {
            device.others[key] = value;
        }
    }
    if (device.width.empty() || device.length.empty())
        throw std::runtime_error("MOS instance " + device.name + " has no w or no l");
    return true;
}

void turn_round(Device& device) {
    std::swap(device.drain, device.source);
    std::swap(device.area[0], device.area[1]);
    std::swap(device.area[2], device.area[3]);
    std::swap(device.present[0], device.present[1]);
    std::swap(device.present[2], device.present[3]);
}

// ==================================================================
// Merging
// ==================================================================

// A group is its first member holding the sums of m and of the areas times m
std::string write_group(const Device& group) {
    std::ostringstream line;
    line << group.name << ' ' << group.drain << ' ' << group.gate << ' ' << group.source << ' ' << group.bulk << ' '
         << group.model << " w=" << group.width << " l=" << group.length;
    for (int i = 0; i < 4; ++i)
        if (group.present[i]) line << ' ' << area_keys[i] << '=' << format_spice_number(group.area[i] / group.multiple);
    char multiple[32];
    std::snprintf(multiple, sizeof multiple, "%.9g", group.multiple);
    line << " m=" << multiple;
    for (const auto& other : group.others) line << ' ' << other.first << '=' << other.second;
    return line.str();
}

std::string merge_netlist(const std::string& text, const std::string& input_name, MergeCount& count) {
    // Statements with their continuation lines joined
    std::vector<std::string> raw, joined;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (!line.empty() && line[0] == '+') {
            const bool statement = !joined.empty() && joined.back().find_first_not_of(" \t") != std::string::npos &&
                                   joined.back()[0] != '*';
            if (!statement) throw std::runtime_error("continuation line with no statement before it: " + line);
            raw.back() += "\n" + line;
            joined.back() += " " + line.substr(1);
            continue;
        }
        raw.push_back(line);
        joined.push_back(line);
    }

    // Groups, and the slot where each is written
    std::vector<Device> groups;
    std::map<std::string, std::size_t> index;
    std::vector<long> slots;
    int scope = 0;
    bool subcircuit = false;
    count = MergeCount();
    for (std::size_t s = 0; s < joined.size(); ++s) {
        std::istringstream stream(joined[s]);
        std::vector<std::string> fields;
        for (std::string field; stream >> field;) fields.push_back(field);

        const std::string keyword = fields.empty() ? "" : lower(fields[0]);
        if (keyword == ".subckt") subcircuit = true;
        // Fingers are never merged across a subcircuit boundary
        if (keyword == ".subckt" || keyword == ".ends") ++scope;

        Device device;
        if (!parse_device(fields, device)) {
            slots.push_back(-1);
            continue;
        }
        ++count.read;

        const bool ordered = device.drain <= device.source;
        std::string key = std::to_string(scope) + ' ' + lower(device.model) + ' ' + device.gate + ' ' + device.bulk +
                          ' ' + (ordered ? device.drain : device.source) + ' ' +
                          (ordered ? device.source : device.drain) + ' ' +
                          format_spice_number(parse_spice_number(device.width)) + ' ' +
                          format_spice_number(parse_spice_number(device.length));
        for (const auto& other : device.others) key += ' ' + other.first + '=' + other.second;

        for (double& area : device.area) area *= device.multiple;
        const auto found = index.find(key);
        if (found == index.end()) {
            slots.push_back(static_cast<long>(groups.size()));
            index.emplace(key, groups.size());
            groups.push_back(device);
            continue;
        }
        slots.push_back(-2);

        Device& group = groups[found->second];
        if (device.drain != group.drain) turn_round(device);
        for (int i = 0; i < 4; ++i) {
            group.area[i] += device.area[i];
            group.present[i] = group.present[i] || device.present[i];
        }
        group.multiple += device.multiple;
    }
    if (!subcircuit) throw std::runtime_error(input_name + " has no .subckt");
    if (count.read == 0) throw std::runtime_error(input_name + " has no MOS instance");

    std::string out = "* Generated by build/bin/netlist_merge from " + input_name + ", parallel fingers merged\n";
    for (std::size_t s = 0; s < raw.size(); ++s) {
        if (slots[s] == -1) out += raw[s] + "\n";
        if (slots[s] >= 0) out += write_group(groups[static_cast<std::size_t>(slots[s])]) + "\n";
    }
    count.written = static_cast<int>(groups.size());
    return out;
}

// ==================================================================
// Files
// ==================================================================

// The result goes to a temporary name first, so a failed run leaves no partial netlist
void merge_file(const std::string& input, const std::string& output, MergeCount& count) {
    std::ifstream in(input);
    if (!std::filesystem::is_regular_file(input) || !in) throw std::runtime_error("cannot read " + input);
    std::ostringstream text;
    text << in.rdbuf();

    const std::string merged = merge_netlist(text.str(), input, count);
    const std::string temporary = output + ".partial";
    std::ofstream out(temporary);
    out << merged;
    out.close();
    if (!out || std::rename(temporary.c_str(), output.c_str()) != 0) {
        std::remove(temporary.c_str());
        throw std::runtime_error("cannot write " + output);
    }
}

}  // namespace bq

// ==================================================================
// Command line
// ==================================================================

#ifndef NETLIST_MERGE_NO_MAIN
int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: netlist_merge INPUT OUTPUT\n";
        return 2;
    }
    try {
        bq::MergeCount count;
        bq::merge_file(argv[1], argv[2], count);
        std::cout << "netlist_merge: " << count.read << " MOS lines read, " << count.written << " written\n";
    } catch (const std::exception& error) {
        std::cerr << "netlist_merge: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
#endif
