* co-simulated sequencer with sleep on, wake_lead 30 and no recovery window, so wake rises 30 us before each pulse
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_pulse.vvp"] delay=1n
.include sequencer_cosim.spice
