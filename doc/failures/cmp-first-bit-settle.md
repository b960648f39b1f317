# hantrim_cmp: first decision after CAL rises

The replica's filter settles with a time constant of a few hundred ns after CAL rises, and the inverter's filter with 270 ns. A threshold search on the cmp bench for the first bit, with RST_CMP high from the rise of CAL until that bit's integration, gave the thresholds in the table below. A first bit that starts one clock after CAL has its threshold moved by about 1 LSB at ss_cold.

| CAL high before the first integration | tt | ss_cold | ff_hot |
|---|---|---|---|
| 250 ns | -1.37 nA | -2.26 nA | -0.60 nA |
| 625 ns (the four PREP clocks of hantrim_cal) | -0.29 nA | -1.00 nA | +0.15 nA |
| 2.125 us | +0.22 nA | -0.34 nA | +0.53 nA |
| settled, third bit | +0.22 nA | -0.39 nA | +0.53 nA |

A PREP phase of 16 clocks keeps the first decision within 0.05 nA of the settled threshold at every corner, and the present four clocks leave it 0.6 nA (0.25 LSB) off at ss_cold. RST_CMP must stay high through that wait. With RST_CMP low, G1 integrates the input for the whole wait and the first bit inherits that excursion (+1.37 nA at ff_hot after 2 us). The cmp bench waits 16 clocks with RST_CMP high before its first bit.
