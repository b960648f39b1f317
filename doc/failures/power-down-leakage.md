# Power-down current above the macro's own budget

## 1. Failure

The specification's power_down row allows 200 nA at ff_hot (110 C, 1.98 V). The macro's own budget is 50 nA, held by the project row power_down_aim. The powerdown bench gave 122 nA in the CI run of 0d2c83e, and 141.8 nA once the faded start-up floor was built, because its lift devices leak at ff_hot.

## 2. Where the current goes

The powerdown decks that `signoff sim signoff/hantrim.toml powerdown --corner ff_hot` wrote were rerun in ngspice with a zero-volt source in the VDDA pin of each block, and in a few inner supplies, averaged from 35 to 40 us (leaves extracted). The first table removes one group of devices at a time from the deck of f98c3f9 plus the header of the copies.

| Devices removed | Power-down current |
|-----------------|--------------------|
| none | 102.6 nA |
| the eight MP_OUT units | 45.7 nA |
| the five lvt devices of the old DAC reference | 76.6 nA |
| the DAC units and the IDAC diode | 94.8 nA |

The seven trim and CAL inverters of the op-amp and the enable inverter of the bias block took 0.2 nA between them, so drawing them at L = 0.5 um changed almost nothing. The lvt devices at zero gate drive carry the current, and MP_OUT is the largest of them.

## 3. Attempts

The table below gives each change on the powerdown bench at ff_hot, leaves extracted. Attempts 2 and 3 were made on a scratch copy of the deck of the merged circuits.

| Attempt | Change | Power-down current |
|---------|--------|--------------------|
| 1 | a standard-Vt header opened by EN low on each MP_OUT unit and on the VBN, VBC and VCM copies (one header unit at the same current for each), the DAC reference behind its own header, inverters at L = 0.5 um (circuits of this commit) | 63.4 nA |
| 2 | as 1, with a standard-Vt switch under the floor multiplier's diode and the two sinks of the start-up replica | 62.4 nA |
| 3 | as 1, with FADE held at VDDA in power-down instead of VSSA | 58.6 nA |

After attempt 1, 25.9 nA flows in hantrim_opamp, of which 23.7 nA in the trim DAC's lvt units (gate at VDDA, drain pulled down through the steering pair), and 36.7 nA in hantrim_bias, of which 32.2 nA passes the G2 pull-up into G2. From G2, 30.8 nA flows through the start-up tie XMtie into KR, which then sits at VDDA, and back through the five lvt replica units into RS and the multiplier. Attempt 2 showed that the sinks are not the path, and attempt 3 that XMtie leaks nearly as much with its gate at VDDA. A standard-Vt tie or switch in that path is off at ss_cold, where G2 sits near 0.9 V during the start-up.

## 4. Status

power_down_aim stays missed at 63.4 nA and stands in signoff/pending. The specification's row of 200 nA is met. The next step is a switch in the replica's source, matched in MP_OUT's header, or DAC units whose drains are not pulled down in power-down.
