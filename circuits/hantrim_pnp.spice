* ---------------------------------------------------------------------------
* hantrim_pnp.spice  Core pnp array, 1:8 with padding
* ---------------------------------------------------------------------------
* Bases and collectors at VSSA. The 5x5 array holds Q1 in the centre, the
* eight Q2 units around it and sixteen units on the rim, eight of them
* padding on E1.

.subckt hantrim_pnp E1 E2 VSSA

* Q1, centre unit
XQ1   VSSA VSSA E1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, eight units ringing Q1
XQ2a  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Padding on E1
* Emitter and base shorted, so these carry no current. Each adds its
* well-to-substrate junction to E1, which makes up the seven extra
* emitter junctions that E2 carries.
XPAD1 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD2 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD3 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD4 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD5 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD6 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD7 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XPAD8 VSSA E1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Rim dummies
XDUM1 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM2 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM3 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM4 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM5 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM6 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM7 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XDUM8 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends hantrim_pnp
