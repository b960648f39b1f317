# Resistor array exits with an odd number of Rb stages

## 1. Failure

The tc curve was centred by taking each Rb from 66 to 67 stages of two parallel units, so that (Ra + Rb)/R3 went from 10.33 to 10.42. The first redraw of hantrim_res from layout/hantrim_res.tcl with `rb_stages` set to 67 failed its own configuration (`signoff run signoff/hantrim_res.toml`, working tree ahead of f98c3f9). LVS found 10 resistors and 12 nets in the layout against 7 and 8 in the schematic, with port X joined to two extra unit ends and port Y short of two. DRC found a via1 without its metal1 enclosure on the top inner level (KLayout via.5a, Magic via.5a - via.4a).

## 2. Cause

A branch's links alternate between the top and the bottom of the row, link k on top for odd k. With Ra of 29 units and 66 Rb stages, branch A has 95 units, so its last link lies on the bottom and X, Y and Z are free at the top, where the script drew their exits. With 67 stages every one of the three ends is free at the bottom. The exits on top then landed on terminals of the wrong units, and Y's via sat on a link that had moved to the outer level, because the link from the last Rb stage to R3 now crosses a group of four slots.

## 3. Fix

The script takes the side of the X, Y and Z exits from the parity of branch A and puts their pins on the matching pin row. Y's via is placed on the outer level when its link spans a group. The three exits keep one length, and TAPP and TAPN are unchanged. `signoff run signoff/hantrim_res.toml` then passed DRC and LVS, with divider_ratio_sigma 0.0033 % and rb_ratio_sigma 0.030 % over 30 samples (extracted, working tree ahead of f98c3f9).
