# Trim DAC reference swamped the first stage at start-up

## Symptom

The trim DAC reference was first VBG forced across 2 MOhm of res_high_po by a small OTA, so that the step would stay flat over temperature. In the wake bench at tt the start-up overshoot (VBG near 1.6 V) drove the OTA output far down, the DAC units carried several times their 2.2 nA, and the fixed half-scale current on D1 exceeded the starved input device. D1 rose to VDDA, the cascode cut off, G2 went to the rail and the core fell back to the dead state.

## Cause

The OTA's output current had no bound, and the overshoot put its input far from balance. Nothing tied the DAC current to the tail that it must stay below.

## Fix

The reference was first taken from one VBN bias unit, which made the step PTAT (72 uV at -20 C and 90 uV at 110 C at tt). Once the start-up floor bounded the overshoot (startup-clamp-release.md), the flat reference came back in a different form. A current conveyor in hantrim_bias holds RT at VBG across Rdac (1.05 MOhm of res_high_po). It is a pair of nfet_01v8_lvt devices with one VBN unit as its tail, and its output is a 2:1 copy of the VBG side. VBR can therefore never carry more than two VBN units, which is the op-amp's tail, at any point of the start-up. The DAC unit is a 1/544 share of VBR.

The conveyor has a loop gain near 20, so RT sits 12 to 21 mV from VBG over the corners. The offset bench at tt on commit 2744492 gives a step of 75.4, 75.6 and 75.4 uV at -20, 27 and 110 C.

A DC operating point at code 63 and -20 C can converge to a second, collapsed solution (VBG near 0.68 V), because the conveyor's output falls more slowly than the tail when the core current collapses. A transient started from that point returns to the normal state (VREF 1.129 V) within 40 us, so it is not a stable state. The offset bench gives nodesets for RT, PG and VBR.
