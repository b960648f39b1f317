# hantrim_cmp: leakage with CAL low

The first version cut the replica leg with an NMOS footer under the VBN sink, parked X at VDDI and used a complementary lvt auto-zero switch. In the cmp bench at ff_hot the block drew 0.59 uA with CAL low. The lvt PMOS of the auto-zero switch leaked 0.34 uA across the 1.9 V between X and Y, and the lvt reset switch leaked 0.15 uA from D, which the replica held at VDDR, into G1. Into G1 that current is also an error in normal mode of several LSB. A minimum-length pfet_01v8 in the output inverter leaked another 89 nA.

The leg is now cut by a standard-Vt PMOS header above the replica, so the sink pulls D to VSSA and the reset switch sees its gate 0.4 V above its source. The auto-zero switch is a single lvt NMOS that stays closed while CAL is low, with X and Y both parked at VSSA, and the inverter has its own header. Every logic gate uses L = 0.5 um. Parking X at VDDI through the inverter was also tried and left a slow subthreshold charging tail of about 1 nA in the transient. The off current is now 0.04 nA at tt and 0.12 nA at ff_hot.
