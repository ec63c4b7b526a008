Kealin S-parameters
* Linear sweep over the band, edges included, and a log sweep for stability.

.include spice/kealin.spice
.include benches/harness.inc

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 kealin
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.include benches/trim.inc

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12

* BAND
sp lin 13 1.92g 1.98g
let gain = db(s_2_1)
let input_return = db(s_1_1)
let gain_min = vecmin(gain)
let s11_max = vecmax(input_return)
echo gain_min_db = $&gain_min
echo s11_max_db = $&s11_max
wrdata sparam_band.txt gain input_return

* STABILITY, 100 MHz TO 10 GHz
sp dec 100 100meg 10g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
let edwards = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * conj(s_1_1)) + mag(s_1_2 * s_2_1))
let k_min = vecmin(rollett)
let mu_min = vecmin(edwards)
echo k_min = $&k_min
echo mu_min = $&mu_min
let gain = db(s_2_1)
let input_return = db(s_1_1)
wrdata sparam_wide.txt gain input_return rollett edwards
.endc
.end
