#pragma once

#include <algorithm>

struct Pins {
    bool enable = false;
    unsigned cathodic_width = 0;
    unsigned anodic_width = 0;
    unsigned gap = 0;
    unsigned period = 0;
    bool sleep_en = false;
    unsigned wake_lead = 0;

    // cut to the port widths, as the sequencer sees them
    Pins fitted() const {
        Pins pins = *this;
        pins.cathodic_width &= 0x3ff;
        pins.anodic_width &= 0x3ff;
        pins.gap &= 0xff;
        pins.period &= 0xffff;
        pins.wake_lead &= 0xff;
        return pins;
    }

    bool starts_pulse() const { return enable && cathodic_width != 0 && anodic_width != 0; }
    bool same_timing(const Pins &other) const {
        return cathodic_width == other.cathodic_width && anodic_width == other.anodic_width &&
               gap == other.gap && period == other.period && sleep_en == other.sleep_en &&
               wake_lead == other.wake_lead;
    }
};

enum class Stage { idle, lead, cathodic, gap, anodic, rest };
constexpr int stage_count = 6;
inline const char *stage_name(Stage stage) {
    static const char *names[] = {"idle", "lead", "cathodic", "gap", "anodic", "rest"};
    return names[static_cast<int>(stage)];
}

// pulse timing fixed at its start, in clock periods
struct Pulse {
    unsigned cathodic_start = 0;
    unsigned cathodic_end = 0;
    unsigned anodic_start = 0;
    unsigned anodic_end = 0;
    unsigned bound = 0;
    unsigned length = 0;
    bool sleep = false;
    bool stretched = false;

    static Pulse from(const Pins &pins) {
        Pulse pulse;
        unsigned dead_time = std::max(pins.gap, 1u);
        pulse.sleep = pins.sleep_en;
        pulse.cathodic_start = pins.sleep_en ? pins.wake_lead : 0;
        pulse.cathodic_end = pulse.cathodic_start + pins.cathodic_width;
        pulse.anodic_start = pulse.cathodic_end + dead_time;
        pulse.anodic_end = pulse.anodic_start + pins.anodic_width;
        pulse.bound = pulse.anodic_end + 1;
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
    }

    void clock(const Pins &pins) {
        if (running_)
            ++position_;
        if (!running_ || position_ == pulse_.length) {
            // a pulse without sleep has no lead, so it waits for wake to settle first
            bool settled = pins.wake_lead == 0 || (wake_ && awake_ + 1 >= pins.wake_lead);
            running_ = pins.starts_pulse() && (pins.sleep_en || settled);
            position_ = 0;
            if (running_)
                pulse_ = Pulse::from(pins);
        }

        bool held = running_ && position_ <= pulse_.anodic_end;
        bool wake = !pins.sleep_en || held;
        awake_ = (wake && wake_) ? std::min(awake_ + 1, awake_limit) : 0;
        wake_ = wake;
    }

    bool phase_c() const {
        return running_ && position_ >= pulse_.cathodic_start && position_ < pulse_.cathodic_end;
    }
    bool phase_a() const {
        return running_ && position_ >= pulse_.anodic_start && position_ < pulse_.anodic_end;
    }
    bool wake() const { return wake_; }

    Stage stage() const {
        if (!running_)
            return Stage::idle;
        if (position_ < pulse_.cathodic_start)
            return Stage::lead;
        if (position_ < pulse_.cathodic_end)
            return Stage::cathodic;
        if (position_ < pulse_.anodic_start)
            return Stage::gap;
        if (position_ < pulse_.anodic_end)
            return Stage::anodic;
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
};
