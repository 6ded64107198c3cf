#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "receiver.hpp"

namespace {

class ParameterError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Model {
    std::string message;
    std::string parameters_out;
    std::string root;
    bool ready = false;
    bool settled = false;
    double sample_interval_s = 0.0;
    double bit_time_s = 0.0;
    ikadem::Settings settings{};
    std::unique_ptr<ikadem::TrackFilter> filter;
    std::unique_ptr<ikadem::ClockRecovery> recovery;
    std::vector<double> clocks;
};

// PARAMETER STRING
std::vector<std::string> split(const std::string &text) {
    std::vector<std::string> tokens;
    std::size_t i = 0;
    while (i < text.size()) {
        const char c = text[i];
        if (c == ' ' || c == '\t' || c == '\n' || c == '\r') {
            ++i;
        } else if (c == '(' || c == ')') {
            tokens.emplace_back(1, c);
            ++i;
        } else if (c == '"') {
            const std::size_t end = text.find('"', i + 1);
            if (end == std::string::npos) {
                throw ParameterError("unterminated string in the parameter string");
            }
            tokens.push_back(text.substr(i, end - i + 1));
            i = end + 1;
        } else {
            std::size_t end = i;
            while (end < text.size() && std::string(" \t\n\r()\"").find(text[end]) == std::string::npos) {
                ++end;
            }
            tokens.push_back(text.substr(i, end - i));
            i = end;
        }
    }
    return tokens;
}

// The tree that pyibisami and other tools send: (root (name value) (name value) ...).
std::map<std::string, std::string> parse(const std::string &text, std::string &root) {
    const std::vector<std::string> tokens = split(text);
    std::size_t at = 0;
    auto take = [&](const char *what) -> const std::string & {
        if (at >= tokens.size()) {
            throw ParameterError(std::string("parameter string ends where ") + what + " was expected");
        }
        return tokens[at++];
    };
    auto is_name = [](const std::string &token) { return token != "(" && token != ")" && token[0] != '"'; };

    if (take("'('") != "(") {
        throw ParameterError("parameter string must start with '('");
    }
    root = take("the root name");
    if (!is_name(root)) {
        throw ParameterError("parameter string has no root name");
    }
    std::map<std::string, std::string> values;
    for (;;) {
        const std::string &token = take("')'");
        if (token == ")") {
            break;
        }
        if (token != "(") {
            throw ParameterError("unexpected '" + token + "' in the parameter string, expected '(name value)'");
        }
        const std::string name = take("a parameter name");
        if (!is_name(name)) {
            throw ParameterError("parameter without a name in the parameter string");
        }
        const std::string value = take("a value");
        if (!is_name(value) && value[0] != '"') {
            throw ParameterError("parameter " + name + " needs one value, found '" + value + "'");
        }
        if (take("')'") != ")") {
            throw ParameterError("parameter " + name + " has more than one value");
        }
        if (!values.emplace(name, value).second) {
            throw ParameterError("parameter " + name + " is given twice");
        }
    }
    if (at != tokens.size()) {
        throw ParameterError("text after the closing ')' of the parameter string");
    }
    return values;
}

std::string format(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

class Reader {
public:
    explicit Reader(std::map<std::string, std::string> values) : values_(std::move(values)) {}

    double number(const std::string &name, double low, double high) {
        const std::string text = take(name);
        char *end = nullptr;
        errno = 0;
        const double value = std::strtod(text.c_str(), &end);
        if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value)) {
            throw ParameterError(name + " = " + text + " is not a number");
        }
        if (value < low || value > high) {
            throw ParameterError(name + " = " + text + " lies outside " + format(low) + " to " + format(high));
        }
        return value;
    }

    long integer(const std::string &name, long low, long high) {
        const std::string text = take(name);
        char *end = nullptr;
        errno = 0;
        const long value = std::strtol(text.c_str(), &end, 10);
        if (text.empty() || *end != '\0' || errno == ERANGE) {
            throw ParameterError(name + " = " + text + " is not a whole number");
        }
        if (value < low || value > high) {
            throw ParameterError(name + " = " + text + " lies outside " + std::to_string(low) + " to " +
                                 std::to_string(high));
        }
        return value;
    }

    void finish() const {
        if (!values_.empty()) {
            throw ParameterError("unknown parameter " + values_.begin()->first);
        }
    }

private:
    std::string take(const std::string &name) {
        const auto found = values_.find(name);
        if (found == values_.end()) {
            throw ParameterError("parameter " + name + " is missing");
        }
        std::string text = found->second;
        values_.erase(found);
        return text;
    }

    std::map<std::string, std::string> values_;
};

ikadem::Settings read_settings(const std::string &text, std::string &root) {
    Reader reader(parse(text, root));
    ikadem::Settings settings{};
    settings.track_bandwidth_hz = reader.number("Track_Bandwidth", 1e8, 1e12);
    settings.track_gain = reader.number("Track_Gain", 0.1, 2.0);
    settings.hold_gain = reader.number("Hold_Gain", 0.1, 2.0);
    settings.up_fraction = reader.number("Up_Fraction", 1e-7, 0.1);
    settings.down_fraction = reader.number("Down_Fraction", 1e-7, 0.1);
    settings.fine_step_ppm = reader.number("Fine_Step_ppm", 1.0, 1e4);
    settings.fine_start = static_cast<int>(reader.integer("Fine_Start", 0, 255));
    settings.vote_latency_halves = static_cast<int>(reader.integer("Vote_Latency_Halves", 1, 64));
    settings.integral_latency_periods = static_cast<int>(reader.integer("Integral_Latency_Periods", 0, 1024));
    settings.edge_noise_mv = reader.number("Edge_Noise_mV", 0.0, 1000.0);
    settings.seed = static_cast<std::uint64_t>(reader.integer("Seed", 0, 2147483647L));
    settings.ring_offset_ppm = reader.number("Ring_Offset_ppm", -1e5, 1e5);
    reader.finish();

    // Every fine code must leave the ring a positive frequency.
    const double lowest = 1.0 - settings.fine_step_ppm * 1e-6 * settings.fine_start;
    if (lowest < 0.05) {
        throw ParameterError("Fine_Step_ppm = " + format(settings.fine_step_ppm) + " with Fine_Start = " +
                             std::to_string(settings.fine_start) + " stops the ring at fine code 0");
    }
    return settings;
}

void report(Model &model) {
    std::ostringstream text;
    text << "(" << model.root << " (Frequency_Word " << model.recovery->word() << ")(Fine_Code "
         << model.recovery->fine_code() << "))";
    model.parameters_out = text.str();
}

}  // namespace

// AMI ENTRY POINTS
extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *parameters_in, char **parameters_out, void **memory_handle, char **msg) {
    if (memory_handle == nullptr) {
        return 0;
    }
    Model *model = new Model();
    *memory_handle = model;
    model->root = "ikadem_rx";
    model->parameters_out = "(ikadem_rx )";
    if (parameters_out != nullptr) {
        *parameters_out = const_cast<char *>(model->parameters_out.c_str());
    }

    try {
        if (parameters_in == nullptr) {
            throw ParameterError("no parameter string");
        }
        if (!(std::isfinite(sample_interval) && sample_interval > 0.0 && std::isfinite(bit_time) &&
              bit_time >= 2.0 * sample_interval)) {
            throw ParameterError("the sample interval must be positive and at most half the bit time");
        }
        if (row_size < 1 || aggressors < 0 || impulse_matrix == nullptr) {
            throw ParameterError("the impulse matrix is empty");
        }
        model->settings = read_settings(parameters_in, model->root);
        model->sample_interval_s = sample_interval;
        model->bit_time_s = bit_time;

        // The impulse response arrives in V/s, and the filter keeps its units.
        const double gain = model->settings.track_gain * model->settings.hold_gain;
        for (long row = 0; row <= aggressors; ++row) {
            ikadem::TrackFilter filter(model->settings.track_bandwidth_hz, gain, sample_interval);
            double *response = impulse_matrix + row * row_size;
            for (long i = 0; i < row_size; ++i) {
                response[i] = filter.step(response[i]);
            }
        }

        model->filter = std::make_unique<ikadem::TrackFilter>(model->settings.track_bandwidth_hz, gain, sample_interval);
        model->recovery = std::make_unique<ikadem::ClockRecovery>(model->settings, sample_interval, bit_time);
        model->ready = true;
        report(*model);
        model->message = "ikadem_rx: track pole " + format(model->settings.track_bandwidth_hz * 1e-9) +
                         " GHz, track gain " + format(model->settings.track_gain) +
                         ", hold gain " + format(model->settings.hold_gain) + ", bang-bang clock recovery from fine code " +
                         std::to_string(model->settings.fine_start);
    } catch (const std::exception &error) {
        model->message = std::string("ikadem_rx: ") + error.what();
    }
    if (parameters_out != nullptr) {
        *parameters_out = const_cast<char *>(model->parameters_out.c_str());
    }
    if (msg != nullptr) {
        *msg = const_cast<char *>(model->message.c_str());
    }
    return model->ready ? 1 : 0;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **parameters_out, void *memory_handle) {
    Model *model = static_cast<Model *>(memory_handle);
    if (model == nullptr || !model->ready || wave_size < 0 || (wave == nullptr && wave_size > 0)) {
        return 0;
    }

    if (!model->settled && wave_size > 0) {
        model->filter->settle(wave[0]);
        model->settled = true;
    }
    for (long i = 0; i < wave_size; ++i) {
        wave[i] = model->filter->step(wave[i]);
    }

    // At most one clock time more than the call's bits, so a faster ring leaves its extra instants to the next call.
    const long bits = static_cast<long>(std::floor(wave_size * model->sample_interval_s / model->bit_time_s + 1e-9));
    model->clocks.resize(static_cast<std::size_t>(bits) + 1);
    const long found = model->recovery->run(wave, wave_size, model->clocks.data(), bits + 1);
    if (clock_times != nullptr) {
        for (long i = 0; i < found; ++i) {
            clock_times[i] = model->clocks[static_cast<std::size_t>(i)];
        }
        clock_times[found] = -1.0;
    }

    report(*model);
    if (parameters_out != nullptr) {
        *parameters_out = const_cast<char *>(model->parameters_out.c_str());
    }
    return 1;
}

long AMI_Close(void *memory_handle) {
    delete static_cast<Model *>(memory_handle);
    return 1;
}

}  // extern "C"
