Kealin single-tone drive at 1950 MHz
* Stepped available power. Each step starts from the operating point and writes
* two records of 39 periods (20 ns), at settle_ns and 100 ns later, which the
* post script compares to prove the step settled. The leaves are wired by the
* core cell with a 0 V probe on each output gate, M1 and the M3 compensation
* device, so the same records give the effective gate capacitance.
* A last run lets en fall under -1 dBm available, past the P1dB drive at
* every corner: records of 20 ns tile the 400 ns from the edge, and a pair
* 100 ns apart at the end of 700 ns proves the off state settled.
* The replica's drain current is read from M1R's own device, by the name
* that layout/merge_fingers.py gives it, so the bench needs the drawn
* kealin_out.

.include spice/kealin.spice
.include benches/harness.inc

.param emf=0.01

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 out_gate m1_gate comp loop loop kealin_core
vprobe_m1 out_gate m1_gate 0
vprobe_comp out_gate comp 0
vsrc src 0 dc 0 sin(0 {rf_on*emf} 1.95g)
rsrc src rfin 50
rload rfout 0 50

.include benches/trim.inc

.control
set settle_ns = 30
set drive_dbm = ( -25 -12 -7 -5 -4 -3 -2 -1 0 1 )
set fall_dbm = -1
set fall_ns = 130
set off_ns = 700

set wr_singlescale
set wr_vecnames
set numdgt = 12
set step_count = $#drive_dbm
set step_index = 0
foreach level $drive_dbm $fall_dbm
  let emf_vector = 2 * sqrt(2 * 50 * 1e-3 * 10^($level / 10))
  alterparam emf = $&emf_vector

  * first sample of each early record, 10 ps a sample, and the run length
  if $step_index < $step_count
    let first_vector = $settle_ns * 100
    set pair_firsts = ( $&first_vector )
    let stop_vector = ($settle_ns + 120) * 1e-9
  else
    * ten pairs tile 400 ns from 10 ns before the edge, each early record
    * followed by its late one 100 ns on
    let first_vector = ($fall_ns - 10) * 100
    set pair_firsts = ( $&first_vector )
    let pair = 1
    while pair < 10
      let first_vector = ($fall_ns - 10 + 20 * (pair - 5 * floor(pair / 5)) + 200 * floor(pair / 5)) * 100
      set pair_firsts = ( $pair_firsts $&first_vector )
      let pair = pair + 1
    end
    let first_vector = ($fall_ns + $off_ns - 120) * 100
    set pair_firsts = ( $pair_firsts $&first_vector )
    let stop_vector = ($fall_ns + $off_ns) * 1e-9
    let fall_vector = $fall_ns * 1e-9
    alterparam tfall = $&fall_vector
  end
  set stop = $&stop_vector
  reset
  save v(src) v(rfout) i(vvdd) i(vvddo) v(iref) v(out_gate) i(vprobe_m1) i(vprobe_comp) v(xdut.pre_gate) v(xdut.pre_source) v(xdut.xpre.mid) v(xdut.pre_drain) v(xdut.vcas_pre) v(xdut.xout.mid) v(xdut.out_source) v(xdut.out_drain) v(xdut.vcas) v(xdut.xout.vcas_g) v(xdut.vpc)
  save v(vdd) v(xdut.vbias_pre) v(loop) @n.xdut.xout.xm_rep_mid_rep_g_vss.nsg13_hv_nmos[ids]
  save v(xdut.xbias.en_n) v(xdut.xbias.ref_mid) v(xdut.xbias.feed_low) v(xdut.xbias.feed_sw) v(xdut.xbias.cas_low) v(xdut.xbias.cas_sw) v(xdut.xbias.caspre_low) v(xdut.xbias.caspre_sw) v(xdut.xbias.caspre_top) v(xdut.xbias.cph) v(xdut.xbias.cph_mid) v(xdut.xbias.pgate) v(xdut.xbias.dac_base) v(xdut.xbias.dac_b0) v(xdut.xbias.dac_b1) v(xdut.xbias.dac_b2) v(xdut.xbias.dac_b3) v(xdut.rep_drain) v(xdut.xout.rep_mid) v(xdut.xout.rep_g) v(xdut.xbias.n) v(xdut.xbias.gv) v(xdut.xbias.amp_mid) v(xdut.xbias.en_d) v(xdut.xbias.en_n_mid) v(xdut.xbias.en_pg) v(xdut.xbias.en_sw) v(xdut.xbias.fix_mid) v(xdut.xbias.foot) v(xdut.xbias.pg_mid) v(xdut.xbias.pre_mid_src) v(xdut.xbias.trim0_d) v(xdut.xbias.trim0_g) v(xdut.xbias.trim0_m) v(xdut.xbias.trim1_d) v(xdut.xbias.trim1_g) v(xdut.xbias.trim1_m) v(xdut.xbias.trim2_d) v(xdut.xbias.trim2_g) v(xdut.xbias.trim2_m) v(xdut.xbias.trim3_d) v(xdut.xbias.trim3_g) v(xdut.xbias.trim3_m) v(xdut.xbias.vpc_mid) v(xdut.xbias.trim0_s) v(xdut.xbias.trim1_s) v(xdut.xbias.trim2_s) v(xdut.xbias.trim3_s) v(xdut.pre_sink)
  tran 10p $stop 0 10p
  linearize

  * early and late records, 100 ns apart
  set full_plot = $curplot
  set pair_index = 0
  foreach first $pair_firsts
  if $step_index < $step_count
    set stem = drive_step_{$step_index}
  else
    set stem = enable_step_{$pair_index}
  end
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
    let replica = v(loop)[$first,$last]
    let replica_current = @n.xdut.xout.xm_rep_mid_rep_g_vss.nsg13_hv_nmos[ids][$first,$last]

    * pins and bias cell
    let supply = v(vdd)[$first,$last]
    let bias_en_n = v(xdut.xbias.en_n)[$first,$last]
    let bias_ref_mid = v(xdut.xbias.ref_mid)[$first,$last]
    let bias_feed_low = v(xdut.xbias.feed_low)[$first,$last]
    let bias_feed_sw = v(xdut.xbias.feed_sw)[$first,$last]
    let bias_cas_low = v(xdut.xbias.cas_low)[$first,$last]
    let bias_cas_sw = v(xdut.xbias.cas_sw)[$first,$last]
    let bias_caspre_low = v(xdut.xbias.caspre_low)[$first,$last]
    let bias_caspre_sw = v(xdut.xbias.caspre_sw)[$first,$last]
    let bias_caspre_top = v(xdut.xbias.caspre_top)[$first,$last]
    let bias_cph = v(xdut.xbias.cph)[$first,$last]
    let bias_cph_mid = v(xdut.xbias.cph_mid)[$first,$last]
    let bias_pgate = v(xdut.xbias.pgate)[$first,$last]
    let bias_dac_base = v(xdut.xbias.dac_base)[$first,$last]
    let bias_dac_b0 = v(xdut.xbias.dac_b0)[$first,$last]
    let bias_dac_b1 = v(xdut.xbias.dac_b1)[$first,$last]
    let bias_dac_b2 = v(xdut.xbias.dac_b2)[$first,$last]
    let bias_dac_b3 = v(xdut.xbias.dac_b3)[$first,$last]
    let rep_drain = v(xdut.rep_drain)[$first,$last]
    let rep_mid = v(xdut.xout.rep_mid)[$first,$last]
    let rep_gate = v(xdut.xout.rep_g)[$first,$last]
    let bias_n = v(xdut.xbias.n)[$first,$last]
    let bias_gv = v(xdut.xbias.gv)[$first,$last]
    let bias_amp_mid = v(xdut.xbias.amp_mid)[$first,$last]
    let bias_en_d = v(xdut.xbias.en_d)[$first,$last]
    let bias_en_n_mid = v(xdut.xbias.en_n_mid)[$first,$last]
    let bias_en_pg = v(xdut.xbias.en_pg)[$first,$last]
    let bias_en_sw = v(xdut.xbias.en_sw)[$first,$last]
    let bias_fix_mid = v(xdut.xbias.fix_mid)[$first,$last]
    let bias_foot = v(xdut.xbias.foot)[$first,$last]
    let bias_pg_mid = v(xdut.xbias.pg_mid)[$first,$last]
    let bias_pre_mid_src = v(xdut.xbias.pre_mid_src)[$first,$last]
    let bias_trim0_d = v(xdut.xbias.trim0_d)[$first,$last]
    let bias_trim0_g = v(xdut.xbias.trim0_g)[$first,$last]
    let bias_trim0_m = v(xdut.xbias.trim0_m)[$first,$last]
    let bias_trim1_d = v(xdut.xbias.trim1_d)[$first,$last]
    let bias_trim1_g = v(xdut.xbias.trim1_g)[$first,$last]
    let bias_trim1_m = v(xdut.xbias.trim1_m)[$first,$last]
    let bias_trim2_d = v(xdut.xbias.trim2_d)[$first,$last]
    let bias_trim2_g = v(xdut.xbias.trim2_g)[$first,$last]
    let bias_trim2_m = v(xdut.xbias.trim2_m)[$first,$last]
    let bias_trim3_d = v(xdut.xbias.trim3_d)[$first,$last]
    let bias_trim3_g = v(xdut.xbias.trim3_g)[$first,$last]
    let bias_trim3_m = v(xdut.xbias.trim3_m)[$first,$last]
    let bias_vpc_mid = v(xdut.xbias.vpc_mid)[$first,$last]
    let bias_trim0_s = v(xdut.xbias.trim0_s)[$first,$last]
    let bias_trim1_s = v(xdut.xbias.trim1_s)[$first,$last]
    let bias_trim2_s = v(xdut.xbias.trim2_s)[$first,$last]
    let bias_trim3_s = v(xdut.xbias.trim3_s)[$first,$last]
    let pre_sink = v(xdut.pre_sink)[$first,$last]
    let record_time = time[$first,$last]

    setplot new
    let time = {$full_plot}.record_time
    setscale time
    foreach name source output idd iddo vref gate m1_current comp_current pre_gate pre_source pre_mid pre_drain vcas_pre out_mid out_source out_drain vcas out_vcas_g vpc vbias_pre replica replica_current supply bias_en_n bias_ref_mid bias_feed_low bias_feed_sw bias_cas_low bias_cas_sw bias_caspre_low bias_caspre_sw bias_caspre_top bias_cph bias_cph_mid bias_pgate bias_dac_base bias_dac_b0 bias_dac_b1 bias_dac_b2 bias_dac_b3 rep_drain rep_mid rep_gate bias_n bias_gv bias_amp_mid bias_en_d bias_en_n_mid bias_en_pg bias_en_sw bias_fix_mid bias_foot bias_pg_mid bias_pre_mid_src bias_trim0_d bias_trim0_g bias_trim0_m bias_trim1_d bias_trim1_g bias_trim1_m bias_trim2_d bias_trim2_g bias_trim2_m bias_trim3_d bias_trim3_g bias_trim3_m bias_vpc_mid bias_trim0_s bias_trim1_s bias_trim2_s bias_trim3_s pre_sink
      let $name = {$full_plot}.$name
    end
    wrdata {$stem}_{$record}.txt source output idd iddo vref gate m1_current comp_current pre_gate pre_source pre_mid pre_drain vcas_pre out_mid out_source out_drain vcas out_vcas_g vpc vbias_pre replica replica_current supply bias_en_n bias_ref_mid bias_feed_low bias_feed_sw bias_cas_low bias_cas_sw bias_caspre_low bias_caspre_sw bias_caspre_top bias_cph bias_cph_mid bias_pgate bias_dac_base bias_dac_b0 bias_dac_b1 bias_dac_b2 bias_dac_b3 rep_drain rep_mid rep_gate bias_n bias_gv bias_amp_mid bias_en_d bias_en_n_mid bias_en_pg bias_en_sw bias_fix_mid bias_foot bias_pg_mid bias_pre_mid_src bias_trim0_d bias_trim0_g bias_trim0_m bias_trim1_d bias_trim1_g bias_trim1_m bias_trim2_d bias_trim2_g bias_trim2_m bias_trim3_d bias_trim3_g bias_trim3_m bias_vpc_mid bias_trim0_s bias_trim1_s bias_trim2_s bias_trim3_s pre_sink
    let first_vector = $first + 10000
    set first = $&first_vector
  end
  let next_pair = $pair_index + 1
  set pair_index = $&next_pair
  end
  echo drive run $step_index at $level dBm written
  let next_index = $step_index + 1
  set step_index = $&next_index
end
.endc
.end
