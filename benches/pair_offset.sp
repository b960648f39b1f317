Hantrim input pair offset at equal drains
* ---------------------------------------------------------------------------
* pair_offset.sp  Input offset of the pair at equal drain voltages
* ---------------------------------------------------------------------------
.param vcm=1.0
.param vdrain=0.8
.options num_threads=1

* ------------------------------------------------------------ pair
* Both drains sit at the cascode source level, and the tail carries the
* op-amp's two bias units (2 uA).
XDUT inp inn d1 d2 tail 0 hantrim_pair
Vd1  d1 0 {vdrain}
Vd2  d2 0 {vdrain}
Itail tail 0 2u

* ------------------------------------------------------------ inputs
* INP moves against a fixed INN; the common mode moves by at most 10 mV.
Vinn  inn 0 {vcm}
Vdiff inp inn 0

.control
dc Vdiff -0.01 0.01 10u
let imbalance = i(vd1) - i(vd2)
meas dc vos_v when imbalance=0
let vos_mv = vos_v*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
