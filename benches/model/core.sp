Hantrim model parameters from the core at fixed codes
* ---------------------------------------------------------------------------
* core.sp  Core settled at fixed codes, offset and supply steps
* ---------------------------------------------------------------------------
* One transient holds each condition for 20 us and reads the last 1 us. The
* DC solution of the whole macro is not trusted to 0.1 mV at ss_cold (gmin
* and source stepping fail there), so the core settles on its own instead.
.param seg=20u
.param c=SEARCH_CODE
.options num_threads=1

* ------------------------------------------------------------ segments
* code: 0, 32, 63, searched, then 32 for the offset and supply steps
.param c1=0 c2=32 c3=63 c4={c} c5=32 c6=32 c7=32 c8=32
.func bit(code, k) {vddd * (floor(code / 2**k) % 2)}

.subckt trim_bit OUT k=0
Vbit drive 0 pwl(0 {bit(c1,k)} {1*seg} {bit(c1,k)} {1*seg+1n} {bit(c2,k)}
+ {2*seg} {bit(c2,k)} {2*seg+1n} {bit(c3,k)} {3*seg} {bit(c3,k)} {3*seg+1n} {bit(c4,k)}
+ {4*seg} {bit(c4,k)} {4*seg+1n} {bit(c5,k)})
Rbit drive OUT 1k
.ends trim_bit

Xb0 t0 trim_bit k=0
Xb1 t1 trim_bit k=1
Xb2 t2 trim_bit k=2
Xb3 t3 trim_bit k=3
Xb4 t4 trim_bit k=4
Xb5 t5 trim_bit k=5

* ------------------------------------------------------------ supply and offset
* Vos sits between the divider tap and the op-amp, so the amplifier sees its
* own offset while the core sees the tap difference that Vos forces.
Vdda vdda_s 0 pwl(0 {vdd} {6*seg} {vdd} {6*seg+10n} {vdd+0.05} {7*seg} {vdd+0.05}
+ {7*seg+10n} {vdd-0.05})
Rdda vdda_s vdda 10
Ven  en 0 {vddd}
Vcal cal 0 0
Vrst rst 0 0
Vos  tapp_r tapp pwl(0 0 {4*seg} 0 {4*seg+10n} 0.5m {5*seg} 0.5m {5*seg+10n} -0.5m
+ {6*seg} -0.5m {6*seg+10n} 0)

* ------------------------------------------------------------ core
* Vq1 and Vq2 read the emitter currents.
XRES  vbg tapp_r x tapn y z vref 0 hantrim_res
Vq1   x xe 0
Vq2   z ze 0
XPNP  xe ze 0 hantrim_pnp
XAMP  vdda 0 tail d1 d2 inp inn tapp tapn vcm vcm vbg g1 g2 vbn vbc idac cal t0 t1 t2 t3 t4 t5 fade enb hantrim_opamp
XBIAS vdda 0 g2 vbg vbn vbc vcm idac en enb vbl hantrim_bias
XSTART vdda 0 g2 vbg en done supok vbl fade hantrim_startup
XCMP  vdda 0 g1 vbn rst cal cmp hantrim_cmp
Cload vref 0 10p
.nodeset v(g2)=1.22 v(vbg)=1.235 v(g1)=1.22 v(tapp)=0.97 v(tapn)=0.97 v(vbn)=0.61 v(vbc)=1.32 v(idac)=1.33 v(x)=0.675 v(z)=0.62

.control
save vref vbg tapp_r tapn x y z vq1#branch vq2#branch
tran 10n 160.01u 0 20n
let vin = v(tapp_r) - v(tapn)
let seg = 20u
foreach point 1 2 3 4 5 6 7 8
  let stop = $point * seg
  let start = stop - 1u
  meas tran vref_p avg v(vref) from=start to=stop
  meas tran vbg_p avg v(vbg) from=start to=stop
  meas tran vin_p avg vin from=start to=stop
  meas tran iq1_p avg i(vq1) from=start to=stop
  meas tran iq2_p avg i(vq2) from=start to=stop
  meas tran x_p avg v(x) from=start to=stop
  meas tran y_p avg v(y) from=start to=stop
  meas tran z_p avg v(z) from=start to=stop
  meas tran vref_a find v(vref) at=start
  meas tran vref_b find v(vref) at=stop
  let drift_p = abs(vref_b - vref_a)
  echo "vref_p$point = $&vref_p"
  echo "vbg_p$point = $&vbg_p"
  echo "vin_p$point = $&vin_p"
  echo "iq1_p$point = $&iq1_p"
  echo "iq2_p$point = $&iq2_p"
  echo "x_p$point = $&x_p"
  echo "y_p$point = $&y_p"
  echo "z_p$point = $&z_p"
  echo "drift_p$point = $&drift_p"
end
.endc
.end
