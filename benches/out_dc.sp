Kealin output stage DC current
* The drawn output stage at its quiescent bias, with comp joined to gate, the
* source through the Ls_out loss and the drain through the Lload loss. The
* replica shares the gate bias and draws its drain current from a source of
* its own, outside the measured current.

xdut gate gate drain source vcas vpc 0 gate rep_drain kealin_out
vrep rep_drain 0 dc 1.5
vgate gate 0 dc 0.85
vcas vcas 0 dc {vdd - 0.5}
vpc vpc 0 dc 1.45
rsource source 0 0.25
vdrain supply 0 dc {vdd}
rdrain supply drain 7.4

.control
op
let out_current_ma = -i(vdrain) * 1e3
echo out_current_ma = $&out_current_ma
.endc
.end
