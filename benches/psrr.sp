Hantrim supply rejection at 1 MHz
* ---------------------------------------------------------------------------
* psrr.sp  VREF ripple against VDDA ripple, 10 pF load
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
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"
ac dec 20 1e3 1e9
let gain_db = db(v(vref)/v(vdda))
meas ac ripple_db find gain_db at=1e6
let psrr_db = -ripple_db
echo "psrr_db = $&psrr_db"

* ------------------------------------------------------------ curve for the datasheet
let psrr_curve_db = -gain_db
wrdata psrr_curve.txt psrr_curve_db
.endc
.end
