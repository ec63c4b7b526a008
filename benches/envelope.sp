Kealin output gate bias at envelope frequencies
* Impedance seen at the M1 gate node at 10 and 20 MHz, and the gate bias
* after a drive step from nothing to -3 dBm available at 20 ns.

.include spice/kealin.spice
.include benches/harness.inc

.param emf={2*sqrt(2*50*1e-3*pow(10, -3/10))}
.param ac_probe=0

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 gate gate gate replica replica kealin_core
iprobe 0 gate dc 0 ac {ac_probe}
vsrc src 0 dc 0 sin(0 {rf_on*emf} 1.95g 20n)
rsrc src rfin 50
rload rfout 0 50

.include benches/trim.inc

.control
* IMPEDANCE AT THE GATE
alterparam ac_probe = 1
reset
ac lin 11 10meg 20meg
let impedance = mag(v(gate))
let z10 = impedance[0]
let z20 = impedance[10]
echo gate_z_10mhz_ohm = $&z10
echo gate_z_20mhz_ohm = $&z20

* GATE BIAS AFTER A DRIVE STEP
* The gate DC is the mean over whole carrier periods, so each 10.26 ns window
* holds 20 periods.
alterparam ac_probe = 0
reset
save v(gate)
tran 10p 220n 0 10p
linearize
let final = mean(v(gate)[20000,21025])
let quiescent = mean(v(gate)[800,1825])
let settle_ns = 0
let window = 0
repeat 19
  let first = 2000 + window * 1026
  let level = mean(v(gate)[first,first+1025])
  if abs(level - final) > 1e-3
    let settle_ns = (first + 1026) / 100 - 20
  end
  let window = window + 1
end
let shift_mv = 1000 * (final - quiescent)
echo gate_shift_mv = $&shift_mv
echo gate_settle_1mv_ns = $&settle_ns
.endc
.end
