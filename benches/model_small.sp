Kealin model small-signal gain and output noise
* At the trimmed code, set on the pins by the model bench.

.include spice/kealin.spice
.include benches/harness.inc

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 kealin
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50

.control
ac lin 3 1.945g 1.955g
let gain_vector = db(2 * v(rfout) / v(src))
let gain_centre = gain_vector[1]
echo gain_1950_db = $&gain_centre

noise v(rfout) vsrc lin 1 2.14g 2.14g
let density = onoise_spectrum
let onoise_dbm = 10 * log10(density^2 / 50 / 1e-3)
echo onoise_2140_dbm_hz = $&onoise_dbm
.endc
.end
