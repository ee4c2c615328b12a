* co-simulated sequencer with sleep on, wake_lead 30 and a 300-clock recovery window after the second phase
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_small_cdl.vvp"] delay=1n
.include sequencer_cosim.spice
