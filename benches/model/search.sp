Hantrim model search on the transistors
* ---------------------------------------------------------------------------
* search.sp  Transistor search, code and settling after CAL
* ---------------------------------------------------------------------------
* The macro starts at its operating point with EN high. The logic is reset
* for its first 200 ns and then runs the whole search with its own 8 MHz
* timing in one continuous transient.
*
* The logic is in reset while the operating point is solved, so the point is
* taken without alternating between the analog and the event-driven
* solution (noopalter). With the core of tests/faults/q2_seven_units.patch
* at ss_cold, DONE and SUPOK sat near the bridge thresholds and the
* alternation failed after ten rounds, which voided the run; with noopalter
* the same deck ran and gave VREF 1.167 V at code 31.
.options num_threads=1 noopalter

* ------------------------------------------------------------ supplies
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 10
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 10
Cddd vddd 0 1p

* ------------------------------------------------------------ enable and clock
Ven en_s 0 {vddd}
Ren en_s en 1k
Vrl logic_en_s 0 pwl(0 0 200n 0 202n {vddd})
Rrl logic_en_s logic_en 1k
Vclk clk_raw 0 pulse(0 {vddd} 300n 1n 1n 61.5n 125n)
Bclk clk_s 0 v = v(clk_raw) * (v(valid) < 0.9 ? 1 : 0)
Rclk clk_s clk 200
Cclk clk 0 20f

* ------------------------------------------------------------ macro and logic
XDUT vdda 0 en vref done supok cmp cal rst t0 t1 t2 t3 t4 t5 hantrim_core
XLOG vddd 0 clk logic_en done supok cmp t0 t1 t2 t3 t4 t5 cal rst valid hantrim_logic_io
Cload vref 0 10p
.nodeset v(xdut.g2)=1.22 v(xdut.vbg)=1.235 v(xdut.g1)=1.22 v(xdut.tapp)=0.97 v(xdut.tapn)=0.97 v(xdut.vbn)=0.61 v(xdut.vbc)=1.32 v(xdut.idac)=1.33 v(xdut.x)=0.675 v(xdut.z)=0.62

.include CORE
.include LOGIC

.control
save vref valid cal t0 t1 t2 t3 t4 t5
tran 5n 14u
meas tran vref_v avg v(vref) from=13u to=14u
let code = (v(t0) gt 0.9) + 2*(v(t1) gt 0.9) + 4*(v(t2) gt 0.9) + 8*(v(t3) gt 0.9) + 16*(v(t4) gt 0.9) + 32*(v(t5) gt 0.9)
meas tran trim_code find code at=13.9u
meas tran cal_rise_s when v(cal)=0.9 rise=1
meas tran cal_fall_s when v(cal)=0.9 fall=last
meas tran vref_close find v(vref) at=cal_fall_s
let error_mv = abs(v(vref) - vref_v) * 1e3
meas tran settled_s when error_mv=1 fall=last
echo "search_code = $&trim_code"
echo "search_vref = $&vref_v"
echo "cal_rise_s = $&cal_rise_s"
echo "cal_fall_s = $&cal_fall_s"
echo "vref_close = $&vref_close"
echo "settled_s = $&settled_s"
.endc
.end
