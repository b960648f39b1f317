# Trim range, attempt 1

Design: flat-step reference of hantrim_bias with Rdac of 14 segments (1.37 MOhm), sized so that the VBR diode carries about the VBN diode current. The sixteen-unit stack of the first build was replaced by four units and the 34-unit diode by 136 units, which leaves the unit share of VBR at 1/544.

Offset bench, schematic, working tree ahead of the commit that brings the flat reference (Rdac the only difference).

| Corner | Temperature | lsb_uv | trim_range_mv |
|--------|-------------|--------|---------------|
| tt | 27 C | 59.24 | 3.73 |
| tt | 110 C | 59.42 | 3.74 |
| tt | -20 C | no figure | no figure |

At -20 C the operating point at code 63 converged to the collapsed solution (VREF 0.657 V), because the bench had no nodeset for the new reference nodes. The step was 26 % short of the window, because the conveyor's output set VBR at 0.99 uA while the estimate had used the VBN diode current.
