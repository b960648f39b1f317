Hantrim input balance under supply ripple
* ---------------------------------------------------------------------------
* balance.sp  Differential and gate-to-tail ripple at the pair
* ---------------------------------------------------------------------------
.options num_threads=1

Vdda vdda_s 0 dc {vdd} ac 1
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

.control
ac dec 20 1e5 2e9
let vd = 100*mag((v(xdut.inp)-v(xdut.inn))/v(vdda))
let vcs = 100*mag((v(xdut.inp)+v(xdut.inn))/2-v(xdut.tail))/mag(v(vdda))
meas ac vd_pct_1meg find vd at=1e6
meas ac vd_pct_10meg find vd at=1e7
meas ac vd_pct_100meg find vd at=1e8
meas ac vd_pct_1g find vd at=1e9
meas ac vcs_pct_1meg find vcs at=1e6
meas ac vcs_pct_10meg find vcs at=1e7
meas ac vcs_pct_100meg find vcs at=1e8
meas ac vcs_pct_1g find vcs at=1e9
.endc
.end
