Mismatch draw across reset
* One mismatch sample must survive alterparam, reset and a temperature change,
* because the trim search and the measurement share one run.
.lib $MODELS/cornerMOShv.lib mos_tt_mismatch
.option seed=$SEED
.param gate=1.0
xm1 d g 0 0 sg13_hv_nmos w=3u l=1.5u ng=1
vd d 0 1.5
vg g 0 {gate}
.control
op
let first = -i(vd)
echo first_ua = $&first
alterparam gate = 1.0
reset
option temp = -40
op
option temp = 27
op
let again = -i(vd)
echo again_ua = $&again
.endc
.end
