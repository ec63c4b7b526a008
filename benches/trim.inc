* Kealin trim search
* The code is chosen as production chooses it, at 27 C and 3.3 V, then held
* while the deck returns to the corner's own temperature and supply.

.control
set iq_goal = 7.0

* walk from code 8 toward the target until Iq crosses it
set code = 8
set direction = 0
set previous_code = -1
set previous_iq = 0
repeat 16
  let bit_vector = floor($code / 8)
  alterparam b3 = $&bit_vector
  let bit_vector = floor($code / 4) - 2 * floor($code / 8)
  alterparam b2 = $&bit_vector
  let bit_vector = floor($code / 2) - 2 * floor($code / 4)
  alterparam b1 = $&bit_vector
  let bit_vector = $code - 2 * floor($code / 2)
  alterparam b0 = $&bit_vector
  alterparam cold_start = 1
  alterparam rf_on = 0
  alterparam vsup = 3.3
  reset
  option temp = 27
  save i(vvddo)
  tran 1n 0.7u 0 5n
  meas tran iq_average avg i(vvddo) from=0.55u to=0.7u
  let iq_vector = -1000 * iq_average
  set iq_now = $&iq_vector
  if $direction = 0
    if $iq_now < $iq_goal
      set direction = 1
    else
      set direction = -1
    end
  else
    if $direction = 1
      if $iq_now ge $iq_goal
        break
      end
    else
      if $iq_now < $iq_goal
        break
      end
    end
  end
  set previous_code = $code
  set previous_iq = $iq_now
  let next_vector = $code + $direction
  if next_vector < 0
    break
  end
  if next_vector > 15
    break
  end
  set code = $&next_vector
end

* nearer of the two codes around the crossing
set trim_code = $code
set iq_trimmed = $iq_now
if $previous_code ge 0
  let error_now = abs($iq_now - $iq_goal)
  let error_previous = abs($previous_iq - $iq_goal)
  if error_previous < error_now
    set trim_code = $previous_code
    set iq_trimmed = $previous_iq
  end
end

* hold the code; reset restores the corner's temperature from .temp
let bit_vector = floor($trim_code / 8)
alterparam b3 = $&bit_vector
let bit_vector = floor($trim_code / 4) - 2 * floor($trim_code / 8)
alterparam b2 = $&bit_vector
let bit_vector = floor($trim_code / 2) - 2 * floor($trim_code / 4)
alterparam b1 = $&bit_vector
let bit_vector = $trim_code - 2 * floor($trim_code / 2)
alterparam b0 = $&bit_vector
alterparam cold_start = 0
alterparam rf_on = 1
alterparam vsup = $&vdd_corner
reset
echo trim_code = $trim_code
echo iq_trim_27c_ma = $iq_trimmed
.endc
