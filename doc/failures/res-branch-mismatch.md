# Rb1 against Rb2 above its budget line

The mismatch budget gives Rb1 against Rb2 0.06 % sigma. The res_ratio bench of signoff/hantrim_res.toml holds VBG, X and Z at their working levels and compares the two Rb strings by their voltages and currents. Over its 30 fixed-seed samples at tt it gives a sigma of 0.077 % on the extracted array and 0.067 % on the schematic. Each Rb is 33 units of W = 2.85 um and L = 25 um, so the figure points to about 0.3 % sigma a unit in the kit's model, above what the budget assumed. The same run gives Ra1 against Ra2, through the taps, 0.044 % and the whole branches 0.056 %.

The layout cannot move the figure, because the mismatch is drawn per unit and extraction adds only capacitance. A smaller sigma needs wider or more units in Rb, which changes the core's currents and tap levels, or a new split of the 6 mV budget at VREF. The row stays pending with this figure.
