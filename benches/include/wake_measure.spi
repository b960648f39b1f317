* ---------------------------------------------------------------------------
* wake_measure.spi  Wake figures from one transient
* ---------------------------------------------------------------------------
.tran {min(tmax, 0.04/fin)} {tramp + 40u} 0 {min(tmax, 0.04/fin)} uic

.control
save vdda vdda_s vref done supok cal rst valid t0 t1 t2 t3 t4 t5 i(vdda) xdut.vbg xdut.g2 xdut.xstart.pd
save @m.xdut.xamp.xtrim.xdac0.xmu.msky130_fd_pr__pfet_01v8_lvt[id]
run

* final value and settling
let tend = time[length(time)-1]
let tfinal = tend - 5u
let tcode = tend - 1u
meas tran vref_v avg v(vref) from=$&tfinal to=$&tend
let err = abs(v(vref) - vref_v)
meas tran wake_s when err=1m cross=last
let wake_us = wake_s*1e6
echo "wake_us = $&wake_us"

* VALID against the settled reference
meas tran valid_s when v(valid)=0.9 rise=1
meas tran vref_at_valid find v(vref) at=valid_s
let valid_us = valid_s*1e6
let valid_err_mv = abs(vref_at_valid - vref_v)*1e3
echo "valid_us = $&valid_us"
echo "valid_err_mv = $&valid_err_mv"

* idle current with the clock stopped
meas tran idd_a avg i(vdda) from=$&tfinal to=$&tend
let idd_ua = -idd_a*1e6
echo "idd_ua = $&idd_ua"

* trim code at the end
let code = (v(t0) gt 0.9) + 2*(v(t1) gt 0.9) + 4*(v(t2) gt 0.9) + 8*(v(t3) gt 0.9) + 16*(v(t4) gt 0.9) + 32*(v(t5) gt 0.9)
meas tran code_final find code at=$&tcode
let trim_code = code_final
echo "trim_code = $&trim_code"

* start-up peak, with the supply source at or above 1.62 V (1 uV for rounding)
let inrange = v(vdda_s) ge 1.619999
if vecmax(inrange) gt 0.5
  let vref_peak_v = vecmax(v(vref) * inrange)
  echo "vref_peak_v = $&vref_peak_v"
else
  echo "vref_peak_v: supply never reached 1.62 V, no figure"
end

* DAC unit current at the first decision against the last
* The FSM samples CMP two clocks after RST_CMP first falls, and the last
* bit two clocks before CAL falls.
let unit_first = -1
let unit_last = -1
let rst_fall_s = -1
let cal_fall_s = -1
meas tran rst_fall_s when v(rst)=0.9 fall=1
meas tran cal_fall_s when v(cal)=0.9 fall=1
if rst_fall_s gt 0 and cal_fall_s gt rst_fall_s
  let t_first = rst_fall_s + 250n
  let t_last = cal_fall_s - 250n
  let unit_a = abs(@m.xdut.xamp.xtrim.xdac0.xmu.msky130_fd_pr__pfet_01v8_lvt[id])
  meas tran unit_first find unit_a at=$&t_first
  meas tran unit_last find unit_a at=$&t_last
end
if unit_first gt 0 and unit_last gt 0
  let idac_err_pct = 100*abs(unit_first - unit_last)/unit_last
  let search_us = (t_last - t_first)*1e6
  echo "idac_err_pct = $&idac_err_pct"
  echo "idac_search_us = $&search_us"
else
  echo "idac_err_pct: no search found in the wake, no figure"
end

wrdata wake_startup.txt v(vdda) v(xdut.g2) v(xdut.vbg) v(done) v(xdut.xstart.pd) v(vref)
wrdata wake_waveforms.txt v(vdda) v(done) v(supok) v(cal) v(rst) code v(vref) v(valid)
.endc
