Kealin output noise at 2140 MHz
* Receive-band output noise into 50 ohm, from .noise on the schematic.

.include spice/kealin.spice
.include benches/harness.inc

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 kealin
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50

.include benches/trim.inc

.control
noise v(rfout) vsrc lin 1 2.14g 2.14g
let density = onoise_spectrum
let onoise_dbm = 10 * log10(density^2 / 50 / 1e-3)
echo onoise_2140_dbm_hz = $&onoise_dbm
.endc
.end
