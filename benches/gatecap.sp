Kealin output gate capacitance against drive
* The leaves are wired by the core cell with a 0 V probe on each output gate,
* M1 and the M3 compensation device, and driven in steps past P1dB. Each step
* writes two records of 39 periods, at settle_ns and 100 ns later.

.include spice/kealin.spice
.include benches/harness.inc

.param emf=0.01

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 gate m1_gate comp replica replica kealin_core
vprobe_m1 gate m1_gate 0
vprobe_comp gate comp 0
vsrc src 0 dc 0 sin(0 {rf_on*emf} 1.95g)
rsrc src rfin 50
rload rfout 0 50

.include benches/trim.inc

.control
set settle_ns = 30
set drive_dbm = ( -25 -12 -7 -5 -4 -3 -2 -1 0 1 )

* run length and first sample of the early record, 10 ps a sample
let stop_vector = ($settle_ns + 120) * 1e-9
set stop = $&stop_vector
let first_vector = $settle_ns * 100
set early_first = $&first_vector

set wr_singlescale
set wr_vecnames
set numdgt = 12
set step_index = 0
foreach level $drive_dbm
  let emf_vector = 2 * sqrt(2 * 50 * 1e-3 * 10^($level / 10))
  alterparam emf = $&emf_vector
  reset
  save v(src) v(rfout) v(gate) i(vprobe_m1) i(vprobe_comp)
  tran 10p $stop 0 10p
  linearize
  * The record vector gate below replaces the node vector of that name, so the
  * node is copied first.
  let gate_node = v(gate)

  * early and late records, 100 ns apart
  set full_plot = $curplot
  set first = $early_first
  foreach record early late
    setplot $full_plot
    let last_vector = $first + 1999
    set last = $&last_vector
    let source = v(src)[$first,$last]
    let output = v(rfout)[$first,$last]
    let gate = gate_node[$first,$last]
    let m1_current = i(vprobe_m1)[$first,$last]
    let comp_current = i(vprobe_comp)[$first,$last]
    let record_time = time[$first,$last]

    setplot new
    let time = {$full_plot}.record_time
    setscale time
    foreach name source output gate m1_current comp_current
      let $name = {$full_plot}.$name
    end
    wrdata gatecap_step_{$step_index}_{$record}.txt source output gate m1_current comp_current
    let first_vector = $first + 10000
    set first = $&first_vector
  end
  echo gatecap step $step_index at $level dBm written
  let next_index = $step_index + 1
  set step_index = $&next_index
end
.endc
.end
