# Input switches wired with gate and source exchanged

The first op-amp netlist gave VBG = 0 V and 69 uA at the operating point. The four input switches had been written as drain, source, gate, so CAL drove the taps and the taps drove the gates. The pin order was corrected to drain, gate, source, body. Found with the offset bench at tt.
