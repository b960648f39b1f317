# Model bench: the macro's operating point at ss_cold

## 1. Failure

The first model bench read the transistor VREF at the codes 0, 32, 63 and the searched code from an `.op` of the whole macro. At ss_cold the model row missed by 2.1 mV at code 31, where the macro gave VREF 0.5 mV below its value at code 32 although VBG was 0.14 mV above it. The runs were `signoff sim signoff/hantrim.toml model --corner ss_cold` on the working tree ahead of commit 74641d6, leaves extracted.

## 2. Cause

The `.op` of the whole macro at ss_cold needs gmin and source stepping, and its log shows both failing before a solution is accepted. The accepted solution moved with the tolerance. At code 31 VREF was 1.19904 V with the default reltol, 1.19912 V at 1e-4 and 1.20137 V at 1e-5, and only the last holds VREF at 0.97222 of VBG, which the resistive divider must give. At reltol 1e-6 the codes 32 and 63 landed on other solutions (VREF 1.19229 and 1.18744 V, with a supply gain of 105 mV/V), so a tighter tolerance did not help either.

## 3. Fix

core.sp settles the macro in one transient instead. Each condition (code 0, 32, 63, the searched code, +/- 0.5 mV at the taps and VDDA +/- 50 mV) is held for 20 us and read over its last microsecond, and the bench fails if VREF still moves more than 20 uV within that microsecond. With 8 us segments it moved up to 146 uV, so 20 us are used. At ss_cold code 31 then reads 1.20137 V, and the model row holds at 0.33 mV. The pnp and resistor decks run single blocks at fixed levels, converge without stepping and keep their `.op` with reltol 1e-6.
