* co-simulated sequencer with sleep_en low, so wake stays high from the first clock after reset
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_awake.vvp"] delay=1n
.include sequencer_cosim.spice
