Hantrim trim range at codes 0, 32 and 63
* ---------------------------------------------------------------------------
* offset.sp  VREF and input-referred trim at the range ends
* ---------------------------------------------------------------------------
.param code=32
.options num_threads=1

Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 10
Ven  en 0 {vddd}
Vcal cal 0 0
Vb0 t0 0 {vddd*(code%2)}
Vb1 t1 0 {vddd*(floor(code/2)%2)}
Vb2 t2 0 {vddd*(floor(code/4)%2)}
Vb3 t3 0 {vddd*(floor(code/8)%2)}
Vb4 t4 0 {vddd*(floor(code/16)%2)}
Vb5 t5 0 {vddd*(floor(code/32)%2)}

XRES  vbg tapp x tapn y z vref 0 hantrim_res
XPNP  x z 0 hantrim_pnp
XAMP  vdda 0 tail d1 d2 inp inn tapp tapn vcm vcm vbg g1 g2 vbn vbc idac cal t0 t1 t2 t3 t4 t5 fade enb hantrim_opamp
XBIAS vdda 0 g2 vbg vbn vbc vcm idac en enb vbl hantrim_bias
XSTART vdda 0 g2 vbg en done supok vbl fade hantrim_startup
XCMP  vdda 0 g1 vbn rst cal cmp hantrim_cmp
Vrst rst 0 0
Cload vref 0 10p
.nodeset v(xbias.g1r)=1.24 v(xbias.xdref.rma)=1.23 v(xamp.xtrim.vcas)=0.75 v(g2)=1.22 v(vbg)=1.235 v(g1)=1.22 v(tapp)=0.97 v(tapn)=0.97 v(vbn)=0.61 v(vbc)=1.32 v(idac)=1.33 v(x)=0.675 v(z)=0.62

.control
* The copy loop in the DAC reference is slow at ss_cold, so the transient
* fallback of the operating point runs 200 us instead of 10 us.
optran 1 1 1 100n 200u 0
foreach code 0 32 63
  alterparam code=$code
  reset
  op
  let vref_now = v(vref)
  let vin_now = v(tapp)-v(tapn)
  let idd_now = -i(vdda)*1e6
  set vref_$code = "$&vref_now"
  set vin_$code = "$&vin_now"
  set idd_$code = "$&idd_now"
end
let vref_code0_v = $vref_0
let vref_code32_v = $vref_32
let vref_code63_v = $vref_63
let range_mv = ($vin_63 - $vin_0)*1e3
let lsb_uv = ($vin_63 - $vin_0)/63*1e6
let gain = ($vref_63 - $vref_0)/($vin_63 - $vin_0)
let idd_ua = $idd_32
echo "vref_code0_v = $&vref_code0_v"
echo "vref_code32_v = $&vref_code32_v"
echo "vref_code63_v = $&vref_code63_v"
echo "trim_range_mv = $&range_mv"
echo "lsb_uv = $&lsb_uv"
echo "offset_gain = $&gain"
echo "idd_static_ua = $&idd_ua"
.endc
.end
