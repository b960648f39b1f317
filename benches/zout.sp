Hantrim output impedance and DC load at code 32
* ---------------------------------------------------------------------------
* zout.sp  VREF against a DC load current, output impedance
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

* ------------------------------------------------------------ load
* Positive current sinks from VREF, negative sources into it. The loads are
* steps of one transient from the unloaded operating point, because an
* operating point of its own for each load lands now and then on the
* transient-op fallback at ss_cold, which is 1.5 mV off. Each step is held
* for 9 us, more than five loop time constants.
Iload vref 0 dc 0 ac 1 pwl(0 0 10u 0 11u 50n 20u 50n 21u 200n 30u 200n 31u 0 40u 0
+ 41u -50n 50u -50n 51u -200n 60u -200n)
.nodeset v(g2)=1.22 v(vbg)=1.235 v(g1)=1.22 v(tapp)=0.97 v(tapn)=0.97 v(vbn)=0.61 v(vbc)=1.32 v(idac)=1.33 v(x)=0.675 v(z)=0.62

.control
* ------------------------------------------------------------ settings
let limit_v = 1e-3
let drift_v = 50e-6
set failed = 0

* ------------------------------------------------------------ load steps
* VREF is the mean of a microsecond at the end of each step. It is kept as
* mV above 1 V, because a text copy holds six digits and compose reads a
* leading minus as a subtraction.
tran 20n 60u
set steps = ( 0 50 200 0 -50 -200 )
set levels = ""
let read_end = 9.9e-6
foreach load_na $steps
  let read_start = read_end - 1e-6
  meas tran vref_step avg v(vref) from=$&read_start to=$&read_end
  meas tran vbg_step avg v(vbg) from=$&read_start to=$&read_end
  let level_mv = 1e3*(vref_step - 1)
  echo "zout point: load $load_na nA, vref $&vref_step V, vbg $&vbg_step V"
  set levels = ( $levels $&level_mv )
  let read_end = read_end + 10e-6
end
destroy all

* ------------------------------------------------------------ figures from the steps
compose levels_mv values $levels
let shift = 1e-3*(levels_mv - levels_mv[0])
let return_uv = 1e6*shift[3]
if abs(shift[3]) gt drift_v
  echo "zout: VREF came back $&return_uv uV off after the sink steps, so it has not settled"
  set failed = 1
end
let zout_kohm = (shift[4] - shift[1])/100e-9/1e3

* The 1 mV load of each side lies between 0 and 50 nA or between 50 and
* 200 nA, by linear interpolation.
let sink_na = 0
let source_na = 0
if abs(shift[1]) ge limit_v
  let sink_na = 50*limit_v/abs(shift[1])
else
  if abs(shift[2]) ge limit_v
    let sink_na = 50 + 150*(limit_v - abs(shift[1]))/(abs(shift[2]) - abs(shift[1]))
  end
end
if abs(shift[4]) ge limit_v
  let source_na = 50*limit_v/abs(shift[4])
else
  if abs(shift[5]) ge limit_v
    let source_na = 50 + 150*(limit_v - abs(shift[4]))/(abs(shift[5]) - abs(shift[4]))
  end
end
echo "zout: 1 mV of shift at $&sink_na nA sunk and $&source_na nA sourced"
if (zout_kohm le 0) or (zout_kohm gt 1e3) or (sink_na le 0) or (source_na le 0)
  echo "zout: no resistive output, or VREF within 1 mV at 200 nA on one side"
  set failed = 1
end
let max_load_na = sink_na
if source_na lt sink_na
  let max_load_na = source_na
end
set zout_text = "$&zout_kohm"
set max_load_text = "$&max_load_na"

* ------------------------------------------------------------ impedance against frequency
alter iload dc = 0
ac dec 10 10 100meg
let zout_mag_kohm = mag(v(vref))/1e3
let zout_10hz_kohm = zout_mag_kohm[0]
echo "zout: $&zout_10hz_kohm kOhm at 10 Hz from .ac, 10 pF load"
wrdata zout_curve.txt zout_mag_kohm

* ------------------------------------------------------------ figures
if $failed = 0
  echo "zout_kohm = $zout_text"
  echo "max_load_na = $max_load_text"
else
  echo "zout: a check failed, so no figure is printed"
end
.endc
.end
