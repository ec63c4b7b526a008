Kealin single-tone drive at 1950 MHz
* Stepped available power. Each step starts from the operating point, settles
* for 30 ns and keeps 39 periods (20 ns) for the post script.

.include spice/kealin.spice
.include benches/harness.inc

.param emf=0.01

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 kealin
vsrc src 0 dc 0 sin(0 {rf_on*emf} 1.95g)
rsrc src rfin 50
rload rfout 0 50

.include benches/trim.inc

.control
set drive_dbm = ( -25 -20 -16 -13 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 )
set step_index = 0
foreach level $drive_dbm
  let emf_vector = 2 * sqrt(2 * 50 * 1e-3 * 10^($level / 10))
  alterparam emf = $&emf_vector
  reset
  save v(src) v(rfout) i(vvdd) i(vvddo) v(iref) v(xdut.gate) v(xdut.xcore.pre_gate) v(xdut.xcore.pre_source) v(xdut.xcore.xpre.mid) v(xdut.xcore.pre_drain) v(xdut.xcore.vcas_pre) v(xdut.xcore.xout.mid) v(xdut.xcore.out_source) v(xdut.xcore.out_drain) v(xdut.xcore.vcas) v(xdut.xcore.vpc)
  tran 10p 50n 0 10p
  linearize

  * device terminals over the record
  let source = v(src)[2950,5000]
  let output = v(rfout)[2950,5000]
  let idd = -i(vvdd)[2950,5000]
  let iddo = -i(vvddo)[2950,5000]
  let vref = v(iref)[2950,5000]
  let gate = v(xdut.gate)[2950,5000]
  let pre_gate = v(xdut.xcore.pre_gate)[2950,5000]
  let pre_source = v(xdut.xcore.pre_source)[2950,5000]
  let pre_mid = v(xdut.xcore.xpre.mid)[2950,5000]
  let pre_drain = v(xdut.xcore.pre_drain)[2950,5000]
  let vcas_pre = v(xdut.xcore.vcas_pre)[2950,5000]
  let out_mid = v(xdut.xcore.xout.mid)[2950,5000]
  let out_source = v(xdut.xcore.out_source)[2950,5000]
  let out_drain = v(xdut.xcore.out_drain)[2950,5000]
  let vcas = v(xdut.xcore.vcas)[2950,5000]
  let vpc = v(xdut.xcore.vpc)[2950,5000]
  let record_time = time[2950,5000]

  set full_plot = $curplot
  setplot new
  let time = {$full_plot}.record_time
  setscale time
  foreach name source output idd iddo vref gate pre_gate pre_source pre_mid pre_drain vcas_pre out_mid out_source out_drain vcas vpc
    let $name = {$full_plot}.$name
  end
  set wr_singlescale
  set wr_vecnames
  set numdgt = 12
  wrdata drive_step_{$step_index}.txt source output idd iddo vref gate pre_gate pre_source pre_mid pre_drain vcas_pre out_mid out_source out_drain vcas vpc
  echo drive step $step_index at $level dBm written
  let next_index = $step_index + 1
  set step_index = $&next_index
end
.endc
.end
