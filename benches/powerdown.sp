Hantrim power-down current
* ---------------------------------------------------------------------------
* powerdown.sp  Running macro taken to power-down by EN
* ---------------------------------------------------------------------------
.options num_threads=1

* ------------------------------------------------------------ supplies and pins
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 10
Ven  en_s 0 pwl(0 {vddd} 10u {vddd} 10.005u 0)
Ren  en_s en 1k
Rcal cal 0 1k
Rrst rst 0 1k
Rb0 t0 0 1k
Rb1 t1 0 1k
Rb2 t2 0 1k
Rb3 t3 0 1k
Rb4 t4 0 1k
Rb5 t5 0 1k

XDUT vdda 0 en vref done supok cmp cal rst t0 t1 t2 t3 t4 t5 hantrim_core
Cload vref 0 10p
.include ../circuits/hantrim_core.spice

.control
tran 10n 40u uic
meas tran vref_on_v avg v(vref) from=8u to=10u
meas tran ipd_a avg i(vdda) from=35u to=40u
let ipd_na = -ipd_a*1e9
echo "ipd_na = $&ipd_na"
.endc
.end
