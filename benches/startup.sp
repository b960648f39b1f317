Hantrim start-up from a supply ramp at a fixed trim code
* ---------------------------------------------------------------------------
* startup.sp  Core, bias, start-up and op-amp at mid code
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
.include ../circuits/hantrim_core.spice

.tran 5n {tramp + 20u} 0 {max(5n, tramp/2000)}

.meas tran vref_v avg v(vref) from={tramp + 18u} to={tramp + 20u}
.meas tran done_s when v(done)=0.9 rise=1

.control
run
.endc
.end
