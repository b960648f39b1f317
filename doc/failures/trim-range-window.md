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

## Reference that follows the pair's gm

The reference of hantrim_bias was replaced by a quarter-scale copy of the first stage (hantrim_dacref). One pair unit a side (nfet_01v8_lvt, 10 um by 10 um) runs on half a VBN unit, which is a quarter of the op-amp's tail, behind narrow copies of the NMOS cascodes and one lvt mirror unit a side. A res_high_po divider from VBG puts DV, about 5.1 mV at tt, between its gates, at a common mode a little under VCM. A loop drives IDAC until sixteen DAC units cancel DV in the copy. The input-referred step is then DV/64, and the pair's inversion level drops out because the copy runs at the pair's current density. The step still follows VBG, which moves by up to 8 % between codes 0 and 63 in the offset bench.

Each attempt below was run in the offset bench (`signoff sim signoff/hantrim.toml offset --corner tt,ss_cold,ff_hot`), leaves extracted, and is recorded beside this note.

| Attempt | Change | Step, least to most | Range, least | Record |
|---------|--------|---------------------|--------------|--------|
| 4 | copy reference, taps near VCM, DAC units of 0.42 um by 20 um | 74.5 to 103.0 uV | 4.69 mV | trim-range-window/attempt-4.md |
| 5 | taps 60 mV lower, 200 us transient fallback in the offset bench, DV scaled | 78.84 to 79.89 uV | 5.005 mV | trim-range-window/attempt-5.md |
| 6 | DAC units of 0.42 um by 8 um, IDAC driver sized so that G1R settles at the copy's mirror diode, DV scaled | 78.56 to 79.77 uV | 5.009 mV | trim-range-window/attempt-6.md |

## Outcome

With attempt 6 trim_range holds at tt, ss_cold and ff_hot (5.009 to 5.025 mV), and trim_step and trim_step_temperature hold with a largest step of 79.77 uV (ff_hot, 110 C). The margin is about 0.2 % at ss_cold and 0.3 % at ff_hot. At tt and at ss_cold the step at 110 C lies under the window (78.85 and 78.56 uV), which no row judges, so a part at those corners and that temperature would reach 4.95 to 4.97 mV. The earlier outcome, with trim_range out of reach, stands for the flat-step reference of attempts 1 to 3.

