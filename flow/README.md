# Hantrim calibration logic flow

## 1. Design

`hantrim_logic` (the READY and reset synchronisers with the sequencer `hantrim_cal`) is taken through the stock OpenROAD-flow-scripts flow for sky130hd, from the SystemVerilog in rtl/ to a routed GDS. `flow/run_flow.py` runs the flow from `$FLOW_HOME` with its work under build/flow/, then reads the flow's own reports and prints the figures that signoff judges. It uses two cores and takes about 70 s.

The files are listed below.

| File              | Content                                                              |
|-------------------|----------------------------------------------------------------------|
| run_flow.py       | runs `make finish` of ORFS and prints the figures                    |
| config.mk         | ORFS design settings: sources, corners, floorplan, hold margin       |
| hantrim_logic.sdc | clock, derate, port budgets and the asynchronous inputs              |
| corner_report.tcl | final-stage hook that writes slack by check type and corner          |

The flow is started with `make flow`, or through signoff as the command bench `flow` of signoff/hantrim.toml (`signoff sim signoff/hantrim.toml flow --corner tt`). Paths are derived from the script's own location, so a copy of the project runs in its own build/ folder.

## 2. Corners and constraints

The flow times and repairs both Liberty corners of the table below in one session (ORFS `CORNERS = slow fast`). Synthesis maps to the typical library of the platform.

| Corner | Liberty                              | Parasitics           |
|--------|--------------------------------------|----------------------|
| slow   | sky130_fd_sc_hd__ss_100C_1v60        | OpenRCX, after route |
| fast   | sky130_fd_sc_hd__ff_n40C_1v95        | OpenRCX, after route |

Note that the kit has no slow library at 110 C or 1.62 V. The slow corner is at 100 C and 1.60 V, and the fast corner at -40 C, beyond the junction range of -20 to 110 C.

The constraints are given in the next table.

| Item                          | Value                                                    |
|-------------------------------|----------------------------------------------------------|
| CLK                           | 125 ns (8 MHz), propagated after clock tree synthesis    |
| Clock uncertainty             | 0.25 ns setup, 0.10 ns hold                              |
| Derate                        | 0.95 early, 1.05 late, on cells and nets                 |
| CMP input delay               | 0 ns min, 25 ns max                                      |
| Output delay, all outputs     | 0 ns min, 25 ns max                                      |
| Output load                   | 20 fF                                                    |
| Input driver                  | sky130_fd_sc_hd__buf_2                                   |
| EN, DONE, SUPOK               | 10 ns route bound without clock latency, no hold check   |
| Hold repair margin            | 0.1 ns (HOLD_SLACK_MARGIN)                               |
| Die, core                     | 90 x 90 um, 70 x 70 um                                   |

EN, DONE and SUPOK have no relation to CLK, and their release is resolved by the two-flop synchronisers. The synchronised reset (reset_sync[1]) clears the sequencer and the READY synchroniser, and its release is timed as recovery and removal against CLK. Those checks are switched on in the SDC and in the report hook.

## 3. Figures

The script prints the worst slack over both corners. Setup slack covers every late check (setup, recovery and the bound on the asynchronous inputs), and hold slack every early check (hold and removal). The route figure is the detailed router's violation count plus the nets that fail the antenna check. A missing report or a line that cannot be parsed stops the script with no figure, and the worst slack of the corner table must agree with the flow's own metric within 1 ps.

| Figure            | Source in build/flow/                                            |
|-------------------|------------------------------------------------------------------|
| route_violations  | logs/.../5_2_route.json, reports/.../5_route_drc.rpt             |
| setup_slack_ns    | reports/.../6_corners.rpt, logs/.../6_report.json                |
| hold_slack_ns     | reports/.../6_corners.rpt, logs/.../6_report.json                |
| recovery_slack_ns | reports/.../6_corners.rpt                                        |
| removal_slack_ns  | reports/.../6_corners.rpt                                        |

The worst recovery and removal paths of each corner are written in full to reports/.../6_async_paths.rpt.

## 4. Results

The figures below come from `signoff sim signoff/hantrim.toml flow --corner tt` on commit a605ad1, from the routed layout with extracted parasitics. Every figure meets its row.

| Figure            | Value     | Row                    |
|-------------------|-----------|------------------------|
| route_violations  | 0         | flow_route, at most 0  |
| setup_slack_ns    | 9.0393 ns | flow_setup, at least 0 |
| hold_slack_ns     | 0.0926 ns | flow_hold, at least 0  |
| recovery_slack_ns | 122.38 ns |                        |
| removal_slack_ns  | 0.0926 ns |                        |

The worst slack of each check type and corner in the same run is given below. The late figure at both corners is set by the 10 ns bound on EN, DONE and SUPOK, and the worst clocked setup slack is 96.98 ns at slow. The worst hold slack is the removal check of the synchronised reset at the fast corner.

| Corner | Setup and bound (ns) | Hold (ns) | Recovery (ns) | Removal (ns) |
|--------|----------------------|-----------|---------------|--------------|
| slow   | 9.0393               | 0.5545    | 122.3841      | 0.3364       |
| fast   | 9.7054               | 0.0970    | 123.8762      | 0.0926       |

The routed block has 278 standard cells of 2216 um² in a core of 4723 um² (47 % utilisation), and 544 filler cells. The cell classes are listed below.

| Class                       | Cells | Area (um²) |
|-----------------------------|-------|------------|
| Flip-flops                  | 37    | 932.1      |
| Combinational and inverters | 148   | 890.9      |
| Timing repair buffers       | 18    | 170.2      |
| Clock buffers and inverters | 8     | 138.9      |
| Tap cells                   | 67    | 83.8       |

The flow's own KLayout DRC (`make drc` of ORFS, run by hand on the same result) reported 0 violations. It is not part of the script's figures. LVS of the flow is not run, because the flow's `make lvs` fails as installed.
