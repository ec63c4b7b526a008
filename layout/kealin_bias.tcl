set cell kealin_bias
load $cell -silent
units microns
snap internal

# DRAWING HELPERS
# Devices sit in rows, each under a band of metal3 buses, one bus per net.
# Terminals run out on metal3 lines to a channel of metal4 risers at the
# device's right, and each riser climbs to its net's bus in the band above.
# Nets used in more than one row join their buses on metal5 trunks at the
# left edge.
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

set ports {iref en trim3 trim2 trim1 trim0 vbias_out vbias_pre vcas vcas_pre vpc vdd vss loop_out rep_drain pre_sink}
# en_pg rests at vdd through a diode alone, so it runs with the shielded nets,
# and its trunk stands between ref_mid and en_d, away from the switch gates
# that swing the full rail when en falls.
set rf_nets {vbias_out loop_out vpc vcas vcas_pre en_pg}
set trunk_nets [concat $ports {ref_mid en_pg en_d en_n en_sw trim3_g trim2_g trim1_g trim0_g pgate}]
set row_start [expr {0.8 * [llength $trunk_nets] + 4.0}]
set risers {}
set row_y 0.0
set row_top 0.0
set next_x $row_start
set bands {}

# metal3 line from x_from to the riser at x_riser, which the bus stage completes
proc run_out {net x_from y x_riser} {
    global risers
    rect metal3 [expr {$x_from - 0.15}] [expr {$y - 0.1}] [expr {$x_riser + 0.15}] [expr {$y + 0.1}]
    lappend risers [list $net $x_riser $y]
}

proc place {generator name params} {
    global next_x row_y row_top
    box values [grid $next_x]um [grid $row_y]um [grid $next_x]um [grid $row_y]um
    magic::gencell sg13g2::$generator $name {*}$params
    select cell $name
    set bounds [box values]
    select clear
    set row_top [expr {max($row_top, [lindex $bounds 3])}]
    return $bounds
}

# bus band over the row just drawn
proc end_row {} {
    global risers row_y row_top next_x row_start bands ports trunk_nets rf_nets
    set nets {}
    set left {}
    set right {}
    foreach riser $risers {
        lassign $riser net x
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
        if {![dict exists $right $net] || $x > [dict get $right $net]} {dict set right $net $x}
        if {![dict exists $left $net] || $x < [dict get $left $net]} {dict set left $net $x}
    }
    # The nets with RF on them take the top of the band, with vss under them
    # as a shield, so no logic bus runs beside them.
    set quiet {}
    set loud {}
    foreach net $nets {
        if {$net in $rf_nets} {lappend loud $net} elseif {$net ne "vss"} {lappend quiet $net}
    }
    if {"vss" in $nets} {lappend quiet vss}
    set nets [concat $quiet $loud]
    set index 0
    foreach net $nets {
        set y [expr {$row_top + 2.0 + 0.8 * $index}]
        set trunk [lsearch -exact $trunk_nets $net]
        set x1 [expr {$trunk < 0 ? [dict get $left $net] - 0.15 : 0.8 * $trunk + 0.8}]
        rect metal3 $x1 [expr {$y - 0.15}] [expr {[dict get $right $net] + 0.15}] [expr {$y + 0.15}]
        dict set bus_y $net $y
        lappend bands [list $net $y]
        incr index
    }
    foreach riser $risers {
        lassign $riser net x y start
        set yb [dict get $bus_y $net]
        rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$yb + 0.15}]
        if {$start ne "metal5"} {via via3 $x $y}
        via via3 $x $yb
    }
    set risers {}
    set row_y [expr {$row_top + 2.0 + 0.8 * $index + 4.0}]
    set row_top $row_y
    set next_x $row_start
}

proc channel {bounds count} {
    global next_x
    set x [expr {[lindex $bounds 2] + 0.6}]
    set next_x [expr {$x + 0.6 * ($count - 1) + 2.8}]
    return $x
}

# MOS with one finger width w; nets are drain gate source body
proc mos {type name w l nf nets} {
    lassign $nets drain gate source body
    set bounds [place sg13_hv_$type $name [list w $w l $l nf $nf conn_gates 1 guard 1 viasrc 75 viadrn 75]]
    lassign $bounds x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set x [channel $bounds 4]
    set pitch [expr {$l + 0.38}]
    set offset [expr {max(0.205, $w / 4.0 - 0.1)}]
    set ring [expr {$cy - $w / 2.0 - 0.59}]

    # gate strap
    set yg [expr {$cy + $w / 2.0 + 0.22}]
    via via2 $cx $yg
    run_out $gate $cx $yg $x

    # drain on even columns, source on odd ones
    foreach net [list $drain $source] parity {0 1} sign {1 -1} riser {1 2} {
        set y [expr {$cy + $sign * $offset}]
        set first {}
        for {set col $parity} {$col <= $nf} {incr col 2} {
            set xc [expr {$cx + ($col - $nf / 2.0) * $pitch}]
            via via2 $xc $y
            if {$first eq {}} {set first $xc}
        }
        run_out $net $first $y [expr {$x + 0.6 * $riser}]
    }

    # body tap below the ring
    set yb [expr {$ring - 0.45}]
    rect metal1 [expr {$cx - 0.2}] [expr {$yb - 0.2}] [expr {$cx + 0.2}] $ring
    via via1 $cx $yb
    rect metal2 [expr {$cx - 0.2}] [expr {$yb - 0.2}] [expr {$cx + 0.2}] [expr {$yb + 0.2}]
    via via2 $cx $yb
    run_out $body $cx $yb [expr {$x + 1.8}]
}

proc nmos {args} {mos nmos {*}$args}
proc pmos {args} {mos pmos {*}$args}

# rppd or rhigh, nets are the upper and the lower end
set extblock {}
proc res {name w l nets {model rppd}} {
    global extblock
    set bounds [place $model $name [list w $w l $l bar 0 guard 0]]
    lassign $bounds x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set x [channel $bounds 2]
    set end [expr {$l / 2.0 + 0.24}]
    foreach net $nets sign {1 -1} riser {0 1} {
        set y [expr {$cy + $sign * $end}]
        # rhigh's own metal2 over its contact is below the M2.d area
        rect metal2 [expr {$cx - 0.2}] [expr {$y - 0.2}] [expr {$cx + 0.2}] [expr {$y + 0.2}]
        via via2 $cx $y
        run_out $net $cx $y [expr {$x + 0.6 * $riser}]
    }
    set half_w [expr {$w / 2.0 + 0.18}]
    set half_l [expr {$l / 2.0 + 0.61}]
    lappend extblock [grid [expr {$cx - $half_w}]] [grid [expr {$cy - $half_l}]] \
        [grid [expr {$cx + $half_w}]] [grid [expr {$cy + $half_l}]]
}

# cap_cmim, nets are the top and the bottom plate
proc cap {name w nets} {
    global risers
    lassign $nets top bottom
    # CPRE is wider than the generator's default 30 um limit
    set bounds [place cap_cmim $name [list w $w l $w wmax 40 lmax 40]]
    lassign $bounds x1 y1 x2 y2
    set cy [expr {($y1 + $y2) / 2.0}]
    set x [expr {$x2 + 1.2}]
    set xt [expr {$x + 1.5}]
    global next_x
    set next_x [expr {$xt + 3.5}]

    # bottom plate out on metal5
    set y [expr {$cy - 2.0}]
    rect metal5 [expr {$x2 - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via via4 $x $y
    lappend risers [list $bottom $x $y metal5]

    # top plate out on TopMetal1, down at the channel
    set y [expr {$cy + 3.0}]
    rect metal6 [expr {$x2 - 3.0}] [expr {$y - 1.0}] [expr {$xt + 1.0}] [expr {$y + 1.0}]
    via via5 $xt $y 0.5
    via via4 $xt $y
    lappend risers [list $top $xt $y metal5]
}

# PIN INPUTS AND SWITCH GATE LOGIC
# en enters through a 1:3 rhigh divider, each trim pin through a series rhigh
# and an NMOS pass device on iref, and every node that must reach vdd sits
# above an NMOS cascode on iref, so no device holds the full rail.
res REN_TOP 0.5 13.4 {en en_d} rhigh
res REN_BOT 0.5 40.5 {en_d vss} rhigh
foreach bit {3 2 1 0} {
    res RT$bit 0.5 13.4 [list trim$bit trim${bit}_s] rhigh
    nmos MTP$bit 1 0.45 1 [list trim${bit}_s iref trim${bit}_d vss]
}
nmos MFOOT 2 0.45 2 {foot en_d vss vss}
res RPU_BASE 0.5 50.6 {vdd en_sw} rhigh
nmos MPC_BASE 1 0.45 1 {en_sw iref foot vss}
foreach bit {3 2 1 0} {
    res RPU$bit 0.5 50.6 [list vdd trim${bit}_g] rhigh
    nmos MPC$bit 1 0.45 1 [list trim${bit}_g iref trim${bit}_m vss]
    nmos MPD$bit 4 0.45 1 [list trim${bit}_m trim${bit}_d foot vss]
}
pmos MNCS 1 40 1 {en_n_mid ref_mid vdd vdd}
pmos MNCAS 4 0.45 1 {en_n ref_mid en_n_mid vdd}
nmos MNDIODE 1 10 1 {en_n en_n vss vss}
nmos MNPD 1 0.45 1 {en_n en_d vss vss}
pmos MPGDIODE 1 1 1 {en_pg en_pg vdd vdd}
nmos MPGC 1 0.45 1 {en_pg iref pg_mid vss}
nmos MPGX 1 10 1 {pg_mid en_n vss vss}
nmos MPRE_SINK 1 10 1 {pre_sink en_n vss vss}
cap CKICK 7 {en_sw en_n}

end_row

# REFERENCE MIRROR
# MREF and MFEED set the DAC current, so their fingers alternate one by one
# (R for MREF, F for MFEED). The cascode-gate legs MCAS and MCASPRE are split
# into blocks of nine fingers placed on both sides.
set legs {
    MCAS    9 {cas_low cas_sw}
    MCASPRE 9 {caspre_low caspre_sw}
    MCAS    9 {cas_low cas_sw}
    R 1 {ref_mid vss}  F 1 {feed_low feed_sw}  R 1 {ref_mid vss}  F 1 {feed_low feed_sw}
    R 1 {ref_mid vss}  F 1 {feed_low feed_sw}  R 1 {ref_mid vss}  R 1 {ref_mid vss}
    F 1 {feed_low feed_sw}  R 1 {ref_mid vss}  F 1 {feed_low feed_sw}  R 1 {ref_mid vss}
    F 1 {feed_low feed_sw}  R 1 {ref_mid vss}  F 1 {feed_low feed_sw}  R 1 {ref_mid vss}
    MCAS    9 {cas_low cas_sw}
    MCASPRE 9 {caspre_low caspre_sw}
    MCAS    9 {cas_low cas_sw}
    MCASPRE 9 {caspre_low caspre_sw}
    MCAS    9 {cas_low cas_sw}
}
set index 0
foreach {leg fingers nets} $legs {
    if {$leg in {R F}} {set leg [dict get {R MREF F MFEED} $leg]}
    nmos ${leg}_$index 2 1 $fingers [list [lindex $nets 0] ref_mid [lindex $nets 1] vss]
    incr index
}
nmos MREF_CAS 2 0.45 9 {iref iref ref_mid vss}
nmos MFEED_CAS 2 0.45 7 {pgate iref feed_low vss}
nmos MFEED_EN 2 0.45 11 {feed_sw en_d vss vss}
nmos MCAS_CAS 2 0.45 45 {vcas iref cas_low vss}
nmos MCAS_EN 2 0.45 68 {cas_sw en_d vss vss}
nmos MCASPRE_CAS 2 0.45 27 {vcas_pre iref caspre_low vss}
nmos MCASPRE_EN 2 0.45 41 {caspre_sw en_d vss vss}
res RCAS 2 7.6 {vdd vcas}
res RCASPRE 1 4.43 {vdd vcas_pre}

end_row

# PMOS MIRROR AND CURRENT DAC
# One row of 4 um x 1 um units with a dummy at each end. The bits, the diode
# and eight base units mirror about the single bit-0 unit; the ninth base unit
# sits at the right end.
set half {P B3 A B2 B3 P A B3 B1 P A B2 B3 P A}
set array [concat D $half B0 [lreverse $half] A D]
set drains {D vdd P pgate A dac_base B0 dac_b0 B1 dac_b1 B2 dac_b2 B3 dac_b3}
set index 0
foreach unit $array {
    set drain [dict get $drains $unit]
    set gate [expr {$unit eq "D" ? "vdd" : "pgate"}]
    pmos MDAC_$index 4 1 1 [list $drain $gate vdd vdd]
    incr index
}
pmos MPGATE_OFF 4 0.45 4 {pgate en_pg vdd vdd}
pmos MSW_BASE 2 0.45 9 {rep_drain en_sw dac_base vdd}
pmos MSW_B0 2 0.45 1 {rep_drain trim0_g dac_b0 vdd}
pmos MSW_B1 2 0.45 2 {rep_drain trim1_g dac_b1 vdd}
pmos MSW_B2 2 0.45 4 {rep_drain trim2_g dac_b2 vdd}
pmos MSW_B3 2 0.45 8 {rep_drain trim3_g dac_b3 vdd}
pmos MFIX 4 1 16 {fix_mid pgate vdd vdd}
pmos MFIX_CAS 4 0.45 16 {loop_out ref_mid fix_mid vdd}
pmos MVPC_SRC 4 1 9 {vpc_mid pgate vdd vdd}
pmos MVPC_SRC_CAS 4 0.45 9 {vpc ref_mid vpc_mid vdd}
pmos MPRE_SRC 4 1 28 {pre_mid_src pgate vdd vdd}
pmos MPRE_SRC_CAS 4 0.45 28 {vbias_pre ref_mid pre_mid_src vdd}

end_row

# LOOP AMPLIFIER AND GATE FEED
pmos MAMP 4 1 1 {amp_mid rep_drain vdd vdd}
pmos MAMP_CAS 4 0.45 1 {n ref_mid amp_mid vdd}
pmos MX_OFF 4 0.45 4 {rep_drain en_pg vdd vdd}
cap CX 40 {vdd rep_zero}
res RZ 1 12 {rep_drain rep_zero}
nmos MLOAD 2 1 1 {n n vss vss}
nmos MSINK 2 1 4 {loop_out n vss vss}
nmos MGATE 5 0.45 2 {loop_out loop_out vss vss}
nmos MG_OFF 1 0.45 1 {loop_out en_n vss vss}
nmos MN_OFF 1 0.45 1 {n en_n vss vss}
cap CG 25 {loop_out vss}
res RFEED 1 5.7 {loop_out vbias_out}

# COMPENSATION WELL FOLLOWER
res RVPC 1 38 {loop_out gv}
nmos MVPC_SINK 2 4 1 {gv ref_mid vss vss}
pmos MVPC 5 0.45 176 {vss gv vpc vpc}
nmos MVPC_OFF 2 0.45 1 {vpc en_n vss vss}

# PRE-AMPLIFIER GATE
nmos M0R 5 0.45 1 {vbias_pre vbias_pre vss vss}
nmos MBP_OFF 2 0.45 1 {vbias_pre en_n vss vss}
cap CPRE 36.5 {vbias_pre vss}

end_row

# TRUNKS
foreach band $bands {
    set net [lindex $band 0]
    if {[incr uses($net)] > 1 && [lsearch -exact $trunk_nets $net] < 0} {
        error "$net spans two rows but has no trunk"
    }
}
foreach net $trunk_nets {
    set ys {}
    foreach band $bands {
        if {[lindex $band 0] eq $net} {lappend ys [lindex $band 1]}
    }
    if {[llength $ys] < 2} continue
    set x [expr {0.8 * [lsearch -exact $trunk_nets $net] + 1.0}]
    set ys [lsort -real $ys]
    rect metal5 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {
        via via3 $x $y
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via via4 $x $y
    }
}

# PORT LABELS
set index 1
foreach net $ports {
    foreach band $bands {
        if {[lindex $band 0] eq $net} break
    }
    set y [lindex $band 1]
    set x [expr {0.8 * [lsearch -exact $trunk_nets $net] + 1.0}]
    box values [grid $x]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.1}]]um
    label $net c metal3
    port make $index
    incr index
}

# rppd and rhigh get no EXTBlock from Magic's GDS output, so it is added as a mask hint
select top cell
property MASKHINTS_EXTBLOCK $extblock

writeall force
gds write $cell
quit -noprompt
