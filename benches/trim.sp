Kealin quiescent-current trim
* Iq at the corner with the code chosen at 27 C and 3.3 V held, the untrimmed
* Iq at the middle code, and Iq over the supply range with the code held.

.include spice/kealin.spice
.include benches/harness.inc

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 kealin
rsrc rfin 0 50
rload rfout 0 50

.include benches/trim.inc

.control
* TRIMMED, AT THE CORNER
alterparam cold_start = 1
reset
save i(vvddo)
tran 1n 1.5u 0 5n
meas tran iq_average avg i(vvddo) from=1.3u to=1.5u
let iq_corner = -1000 * iq_average
let iq_error = 100 * abs(iq_corner - $iq_goal) / $iq_goal
echo iq_ma = $&iq_corner
echo iq_error_pct = $&iq_error

* HELD CODE OVER THE SUPPLY RANGE
foreach decivolts 30 33 36
  let supply_vector = $decivolts / 10
  alterparam vsup = $&supply_vector
  reset
  save i(vvddo)
  tran 1n 1.5u 0 5n
  meas tran iq_average avg i(vvddo) from=1.3u to=1.5u
  let iq_supply = -1000 * iq_average
  echo iq_held_{$decivolts}dv_ma = $&iq_supply
end

* UNTRIMMED, MIDDLE CODE
alterparam vsup = $&vdd_corner
alterparam b3 = 1
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
save i(vvddo)
tran 1n 1.5u 0 5n
meas tran iq_average avg i(vvddo) from=1.3u to=1.5u
let iq_middle = -1000 * iq_average
let iq_untrimmed = 100 * (iq_middle - $iq_goal) / $iq_goal
echo iq_untrimmed_pct = $&iq_untrimmed
.endc
.end
