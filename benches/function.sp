Kealin function at 1950 MHz
* Whole circuit in one transient: en low, then en raised with the trimmed
* code on the pins, then -25 dBm available at 1950 MHz.

.include spice/kealin.spice
.include benches/harness.inc

.param pin_dbm=-25
.param emf={2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))}
.param t_rf=0.5u

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 kealin
vsrc src 0 dc 0 sin(0 {rf_on*emf} 1.95g {t_rf})
rsrc src rfin 50
rload rfout 0 50

.include benches/trim.inc

.control
alterparam cold_start = 1
reset
save i(vvdd) i(vvddo) i(ven) i(vt3) i(vt2) i(vt1) i(vt0) v(src) v(rfout)
tran 10p 0.6u 0 10p

* en low with the code on the trim pins, the reference aside
meas tran idd_off_average avg i(vvdd) from=60n to=95n
meas tran iddo_off_average avg i(vvddo) from=60n to=95n
let pins_vector = i(ven) + i(vt3) + i(vt2) + i(vt1) + i(vt0)
meas tran pins_off_average avg pins_vector from=60n to=95n
let idd_off_vector = -1e6 * (idd_off_average + iddo_off_average + pins_off_average)
let pins_off_vector = -1e6 * pins_off_average
echo idd_off_ua = $&idd_off_vector
echo pins_off_ua = $&pins_off_vector

* record window for the post script
linearize v(src) v(rfout)
set full_plot = $curplot
setplot new
let time = {$full_plot}.time[55000,60000]
let source = {$full_plot}.v(src)[55000,60000]
let output = {$full_plot}.v(rfout)[55000,60000]
setscale time
set wr_singlescale
set wr_vecnames
set numdgt = 12
wrdata function_rf.txt source output
.endc
.end
