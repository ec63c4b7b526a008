Kealin model quiescent current against code
* Every code at 27 C and 3.3 V from a cold start, as the trim search measures
* it, then every code at the corner, each from the operating point.

.include spice/kealin.spice
.include benches/harness.inc

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 kealin
rsrc rfin 0 50
rload rfout 0 50

.control
* 0: trim condition, 1: corner
foreach condition 0 1
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit_vector = floor($code / 8)
    alterparam b3 = $&bit_vector
    let bit_vector = floor($code / 4) - 2 * floor($code / 8)
    alterparam b2 = $&bit_vector
    let bit_vector = floor($code / 2) - 2 * floor($code / 4)
    alterparam b1 = $&bit_vector
    let bit_vector = $code - 2 * floor($code / 2)
    alterparam b0 = $&bit_vector
    if $condition = 0
      alterparam cold_start = 1
      alterparam vsup = 3.3
      reset
      option temp = 27
      save i(vvddo)
      tran 1n 0.7u 0 5n
      meas tran iq_average avg i(vvddo) from=0.55u to=0.7u
    else
      alterparam cold_start = 0
      alterparam vsup = $&vdd_corner
      reset
      save i(vvddo)
      tran 1n 0.2u 0 5n
      meas tran iq_average avg i(vvddo) from=0.15u to=0.2u
    end
    let iq_vector = -1000 * iq_average
    if $condition = 0
      echo iq_trim_{$code}_ma = $&iq_vector
    else
      echo iq_corner_{$code}_ma = $&iq_vector
    end
  end
end
.endc
.end
