Kealin output gate capacitance against drive
* The leaves are wired by the core cell with a 0 V probe on each output gate,
* M1 and the M3 compensation device, and driven in steps past P1dB.

.include spice/kealin.spice
.include benches/harness.inc

.param emf=0.01

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 gate m1_gate comp kealin_core
vprobe_m1 gate m1_gate 0
vprobe_comp gate comp 0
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
  save v(src) v(rfout) v(gate) i(vprobe_m1) i(vprobe_comp)
  tran 10p 50n 0 10p
  linearize

  let source = v(src)[2950,5000]
  let output = v(rfout)[2950,5000]
  let gate = v(gate)[2950,5000]
  let m1_current = i(vprobe_m1)[2950,5000]
  let comp_current = i(vprobe_comp)[2950,5000]
  let record_time = time[2950,5000]

  set full_plot = $curplot
  setplot new
  let time = {$full_plot}.record_time
  setscale time
  foreach name source output gate m1_current comp_current
    let $name = {$full_plot}.$name
  end
  set wr_singlescale
  set wr_vecnames
  set numdgt = 12
  wrdata gatecap_step_{$step_index}.txt source output gate m1_current comp_current
  echo gatecap step $step_index at $level dBm written
  let next_index = $step_index + 1
  set step_index = $&next_index
end
.endc
.end
