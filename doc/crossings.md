# Hantrim crossing runs

The corners of signoff/hantrim.toml move process, supply, temperature and the passives together: slow, cold and at 1.62 V, or fast, hot and at 1.98 V. The crossings below pair the other ends of the specification's ranges, and run the passives against the transistors. Each block's shortest bench is run once at every crossing, outside CI, from the configuration sweeps/hantrim_crossings.toml with `make crossings`. That configuration holds only these corners and includes nothing locked. Its rows repeat the specification's and the project's limits for the benches that it runs, unchanged.

## 1. Crossing corners

The five crossing corners are listed below. The fifth is the specification's own case of fast and hot at low supply. Its case of slow and cold is the ss_cold corner, which CI runs.

| Corner | Transistors | Resistors and capacitors | VDDA and VDDD | Temperature |
|--------------|----|------|--------|--------|
| ss_hot_low   | ss | high | 1.62 V | 110 C  |
| ff_cold_high | ff | low  | 1.98 V | -20 C  |
| ss_rc_low    | ss | low  | 1.80 V | 27 C   |
| ff_rc_high   | ff | high | 1.80 V | 27 C   |
| ff_hot_low   | ff | low  | 1.62 V | 110 C  |

## 2. Blocks and benches

Each block is exercised by the shortest bench that runs it on transistors, as listed below. As in signoff/hantrim.toml, hantrim_pnp, hantrim_res and hantrim_pair are simulated as extracted from their layouts. The stb and startup benches run at both values of their row's parameter (1 pF and 10 pF, a 5 us and a 1 ms ramp).

| Block | Bench | Rows judged |
|-------|-------|-------------|
| reference loop (hantrim_opamp with the core) | stb | stability |
| supply rejection of the whole analog macro at code 32 | psrr | psrr |
| balanced inputs (hantrim_res, hantrim_pnp, hantrim_pair) | balance | balance_vd |
| trim DAC (hantrim_opamp, IDAC of hantrim_bias) | offset | trim_step, trim_range |
| comparator (hantrim_cmp) | cmp | cmp_plus_1lsb, cmp_minus_1lsb and their ripple rows |
| detectors (hantrim_startup) | detect | supok_threshold, detector_refire |
| start-up (hantrim_startup, hantrim_bias, core) | startup | startup |
| power-down (hantrim_bias and every leg) | powerdown | power_down |
| whole macro with the FSM in d_cosim | wake | function, wake_time, valid_after_settling, valid_time |

The cosim bench is not run, because it checks the FSM against a stand-in comparator and no analog corner bears on it.

## 3. Results

The figures below come from one run of `make crossings` (`signoff sim -j 2 --out build/signoff/hantrim_crossings sweeps/hantrim_crossings.toml stb psrr balance offset cmp detect startup powerdown wake --corner ss_hot_low,ff_cold_high,ss_rc_low,ff_rc_high,ff_hot_low`) on commit 7edd16f, whose circuits, benches and configurations are those of 3f83ddc. hantrim_pnp, hantrim_res and hantrim_pair were extracted from their layouts and the other blocks simulated from their schematics. It ended with exit status 1, because rows were missed. The figures are read from build/signoff/hantrim_crossings/spec/values.csv and signoff's output of that run. A figure marked (missed) is outside its row's limit.

| Row | Figure | Limit | ss_hot_low | ff_cold_high | ss_rc_low | ff_rc_high | ff_hot_low |
|-----|--------|-------|-----------|--------------|-----------|------------|------------|
| function | wake.vref_v | 1.176 to 1.224 V | 1.2011 V | 1.1977 V | 1.2032 V | 1.2008 V | 1.2016 V |
| wake_time | wake.wake_us | at most 25 us | 20.1 us | 15.1 us | 16.2 us | 16.2 us | 18.8 us |
| valid_after_settling | wake.valid_err_mv | at most 1 mV | 0.064 mV | 0.008 mV | 0.027 mV | 0.035 mV | 0.114 mV |
| valid_time | wake.valid_us | at most 25 us | 23.9 us | 20.4 us | 21.1 us | 21.5 us | 19.5 us |
| wake_peak (not a row of this configuration) | wake.vref_peak_v | at most 1.26 V | 1.461 V (missed) | 1.299 V (missed) | 1.276 V (missed) | 1.302 V (missed) | 1.328 V (missed) |
| (none) | wake.idd_ua | | 18.1 uA | 20.1 uA | 21.7 uA | 16.3 uA | 24.3 uA |
| (none) | wake.trim_code | | 31 | 32 | 31 | 32 | 30 |
| power_down | powerdown.ipd_na | at most 200 nA | 7.3 nA | 2.2 nA | 0.7 nA | 5.5 nA | 105.8 nA |
| psrr | psrr.psrr_db | at least 25 dB | 36.8 dB | 34.7 dB | 33.5 dB | 41.9 dB | 31.0 dB |
| stability, 1 pF | stb.pm_deg | at least 45 deg | 74.1 deg | 68.8 deg | 68.5 deg | 73.9 deg | 64.8 deg |
| stability, 10 pF | stb.pm_deg | at least 45 deg | 74.7 deg | 68.1 deg | 68.0 deg | 74.1 deg | 62.5 deg |
| startup, 5 us and 1 ms | startup.vref_v | 1.14 to 1.26 V | 1.1992 V | 1.1977 V | 1.2011 V | 1.2008 V | 1.1975 V |
| balance_vd | balance.vd_pct_1g | at most 1 % | 0.078 % | 0.102 % | 0.048 % | 0.163 % | 0.112 % |
| trim_range | offset.trim_range_mv | at least 5.0 mV | 4.67 mV (missed) | 4.85 mV (missed) | 4.98 mV (missed) | 4.62 mV (missed) | 4.89 mV (missed) |
| trim_step | offset.lsb_uv | at most 80 uV | 74.1 uV | 77.0 uV | 79.0 uV | 73.3 uV | 77.6 uV |
| supok_threshold | detect.supok_up_v | 1.50 to 1.60 V | 1.551 V | 1.546 V | 1.555 V | 1.350 V (missed) | 1.545 V |
| detector_refire | detect.done_refires | 0 | 0 | 0 | 0 | 0 | 0 |
| cmp_plus_1lsb | cmp.cmp_p1 | 1 | 1 | 1 | 1 | 1 | 1 |
| cmp_minus_1lsb | cmp.cmp_m1 | 0 | 0 | 0 | 0 | 0 | 0 |
| cmp_plus_1lsb_ripple | cmp.cmp_p1_noisy | 1 | 1 | 1 | 1 | 1 | 1 |
| cmp_minus_1lsb_ripple | cmp.cmp_m1_noisy | 0 | 1 (missed) | 0 | 0 | 1 (missed) | 1 (missed) |

### Repeat on the present design

The wake, detect and psrr benches were run again at the five crossings after the start-up floor became a beta multiplier, the calibration hold was repaired and the pnp and resistor arrays were enlarged (`signoff sim -j 3 --out build/signoff/xw sweeps/hantrim_crossings.toml wake detect psrr --corner ss_hot_low,ff_cold_high,ss_rc_low,ff_rc_high,ff_hot_low` on commit 977ff53, whose circuits and benches equal those of ca15085, leaves extracted). The other benches of the table above were not run again.

| Row | Figure | Limit | ss_hot_low | ff_cold_high | ss_rc_low | ff_rc_high | ff_hot_low |
|-----|--------|-------|-----------|--------------|-----------|------------|------------|
| function | wake.vref_v | 1.176 to 1.224 V | 1.1992 V | 1.1993 V | 1.2020 V | 1.2022 V | 1.1988 V |
| wake_time | wake.wake_us | at most 25 us | 17.3 us | 16.0 us | 16.6 us | 17.9 us | 14.7 us |
| valid_after_settling | wake.valid_err_mv | at most 1 mV | 0.202 mV | 0.033 mV | 0.037 mV | 0.159 mV | 0.283 mV |
| valid_time | wake.valid_us | at most 25 us | 19.5 us | 18.9 us | 19.4 us | 20.4 us | 17.1 us |
| wake_peak (not a row of this configuration) | wake.vref_peak_v | at most 1.26 V | 1.201 V | 1.235 V | 1.279 V (missed) | 1.204 V | 1.208 V |
| (none) | wake.trim_code | | 31 | 31 | 31 | 31 | 30 |
| psrr | psrr.psrr_db | at least 25 dB | 36.0 dB | 31.6 dB | 30.4 dB | 41.0 dB | 28.4 dB |
| supok_threshold | detect.supok_up_v | 1.50 to 1.60 V | 1.350 V (missed) | 1.533 V | 1.530 V | 1.350 V (missed) | 1.520 V |
| detector_refire | detect.done_refires | 0 | 0 | 0 | 0 | 0 | 0 |

### Supply-good start after DONE

After the repair of the supply-good start (VBGF now starts above VBG at DONE, doc/failures/startup-supok-vbg-sag.md), the detect bench was run at the five crossings and the wake bench at the crossings, with `signoff sim -j 1` of sweeps/hantrim_crossings.toml on commit 0b171e1 (detect) and fabfae6 (wake, same netlist), leaves extracted.

| Row | Figure | Limit | ss_hot_low | ff_cold_high | ss_rc_low | ff_rc_high | ff_hot_low |
|-----|--------|-------|-----------|--------------|-----------|------------|------------|
| supok_threshold | detect.supok_up_v | 1.50 to 1.60 V | 1.526 V | 1.533 V | 1.530 V | 1.536 V | 1.520 V |
| detector_refire | detect.done_refires | 0 | 0 | 0 | 0 | 0 | 0 |
| wake_time | wake.wake_us | at most 25 us | 17.3 us | 16.0 us | 16.6 us | 18.0 us | 15.1 us |
| valid_time | wake.valid_us | at most 25 us | 19.4 us | 18.9 us | 19.4 us | 20.4 us | 17.5 us |
| wake_peak (not a row of this configuration) | wake.vref_peak_v | at most 1.26 V | 1.202 V | 1.241 V | 1.282 V (missed) | 1.206 V | 1.209 V |

### Repeat on the repaired wake and calibration

After the faded start-up floor, the tail bound, the gm-tracking DAC reference with cascoded cells, the standard-Vt headers and the centred tc curve, `make crossings` was run again (`signoff sim -j 2 --out build/signoff/hantrim_crossings sweeps/hantrim_crossings.toml stb dacstb psrr balance offset cmp detect startup powerdown wake --corner ss_hot_low,ff_cold_high,ss_rc_low,ff_rc_high,ff_hot_low`) on the netlists of commit 14d022b, with hantrim_pnp, hantrim_res and hantrim_pair extracted. It ran beside a run of .ci/run on the same machine and was stopped after one hour, during the cmp bench at ff_rc_high and ff_hot_low. The cmp bench at ff_cold_high, ff_rc_high and ff_hot_low and the dacstb bench at every crossing gave no figure, and signoff printed no summary, so the figures below are read from the log of each run. The start-up repair of c0a7ab9 (doc/failures/startup-dead-operating-point.md) came after this run. A figure marked (missed) is outside its row's limit.

| Row | Figure | Limit | ss_hot_low | ff_cold_high | ss_rc_low | ff_rc_high | ff_hot_low |
|-----|--------|-------|-----------|--------------|-----------|------------|------------|
| wake_time | wake.wake_us | at most 25 us | 17.0 us | 15.7 us | 17.8 us | 21.6 us | 16.0 us |
| valid_after_settling | wake.valid_err_mv | at most 1 mV | 0.413 mV | 0.021 mV | 0.023 mV | 1.585 mV (missed) | 0.042 mV |
| valid_time | wake.valid_us | at most 25 us | 18.0 us | 19.6 us | 20.7 us | 21.0 us | 17.0 us |
| wake_peak | wake.vref_peak_v | at most 1.26 V | 1.209 V | 1.197 V | 1.201 V | 1.198 V | 1.210 V |
| idac_settling | wake.idac_err_pct | at most 0.78 % | 21.6 % (missed) | 0.11 % | 0.98 % (missed) | 4.14 % (missed) | 5.24 % (missed) |
| (none) | wake.trim_code | | 32 | 31 | 31 | 32 | 30 |
| power_down | powerdown.ipd_na | at most 200 nA | 6.7 nA | 4.7 nA | 2.7 nA | 5.4 nA | 62.6 nA |
| psrr | psrr.psrr_db | at least 25 dB | 34.9 dB | 31.1 dB | 29.8 dB | 41.2 dB | 27.4 dB |
| stability, 1 pF | stb.pm_deg | at least 45 deg | 71.1 deg | 66.1 deg | 65.7 deg | 70.8 deg | 62.7 deg |
| stability, 10 pF | stb.pm_deg | at least 45 deg | 71.9 deg | 66.5 deg | 66.5 deg | 71.5 deg | 62.4 deg |
| tail_bound, 5 us and 1 ms | startup.tail_peak_ratio | at most 1.5 | 1.000, 1.056 | 1.030, 1.073 | 1.038, 1.017 | 1.012, 1.189 | 1.067, 1.107 |
| floor_current | startup.floor_ua | 2.0 to 6.0 uA | 3.59 uA | 4.36 uA | 4.35 uA | 3.38 uA | 4.36 uA |
| (none) | startup.fade_us | at least 1 us wanted | 1.83 us | 1.37 us | 0.70 us | 2.95 us | 2.73 us |
| balance_vd | balance.vd_pct_1g | at most 1 % | 0.101 % | 0.154 % | 0.093 % | 0.190 % | 0.130 % |
| trim_range | offset.trim_range_mv | at least 5.0 mV | 4.957 mV (missed) | 5.017 mV | 5.035 mV | 2.671 mV (missed) | 5.032 mV |
| trim_step | offset.lsb_uv | at most 80 uV | 78.68 uV | 79.63 uV | 79.92 uV | 42.40 uV | 79.87 uV |
| supok_threshold | detect.supok_up_v | 1.50 to 1.60 V | 1.350 V (missed) | 1.537 V | 1.536 V | 1.351 V (missed) | 1.527 V |
| detector_refire | detect.done_refires | 0 | 0 | 0 | 0 | 0 | 0 |
| cmp_plus_1lsb, cmp_minus_1lsb | cmp.cmp_p1, cmp.cmp_m1 | 1, 0 | 1, 0 | no figure | 1, 0 | no figure | no figure |
| cmp_plus_1lsb_ripple | cmp.cmp_p1_noisy | 1 | 0 (missed) | no figure | 1 | no figure | no figure |
| cmp_minus_1lsb_ripple | cmp.cmp_m1_noisy | 0 | 1 (missed) | no figure | 1 (missed) | no figure | no figure |

The quiet wake peak at ss_rc_low, missed before at 1.282 V, is now 1.201 V. Four faults are new at the crossings. SUPOK rises at 1.35 V at ss_hot_low and ff_rc_high, as it did before the supply-good repair of 0b171e1. The wake at ff_rc_high ends at code 32 and settles only 0.6 us after VALID. The DAC unit current has not settled at the first decision at four crossings, from the cause of the idac_settling row at the corners of CI. The offset bench at ff_rc_high gives half the step of the other crossings, which the wake at the same crossing, calibrated to code 32, does not bear out, so its operating point is suspect. None of these was analysed further, and each is listed in signoff/pending.

### Supply-good tap in the floor phase

With the floor-phase tap of the start-up (doc/failures/startup-supok-vbg-sag.md, section on the faded floor), the detect and wake benches were run at the five crossings with `signoff sim -j 5 sweeps/hantrim_crossings.toml detect` and `... wake --corner ss_hot_low,ff_cold_high,ss_rc_low,ff_rc_high,ff_hot_low`, on the working tree ahead of the commit that brings the tap (b848027 with the tap), leaves extracted. The other benches were not run again.

| Row | Bench and figure | Limit | ss_hot_low | ff_cold_high | ss_rc_low | ff_rc_high | ff_hot_low |
|-----|------------------|-------|-----------:|-------------:|----------:|-----------:|-----------:|
| supok_threshold | detect.supok_up_v | 1.50 to 1.60 V | 1.350 V (missed) | 1.544 V | 1.544 V | 1.547 V | 1.533 V |
| detector_refire | detect.done_refires | 0 | 0 | 0 | 0 | 0 | 0 |
| wake_time | wake.wake_us | at most 25 us | 16.6 us | 15.6 us | 17.7 us | 21.6 us | 15.7 us |
| valid_time | wake.valid_us | at most 25 us | 17.7 us | 19.5 us | 20.6 us | 21.0 us | 17.1 us |
| valid_after_settling | wake.valid_err_mv | at most 1 mV | 0.302 mV | 0.019 mV | 0.022 mV | 1.529 mV (missed) | 0.613 mV |
| wake_peak | wake.vref_peak_v | at most 1.26 V | 1.207 V | 1.197 V | 1.202 V | 1.198 V | 1.209 V |
| idac_settling | wake.idac_err_pct | at most 0.78 % | 22.7 % (missed) | 0.02 % | 1.03 % (missed) | 4.17 % (missed) | 6.19 % (missed) |
| (none) | wake.trim_code | | 32 | 31 | 31 | 32 | 30 |

The tap mends ff_rc_high. At ss_hot_low SUPOK still rises at 1.35 V, from another cause, found in the threshold run of the deck that signoff built there (ngspice, start-up nodes saved): during the ramp to 1.35 V the chain never lifts A over the alive gate's threshold at 110 C, so DONE rises at 5.3 us with VBG at only 0.70 V, far under the floor. VBG then climbs through 0.83 V at 6 us and reaches the tap TS (1.06 V) only near 7.7 us, so the comparator reads a good supply for about 1.4 us and SUPOK rises at 6.7 us. A lower floor-phase tap would hold SUPOK low there, but at 1.62 V it would fall under VBG and delay SUPOK at ss_cold past the 25 us of valid_time. No repair was made, and the miss stays in signoff/pending.

### Whole run on the present design

`make crossings` was run once more on commit 05da3ab, whose circuits and benches are those of 9078779 (the commit of the CI run in README.md), as `signoff sim -j 8 --out build/signoff/hantrim_crossings sweeps/hantrim_crossings.toml stb dacstb psrr balance offset cmp detect startup powerdown wake --corner ss_hot_low,ff_cold_high,ss_rc_low,ff_rc_high,ff_hot_low`, with hantrim_pnp, hantrim_res and hantrim_pair extracted, on a fresh clone and an otherwise idle machine. Every bench gave its figures at every crossing, and the run took 12 minutes. It ended with exit status 1, because rows were missed. The figures are read from build/signoff/hantrim_crossings/spec/values.csv of that run and from the run logs (fade_us and the ripple phases). A figure marked (missed) is outside its row's limit.

| Row | Bench and figure | Limit | ss_hot_low | ff_cold_high | ss_rc_low | ff_rc_high | ff_hot_low |
|-----|------------------|-------|-----------:|-------------:|----------:|-----------:|-----------:|
| function | wake.vref_v | 1.176 to 1.224 V | 1.1963 V | 1.1964 V | 1.1997 V | 1.1982 V | 1.1978 V |
| wake_time | wake.wake_us | at most 25 us | 16.6 us | 15.6 us | 17.7 us | 21.5 us | 15.7 us |
| valid_time | wake.valid_us | at most 25 us | 17.7 us | 19.5 us | 20.6 us | 21.0 us | 17.1 us |
| valid_after_settling | wake.valid_err_mv | at most 1 mV | 0.302 mV | 0.019 mV | 0.022 mV | 1.529 mV (missed) | 0.613 mV |
| wake_peak | wake.vref_peak_v | at most 1.26 V | 1.207 V | 1.197 V | 1.201 V | 1.198 V | 1.209 V |
| idac_settling | wake.idac_err_pct | at most 0.78 % | 22.7 % (missed) | 0.02 % | 1.03 % (missed) | 4.17 % (missed) | 6.19 % (missed) |
| power_down | powerdown.ipd_na | at most 200 nA | 6.7 nA | 4.7 nA | 2.7 nA | 5.4 nA | 62.6 nA |
| psrr | psrr.psrr_db | at least 25 dB | 34.9 dB | 31.1 dB | 29.8 dB | 41.2 dB | 27.4 dB |
| stability, 1 pF and 10 pF | stb.pm_deg | at least 45 deg | 71.1, 71.9 deg | 66.1, 66.3 deg | 65.7, 66.5 deg | 70.8, 71.5 deg | 62.7, 62.4 deg |
| dac_reference_stability | dacstb.pm_deg | at least 45 deg | 61.8 deg | 49.9 deg | 56.4 deg | 52.6 deg | 66.3 deg |
| startup, 5 us and 1 ms | startup.vref_v | 1.14 to 1.26 V | 1.1963, 1.1963 V | 1.1945, 1.1945 V | 1.1978, 1.1978 V | 1.1982, 1.1982 V | 1.1937, 1.1937 V |
| tail_bound, 5 us and 1 ms | startup.tail_peak_ratio | at most 1.5 | 1.000, 1.056 | 1.030, 1.073 | 1.038, 1.017 | 1.012, 1.189 | 1.069, 1.107 |
| floor_current | startup.floor_ua | 2.0 to 6.0 uA | 3.48 uA | 4.36 uA | 4.35 uA | 3.38 uA | 4.34 uA |
| (none) | startup.fade_us | at least 1 us wanted | 1.67 us | 1.37 us | 0.70 us | 2.95 us | 2.66 us |
| balance_vd | balance.vd_pct_1g | at most 1 % | 0.101 % | 0.154 % | 0.093 % | 0.190 % | 0.131 % |
| trim_range | offset.trim_range_mv | at least 5.0 mV | 4.957 mV (missed) | 5.016 mV | 5.035 mV | 5.012 mV | 5.032 mV |
| trim_step | offset.lsb_uv | at most 80 uV | 78.68 uV | 79.62 uV | 79.92 uV | 79.56 uV | 79.87 uV |
| supok_threshold | detect.supok_up_v | 1.50 to 1.60 V | 1.350 V (missed) | 1.544 V | 1.544 V | 1.547 V | 1.533 V |
| detector_refire | detect.done_refires | 0 | 0 | 0 | 0 | 0 | 0 |
| cmp_plus_1lsb, cmp_minus_1lsb | cmp.cmp_p1, cmp.cmp_m1 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| cmp_plus_1lsb_ripple | cmp.cmp_p1_noisy | 1 | 0 (missed, phase 180) | 1 | 1 | 1 | 1 |
| cmp_minus_1lsb_ripple | cmp.cmp_m1_noisy | 0 | 1 (missed, phases 0 and 270) | 1 (missed, phase 0) | 1 (missed, phase 0) | 1 (missed, phase 0) | 1 (missed, phases 0 and 270) |

Against the run on 14d022b, the supply-good tap mends supok_threshold at ff_rc_high, and the offset bench at ff_rc_high now gives a step of 79.56 uV and a range of 5.012 mV, in line with the other crossings, so the half step of that run is gone; that run was made before the start-up repair of c0a7ab9. The cmp and dacstb benches, which gave no figure at three and five crossings there, now give figures at all five. The misses that remain are those of the table below, and each is listed in signoff/pending.

## 4. Blocks at the crossings

On commit 05da3ab the whole macro wakes and calibrates at every crossing, and the loop, the DAC reference's loop, the supply rejection, the balanced inputs, the start-up at a fixed code and the power-down meet every row there. The wake at ff_rc_high settles after VALID. The blocks that miss a row are listed below, and each miss is listed in signoff/pending. No circuit was changed for these runs.

| Block | Crossing | Row missed | Figure | Also missed at the corners of CI |
|-------|----------|------------|--------|----------------------------------|
| supply-good detector | ss_hot_low | supok_threshold | 1.350 V | no |
| whole macro | ff_rc_high | valid_after_settling | 1.529 mV | no |
| DAC reference | ss_hot_low, ss_rc_low, ff_rc_high, ff_hot_low | idac_settling | 1.03 to 22.7 % | yes |
| trim DAC | ss_hot_low | trim_range | 4.957 mV | no |
| comparator | all five | cmp ripple rows | -1 step read high at phase 0 everywhere, +1 step read low at ss_hot_low | yes |
| start-up floor | ss_rc_low | fade of at least 1 us, no row | 0.70 us | yes, at ss_cold and ff_hot |

The psrr misses of the first build at ss_rc_low and ff_hot_low are gone since the filter on the cascode gate bias (doc/failures/psrr-crossings.md). With the tail bound and the faded floor the peak of VREF during the 5 us wake stays under 1.26 V at every crossing, where it reached 1.282 V at ss_rc_low before (doc/failures/wake-peak-under-injection.md).

## 5. Calibrated wake under 1 GHz injection

`make wake-noisy-1g` runs the wake_noisy bench with 150 mV at 1 GHz on VDDA (`--at fin=1e9`) at tt, ss_cold and ff_hot, three runs at once. One run takes about an hour, which is more than the 40 minutes that signoff/hantrim.toml gives this bench, so the target runs it from sweeps/hantrim_wake_1g.toml. That configuration includes the locked limits for its corners, simulates the drawn leaves as extracted, gives the bench 150 minutes and uses Gear integration, because the trapezoidal rule collapsed the time step at the first falling clock edge at tt and ff_hot. Its only row, wake_under_injection_1g, holds the project's 1 % limit of wake_under_injection at 1 GHz. sweeps/collect_runs.py then writes doc/wake_noisy_1g.md. The run on commit ace5e3c met the row at all three corners (0.028, 0.0025 and 0.033 %, the same code as the quiet wake). That commit predates the start-up floor, the flat-step DAC reference, the hold repair and the enlarged core arrays. A run on ca15085 was stopped after 95 minutes on a loaded machine, before any corner had finished. The run on b7c4dba, with the beta-multiplier floor, the hold repair, the enlarged arrays and the reset synchroniser, met the row at all three corners (0.026, 0.0016 and 0.030 %, the same code as the quiet wake) and took about 90 minutes on a machine shared with other runs. The supply-good start of 0b171e1 came after it, and the run was not repeated on that commit.
