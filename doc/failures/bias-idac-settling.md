# DAC reference node settled too slowly after the start-up change

## Symptom

With the start-up floor in place, the wake bench at tt calibrated to code 0 and VREF drifted to 1.268 V. During the search IDAC was still near 1.65 V against about 1.33 V settled, so the DAC carried almost nothing and every decision went the same way.

## Cause

IDAC carries the gates of all 127 DAC units and of the reference diode, about 1.4 pF in effect, and it was pulled down by only 58 nA. It slewed at about 40 mV/us. In the first build the hard G2 pull-down had driven the bias legs to many times their current during start-up, which pulled IDAC down quickly but also let the DAC outgrow the tail. With G2 held near its working point, the slew showed.

## Fix

The reference current into the IDAC diode was raised four times, with four bias units in series on VBR instead of sixteen on VBN, and the diode was made 136 DAC units instead of 34, so the unit current is unchanged. By the gate count the slew is about 2.5 times faster (an estimate, not measured), and the wake bench at tt calibrates to code 29 as before.

## Open

The wake by EN still searches before IDAC has settled. In power-down IDAC is pulled to VDDA, and after EN it slews at about 70 mV/us. In the enwake bench at tt it moved from 1.47 to 1.35 V during the search (final 1.335 V), the search ended at code 23 against 29 in the wake bench, and VREF settled at 1.2186 V against 1.2068 V (probe of the enwake run, schematic). The same run at ss_cold with EN low for 2 us gave 1.2558 V. A larger reference current with a larger diode, or an IDAC held near its working level by a bounded current until DONE, would close it.
