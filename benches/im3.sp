Kealin two-tone IM3
* Tones at 1945 and 1955 MHz. Each target total output is run twice: once at a
* first guess of the drive and once corrected by the measured shortfall. Each
* run writes two 200 ns records, at settle_ns and 100 ns later, which hold 389
* and 391 periods of the tones and overlap by 100 ns.

.include spice/kealin.spice
.include benches/harness.inc

.param emf=0.01

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 kealin
vlower src mid dc 0 sin(0 {rf_on*emf} 1.945g)
vupper mid 0 dc 0 sin(0 {rf_on*emf} 1.955g)
rsrc src rfin 50
rload rfout 0 50

.include benches/trim.inc

* The products lie 35 to 50 dB under the tones, so this bench integrates ten
* times tighter than the others: at reltol 1e-4 a product 46 dB down wandered
* by 0.2 dB from record to record (doc/failures.md, Benches).
.option reltol=1e-5

.control
set settle_ns = 100
set targets = ( 0 3 6 )

* run length and first sample of the early record, 10 ps a sample
let stop_vector = ($settle_ns + 300) * 1e-9
set stop = $&stop_vector
let first_vector = $settle_ns * 100
set early_first = $&first_vector

set wr_singlescale
set wr_vecnames
set numdgt = 12
set run_index = 0
foreach target $targets
  * first guess from a 20 dB gain, 3 dB of it for the two tones
  let level_vector = $target - 23
  set level = $&level_vector
  repeat 2
    let emf_vector = 2 * sqrt(2 * 50 * 1e-3 * 10^($level / 10))
    alterparam emf = $&emf_vector
    reset
    save v(rfout)
    tran 10p $stop 0 10p
    linearize

    * early and late records, 100 ns apart
    set full_plot = $curplot
    set first = $early_first
    foreach record early late
      setplot $full_plot
      let last_vector = $first + 19999
      set last = $&last_vector
      let output = v(rfout)[$first,$last]
      let record_time = time[$first,$last]

      setplot new
      let time = {$full_plot}.record_time
      setscale time
      let output = {$full_plot}.output
      wrdata im3_run_{$run_index}_target_{$target}_{$record}.txt output
      let first_vector = $first + 10000
      set first = $&first_vector
    end

    * tone powers of the late record from a single-bin DFT, for the drive correction only
    setplot $full_plot
    let lower_real = mean(output * cos(2 * pi * 1.945e9 * record_time))
    let lower_imag = mean(output * sin(2 * pi * 1.945e9 * record_time))
    let upper_real = mean(output * cos(2 * pi * 1.955e9 * record_time))
    let upper_imag = mean(output * sin(2 * pi * 1.955e9 * record_time))
    let total_mw = 4 * (lower_real^2 + lower_imag^2 + upper_real^2 + upper_imag^2) / (2 * 50) / 1e-3
    let total_dbm = 10 * log10(total_mw)
    let level_vector = $level + $target - total_dbm
    set level = $&level_vector

    let next_index = $run_index + 1
    set run_index = $&next_index
  end
end
.endc
.end
