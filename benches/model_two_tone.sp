Kealin model two-tone run
* Tones at 1945 and 1955 MHz from a 50 ohm source. The model bench sets the
* code, emf, records and reltol. Records are 200 ns, one beat period, which
* holds 389 and 391 periods of the tones; the first starts at 100 ns and the
* others follow 100 ns apart.

.include spice/kealin.spice
.include benches/harness.inc

.param emf=0.01 records=1

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 kealin
vlower src mid dc 0 sin(0 {emf} 1.945g)
vupper mid 0 dc 0 sin(0 {emf} 1.955g)
rsrc src rfin 50
rload rfout 0 50
.csparam record_count={records}

.control
let stop_vector = (200 + 100 * record_count) * 1e-9
set stop = $&stop_vector
save v(src) v(rfout)
tran 10p $stop 0 10p
linearize

set wr_singlescale
set wr_vecnames
set numdgt = 12
set full_plot = $curplot
set first = 10000
let count_vector = record_count
set count = $&count_vector
set index = 0
repeat $count
  setplot $full_plot
  let last_vector = $first + 19999
  set last = $&last_vector
  let source = v(src)[$first,$last]
  let output = v(rfout)[$first,$last]
  let record_time = time[$first,$last]
  setplot new
  let time = {$full_plot}.record_time
  setscale time
  let source = {$full_plot}.source
  let output = {$full_plot}.output
  wrdata record_{$index}.txt source output
  let first_vector = $first + 10000
  set first = $&first_vector
  let index_vector = $index + 1
  set index = $&index_vector
end
.endc
.end
