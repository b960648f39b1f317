# pnp array mismatch above its budget line

The mismatch budget gives Q1 and Q2 together 0.07 mV sigma of the emitter-voltage difference (0.13 % of VT ln 8 at 27 C). The pnp_ratio bench of signoff/hantrim_pnp.toml forces 3 uA into E1 and E2 and compares the difference with VT ln 8. Over its 30 fixed-seed samples at tt it gives a sigma of 0.144 % (0.079 mV) on the extracted array and 0.134 % (0.072 mV) on the schematic, which draws the same per-unit mismatch in another device order. The nominal difference is 54.49 mV against 53.79 mV, an error of +1.31 %, which the resistor ratio already absorbs.

The layout cannot move this figure, because the kit models the mismatch per unit and extraction adds only capacitance. The array is fixed at one unit against eight, so a smaller sigma needs more units on each side or a new split of the 6 mV budget at VREF. The 0.079 mV line gives about 0.83 mV at VREF in place of 0.74 mV, and the budget total stays near 3.6 mV. The row stays pending with this figure.
