Hantrim model parameters from the resistor array
* ---------------------------------------------------------------------------
* res.sp  Branch, R3 and divider ratios at the working voltages
* ---------------------------------------------------------------------------
* VBG, X, Y and Z are held at their levels in the core at mid code, so each
* segment sees its own bias and the ratios include the voltage coefficient.
.param vbg0=VBG0 x0=X0 y0=Y0 z0=Z0
.options num_threads=1 reltol=1e-6 vntol=1e-9

Vbg vbg 0 {vbg0}
Vx  x 0 {x0}
Vy  y 0 {y0}
Vz  z 0 {z0}
XRES vbg tapp x tapn y z vref 0 hantrim_res
Cload vref 0 10p

.control
foreach celsius TEMPS
  reset
  option temp = $celsius
  op
  let rbranch_now = (v(vbg) - v(x)) / abs(i(vx))
  let r3_now = (v(y) - v(z)) / abs(i(vz))
  let kdiv_now = v(vref) / v(vbg)
  echo "rbranch_t$celsius = $&rbranch_now"
  echo "r3_t$celsius = $&r3_now"
  echo "kdiv_t$celsius = $&kdiv_now"
end
.endc
.end
