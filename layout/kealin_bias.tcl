set cell kealin_bias
load $cell -silent
units microns
snap internal

# DRAWING HELPERS
# Each row is filled column by column, bottom up, to the row's height.
# Terminals run out on metal3 to a channel of metal4 risers at the column's
# right, one riser a net, and a net that leaves its column climbs to its bus
# in the band over the row. Nets used in more than one row join their buses
# on metal5 trunks at the left edge, where the ports are labelled. A wide
# transistor is drawn as parts stacked in one column, and the extraction
# merges them back into one device.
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

# Every net with RF on it, or feeding a gate of the RF stages, runs between
# vss lines in its column channel and in its band, apart from the logic.
# en_pg joins them because it rests on a PMOS diode alone, and the switch
# gates that swing the full rail when en falls would otherwise lift it over
# vdd.
set shielded_nets {vcas vcas_pre vbias_pre vpc loop_out vbias_out en_pg}
proc is_shielded {net} {
    global shielded_nets
    return [expr {$net in $shielded_nets}]
}
proc is_logic {net} {
    return [regexp {^(en|trim[0-3])(_|$)|^(foot|pg_mid)$} $net]
}

# trunk columns, left to right; a port on one row only gets a column for its label
set trunk_nets {
    vss en en_d en_n en_sw trim3 trim2 trim1 trim0 trim3_g trim2_g trim1_g trim0_g
    iref ref_mid pgate dac_base dac_b0 dac_b1 dac_b2 dac_b3 rep_drain pre_sink vdd
    vcas_pre vcas vbias_pre vpc loop_out vbias_out
}
set pitch 0.7
set row_start [expr {$pitch * [llength $trunk_nets] + 3.0}]
proc trunk_x {net} {
    global trunk_nets pitch
    return [expr {$pitch * [lsearch -exact $trunk_nets $net] + 1.0}]
}

set row_y 0.0
set row_height 0.0
set row_top 0.0
set next_x $row_start
set risers {}
set bands {}
set right_edge 0.0

# metal3 line from x_from to its net's riser, which the channel completes
proc run_out {net x_from y} {
    global column
    lappend column [list $net $x_from $y]
}

proc row {height} {
    global row_height next_x row_start
    set row_height $height
    set next_x $row_start
    reset_column
}

proc reset_column {} {
    global column column_x column_y column_right next_x row_y last_kind
    set column {}
    set column_right 0.0
    set column_x $next_x
    set column_y $row_y
    set last_kind {}
}

proc draw {generator name params x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::$generator $name {*}$params
    select cell $name
    return [box values]
}

# Places a generated device at the column's foot, or over the device below
# it, and opens the next column when the row's height would be passed. The
# generators draw about the box, so a device is drawn again at its offset.
proc place {generator name params} {
    global row_y row_height row_top column_x column_y column_right last_kind
    set kind [expr {[string match *pmos* $generator] ? "pmos" : "other"}]
    set gap [expr {$kind eq "pmos" || $last_kind eq "pmos" ? 2.0 : 1.0}]
    set x $column_x
    set y [expr {$column_y > $row_y ? $column_y + $gap : $row_y}]
    lassign [draw $generator $name $params $x $y] x1 y1 x2 y2
    set dx [expr {$x1 - $x}]
    set dy [expr {$y1 - $y}]
    set moved [expr {$y > $row_y && $y + $y2 - $y1 > $row_y + $row_height}]
    if {$moved || abs($dx) > 0.002 || abs($dy) > 0.002} {
        delete
        select clear
        if {$moved} {
            column
            set x $column_x
            set y $row_y
        }
        lassign [draw $generator $name $params [expr {$x - $dx}] [expr {$y - $dy}]] x1 y1 x2 y2
    }
    select clear
    set column_y $y2
    set column_right [expr {max($column_right, $x2)}]
    set row_top [expr {max($row_top, $y2)}]
    set last_kind $kind
    return [list $x1 $y1 $x2 $y2]
}

# Closes the column with its channel at the right: logic and quiet nets
# first, then vss, then each shielded net with a vss line between it and the
# next.
# The next device starts a new column.
proc column {} {
    global column column_y column_right next_x risers row_y right_edge
    if {$column_y > $row_y} {
        set quiet {}
        set loud {}
        foreach entry $column {
            set net [lindex $entry 0]
            if {$net in $quiet || $net in $loud || $net eq "vss"} continue
            if {[is_shielded $net]} {lappend loud $net} else {lappend quiet $net}
        }
        set order $quiet
        if {[lsearch -exact -index 0 $column vss] >= 0 || $loud ne {}} {lappend order vss}
        foreach net $loud {
            lappend order $net
            if {$net ne [lindex $loud end]} {lappend order vss}
        }
        set x [expr {$column_right + 0.6}]
        set ymin [tcl::mathfunc::min {*}[lmap entry $column {lindex $entry 2}]]
        set done {}
        set index 0
        foreach net $order {
            set xr [expr {$x + 0.6 * $index}]
            set ys {}
            if {$net ni $done} {
                foreach entry $column {
                    lassign $entry name x_from y
                    if {$name ne $net} continue
                    rect metal3 [expr {$x_from - 0.15}] [expr {$y - 0.1}] [expr {$xr + 0.15}] [expr {$y + 0.1}]
                    lappend ys $y
                }
            }
            if {$ys eq {}} {
                # vss line beside a shielded riser, with no terminal of its own
                lappend risers [list vss $xr [list $ymin] shield]
            } else {
                lappend risers [list $net $xr $ys metal3]
            }
            lappend done $net
            incr index
        }
        set right_edge [expr {max($right_edge, $xr)}]
        set next_x [expr {$xr + 1.4}]
    }
    reset_column
}

# MOS with one finger width w; nets are drain gate source body
proc mos {type name w l nf nets} {
    lassign $nets drain gate source body
    set bounds [place sg13_hv_$type $name [list w $w l $l nf $nf conn_gates 1 guard 1 viasrc 75 viadrn 75]]
    lassign $bounds x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set offset [expr {max(0.205, $w / 4.0 - 0.1)}]
    set ring [expr {$cy - $w / 2.0 - 0.59}]

    # gate strap
    set yg [expr {$cy + $w / 2.0 + 0.22}]
    via via2 $cx $yg
    run_out $gate $cx $yg

    # drain on even columns, source on odd ones
    foreach net [list $drain $source] parity {0 1} sign {1 -1} {
        set y [expr {$cy + $sign * $offset}]
        set first {}
        for {set col $parity} {$col <= $nf} {incr col 2} {
            set xc [expr {$cx + ($col - $nf / 2.0) * $pitch}]
            via via2 $xc $y
            if {$first eq {}} {set first $xc}
        }
        run_out $net $first $y
    }

    # body tap below the ring
    set yb [expr {$ring - 0.45}]
    rect metal1 [expr {$cx - 0.2}] [expr {$yb - 0.2}] [expr {$cx + 0.2}] $ring
    via via1 $cx $yb
    rect metal2 [expr {$cx - 0.2}] [expr {$yb - 0.2}] [expr {$cx + 0.2}] [expr {$yb + 0.2}]
    via via2 $cx $yb
    run_out $body $cx $yb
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
    set end [expr {$l / 2.0 + 0.24}]
    foreach net $nets sign {1 -1} {
        set y [expr {$cy + $sign * $end}]
        # rhigh's own metal2 over its contact is below the M2.d area
        rect metal2 [expr {$cx - 0.2}] [expr {$y - 0.2}] [expr {$cx + 0.2}] [expr {$y + 0.2}]
        via via2 $cx $y
        run_out $net $cx $y
    }
    set half_w [expr {$w / 2.0 + 0.18}]
    set half_l [expr {$l / 2.0 + 0.61}]
    lappend extblock [grid [expr {$cx - $half_w}]] [grid [expr {$cy - $half_l}]] \
        [grid [expr {$cx + $half_w}]] [grid [expr {$cy + $half_l}]]
}

# cap_cmim in a column of its own, nets are the top and the bottom plate
proc cap {name w nets} {
    global risers next_x right_edge
    lassign $nets top bottom
    column
    # CPRE is wider than the generator's default 30 um limit
    set bounds [place cap_cmim $name [list w $w l $w wmax 40 lmax 40]]
    lassign $bounds x1 y1 x2 y2
    set cy [expr {($y1 + $y2) / 2.0}]
    set x [expr {$x2 + 1.2}]
    set xt [expr {$x + 1.5}]

    # bottom plate out on metal5
    set y [expr {$cy - 2.0}]
    rect metal5 [expr {$x2 - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via via4 $x $y
    lappend risers [list $bottom $x [list $y] metal5]

    # top plate out on TopMetal1, down at the channel
    set y [expr {$cy + 3.0}]
    rect metal6 [expr {$x2 - 3.0}] [expr {$y - 1.0}] [expr {$xt + 1.0}] [expr {$y + 1.0}]
    via via5 $xt $y 0.5
    via via4 $xt $y
    lappend risers [list $top $xt [list $y] metal5]

    set right_edge [expr {max($right_edge, $xt + 1.0)}]
    set next_x [expr {$xt + 2.0}]
    reset_column
}

# Bus band over the row just drawn: logic, then the quiet analog nets, then
# vss, then each shielded net with a vss bus over it. A net that stays within one
# column gets no bus, its riser joins its terminals alone.
proc end_row {} {
    global risers row_y row_top bands trunk_nets right_edge next_x pitch
    column
    set bus_y {}
    set columns {}
    foreach riser $risers {
        lassign $riser net x
        dict lappend columns $net $x
    }
    set logic {}
    set quiet {}
    set loud {}
    dict for {net xs} $columns {
        if {$net eq "vss"} continue
        if {$net ni $trunk_nets && [llength [lsort -unique $xs]] < 2} continue
        if {[is_shielded $net]} {
            lappend loud $net
        } elseif {[is_logic $net]} {
            lappend logic $net
        } else {
            lappend quiet $net
        }
    }
    set order [concat $logic $quiet vss]
    foreach net $loud {lappend order $net vss}

    set index 0
    foreach net $order {
        set y [expr {$row_top + 2.0 + $pitch * $index}]
        if {$net eq "vss"} {
            set xs [list $right_edge]
        } else {
            set xs [dict get $columns $net]
        }
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$net in $trunk_nets} {
            set x1 [expr {[trunk_x $net] - 0.2}]
        } else {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        }
        rect metal3 $x1 [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
        if {![dict exists $bus_y $net]} {dict set bus_y $net $y}
        lappend bands [list $net $y]
        incr index
    }

    foreach riser $risers {
        lassign $riser net x ys start
        set ys [lsort -real $ys]
        if {[dict exists $bus_y $net]} {
            set top [dict get $bus_y $net]
            via via3 $x $top
        } else {
            set top [lindex $ys end]
        }
        rect metal4 [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.1}] [expr {$top + 0.15}]
        if {$start eq "metal3"} {
            foreach y $ys {via via3 $x $y}
        }
    }
    set risers {}
    set row_y [expr {$row_top + 2.0 + $pitch * $index + 2.0}]
    set row_top $row_y
    set next_x 0.0
}

# PIN INPUTS, SWITCH GATE LOGIC AND DAC SWITCHES
# en enters through a 1:3 rhigh divider, each trim pin through a series rhigh
# and an NMOS pass device on iref, and every node that must reach vdd sits
# above an NMOS cascode on iref, so no device holds the full rail. Each bit's
# chain shares one column, so its inner nets stay on their riser.
row 52
res REN_BOT 0.5 40.5 {en_d vss} rhigh
res REN_TOP 0.5 13.4 {en en_d} rhigh
nmos MFOOT 2 0.45 2 {foot en_d vss vss}
nmos MNPD 1 0.45 1 {en_n en_d vss vss}
nmos MPC_BASE 1 0.45 1 {en_sw iref foot vss}
res RPU_BASE 0.5 50.6 {vdd en_sw} rhigh
foreach bit {3 2 1 0} {
    res RPU$bit 0.5 50.6 [list vdd trim${bit}_g] rhigh
    res RT$bit 0.5 13.4 [list trim$bit trim${bit}_s] rhigh
    nmos MTP$bit 1 0.45 1 [list trim${bit}_s iref trim${bit}_d vss]
    nmos MPC$bit 1 2 1 [list trim${bit}_g iref trim${bit}_m vss]
    nmos MPD$bit 4 0.45 1 [list trim${bit}_m trim${bit}_d foot vss]
}
column
pmos MNCS 1 40 1 {en_n_mid ref_mid vdd vdd}
pmos MNCAS 4 0.45 1 {en_n ref_mid en_n_mid vdd}
nmos MNDIODE 1 10 1 {en_n en_n vss vss}
nmos MPGX 1 10 1 {pg_mid en_n vss vss}
nmos MPGC 1 0.45 1 {en_pg iref pg_mid vss}
pmos MPGDIODE 1 1 1 {en_pg en_pg vdd vdd}
nmos MPRE_SINK 1 10 1 {pre_sink en_n vss vss}
pmos MCPH_SRC 2 1 1 {vcas_pre en_pg vdd vdd}
pmos MCPH 4 0.45 1 {cph iref vcas_pre vdd}
nmos MCPH_CAS 1 0.45 1 {cph iref cph_mid vss}
nmos MCPH_EN 1 0.45 1 {cph_mid en_n vss vss}
cap CKICK 7 {en_sw en_n}

# DAC switches and off devices
pmos MSW_BASE 2 0.45 9 {rep_drain en_sw dac_base vdd}
pmos MSW_B0 2 0.45 1 {rep_drain trim0_g dac_b0 vdd}
pmos MSW_B1 2 0.45 2 {rep_drain trim1_g dac_b1 vdd}
pmos MSW_B2 2 0.45 4 {rep_drain trim2_g dac_b2 vdd}
pmos MSW_B3 2 0.45 8 {rep_drain trim3_g dac_b3 vdd}
pmos MPGATE_OFF 4 0.45 4 {pgate en_pg vdd vdd}
pmos MX_OFF 4 0.45 4 {rep_drain en_pg vdd vdd}
cap CX 40 {vdd rep_zero}
res RZ 1 12 {rep_drain rep_zero}

end_row

# REFERENCE MIRROR
# MREF and MFEED set the DAC current, so their fingers form a checkerboard
# of two tiers (R for MREF, F for MFEED, bottom then top of each column). The
# cascode-gate legs MCAS (C) and MCASPRE (P) are blocks of nine fingers on
# both sides. The cascode devices of vcas and vcas_pre stand next to their
# ports.
row 14.8
res RCAS 2 7.6 {vdd vcas}
res RCASPRE 1 3.8 {caspre_top vcas_pre}
foreach part {0 1} {
    pmos MCASPRE_TOP_$part 4 0.45 20 {caspre_top pgate vdd vdd}
}
foreach part {0 1 2} {
    nmos MCAS_CAS_$part 2 0.45 15 {vcas iref cas_low vss}
}
foreach part {0 1 2} {
    nmos MCASPRE_CAS_$part 2 0.45 9 {vcas_pre iref caspre_low vss}
}
nmos MREF_CAS 2 0.45 9 {iref iref ref_mid vss}
nmos MFEED_CAS 2 0.45 7 {pgate iref feed_low vss}
nmos MFEED_EN 2 0.45 11 {feed_sw en_d vss vss}
set legs {C P  P C  R F  F R  R F  F R  R R  F R  R F  F R  C P  C C}
set names {C MCAS P MCASPRE R MREF F MFEED}
set drains {C {cas_low cas_sw} P {caspre_low caspre_sw} R {ref_mid vss} F {feed_low feed_sw}}
set index 0
foreach leg $legs {
    if {$index % 2 == 0} column
    lassign [dict get $drains $leg] drain source
    set fingers [expr {$leg in {C P} ? 9 : 1}]
    nmos [dict get $names $leg]_$index 2 1 $fingers [list $drain ref_mid $source vss]
    incr index
}
column
foreach fingers {23 23 22} part {0 1 2} {
    nmos MCAS_EN_$part 2 0.45 $fingers {cas_sw en_d vss vss}
}
foreach fingers {14 14 13} part {0 1 2} {
    nmos MCASPRE_EN_$part 2 0.45 $fingers {caspre_sw en_d vss vss}
}

end_row

# PMOS MIRROR AND CURRENT DAC
# One row of 4 um x 1 um units with a dummy at each end. The bits, the diode
# and eight base units mirror about the single bit-0 unit; the ninth base unit
# sits at the right end.
row 7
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

end_row

# GATE FEED, LOOP AMPLIFIER AND COMPENSATION WELL FOLLOWER
# RFEED stands at the row's start, next to the vbias_out port, so the gate
# feed is a short bus between vss lines.
row 40
res RFEED 1 5.7 {loop_out vbias_out}
nmos MGATE 5 0.45 2 {loop_out loop_out vss vss}
nmos MSINK 2 1 4 {loop_out n vss vss}
nmos MG_OFF 1 0.45 1 {loop_out en_n vss vss}
nmos MLOAD 2 1 1 {n n vss vss}
nmos MN_OFF 1 0.45 1 {n en_n vss vss}
pmos MAMP 4 1 1 {amp_mid rep_drain vdd vdd}
pmos MAMP_CAS 4 0.45 1 {n ref_mid amp_mid vdd}
cap CG 25 {loop_out vss}
res RVPC 1 38 {loop_out gv}
nmos MVPC_SINK 2 4 1 {gv ref_mid vss vss}
nmos MVPC_OFF 2 0.45 1 {vpc en_n vss vss}
column
foreach part {0 1} {
    pmos MFIX_$part 4 1 8 {fix_mid pgate vdd vdd}
}
foreach part {0 1} {
    pmos MFIX_CAS_$part 4 0.45 8 {loop_out ref_mid fix_mid vdd}
}
column
pmos MVPC_SRC 4 1 9 {vpc_mid pgate vdd vdd}
pmos MVPC_SRC_CAS 4 0.45 9 {vpc ref_mid vpc_mid vdd}
column
foreach part {0 1 2 3} {
    pmos MVPC_$part 5 0.45 44 {vss gv vpc vpc}
}

# PRE-AMPLIFIER GATE
column
foreach part {0 1} {
    pmos MPRE_SRC_$part 4 1 14 {pre_mid_src pgate vdd vdd}
}
foreach part {0 1} {
    pmos MPRE_SRC_CAS_$part 4 0.45 14 {vbias_pre ref_mid pre_mid_src vdd}
}
nmos M0R 5 0.45 1 {vbias_pre vbias_pre vss vss}
nmos MBP_OFF 2 0.45 1 {vbias_pre en_n vss vss}
cap CPRE 36.5 {vbias_pre vss}

end_row

# TRUNKS
foreach band $bands {
    lassign $band net
    dict lappend uses $net [lindex $band 1]
}
foreach net [dict keys $uses] {
    if {$net ni $trunk_nets && [llength [dict get $uses $net]] > 1} {
        error "$net spans two rows but has no trunk"
    }
}
foreach net [lsort -unique $trunk_nets] {
    if {![dict exists $uses $net]} {error "trunk $net has no bus"}
    set ys [lsort -real [dict get $uses $net]]
    if {[llength $ys] < 2} continue
    set x [trunk_x $net]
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
    set y [lindex [dict get $uses $net] 0]
    set x [trunk_x $net]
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
