Hantrim output noise at VREF
* ---------------------------------------------------------------------------
* noise.sp  VREF noise density and 0.1 to 10 Hz noise, code 32
* ---------------------------------------------------------------------------
* The macro sits at its operating point with EN high, CAL low and the trim
* word fixed at mid code 32. KLU is not used because it breaks .noise.
.options num_threads=1 sparse

* ------------------------------------------------------------ supplies and pins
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

* ------------------------------------------------------------ macro
XDUT vdda 0 en vref done supok cmp cal rst t0 t1 t2 t3 t4 t5 hantrim_core
Cload vref 0 10p
.include ../circuits/hantrim_core.spice
.nodeset v(xdut.g2)=1.22 v(xdut.vbg)=1.235 v(xdut.g1)=1.22 v(xdut.tapp)=0.97 v(xdut.tapn)=0.97 v(xdut.vbn)=0.61 v(xdut.vbc)=1.32 v(xdut.idac)=1.33 v(xdut.x)=0.675 v(xdut.z)=0.62

.control
* ------------------------------------------------------------ operating point
set failed = 0
op
let vbg_op  = v(xdut.vbg)
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"
if (vbg_op lt 1.15) or (vbg_op gt 1.32) or (vref_op lt 1.12) or (vref_op gt 1.28)
  echo "noise: no valid operating point (vbg $&vbg_op V, vref $&vref_op V)"
  set failed = 1
end
destroy all

* ------------------------------------------------------------ noise, 0.1 to 10 Hz
* One summary point keeps every device's own spectrum in the noise1 plot.
noise v(vref) vdda dec 20 0.1 10 1
setplot noise1

* The grid holds 1 Hz exactly, 20 points above 0.1 Hz
let at_1hz = 0
while frequency[at_1hz] lt 0.999
  let at_1hz = at_1hz + 1
end
if abs(frequency[at_1hz] - 1) gt 1e-3
  echo "noise: no grid point at 1 Hz"
  set failed = 1
end
let vn_1hz_uv = 1e6*onoise_spectrum[at_1hz]

* Trapezoids on the squared density over the log-spaced points
let power = integ(onoise_spectrum^2)
let vn_band = sqrt(power[length(power)-1])
let vn_0p1_10hz_uv = 1e6*vn_band
let vn_total_uv = 1e6*noise2.onoise_total
let integ_error = abs(vn_0p1_10hz_uv/vn_total_uv - 1)
if integ_error gt 0.05
  echo "noise: band integral $&vn_0p1_10hz_uv uV against $&vn_total_uv uV from ngspice"
  set failed = 1
end

* ------------------------------------------------------------ resistor share
* The VBN floor in hantrim_bias is 20 series units of res_high_po, each a
* head and a body resistor. Its part of the output noise at 1 Hz must be a
* positive number, which shows that the poly resistors are noisy in this
* run. It is far below the total, which the pnp and pair flicker noise set. The drawn core's resistors are renumbered by extraction, so a
* string of a schematic leaf is named here.
set head = ".rhead"
set body = ".rbody"
let floor_power = 0*onoise_spectrum
let k = 1
while k le 20
  set unit = "onoise_r.xdut.xbias.xrfn$&k"
  let floor_power = floor_power + {$unit$head}^2 + {$unit$body}^2
  let k = k + 1
end
let floor_share = floor_power/(onoise_spectrum^2)
let floor_share_1hz = floor_share[at_1hz]
let floor_nv = 1e9*sqrt(floor_power[at_1hz])
echo "noise: the VBN floor gives $&floor_nv nV/rtHz at VREF at 1 Hz"
* A nan is the one value that is unequal to itself
if (floor_share_1hz le 0) or (floor_share_1hz ne floor_share_1hz)
  echo "noise: the VBN floor makes no noise, so the resistor models are silent"
  set failed = 1
end

* ------------------------------------------------------------ figures
if $failed = 0
  echo "floor_nv_1hz = $&floor_nv"
  echo "vn_1hz_uv = $&vn_1hz_uv"
  echo "vn_0p1_10hz_uv = $&vn_0p1_10hz_uv"
else
  echo "noise: a check failed, so no figure is printed"
end

* ------------------------------------------------------------ spectrum for the datasheet
* A second sweep without a summary point leaves its spectrum in the plot
* before the current one.
noise v(vref) vdda dec 10 0.1 10meg
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
