#pragma once

#include <algorithm>

constexpr unsigned lead_floor = 20;

struct Pins {
    bool enable = false;
    unsigned cathodic_width = 0;
    unsigned anodic_width = 0;
    unsigned gap = 0;
    unsigned period = 0;
    bool anodic_first = false;
    bool sleep_en = false;
    unsigned wake_lead = 0;
    unsigned short_width = 0;
    bool dac_select = false;
    unsigned amplitude = 0;

    // the level of compl at the rising edge
    bool compl_level = false;

    // cut to the port widths, as the sequencer sees them
    Pins fitted() const {
        Pins pins = *this;
        pins.cathodic_width &= 0x3ff;
        pins.anodic_width &= 0x3ff;
        pins.gap &= 0xff;
        pins.period &= 0xffff;
        pins.wake_lead &= 0xff;
        pins.short_width &= 0x7ff;
        pins.amplitude &= 0xff;
        return pins;
    }

    bool starts_pulse() const {
        return enable && cathodic_width != 0 && anodic_width != 0 && !(dac_select && amplitude == 0);
    }
    bool same_timing(const Pins &other) const {
        return cathodic_width == other.cathodic_width && anodic_width == other.anodic_width &&
               gap == other.gap && period == other.period && anodic_first == other.anodic_first &&
               sleep_en == other.sleep_en && wake_lead == other.wake_lead && short_width == other.short_width &&
               dac_select == other.dac_select && amplitude == other.amplitude;
    }
    unsigned lead() const { return std::max(wake_lead, lead_floor); }
    unsigned first_width() const { return anodic_first ? anodic_width : cathodic_width; }
    unsigned second_width() const { return anodic_first ? cathodic_width : anodic_width; }
};

enum class Stage { idle, lead, first, gap, second, recovery, rest };
constexpr int stage_count = 7;
inline const char *stage_name(Stage stage) {
    static const char *names[] = {"idle", "lead", "first", "gap", "second", "recovery", "rest"};
    return names[static_cast<int>(stage)];
}

// the DAC code and selection as applied to the outputs
struct Code {
    bool select = false;
    unsigned amplitude = 0;

    static Code of(const Pins &pins) { return {pins.dac_select, pins.amplitude}; }
    bool operator==(const Code &other) const { return select == other.select && amplitude == other.amplitude; }
    bool operator!=(const Code &other) const { return !(*this == other); }

    // segment k is on while the upper four bits exceed k
    unsigned therm() const {
        unsigned segments = 0;
        for (unsigned segment = 0; segment < 15; ++segment)
            if (amplitude >> 4 > segment)
                segments |= 1u << segment;
        return segments;
    }
    unsigned binary() const { return amplitude & 0xf; }
};

// pulse timing fixed at its start, in clock periods
struct Pulse {
    unsigned first_start = 0;
    unsigned first_end = 0;
    unsigned second_start = 0;
    unsigned second_end = 0;
    unsigned short_start = 0;
    unsigned short_end = 0;
    unsigned bound = 0;
    unsigned length = 0;
    bool reversed = false;
    bool sleep = false;
    bool retune = false;
    bool stretched = false;

    // a pulse that brings a new code or selection has a lead with sleep_en low too
    static Pulse from(const Pins &pins, const Code &applied) {
        Pulse pulse;
        unsigned dead_time = std::max(pins.gap, 1u);
        pulse.reversed = pins.anodic_first;
        pulse.sleep = pins.sleep_en;
        pulse.retune = Code::of(pins) != applied;
        pulse.first_start = pins.sleep_en || pulse.retune ? pins.lead() : 0;
        pulse.first_end = pulse.first_start + pins.first_width();
        pulse.second_start = pulse.first_end + dead_time;
        pulse.second_end = pulse.second_start + pins.second_width();
        pulse.short_start = pulse.second_end + 1;
        pulse.short_end = pulse.short_start + pins.short_width;
        pulse.bound = pulse.short_end;
        pulse.stretched = pins.period <= pulse.bound;
        pulse.length = pulse.stretched ? pulse.bound + 1 : pins.period;
        return pulse;
    }
};

// cycle-level reference: a pulse is a schedule of clock periods counted from its start edge
class SequencerModel {
public:
    static constexpr unsigned awake_limit = 255;

    void reset() {
        running_ = false;
        position_ = 0;
        wake_ = false;
        awake_ = 0;
        sampled_[0] = sampled_[1] = false;
        first_kept_ = false;
        lost_ = false;
        code_ = Code();
    }

    void clock(const Pins &pins) {
        // compl as sampled two edges ago, the synchroniser's output before this edge
        bool synchronised = sampled_[1];
        sampled_[1] = sampled_[0];
        sampled_[0] = pins.compl_level;

        if (running_) {
            ++position_;

            // each phase's compl is the one sampled at the edge that ended it
            if (position_ == pulse_.first_end + 2)
                first_kept_ = synchronised;
            if (position_ == pulse_.second_end + 2)
                lost_ = first_kept_ || synchronised;
        }

        if (!running_ || position_ == pulse_.length) {
            // a pulse without sleep or a new code has no lead, so it waits for wake to settle first
            bool settled = wake_ && awake_ + 1 >= pins.lead();
            bool retune = Code::of(pins) != code_;
            running_ = pins.starts_pulse() && (pins.sleep_en || retune || settled);
            position_ = 0;
            if (running_) {
                pulse_ = Pulse::from(pins, code_);
                code_ = Code::of(pins);
            }
        }

        bool held = running_ && position_ <= pulse_.second_end;
        bool wake = !pins.sleep_en || held;
        awake_ = (wake && wake_) ? std::min(awake_ + 1, awake_limit) : 0;
        wake_ = wake;
    }

    bool first() const {
        return running_ && position_ >= pulse_.first_start && position_ < pulse_.first_end;
    }
    bool second() const {
        return running_ && position_ >= pulse_.second_start && position_ < pulse_.second_end;
    }
    bool phase_c() const { return pulse_.reversed ? second() : first(); }
    bool phase_a() const { return pulse_.reversed ? first() : second(); }
    bool wake() const { return wake_; }
    bool short_on() const {
        return running_ && position_ >= pulse_.short_start && position_ < pulse_.short_end;
    }
    bool compliance_lost() const { return lost_; }
    const Code &code() const { return code_; }

    Stage stage() const {
        if (!running_)
            return Stage::idle;
        if (position_ < pulse_.first_start)
            return Stage::lead;
        if (position_ < pulse_.first_end)
            return Stage::first;
        if (position_ < pulse_.second_start)
            return Stage::gap;
        if (position_ < pulse_.second_end)
            return Stage::second;
        if (position_ >= pulse_.short_start && position_ < pulse_.short_end)
            return Stage::recovery;
        return Stage::rest;
    }

    bool running() const { return running_; }
    unsigned position() const { return position_; }
    const Pulse &pulse() const { return pulse_; }

private:
    bool running_ = false;
    unsigned position_ = 0;
    Pulse pulse_;
    bool wake_ = false;
    unsigned awake_ = 0;
    bool sampled_[2] = {false, false};
    bool first_kept_ = false;
    bool lost_ = false;
    Code code_;
};
