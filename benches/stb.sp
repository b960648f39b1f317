Hantrim reference loop stability
* ---------------------------------------------------------------------------
* stb.sp  Loop gain at VBG by voltage and current injection
* ---------------------------------------------------------------------------
.param cload=10p
.param code=32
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

* ------------------------------------------------------------ macro, loop cut at VBG
* vbg_amp is MP_OUT's drain and the Miller capacitor's top, vbg the core.
XRES  vbg tapp x tapn y z vref 0 hantrim_res
XPNP  x z 0 hantrim_pnp
XAMP  vdda 0 tail d1 d2 inp inn tapp tapn vcm vcm vbg_amp g1 g2 vbn vbc idac cal t0 t1 t2 t3 t4 t5 fade enb hantrim_opamp
XBIAS vdda 0 g2 vbg vbn vbc vcm idac en enb vbl hantrim_bias
XSTART vdda 0 g2 vbg en done supok vbl fade hantrim_startup
XCMP  vdda 0 g1 vbn rst cal cmp hantrim_cmp
Vrst rst 0 0
Cload vref 0 {cload}

Vinj vbg vbg_amp dc 0 ac {inject}
Iinj 0 vbg dc 0 ac {1-inject}
.nodeset v(g2)=1.22 v(vbg)=1.235 v(g1)=1.22 v(tapp)=0.97 v(tapn)=0.97 v(vbn)=0.61 v(vbc)=1.32 v(idac)=1.33 v(x)=0.675 v(z)=0.62

.control
alterparam inject=1
reset
ac dec 40 10 1e9
let v1 = v(vbg)
let i1 = i(vinj)
alterparam inject=0
reset
ac dec 40 10 1e9
let loop = -1/(1-1/(2*(ac1.i1*v(vbg)-ac1.v1*i(vinj))+ac1.v1+i(vinj)))
let loop_db = db(loop)
let loop_deg = 57.29578*cph(loop)
meas ac fc_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=fc_hz
meas ac dc_gain_db find loop_db at=10
let pm_deg = 180 + phase_deg
echo "pm_deg = $&pm_deg"
.endc
.end
