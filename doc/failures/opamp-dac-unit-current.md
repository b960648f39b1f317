# Trim DAC unit current above the W/L estimate

The 0.42 um by 20 um DAC unit carried about 4.7 times the current expected from its W/L ratio to the reference device, because narrow lvt devices have a lower threshold. The offset bench at tt showed a step of 373 uV in the input. The reference device width was set from the measured step instead (offset bench, figure lsb_uv).
