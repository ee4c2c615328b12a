* co-simulated sequencer with sleep on and wake_lead 0, which the sequencer stretches to 20 clocks
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_lead0.vvp"] delay=1n
.include sequencer_cosim.spice
