Hantrim wake by EN at a constant supply
* ---------------------------------------------------------------------------
* enwake.sp  EN low for {toff}, then high, with VDDA held up
* ---------------------------------------------------------------------------
.param toff=2u
.param ton=30u
.options num_threads=1

* ------------------------------------------------------------ supplies
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 10
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 10
Cddd vddd 0 1p

* ------------------------------------------------------------ enable and clock
* The macro first wakes with EN, runs calibrated, drops EN for toff and
* wakes again. The clock runs throughout, as an always-on clock would.
Ven en_s 0 pwl(0 0 100n 0 102n {vddd} {ton} {vddd} {ton+2n} 0 {ton+toff} 0 {ton+toff+2n} {vddd})
Ren en_s en 1k
Vclk clk_s 0 pulse(0 {vddd} 100n 1n 1n 61.5n 125n)
Rclk clk_s clk 200
Cclk clk 0 20f

* ------------------------------------------------------------ macro and logic
XDUT vdda 0 en vref done supok cmp cal rst t0 t1 t2 t3 t4 t5 hantrim_core
XLOG vddd 0 clk en done supok cmp t0 t1 t2 t3 t4 t5 cal rst valid hantrim_logic_io
Cload vref 0 10p

.include ../circuits/hantrim_core.spice
.include include/logic.spi

.tran 5n {ton + toff + 30u} 0 5n uic

.control
save vdda en vref done supok cal rst valid t0 t1 t2 t3 t4 t5 xdut.idac xdut.g2 xdut.vbg
run
meas tran en_rise when v(en)=0.9 rise=2
let tend = time[length(time)-1]
let tfrom = tend - 2u
meas tran vref_v avg v(vref) from=$&tfrom to=$&tend
let err = abs(v(vref) - vref_v)
meas tran settle_s when err=1m cross=last
let wake_us = (settle_s - en_rise)*1e6
echo "wake_us = $&wake_us"
let tlow = en_rise - 0.1u
meas tran done_low find v(done) at=$&tlow
meas tran supok_low find v(supok) at=$&tlow

* DAC reference when the second search starts, against its final value
meas tran idac_v avg v(xdut.idac) from=$&tfrom to=$&tend
meas tran cal_rise when v(cal)=0.9 rise=2
meas tran idac_at_cal find v(xdut.idac) at=cal_rise
let idac_err_mv = (idac_at_cal - idac_v)*1e3
echo "idac_err_mv = $&idac_err_mv"

let code = (v(t0) gt 0.9) + 2*(v(t1) gt 0.9) + 4*(v(t2) gt 0.9) + 8*(v(t3) gt 0.9) + 16*(v(t4) gt 0.9) + 32*(v(t5) gt 0.9)
let tcode = tend - 1u
meas tran code_final find code at=$&tcode
let trim_code = code_final
echo "trim_code = $&trim_code"
wrdata enwake_waveforms.txt v(en) v(done) v(cal) code v(vref) v(xdut.idac) v(xdut.g2) v(xdut.vbg)
.endc
.end
