* co-simulated sequencer with sleep on, the anodic phase first and a 100-clock recovery window after the second phase
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_anodic.vvp"] delay=1n
.include sequencer_cosim.spice
