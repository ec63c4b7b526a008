Kealin bias cell DC levels
* The bias cell at trim code 8 with en high from the start, loaded by the
* replica of the output stage's schematic with M1 and M2 held off, loop_out fed
* back to the replica gate, and the gate loads of the two stages on vbias_out
* and vcas.

xbias iref en trim3 trim2 trim1 trim0 vbias_out vbias_pre vcas vcas_pre vpc vdd 0 loop_out rep_drain pre_sink kealin_bias
xout 0 0 0 0 vcas vpc 0 loop_in rep_drain kealin_out

* SUPPLY AND PINS
vvdd vdd 0 {vdd}
ven en 0 {vdd}
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vloop loop_out loop_in 0

* REFERENCE
iiref 0 iref dc 100u
rref iref 0 1meg
cref iref 0 2p

* LOADS
cout vbias_out 0 7p

.csparam supply={vdd}

.control
tran 1n 1u
meas tran gate_v avg v(loop_in) from=0.8u to=1u
meas tran vcas_v avg v(vcas) from=0.8u to=1u
meas tran supply_i avg i(vvdd) from=0.8u to=1u

let vcas_drop = supply - vcas_v
let supply_ua = -1e6 * supply_i
echo replica_gate_v = $&gate_v
echo vcas_drop_v = $&vcas_drop
echo supply_ua = $&supply_ua
.endc

.end
