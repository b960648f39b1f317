Hantrim model timeline from a supply ramp
* ---------------------------------------------------------------------------
* startup.sp  Start-up, READY and settling at mid code
* ---------------------------------------------------------------------------
.param tramp=5u
.options num_threads=1

Vdda vdda_s 0 pwl(0 0 {tramp} {vdd})
Rdda vdda_s vdda 10
Ven  en_s 0 pwl(0 0 {tramp} {vddd})
Ren  en_s en 1k
Rcal cal 0 1k
Rrst rst 0 1k
Rb0 t0 0 1k
Rb1 t1 0 1k
Rb2 t2 0 1k
Rb3 t3 0 1k
Rb4 t4 0 1k
Vb5 t5_s 0 pwl(0 0 {tramp} {vddd})
Rb5 t5_s t5 1k

XDUT vdda 0 en vref done supok cmp cal rst t0 t1 t2 t3 t4 t5 hantrim_core
Cload vref 0 10p
.include CORE

.control
save vref done supok
tran 5n 30u 0 10n
meas tran vref_final avg v(vref) from=28u to=30u
meas tran done_s when v(done)=0.9 rise=1
meas tran supok_s when v(supok)=0.9 rise=1
let error_mv = abs(v(vref) - vref_final) * 1e3
meas tran settled_s when error_mv=1 fall=last
echo "vref_final = $&vref_final"
echo "done_s = $&done_s"
echo "supok_s = $&supok_s"
echo "settled_s = $&settled_s"
.endc
.end
