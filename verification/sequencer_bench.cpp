#include <array>
#include <cstdio>
#include <memory>
#include <random>
#include <vector>

#include "Vprastim_sequencer.h"
#include "verilated.h"

#include "sequencer_model.h"

namespace {

constexpr unsigned max_width = 1023;
constexpr unsigned max_gap = 255;
constexpr unsigned max_period = 65535;
constexpr long random_cycles = 4000000;
constexpr unsigned random_seed = 1;

struct Check {
    const char *name;
    long failures = 0;
    long checked = 0;

    void judge(bool good) {
        ++checked;
        if (!good)
            ++failures;
    }
};

struct Checks {
    Check cathodic_width{"cathodic_width"};
    Check gap_dead_time{"gap_dead_time"};
    Check anodic_width{"anodic_width"};
    Check no_overlap{"no_overlap"};
    Check period{"period"};
    Check period_stretch{"period_stretch"};
    Check pin_latching{"pin_latching"};
    Check zero_width{"zero_width"};
    Check enable_stop{"enable_stop"};
    Check reset{"reset"};
    Check model{"model"};
    Check coverage{"coverage"};

    std::array<Check *, 12> all() {
        return {&cathodic_width, &gap_dead_time, &anodic_width, &no_overlap, &period, &period_stretch,
                &pin_latching, &zero_width, &enable_stop, &reset, &model, &coverage};
    }
};

// rules judged on the outputs alone, against the pins seen at each pulse's start edge
class RuleMonitor {
public:
    explicit RuleMonitor(Checks &checks) : checks_(checks) {}

    void reset() {
        tracked_.active = false;
        previous_c_ = false;
        previous_a_ = false;
    }

    void edge(long index, const Pins &pins, bool phase_c, bool phase_a) {
        checks_.no_overlap.judge(!(phase_c && phase_a) && !(previous_c_ && phase_a) &&
                                 !(previous_a_ && phase_c));
        bool rise_c = phase_c && !previous_c_;

        if (tracked_.active) {
            long elapsed = index - tracked_.start;
            if (elapsed < tracked_.pulse.length && !pins.same_timing(tracked_.pins))
                tracked_.pins_changed = true;
            if (elapsed == tracked_.pulse.length) {
                close(pins.starts_pulse() == rise_c);
            } else if (rise_c) {
                close(false);
            } else {
                follow(phase_c, phase_a);
            }
        }

        if (!tracked_.active) {
            bool zero = pins.cathodic_width == 0 || pins.anodic_width == 0;
            if (pins.enable && zero)
                checks_.zero_width.judge(!phase_c && !phase_a);
            if (rise_c) {
                checks_.enable_stop.judge(pins.enable);
                if (!zero)
                    start(index, pins);
            } else if (phase_a) {
                checks_.anodic_width.judge(false);
            }
        }

        previous_c_ = phase_c;
        previous_a_ = phase_a;
    }

    // a pulse still open at the end was never judged
    void finish() {
        if (tracked_.active)
            checks_.enable_stop.judge(false);
    }

private:
    enum class Phase { cathodic, gap, anodic, done };

    struct Tracked {
        bool active = false;
        long start = 0;
        Pins pins;
        Pulse pulse;
        Phase phase = Phase::cathodic;
        unsigned cathodic = 0;
        unsigned gap = 0;
        unsigned anodic = 0;
        bool pins_changed = false;
        bool faulty = false;
    };

    void judge(Check &check, bool good) {
        check.judge(good);
        if (!good)
            tracked_.faulty = true;
    }

    void start(long index, const Pins &pins) {
        tracked_ = Tracked();
        tracked_.active = true;
        tracked_.start = index;
        tracked_.pins = pins;
        tracked_.pulse = Pulse::from(pins);
        tracked_.cathodic = 1;
    }

    void follow(bool phase_c, bool phase_a) {
        switch (tracked_.phase) {
        case Phase::cathodic:
            if (phase_c) {
                ++tracked_.cathodic;
                break;
            }
            judge(checks_.cathodic_width, tracked_.cathodic == tracked_.pins.cathodic_width);
            tracked_.phase = Phase::gap;
            [[fallthrough]];
        case Phase::gap:
            if (!phase_a) {
                ++tracked_.gap;
                break;
            }
            judge(checks_.gap_dead_time, tracked_.gap == std::max(tracked_.pins.gap, 1u));
            tracked_.phase = Phase::anodic;
            [[fallthrough]];
        case Phase::anodic:
            if (phase_a) {
                ++tracked_.anodic;
                break;
            }
            judge(checks_.anodic_width, tracked_.anodic == tracked_.pins.anodic_width);
            tracked_.phase = Phase::done;
            break;
        case Phase::done:
            if (phase_a)
                judge(checks_.anodic_width, false);
            break;
        }
    }

    // at the period's end, or at a cathodic edge that came too early
    void close(bool on_time) {
        judge(checks_.enable_stop, tracked_.phase == Phase::done);
        judge(tracked_.pulse.stretched ? checks_.period_stretch : checks_.period, on_time);
        if (tracked_.pins_changed)
            checks_.pin_latching.judge(!tracked_.faulty);
        tracked_.active = false;
    }

    Checks &checks_;
    Tracked tracked_;
    bool previous_c_ = false;
    bool previous_a_ = false;
};

// what the stimulus reached, each bin a coverage failure until hit
struct Coverage {
    std::array<std::array<bool, stage_count>, 4> pin_change{};
    std::array<bool, stage_count> enable_drop{};
    std::array<bool, stage_count> reset{};
    std::array<std::array<bool, 2>, 3> period_near_pulse{};
    bool cathodic_zero = false;
    bool anodic_zero = false;
    bool cathodic_max = false;
    bool anodic_max = false;
    bool gap_max = false;
    bool period_max = false;
    bool restart = false;
    int unreached = 0;

    int missed() const {
        int count = unreached;
        for (auto &pin : pin_change)
            for (bool hit : pin)
                count += !hit;
        for (bool hit : enable_drop)
            count += !hit;
        for (bool hit : reset)
            count += !hit;
        for (auto &offset : period_near_pulse)
            for (bool hit : offset)
                count += !hit;
        for (bool hit : {cathodic_zero, anodic_zero, cathodic_max, anodic_max, gap_max, period_max, restart})
            count += !hit;
        return count;
    }

    static constexpr int bins = 4 * stage_count + 2 * stage_count + 3 * 2 + 7;
};

class Bench {
public:
    Bench() : context_(new VerilatedContext), dut_(new Vprastim_sequencer(context_.get())), rules_(checks_) {
        dut_->clk = 0;
        dut_->rst_n = 1;
        apply_pins();
        dut_->eval();
    }

    ~Bench() { dut_->final(); }

    Pins pins;
    bool recording = true;

    // one clock: pins and reset release in the low half, then the rising edge
    void cycle() {
        pins = pins.fitted();
        record_changes();
        dut_->clk = 0;
        if (release_pending_) {
            dut_->rst_n = 1;
            in_reset_ = false;
            release_pending_ = false;
        }
        apply_pins();
        dut_->eval();

        dut_->clk = 1;
        dut_->eval();
        ++edges_;
        sampled_ = pins;

        bool phase_c = dut_->phase_c;
        bool phase_a = dut_->phase_a;
        if (in_reset_) {
            checks_.reset.judge(!phase_c && !phase_a);
            return;
        }

        bool was_running = model_.running();
        model_.clock(pins);
        checks_.model.judge(phase_c == model_.phase_c() && phase_a == model_.phase_a());
        rules_.edge(edges_, pins, phase_c, phase_a);
        note_start(was_running);
        track_stage();
    }

    void run(long cycles) {
        for (long count = 0; count < cycles; ++count)
            cycle();
    }

    // asserted between edges: the outputs must fall before the next edge
    void assert_reset(bool low_half) {
        if (recording)
            coverage_.reset[static_cast<int>(model_.stage())] = true;
        if (low_half) {
            dut_->clk = 0;
            apply_pins();
            dut_->eval();
        }
        dut_->rst_n = 0;
        dut_->eval();
        checks_.reset.judge(!dut_->phase_c && !dut_->phase_a);
        in_reset_ = true;
        release_pending_ = false;
        model_.reset();
        rules_.reset();
        track_stage();
    }

    void release_reset() { release_pending_ = true; }

    void reset_for(long cycles, bool low_half = true) {
        assert_reset(low_half);
        run(cycles);
        release_reset();
    }

    // a stage that is not reached counts against the coverage
    void run_to(Stage stage, unsigned offset, long limit = 1000) {
        for (long count = 0; count < limit; ++count) {
            if (!in_reset_ && !release_pending_ && model_.stage() == stage && stage_cycles_ == offset)
                return;
            cycle();
        }
        ++coverage_.unreached;
    }

    // finishes what runs with enable low, so every pulse is judged
    void drain() {
        pins.enable = false;
        if (in_reset_)
            release_reset();
        run(2);
        for (long count = 0; count <= max_period + 2 && model_.running(); ++count)
            cycle();
        run(2);
    }

    int report() {
        rules_.finish();
        checks_.coverage.checked = Coverage::bins;
        checks_.coverage.failures = coverage_.missed();
        long total = 0;
        for (Check *check : checks_.all()) {
            // a check that judged nothing is undecided, never a pass
            if (check->checked == 0)
                check->failures = 1;
            std::printf("check %-16s failures %ld of %ld\n", check->name, check->failures, check->checked);
            total += check->failures;
        }
        std::printf("cycles %ld, pulses %ld, stretched %ld\n", edges_, pulses_, stretched_);
        std::printf("failures = %ld\n", total);
        return 0;
    }

private:
    void apply_pins() {
        dut_->enable = pins.enable;
        dut_->cathodic_width = pins.cathodic_width;
        dut_->anodic_width = pins.anodic_width;
        dut_->gap = pins.gap;
        dut_->period = pins.period;
    }

    void record_changes() {
        if (in_reset_ || !recording)
            return;
        int stage = static_cast<int>(model_.stage());
        if (pins.cathodic_width != sampled_.cathodic_width)
            coverage_.pin_change[0][stage] = true;
        if (pins.anodic_width != sampled_.anodic_width)
            coverage_.pin_change[1][stage] = true;
        if (pins.gap != sampled_.gap)
            coverage_.pin_change[2][stage] = true;
        if (pins.period != sampled_.period)
            coverage_.pin_change[3][stage] = true;
        if (!pins.enable && sampled_.enable)
            coverage_.enable_drop[stage] = true;
        if (pins.enable && pins.cathodic_width == 0 && pins.anodic_width != 0 && !model_.running())
            coverage_.cathodic_zero = true;
        if (pins.enable && pins.anodic_width == 0 && pins.cathodic_width != 0 && !model_.running())
            coverage_.anodic_zero = true;
    }

    void note_start(bool was_running) {
        if (!model_.running() || model_.position() != 0)
            return;
        ++pulses_;
        const Pulse &pulse = model_.pulse();
        if (pulse.stretched)
            ++stretched_;
        if (!recording)
            return;
        if (was_running)
            coverage_.restart = true;
        long offset = static_cast<long>(pins.period) - static_cast<long>(pulse.anodic_end);
        if (offset >= -1 && offset <= 1 && pins.gap <= 1)
            coverage_.period_near_pulse[offset + 1][pins.gap] = true;
        if (pins.cathodic_width == max_width)
            coverage_.cathodic_max = true;
        if (pins.anodic_width == max_width)
            coverage_.anodic_max = true;
        if (pins.gap == max_gap)
            coverage_.gap_max = true;
        if (pins.period == max_period)
            coverage_.period_max = true;
    }

    void track_stage() {
        Stage now = model_.stage();
        bool restarted = model_.running() && model_.position() == 0;
        if (now != last_stage_ || restarted)
            stage_cycles_ = 0;
        else
            ++stage_cycles_;
        last_stage_ = now;
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vprastim_sequencer> dut_;
    Checks checks_;
    RuleMonitor rules_;
    SequencerModel model_;
    Coverage coverage_;
    Pins sampled_;
    bool in_reset_ = false;
    bool release_pending_ = false;
    long edges_ = 0;
    long pulses_ = 0;
    long stretched_ = 0;
    Stage last_stage_ = Stage::idle;
    unsigned stage_cycles_ = 0;
};

Pins base_pins(bool enable) {
    Pins pins;
    pins.enable = enable;
    pins.cathodic_width = 5;
    pins.anodic_width = 4;
    pins.gap = 3;
    pins.period = 20;
    return pins;
}

// first, second and last cycle of each stage of the base pulse, and of an idle spell
std::vector<unsigned> offsets_in(Stage stage) {
    switch (stage) {
    case Stage::idle:
        return {0, 1, 2};
    case Stage::cathodic:
        return {0, 1, 4};
    case Stage::gap:
        return {0, 1, 2};
    case Stage::anodic:
        return {0, 1, 3};
    case Stage::rest:
        return {0, 1, 7};
    }
    return {};
}

const Stage every_stage[] = {Stage::idle, Stage::cathodic, Stage::gap, Stage::anodic, Stage::rest};

// a clean start of the base pulse, without touching the coverage
void start_clean(Bench &bench, bool enable) {
    bench.recording = false;
    bench.pins = base_pins(false);
    bench.reset_for(2);
    bench.run(3);
    bench.pins.enable = enable;
    bench.run(1);
    bench.recording = true;
}

// into the second pulse, or the idle spell after it (with enable kept high through a zero width)
void enter(Bench &bench, Stage stage, unsigned offset, bool keep_enable) {
    start_clean(bench, true);
    bench.run(21);
    if (stage == Stage::idle) {
        if (keep_enable)
            bench.pins.anodic_width = 0;
        else
            bench.pins.enable = false;
    }
    bench.run_to(stage, offset);
}

void change_pins_in_every_stage(Bench &bench) {
    for (Stage stage : every_stage) {
        for (unsigned offset : offsets_in(stage)) {
            for (int pin = 0; pin < 4; ++pin) {
                enter(bench, stage, offset, false);
                switch (pin) {
                case 0:
                    bench.pins.cathodic_width = 9;
                    break;
                case 1:
                    bench.pins.anodic_width = 1;
                    break;
                case 2:
                    bench.pins.gap = 0;
                    break;
                case 3:
                    bench.pins.period = 7;
                    break;
                }
                if (stage == Stage::idle) {
                    bench.run(1);
                    bench.pins.enable = true;
                }
                bench.run(60);

                // and back, so the pulse after the change starts from the new values
                bench.pins = base_pins(true);
                bench.run(60);
            }
        }
    }
}

void drop_enable_in_every_stage(Bench &bench) {
    for (Stage stage : every_stage) {
        for (unsigned offset : offsets_in(stage)) {
            for (long low_for : {1L, 3L, 30L}) {
                enter(bench, stage, offset, true);
                bench.pins.enable = false;
                bench.pins.anodic_width = 4;
                bench.run(low_for);
                bench.pins.enable = true;
                bench.run(50);
            }
        }
    }
}

void reset_in_every_stage(Bench &bench) {
    for (Stage stage : every_stage) {
        for (unsigned offset : offsets_in(stage)) {
            for (bool low_half : {true, false}) {
                for (long held : {1L, 3L}) {
                    enter(bench, stage, offset, false);
                    bench.reset_for(held, low_half);
                    bench.pins.enable = true;
                    bench.run(50);
                }
            }
        }
    }
}

// period one short of the pulse, equal to it and one longer, with gap 0 and 1
void period_around_pulse(Bench &bench) {
    const unsigned widths[][2] = {{1, 1}, {2, 3}, {5, 4}, {1, max_width}, {max_width, 1}, {max_width, max_width}};
    for (auto &width : widths) {
        for (unsigned gap : {0u, 1u, 2u}) {
            unsigned pulse = width[0] + std::max(gap, 1u) + width[1];
            for (int offset : {-1, 0, 1, 2}) {
                start_clean(bench, true);
                bench.pins.cathodic_width = width[0];
                bench.pins.anodic_width = width[1];
                bench.pins.gap = gap;
                bench.pins.period = pulse + offset;
                bench.run(3 * (pulse + 2) + 5);
            }
        }
    }
    for (unsigned period : {0u, 1u, 2u}) {
        start_clean(bench, true);
        bench.pins.period = period;
        bench.run(60);
    }
}

void zero_widths(Bench &bench) {
    const unsigned widths[][2] = {{0, 4}, {5, 0}, {0, 0}};
    for (auto &width : widths) {
        // from idle
        start_clean(bench, true);
        bench.pins.cathodic_width = width[0];
        bench.pins.anodic_width = width[1];
        bench.run(80);
        bench.pins = base_pins(true);
        bench.run(60);

        // set while a pulse runs, so no pulse follows it
        start_clean(bench, true);
        bench.run(25);
        bench.pins.cathodic_width = width[0];
        bench.pins.anodic_width = width[1];
        bench.run(80);
    }
}

void largest_values(Bench &bench) {
    start_clean(bench, true);
    bench.pins.cathodic_width = max_width;
    bench.pins.anodic_width = max_width;
    bench.pins.gap = max_gap;
    bench.pins.period = max_period;
    bench.run(2L * max_period + 10);

    for (unsigned period : {0u, 2301u, 2302u}) {
        bench.pins.period = period;
        bench.run(3L * 2303);
    }
}

unsigned pick(std::mt19937 &random, unsigned low, unsigned high) {
    return std::uniform_int_distribution<unsigned>(low, high)(random);
}

unsigned random_width(std::mt19937 &random) {
    unsigned choice = pick(random, 0, 99);
    if (choice < 6)
        return 0;
    if (choice < 10)
        return max_width - pick(random, 0, 2);
    if (choice < 50)
        return pick(random, 1, 4);
    return pick(random, 1, 40);
}

unsigned random_gap(std::mt19937 &random) {
    unsigned choice = pick(random, 0, 99);
    if (choice < 25)
        return pick(random, 0, 1);
    if (choice < 30)
        return max_gap - pick(random, 0, 1);
    return pick(random, 0, 12);
}

unsigned random_period(std::mt19937 &random, const Pins &pins) {
    unsigned pulse = pins.cathodic_width + std::max(pins.gap, 1u) + pins.anodic_width;
    unsigned choice = pick(random, 0, 999);
    if (choice < 5)
        return max_period - pick(random, 0, 1);
    if (choice < 400)
        return std::max(pulse + pick(random, 0, 4), 2u) - 2;
    if (choice < 450)
        return pick(random, 0, 3);
    return pick(random, 0, 200);
}

void random_sequences(Bench &bench) {
    std::mt19937 random(random_seed);
    start_clean(bench, true);
    for (long count = 0; count < random_cycles; ++count) {
        unsigned choice = pick(random, 0, 9999);
        Pins &pins = bench.pins;
        if (choice < 60) {
            pins.cathodic_width = random_width(random);
        } else if (choice < 120) {
            pins.anodic_width = random_width(random);
        } else if (choice < 180) {
            pins.gap = random_gap(random);
        } else if (choice < 260) {
            pins.period = random_period(random, pins);
        } else if (choice < 300) {
            pins.enable = !pins.enable;
        } else if (choice < 302) {
            bench.reset_for(pick(random, 1, 3), choice == 300);
            continue;
        }
        bench.cycle();
    }
}

} // namespace

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    Bench bench;

    // power-on
    bench.pins = base_pins(false);
    bench.reset_for(3);
    bench.run(5);

    change_pins_in_every_stage(bench);
    drop_enable_in_every_stage(bench);
    reset_in_every_stage(bench);
    period_around_pulse(bench);
    zero_widths(bench);
    largest_values(bench);
    random_sequences(bench);

    bench.drain();
    return bench.report();
}
