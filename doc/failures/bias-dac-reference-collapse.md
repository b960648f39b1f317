# Trim DAC reference swamped the first stage at start-up

The trim DAC reference was first VBG forced across 2 MOhm of res_high_po by a small OTA, so that the step would stay flat over temperature. In the wake bench at tt the start-up overshoot (VBG near 1.6 V) drove the OTA output far down, the DAC units carried several times their 2.2 nA, and the fixed half-scale current on D1 exceeded the starved input device. D1 rose to VDDA, the cascode cut off, G2 went to the rail and the core fell back to the dead state. The reference now comes from one VBN bias unit, so every DAC current scales with the tail and can never outgrow it. The step is then PTAT in the input, which the tc bench must account for; the flat-step reference is listed as open in signoff/pending.
