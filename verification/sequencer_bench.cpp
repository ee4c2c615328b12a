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
constexpr unsigned max_lead = 255;
constexpr unsigned max_short = 2047;
constexpr unsigned max_period = 65535;
constexpr unsigned base_period = 45;
constexpr long random_cycles = 4000000;
constexpr long compl_pulses = 4000;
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
    Check polarity{"polarity"};
    Check period{"period"};
    Check period_stretch{"period_stretch"};
    Check pin_latching{"pin_latching"};
    Check zero_width{"zero_width"};
    Check enable_stop{"enable_stop"};
    Check reset{"reset"};
    Check wake_rise{"wake_rise"};
    Check wake_hold{"wake_hold"};
    Check wake_fall{"wake_fall"};
    Check wake_awake{"wake_awake"};
    Check wake_reset{"wake_reset"};
    Check wake_settle{"wake_settle"};
    Check lead_minimum{"lead_minimum"};
    Check short_apart{"short_apart"};
    Check short_window{"short_window"};
    Check short_enable_stop{"short_enable_stop"};
    Check compliance_report{"compliance_report"};
    Check compliance_hold{"compliance_hold"};
    Check short_lost_reset{"short_lost_reset"};
    Check dac_apply{"dac_apply"};
    Check dac_hold{"dac_hold"};
    Check dac_decode{"dac_decode"};
    Check dac_lead{"dac_lead"};
    Check dac_zero{"dac_zero"};
    Check dac_reset{"dac_reset"};
    Check model{"model"};
    Check coverage{"coverage"};

    std::array<Check *, 32> all() {
        return {&cathodic_width, &gap_dead_time, &anodic_width, &no_overlap, &polarity, &period,
                &period_stretch, &pin_latching, &zero_width, &enable_stop, &reset, &wake_rise,
                &wake_hold, &wake_fall, &wake_awake, &wake_reset, &wake_settle, &lead_minimum,
                &short_apart, &short_window, &short_enable_stop, &compliance_report, &compliance_hold,
                &short_lost_reset, &dac_apply, &dac_hold, &dac_decode, &dac_lead, &dac_zero, &dac_reset,
                &model, &coverage};
    }
};

struct Outputs {
    bool phase_c = false;
    bool phase_a = false;
    bool wake = false;
    bool short_on = false;
    bool lost = false;
    bool sel = false;
    unsigned therm = 0;
    unsigned binary = 0;

    bool shows(const Code &code) const {
        return sel == code.select && therm == code.therm() && binary == code.binary();
    }
    bool same_code(const Outputs &other) const {
        return sel == other.sel && therm == other.therm && binary == other.binary;
    }
};

// rules judged on the outputs alone, against the pins seen at each pulse's start edge
class RuleMonitor {
public:
    explicit RuleMonitor(Checks &checks) : checks_(checks) {}

    // reports of a phase of one or two clocks whose compl at its end differed from the one before it
    std::array<std::array<bool, 2>, 2> narrow_report{};
    std::array<bool, 4> report_values{};

    void reset() {
        tracked_.active = false;
        closing_.valid = false;
        previous_ = Outputs();
        wake_rise_ = -1;
        first_edge_ = -1;
        report_due_ = -1;
        settle_code_changes();
        applied_ = Code();
    }

    void edge(long index, const Pins &pins, const Outputs &out) {
        if (first_edge_ < 0) {
            first_edge_ = index;
            idle_from_ = index;
        }
        history_[index % history_size] = {pins, out.wake, out};

        // dac_therm holds ones from bit 0 up and nothing above them
        checks_.dac_decode.judge(out.therm < 1u << 15 && (out.therm & (out.therm + 1)) == 0 && out.binary < 16);
        if (!out.same_code(previous_)) {
            ++code_changes_;
            last_code_change_ = index;
        }

        checks_.no_overlap.judge(!(out.phase_c && out.phase_a) && !(previous_.phase_c && out.phase_a) &&
                                 !(previous_.phase_a && out.phase_c));
        bool phase_now = out.phase_c || out.phase_a;
        bool phase_before = previous_.phase_c || previous_.phase_a;
        checks_.short_apart.judge(!(out.short_on && (phase_now || phase_before)) &&
                                  !(previous_.short_on && phase_now));
        report(index, out.lost);

        bool rise_c = out.phase_c && !previous_.phase_c;
        bool rise_a = out.phase_a && !previous_.phase_a;
        bool rise_w = out.wake && !previous_.wake;
        if (rise_w)
            wake_rise_ = index;
        if (!pins.sleep_en)
            checks_.wake_awake.judge(out.wake);

        if (tracked_.active) {
            long elapsed = index - tracked_.start;
            if (elapsed < tracked_.pulse.length && !pins.same_timing(tracked_.pins))
                tracked_.pins_changed = true;
            if (elapsed > 0 && elapsed < tracked_.pulse.length && !pins.enable)
                tracked_.enable_dropped = true;
            bool early = tracked_.phase == Phase::done ? (rise_c || rise_a)
                                                       : tracked_.phase != Phase::lead && rise_first(rise_c, rise_a);
            if (elapsed == tracked_.pulse.length) {
                close();
                expect_next(index, pins, rise_c, rise_a, rise_w);
                if (tracked_.active)
                    follow(index, pins, rise_c, rise_a, out);
            } else if (early) {
                close();
                judge_period(false);
                idle_from_ = tracked_.start + 1;
            } else {
                follow(index, pins, rise_c, rise_a, out);
            }
        }

        if (!tracked_.active)
            idle(index, pins, rise_c, rise_a, rise_w, out);

        previous_ = out;
    }

    // a pulse still open at the end was never judged
    void finish() {
        if (tracked_.active || closing_.valid)
            checks_.enable_stop.judge(false);
        if (report_due_ >= 0)
            checks_.compliance_report.judge(false);
        settle_code_changes();
    }

private:
    enum class Phase { lead, first, gap, second, done };

    struct Tracked {
        bool active = false;
        long start = 0;
        Pins pins;
        Pulse pulse;
        Phase phase = Phase::lead;
        unsigned first = 0;
        unsigned gap = 0;
        unsigned second = 0;
        unsigned after = 0;
        unsigned short_clocks = 0;
        bool first_compl = false;
        bool pins_changed = false;
        bool enable_dropped = false;
        bool faulty = false;
    };

    // a finished pulse whose period is judged when the next one starts or fails to
    struct Closing {
        bool valid = false;
        bool stretched = false;
        bool pins_changed = false;
        bool faulty = false;
    };

    struct Sample {
        Pins pins;
        bool wake = false;
        Outputs out;
    };

    static constexpr long history_size = 512;

    const Sample &at(long index) const { return history_[index % history_size]; }

    void judge(Check &check, bool good) {
        check.judge(good);
        if (!good)
            tracked_.faulty = true;
    }

    bool reversed() const { return tracked_.pins.anodic_first; }
    bool rise_first(bool rise_c, bool rise_a) const { return reversed() ? rise_a : rise_c; }
    bool first_of(const Outputs &out) const { return reversed() ? out.phase_a : out.phase_c; }
    bool second_of(const Outputs &out) const { return reversed() ? out.phase_c : out.phase_a; }
    Check &first_width_check() { return reversed() ? checks_.anodic_width : checks_.cathodic_width; }
    Check &second_width_check() { return reversed() ? checks_.cathodic_width : checks_.anodic_width; }

    // compliance_lost changes only two clocks after a second phase ends
    void report(long index, bool lost) {
        if (index == report_due_) {
            checks_.compliance_report.judge(lost == report_value_);
            report_due_ = -1;
        } else {
            checks_.compliance_hold.judge(lost == previous_.lost);
        }
    }

    // a phase of one or two clocks whose compl at its end differs from compl as it rose
    void note_narrow(int phase, long end, unsigned width) {
        long rise = end - static_cast<long>(width);
        if (width <= 2 && rise >= first_edge_ && at(rise).pins.compl_level != at(end).pins.compl_level)
            narrow_report[width - 1][phase] = true;
    }

    void schedule_report(long second_end) {
        bool second_value = at(second_end).pins.compl_level;
        report_due_ = second_end + 2;
        report_value_ = tracked_.first_compl || second_value;
        report_values[2 * tracked_.first_compl + second_value] = true;
        note_narrow(1, second_end, tracked_.pins.second_width());
    }

    // the code outputs change only on the start edge of a pulse that brings a new code or selection,
    // to the code of that edge's pins. Changes are judged when the pulse is found, up to a lead after
    // its start
    void track(long start, const Pins &pins, Phase phase) {
        tracked_ = Tracked();
        tracked_.active = true;
        tracked_.start = start;
        tracked_.pins = pins;
        tracked_.pulse = Pulse::from(pins, applied_);
        tracked_.phase = phase;

        bool before_ok = start == first_edge_ || at(start - 1).out.shows(applied_);
        checks_.dac_apply.judge(at(start).out.shows(Code::of(pins)) && before_ok);
        bool changed = tracked_.pulse.retune;
        checks_.dac_hold.judge(changed ? code_changes_ == 1 && last_code_change_ == start : code_changes_ == 0);
        code_changes_ = 0;
        applied_ = Code::of(pins);
    }

    // changes since the last pulse start that no pulse explains, where a single change at an edge
    // whose pins start a pulse is a lead that reset cut before its first phase
    void settle_code_changes() {
        if (code_changes_ != 0) {
            const Sample &change = at(last_code_change_);
            bool cut_lead = code_changes_ == 1 && change.pins.starts_pulse() &&
                            change.out.shows(Code::of(change.pins));
            checks_.dac_hold.judge(cut_lead);
        }
        code_changes_ = 0;
    }

    bool leading(const Pins &pins) const { return pins.sleep_en || Code::of(pins) != applied_; }

    void close() {
        judge(checks_.enable_stop, tracked_.phase == Phase::done);
        if (tracked_.enable_dropped && tracked_.phase == Phase::done)
            judge(checks_.short_enable_stop, tracked_.short_clocks == tracked_.pins.short_width);
        closing_.valid = true;
        closing_.stretched = tracked_.pulse.stretched;
        closing_.pins_changed = tracked_.pins_changed;
        closing_.faulty = tracked_.faulty;
        tracked_.active = false;
    }

    void judge_period(bool on_time) {
        if (!closing_.valid)
            return;
        (closing_.stretched ? checks_.period_stretch : checks_.period).judge(on_time);
        if (closing_.pins_changed)
            checks_.pin_latching.judge(!closing_.faulty && on_time);
        closing_.valid = false;
    }

    // at a period's end: the next pulse starts here if the pins ask for one and, without sleep,
    // wake has been high for the lead
    void expect_next(long index, const Pins &pins, bool rise_c, bool rise_a, bool rise_w) {
        bool settled = previous_.wake && wake_rise_ >= 0 && index - wake_rise_ >= static_cast<long>(pins.lead());
        if (pins.starts_pulse() && (leading(pins) || settled)) {
            track(index, pins, Phase::lead);
        } else {
            judge_period(!rise_c && !rise_a && !(rise_w && pins.sleep_en));
            idle_from_ = index + 1;
        }
    }

    // earliest edge whose pins explain a first phase of this polarity starting at index
    long find_start(long index, bool anodic) const {
        long low = std::max(idle_from_, index - static_cast<long>(max_lead));
        for (long start = low; start <= index; ++start) {
            const Pins &pins = at(start).pins;
            if (!pins.starts_pulse() || pins.anodic_first != anodic)
                continue;
            if (leading(pins) ? start + static_cast<long>(pins.lead()) == index : start == index)
                return start;
        }
        return -1;
    }

    // wake over the lead and at the first phase's start
    void begin_phase(long index, bool rise_c, bool rise_a, const Outputs &out) {
        long start = tracked_.start;
        bool held = true;
        for (long edge = start; edge <= index; ++edge)
            held = held && at(edge).wake;
        judge(checks_.wake_hold, held);
        bool low_before = start == first_edge_ || !at(start - 1).wake;
        if (tracked_.pulse.sleep && low_before)
            judge(checks_.wake_rise, wake_rise_ == start);
        judge(checks_.wake_settle,
              out.wake && wake_rise_ >= 0 && index - wake_rise_ >= static_cast<long>(tracked_.pins.lead()));
        judge(checks_.polarity, reversed() ? rise_a && !rise_c : rise_c && !rise_a);
        if (tracked_.pulse.retune)
            judge(checks_.dac_lead, index - start == static_cast<long>(tracked_.pins.lead()));
        tracked_.phase = Phase::first;
        tracked_.first = 1;
    }

    void idle(long index, const Pins &pins, bool rise_c, bool rise_a, bool rise_w, const Outputs &out) {
        if (rise_c || rise_a) {
            long start = find_start(index, rise_a && !rise_c);
            checks_.enable_stop.judge(start >= 0);
            if (start >= 0) {
                track(start, at(start).pins, Phase::first);
                for (long edge = start; edge <= index; ++edge)
                    if (!at(edge).pins.same_timing(tracked_.pins))
                        tracked_.pins_changed = true;
                begin_phase(index, rise_c, rise_a, out);
                return;
            }
        }

        checks_.short_window.judge(!out.short_on);
        bool zero = pins.cathodic_width == 0 || pins.anodic_width == 0;
        bool silent = pins.dac_select && pins.amplitude == 0;
        bool quiet = !out.phase_c && !out.phase_a && !(rise_w && pins.sleep_en);
        if (pins.enable && zero)
            checks_.zero_width.judge(quiet);
        else if (pins.enable && silent)
            checks_.dac_zero.judge(quiet && out.same_code(previous_));
        else if (out.phase_c && !rise_c)
            checks_.cathodic_width.judge(false);
        else if (out.phase_a && !rise_a)
            checks_.anodic_width.judge(false);
    }

    void follow(long index, const Pins &pins, bool rise_c, bool rise_a, const Outputs &out) {
        if (tracked_.phase != Phase::done)
            judge(checks_.short_apart, !out.short_on);

        switch (tracked_.phase) {
        case Phase::lead: {
            long elapsed = index - tracked_.start;
            long due = tracked_.pulse.first_start;
            bool rise = rise_first(rise_c, rise_a);
            if (!rise && elapsed < due) {
                if (second_of(out))
                    judge(second_width_check(), false);
                break;
            }
            bool on_time = rise && elapsed == due;
            judge_period(on_time);
            if (!on_time && tracked_.pulse.retune)
                judge(checks_.dac_lead, false);
            if (!on_time) {
                tracked_.active = false;
                idle_from_ = tracked_.start + 1;
                break;
            }
            begin_phase(index, rise_c, rise_a, out);
            break;
        }
        case Phase::first:
            if (first_of(out)) {
                ++tracked_.first;
                judge(checks_.wake_hold, out.wake);
                break;
            }
            judge(first_width_check(), tracked_.first == tracked_.pins.first_width());
            tracked_.first_compl = at(index).pins.compl_level;
            note_narrow(0, index, tracked_.pins.first_width());
            tracked_.phase = Phase::gap;
            [[fallthrough]];
        case Phase::gap:
            if (!second_of(out)) {
                ++tracked_.gap;
                judge(checks_.wake_hold, out.wake);
                break;
            }
            judge(checks_.gap_dead_time, tracked_.gap == std::max(tracked_.pins.gap, 1u));
            judge(checks_.polarity, !first_of(out));
            tracked_.phase = Phase::second;
            [[fallthrough]];
        case Phase::second:
            judge(checks_.wake_hold, out.wake);
            if (second_of(out)) {
                ++tracked_.second;
                break;
            }
            judge(second_width_check(), tracked_.second == tracked_.pins.second_width());
            schedule_report(index);
            tracked_.phase = Phase::done;
            break;
        case Phase::done:
            if (out.phase_c)
                judge(checks_.cathodic_width, false);
            if (out.phase_a)
                judge(checks_.anodic_width, false);
            if (++tracked_.after == 1)
                judge(checks_.wake_fall, out.wake == !pins.sleep_en);
            judge(checks_.short_window, out.short_on == (tracked_.after <= tracked_.pins.short_width));
            if (out.short_on)
                ++tracked_.short_clocks;
            break;
        }
    }

    Checks &checks_;
    Tracked tracked_;
    Closing closing_;
    std::array<Sample, history_size> history_{};
    Outputs previous_;
    long wake_rise_ = -1;
    long first_edge_ = -1;
    long idle_from_ = 0;
    long report_due_ = -1;
    bool report_value_ = false;
    Code applied_;
    long code_changes_ = 0;
    long last_code_change_ = -1;
};

// what the stimulus reached, each bin a coverage failure until hit
struct Coverage {
    static constexpr int pin_count = 10;
    static constexpr unsigned floor_leads[] = {0, 1, lead_floor - 1, lead_floor};

    std::array<std::array<bool, stage_count>, pin_count> pin_change{};
    std::array<bool, stage_count> enable_drop{};
    std::array<bool, stage_count> sleep_drop{};
    std::array<bool, stage_count> reset{};
    std::array<std::array<bool, 2>, 3> period_at_bound{};
    std::array<bool, 3> period_at_bound_short{};
    std::array<bool, 3> lead_ends{};
    std::array<std::array<bool, 2>, 4> floor_lead{};
    std::array<std::array<bool, 2>, 2> narrow_report{};
    std::array<bool, 4> report_values{};
    std::array<std::array<bool, 2>, 3> retune_lead{};
    std::array<bool, 3> retune_at_bound{};
    std::array<bool, 16> upper_code{};
    std::array<bool, 16> lower_code{};
    bool retune_select = false;
    bool code_kept = false;
    bool silent_idle = false;
    bool silent_running = false;
    bool reset_code = false;
    bool deferred_start = false;
    bool cathodic_zero = false;
    bool anodic_zero = false;
    bool cathodic_max = false;
    bool anodic_max = false;
    bool gap_max = false;
    bool period_max = false;
    bool short_max = false;
    bool short_one = false;
    bool reversed_short = false;
    bool reversed_plain = false;
    bool reset_short = false;
    bool reset_lost = false;
    bool restart = false;
    int unreached = 0;

    int missed() const {
        int count = unreached;
        for (auto &pin : pin_change)
            for (bool hit : pin)
                count += !hit;
        for (auto *stages : {&enable_drop, &sleep_drop, &reset})
            for (bool hit : *stages)
                count += !hit;
        for (auto *pairs : {&period_at_bound[0], &period_at_bound[1], &period_at_bound[2], &floor_lead[0],
                            &floor_lead[1], &floor_lead[2], &floor_lead[3], &narrow_report[0],
                            &narrow_report[1], &retune_lead[0], &retune_lead[1], &retune_lead[2]})
            for (bool hit : *pairs)
                count += !hit;
        for (bool hit : period_at_bound_short)
            count += !hit;
        for (bool hit : lead_ends)
            count += !hit;
        for (bool hit : report_values)
            count += !hit;
        for (auto *codes : {&upper_code, &lower_code})
            for (bool hit : *codes)
                count += !hit;
        for (bool hit : retune_at_bound)
            count += !hit;
        for (bool hit : {retune_select, code_kept, silent_idle, silent_running, reset_code})
            count += !hit;
        for (bool hit : {deferred_start, cathodic_zero, anodic_zero, cathodic_max, anodic_max, gap_max,
                         period_max, short_max, short_one, reversed_short, reversed_plain, reset_short,
                         reset_lost, restart})
            count += !hit;
        return count;
    }

    static constexpr int bins = pin_count * stage_count + 3 * stage_count + 12 * 2 + 3 + 3 + 4 + 14 + 2 * 16 + 3 + 5;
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

    // compl for the coming cycle: a pulse against the other level between two edges, and a flip
    // just after the edge, neither of which the edge may take
    bool compl_glitch = false;
    bool compl_flip_after = false;

    Outputs out;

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
        if (compl_glitch) {
            dut_->__SYM__compl = !pins.compl_level;
            dut_->eval();
            dut_->__SYM__compl = pins.compl_level;
            dut_->eval();
        }

        dut_->clk = 1;
        dut_->eval();
        if (compl_flip_after) {
            dut_->__SYM__compl = !pins.compl_level;
            dut_->eval();
        }
        compl_glitch = false;
        compl_flip_after = false;
        ++edges_;
        sampled_ = pins;

        read_outputs();
        if (in_reset_) {
            judge_reset();
            return;
        }

        bool was_running = model_.running();
        Code before = model_.code();
        model_.clock(pins);
        checks_.model.judge(out.phase_c == model_.phase_c() && out.phase_a == model_.phase_a() &&
                            out.wake == model_.wake() && out.short_on == model_.short_on() &&
                            out.lost == model_.compliance_lost() && out.shows(model_.code()));
        rules_.edge(edges_, pins, out);
        note_start(was_running, before);
        waiting_ = !model_.running() && pins.starts_pulse() && !pins.sleep_en;
        track_stage();
    }

    void run(long cycles) {
        for (long count = 0; count < cycles; ++count)
            cycle();
    }

    // asserted between edges: the outputs must fall before the next edge
    void assert_reset(bool low_half) {
        if (recording) {
            coverage_.reset[static_cast<int>(model_.stage())] = true;
            coverage_.reset_short = coverage_.reset_short || out.short_on;
            coverage_.reset_lost = coverage_.reset_lost || out.lost;
            coverage_.reset_code = coverage_.reset_code || (out.sel && out.therm != 0 && out.binary != 0);
        }
        if (low_half) {
            dut_->clk = 0;
            apply_pins();
            dut_->eval();
        }
        dut_->rst_n = 0;
        dut_->eval();
        read_outputs();
        judge_reset();
        in_reset_ = true;
        release_pending_ = false;
        waiting_ = false;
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

    // clocks from the next rise of wake to the next first phase, or -1 if either is missing
    long lead_after_wake(long limit) {
        long rise = -1;
        for (long count = 0; count < limit; ++count) {
            bool wake_before = out.wake;
            bool phase_before = out.phase_c || out.phase_a;
            cycle();
            if (out.wake && !wake_before)
                rise = edges_;
            if (rise >= 0 && (out.phase_c || out.phase_a) && !phase_before)
                return edges_ - rise;
        }
        return -1;
    }

    void judge_lead(bool good) { checks_.lead_minimum.judge(good); }

    void note_floor_lead(unsigned lead, bool sleep) {
        for (int index = 0; index < 4; ++index)
            if (Coverage::floor_leads[index] == lead)
                coverage_.floor_lead[index][sleep] = true;
    }

    // finishes what runs with enable low, so every pulse is judged
    void drain() {
        pins.enable = false;
        if (in_reset_)
            release_reset();
        run(2);
        for (long count = 0; count <= max_period + 2 && model_.running(); ++count)
            cycle();
        run(3);
    }

    int report() {
        rules_.finish();
        coverage_.narrow_report = rules_.narrow_report;
        coverage_.report_values = rules_.report_values;
        checks_.coverage.checked = Coverage::bins;
        checks_.coverage.failures = coverage_.missed();
        long total = 0;
        for (Check *check : checks_.all()) {
            // a check that judged nothing is undecided, never a pass
            if (check->checked == 0)
                check->failures = 1;
            std::printf("check %-18s failures %ld of %ld\n", check->name, check->failures, check->checked);
            total += check->failures;
        }
        std::printf("cycles %ld, pulses %ld, stretched %ld, with sleep %ld, anodic first %ld, with recovery %ld\n",
                    edges_, pulses_, stretched_, sleeping_, reversed_, recovering_);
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
        dut_->anodic_first = pins.anodic_first;
        dut_->sleep_en = pins.sleep_en;
        dut_->wake_lead = pins.wake_lead;
        dut_->short_width = pins.short_width;
        dut_->__SYM__compl = pins.compl_level;
        dut_->dac_select = pins.dac_select;
        dut_->amplitude = pins.amplitude;
    }

    void read_outputs() {
        out.phase_c = dut_->phase_c;
        out.phase_a = dut_->phase_a;
        out.wake = dut_->wake;
        out.short_on = dut_->__SYM__short;
        out.lost = dut_->compliance_lost;
        out.sel = dut_->sel;
        out.therm = dut_->dac_therm;
        out.binary = dut_->dac_bin;
    }

    void judge_reset() {
        checks_.reset.judge(!out.phase_c && !out.phase_a);
        checks_.wake_reset.judge(!out.wake);
        checks_.short_lost_reset.judge(!out.short_on && !out.lost);
        checks_.dac_reset.judge(!out.sel && out.therm == 0 && out.binary == 0);
    }

    void record_changes() {
        if (in_reset_ || !recording)
            return;
        int stage = static_cast<int>(model_.stage());
        const bool changed[Coverage::pin_count] = {
            pins.cathodic_width != sampled_.cathodic_width, pins.anodic_width != sampled_.anodic_width,
            pins.gap != sampled_.gap, pins.period != sampled_.period, pins.sleep_en != sampled_.sleep_en,
            pins.wake_lead != sampled_.wake_lead, pins.anodic_first != sampled_.anodic_first,
            pins.short_width != sampled_.short_width, pins.amplitude != sampled_.amplitude,
            pins.dac_select != sampled_.dac_select};
        for (int pin = 0; pin < Coverage::pin_count; ++pin)
            if (changed[pin])
                coverage_.pin_change[pin][stage] = true;
        if (!pins.enable && sampled_.enable)
            coverage_.enable_drop[stage] = true;
        if (!pins.sleep_en && sampled_.sleep_en)
            coverage_.sleep_drop[stage] = true;
        if (pins.enable && pins.cathodic_width == 0 && pins.anodic_width != 0 && !model_.running())
            coverage_.cathodic_zero = true;
        if (pins.enable && pins.anodic_width == 0 && pins.cathodic_width != 0 && !model_.running())
            coverage_.anodic_zero = true;
        if (pins.enable && pins.cathodic_width != 0 && pins.anodic_width != 0 && pins.dac_select &&
            pins.amplitude == 0)
            (model_.running() ? coverage_.silent_running : coverage_.silent_idle) = true;
    }

    void note_start(bool was_running, const Code &before) {
        if (!model_.running() || model_.position() != 0)
            return;
        ++pulses_;
        const Pulse &pulse = model_.pulse();
        if (pulse.stretched)
            ++stretched_;
        if (pulse.sleep)
            ++sleeping_;
        if (pulse.reversed)
            ++reversed_;
        if (pins.short_width != 0)
            ++recovering_;
        if (!recording)
            return;
        if (was_running)
            coverage_.restart = true;
        long offset = static_cast<long>(pins.period) - static_cast<long>(pulse.bound);
        if (offset >= -1 && offset <= 1) {
            coverage_.period_at_bound[offset + 1][pulse.sleep] = true;
            if (pins.short_width != 0)
                coverage_.period_at_bound_short[offset + 1] = true;
        }
        if (pulse.sleep && pins.wake_lead == 0)
            coverage_.lead_ends[0] = true;
        if (pulse.sleep && pins.wake_lead == 1)
            coverage_.lead_ends[1] = true;
        if (pulse.sleep && pins.wake_lead == max_lead)
            coverage_.lead_ends[2] = true;
        if (!pulse.sleep && waiting_ && pins.wake_lead > 1)
            coverage_.deferred_start = true;
        if (pins.cathodic_width == max_width)
            coverage_.cathodic_max = true;
        if (pins.anodic_width == max_width)
            coverage_.anodic_max = true;
        if (pins.gap == max_gap)
            coverage_.gap_max = true;
        if (pins.period == max_period)
            coverage_.period_max = true;
        if (pins.short_width == max_short)
            coverage_.short_max = true;
        if (pins.short_width == 1)
            coverage_.short_one = true;
        if (pulse.reversed && pins.short_width != 0)
            coverage_.reversed_short = true;
        if (pulse.reversed && pins.short_width == 0)
            coverage_.reversed_plain = true;

        const Code &code = model_.code();
        coverage_.upper_code[code.amplitude >> 4] = true;
        coverage_.lower_code[code.amplitude & 0xf] = true;
        if (pulse.retune) {
            int floor_class = pins.wake_lead < lead_floor ? 0 : pins.wake_lead == lead_floor ? 1 : 2;
            coverage_.retune_lead[floor_class][pulse.sleep] = true;
            if (!pulse.sleep && offset >= -1 && offset <= 1)
                coverage_.retune_at_bound[offset + 1] = true;
            if (code.select != before.select)
                coverage_.retune_select = true;
        }
        if (!pulse.retune && !pulse.sleep && code.select)
            coverage_.code_kept = true;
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
    bool waiting_ = false;
    long edges_ = 0;
    long pulses_ = 0;
    long stretched_ = 0;
    long sleeping_ = 0;
    long reversed_ = 0;
    long recovering_ = 0;
    Stage last_stage_ = Stage::idle;
    unsigned stage_cycles_ = 0;
};

// lead 22 with sleep, so that wake_lead sets it rather than the floor of 20
Pins base_pins(bool enable, bool sleep = true, unsigned lead = 22) {
    Pins pins;
    pins.enable = enable;
    pins.cathodic_width = 5;
    pins.anodic_width = 4;
    pins.gap = 3;
    pins.period = base_period;
    pins.sleep_en = sleep;
    pins.wake_lead = lead;
    pins.short_width = 3;
    return pins;
}

// the stretch bound of a pulse that keeps the applied code, or of one that brings a new code
unsigned bound_of(const Pins &pins, bool retune = false) {
    Code applied = Code::of(pins);
    if (retune)
        applied.amplitude ^= 1;
    return Pulse::from(pins, applied).bound;
}

// first, second and last cycle of each stage of the base pulse, and of an idle spell
std::vector<unsigned> offsets_in(Stage stage) {
    switch (stage) {
    case Stage::idle:
        return {0, 1, 2};
    case Stage::lead:
        return {0, 1, 21};
    case Stage::first:
        return {0, 1, 4};
    case Stage::gap:
        return {0, 1, 2};
    case Stage::second:
        return {0, 1, 3};
    case Stage::recovery:
        return {0, 1, 2};
    case Stage::rest:
        return {0, 1, 4};
    }
    return {};
}

const Stage every_stage[] = {Stage::idle,   Stage::lead,     Stage::first, Stage::gap,
                             Stage::second, Stage::recovery, Stage::rest};

// a clean start of the base pulse, without touching the coverage
void start_clean(Bench &bench, bool enable, bool sleep = true, unsigned lead = 22) {
    bench.recording = false;
    bench.pins = base_pins(false, sleep, lead);
    bench.reset_for(2);
    bench.run(3);
    bench.pins.enable = enable;
    bench.run(1);
    bench.recording = true;
}

// into the second pulse, or the idle spell after it (with enable kept high through a zero width)
void enter(Bench &bench, Stage stage, unsigned offset, bool keep_enable, bool sleep = true) {
    start_clean(bench, true, sleep);
    bench.run(base_period + 1);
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
            for (int pin = 0; pin < Coverage::pin_count; ++pin) {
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
                case 4:
                    bench.pins.sleep_en = false;
                    break;
                case 5:
                    bench.pins.wake_lead = 7;
                    break;
                case 6:
                    bench.pins.anodic_first = true;
                    break;
                case 7:
                    bench.pins.short_width = 9;
                    break;
                case 8:
                    bench.pins.amplitude = 125;
                    break;
                case 9:
                    bench.pins.dac_select = true;
                    bench.pins.amplitude = 25;
                    break;
                }
                if (stage == Stage::idle) {
                    bench.run(1);
                    bench.pins.enable = true;
                }
                bench.run(3 * base_period);

                // and back, so the pulse after the change starts from the new values
                bench.pins = base_pins(true);
                bench.run(3 * base_period);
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
                bench.run(2 * base_period);
            }
        }
    }
}

// compl high, so that compliance_lost is set when reset comes
void reset_in_every_stage(Bench &bench) {
    for (Stage stage : every_stage) {
        for (unsigned offset : offsets_in(stage)) {
            for (bool low_half : {true, false}) {
                for (long held : {1L, 3L}) {
                    enter(bench, stage, offset, false);
                    bench.pins.compl_level = true;
                    bench.run_to(stage, offset, 2 * base_period);
                    bench.reset_for(held, low_half);
                    bench.pins.enable = true;
                    bench.pins.compl_level = false;
                    bench.run(2 * base_period);
                }
            }
        }
    }
}

// sleep_en flipped for a while in every stage, from either setting; a pulse without sleep has no lead
void toggle_sleep_in_every_stage(Bench &bench) {
    for (bool sleep : {true, false}) {
        for (Stage stage : every_stage) {
            if (stage == Stage::lead && !sleep)
                continue;
            for (unsigned offset : offsets_in(stage)) {
                for (long held : {1L, 3L, 30L}) {
                    enter(bench, stage, offset, false, sleep);
                    bench.pins.sleep_en = !sleep;
                    if (stage == Stage::idle)
                        bench.pins.enable = true;
                    bench.run(held);
                    bench.pins.sleep_en = sleep;
                    bench.run(3 * base_period);
                }
            }
        }
    }
}

// wake_lead at its ends, with sleep and without, and a rise of wake shortly before a period's end
void wake_leads(Bench &bench) {
    for (unsigned lead : {0u, 1u, 2u, 19u, 20u, 21u, 30u, max_lead - 1, max_lead}) {
        for (bool sleep : {true, false}) {
            start_clean(bench, true, sleep, lead);
            long span = bound_of(bench.pins) + 2;
            bench.run(3 * span);

            if (sleep) {
                bench.run_to(Stage::rest, 0, 2 * span);
                bench.pins.sleep_en = false;
                bench.run(3 * span);
            } else {
                bench.pins.enable = false;
                bench.run(span);
                bench.pins.sleep_en = true;
                bench.run(5);
                bench.pins.sleep_en = false;
                bench.pins.enable = true;
                bench.run(3 * span);
            }
            bench.pins.enable = false;
            bench.run(2 * span);
        }
    }
}

// the lead measured from each rise of wake to the first phase: at reset release and after a fall of
// sleep_en without sleep, and before every pulse with it
void minimum_leads(Bench &bench) {
    for (unsigned lead : Coverage::floor_leads) {
        for (bool sleep : {true, false}) {
            for (bool reversed : {false, true}) {
                unsigned expected = std::max(lead, lead_floor);
                bench.pins = base_pins(true, sleep, lead);
                bench.pins.anodic_first = reversed;
                bench.pins.period = bound_of(bench.pins) + 6;
                bench.reset_for(2);
                for (int pulse = 0; pulse < (sleep ? 3 : 1); ++pulse)
                    bench.judge_lead(bench.lead_after_wake(400) == expected);
                bench.note_floor_lead(lead, sleep);

                if (!sleep) {
                    bench.pins.enable = false;
                    bench.pins.sleep_en = true;
                    bench.run(2 * base_period);
                    bench.pins.sleep_en = false;
                    bench.pins.enable = true;
                    bench.judge_lead(bench.lead_after_wake(400) == expected);
                }
                bench.run(2 * base_period);
            }
        }
    }
}

// period one short of the stretch bound, equal to it and longer, with gap 0, 1 and 2
void period_around_pulse(Bench &bench) {
    const unsigned widths[][2] = {{1, 1}, {2, 3}, {5, 4}, {1, max_width}, {max_width, 1}, {max_width, max_width}};
    const std::pair<bool, unsigned> modes[] = {{false, 0}, {false, 30}, {true, 0}, {true, 1}, {true, 30}};
    for (auto &mode : modes) {
        for (auto &width : widths) {
            bool narrow = width[0] < max_width && width[1] < max_width;
            for (unsigned gap : {0u, 1u, 2u}) {
                for (unsigned recovery : {0u, 1u, 7u}) {
                    for (bool reversed : {false, true}) {
                        if (!narrow && (recovery == 1 || reversed))
                            continue;
                        for (int offset : {-1, 0, 1, 2}) {
                            start_clean(bench, true, mode.first, mode.second);
                            bench.pins.cathodic_width = width[0];
                            bench.pins.anodic_width = width[1];
                            bench.pins.gap = gap;
                            bench.pins.short_width = recovery;
                            bench.pins.anodic_first = reversed;
                            unsigned bound = bound_of(bench.pins);
                            bench.pins.period = bound + offset;
                            bench.run(3 * (bound + 2) + 5);
                        }
                    }
                }
            }
        }
    }
    for (unsigned period : {0u, 1u, 2u}) {
        start_clean(bench, true);
        bench.pins.period = period;
        bench.run(3 * base_period);
    }
}

// recovery windows of every length class in both polarities, and enable dropped before and inside
// a window, which must still run to its end
void recovery_windows(Bench &bench) {
    for (bool reversed : {false, true}) {
        for (bool sleep : {true, false}) {
            for (unsigned recovery : {0u, 1u, 2u, 40u, 300u, max_short - 1, max_short}) {
                start_clean(bench, true, sleep);
                bench.pins.anodic_first = reversed;
                bench.pins.short_width = recovery;
                unsigned bound = bound_of(bench.pins);
                bench.pins.period = bound + 3;
                bench.run(3L * (bound + 2));

                for (Stage stage : {Stage::second, Stage::rest, Stage::recovery}) {
                    if (stage == Stage::recovery && recovery == 0)
                        continue;
                    bench.pins.enable = true;
                    bench.run_to(stage, 0, 3L * (bound + 2));
                    if (stage == Stage::recovery)
                        bench.run(recovery / 2);
                    bench.pins.enable = false;
                    bench.run(bound + 5);
                }
            }
        }
    }
}

// short phases in both polarities with compl drawn at random for every clock, pulsed between edges
// and flipped just after them
void compliance_reports(Bench &bench) {
    std::mt19937 random(random_seed + 1);
    auto coin = [&random](unsigned percent) { return std::uniform_int_distribution<unsigned>(0, 99)(random) < percent; };
    start_clean(bench, true);
    for (long pulse = 0; pulse < compl_pulses; ++pulse) {
        Pins &pins = bench.pins;
        pins.cathodic_width = 1 + pulse % 3;
        pins.anodic_width = 1 + (pulse / 3) % 3;
        pins.gap = (pulse / 9) % 3;
        pins.anodic_first = (pulse / 27) % 2;
        pins.sleep_en = (pulse / 54) % 4 != 0;
        pins.short_width = (pulse / 216) % 2 ? 2 : 0;
        pins.wake_lead = 0;
        pins.period = 0;
        long span = Pulse::from(pins, Code::of(pins)).length;
        for (long clock = 0; clock < span; ++clock) {
            pins.compl_level = coin(50);
            bench.compl_glitch = coin(30);
            bench.compl_flip_after = coin(30);
            bench.cycle();
        }
    }
    bench.pins.compl_level = false;
    bench.pins.enable = false;
    bench.run(3 * base_period);
}

void zero_widths(Bench &bench) {
    const unsigned widths[][2] = {{0, 4}, {5, 0}, {0, 0}};
    for (auto &width : widths) {
        // from idle
        start_clean(bench, true);
        bench.pins.cathodic_width = width[0];
        bench.pins.anodic_width = width[1];
        bench.run(4 * base_period);
        bench.pins = base_pins(true);
        bench.run(3 * base_period);

        // set while a pulse runs, so no pulse follows it
        start_clean(bench, true);
        bench.run(base_period + 5);
        bench.pins.cathodic_width = width[0];
        bench.pins.anodic_width = width[1];
        bench.run(4 * base_period);
    }
}

void largest_values(Bench &bench) {
    for (bool sleep : {true, false}) {
        start_clean(bench, true, sleep, max_lead);
        bench.pins.cathodic_width = max_width;
        bench.pins.anodic_width = max_width;
        bench.pins.gap = max_gap;
        bench.pins.short_width = max_short;
        bench.pins.period = max_period;
        bench.run(2L * max_period + 10);

        unsigned bound = bound_of(bench.pins);
        for (unsigned period : {0u, bound, bound + 1}) {
            bench.pins.period = period;
            bench.run(3L * (bound + 2));
        }
    }
}

// codes and selections applied with sleep and without, with wake_lead below, at and above the floor
void dac_codes(Bench &bench) {
    for (bool sleep : {true, false}) {
        for (unsigned lead : {0u, 19u, 20u, 21u, 30u}) {
            start_clean(bench, true, sleep, lead);
            long span = bound_of(bench.pins, true) + 2;
            bench.pins.period = span + 3;
            bench.run(2 * span);

            const std::pair<bool, unsigned> codes[] = {{true, 125}, {true, 125}, {true, 25},  {false, 25},
                                                       {true, 255}, {true, 16},  {false, 0}};
            for (auto &code : codes) {
                bench.pins.dac_select = code.first;
                bench.pins.amplitude = code.second;
                bench.run(3 * span);
            }

            // no pulse while the DAC is selected at code 0, from idle and from a running pulse
            bench.pins.dac_select = true;
            bench.pins.amplitude = 0;
            bench.run(3 * span);
            bench.pins.amplitude = 250;
            bench.run(3 * span);
            bench.run_to(Stage::first, 0, 2 * span);
            bench.pins.amplitude = 0;
            bench.run(3 * span);

            // reset with a code applied, and the code changed while reset is held
            bench.pins.amplitude = 125;
            bench.run(2 * span);
            bench.run_to(Stage::rest, 1, 2 * span);
            bench.assert_reset(true);
            bench.pins.amplitude = 90;
            bench.run(2);
            bench.release_reset();
            bench.run(3 * span);
            bench.pins.enable = false;
            bench.run(2 * span);
        }
    }
}

// a pulse with a new code and without sleep, its period one short of its stretch bound, equal to it
// and longer, then the same with the code changed in every pulse
void retune_around_bound(Bench &bench) {
    for (bool every_pulse : {false, true}) {
        for (int offset : {-1, 0, 1, 2}) {
            start_clean(bench, true, false, 22);
            bench.pins.short_width = every_pulse ? 0 : 5;
            unsigned bound = bound_of(bench.pins, true);
            bench.pins.period = bound + offset;
            bench.pins.dac_select = true;
            for (unsigned pulse = 0; pulse < 4; ++pulse) {
                bench.pins.amplitude = (every_pulse || pulse == 0) ? 40 + 70 * pulse : 40;
                bench.run(1);
                bench.run_to(Stage::gap, 0, 3 * (bound + 2));
            }
            bench.run(3 * (bound + 2));
        }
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

unsigned random_lead(std::mt19937 &random) {
    unsigned choice = pick(random, 0, 99);
    if (choice < 15)
        return pick(random, 0, 1);
    if (choice < 20)
        return max_lead - pick(random, 0, 1);
    if (choice < 35)
        return pick(random, lead_floor - 2, lead_floor + 2);
    if (choice < 70)
        return pick(random, 0, 8);
    return pick(random, 0, 40);
}

unsigned random_short(std::mt19937 &random) {
    unsigned choice = pick(random, 0, 99);
    if (choice < 40)
        return 0;
    if (choice < 70)
        return pick(random, 1, 4);
    if (choice < 97)
        return pick(random, 1, 60);
    return max_short - pick(random, 0, 300);
}

unsigned random_period(std::mt19937 &random, const Pins &pins) {
    unsigned bound = bound_of(pins);
    unsigned choice = pick(random, 0, 999);
    if (choice < 5)
        return max_period - pick(random, 0, 1);
    if (choice < 400)
        return std::max(bound + pick(random, 0, 4), 2u) - 2;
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
        } else if (choice < 320) {
            pins.sleep_en = !pins.sleep_en;
        } else if (choice < 340) {
            pins.wake_lead = random_lead(random);
        } else if (choice < 342) {
            bench.reset_for(pick(random, 1, 3), choice == 340);
            continue;
        } else if (choice < 362) {
            pins.anodic_first = !pins.anodic_first;
        } else if (choice < 392) {
            pins.short_width = random_short(random);
        } else if (choice < 402) {
            pins.amplitude = pick(random, 0, 9) == 0 ? 0 : pick(random, 1, 255);
        } else if (choice < 406) {
            pins.dac_select = !pins.dac_select;
        } else if (choice < 1000) {
            pins.compl_level = !pins.compl_level;
        } else if (choice < 1200) {
            bench.compl_glitch = true;
        } else if (choice < 1400) {
            bench.compl_flip_after = true;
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
    toggle_sleep_in_every_stage(bench);
    wake_leads(bench);
    minimum_leads(bench);
    period_around_pulse(bench);
    recovery_windows(bench);
    compliance_reports(bench);
    zero_widths(bench);
    largest_values(bench);
    dac_codes(bench);
    retune_around_bound(bench);
    random_sequences(bench);

    bench.drain();
    return bench.report();
}
