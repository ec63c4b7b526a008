Kealin single-tone drive at 1950 MHz
* Stepped available power. Each step starts from the operating point and writes
* two records of 39 periods (20 ns), at settle_ns and 100 ns later, which the
* post script compares to prove the step settled. The leaves are wired by the
* core cell with a 0 V probe on each output gate, M1 and the M3 compensation
* device, so the same records give the effective gate capacitance.

.include spice/kealin.spice
.include benches/harness.inc

.param emf=0.01

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 out_gate m1_gate comp replica replica kealin_core
vprobe_m1 out_gate m1_gate 0
vprobe_comp out_gate comp 0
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
  save v(src) v(rfout) i(vvdd) i(vvddo) v(iref) v(out_gate) i(vprobe_m1) i(vprobe_comp) v(xdut.pre_gate) v(xdut.pre_source) v(xdut.xpre.mid) v(xdut.pre_drain) v(xdut.vcas_pre) v(xdut.xout.mid) v(xdut.out_source) v(xdut.out_drain) v(xdut.vcas) v(xdut.xout.vcas_g) v(xdut.vpc)
  save v(vdd) v(en) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.vbias_pre) v(replica)
  save v(xdut.xbias.en_n) v(xdut.xbias.en_p) v(xdut.xbias.en_n_f) v(xdut.xbias.en_p_f) v(xdut.xbias.trim3_f) v(xdut.xbias.trim2_f) v(xdut.xbias.trim1_f) v(xdut.xbias.trim0_f) v(xdut.xbias.trim3_n) v(xdut.xbias.trim2_n) v(xdut.xbias.trim1_n) v(xdut.xbias.trim0_n) v(xdut.xbias.ref_mid) v(xdut.xbias.feed_low) v(xdut.xbias.feed_sw) v(xdut.xbias.cas_low) v(xdut.xbias.cas_sw) v(xdut.xbias.caspre_low) v(xdut.xbias.caspre_sw) v(xdut.xbias.pgate) v(xdut.xbias.dac_base) v(xdut.xbias.dac_b0) v(xdut.xbias.dac_b1) v(xdut.xbias.dac_b2) v(xdut.xbias.dac_b3) v(xdut.xbias.x) v(xdut.xbias.y) v(xdut.xbias.n) v(xdut.xbias.gv)
  tran 10p $stop 0 10p
  linearize

  * early and late records, 100 ns apart
  set full_plot = $curplot
  set first = $early_first
  foreach record early late
    setplot $full_plot
    let last_vector = $first + 1999
    set last = $&last_vector

    * device terminals over the record
    let source = v(src)[$first,$last]
    let output = v(rfout)[$first,$last]
    let idd = -i(vvdd)[$first,$last]
    let iddo = -i(vvddo)[$first,$last]
    let vref = v(iref)[$first,$last]
    let gate = v(out_gate)[$first,$last]
    let m1_current = i(vprobe_m1)[$first,$last]
    let comp_current = i(vprobe_comp)[$first,$last]
    let pre_gate = v(xdut.pre_gate)[$first,$last]
    let pre_source = v(xdut.pre_source)[$first,$last]
    let pre_mid = v(xdut.xpre.mid)[$first,$last]
    let pre_drain = v(xdut.pre_drain)[$first,$last]
    let vcas_pre = v(xdut.vcas_pre)[$first,$last]
    let out_mid = v(xdut.xout.mid)[$first,$last]
    let out_source = v(xdut.out_source)[$first,$last]
    let out_drain = v(xdut.out_drain)[$first,$last]
    let vcas = v(xdut.vcas)[$first,$last]
    let out_vcas_g = v(xdut.xout.vcas_g)[$first,$last]
    let vpc = v(xdut.vpc)[$first,$last]
    let vbias_pre = v(xdut.vbias_pre)[$first,$last]
    let replica = v(replica)[$first,$last]

    * pins and bias cell
    let supply = v(vdd)[$first,$last]
    let enable = v(en)[$first,$last]
    let trim_bit3 = v(trim3)[$first,$last]
    let trim_bit2 = v(trim2)[$first,$last]
    let trim_bit1 = v(trim1)[$first,$last]
    let trim_bit0 = v(trim0)[$first,$last]
    let bias_en_n = v(xdut.xbias.en_n)[$first,$last]
    let bias_en_p = v(xdut.xbias.en_p)[$first,$last]
    let bias_en_n_filtered = v(xdut.xbias.en_n_f)[$first,$last]
    let bias_en_p_filtered = v(xdut.xbias.en_p_f)[$first,$last]
    let bias_trim3_filtered = v(xdut.xbias.trim3_f)[$first,$last]
    let bias_trim2_filtered = v(xdut.xbias.trim2_f)[$first,$last]
    let bias_trim1_filtered = v(xdut.xbias.trim1_f)[$first,$last]
    let bias_trim0_filtered = v(xdut.xbias.trim0_f)[$first,$last]
    let bias_trim3_n = v(xdut.xbias.trim3_n)[$first,$last]
    let bias_trim2_n = v(xdut.xbias.trim2_n)[$first,$last]
    let bias_trim1_n = v(xdut.xbias.trim1_n)[$first,$last]
    let bias_trim0_n = v(xdut.xbias.trim0_n)[$first,$last]
    let bias_ref_mid = v(xdut.xbias.ref_mid)[$first,$last]
    let bias_feed_low = v(xdut.xbias.feed_low)[$first,$last]
    let bias_feed_sw = v(xdut.xbias.feed_sw)[$first,$last]
    let bias_cas_low = v(xdut.xbias.cas_low)[$first,$last]
    let bias_cas_sw = v(xdut.xbias.cas_sw)[$first,$last]
    let bias_caspre_low = v(xdut.xbias.caspre_low)[$first,$last]
    let bias_caspre_sw = v(xdut.xbias.caspre_sw)[$first,$last]
    let bias_pgate = v(xdut.xbias.pgate)[$first,$last]
    let bias_dac_base = v(xdut.xbias.dac_base)[$first,$last]
    let bias_dac_b0 = v(xdut.xbias.dac_b0)[$first,$last]
    let bias_dac_b1 = v(xdut.xbias.dac_b1)[$first,$last]
    let bias_dac_b2 = v(xdut.xbias.dac_b2)[$first,$last]
    let bias_dac_b3 = v(xdut.xbias.dac_b3)[$first,$last]
    let bias_x = v(xdut.xbias.x)[$first,$last]
    let bias_y = v(xdut.xbias.y)[$first,$last]
    let bias_n = v(xdut.xbias.n)[$first,$last]
    let bias_gv = v(xdut.xbias.gv)[$first,$last]
    let record_time = time[$first,$last]

    setplot new
    let time = {$full_plot}.record_time
    setscale time
    foreach name source output idd iddo vref gate m1_current comp_current pre_gate pre_source pre_mid pre_drain vcas_pre out_mid out_source out_drain vcas out_vcas_g vpc vbias_pre replica supply enable trim_bit3 trim_bit2 trim_bit1 trim_bit0 bias_en_n bias_en_p bias_en_n_filtered bias_en_p_filtered bias_trim3_filtered bias_trim2_filtered bias_trim1_filtered bias_trim0_filtered bias_trim3_n bias_trim2_n bias_trim1_n bias_trim0_n bias_ref_mid bias_feed_low bias_feed_sw bias_cas_low bias_cas_sw bias_caspre_low bias_caspre_sw bias_pgate bias_dac_base bias_dac_b0 bias_dac_b1 bias_dac_b2 bias_dac_b3 bias_x bias_y bias_n bias_gv
      let $name = {$full_plot}.$name
    end
    wrdata drive_step_{$step_index}_{$record}.txt source output idd iddo vref gate m1_current comp_current pre_gate pre_source pre_mid pre_drain vcas_pre out_mid out_source out_drain vcas out_vcas_g vpc vbias_pre replica supply enable trim_bit3 trim_bit2 trim_bit1 trim_bit0 bias_en_n bias_en_p bias_en_n_filtered bias_en_p_filtered bias_trim3_filtered bias_trim2_filtered bias_trim1_filtered bias_trim0_filtered bias_trim3_n bias_trim2_n bias_trim1_n bias_trim0_n bias_ref_mid bias_feed_low bias_feed_sw bias_cas_low bias_cas_sw bias_caspre_low bias_caspre_sw bias_pgate bias_dac_base bias_dac_b0 bias_dac_b1 bias_dac_b2 bias_dac_b3 bias_x bias_y bias_n bias_gv
    let first_vector = $first + 10000
    set first = $&first_vector
  end
  echo drive step $step_index at $level dBm written
  let next_index = $step_index + 1
  set step_index = $&next_index
end
.endc
.end
