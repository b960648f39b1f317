# Calibrated wake under 1 GHz supply injection

The table below was written by sweeps/collect_runs.py from `make wake-noisy-1g`, run on commit b7c4dba (schematic). Each figure is the value that the wake_noisy bench printed at that corner, and the last column is signoff's own line about the run. A corner without a figure is a failed or missing run.

| Corner | vref_v | trim_code | vref_quiet_v | trim_code_quiet | shift_pct | Run |
|---|---|---|---|---|---|---|
| tt | 1.20239 | 31 | 1.20208 | 31 | 0.0261215 | vref_v=1.2024, trim_code=31, vref_quiet_v=1.2021, trim_code_quiet=31, shift_pct=0.026121 |
| ss_cold | 1.20135 | 31 | 1.20137 | 31 | 0.00158153 | vref_v=1.2014, trim_code=31, vref_quiet_v=1.2014, trim_code_quiet=31, shift_pct=0.0015815 |
| ff_hot | 1.19731 | 31 | 1.19695 | 31 | 0.0302436 | vref_v=1.1973, trim_code=31, vref_quiet_v=1.1969, trim_code_quiet=31, shift_pct=0.030244 |

signoff reported the rows of this run as follows.

```
row wake_under_injection_1g, met on the schematic: 0.0302436 % (at most 1) at ff_hot fin=1000000000.0; 3 values from 0.0015815 to 0.030244
```

The values in signoff's values.csv are listed below.

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| wake_under_injection_1g | tt fin=1000000000.0 | 0.0261215 | % | schematic |
| wake_under_injection_1g | ss_cold fin=1000000000.0 | 0.00158153 | % | schematic |
| wake_under_injection_1g | ff_hot fin=1000000000.0 | 0.0302436 | % | schematic |
