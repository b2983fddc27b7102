// Niaplex receive path as an IBIS-AMI Rx model: hybrid, replica and slicer budget

#include <dlfcn.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

const char *const CORNERS[] = {"tt_25c", "ss_105c", "ss_m20c", "ff_m20c"};
const int SLEWS = 4;
const int STRENGTHS = 32;
const int TABLE_FORMAT = 2;
const char *const RESERVED[] = {"Rx_GaussianNoise", "Rx_Receiver_Sensitivity", "Rx_Rj", "Rx_Dj", "Rx_DCD"};

struct Failure {
    std::string reason;
};

struct Response {
    double origin = 0.0;
    std::vector<double> values;
};

struct Table {
    std::string corner;
    double ui = 0.0;
    double step = 0.0;
    Response hybrid;  // pad to slicer input, impulse in 1/s
    Response echo_pad;  // own driver at the pad on the reference channel, step for a full data step, V
    int base_strength = 0;
    Response residual[SLEWS];  // what the replica leaves of the reference echo at the slicer input, step, V
    Response residual_per_code;
    Response edge[SLEWS];  // residual's edge term at the slicer input, V for each transition
    Response edge_per_code;
    // own response's change with the far level f as f * product + f * f * square
    double far_level_rms = 0.0;
    Response far_product, far_square;  // step, V
    Response far_product_edge, far_square_edge;  // V for each transition
    std::map<std::string, double> reserved;
};

struct Memory {
    std::string params_out;
    std::string msg;
};

// parameter string

struct Node {
    std::string atom;
    std::vector<Node> children;
    bool list = false;
};

void tokenise(const std::string &text, std::vector<std::string> &tokens) {
    size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (c == '(' || c == ')') {
            tokens.push_back(std::string(1, c));
            ++i;
        } else if (c == '"') {
            size_t end = text.find('"', i + 1);
            if (end == std::string::npos) throw Failure{"parameter string has an unclosed quote"};
            tokens.push_back(text.substr(i, end - i + 1));
            i = end + 1;
        } else {
            size_t end = i;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) && text[end] != '(' &&
                   text[end] != ')')
                ++end;
            tokens.push_back(text.substr(i, end - i));
            i = end;
        }
    }
}

Node parse_node(const std::vector<std::string> &tokens, size_t &at) {
    if (at >= tokens.size()) throw Failure{"parameter string ends early"};
    Node node;
    if (tokens[at] == ")") throw Failure{"parameter string has an unmatched ')'"};
    if (tokens[at] != "(") {
        node.atom = tokens[at++];
        return node;
    }
    node.list = true;
    ++at;
    while (at < tokens.size() && tokens[at] != ")") node.children.push_back(parse_node(tokens, at));
    if (at >= tokens.size()) throw Failure{"parameter string has an unclosed '('"};
    ++at;
    return node;
}

std::map<std::string, std::string> parameters(const char *text) {
    if (text == nullptr) throw Failure{"no parameter string"};
    std::vector<std::string> tokens;
    tokenise(text, tokens);
    size_t at = 0;
    Node root = parse_node(tokens, at);
    if (at != tokens.size() || !root.list || root.children.empty() || root.children[0].list)
        throw Failure{"parameter string is not (root (name value) ...)"};
    std::map<std::string, std::string> values;
    for (size_t i = 1; i < root.children.size(); ++i) {
        const Node &item = root.children[i];
        if (!item.list || item.children.size() != 2 || item.children[0].list || item.children[1].list)
            throw Failure{"parameter string holds an entry that is not (name value)"};
        std::string value = item.children[1].atom;
        if (value.size() >= 2 && value.front() == '"' && value.back() == '"') value = value.substr(1, value.size() - 2);
        values[item.children[0].atom] = value;
    }
    return values;
}

long integer_parameter(const std::map<std::string, std::string> &values, const std::string &name, long fallback) {
    auto found = values.find(name);
    if (found == values.end()) return fallback;
    char *end = nullptr;
    long value = std::strtol(found->second.c_str(), &end, 10);
    if (found->second.empty() || *end != '\0') throw Failure{"parameter " + name + " = '" + found->second + "' is not an integer"};
    return value;
}

// parameter set

std::string library_folder() {
    Dl_info info;
    if (dladdr(reinterpret_cast<void *>(&library_folder), &info) == 0 || info.dli_fname == nullptr) return ".";
    std::string path = info.dli_fname;
    size_t slash = path.rfind('/');
    return slash == std::string::npos ? "." : path.substr(0, slash);
}

double number(std::istream &in, const std::string &what) {
    std::string word;
    if (!(in >> word)) throw Failure{"table ends before " + what};
    char *end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (*end != '\0' || !std::isfinite(value)) throw Failure{"table: " + what + " = '" + word + "' is not a finite number"};
    return value;
}

Response response(std::istream &in, const std::string &what) {
    Response result;
    result.origin = number(in, what + " origin");
    double count = number(in, what + " length");
    if (count < 2 || count > 1e6 || count != std::floor(count)) throw Failure{"table: " + what + " has a bad length"};
    result.values.resize(static_cast<size_t>(count));
    for (double &value : result.values) value = number(in, what);
    return result;
}

Table read_table(const std::string &path) {
    std::ifstream file(path);
    if (!file) throw Failure{"no parameter set " + path};
    std::stringstream text;
    std::string line;
    while (std::getline(file, line))
        if (line.empty() || line[0] != '#') text << line << '\n';
    Table table;
    bool seen_residual[SLEWS] = {false, false, false, false};
    bool seen_edge[SLEWS] = {false, false, false, false};
    bool seen_hybrid = false, seen_echo = false, seen_slope = false, seen_edge_slope = false;
    std::map<std::string, Response *> far_terms = {{"far_product", &table.far_product},
                                                   {"far_square", &table.far_square},
                                                   {"far_product_edge", &table.far_product_edge},
                                                   {"far_square_edge", &table.far_square_edge}};
    std::map<std::string, bool> seen_far;
    bool seen_level = false;
    std::string key;
    if (!(text >> key) || key != "niaplex_rx_table" || number(text, "format") != TABLE_FORMAT)
        throw Failure{path + " is not a parameter set of format " + std::to_string(TABLE_FORMAT)};
    while (text >> key) {
        if (key == "corner") {
            text >> table.corner;
        } else if (key == "ui") {
            table.ui = number(text, key);
        } else if (key == "step") {
            table.step = number(text, key);
        } else if (key == "hybrid") {
            table.hybrid = response(text, key);
            seen_hybrid = true;
        } else if (key == "echo_pad") {
            table.echo_pad = response(text, key);
            seen_echo = true;
        } else if (key == "base_strength") {
            table.base_strength = static_cast<int>(number(text, key));
        } else if (key.rfind("residual_slew", 0) == 0 && key.size() == 14 && key[13] >= '0' && key[13] < '0' + SLEWS) {
            int slew = key[13] - '0';
            table.residual[slew] = response(text, key);
            seen_residual[slew] = true;
        } else if (key == "residual_per_code") {
            table.residual_per_code = response(text, key);
            seen_slope = true;
        } else if (key.rfind("edge_slew", 0) == 0 && key.size() == 10 && key[9] >= '0' && key[9] < '0' + SLEWS) {
            int slew = key[9] - '0';
            table.edge[slew] = response(text, key);
            seen_edge[slew] = true;
        } else if (key == "edge_per_code") {
            table.edge_per_code = response(text, key);
            seen_edge_slope = true;
        } else if (key == "far_level_rms") {
            table.far_level_rms = number(text, key);
            seen_level = true;
        } else if (far_terms.count(key)) {
            *far_terms[key] = response(text, key);
            seen_far[key] = true;
        } else {
            bool reserved = false;
            for (const char *name : RESERVED)
                if (key == name) reserved = true;
            if (!reserved) throw Failure{path + ": unknown entry '" + key + "'"};
            table.reserved[key] = number(text, key);
        }
    }
    if (!(table.ui > 0) || !(table.step > 0) || table.step > table.ui / 8)
        throw Failure{path + ": ui and step are missing or not a fraction of the UI"};
    if (!seen_hybrid || !seen_echo || !seen_slope || !seen_edge_slope)
        throw Failure{path + ": hybrid, echo_pad, residual_per_code or edge_per_code missing"};
    for (int slew = 0; slew < SLEWS; ++slew)
        if (!seen_residual[slew] || !seen_edge[slew])
            throw Failure{path + ": residual_slew" + std::to_string(slew) + " or edge_slew" + std::to_string(slew) +
                          " missing"};
    for (const char *name : RESERVED)
        if (!table.reserved.count(name)) throw Failure{path + ": " + name + " missing"};
    for (const auto &item : far_terms)
        if (!seen_far.count(item.first)) throw Failure{path + ": " + item.first + " missing"};
    if (!seen_level || table.far_level_rms < 0 || table.far_level_rms > 1)
        throw Failure{path + ": far_level_rms missing or outside 0 to 1"};
    if (table.hybrid.origin < 0) throw Failure{path + ": the hybrid response starts before time zero"};
    if (table.base_strength < 0 || table.base_strength >= STRENGTHS) throw Failure{path + ": base_strength out of range"};
    return table;
}

// sampling of tabled responses on the caller's grid

double at(const Response &r, double step, double t, bool hold) {
    double x = (t - r.origin) / step;
    if (x <= 0) return x == 0 ? r.values[0] : 0.0;
    size_t last = r.values.size() - 1;
    if (x >= last) return hold ? r.values[last] : (x == last ? r.values[last] : 0.0);
    size_t i = static_cast<size_t>(x);
    double f = x - i;
    return r.values[i] * (1 - f) + r.values[i + 1] * f;
}

// The tabled hybrid is a FIR on the table's step. Each of its taps is shared between the
// two caller taps around it in proportion to its distance from each, which is the FIR
// applied to the caller's column drawn straight between its samples. The taps keep the
// FIR's sum at any interval, and at the table's own step they are the FIR itself.
std::vector<double> hybrid_taps(const Table &table, double dt) {
    const Response &h = table.hybrid;
    double end = h.origin + table.step * (h.values.size() - 1);
    size_t count = static_cast<size_t>(std::ceil(end / dt)) + 2;
    std::vector<double> taps(count, 0.0);
    for (size_t j = 0; j < h.values.size(); ++j) {
        double t = h.origin + table.step * j;
        double weight = h.values[j] * table.step;
        size_t k = static_cast<size_t>(std::floor(t / dt + 1e-9));
        double f = std::max(0.0, t / dt - k);
        if (k < count) taps[k] += weight * (1 - f);
        if (k + 1 < count) taps[k + 1] += weight * f;
    }
    return taps;
}

// impulse in V/s from a tabled step response, by a central difference one interval wide
std::vector<double> impulse_of_step(const Response &step_response, double step, double dt, size_t count) {
    std::vector<double> impulse(count);
    for (size_t n = 0; n < count; ++n) {
        double t = n * dt;
        impulse[n] = (at(step_response, step, t + dt / 2, true) - at(step_response, step, t - dt / 2, true)) / dt;
    }
    return impulse;
}

// symbol pulse (+1 against -1 is one full data step) from an impulse in V/s
std::vector<double> symbol_pulse(const std::vector<double> &impulse, double dt, size_t per_ui) {
    std::vector<double> pulse(impulse.size(), 0.0);
    double sum = 0.0;
    for (size_t n = 0; n < impulse.size(); ++n) {
        sum += impulse[n];
        if (n >= per_ui) sum -= impulse[n - per_ui];
        pulse[n] = 0.5 * dt * sum;
    }
    return pulse;
}

// a tabled response taken at the caller's instants
std::vector<double> sampled(const Response &r, double step, double dt, size_t count) {
    std::vector<double> values(count);
    for (size_t n = 0; n < count; ++n) values[n] = at(r, step, n * dt, false);
    return values;
}

// Highest and lowest own signal at one phase over every symbol sequence. Each symbol adds
// +-pulse and each change of symbol adds the edge term whatever its direction, so the
// extremes come from a two-state search along the cursors, oldest first.
void own_extremes(const std::vector<double> &pulse, const std::vector<double> &edge, size_t per_ui, size_t phase,
                  double &highest, double &lowest) {
    double high[2] = {0.0, 0.0}, low[2] = {0.0, 0.0};
    size_t last = phase + per_ui * ((pulse.size() - 1 - phase) / per_ui);
    for (size_t n = last;; n -= per_ui) {
        double main = pulse[n], step = edge[n];
        double high_minus = std::max(high[0], high[1] + step) - main;
        double high_plus = std::max(high[1], high[0] + step) + main;
        double low_minus = std::min(low[0], low[1] + step) - main;
        double low_plus = std::min(low[1], low[0] + step) + main;
        high[0] = high_minus, high[1] = high_plus, low[0] = low_minus, low[1] = low_plus;
        if (n < per_ui) break;
    }
    highest = std::max(high[0], high[1]);
    lowest = std::min(low[0], low[1]);
}

// widest spread of the own signal, at its worst phase
double own_spread(const std::vector<double> &pulse, const std::vector<double> &edge, size_t per_ui) {
    double worst = 0.0;
    for (size_t phase = 0; phase < per_ui; ++phase) {
        double high, low;
        own_extremes(pulse, edge, per_ui, phase, high, low);
        worst = std::max(worst, high - low);
    }
    return worst;
}

// One pulse standing in for the own response r + f * product + f * f * square, which
// follows the far level f at the sample (edge terms alike). The upper rail sees f at
// +level and the lower rail at -level. Each sample takes the larger of |r + level^2 *
// square| and |level * product|, with the sign of the first, and each phase is then
// scaled so that its spread over every sequence is the own signal's loss to the eye,
// the highest on the lower rail less the lowest on the upper rail, edge terms included.
std::vector<double> far_level_stand_in(const std::vector<double> &pulse, const std::vector<double> &edge,
                                       const std::vector<double> &product, const std::vector<double> &product_edge,
                                       const std::vector<double> &square, const std::vector<double> &square_edge,
                                       double level, size_t per_ui) {
    size_t count = pulse.size();
    double level_squared = level * level;
    std::vector<double> stand_in(count), upper(count), upper_edge(count), lower(count), lower_edge(count);
    for (size_t n = 0; n < count; ++n) {
        double even = pulse[n] + level_squared * square[n], odd = level * product[n];
        stand_in[n] = (even < 0 ? -1.0 : 1.0) * std::max(std::fabs(even), std::fabs(odd));
        upper[n] = even + odd;
        lower[n] = even - odd;
        double even_edge = edge[n] + level_squared * square_edge[n], odd_edge = level * product_edge[n];
        upper_edge[n] = even_edge + odd_edge;
        lower_edge[n] = even_edge - odd_edge;
    }
    for (size_t phase = 0; phase < per_ui && phase < count; ++phase) {
        double upper_high, upper_low, lower_high, lower_low, sum = 0.0;
        own_extremes(upper, upper_edge, per_ui, phase, upper_high, upper_low);
        own_extremes(lower, lower_edge, per_ui, phase, lower_high, lower_low);
        for (size_t n = phase; n < count; n += per_ui) sum += std::fabs(stand_in[n]);
        if (sum == 0.0) continue;
        double scale = (lower_high - upper_low) / (2 * sum);
        for (size_t n = phase; n < count; n += per_ui) stand_in[n] *= scale;
    }
    return stand_in;
}

// impulse in V/s whose symbol pulse is pulse, the inverse of symbol_pulse
std::vector<double> impulse_of_pulse(const std::vector<double> &pulse, double dt, size_t per_ui) {
    std::vector<double> impulse(pulse.size(), 0.0);
    for (size_t n = 0; n < pulse.size(); ++n) {
        impulse[n] = 2 * (pulse[n] - (n > 0 ? pulse[n - 1] : 0.0)) / dt;
        if (n >= per_ui) impulse[n] += impulse[n - per_ui];
    }
    return impulse;
}

std::string format_number(double value) {
    std::ostringstream out;
    out.precision(9);
    out << value;
    return out.str();
}

void check_corner(const std::string &corner) {
    for (const char *name : CORNERS)
        if (corner == name) return;
    throw Failure{"parameter corner = '" + corner + "' is none of tt_25c, ss_105c, ss_m20c, ff_m20c"};
}

void initialise(double *matrix, long row_size, long aggressors, double dt, double bit_time, const char *text,
                Memory &memory) {
    std::map<std::string, std::string> values = parameters(text);
    for (const auto &item : values)
        if (item.first != "corner" && item.first != "own_column" && item.first != "table_folder")
            throw Failure{"unknown parameter " + item.first};
    std::string corner = values.count("corner") ? values["corner"] : "tt_25c";
    check_corner(corner);
    long own = integer_parameter(values, "own_column", 5);
    std::string folder = values.count("table_folder") && !values["table_folder"].empty() ? values["table_folder"]
                                                                                           : library_folder();

    // the caller's grid and matrix
    if (!(dt > 0) || !std::isfinite(dt) || !(bit_time > 0) || !std::isfinite(bit_time))
        throw Failure{"sample_interval and bit_time must be positive"};
    double ratio = bit_time / dt;
    size_t per_ui = static_cast<size_t>(std::llround(ratio));
    if (per_ui < 8 || std::fabs(ratio - per_ui) > 1e-6 * ratio)
        throw Failure{"bit_time must be a whole number of sample intervals, 8 or more"};
    if (aggressors < 1 || own < 1 || own > aggressors)
        throw Failure{"no own column: own_column = " + std::to_string(own) + " with " + std::to_string(aggressors) +
                      " aggressor columns; the own driver's path to the near pad must be one of columns 1 to "
                      "num_aggressors"};
    if (matrix == nullptr) throw Failure{"no impulse matrix"};

    Table table = read_table(folder + "/niaplex_rx_" + corner + ".tab");
    if (table.corner != corner) throw Failure{"parameter set for " + table.corner + " found in place of " + corner};
    if (std::fabs(table.ui - bit_time) > 1e-3 * bit_time)
        throw Failure{"bit_time " + format_number(bit_time) + " s differs from the model's UI " + format_number(table.ui) + " s"};
    std::vector<double> taps = hybrid_taps(table, dt);
    size_t shortest = std::max(taps.size(), 4 * per_ui);
    if (row_size < static_cast<long>(shortest))
        throw Failure{"row_size " + std::to_string(row_size) + " is shorter than the " + std::to_string(shortest) +
                      " samples that the hybrid and four UI need"};
    size_t rows = static_cast<size_t>(row_size), columns = static_cast<size_t>(aggressors) + 1;
    for (size_t i = 0; i < rows * columns; ++i)
        if (!std::isfinite(matrix[i])) throw Failure{"impulse matrix holds a value that is not finite"};
    for (size_t column = 0; column < columns; ++column) {
        bool flat = true;
        for (size_t n = 0; n < rows && flat; ++n) flat = matrix[column * rows + n] == 0.0;
        if (flat) throw Failure{"column " + std::to_string(column) + " of the impulse matrix is all zero"};
    }

    // The replica at a code takes off the reference echo through the hybrid less what it
    // leaves of it, so the own column loses the reference echo at the pad, before the
    // hybrid, where both share one grid and the large parts cancel exactly.
    double *own_data = matrix + static_cast<size_t>(own) * rows;
    std::vector<double> reference = impulse_of_step(table.echo_pad, table.step, dt, rows);
    for (size_t n = 0; n < rows; ++n) own_data[n] -= reference[n];

    // every column through the hybrid
    std::vector<double> input(rows);
    for (size_t column = 0; column < columns; ++column) {
        double *data = matrix + column * rows;
        std::copy(data, data + rows, input.begin());
        for (size_t n = 0; n < rows; ++n) {
            double sum = 0.0;
            size_t reach = std::min(n + 1, taps.size());
            for (size_t k = 0; k < reach; ++k) sum += taps[k] * input[n - k];
            data[n] = sum;
        }
    }

    // Replica codes of the smallest worst-phase residual, edge term included, as the link
    // model's reference codes take them. The edge term comes from the reference channel,
    // since an impulse column carries none; it steers the slew alone and is not returned.
    std::vector<double> own_pulse = symbol_pulse(std::vector<double>(own_data, own_data + rows), dt, per_ui);
    std::vector<double> per_code = impulse_of_step(table.residual_per_code, table.step, dt, rows);
    std::vector<double> per_code_pulse = symbol_pulse(per_code, dt, per_ui);
    std::vector<double> edge_per_code = sampled(table.edge_per_code, table.step, dt, rows);
    std::vector<double> base[SLEWS];
    double best = std::numeric_limits<double>::infinity();
    int best_strength = -1, best_slew = -1;
    std::vector<double> residual(rows), edge(rows);
    for (int slew = 0; slew < SLEWS; ++slew) {
        base[slew] = impulse_of_step(table.residual[slew], table.step, dt, rows);
        std::vector<double> base_pulse = symbol_pulse(base[slew], dt, per_ui);
        std::vector<double> base_edge = sampled(table.edge[slew], table.step, dt, rows);
        for (int strength = 0; strength < STRENGTHS; ++strength) {
            double codes = strength - table.base_strength;
            for (size_t n = 0; n < rows; ++n) {
                residual[n] = own_pulse[n] + base_pulse[n] + codes * per_code_pulse[n];
                edge[n] = base_edge[n] + codes * edge_per_code[n];
            }
            double echo = own_spread(residual, edge, per_ui);
            if (echo < best) {
                best = echo;
                best_strength = strength;
                best_slew = slew;
            }
        }
    }
    double codes = best_strength - table.base_strength;
    for (size_t n = 0; n < rows; ++n) own_data[n] += base[best_slew][n] + codes * per_code[n];

    // An impulse column is linear in the own bits, so the own response's dependence on the
    // far level goes in as the stand-in above, at the far signal's rms level at the eye centre.
    std::vector<double> final_pulse = symbol_pulse(std::vector<double>(own_data, own_data + rows), dt, per_ui);
    std::vector<double> final_edge = sampled(table.edge[best_slew], table.step, dt, rows);
    for (size_t n = 0; n < rows; ++n) final_edge[n] += codes * edge_per_code[n];
    std::vector<double> stand_in = far_level_stand_in(
        final_pulse, final_edge, symbol_pulse(impulse_of_step(table.far_product, table.step, dt, rows), dt, per_ui),
        sampled(table.far_product_edge, table.step, dt, rows),
        symbol_pulse(impulse_of_step(table.far_square, table.step, dt, rows), dt, per_ui),
        sampled(table.far_square_edge, table.step, dt, rows), table.far_level_rms, per_ui);
    std::vector<double> own_impulse = impulse_of_pulse(stand_in, dt, per_ui);
    std::copy(own_impulse.begin(), own_impulse.end(), own_data);

    std::ostringstream out;
    out << "(niaplex_rx";
    for (const char *name : RESERVED) out << " (" << name << " " << format_number(table.reserved[name]) << ")";
    out << " (rep_str " << best_strength << ") (rep_slew " << best_slew << ") (residual_spread_v "
        << format_number(best) << "))";
    memory.params_out = out.str();
    memory.msg = "niaplex_rx " + corner + ": " + std::to_string(columns) + " columns through the hybrid, own column " +
                 std::to_string(own) + " less the replica at rep_str " + std::to_string(best_strength) + ", rep_slew " +
                 std::to_string(best_slew);
}

}  // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg) {
    Memory *memory = new Memory;
    long status = 1;
    try {
        initialise(impulse_matrix, row_size, aggressors, sample_interval, bit_time, AMI_parameters_in, *memory);
    } catch (const Failure &failure) {
        memory->msg = "niaplex_rx AMI_Init failed: " + failure.reason;
        memory->params_out = "(niaplex_rx)";
        status = 0;
    } catch (const std::exception &error) {
        memory->msg = std::string("niaplex_rx AMI_Init failed: ") + error.what();
        memory->params_out = "(niaplex_rx)";
        status = 0;
    }

    // A failed call zeroes the matrix. pyibis-ami drops the return value, and a caller would
    // otherwise plot the bare channel as if it had come through the model.
    if ((status == 0 || AMI_memory_handle == nullptr) && impulse_matrix != nullptr && row_size > 0 && aggressors >= 0)
        std::fill(impulse_matrix, impulse_matrix + row_size * (aggressors + 1), 0.0);

    // without a handle the strings could never be freed, so a fixed message stands in
    if (AMI_memory_handle == nullptr) {
        static char no_handle[] = "niaplex_rx AMI_Init failed: no memory handle";
        static char no_params[] = "(niaplex_rx)";
        delete memory;
        if (msg) *msg = no_handle;
        if (AMI_parameters_out) *AMI_parameters_out = no_params;
        return 0;
    }
    *AMI_memory_handle = memory;
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(memory->params_out.c_str());
    if (msg) *msg = const_cast<char *>(memory->msg.c_str());
    return status;
}

long AMI_Close(void *AMI_memory) {
    delete static_cast<Memory *>(AMI_memory);
    return 1;
}

}
