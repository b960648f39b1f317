Hantrim wake with supply injection throughout
* ---------------------------------------------------------------------------
* wake_noisy.sp  Wake and calibration under 150 mV on VDDA
* ---------------------------------------------------------------------------
* The sine sits on VDDA from the first instant, so the search runs under
* it. The same wake is then repeated on a quiet supply, and the shift of
* the settled VREF between the two is printed.
.param tramp=5u
.param ripple=0.15
.param fin=1e7
.param tmax=5n
.options num_threads=1

.include include/wake_body.spi

.tran {min(tmax, 0.04/fin)} {tramp + 40u} 0 {min(tmax, 0.04/fin)} uic
.csparam tstop = {tramp + 40u}

.control
save vref vdda_s t0 t1 t2 t3 t4 t5
run
let tend = time[length(time)-1]
set complete = 1
if tend lt (tstop - 1n)
  echo "wake_noisy: the noisy run stopped at $&tend s"
  set complete = 0
end
let tfinal = tend - 5u
meas tran vref_v avg v(vref) from=$&tfinal to=$&tend
let code = (v(t0) gt 0.9) + 2*(v(t1) gt 0.9) + 4*(v(t2) gt 0.9) + 8*(v(t3) gt 0.9) + 16*(v(t4) gt 0.9) + 32*(v(t5) gt 0.9)
meas tran trim_code find code at=$&tfinal
set vref_noisy = "$&vref_v"

* peak of VREF over one 100 ns window, with the supply source at or above
* 1.62 V (1 uV for rounding); the window holds whole ripple periods
linearize vref vdda_s
let nwin = floor(100n/(time[1] - time[0]) + 0.5)
let npts = length(time)
if $complete eq 1
  let vint = integ(v(vref))
  let iend = npts - 1
  let istart = npts - 1 - nwin
  let vwin = (vint[$&nwin,$&iend] - vint[0,$&istart])/(time[$&nwin,$&iend] - time[0,$&istart])
  let inrange = v(vdda_s)[$&nwin,$&iend] ge 1.619999
  if vecmax(inrange) gt 0.5
    let vref_peak_avg_v = vecmax(vwin * inrange)
    echo "vref_peak_avg_v = $&vref_peak_avg_v"
  else
    echo "vref_peak_avg_v: supply never reached 1.62 V, no figure"
  end
end

* quiet reference, with the step limit of a quiet wake
alterparam ripple=0
alterparam fin=1e5
reset
run
let tend = time[length(time)-1]
if tend lt (tstop - 1n)
  echo "wake_noisy: the quiet run stopped at $&tend s"
  set complete = 0
end
let tfinal = tend - 5u
meas tran vref_quiet_v avg v(vref) from=$&tfinal to=$&tend
let code_quiet = (v(t0) gt 0.9) + 2*(v(t1) gt 0.9) + 4*(v(t2) gt 0.9) + 8*(v(t3) gt 0.9) + 16*(v(t4) gt 0.9) + 32*(v(t5) gt 0.9)
meas tran trim_code_quiet find code_quiet at=$&tfinal
* a run cut short prints no figure
if $complete eq 1
  let shift_pct = 100*abs($vref_noisy - vref_quiet_v)/vref_quiet_v
  echo "shift_pct = $&shift_pct"
end
.endc
.end
