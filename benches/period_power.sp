period_power: one whole 2 ms period at 500 Hz with the nominal pulse, sleep on and a 1.5 ms recovery window
.include sequencer_period.spice
.include period_power.spice
.end
