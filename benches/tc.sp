Hantrim temperature coefficient, calibrated at each temperature
* ---------------------------------------------------------------------------
* tc.sp  Calibrated VREF from -20 C to 110 C, box method
* ---------------------------------------------------------------------------
* Each temperature is one continuous transient from the operating point: the
* logic is held in reset for 200 ns and then runs the whole search on the
* transistor comparator path with its own 8 MHz timing, as in trim.sp.
*
* The logic is in reset while each operating point is solved, so the point
* is taken without alternating between the analog and the event-driven
* solution (noopalter). At ss_cold and -20 C, in the run of .ci/run on a
* fresh clone of 8786b5a, the alternation failed after ten rounds at the
* operating point and again at the transient's own, and that temperature
* gave no figure.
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

.include ../circuits/hantrim_core.spice
.include include/logic.spi

.control
* ------------------------------------------------------------ settings
* VALID rises 32 clocks after the loop closes. VREF is read over the last
* microsecond, which must start at least 1 us after VALID.
set temps   = ( -20 -5 10 25 40 55 70 85 100 110 )
let tstop   = 21u
let tread   = 20u
let settle  = 1u
let slow_mv = -2.3
let fast_mv = -1.3
set vrefs   = ""
set vebs    = ""
set kelvins = ""
set failed  = 0

foreach celsius $temps

* ------------------------------------------------------------ operating point
  reset
  option temp = $celsius
  op
  let vbg_op  = v(xdut.vbg)
  let vref_op = v(vref)
  let veb = v(xdut.x)
  let ok_op = (vbg_op gt 1.0) and (vbg_op lt 1.6) and (vref_op gt 0.97) and (vref_op lt 1.56)
  let ok_op = ok_op and (veb gt 0.4) and (veb lt 0.95)
  if ok_op = 0
    echo "tc: no valid operating point at $celsius C (vbg $&vbg_op V, vref $&vref_op V)"
    set failed = 1
  end
  let kelvin = $celsius + 273.15
  set kelvins = ( $kelvins $&kelvin )
  set vebs = ( $vebs $&veb )
  set veb_text = "$&veb"
  destroy all

* ------------------------------------------------------------ search and settling
  save vref valid cal t0 t1 t2 t3 t4 t5 vddd
  tran 5n $&tstop
  let tend = time[length(time)-1]
  if tend lt (tstop - 1n)
    echo "tc: transient stopped at $&tend s at $celsius C"
    set failed = 1
  end
  let valid_s = tstop
  meas tran valid_s when v(valid)=0.9 rise=1
  if valid_s gt (tread - settle)
    echo "tc: VALID late or missing at $celsius C"
    set failed = 1
  end
  let vdl = 0.1*v(vddd)[length(time)-1]
  let vdh = 0.9*v(vddd)[length(time)-1]
  let rails = 1
  let rails = rails and ((v(t0)[length(time)-1] lt vdl) or (v(t0)[length(time)-1] gt vdh))
  let rails = rails and ((v(t1)[length(time)-1] lt vdl) or (v(t1)[length(time)-1] gt vdh))
  let rails = rails and ((v(t2)[length(time)-1] lt vdl) or (v(t2)[length(time)-1] gt vdh))
  let rails = rails and ((v(t3)[length(time)-1] lt vdl) or (v(t3)[length(time)-1] gt vdh))
  let rails = rails and ((v(t4)[length(time)-1] lt vdl) or (v(t4)[length(time)-1] gt vdh))
  let rails = rails and ((v(t5)[length(time)-1] lt vdl) or (v(t5)[length(time)-1] gt vdh))
  let rails = rails and (v(valid)[length(time)-1] gt vdh) and (v(cal)[length(time)-1] lt vdl)
  if rails = 0
    echo "tc: search not finished at $celsius C (VALID, CAL or a trim bit off its rail)"
    set failed = 1
  end
  let code = (v(t0) gt 0.9) + 2*(v(t1) gt 0.9) + 4*(v(t2) gt 0.9) + 8*(v(t3) gt 0.9) + 16*(v(t4) gt 0.9) + 32*(v(t5) gt 0.9)
  let code_end = code[length(time)-1]
  meas tran vref_t avg v(vref) from=$&tread to=$&tstop
  set vrefs = ( $vrefs $&vref_t )
  echo "tc point: temp $celsius C, code $&code_end, vref $&vref_t V, veb1 $veb_text V, valid at $&valid_s s"
  destroy all
end

* ------------------------------------------------------------ temperature check
* The emitter of Q1 must fall by about 1.5 to 2 mV/K between points, which
* shows that each run took its own temperature.
compose temperatures values $kelvins
compose vref_all values $vrefs
compose veb_all values $vebs
let npoints = length(temperatures)
if (npoints lt 8) or (length(vref_all) ne npoints) or (length(veb_all) ne npoints)
  echo "tc: $&npoints temperatures but not one VREF and one VEB for each"
  set failed = 1
end
let k = 1
while k lt npoints
  let slope_mv = 1e3*(veb_all[k] - veb_all[k-1])/(temperatures[k] - temperatures[k-1])
  if (slope_mv lt slow_mv) or (slope_mv gt fast_mv)
    echo "tc: VEB of Q1 moves $&slope_mv mV/K below point $&k"
    set failed = 1
  end
  let k = k + 1
end
let veb_slope_mv = 1e3*(veb_all[npoints-1] - veb_all[0])/(temperatures[npoints-1] - temperatures[0])
echo "tc: VEB of Q1 moves $&veb_slope_mv mV/K from -20 C to 110 C"

* ------------------------------------------------------------ box figure
if $failed = 0
  let vmax = vecmax(vref_all)
  let vmin = vecmin(vref_all)
  let vmean = mean(vref_all)
  let span = temperatures[npoints-1] - temperatures[0]
  let tc_ppm = 1e6*(vmax - vmin)/(vmean*span)
  let span_mv = 1e3*(vmax - vmin)
  echo "span_mv = $&span_mv"
  echo "tc_ppm = $&tc_ppm"
else
  echo "tc: a run failed its checks, so no figure is printed"
end
.endc
.end
