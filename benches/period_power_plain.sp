period_power_plain: one whole 2 ms period at 500 Hz with the nominal pulse and sleep on, no recovery window
.include sequencer.spice
.include period_power.spice
.end
