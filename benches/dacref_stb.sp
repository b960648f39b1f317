Hantrim DAC reference loop stability
* ---------------------------------------------------------------------------
* dacref_stb.sp  Loop gain of the DAC reference by injection
* ---------------------------------------------------------------------------
.param inject=1
.options num_threads=1

* ------------------------------------------------------------ supplies
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 10
Ven  en 0 {vddd}
Vcal cal 0 0
Vb0 t0 0 0
Vb1 t1 0 0
Vb2 t2 0 0
Vb3 t3 0 0
Vb4 t4 0 0
Vb5 t5 0 {vddd}

* ------------------------------------------------------------ macro, every loop closed
XRES  vbg tapp x tapn y z vref 0 hantrim_res
XPNP  x z 0 hantrim_pnp
XAMP  vdda 0 tail d1 d2 inp inn tapp tapn vcm vcm vbg g1 g2 vbn vbc idac cal t0 t1 t2 t3 t4 t5 fade enb hantrim_opamp
XBIAS vdda 0 g2 vbg vbn vbc vcm idac en enb vbl hantrim_bias
XSTART vdda 0 g2 vbg en done supok vbl fade hantrim_startup
XCMP  vdda 0 g1 vbn rst cal cmp hantrim_cmp
Vrst rst 0 0
Cload vref 0 10p

* ------------------------------------------------------------ reference under test, loop cut at G1R
* The reference inside hantrim_bias cannot be reached, so a second one is
* run from the macro's VBG, VBN and VBC, with a copy of the trim DAC on its
* IDAC. At code 32 the copy adds the same current to D1 and D2, so the
* macro's balance does not move.
XREF  vdda 0 vbg vbn vbc idac2 g1r2 gc2 en enb hantrim_dacref
XLOAD vdda 0 idac2 vbn d1 d2 t0 t1 t2 t3 t4 t5 hantrim_dac
Vinj  gc2 g1r2 dc 0 ac {inject}
Iinj  0 gc2 dc 0 ac {1-inject}
.nodeset v(xbias.g1r)=1.24 v(g1r2)=1.24 v(gc2)=1.24 v(idac2)=1.33 v(g2)=1.22 v(vbg)=1.235 v(g1)=1.22 v(tapp)=0.97 v(tapn)=0.97 v(vbn)=0.61 v(vbc)=1.32 v(idac)=1.33 v(x)=0.675 v(z)=0.62

.control
optran 1 1 1 100n 200u 0

* The copy must sit at the operating point of the reference in the macro
op
let idac_diff_mv = abs(v(idac2) - v(idac))*1e3
echo "dacref_idac_diff_mv = $&idac_diff_mv"

* voltage injection, then current injection
alterparam inject=1
reset
ac dec 40 1 1e8
let v1 = v(gc2)
let i1 = i(vinj)
alterparam inject=0
reset
ac dec 40 1 1e8
let loop = -1/(1-1/(2*(ac1.i1*v(gc2)-ac1.v1*i(vinj))+ac1.v1+i(vinj)))
let loop_db = db(loop)
let loop_deg = 57.29578*cph(loop)

let fc_hz = -1
let phase_deg = 1e9
meas ac fc_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=fc_hz
meas ac dc_gain_db find loop_db at=1
if fc_hz gt 0 and phase_deg lt 1e8
  let pm_deg = 180 + phase_deg
  let fc_khz = fc_hz/1e3
  echo "pm_deg = $&pm_deg"
  echo "dacref_fc_khz = $&fc_khz"
  echo "dacref_dc_gain_db = $&dc_gain_db"
else
  echo "pm_deg: the loop gain never crossed 0 dB, no figure"
end
.endc
.end
