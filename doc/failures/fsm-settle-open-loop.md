# Calibration opened the loop before it had settled

The sequencer first raised CAL as soon as READY was seen and held it through the 16 settle clocks. The hold capacitor then captured G2 in the middle of the start-up transient, and in the wake bench at tt VREF sank to 0.5 V during the search and READY was lost. The loop now stays closed for the 16 settle clocks, and CAL rises for a four-clock PREP phase (inputs to VCM, comparator in reset) before the first bit.
