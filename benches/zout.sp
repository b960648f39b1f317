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
XAMP  vdda 0 tail d1 d2 inp inn tapp tapn vcm vcm vbg g1 g2 vbn vbc idac cal t0 t1 t2 t3 t4 t5 hantrim_opamp
XBIAS vdda 0 g2 vbg vbn vbc vcm idac en enb hantrim_bias
XSTART vdda 0 g2 vbg en done supok hantrim_startup
XCMP  vdda 0 g1 vbn rst cal cmp hantrim_cmp
Vrst rst 0 0
Cload vref 0 10p

* Positive current sinks from VREF, negative sources into it
Iload vref 0 dc 0 ac 1
.nodeset v(xbias.rt)=1.24 v(xbias.pg)=1.2 v(xbias.vbr)=0.63 v(g2)=1.22 v(vbg)=1.235 v(g1)=1.22 v(tapp)=0.97 v(tapn)=0.97 v(vbn)=0.61 v(vbc)=1.32 v(idac)=1.33 v(x)=0.675 v(z)=0.62

.control
* ------------------------------------------------------------ settings
let limit_v = 1e-3
let sweep_a = 200e-9
let step_a  = 4e-9
set failed = 0

* ------------------------------------------------------------ operating points
foreach load -200n -50n 0 50n 200n
  alter iload dc = $load
  op
  let vref_now = v(vref)
  let vbg_now = v(vbg)
  echo "zout point: load $load A, vref $&vref_now V, vbg $&vbg_now V"
  destroy all
end

* ------------------------------------------------------------ load sweep
* Each side is read where VREF first leaves the 1 mV band around the
* unloaded value, by linear interpolation between steps. Every step needs
* gmin stepping, so the sweep is kept to 101 points, and it must match
* sweep_a and step_a above.
alter iload dc = 0
dc iload -200n 200n 4n
let points = length(v(vref))
let middle = (points - 1)/2
let load_a = -sweep_a + step_a*vector(points)
let shift = v(vref) - v(vref)[middle]
let span = 12
let zout_kohm = (shift[middle - span] - shift[middle + span])/(2*span*step_a)/1e3
if (zout_kohm le 0) or (zout_kohm gt 1e3)
  echo "zout: no resistive output ($&zout_kohm kOhm)"
  set failed = 1
end

let sink_na = 0
let k = middle + 1
while k lt points
  if abs(shift[k]) gt limit_v
    let under = limit_v - abs(shift[k-1])
    let over = abs(shift[k]) - limit_v
    let sink_na = 1e9*(load_a[k-1] + step_a*under/(under + over))
    break
  end
  let k = k + 1
end
let source_na = 0
let k = middle - 1
while k ge 0
  if abs(shift[k]) gt limit_v
    let under = limit_v - abs(shift[k+1])
    let over = abs(shift[k]) - limit_v
    let source_na = -1e9*(load_a[k+1] - step_a*under/(under + over))
    break
  end
  let k = k - 1
end
if (sink_na le 0) or (source_na le 0)
  echo "zout: VREF stays within 1 mV up to 200 nA on one side, widen the sweep"
  set failed = 1
end
echo "zout: 1 mV of shift at $&sink_na nA sunk and $&source_na nA sourced"
let max_load_na = sink_na
if source_na lt sink_na
  let max_load_na = source_na
end

* Vectors go with their plot, so the figures are kept as text
set zout_text = "$&zout_kohm"
set max_load_text = "$&max_load_na"
destroy all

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
