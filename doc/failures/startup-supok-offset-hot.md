# Supply-good trip moved 20 mV early at ff_hot

## Symptom

The detect bench printed supok_up_v of 1.543 V at tt and ss_cold but 1.524 V at ff_hot, with the same divider and the same stand-in VBG.

## Cause

The second stage of the supply-good comparator is a pfet_01v8_lvt common-source device loaded by a 30 nA sink. At W = 2 um, L = 1 um it carried more than the sink with its gate only 60 mV below VDDA at 110 C. O2 therefore switched while the first stage was still far from balance, which is an input offset of about 20 mV at TS.

## Fix

The second-stage device was resized to W = 0.42 um, L = 2 um, which puts it at the same current density as the mirror load (W = 1 um, L = 4 um, 60 nA against 30 nA). It now switches when O reaches the mirror's own gate voltage, that is at balance. The three corners then printed rising thresholds within 4 mV of each other.
