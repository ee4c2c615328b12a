* co-simulated sequencer with sleep on and a 1500-clock recovery window after the second phase
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_period.vvp"] delay=1n
.include sequencer_cosim.spice
