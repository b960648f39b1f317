# hantrim_cmp: charge of the reset switch

Without a dummy, the reset switch between G1 and D (pfet_01v8_lvt, W = 0.84 um, L = 0.35 um) put the threshold of the cmp bench at -5.5 nA at tt, more than 2 LSB. A dummy of half the switch's area still left -1.05 nA.

The reset edge is a few hundred ps, much faster than the replica's diode loop (about 5 ns), so the channel charge released while the switch is still conducting divides between G1 and D in the ratio of their capacitance. About 85 % of it stays on G1, not the half that a half-size dummy assumes.

The dummy is now W = 0.42 um and L = 0.6 um, tuned at tt. The threshold is +0.22 nA at tt, -0.39 nA at ss_cold and +0.53 nA at ff_hot.
