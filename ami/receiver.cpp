#include "receiver.hpp"

#include <algorithm>
#include <cmath>

namespace ikadem {

namespace {
constexpr double kPi = 3.14159265358979323846;
}

// TRACK FILTER
TrackFilter::TrackFilter(double bandwidth_hz, double gain, double sample_interval_s) : gain_(gain) {
    const double ratio = 2.0 * kPi * bandwidth_hz * sample_interval_s;
    const double decay = -std::expm1(-ratio);
    pole_ = std::exp(-ratio);
    weight_now_ = 1.0 - decay / ratio;
    weight_last_ = decay / ratio - pole_;
}

void TrackFilter::settle(double input) {
    last_input_ = input;
    state_ = input;
}

double TrackFilter::step(double input) {
    state_ = pole_ * state_ + weight_now_ * input + weight_last_ * last_input_;
    last_input_ = input;
    return gain_ * state_;
}

// EDGE NOISE
std::uint64_t Gaussian::next() {
    std::uint64_t z = (state_ += 0x9E3779B97F4A7C15ULL);
    z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ULL;
    z = (z ^ (z >> 27)) * 0x94D049BB133111EBULL;
    return z ^ (z >> 31);
}

double Gaussian::draw() {
    const double scale = 1.0 / 9007199254740992.0;
    const double first = (static_cast<double>(next() >> 11) + 1.0) * scale;
    const double second = static_cast<double>(next() >> 11) * scale;
    return std::sqrt(-2.0 * std::log(first)) * std::cos(2.0 * kPi * second);
}

// SIGMA-DELTA
int SigmaDelta::step(int word) {
    const int total = accumulator_ + (word & 0xFF);
    accumulator_ = total & 0xFF;
    return (word >> ClockRecovery::kFractionBits) + (total >> ClockRecovery::kFractionBits);
}

// CLOCK RECOVERY
ClockRecovery::ClockRecovery(const Settings &settings, double sample_interval_s, double bit_time_s)
    : settings_(settings),
      sample_interval_s_(sample_interval_s),
      bit_time_s_(bit_time_s),
      base_hz_(1.0 / (2.0 * kSamplesPerHalf * bit_time_s) * (1.0 + settings.ring_offset_ppm * 1e-6)),
      pump_(static_cast<std::size_t>(settings.vote_latency_halves) + 3, 0),
      noise_(settings.seed),
      word_(settings.fine_start << kFractionBits),
      word_queue_(static_cast<std::size_t>(settings.integral_latency_periods) + 1, word_),
      code_(settings.fine_start) {}

bool ClockRecovery::level_at(double time_s, double &level) const {
    const double position = time_s / sample_interval_s_;
    const long long index = static_cast<long long>(std::floor(position));
    const double fraction = position - static_cast<double>(index);
    if (index < first_index_ || index >= received_ || (fraction > 0.0 && index + 1 >= received_)) {
        return false;
    }
    const double before = samples_[static_cast<std::size_t>(index - first_index_)];
    if (fraction == 0.0) {
        level = before;
        return true;
    }
    const double after = samples_[static_cast<std::size_t>(index + 1 - first_index_)];
    level = before + fraction * (after - before);
    return true;
}

void ClockRecovery::start_half() {
    if (half_ % 2 == 0) {
        code_ = modulator_.step(word_queue_.front());
    }
    const double ring_hz = base_hz_ * (1.0 + settings_.fine_step_ppm * 1e-6 * (code_ - settings_.fine_start));
    std::uint8_t &state = pump_[static_cast<std::size_t>(half_ % static_cast<long long>(pump_.size()))];
    const double gain = ((state & 1) ? settings_.up_fraction : 0.0) - ((state & 2) ? settings_.down_fraction : 0.0);
    state = 0;
    half_length_s_ = 0.5 / (ring_hz * (1.0 + gain));
}

void ClockRecovery::vote(bool later_bit) {
    if (later_bit == last_decision_) {
        return;
    }
    const bool late = (edge_level_ > 0.0) == later_bit;
    const std::uint8_t flag = late ? 1 : 2;
    const long long size = static_cast<long long>(pump_.size());
    pump_[static_cast<std::size_t>((half_ + settings_.vote_latency_halves) % size)] |= flag;
    pump_[static_cast<std::size_t>((half_ + settings_.vote_latency_halves + 1) % size)] |= flag;
    period_votes_ += late ? 1 : -1;
}

void ClockRecovery::end_period() {
    pair_votes_ += period_votes_;
    period_votes_ = 0;
    if (period_ % kPeriodsPerWord == kPeriodsPerWord - 1) {
        word_ = std::min(std::max(word_ + pair_votes_, 0), kWordMax);
        pair_votes_ = 0;
    }
    word_queue_.push_back(word_);
    word_queue_.pop_front();
    ++period_;
}

void ClockRecovery::trim() {
    const double next_s = next_sample_ < 0 ? half_start_s_
                                           : half_start_s_ + (2 * next_sample_ + 1) * half_length_s_ / 16.0;
    const long long keep = static_cast<long long>(std::floor(next_s / sample_interval_s_)) - 1;
    while (first_index_ < keep && !samples_.empty()) {
        samples_.pop_front();
        ++first_index_;
    }
}

long ClockRecovery::run(const double *held, long count, double *clock_times, long limit) {
    samples_.insert(samples_.end(), held, held + count);
    received_ += count;
    if (!started_) {
        if (received_ == 0) {
            return 0;
        }
        start_half();
        started_ = true;
    }

    long found = 0;
    for (;;) {
        // Each half period opens with its edge sample, and its 8 data samples follow at odd sixteenths of it.
        const double time_s = next_sample_ < 0 ? half_start_s_
                                               : half_start_s_ + (2 * next_sample_ + 1) * half_length_s_ / 16.0;
        double level = 0.0;
        if (!level_at(time_s, level)) {
            break;
        }

        if (next_sample_ < 0) {
            edge_level_ = level + settings_.edge_noise_mv * 1e-3 * noise_.draw();
            edge_waiting_ = have_decision_;
            next_sample_ = 0;
            continue;
        }

        if (found >= limit) {
            break;
        }
        const bool decision = level > 0.0;
        clock_times[found++] = time_s - bit_time_s_ / 2.0;
        if (edge_waiting_) {
            vote(decision);
            edge_waiting_ = false;
        }
        last_decision_ = decision;
        have_decision_ = true;

        if (++next_sample_ == kSamplesPerHalf) {
            if (half_ % 2 == 1) {
                end_period();
            }
            half_start_s_ += half_length_s_;
            ++half_;
            start_half();
            next_sample_ = -1;
        }
    }
    trim();
    return found;
}

}  // namespace ikadem
