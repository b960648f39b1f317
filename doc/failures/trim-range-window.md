# Trim step and range leave no window

## Symptom

The trim_step row allows at most 80 uV a step, and trim_range asks for at least 5.0 mV from code 0 to code 63. Six bits give 63 steps, so both rows hold only for a step between 79.4 and 80 uV, a window of 0.8 %, at every corner and temperature.

## Cause

With the flat-step reference of hantrim_bias, the step no longer moves with temperature at a given corner (75.4 to 75.6 uV at tt from -20 to 110 C). It still moves with process, from 74.1 uV at ss_cold to 78.0 uV at ff_hot, a spread of 5 %, and the first sizing read up to 79.8 uV at ff_hot. The step is the DAC unit current over the pair's transconductance. The unit current follows VBG over Rdac, and the tail follows the core's PTAT current over the core resistors, so the resistor corner largely cancels. The pair's gm over its current does not. At ff_hot each side of the pair carries 1.67 uA against 1.09 uA at ss_cold, and moves towards moderate inversion, so its gm rises less than its current. The conveyor that holds RT at VBG adds up to 1.7 % between corners. No sizing of Rdac can fit a 5 % spread into a 0.8 % window.

## Attempts

Each attempt was run in the offset bench on the schematic, at tt, ss_cold and ff_hot, each at -20 C and 110 C, and is recorded beside this note.

| Attempt | Change | Step, least to most | Range, least | Record |
|---------|--------|---------------------|--------------|--------|
| 1 | Rdac 1.37 MOhm, VBR at the VBN diode current | 59.2 uV (tt, 27 C) | 3.73 mV | trim-range-window/attempt-1.md |
| 2 | Rdac 0.98 MOhm, step centred on the window at tt | 78.9 to 84.8 uV | 4.97 mV | trim-range-window/attempt-2.md |
| 3 | Rdac 1.05 MOhm, largest step just under 80 uV | 74.1 to 78.0 uV | 4.67 mV | trim-range-window/attempt-3.md |

## Outcome

The design keeps attempt 3, because trim_step bounds the quantisation that the tc and spread budgets hold. trim_range stays unmet, from 4.67 mV at ss_cold to its best figure of 4.91 mV at ff_hot and 110 C, and is listed as out of reach. The range is 4.7 sigma of the op-amp offset budget of 0.5 mV instead of 5 sigma. A seventh bit, or a smaller offset budget, would close it.
