# hantrim_cmp: auto-zero too slow at ss_cold

With standard-Vt devices in the auto-zeroed inverter, the threshold at ss_cold depended on the bit and on what came before it. A threshold search on the cmp bench gave -0.57 nA in the third bit and +0.06 nA in the sixth, and +0.07 nA in the third bit when RST_CMP did not stay high before the first bit. At tt the two bits agreed.

At ss_cold the sum of the two thresholds exceeds the filtered supply, so the inverter ran at about 40 nA at its trip point. Its auto-zero loop, which has to charge about 65 fF at X and Y, then needed longer than the 125 ns reset clock, and each bit started from what the previous ones left.

The inverter's NMOS is now an nfet_01v8_lvt of the same size. It runs at about 90 nA at ss_cold and the third and sixth bits agree (-0.39 nA). The price is about 1 uA through the inverter at ff_hot, which drops its filtered supply by 160 mV.
