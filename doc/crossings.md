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

Each block is exercised by the shortest bench that runs it on transistors, as listed below. The stb and startup benches run at both values of their row's parameter (1 pF and 10 pF, a 5 us and a 1 ms ramp).

| Block | Bench | Rows judged | Time of one run |
|-------|-------|-------------|-----------------|
| reference loop (hantrim_opamp with the core) | stb | stability | 4 s |
| supply rejection of the whole analog macro at code 32 | psrr | psrr | 3 to 11 s |
| balanced inputs (hantrim_res, hantrim_pnp, hantrim_pair) | balance | balance_vd | 2 to 11 s |
| trim DAC (hantrim_opamp, IDAC of hantrim_bias) | offset | trim_step, trim_range | 4 to 6 s |
| comparator (hantrim_cmp) | cmp | cmp_plus_1lsb, cmp_minus_1lsb and their ripple rows | 43 to 54 s |
| detectors (hantrim_startup) | detect | supok_threshold, detector_refire | 19 to 35 s |
| start-up (hantrim_startup, hantrim_bias, core) | startup | startup | 21 to 35 s |
| power-down (hantrim_bias and every leg) | powerdown | power_down | 19 to 67 s |
| whole macro with the FSM in d_cosim | wake | function, wake_time, valid_after_settling, valid_time | 61 to 134 s |

The cosim bench is not run, because it checks the FSM against a stand-in comparator and no analog corner bears on it.

## 3. Results

The figures below come from one run of the command in `make crossings`, `signoff sim --out build/signoff/hantrim_crossings sweeps/hantrim_crossings.toml stb psrr balance offset cmp detect startup powerdown wake --corner ss_hot_low,ff_cold_high,ss_rc_low,ff_rc_high,ff_hot_low`, given `-j 1` in place of the target's `-j 2`. It ran on commit 066f718 on the schematic, with every analog block as transistors. It took 13 minutes and ended with exit status 1, because rows were missed. The figures are read from signoff's output of that run. A figure marked (missed) is outside its row's limit.

| Row | Figure | Limit | ss_hot_low | ff_cold_high | ss_rc_low | ff_rc_high | ff_hot_low |
|-----|--------|-------|-----------|--------------|-----------|------------|------------|
| function | wake.vref_v | 1.176 to 1.224 V | 1.2085 V | 1.2016 V | 1.2075 V | 1.2069 V | 1.2024 V |
| wake_time | wake.wake_us | at most 25 us | 15.7 us | 13.2 us | 15.0 us | 17.0 us | 15.8 us |
| valid_after_settling | wake.valid_err_mv | at most 1 mV | 0.027 mV | 0.002 mV | 0.059 mV | 0.012 mV | 0.001 mV |
| valid_time | wake.valid_us | at most 25 us | 23.5 us | 20.9 us | 21.1 us | 22.7 us | 21.7 us |
| (none) | wake.idd_ua | | 14.7 uA | 15.6 uA | 17.1 uA | 12.9 uA | 19.6 uA |
| (none) | wake.trim_code | | 28 | 30 | 29 | 29 | 30 |
| power_down | powerdown.ipd_na | at most 200 nA | 5.8 nA | 2.8 nA | 1.3 nA | 5.1 nA | 81.6 nA |
| psrr | psrr.psrr_db | at least 25 dB | 28.1 dB | 25.6 dB | 23.0 dB (missed) | 34.9 dB | 21.9 dB (missed) |
| stability, 1 pF | stb.pm_deg | at least 45 deg | 77.3 deg | 71.5 deg | 71.9 deg | 76.8 deg | 67.9 deg |
| stability, 10 pF | stb.pm_deg | at least 45 deg | 79.4 deg | 73.3 deg | 75.1 deg | 78.5 deg | 69.7 deg |
| startup, 5 us | startup.vref_v | 1.14 to 1.26 V | 1.1992 V | 1.1977 V | 1.2011 V | 1.2008 V | 1.1975 V |
| startup, 1 ms | startup.vref_v | 1.14 to 1.26 V | 1.1992 V | 1.1977 V | 1.2011 V | 1.2008 V | 1.1975 V |
| balance_vd | balance.vd_pct_1g | at most 1 % | 0.055 % | 0.059 % | 0.032 % | 0.102 % | 0.078 % |
| trim_range | offset.trim_range_mv | at least 5.0 mV | 5.55 mV | 4.66 mV (missed) | 5.10 mV | 4.88 mV (missed) | 5.86 mV |
| trim_step | offset.lsb_uv | at most 80 uV | 88.0 uV (missed) | 73.9 uV | 81.0 uV (missed) | 77.5 uV | 93.1 uV (missed) |
| supok_threshold | detect.supok_up_v | 1.50 to 1.60 V | 1.533 V | 1.532 V | 1.531 V | 1.534 V | 1.534 V |
| detector_refire | detect.done_refires | 0 | 0 | 0 | 0 | 0 | 0 |
| cmp_plus_1lsb | cmp.cmp_p1 | 1 | 1 | 1 | 1 | 1 | 1 |
| cmp_minus_1lsb | cmp.cmp_m1 | 0 | 0 | 0 | 0 | 0 | 0 |
| cmp_plus_1lsb_ripple | cmp.cmp_p1_noisy | 1 | 1 | 0 (missed) | 1 | 1 | 0 (missed) |
| cmp_minus_1lsb_ripple | cmp.cmp_m1_noisy | 0 | 1 (missed) | 1 (missed) | 1 (missed) | 1 (missed) | 1 (missed) |

## 4. Blocks at the crossings

The whole macro wakes, calibrates and settles at every crossing, and the loop, the balanced inputs, the detectors, the start-up and the power-down meet every row there. The blocks that miss a row are listed below. No circuit was changed for these runs.

| Block | Crossing | Row missed | Figure | Also missed at the corners of CI |
|-------|----------|------------|--------|----------------------------------|
| supply rejection | ss_rc_low | psrr | 23.0 dB | no (29.3, 28.4 and 26.7 dB at tt, ss_cold and ff_hot) |
| supply rejection | ff_hot_low | psrr | 21.9 dB | no |
| trim DAC | ff_cold_high, ff_rc_high | trim_range | 4.66 mV, 4.88 mV | yes (tt and ss_cold) |
| trim DAC | ss_hot_low, ss_rc_low, ff_hot_low | trim_step | 88.0, 81.0 and 93.1 uV | yes (ff_hot) |
| comparator | ff_cold_high, ff_hot_low | cmp_plus_1lsb_ripple | 0 | no |
| comparator | every crossing | cmp_minus_1lsb_ripple | 1 | yes (every corner) |

The psrr misses are new. ff_hot_low differs from ff_hot only in the supply (1.62 V against 1.98 V), and loses 4.8 dB. ss_rc_low has the low passives with slow transistors and loses 6.3 dB against tt. The psrr decks of this run, repeated with extra measures, show the ripple gain from VDDA to VREF peaking between 100 kHz and 1 MHz, just above the loop's crossover of 165 to 185 kHz at these two crossings. At 300 kHz it is -13.6 dB at ss_rc_low and -9.0 dB at ff_hot_low, against -16.6 dB at ff_rc_high, where the crossover is near 100 kHz. 1 MHz lies on the falling side of that peak, so a higher or later peak costs the psrr row directly. The comparator's +1 step under ripple is new at the two fast crossings, where it now misreads a step of either sign. The trim step follows the PTAT tail (finding 12), so it is largest hot, and the range is smallest where the step is smallest. Each new miss stands as its own row in signoff/pending.

## 5. Calibrated wake under 1 GHz injection

`make wake-noisy-1g` runs the wake_noisy bench with 150 mV at 1 GHz on VDDA (`--at fin=1e9`) at tt, ss_cold and ff_hot, two runs at a time. One run takes about an hour, which is more than the 40 minutes that signoff/hantrim.toml gives this bench, so the target runs it from sweeps/hantrim_wake_1g.toml. That configuration includes the locked limits for its corners and gives the bench 150 minutes. Its only row, wake_under_injection_1g, holds the project's 1 % limit of wake_under_injection at 1 GHz. signoff's output goes to build/signoff/hantrim_wake_1g.log. sweeps/collect_runs.py then writes doc/wake_noisy_1g.md with the noisy and quiet VREF, both trim codes and the shift at each corner, and signoff's own lines, failed and missing runs included. The target has not been run yet. The collector was checked on a 10 MHz run at tt from the same configuration (commit ea89d52 with these files added, schematic), which printed a shift of 0.173 % at code 30 against 29 quiet, as CI prints for wake_under_injection at 10 MHz.
