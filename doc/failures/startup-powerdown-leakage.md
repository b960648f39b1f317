# Start-up block leaked 258 nA in power-down

## Symptom

The detect bench at ff_hot printed ipd_na = 258 with EN low, against the block's budget of 20 nA.

## Cause

Two kinds of device carried the leakage. The supply switches, hysteresis switches and output inverters were drawn at L = 0.15 um, and at 110 C on the fast corner their off-current with the full 1.98 V across them came to about 240 nA. With those lengthened, 15 nA remained in the supply-good second stage. Its pfet_01v8_lvt load (W = 2, L = 1) sees Vsg = 0 in power-down, because O is parked at VDDA, and its drain is held at ground by the O2 clamp, so the lvt off-current flowed straight through.

## Fix

Every switch and logic device now has L of at least 0.5 um, and the chain switch and the copy switch have L = 1 um. A pfet_01v8 switch gated by ENB is placed in series with the lvt second-stage device, so the standard-Vt switch blocks the lvt leakage. The same bench at ff_hot then printed ipd_na = 0.18.
