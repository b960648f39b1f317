Hantrim model parameters from the pnp array
* ---------------------------------------------------------------------------
* pnp.sp  Emitter voltages of Q1 and Q2 against temperature
* ---------------------------------------------------------------------------
* The loop's emitter current (IBIAS, at the corner temperature) is scaled
* PTAT to each temperature. Q1 also runs at an eighth of it, which is the
* current density of Q2 and gives the ideality and the PTAT term of the
* design's ratio without Q2.
.param ibias=IBIAS tcorner=TCORNER tnow=27 scale=1
.options num_threads=1 reltol=1e-6 vntol=1e-9

I1   0 e1 {ibias * scale * (tnow + 273.15) / (tcorner + 273.15)}
I2   0 e2 {ibias * (tnow + 273.15) / (tcorner + 273.15)}
XPNP e1 e2 0 hantrim_pnp

.control
foreach celsius TEMPS
  alterparam tnow=$celsius
  alterparam scale=1
  reset
  option temp = $celsius
  op
  let veb1_now = v(e1)
  let veb2_now = v(e2)
  set veb1_text = "$&veb1_now"
  set veb2_text = "$&veb2_now"

  alterparam scale=0.125
  reset
  option temp = $celsius
  op
  let veb1_low = v(e1)
  echo "veb1_t$celsius = $veb1_text"
  echo "veb2_t$celsius = $veb2_text"
  echo "veb1_eighth_t$celsius = $&veb1_low"
end
.endc
.end
