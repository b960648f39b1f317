Hantrim resistor array divider and branch ratios
* ---------------------------------------------------------------------------
* res_ratio.sp  Divider and branch ratios at the core's operating point
* ---------------------------------------------------------------------------
.param vbg=1.241
.param vx=0.704
.param dvbe=0.0538
.options num_threads=1

* ------------------------------------------------------------ array
* VBG, X and Z are held at their working levels (Z is X less VT ln 8), so
* every string carries its working current. VREF drives only its 10 pF.
XDUT vbg tapp x tapn y z vref 0 hantrim_res
Vbg  vbg 0 {vbg}
Vx   x 0 {vx}
Vz   z 0 {vx-dvbe}
Cref vref 0 10p

.control
op
let branch_a = (v(vbg)-v(x))/(-i(vx))
let branch_b = (v(vbg)-v(y))/(-i(vz))
let r3 = (v(y)-v(z))/(-i(vz))
let divider_error_pct = (v(vref)/v(vbg))/(205/212)*100 - 100
let branch_error_pct = branch_a/branch_b*100 - 100
let r3_error_pct = (branch_b/r3)/(68.5/6)*100 - 100
let rb_error_pct = ((v(tapp)-v(x))/(-i(vx)))/((v(tapn)-v(y))/(-i(vz)))*100 - 100
let tap_error_pct = ((v(tapp)-v(x))/(v(vbg)-v(x)))/((v(tapn)-v(y))/(v(vbg)-v(y)))*100 - 100
echo "divider_error_pct = $&divider_error_pct"
echo "branch_error_pct = $&branch_error_pct"
echo "r3_error_pct = $&r3_error_pct"
echo "rb_error_pct = $&rb_error_pct"
echo "tap_error_pct = $&tap_error_pct"
.endc
.end
