# Source follower input pair in triode

The first cut of vref_follower had a systematic offset of -22.6 mV at tt and -45.3 mV at ff_hot (operating-point deck of the reference alone, kept outside the repository). Its input pair had 0.07 V across it at tt.

The NMOS pair sits at VH - 0.2 V with its body on vss, so body effect lifts its Vgs to about 1.67 V. The mirror loads (w=8 l=8) needed 1.56 V of Vsg, and the output PMOS (w=48 l=8), which has only 0.2 V across it, needed 1.8 V. Its gate therefore pulled the pair's drain down to the pair's source.

The loads became w=40 l=4 with 23 kohm of degeneration and the output device w=100 l=1, which stays saturated at 0.2 V. The pair now has 0.4 V across it at ss_cold, and the systematic offset is 0.29 mV at tt, 0.31 mV at ss_cold and 0.29 mV at ff_hot (reference_check at each corner).
