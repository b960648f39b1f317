* ---------------------------------------------------------------------------
* hantrim_pnp.spice  Core pnp array, 4:32 with padding
* ---------------------------------------------------------------------------
* Bases and collectors at VSSA. The 10x10 array holds Q1 as four units in
* the centre, the 32 Q2 units around them, 32 padding units on E1 in the
* rims and 32 dummies. Four units a side, not one, because the kit's
* per-unit mismatch gave 0.134 % sigma of VT ln 8 with 1:8 against the
* 0.13 % budget line (doc/failures/pnp-ratio-mismatch.md).

.subckt hantrim_pnp E1 E2 VSSA

* Q1, centre 2x2
XQ1a  VSSA VSSA E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1b  VSSA VSSA E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1c  VSSA VSSA E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1d  VSSA VSSA E1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, 32 units ringing Q1
XQ2_1  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_9  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_24 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_25 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_26 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_27 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_28 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_29 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_30 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_31 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_32 VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Padding on E1
* Emitter and base shorted, so these carry no current. Each adds its
* well-to-substrate junction to E1, and 32 of them make up the 28 extra
* emitter junctions that E2 carries.
XPAD1  VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD2  VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD3  VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD4  VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD5  VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD6  VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD7  VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD8  VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD9  VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD10 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD11 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD12 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD13 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD14 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD15 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD16 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD17 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD18 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD19 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD20 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD21 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD22 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD23 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD24 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD25 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD26 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD27 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD28 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD29 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD30 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD31 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD32 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Rim dummies
XDUM1  VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM2  VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM3  VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM4  VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM5  VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM6  VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM7  VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM8  VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM9  VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM10 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM11 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM12 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM13 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM14 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM15 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM16 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM17 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM18 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM19 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM20 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM21 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM22 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM23 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM24 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM25 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM26 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM27 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM28 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM29 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM30 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM31 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM32 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends hantrim_pnp
