Hantrim pnp array emitter-voltage difference at equal currents
* ---------------------------------------------------------------------------
* pnp_ratio.sp  E1 against E2 at equal emitter currents
* ---------------------------------------------------------------------------
.param ie=3u
.options num_threads=1

* ------------------------------------------------------------ array
* Each emitter takes the core's branch current from VDDA through a
* current source, with bases and collectors at VSSA.
XDUT e1 e2 0 hantrim_pnp
Vdda vdda 0 {vdd}
Ie1  vdda e1 {ie}
Ie2  vdda e2 {ie}

* ------------------------------------------------------------ ideal reference
* VT ln 8 at the simulation temperature
Bvt  vt 0 V = 8.617333262e-5*(temper+273.15)*ln(8)
Rvt  vt 0 1meg

.control
op
let dvbe_mv = (v(e1)-v(e2))*1e3
let ideal_mv = v(vt)*1e3
let dvbe_error_pct = (v(e1)-v(e2))/v(vt)*100 - 100
echo "dvbe_mv = $&dvbe_mv"
echo "ideal_mv = $&ideal_mv"
echo "dvbe_error_pct = $&dvbe_error_pct"
.endc
.end
