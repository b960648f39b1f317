* ---------------------------------------------------------------------------
* hantrim_pair.spice  Op-amp input pair, common centroid
* ---------------------------------------------------------------------------
* Four units a side in the order ABBA BAAB between two end dummies. INN
* (from TAPN) drains into D1, the mirror-diode side, and INP (from TAPP)
* into D2, the cascoded output leg.

.subckt hantrim_pair INP INN D1 D2 TAIL VSSA

* INN side, 4 x 100 um2 = 400 um2 for 0.5 mV offset sigma
XMA1 D1 INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit
XMA2 D1 INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit
XMA3 D1 INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit
XMA4 D1 INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit

* INP side, matched
XMB1 D2 INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit
XMB2 D2 INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit
XMB3 D2 INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit
XMB4 D2 INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2 unit

* End dummies, off
XMD1 TAIL VSSA TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ dummy, same unit
XMD2 TAIL VSSA TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ dummy, same unit

.ends hantrim_pair
