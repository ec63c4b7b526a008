Kealin two-tone IM3
* Tones at 1945 and 1955 MHz. Each target total output is run twice: once at a
* first guess of the drive and once corrected by the measured shortfall. The
* 200 ns record after 30 ns of settling holds 389 and 391 periods of the tones.

.include spice/kealin.spice
.include benches/harness.inc

.param emf=0.01

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 kealin
vlower src mid dc 0 sin(0 {rf_on*emf} 1.945g)
vupper mid 0 dc 0 sin(0 {rf_on*emf} 1.955g)
rsrc src rfin 50
rload rfout 0 50

.include benches/trim.inc

.control
set targets = ( 0 3 6 )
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
    tran 10p 230n 0 10p
    linearize
    let output = v(rfout)[3000,22999]
    let record_time = time[3000,22999]

    * tone powers from a single-bin DFT, for the drive correction only
    let lower_real = mean(output * cos(2 * pi * 1.945e9 * record_time))
    let lower_imag = mean(output * sin(2 * pi * 1.945e9 * record_time))
    let upper_real = mean(output * cos(2 * pi * 1.955e9 * record_time))
    let upper_imag = mean(output * sin(2 * pi * 1.955e9 * record_time))
    let total_mw = 4 * (lower_real^2 + lower_imag^2 + upper_real^2 + upper_imag^2) / (2 * 50) / 1e-3
    let total_dbm = 10 * log10(total_mw)
    let level_vector = $level + $target - total_dbm
    set level = $&level_vector

    set full_plot = $curplot
    setplot new
    let time = {$full_plot}.record_time
    setscale time
    let output = {$full_plot}.output
    set wr_singlescale
    set wr_vecnames
    set numdgt = 12
    wrdata im3_run_{$run_index}_target_{$target}.txt output
    let next_index = $run_index + 1
    set run_index = $&next_index
  end
end
.endc
.end
