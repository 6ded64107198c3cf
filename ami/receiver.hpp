#pragma once

#include <cstdint>
#include <deque>
#include <vector>

namespace ikadem {

struct Settings {
    double track_bandwidth_hz;
    double track_gain;             // hold over pad at low frequency while tracking
    double hold_gain;
    double up_fraction;
    double down_fraction;
    double fine_step_ppm;
    int fine_start;
    int vote_latency_halves;
    int integral_latency_periods;
    double edge_noise_mv;
    std::uint64_t seed;
    double ring_offset_ppm;
};

// One pole at the switch's track bandwidth, exact for an input that is linear between samples.
class TrackFilter {
public:
    TrackFilter(double bandwidth_hz, double gain, double sample_interval_s);

    void settle(double input);
    double step(double input);

private:
    double pole_;
    double weight_now_;
    double weight_last_;
    double gain_;
    double last_input_ = 0.0;
    double state_ = 0.0;
};

class Gaussian {
public:
    explicit Gaussian(std::uint64_t seed) : state_(seed) {}
    double draw();

private:
    std::uint64_t next();
    std::uint64_t state_;
};

class SigmaDelta {
public:
    int step(int word);

private:
    int accumulator_ = 0;
};

// The ring, its 16 data and 2 edge samplers and the bang-bang loop, run on the held waveform.
class ClockRecovery {
public:
    static constexpr int kFractionBits = 8;
    static constexpr int kWordMax = 0xFF00;
    static constexpr int kSamplesPerHalf = 8;
    static constexpr int kPeriodsPerWord = 2;

    ClockRecovery(const Settings &settings, double sample_interval_s, double bit_time_s);

    // Appends held samples; returns the clock times found, at most limit of them.
    long run(const double *held, long count, double *clock_times, long limit);

    int word() const { return word_; }
    int fine_code() const { return code_; }

private:
    bool level_at(double time_s, double &level) const;
    void start_half();
    void vote(bool later_bit);
    void end_period();
    void trim();

    Settings settings_;
    double sample_interval_s_;
    double bit_time_s_;
    double base_hz_;

    std::deque<double> samples_;
    long long first_index_ = 0;
    long long received_ = 0;

    long long half_ = 0;          // half periods started, each opened by an edge sample
    double half_start_s_ = 0.0;
    double half_length_s_ = 0.0;
    int next_sample_ = -1;        // -1 for the edge sample, then data samples 0 to 7
    bool started_ = false;

    std::vector<std::uint8_t> pump_;  // bit 0 up, bit 1 down, by half period modulo its size
    Gaussian noise_;
    double edge_level_ = 0.0;
    bool edge_waiting_ = false;
    bool have_decision_ = false;
    bool last_decision_ = false;

    int word_;
    std::deque<int> word_queue_;
    SigmaDelta modulator_;
    int code_;
    int period_votes_ = 0;
    int pair_votes_ = 0;
    long long period_ = 0;
};

}  // namespace ikadem
