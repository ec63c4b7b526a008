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
tran 1n 0.7u 0 5n
meas tran iq_average avg i(vvddo) from=0.55u to=0.7u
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
  tran 1n 0.7u 0 5n
  meas tran iq_average avg i(vvddo) from=0.55u to=0.7u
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
tran 1n 0.7u 0 5n
meas tran iq_average avg i(vvddo) from=0.55u to=0.7u
let iq_middle = -1000 * iq_average
let iq_untrimmed = 100 * (iq_middle - $iq_goal) / $iq_goal
echo iq_untrimmed_pct = $&iq_untrimmed

* DAC STEPS
* Every code from the operating point, so each run needs no start-up. Values
* are carried in variables, because each tran starts a plot of its own.
alterparam cold_start = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit_vector = floor($code / 8)
  alterparam b3 = $&bit_vector
  let bit_vector = floor($code / 4) - 2 * floor($code / 8)
  alterparam b2 = $&bit_vector
  let bit_vector = floor($code / 2) - 2 * floor($code / 4)
  alterparam b1 = $&bit_vector
  let bit_vector = $code - 2 * floor($code / 2)
  alterparam b0 = $&bit_vector
  reset
  save i(vvddo)
  tran 1n 0.2u 0 5n
  meas tran iq_average avg i(vvddo) from=0.15u to=0.2u
  let iq_vector = -1000 * iq_average
  set iq_now = $&iq_vector
  if $code = 0
    set iq_code0 = $iq_now
    set step_min = 1e9
    set step_max = -1e9
  else
    let step_vector = $iq_now - $iq_previous
    if step_vector < $step_min
      set step_min = $&step_vector
    end
    if step_vector > $step_max
      set step_max = $&step_vector
    end
  end
  set iq_previous = $iq_now
end
let lsb = ($iq_previous - $iq_code0) / 15
let lsb_pct = 100 * lsb / $iq_goal
echo dac_lsb_pct = $&lsb_pct
if lsb > 1e-6
  let step_min_lsb = $step_min / lsb
  let step_max_lsb = $step_max / lsb
  echo dac_step_min_lsb = $&step_min_lsb
  echo dac_step_max_lsb = $&step_max_lsb
else
  echo DAC range is not positive: Iq does not rise from code 0 to code 15, so no step in LSB exists
end
.endc
.end
