# Comparator decisions kicked the op-amp's tail bias

The cmp bench was rebuilt to drive the comparator through the real first stage, with the core, bias and start-up as transistors and the input offset placed at the pair through the INN-side VCM feed. On a quiet supply at tt (schematic) it then read -1 step high: the decision flipped between -1 and -3 steps below the closed loop's balance instead of within one step of it. The calibrated wake at tt agreed, ending at code 29 where the offset bench puts the balance near code 32, about 6 mV high at VREF.

Probing one decision at -1 step showed G1, the replica drain D, VBN, the tail and both pair inputs ringing together with a period near 200 ns. The replica's and the gain stage's VBN sinks have their drains on D and Y, which swing by up to 1.7 V in every decision. Through their gate-drain capacitance this moved VBN, which also biases the op-amp's tail and the DAC reference, by 3 to 5 mV. A few mV on VBN changes the weak-inversion tail current by several percent. The cascode side of the first stage followed at once while the mirror, whose diode node carries about 4.6 pF of gate, lagged by about 170 ns, so tens of nA reached G1, ten times one step.

The comparator's two sinks now take VBN through 1 MOhm of res_high_po and 1 pF of MIM capacitance to VSSA inside hantrim_cmp. The same probe then shows VBN within 0.2 mV and the tail within 0.2 mV during a decision. The cmp bench at tt reads +1 step high and -1 step low, also at every ripple phase with 150 mV at 10 MHz (`signoff sim signoff/hantrim.toml cmp --corner tt`, schematic), and the wake at tt ends at code 31 with VREF at 1.2029 V (`signoff sim signoff/hantrim.toml wake --corner tt`, schematic).

A local diode for the sinks, fed by a copy of one VBN unit, was also tried. It met the quiet rows but left the threshold at -0.97 step at tt and drew 5.2 uA during CAL against 2.2 uA, so the RC filter was kept. With the filter the cmp bench gives a quiet threshold of -0.41, -0.72 and -0.72 step at tt, ss_cold and ff_hot, and reads +1 and -1 step right at all three corners on a quiet supply (`signoff sim signoff/hantrim.toml cmp --corner CORNER`, schematic comparator and op-amp, extracted core leaves). Under ripple, ss_cold still misreads at some phases, which doc/failures/cmp-ripple-first-stage-charge.md traces to the first stage.
