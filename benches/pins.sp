Kealin pin input currents and ramp levels
* Two slow ramps from cold start at code 8. First en rises over 3 us with
* trim3 high, and its levels at 10% and 90% of the final Iq are read. Then en
* rises at once and trim3 ramps over 3 us, and its level where the bit-3
* switch gate crosses half the supply is read. Pin currents are those drawn
* from the pin drivers with the pin at vdd.

.include spice/kealin.spice
.include benches/harness.inc

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 kealin
rsrc rfin 0 50
rload rfout 0 50

.control
alterparam cold_start = 1
alterparam b3 = 1

* EN RAMP
alterparam ten = 100n
alterparam ten_edge = 3u
reset
save i(vvddo) i(ven) v(en)
tran 2n 3.6u 0 2n
meas tran iq_on avg i(vvddo) from=3.3u to=3.6u
meas tran en_pin_current avg i(ven) from=3.3u to=3.6u
let iq_low = 0.1 * iq_on
let iq_high = 0.9 * iq_on
meas tran t_low when i(vvddo)=$&iq_low
meas tran t_high when i(vvddo)=$&iq_high
meas tran en_low find v(en) at=$&t_low
meas tran en_high find v(en) at=$&t_high
let en_current = -1e6 * en_pin_current
echo en_10pct_v = $&en_low
echo en_90pct_v = $&en_high
echo en_current_ua = $&en_current

* TRIM RAMP
alterparam ten = 10n
alterparam ten_edge = 1n
alterparam trim_edge = 3u
reset
save i(vt3) v(trim3) v(xdut.xcore.xbias.trim3_g)
tran 2n 3.6u 0 2n
let half = $&vdd_corner / 2
meas tran t_switch when v(xdut.xcore.xbias.trim3_g)=$&half fall=1
meas tran trim_switch find v(trim3) at=$&t_switch
meas tran trim_pin_current avg i(vt3) from=3.3u to=3.6u
let trim_current = -1e6 * trim_pin_current
echo trim3_threshold_v = $&trim_switch
echo trim3_current_ua = $&trim_current
.endc
.end
