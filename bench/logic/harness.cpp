// usage: harness CASE key=value ...

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vkemfracsyn_logic.h"
#include "Vkemfracsyn_logic___024root.h"
#include "verilated.h"

namespace {

constexpr double FREF = 100e6;
constexpr double TREF = 1.0 / FREF;
constexpr double NEVER = std::numeric_limits<double>::infinity();
constexpr int BANDS = 16;

constexpr int ADDR_CONTROL = 0x01;
constexpr int ADDR_STATUS = 0x02;
constexpr int ADDR_NINT = 0x03;
constexpr int ADDR_F0 = 0x04;
constexpr int ADDR_F1 = 0x05;
constexpr int ADDR_F2 = 0x06;
constexpr int ADDR_ID = 0x00;
constexpr int ADDR_BAND = 0x07;
constexpr int ADDR_HOLD = 0x08;
constexpr int ADDR_GEAR = 0x09;
constexpr int ADDR_SETTLE = 0x0a;
constexpr int ADDR_SKIP_LIMIT = 0x0b;
constexpr int ADDR_MASK = 0x0c;
constexpr int ADDR_PUMP = 0x10;

constexpr int ENABLE = 1;
constexpr int AUTO_RECAL = 2;
constexpr int SKIP = 4;

constexpr int STATUS_LOCK = 1;
constexpr int STATUS_LOST = 2;
constexpr int STATUS_FAILED = 4;
constexpr int STATUS_DONE = 8;

[[noreturn]] void fail(const std::string& message) {
    std::fprintf(stderr, "harness: %s\n", message.c_str());
    std::exit(2);
}

class Settings {
  public:
    Settings(int argc, char** argv) {
        for (int i = 2; i < argc; i++) {
            std::string item = argv[i];
            auto equals = item.find('=');
            if (equals == std::string::npos) fail("argument " + item + " is not key=value");
            values_[item.substr(0, equals)] = item.substr(equals + 1);
        }
    }

    double number(const std::string& key) const {
        auto found = values_.find(key);
        if (found == values_.end()) fail("missing setting " + key);
        char* end = nullptr;
        double value = std::strtod(found->second.c_str(), &end);
        if (end == found->second.c_str() || *end != '\0' || !std::isfinite(value))
            fail("setting " + key + " is not a number");
        return value;
    }

    bool has(const std::string& key) const { return values_.count(key) != 0; }

    std::string text(const std::string& key) const {
        auto found = values_.find(key);
        if (found == values_.end()) fail("missing setting " + key);
        return found->second;
    }

  private:
    std::map<std::string, std::string> values_;
};

// oscillator table
class Oscillator {
  public:
    Oscillator(const std::string& path, double scale) {
        std::ifstream file(path);
        if (!file) fail("cannot read " + path);
        int band;
        double vctrl, frequency;
        while (file >> band >> vctrl >> frequency) {
            if (band < 0 || band >= BANDS) fail("band out of range in " + path);
            if (!vctrl_[band].empty() && vctrl <= vctrl_[band].back()) fail("control not rising in " + path);
            vctrl_[band].push_back(vctrl);
            frequency_[band].push_back(frequency * scale);
        }
        if (!file.eof()) fail("garbled line in " + path);
        for (int code = 0; code < BANDS; code++)
            if (vctrl_[code].size() < 2) fail("band " + std::to_string(code) + " missing from " + path);
    }

    // linear between points, and along the end segments beyond them
    double frequency(int band, double vctrl) const {
        const auto& v = vctrl_[band];
        const auto& f = frequency_[band];
        size_t upper = std::upper_bound(v.begin(), v.end(), vctrl) - v.begin();
        upper = std::clamp<size_t>(upper, 1, v.size() - 1);
        double slope = (f[upper] - f[upper - 1]) / (v[upper] - v[upper - 1]);
        return f[upper - 1] + slope * (vctrl - v[upper - 1]);
    }

  private:
    std::vector<double> vctrl_[BANDS], frequency_[BANDS];
};

struct Loop {
    double r1, c1, c2, r3, c3;
    double hold_c1, hold_vctrl;
    double pump_minimum, pump_ratio, gear_current, gear_resistance;
    double vdd, search_offset, window_margin;
};

// loop filter, trapezoidal steps between events
class Filter {
  public:
    explicit Filter(const Loop& loop) : loop_(loop) {}

    void step(double h, double current, bool gear, bool hold, double preset) {
        double g1 = 1.0 / (gear ? loop_.r1 * loop_.gear_resistance : loop_.r1);
        double g3 = 1.0 / loop_.r3;
        double gc = hold ? 1.0 / loop_.hold_c1 : 0.0;
        double gv = hold ? 1.0 / loop_.hold_vctrl : 0.0;
        double c[3] = {loop_.c2, loop_.c1, loop_.c3};
        double g[3][3] = {{-(g1 + g3), g1, g3}, {g1, -(g1 + gc), 0.0}, {g3, 0.0, -(g3 + gv)}};
        double b[3] = {current, gc * preset, gv * preset};

        double left[3][3], right[3];
        for (int i = 0; i < 3; i++) {
            right[i] = state_[i] + h * b[i] / c[i];
            for (int j = 0; j < 3; j++) {
                double m = h / 2 * g[i][j] / c[i];
                left[i][j] = (i == j ? 1.0 : 0.0) - m;
                right[i] += m * state_[j];
            }
        }
        solve(left, right);
        for (int i = 0; i < 3; i++) state_[i] = std::clamp(right[i], 0.0, loop_.vdd);
    }

    double pump_node() const { return state_[0]; }
    double c1_node() const { return state_[1]; }
    double vctrl() const { return state_[2]; }

  private:
    static void solve(double a[3][3], double x[3]) {
        for (int k = 0; k < 3; k++) {
            int pivot = k;
            for (int i = k + 1; i < 3; i++)
                if (std::fabs(a[i][k]) > std::fabs(a[pivot][k])) pivot = i;
            std::swap(a[k], a[pivot]);
            std::swap(x[k], x[pivot]);
            for (int i = k + 1; i < 3; i++) {
                double factor = a[i][k] / a[k][k];
                for (int j = k; j < 3; j++) a[i][j] -= factor * a[k][j];
                x[i] -= factor * x[k];
            }
        }
        for (int k = 2; k >= 0; k--) {
            for (int j = k + 1; j < 3; j++) x[k] -= a[k][j] * x[j];
            x[k] /= a[k][k];
        }
    }

    Loop loop_;
    double state_[3] = {0.0, 0.0, 0.0};
};

struct Pins {
    bool bias_en = false, vco_en = false, pump_en = false, hold = true, gear = false, restart = true;
    int preset = 0, band = 8, icp = 0;
};

struct DividerEdge {
    double time;
    int modulus;
    double reference;
};

double ratio_of(int nint, int frac) { return nint + frac / 16777216.0 + 1.0 / 33554432.0; }

class Bench {
  public:
    Bench(const Settings& settings, const Loop& loop, double scale)
        : oscillator_(settings.text("table"), scale),
          loop_(loop),
          filter_(loop),
          output_delay_(settings.number("output_delay")),
          launch_delay_(settings.number("launch_delay")),
          divclk_periods_(settings.number("divclk_periods")),
          clock_to_q_(settings.number("clock_to_q")) {
        context_ = std::make_unique<VerilatedContext>();
        top_ = std::make_unique<Vkemfracsyn_logic>(context_.get());
        top_->refclk = 0;
        top_->divclk = 0;
        top_->rst_n = 0;
        top_->addr = 0;
        top_->wdata = 0;
        top_->wr = 0;
        top_->rd = 0;
        top_->eval();
        ref_rise_ = 2 * TREF;
        reset_release_ = 55e-9;
    }

    ~Bench() { top_->final(); }

    // host
    void write(int addr, int data) { host_.push_back({addr, data, true}); }

    int read(int addr) {
        host_.push_back({addr, 0, false});
        while (!host_.empty()) run_until(ref_rise_ + 1e-12);
        run_until(ref_rise_ + 1e-12);
        return top_->rdata;
    }

    void program(double ratio) {
        int nint = static_cast<int>(std::floor(ratio));
        int frac = static_cast<int>(std::lround((ratio - nint) * 16777216.0));
        if (frac == 16777216) {
            nint += 1;
            frac = 0;
        }
        write(ADDR_NINT, nint);
        write(ADDR_F0, frac & 0xff);
        write(ADDR_F1, (frac >> 8) & 0xff);
        write(ADDR_F2, (frac >> 16) & 0xff);
        staged_ = ratio_of(nint, frac);
    }

    // disturbances
    void stop_reference(double from, double until) {
        reference_stop_ = from;
        reference_resume_ = std::ceil(until / TREF) * TREF;
    }

    void kick(double from, double until, double offset) {
        kick_from_ = from;
        kick_until_ = until;
        kick_offset_ = offset;
    }

    void run_until(double end) {
        while (true) {
            double next = std::min({ref_rise_, ref_fall_, vco_edge_, divclk_rise_, divclk_fall_, ref_apply_,
                                    p_apply_, reset_release_, end});
            advance(next);
            if (next >= end) break;
            if (next == reset_release_) {
                reset_release_ = NEVER;
                top_->rst_n = 1;
                evaluate();
            }
            if (next == ref_apply_) apply_reference_outputs();
            if (next == p_apply_) {
                p_apply_ = NEVER;
                p_ = p_pending_;
            }
            if (next == vco_edge_) vco_edge();
            if (next == divclk_rise_) divclk_edge(true);
            if (next == divclk_fall_) divclk_edge(false);
            if (next == ref_rise_) reference_edge(true);
            if (next == ref_fall_) reference_edge(false);
        }
    }

    double now() const { return time_; }
    double target() const { return staged_; }
    const Pins& pins() const { return pins_; }
    const Filter& filter() const { return filter_; }
    const Oscillator& oscillator() const { return oscillator_; }
    double frequency() const { return frequency_; }

    // records
    std::vector<std::pair<double, bool>> lock_changes;
    std::vector<double> races, bias_rises, vco_starts, pump_starts, hold_releases, restart_releases, gear_ends;
    std::vector<std::pair<double, double>> cycle_counts;  // reference edge, VCO cycles so far
    std::vector<DividerEdge> divider_edges;
    std::vector<std::string> hold_errors;
    std::vector<std::tuple<double, int, int>> words;
    int band_at_pump = -1;

    int race_count(double from = 0.0) const {
        return static_cast<int>(std::count_if(races.begin(), races.end(), [&](double t) { return t >= from; }));
    }

    double lock_rise(double from = 0.0) const {
        for (auto& [t, high] : lock_changes)
            if (high && t >= from) return t;
        return NEVER;
    }

    double lock_fall(double from = 0.0) const {
        for (auto& [t, high] : lock_changes)
            if (!high && t >= from) return t;
        return NEVER;
    }

    bool lock_pin() const { return top_->lock; }

  private:
    struct HostOperation {
        int addr, data;
        bool write;
    };

    void evaluate() { top_->eval(); }

    bool vco_running() const { return pins_.vco_en && pins_.bias_en && time_ - bias_rise_ >= 0.0; }

    double vco_frequency() const {
        double f = oscillator_.frequency(pins_.band, filter_.vctrl());
        if (time_ >= kick_from_ && time_ < kick_until_) f *= 1.0 + kick_offset_;
        return f;
    }

    double preset_voltage() const {
        switch (pins_.preset) {
            case 0: return loop_.vdd / 2 + loop_.search_offset;
            case 1: return loop_.vdd / 2;
            case 2: return loop_.window_margin;
            default: return loop_.vdd - loop_.window_margin;
        }
    }

    double pump_current() const {
        if (!pins_.pump_en || up_ == down_) return 0.0;
        double current = loop_.pump_minimum * std::pow(loop_.pump_ratio, pins_.icp / 15.0);
        if (pins_.gear) current *= loop_.gear_current;
        return up_ ? current : -current;
    }

    void advance(double next) {
        double h = next - time_;
        if (h > 0) {
            filter_.step(h, pump_current(), pins_.gear, pins_.hold, preset_voltage());
            if (vco_running()) phase_ += frequency_ * h;
            time_ = next;
        }
        if (vco_running()) {
            frequency_ = vco_frequency();
            if (vco_edge_ != next) vco_edge_ = time_ + std::max(0.0, 1.0 - phase_) / frequency_;
        } else {
            vco_edge_ = NEVER;
        }
    }

    void vco_edge() {
        phase_ = 0.0;
        cycles_ += 1;
        vco_edge_ = time_ + 1.0 / frequency_;
        divider_step();
    }

    // The cells read p3, p2 and p1 7, 3 and 1 edges before the output edge
    // and p0 at it, and the bits read in one cycle set the next one's length.
    void divider_step() {
        if (pins_.restart) {
            remaining_ = 30;
            counted_ = 0;
            return;
        }
        counted_ += 1;
        if (remaining_ == 7) next_[3] = (p_ >> 3) & 1;
        if (remaining_ == 3) next_[2] = (p_ >> 2) & 1;
        if (remaining_ == 1) next_[1] = (p_ >> 1) & 1;
        if (remaining_ > 0) {
            remaining_ -= 1;
            return;
        }
        remaining_ = 15 + (next_[3] << 3) + (next_[2] << 2) + (next_[1] << 1) + (p_ & 1);
        divider_output(counted_);
        counted_ = 0;
    }

    void divider_output(int modulus) {
        down_ = true;
        if (up_) up_ = down_ = false;
        double period = 1.0 / frequency_;
        divclk_rise_ = time_ + divclk_periods_ * period + clock_to_q_;
        divclk_fall_ = divclk_rise_ + 2 * period;
        double nearest = std::round(time_ / TREF) * TREF;
        divider_edges.push_back({time_, modulus, nearest});
    }

    void divclk_edge(bool rising) {
        if (rising) {
            divclk_rise_ = NEVER;
            top_->divclk = 1;
            evaluate();
            p_pending_ = top_->p;
            p_apply_ = time_ - clock_to_q_ + launch_delay_;
            auto* root = top_->rootp;
            int nint = root->kemfracsyn_logic__DOT__nint;
            int frac = static_cast<int>(root->kemfracsyn_logic__DOT__frac);
            if (words.empty() || std::get<1>(words.back()) != nint || std::get<2>(words.back()) != frac)
                words.emplace_back(time_, nint, frac);
        } else {
            divclk_fall_ = NEVER;
            top_->divclk = 0;
            evaluate();
        }
        note_lock();
    }

    void reference_edge(bool rising) {
        if (rising) {
            ref_fall_ = time_ + TREF / 2;
            double next = time_ + TREF;
            if (next >= reference_stop_ && next < reference_resume_) next = reference_resume_;
            ref_rise_ = next;

            up_ = true;
            if (down_) up_ = down_ = false;
            cycle_counts.emplace_back(time_, cycles_ + phase_);

            if (!host_.empty()) {
                auto operation = host_.front();
                host_.erase(host_.begin());
                top_->addr = operation.addr;
                top_->wdata = operation.data;
                top_->wr = operation.write;
                top_->rd = !operation.write;
            }
            top_->refclk = 1;
            evaluate();
            top_->wr = 0;
            top_->rd = 0;

            auto* root = top_->rootp;
            bool racing = root->kemfracsyn_logic__DOT__racing;
            if (racing && !racing_) races.push_back(time_);
            racing_ = racing;
            pending_ = read_pins();
            ref_apply_ = time_ + output_delay_;
        } else {
            ref_fall_ = NEVER;
            top_->refclk = 0;
            evaluate();
        }
        note_lock();
    }

    Pins read_pins() const {
        Pins next;
        next.bias_en = top_->bias_en;
        next.vco_en = top_->vco_en;
        next.pump_en = top_->pump_en;
        next.hold = top_->hold;
        next.gear = top_->gear;
        next.restart = top_->restart;
        next.preset = top_->preset;
        next.band = top_->band;
        next.icp = top_->icp;
        return next;
    }

    void apply_reference_outputs() {
        ref_apply_ = NEVER;
        Pins next = pending_;
        if (next.bias_en && !pins_.bias_en) {
            bias_rise_ = time_;
            bias_rises.push_back(time_);
        }
        if (next.vco_en && !pins_.vco_en) {
            vco_starts.push_back(time_);
            phase_ = 0.0;
        }
        if (next.pump_en && !pins_.pump_en) {
            pump_starts.push_back(time_);
            band_at_pump = next.band;
        }
        if (!next.hold && pins_.hold) hold_releases.push_back(time_);
        if (!next.restart && pins_.restart) {
            restart_releases.push_back(time_);
            if (racing_) {
                double preset = preset_voltage();
                double worst = std::max(std::fabs(filter_.vctrl() - preset), std::fabs(filter_.c1_node() - preset));
                if (worst > 1e-3) {
                    std::ostringstream text;
                    text << "race at " << time_ * 1e6 << " us started " << worst * 1e3 << " mV from its preset";
                    hold_errors.push_back(text.str());
                }
            }
        }
        if (!next.gear && pins_.gear) gear_ends.push_back(time_);
        pins_ = next;
        if (!pins_.vco_en) phase_ = 0.0;
    }

    void note_lock() {
        bool lock = top_->lock;
        if (lock_changes.empty() ? lock : lock != lock_changes.back().second) lock_changes.emplace_back(time_, lock);
    }

    Oscillator oscillator_;
    Loop loop_;
    Filter filter_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vkemfracsyn_logic> top_;
    double output_delay_, launch_delay_, divclk_periods_, clock_to_q_;

    double time_ = 0.0;
    double ref_rise_ = NEVER, ref_fall_ = NEVER, vco_edge_ = NEVER, divclk_rise_ = NEVER, divclk_fall_ = NEVER;
    double ref_apply_ = NEVER, p_apply_ = NEVER, reset_release_ = NEVER;
    double reference_stop_ = NEVER, reference_resume_ = NEVER;
    double kick_from_ = NEVER, kick_until_ = NEVER, kick_offset_ = 0.0;
    double bias_rise_ = NEVER;
    double phase_ = 0.0, frequency_ = 0.0, cycles_ = 0.0;
    double staged_ = 24.0;
    bool up_ = false, down_ = false, racing_ = false;
    int remaining_ = 30, counted_ = 0, p_ = 8, p_pending_ = 8;
    int next_[4] = {0, 0, 0, 0};
    Pins pins_, pending_;
    std::vector<HostOperation> host_;
};

// checks

class Report {
  public:
    explicit Report(std::string name) : name_(std::move(name)) { std::printf("case %s\n", name_.c_str()); }

    void check(const std::string& what, bool passed, const std::string& detail) {
        std::printf("check %s %s %s\n", what.c_str(), passed ? "pass" : "fail", detail.c_str());
        checks_ += 1;
    }

    void figure(const std::string& what, double value) { std::printf("figure %s %.12g\n", what.c_str(), value); }

    ~Report() { std::printf("end %s %d\n", name_.c_str(), checks_); }

  private:
    std::string name_;
    int checks_ = 0;
};

std::string format(const char* pattern, double value) {
    char text[128];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string hexadecimal(int value) {
    char text[16];
    std::snprintf(text, sizeof text, "0x%02x", value);
    return text;
}

std::string microseconds(double t) { return std::isfinite(t) ? format("%.3f us", t * 1e6) : "never"; }

// The bench measures settling and frequency from this record, over the span
// and at the ratio that a case prints as figures.
void write_record(const Bench& bench, const std::string& path, double until) {
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file) fail("cannot write " + path);
    for (const auto& edge : bench.divider_edges)
        if (edge.time <= until) std::fprintf(file, "edge %.12e %d %.12e\n", edge.time, edge.modulus, edge.reference);
    for (const auto& [t, cycles] : bench.cycle_counts)
        if (t <= until) std::fprintf(file, "count %.12e %.6f\n", t, cycles);
    std::fclose(file);
}

// A neighbour of the band nearest above the target at vsearch may win a race
// when its frequency there lies within the race's resolution of the target.
std::vector<int> expected_bands(const Oscillator& oscillator, double target, double vsearch) {
    constexpr double RESOLUTION = 1.5e-3;
    int chosen = -1;
    for (int band = 0; band < BANDS; band++)
        if (oscillator.frequency(band, vsearch) >= target) chosen = band;
    if (chosen < 0) return {0};
    std::vector<int> bands = {chosen};
    if (chosen > 0 && oscillator.frequency(chosen, vsearch) < target * (1 + RESOLUTION)) bands.push_back(chosen - 1);
    if (chosen < BANDS - 1 && oscillator.frequency(chosen + 1, vsearch) > target * (1 - RESOLUTION))
        bands.push_back(chosen + 1);
    return bands;
}

struct Case {
    const Settings& settings;
    Loop loop;
    Report report;

    Case(const Settings& s, const Loop& l, const std::string& name) : settings(s), loop(l), report(name) {}

    int status(Bench& bench) { return bench.read(ADDR_STATUS); }

    double vsearch() const { return loop.vdd / 2 + loop.search_offset; }

    // enable after reset with the word already written
    void start(Bench& bench, double ratio, int control) {
        bench.run_until(200e-9);
        if (settings.has("gear_length")) bench.write(ADDR_GEAR, static_cast<int>(settings.number("gear_length")));
        if (settings.has("settle_time")) bench.write(ADDR_SETTLE, static_cast<int>(settings.number("settle_time")));
        bench.program(ratio);
        bench.write(ADDR_CONTROL, control);
    }

    void check_sequence(Bench& bench) {
        bool bias_first = !bench.bias_rises.empty() && !bench.vco_starts.empty() &&
                          bench.vco_starts.front() - bench.bias_rises.front() >= 1e-6 - 1e-12;
        report.check("bias_before_vco", bias_first,
                     bench.vco_starts.empty() || bench.bias_rises.empty()
                         ? "no start"
                         : format("%.3f us from bias_en to vco_en",
                                  (bench.vco_starts.front() - bench.bias_rises.front()) * 1e6));
        report.check("hold_settled_at_races", bench.hold_errors.empty(),
                     bench.hold_errors.empty() ? format("%.0f races, each within 1 mV of its preset", bench.race_count())
                                               : bench.hold_errors.front());
    }

    // restart falls one reference cycle ahead of the pump, which starts as hold lets go
    void check_release(Bench& bench) {
        bool ordered = false;
        std::string detail = "pump never enabled";
        if (!bench.pump_starts.empty()) {
            double pump = bench.pump_starts.front();
            bool restart = std::any_of(bench.restart_releases.begin(), bench.restart_releases.end(),
                                       [&](double t) { return std::fabs(t + TREF - pump) < 1e-12; });
            bool hold = std::any_of(bench.hold_releases.begin(), bench.hold_releases.end(),
                                    [&](double t) { return std::fabs(t - pump) < 1e-12; });
            ordered = restart && hold;
            detail = format("pump enabled at %.3f us", pump * 1e6) +
                     (restart ? ", restart released one cycle before" : ", restart not released one cycle before") +
                     (hold ? " and hold released on the same edge" : ", hold not released on the same edge");
        }
        report.check("release_in_order", ordered, detail);
    }

    void check_band(Bench& bench, double ratio) {
        auto bands = expected_bands(bench.oscillator(), ratio * FREF, vsearch());
        int found = bench.band_at_pump;
        std::string allowed;
        for (int band : bands) allowed += (allowed.empty() ? "" : " or ") + std::to_string(band);
        bool right = std::find(bands.begin(), bands.end(), found) != bands.end();
        report.check("band_found", right, "band " + std::to_string(found) + " against " + allowed + " from the table at vsearch");
    }

    // lock time, and the spans that the bench measures
    void check_lock(Bench& bench, double ratio, double end, double limit) {
        double from = bench.bias_rises.empty() ? 0.0 : bench.bias_rises.front();
        double rise = bench.lock_rise(from);
        report.check("lock_rises", rise <= from + limit,
                     "lock at " + microseconds(rise) + format(", within %.0f us of bias_en", limit * 1e6));
        settling(bench, ratio, end, rise);
        final_frequency(ratio, end);
    }

    void settling(Bench& bench, double ratio, double end, double rise) {
        report.figure("settle_ratio", ratio);
        report.figure("settle_from_us", (bench.pump_starts.empty() ? end : bench.pump_starts.back()) * 1e6);
        report.figure("settle_end_us", end * 1e6);
        report.figure("lock_us", std::isfinite(rise) ? rise * 1e6 : -1.0);
    }

    void keep(const Bench& bench, double until = NEVER) { write_record(bench, settings.text("record"), until); }

    void final_frequency(double ratio, double end) {
        report.figure("final_ratio", ratio);
        report.figure("final_end_us", end * 1e6);
    }

    void check_lost(Bench& bench, bool expected, const std::string& what) {
        int value = status(bench);
        bool lost = value & STATUS_LOST;
        report.check(what, lost == expected,
                     std::string("loss of lock ") + (lost ? "set" : "clear") + (expected ? ", set expected" : ", clear expected"));
    }

    bool lock_held(Bench& bench, double from, double to) {
        bool high = bench.lock_rise(0.0) < from;
        for (auto& [t, level] : bench.lock_changes) {
            if (t < from) high = level;
            else if (t <= to && !level) return false;
        }
        return high;
    }
};

Loop loop_from(const Settings& settings) {
    Loop loop;
    loop.r1 = settings.number("r1");
    loop.c1 = settings.number("c1");
    loop.c2 = settings.number("c2");
    loop.r3 = settings.number("r3");
    loop.c3 = settings.number("c3");
    loop.hold_c1 = settings.number("hold_c1");
    loop.hold_vctrl = settings.number("hold_vctrl");
    loop.pump_minimum = settings.number("pump_minimum");
    loop.pump_ratio = settings.number("pump_ratio");
    loop.gear_current = settings.number("gear_current");
    loop.gear_resistance = settings.number("gear_resistance");
    loop.vdd = settings.number("vdd");
    loop.search_offset = settings.number("search_offset");
    loop.window_margin = settings.number("window_margin");
    return loop;
}

// cases

void cold_start(Case& run, double ratio, double scale = 1.0) {
    Bench bench(run.settings, run.loop, scale);
    run.start(bench, ratio, ENABLE | AUTO_RECAL);
    double end = 45e-6;
    bench.run_until(end);
    run.check_sequence(bench);
    run.check_band(bench, ratio);
    run.check_release(bench);
    run.check_lock(bench, ratio, end, 25e-6);
    int value = run.status(bench);
    run.report.check("status_done", (value & (STATUS_DONE | STATUS_FAILED | STATUS_LOST | STATUS_LOCK)) ==
                                        (STATUS_DONE | STATUS_LOCK),
                     "status " + hexadecimal(value) + ", calibration done and lock expected");
    run.keep(bench);
}

void calibration_failure(Case& run, double ratio, double scale, int band, int preset) {
    Bench bench(run.settings, run.loop, scale);
    run.start(bench, ratio, ENABLE | AUTO_RECAL);
    bench.run_until(12e-6);
    int races = bench.race_count();
    int value = run.status(bench);
    run.report.check("status_failed", (value & (STATUS_FAILED | STATUS_DONE | STATUS_LOCK)) == STATUS_FAILED,
                     "status " + hexadecimal(value) + ", calibration failed alone expected");
    run.report.check("search_races", races == 5, std::to_string(races) + " races, four and the edge race expected");
    const Pins& pins = bench.pins();
    run.report.check("parked", pins.band == band && pins.preset == preset && pins.hold && !pins.pump_en,
                     "band " + std::to_string(pins.band) + ", preset " + std::to_string(pins.preset) +
                         (pins.hold ? ", hold on" : ", hold off") + (pins.pump_en ? ", pump on" : ", pump off"));
    bench.run_until(40e-6);
    run.report.check("no_recalibration", bench.race_count() == races,
                     std::to_string(bench.race_count() - races) + " races after the failure");
    run.report.check("no_lock", bench.lock_rise() == NEVER, "lock at " + microseconds(bench.lock_rise()));
}

void stopped_reference(Case& run) {
    double ratio = 24.0;
    Bench bench(run.settings, run.loop, 1.0);
    run.start(bench, ratio, ENABLE | AUTO_RECAL);
    bench.run_until(26e-6);
    bool locked = bench.lock_pin();
    run.report.check("locked_before", locked, locked ? "lock high at 26 us" : "lock low at 26 us");
    int races = bench.race_count();

    double stop = 26.5e-6;
    double last = std::floor(stop / TREF) * TREF;
    bench.stop_reference(stop, stop + 3e-6);
    bench.run_until(stop + 2.5e-6);
    double fall = bench.lock_fall(last);
    run.report.check("lock_cleared", fall - last <= 150e-9,
                     format("lock fell %.0f ns after the last reference edge", (fall - last) * 1e9));
    run.report.check("lock_stays_low", bench.lock_rise(fall) == NEVER, "lock low while the reference was stopped");

    bench.run_until(stop + 3.5e-6);
    run.check_lost(bench, true, "loss_of_lock_set");
    bench.run_until(70e-6);
    run.report.check("recalibrated", bench.race_count() > races,
                     std::to_string(bench.race_count() - races) + " races after the reference returned");
    double again = bench.lock_rise(stop + 3e-6);
    run.report.check("relocked", again < 70e-6, "lock again at " + microseconds(again));
}

void word_step(Case& run, double before, double after, bool skip_expected, double end) {
    Bench bench(run.settings, run.loop, 1.0);
    run.start(bench, before, ENABLE | AUTO_RECAL | SKIP);
    bench.run_until(30e-6);
    bool locked = bench.lock_pin();
    run.report.check("locked_before", locked, locked ? "lock high at 30 us" : "lock low at 30 us");
    int races = bench.race_count();
    double step = bench.now();
    size_t words = bench.words.size();
    before = bench.target();
    bench.program(after);
    after = bench.target();
    bench.run_until(end);

    // the divclk side takes each word whole
    auto word_ratio = [](const std::tuple<double, int, int>& word) { return ratio_of(std::get<1>(word), std::get<2>(word)); };
    bool whole = true;
    std::string seen;
    for (size_t k = words; k < bench.words.size(); k++) {
        double value = word_ratio(bench.words[k]);
        seen += format(" %.6f", value);
        if (std::fabs(value - after) > 1e-9 && std::fabs(value - before) > 1e-9) whole = false;
    }
    run.report.check("word_whole", whole && bench.words.size() > words, "modulator words after the write:" + seen);

    if (skip_expected) {
        run.report.check("search_skipped", bench.race_count() == races,
                         std::to_string(bench.race_count() - races) + " races after the step");
        double fall = bench.lock_fall(29e-6);
        run.report.check("lock_held", run.lock_held(bench, 29e-6, end),
                         std::isfinite(fall) ? "lock fell at " + microseconds(fall) : "lock high throughout the step");
    } else {
        run.report.check("search_restarted", bench.race_count() >= races + 4,
                         std::to_string(bench.race_count() - races) + " races after the step");
        double again = bench.lock_rise(step);
        run.report.check("relocked", again < end, "lock again at " + microseconds(again));
    }
    run.check_lost(bench, false, "no_loss_of_lock");
    run.final_frequency(after, end);
    run.keep(bench);
}

void loss_of_lock(Case& run, bool recalibrate) {
    double ratio = 24.3;
    Bench bench(run.settings, run.loop, 1.0);
    run.start(bench, ratio, ENABLE | (recalibrate ? AUTO_RECAL : 0));
    bench.run_until(28e-6);
    bool locked = bench.lock_pin();
    run.report.check("locked_before", locked, locked ? "lock high at 28 us" : "lock low at 28 us");
    int races = bench.race_count();
    // 3% for 400 ns moves the divider about a reference period
    bench.kick(28.2e-6, 28.6e-6, 0.03);
    bench.run_until(32e-6);
    run.report.check("lock_dropped", bench.lock_fall(28.2e-6) < 32e-6, "lock fell at " + microseconds(bench.lock_fall(28.2e-6)));
    run.check_lost(bench, true, "loss_of_lock_set");
    bench.run_until(75e-6);
    int more = bench.race_count() - races;
    if (recalibrate)
        run.report.check("recalibrated", more >= 4, std::to_string(more) + " races after the slip");
    else
        run.report.check("not_recalibrated", more == 0, std::to_string(more) + " races after the slip");
    double again = bench.lock_rise(28.6e-6);
    run.report.check("relocked", again < 75e-6, "lock again at " + microseconds(again));
    run.final_frequency(ratio, 75e-6);
    run.keep(bench);
}

void pattern(Case& run, double ratio, int cycles) {
    Bench bench(run.settings, run.loop, 1.0);
    run.start(bench, ratio, ENABLE | AUTO_RECAL);
    bench.run_until(40e-6);
    double rise = bench.lock_rise();
    run.report.check("locked_before", rise < 40e-6, "lock at " + microseconds(rise));
    run.settling(bench, ratio, 40e-6, rise);
    int races = bench.race_count();
    double end = 40e-6 + cycles * TREF;
    bench.run_until(end);
    run.report.check("no_false_slip", run.lock_held(bench, 40e-6, end),
                     format("lock held over %.0f reference cycles", cycles));
    run.check_lost(bench, false, "no_loss_of_lock");
    run.report.check("no_recalibration", bench.race_count() == races,
                     std::to_string(bench.race_count() - races) + " races during the run");
    int low = 99, high = 0;
    for (const auto& edge : bench.divider_edges)
        if (edge.time > 40e-6) {
            low = std::min(low, edge.modulus);
            high = std::max(high, edge.modulus);
        }
    run.report.check("pattern_active", high - low >= 4, "moduli " + std::to_string(low) + " to " + std::to_string(high));
    run.keep(bench, 41e-6);
}

// band override skips the search
void override_band(Case& run) {
    double ratio = 24.0;
    Bench bench(run.settings, run.loop, 1.0);
    int band = static_cast<int>(run.settings.number("override_band"));
    bench.run_until(200e-9);
    bench.write(ADDR_BAND, 0x80 | band);
    bench.program(ratio);
    bench.write(ADDR_CONTROL, ENABLE | AUTO_RECAL);
    bench.run_until(40e-6);
    run.report.check("no_search", bench.race_count() == 0, std::to_string(bench.race_count()) + " races");
    run.report.check("band_used", bench.band_at_pump == band,
                     "band " + std::to_string(bench.band_at_pump) + " at pump enable, " + std::to_string(band) + " written");
    double rise = bench.lock_rise();
    run.report.check("lock_rises", rise < 25e-6, "lock at " + microseconds(rise));
    int value = run.status(bench);
    run.report.check("status_done", (value & (STATUS_DONE | STATUS_LOCK)) == (STATUS_DONE | STATUS_LOCK) &&
                                        (value >> 4) == band,
                     "status " + hexadecimal(value));
}

// register port
void registers(Case& run) {
    Bench bench(run.settings, run.loop, 1.0);
    bench.run_until(200e-9);
    int id = bench.read(ADDR_ID);
    run.report.check("id", id == 0x4b, "ID " + hexadecimal(id));

    std::vector<std::pair<int, int>> values = {{ADDR_CONTROL, 0x06}, {ADDR_NINT, 0x17}, {ADDR_F0, 0x5a},
                                               {ADDR_F1, 0xa5}, {ADDR_F2, 0x3c}, {ADDR_BAND, 0x8b},
                                               {ADDR_HOLD, 0x51}, {ADDR_GEAR, 0x22}, {ADDR_SETTLE, 0x33},
                                               {ADDR_SKIP_LIMIT, 0x11}, {ADDR_MASK, 0x44}, {ADDR_PUMP + 3, 0x09}};
    for (auto [addr, data] : values) bench.write(addr, data);
    std::string wrong;
    for (auto [addr, data] : values) {
        int back = bench.read(addr);
        if (back != data) wrong += " " + hexadecimal(addr) + " read " + hexadecimal(back) + " for " + hexadecimal(data);
    }
    run.report.check("read_back", wrong.empty(), wrong.empty() ? "every written value read back" : wrong);

    int reset = bench.read(ADDR_PUMP + 8);
    run.report.check("pump_default", reset == bench.pins().icp,
                     "pump table entry 8 reads " + std::to_string(reset) + ", icp at band 8 is " + std::to_string(bench.pins().icp));
    bench.write(ADDR_PUMP + 8, 15);
    bench.run_until(bench.now() + 50e-9);
    run.report.check("pump_table_drives_icp", bench.pins().icp == 15, "icp " + std::to_string(bench.pins().icp) + " after writing 15");

    int unused = bench.read(0x3f);
    run.report.check("unused_reads_zero", unused == 0, "address 0x3f reads " + hexadecimal(unused));
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) fail("usage: harness CASE key=value ...");
    std::string name = argv[1];
    Settings settings(argc, argv);
    Loop loop = loop_from(settings);

    std::map<std::string, std::function<void(Case&)>> cases = {
        {"cold_2340", [](Case& run) { cold_start(run, 23.4); }},
        {"cold_2400", [](Case& run) { cold_start(run, 24.0); }},
        {"cold_2460", [](Case& run) { cold_start(run, 24.6); }},
        {"edge_high", [&](Case& run) { cold_start(run, settings.number("edge_high_ratio")); }},
        {"edge_low", [&](Case& run) { cold_start(run, settings.number("edge_low_ratio")); }},
        {"fail_high", [&](Case& run) { calibration_failure(run, 24.6, settings.number("fail_high_scale"), 0, 3); }},
        {"fail_low", [&](Case& run) { calibration_failure(run, 23.4, settings.number("fail_low_scale"), 15, 2); }},
        {"stopped_reference", [](Case& run) { stopped_reference(run); }},
        {"integer_step", [](Case& run) { word_step(run, 23.99, 24.01, true, 65e-6); }},
        {"whole_range", [](Case& run) { word_step(run, 23.4, 24.6, false, 65e-6); }},
        {"skip_below", [&](Case& run) { word_step(run, 24.0, 24.0 + settings.number("skip_below"), true, 65e-6); }},
        {"skip_above", [&](Case& run) { word_step(run, 24.0, 24.0 + settings.number("skip_above"), false, 65e-6); }},
        {"loss_recalibrate", [](Case& run) { loss_of_lock(run, true); }},
        {"loss_hold", [](Case& run) { loss_of_lock(run, false); }},
        {"override", [](Case& run) { override_band(run); }},
        {"registers", [](Case& run) { registers(run); }},
        {"pattern_2460", [&](Case& run) { pattern(run, 24.6, static_cast<int>(settings.number("pattern_cycles"))); }},
        {"pattern_near_integer",
         [&](Case& run) { pattern(run, 24.0 + 16.0 / 16777216.0, static_cast<int>(settings.number("pattern_cycles"))); }},
    };
    auto found = cases.find(name);
    if (found == cases.end()) fail("unknown case " + name);
    Verilated::commandArgs(argc, argv);
    {
        Case run(settings, loop, name);
        found->second(run);
    }
    return 0;
}
