Hantrim DC shift under supply injection
* ---------------------------------------------------------------------------
* emi.sp  150 mV sine on VDDA from the settled point
* ---------------------------------------------------------------------------
.param fin=1e8
.param tquiet=2u
.param tinject=10u
.options num_threads=1

* ------------------------------------------------------------ supplies and pins
* The sine starts at zero phase after the quiet interval, so the run begins
* at the settled operating point.
Vdda vdda_s 0 dc {vdd} sin({vdd} 0.15 {fin} {tquiet} 0 0)
Rdda vdda_s vdda 10
Venr en_s 0 {vddd}
Ren  en_s en 1k
Rcal cal 0 1k
Rrst rst 0 1k
Rb0 t0 0 1k
Rb1 t1 0 1k
Rb2 t2 0 1k
Rb3 t3 0 1k
Rb4 t4 0 1k
Vb5 t5_s 0 {vddd}
Rb5 t5_s t5 1k

XDUT vdda 0 en vref done supok cmp cal rst t0 t1 t2 t3 t4 t5 hantrim_core
Cload vref 0 10p
.include ../circuits/hantrim_core.spice
.nodeset v(xdut.g2)=1.22 v(xdut.vbg)=1.235 v(xdut.g1)=1.22 v(xdut.tapp)=0.97 v(xdut.tapn)=0.97 v(xdut.vbn)=0.61 v(xdut.vbc)=1.32 v(xdut.idac)=1.33 v(xdut.x)=0.675 v(xdut.z)=0.62

.tran {min(5n, 0.04/fin)} 12u 0 {min(5n, 0.04/fin)}

.control
save vref done xdut.xstart.pd vdda
run
meas tran vref_quiet avg v(vref) from=1u to=2u
meas tran vref_late avg v(vref) from=11u to=12u
meas tran vref_mid avg v(vref) from=9u to=10u
let shift_pct = 100*abs(vref_late - vref_quiet)/vref_quiet
let drift_pct = 100*abs(vref_late - vref_mid)/vref_quiet
echo "shift_pct = $&shift_pct"
echo "running_drift_pct = $&drift_pct"
meas tran done_min min v(done) from=2u to=12u
meas tran pulldown_max max v(xdut.xstart.pd) from=2u to=12u
let refires = (done_min lt 0.9) + (pulldown_max gt 0.9)
echo "refires = $&refires"
.endc
.end
