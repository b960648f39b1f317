# Calibrated wake under 1 GHz supply injection

The table below was written by sweeps/collect_runs.py from `make wake-noisy-1g`, run on commit ace5e3c (schematic). Each figure is the value that the wake_noisy bench printed at that corner, and the last column is signoff's own line about the run. A corner without a figure is a failed or missing run.

| Corner | vref_v | trim_code | vref_quiet_v | trim_code_quiet | shift_pct | Run |
|---|---|---|---|---|---|---|
| tt | 1.20326 | 31 | 1.20292 | 31 | 0.0284309 | vref_v=1.2033, trim_code=31, vref_quiet_v=1.2029, trim_code_quiet=31, shift_pct=0.028431 |
| ss_cold | 1.20111 | 31 | 1.20114 | 31 | 0.00249763 | vref_v=1.2011, trim_code=31, vref_quiet_v=1.2011, trim_code_quiet=31, shift_pct=0.0024976 |
| ff_hot | 1.20053 | 31 | 1.20013 | 31 | 0.0330797 | vref_v=1.2005, trim_code=31, vref_quiet_v=1.2001, trim_code_quiet=31, shift_pct=0.03308 |

signoff reported the rows of this run as follows.

```
row wake_under_injection_1g, met on the schematic: 0.0330797 % (at most 1) at ff_hot fin=1000000000.0; 3 values from 0.0024976 to 0.03308
```

The values in signoff's values.csv are listed below.

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| wake_under_injection_1g | tt fin=1000000000.0 | 0.0284309 | % | schematic |
| wake_under_injection_1g | ss_cold fin=1000000000.0 | 0.00249763 | % | schematic |
| wake_under_injection_1g | ff_hot fin=1000000000.0 | 0.0330797 | % | schematic |
