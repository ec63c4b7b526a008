units microns
drc off
cellname rename (UNNAMED) kealin_out
load kealin_out

set p 0.83 ;# finger pitch of a 0.45 um gate
set half 2.47 ;# half height of a finger's metal2 strip
set row 2.72 ;# gate contact row, from the device centre
set edge 3.7 ;# bar edge, from the device centre, clear of the gate straps
# Magic grows ThickGateOx around a device and its ring apart, and closes only
# gaps under 0.86 um (TGO.f), which limits the ring gap to 1.25 um.
set gap 1.25

# HELPERS

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# m6 is TopMetal1 and m7 TopMetal2
# Magic's own cut placement misses the 0.42 um TopMetal1 enclosure of TopVia1
# (TV1.d), so the two top vias are drawn 0.5 um inside the metal.
proc stack {x1 y1 x2 y2 lo hi} {
    for {set k $lo} {$k <= $hi} {incr k} { rect m$k $x1 $y1 $x2 $y2 }
    for {set k $lo} {$k < $hi} {incr k} {
        set d [expr {$k >= 5 ? 0.5 : 0.0}]
        rect via$k [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
}
# A bar is full height on Metal2, where the strips land, and from Metal3 up
# it keeps 0.8 um further from each side that faces a gate strap (b, t), to
# keep the straps' coupling to drain, mid and source small.
proc bar {x1 y1 x2 y2 hi b t} {
    rect m2 $x1 $y1 $x2 $y2
    stack $x1 [expr {$y1 + $b}] $x2 [expr {$y2 - $t}] 2 $hi
}
proc place {cell inst x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $inst
}
proc mos {type nf inst x y args} {
    set cell [magic::gencell_makecell sg13g2::$type w 5 l 0.45 nf $nf guard 1 \
        gate_ring 1 conn_gates 1 topc 1 botc 1 viagate 0 viasrc 100 viadrn 100 \
        set_x_to_guard $::gap doports 0 {*}$args]
    place $cell $inst $x $y
}
proc xof {x0 nf k} { expr {$x0 + ($k - $nf / 2.0) * $::p} }
# every second strip from k0, out to the bar edge at yb, over the length
# reach of the finger counted from the bar's side
proc fingers {x0 y0 nf k0 yb {reach 0}} {
    global half
    if {$reach == 0} {set reach [expr {2 * $half}]}
    for {set k $k0} {$k <= $nf} {incr k 2} {
        set x [xof $x0 $nf $k]
        if {$yb > $y0} {
            rect m2 [expr {$x - 0.18}] [expr {$y0 + $half - $reach}] [expr {$x + 0.18}] [expr {$yb + 0.1}]
        } else {
            rect m2 [expr {$x - 0.18}] [expr {$yb - 0.1}] [expr {$x + 0.18}] [expr {$y0 - $half + $reach}]
        }
    }
}
# Gate strap of an NMOS row: the Metal1 contact row is lifted through a
# Via1 and Via2 island at every second strip position from k0, where no
# strip crosses the row, onto a Metal3 strap over the row from x1 to x2.
# The Metal1 row is widened to 0.21 um under each island to enclose Via1,
# and the island is 0.74 um long for the Metal2 area rule (M2.d). With hi 4
# the strap is doubled on Metal4, its Via3 kept 1.5 um inside the ends so
# its cuts do not crowd those of the riser it ends on (V3.b).
proc strap {x0 y0 nf k0 side x1 x2 {hi 3}} {
    set yr [expr {$y0 + $side * $::row}]
    for {set k $k0} {$k <= $nf} {incr k 2} {
        set x [xof $x0 $nf $k]
        rect m1 [expr {$x - 0.355}] [expr {$yr - 0.105}] [expr {$x + 0.355}] [expr {$yr + 0.105}]
        rect m2 [expr {$x - 0.37}] [expr {$yr - 0.1}] [expr {$x + 0.37}] [expr {$yr + 0.1}]
        rect via1 [expr {$x - 0.31}] [expr {$yr - 0.1}] [expr {$x + 0.31}] [expr {$yr + 0.1}]
        rect via2 [expr {$x - 0.31}] [expr {$yr - 0.1}] [expr {$x + 0.31}] [expr {$yr + 0.1}]
    }
    set a [expr {$y0 + $side * 2.45}]
    set b [expr {$y0 + $side * 3.25}]
    set lo [expr {min($a,$b)}]
    set hi_y [expr {max($a,$b)}]
    for {set k 3} {$k <= $hi} {incr k} { rect m$k $x1 $lo $x2 $hi_y }
    if {$hi > 3} { rect via3 [expr {$x1 + 1.5}] [expr {$lo + 0.1}] [expr {$x2 - 1.5}] [expr {$hi_y - 0.1}] }
}

# DEVICES
set yM2b 0.0
set yM1b 11.4
set yM1a 22.8
set yM2a 34.2
# Each array row is split in two halves around an island of nf fingers at
# its centre, each part in its own guard ring, and neighbouring rings drawn
# on top of each other. A part reaches 2.12 um past its outer strip with its
# gate ring, 0.26 um less without, and its ring runs 0.46 um inside that.
proc reach {nf ring} { expr {$nf * $::p / 2.0 + 2.12 - ($ring ? 0.0 : 0.26)} }
set c1 [expr {[reach 32 1] + [reach 5 0] - 0.92}]
set c2 [expr {[reach 80 1] + [reach 10 0] - 0.92}]
# The cascode's drain and source vias cover only the 40% of each finger on
# the side of their bar, so its drain and mid strips on metal2 do not run
# side by side: their coupling bypasses the cascode and gives the drain a
# negative conductance above the band.
# M1's vias stop short of the far gate row to leave room for its straps.
foreach side {-1 1} name {l r} ring {{} {viagr 100}} {
    mos sg13_hv_nmos 80 M2b$name [expr {$side * $c2}] $yM2b viadrn +40 viasrc -40 {*}$ring
    mos sg13_hv_nmos 80 M2a$name [expr {$side * $c2}] $yM2a viadrn -40 viasrc +40 {*}$ring
}
foreach side {-1 1} name {l r} ring {{} {viagr 50}} {
    mos sg13_hv_nmos 32 M1b$name [expr {$side * $c1}] $yM1b viadrn +90 viasrc -90 {*}$ring
    mos sg13_hv_nmos 32 M1a$name [expr {$side * $c1}] $yM1a viadrn -90 viasrc +90 {*}$ring
}
# The islands of the upper rows hold dummies alone, so both rows of each
# array see the same diffusion breaks.
set island {gate_ring 0 conn_gates 0}
mos sg13_hv_nmos 5  M1R 0 $yM1b {*}$island viadrn +90 viasrc -90
mos sg13_hv_nmos 10 M2R 0 $yM2b {*}$island viadrn +40 viasrc -40
mos sg13_hv_nmos 5  DM1 0 $yM1a {*}$island viadrn 0 viasrc 0
mos sg13_hv_nmos 10 DM2 0 $yM2a {*}$island viadrn 0 viasrc 0
# M3's gate rows carry Via1 and a Metal2 strap from the generator, and its
# n-well ring is contacted on its left and right sides, clear of them.
set wide [expr {$c2 + 40 * $p - 80 * $p}] ;# how far the M2 rows grew each way
set xM3 [expr {-116.0 - $wide}]
set m3args {viagate 100 viasrc 90 viadrn 90 viagl 100 viagr 100}
mos sg13_hv_pmos 93 M3b $xM3 $yM1b {*}$m3args
mos sg13_hv_pmos 93 M3a $xM3 $yM1a {*}$m3args

# A MIM plate may not exceed 5625 um2 (MIM.g), so each 80 x 80 um capacitor
# is drawn as two 80 x 40 um plates in parallel with the same area.
set ccell [magic::gencell_makecell sg13g2::cap_cmim w 80 l 40 nx 1 ny 2 \
    wmax 80 lmax 80 bconnect 1 tconnect 1 doports 0]
set up 7.0 ;# rise of everything above the M2 rows
set xCC [expr {116.0 + $wide}]
place $ccell CCAS $xCC [expr {14 + $up}]
place $ccell CPC $xM3 70

# FINGERS
# Even strips are drains and odd strips sources. The rows share the bars
# between them, so the mid node is one bar on each side of the source bar.
set e1 [expr {$c1 + 16 * $p + 0.3}]
set e2 [expr {$c2 + 40 * $p + 0.3}]
set reach1 4.45 ;# 90% of the finger
foreach x0 [list -$c1 $c1] {
    fingers $x0 $yM1b 32 0 [expr {$yM1b - $edge}] $reach1 ;# M1b drains down to MIDb
    fingers $x0 $yM1b 32 1 [expr {$yM1b + $edge}] $reach1 ;# M1b sources up to SRC
    fingers $x0 $yM1a 32 1 [expr {$yM1a - $edge}] $reach1 ;# M1a sources down to SRC
    fingers $x0 $yM1a 32 0 [expr {$yM1a + $edge}] $reach1 ;# M1a drains up to MIDa
}
foreach x0 [list -$c2 $c2] {
    fingers $x0 $yM2b 80 0 [expr {$yM2b - $edge}] 2.25 ;# M2b drains down to DRNb
    fingers $x0 $yM2b 80 1 [expr {$yM2b + $edge}] 2.25 ;# M2b sources up to MIDb
    fingers $x0 $yM2a 80 1 [expr {$yM2a - $edge}] 2.25 ;# M2a sources down to MIDa
    fingers $x0 $yM2a 80 0 [expr {$yM2a + $edge}] 2.25 ;# M2a drains up to DRNa
}

# BARS
# Each bar leaves a gap over the islands of the lower rows: the replica's
# mid node in MIDb, its drain and gate feeds in DRNb, and its own vss in SRC.
# DRNb stays whole on TopMetal2, and DRNa leaves out Metal5 alone, where the
# replica's vss rises to the line above the array.
set ySRC [expr {($yM1b + $yM1a) / 2.0}]
set xs 5.6 ;# SRC gap
set xm 4.8 ;# MIDb gap
set xd 6.9 ;# DRNb gap
set xa 3.0 ;# DRNa gap on Metal5
set yDb [expr {$yM2b - $edge - 6}]
set yDa [expr {$yM2a + $edge + 6}]
foreach side {-1 1} {
    set a [expr {$side * $e2}]
    set b [expr {$side * $xd}]
    bar [expr {min($a,$b)}] $yDb [expr {max($a,$b)}] [expr {$yM2b - $edge}] 7 0 0.8 ;# DRNb
    set b [expr {$side * $xa}]
    stack [expr {min($a,$b)}] [expr {$yM2a + $edge + 0.8}] [expr {max($a,$b)}] $yDa 4 7
    set b [expr {$side * $xm}]
    bar [expr {min($a,$b)}] [expr {$yM2b + $edge}] [expr {max($a,$b)}] [expr {$yM1b - $edge}] 3 0.8 0.8 ;# MIDb
    set a [expr {$side * $e1}]
    set b [expr {$side * $xs}]
    bar [expr {min($a,$b)}] [expr {$yM1b + $edge}] [expr {max($a,$b)}] [expr {$yM1a - $edge}] 6 0.8 0.8 ;# SRC, wide on TopMetal1
}
rect m7 -$xd $yDb $xd [expr {$yM2b - $edge - 0.8}]
bar -$e2 [expr {$yM2a + $edge}] $e2 $yDa 4 0.8 0 ;# DRNa
stack -$xa [expr {$yM2a + $edge + 0.8}] $xa $yDa 6 7
bar -$e2 [expr {$yM1a + $edge}] $e2 [expr {$yM2a - $edge}] 3 0.8 0.8 ;# MIDa
# mid bars joined at both ends
rect m3 -64 [expr {$yM2b + $edge + 0.8}] -60 [expr {$yM2a - $edge - 0.8}]
rect m3 60 [expr {$yM2b + $edge + 0.8}] 64 [expr {$yM2a - $edge - 0.8}]
# drain bars joined on TopMetal2
rect m7 -$e2 $yDb -50 $yDa
rect m7 50 $yDb $e2 $yDa

# GATE
# A Metal3 strap over the contact row of each M1 row on the source bar's
# side ends on a riser at each end of the array. The risers are joined over
# the source bar on TopMetal2, so the straps are fed from both ends. The rows
# on the mid side are left to the fingers and the generator's gate ring,
# because a strap there adds gate to mid capacitance across M1.
set xg1 [expr {$e1 + 2.34}]
foreach x0 [list -$c1 $c1] {
    strap $x0 $yM1b 32 0  1 -[expr {$xg1 + 1.0}] [expr {$xg1 + 1.0}]
    strap $x0 $yM1a 32 0 -1 -[expr {$xg1 + 1.0}] [expr {$xg1 + 1.0}]
}
foreach side {-1 1} {
    set a [expr {$side * $xg1}]
    set b [expr {$side * ($xg1 + 3.0)}]
    rect m3 [expr {min($a,$b)}] [expr {$yM1b + 2.45}] [expr {max($a,$b)}] [expr {$yM1a - 2.45}]
    set b [expr {$side * ($xg1 + 12.0)}]
    stack [expr {min($a,$b)}] [expr {$yM1b + $edge}] [expr {max($a,$b)}] [expr {$yM1a - $edge}] 3 7
}
rect m7 -[expr {$xg1 + 12.0}] [expr {$ySRC - 1.5}] [expr {$xg1 + 12.0}] [expr {$ySRC + 1.5}]
stack -66.0 [expr {$ySRC - 2.0}] -$xg1 [expr {$ySRC + 2.0}] 4 6

# VCAS
# M2's straps, doubled on Metal4 over the contact rows on the mid side, end
# on a riser at each end, and the risers are joined below the drain bar on
# TopMetal2. A strap over a drain-side row would couple the drain to the
# cascode gate. The cascode gate is the most
# sensitive of the three to series resistance (P1dB at ss_hot), so its
# risers are full stacks up to TopMetal1.
set xvc [expr {$e2 + 2.7}]
set yvl [expr {$yM2b - $edge - 6 - 8.2}] ;# 5 um from the wide drain bar (TM2.bR)
foreach x0 [list -$c2 $c2] {
    strap $x0 $yM2b 80 0  1 -[expr {$xvc + 1.0}] [expr {$xvc + 1.0}] 4
    strap $x0 $yM2a 80 0 -1 -[expr {$xvc + 1.0}] [expr {$xvc + 1.0}] 4
}
foreach side {-1 1} {
    set a [expr {$side * $xvc}]
    set b [expr {$side * ($xvc + 2.5)}]
    rect m3 [expr {min($a,$b)}] [expr {$yvl - 6.0}] [expr {max($a,$b)}] [expr {$yM2a + 3.25}]
    stack [expr {min($a,$b)}] [expr {$yM2b - 3.25}] [expr {max($a,$b)}] [expr {$yM2a + 3.25}] 3 6
    set b [expr {$side * ($xvc + 3.0)}]
    stack [expr {min($a,$b)}] [expr {$yvl - 6.0}] [expr {max($a,$b)}] [expr {$yvl + 8.0}] 3 7
}
rect m7 -[expr {$xvc + 3.0}] [expr {$yvl - 6.0}] [expr {$xvc + 3.0}] [expr {$yvl + 3.0}]
# RG2 stands between the gates (vcas_g, below it) and CCAS (above it); its
# ends are the metal2 heads 3.7 um either side of its centre.
set xr [expr {$xvc + 1.3}]
set yr [expr {50.0 + $up}]
place [magic::gencell_makecell sg13g2::rsil w 2 l 7 bar 0 guard 0 doports 0] RG2 $xr $yr
stack [expr {$xr - 0.93}] [expr {$yr - 5.2}] [expr {$xr + 0.93}] [expr {$yr - 3.555}] 2 6
stack [expr {$xr - 0.93}] [expr {$yr + 3.555}] [expr {$xr + 0.93}] [expr {$yr + 5.2}] 2 6
rect m6 $xvc 24.0 [expr {$xvc + 2.5}] [expr {$yr - 3.555}]
rect m6 [expr {$xr - 0.93}] [expr {$yr + 3.555}] [expr {$xr + 0.93}] [expr {59.0 + $up}]
rect m6 $xvc [expr {56.5 + $up}] [expr {$xCC + 0.82}] [expr {59.0 + $up}]
rect m6 [expr {$xCC - 0.82}] [expr {55.5 + $up}] [expr {$xCC + 0.82}] [expr {59.0 + $up}] ;# onto the top plate's tab

# COMP
# The generator's Metal2 row over each contact row of M3 is widened and
# doubled on Metal3 and strapped on a wide Metal4 band, which ends on a
# riser at each end; the risers are joined on Metal5 between the rows.
set e3 [expr {46.5 * $p}]
set xc3 [expr {$xM3 + $e3 + 3.0}]
set xc0 [expr {$xM3 - $e3 - 4.0}]
foreach y0 [list $yM1b $yM1a] {
    foreach side {-1 1} {
        set a [expr {$y0 + $side * 2.575}]
        set b [expr {$y0 + $side * 2.865}]
        set lo [expr {min($a,$b)}]
        set hi [expr {max($a,$b)}]
        rect m2 [expr {$xM3 - $e3 + 0.1}] $lo [expr {$xM3 + $e3 - 0.1}] $hi
        rect m3 [expr {$xM3 - $e3 + 0.1}] $lo [expr {$xM3 + $e3 - 0.1}] $hi
        rect via2 [expr {$xM3 - $e3 + 0.2}] [expr {$lo + 0.045}] [expr {$xM3 + $e3 - 0.2}] [expr {$hi - 0.045}]
        rect via3 [expr {$xM3 - $e3 + 0.2}] [expr {$lo + 0.045}] [expr {$xM3 + $e3 - 0.2}] [expr {$hi - 0.045}]
        set a [expr {$y0 + $side * 2.5}]
        set b [expr {$y0 + $side * 3.5}]
        rect m4 $xc0 [expr {min($a,$b)}] [expr {$xc3 + 2.0}] [expr {max($a,$b)}]
    }
}
foreach x [list $xc0 $xc3] {
    rect m4 $x [expr {$yM1b - 3.5}] [expr {$x + 2.0}] [expr {$yM1a + 3.5}]
    rect via4 $x [expr {$ySRC - 2.0}] [expr {$x + 2.0}] [expr {$ySRC + 2.0}]
}
rect m5 $xc0 [expr {$ySRC - 2.0}] [expr {$xc3 + 2.0}] [expr {$ySRC + 2.0}]

# VPC
# Source, drain and the n-well ring of M3 all sit on vpc. Every strip rises
# to a Metal3 plate over its row, and the plates reach the ring's sides.
set xw [expr {$e3 + 0.41 + $gap}]
foreach y0 [list $yM1b $yM1a] {
    for {set k 0} {$k <= 93} {incr k} {
        set x [xof $xM3 93 $k]
        rect m2 [expr {$x - 0.18}] [expr {$y0 - 2.2}] [expr {$x + 0.18}] [expr {$y0 + 2.2}]
        rect via2 [expr {$x - 0.1}] [expr {$y0 - 1.4}] [expr {$x + 0.1}] [expr {$y0 + 1.4}]
    }
    rect m3 [expr {$xM3 - $xw - 0.3}] [expr {$y0 - 1.5}] [expr {$xM3 + $xw + 0.3}] [expr {$y0 + 1.5}]
    foreach x [list [expr {$xM3 - $xw}] [expr {$xM3 + $xw}]] {
        rect via2 [expr {$x - 0.1}] [expr {$y0 - 1.4}] [expr {$x + 0.1}] [expr {$y0 + 1.4}]
    }
    stack [expr {$xM3 - 4.0}] [expr {$y0 - 1.5}] [expr {$xM3 + 4.0}] [expr {$y0 + 1.5}] 3 6
}
rect m6 [expr {$xM3 - 0.82}] [expr {$yM1b - 1.5}] [expr {$xM3 + 0.82}] 28.4 ;# onto CPC's top plate

# VSS
# M1 and M2 guard rings and CCAS's bottom plate, up to a Metal4 line above
# the array
set xr1 [expr {$e1 + 0.11 + $gap}]
set xr2 [expr {$e2 + 0.11 + $gap}]
set yv [expr {$yM1b - 2.0}]
set yt [expr {40.0 + $up}]
rect m2 [expr {$xr1 - 0.2}] $yv [expr {$xr1 + 0.2}] [expr {$yM1a + 1.5}]
rect m2 [expr {$xr2 - 0.2}] [expr {$yM2b - 3.2}] [expr {$xr2 + 0.2}] [expr {$yM2a + 3.2}]
set xv [expr {$xvc + 3.2}]
rect m2 [expr {$xr1 - 0.2}] $yv [expr {$xv + 2.0}] [expr {$yv + 1.0}]
stack $xv [expr {$yv - 0.5}] [expr {$xv + 2.0}] [expr {$yv + 2.5}] 2 5
rect m5 $xv [expr {$yv - 0.5}] [expr {$xCC - 40.2}] [expr {$yv + 2.5}]
stack $xv $yv [expr {$xv + 2.0}] [expr {$yt + 2.0}] 4 5
rect m4 [expr {-90.0 - $wide}] $yt [expr {$xv + 2.0}] [expr {$yt + 2.0}]
# CPC's bottom plate sits on a wide Metal4 plate, and a TopMetal2 plate
# beside the Metal4 line joins it to the port.
rect m4 [expr {$xM3 - 34.0}] 30.0 [expr {$xM3 + 34.0}] [expr {$yt + 2.0}]
rect via4 [expr {$xM3 - 32.0}] 32.0 [expr {$xM3 + 32.0}] $yt
stack [expr {-73.5 - $wide}] $yt [expr {-62.0 - $wide}] [expr {$yt + 5.0}] 4 7
stack 64.0 $yt 67.0 [expr {$yt + 5.0}] 4 7
rect m7 [expr {-73.5 - $wide}] [expr {$yt + 2.0}] 67.0 [expr {$yt + 10.0}]

# REPLICA
# M1R sits in the island of M1b and M2R in the island of M2b, one below the
# other, with a dummy gate at each end of each island. A dummy has its gate
# and both strips on one net, vss at M1R's source end and rep_mid at its
# drain end and at both ends of M2R, so LVS drops it. The islands of M1a
# and M2a are all dummies on vss.
proc strip {x y1 y2} { rect m2 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2 }
proc lift {x y {hi 2}} {
    rect m1 [expr {$x - 0.355}] [expr {$y - 0.105}] [expr {$x + 0.355}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.37}] [expr {$y - 0.1}] [expr {$x + 0.37}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.31}] [expr {$y - 0.1}] [expr {$x + 0.31}] [expr {$y + 0.1}]
    if {$hi > 2} { rect via2 [expr {$x - 0.31}] [expr {$y - 0.1}] [expr {$x + 0.31}] [expr {$y + 0.1}] }
}
# lone gate contacts are widened to the Metal1 area rule (M1.d)
proc pads {x1 x2 y} { rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}] }

# M1R: strips 0, 1 and 3 on vss, 2, 4 and 5 on rep_mid
set y0 $yM1b
set top [expr {$y0 + $half}]
set bottom [expr {$y0 - $half}]
foreach k {0 1 3} r {5.0 4.45 4.45} { strip [xof 0 5 $k] [expr {$top - $r}] [expr {$y0 + $edge + 0.1}] }
foreach k {2 4 5} r {4.45 4.45 5.0} { strip [xof 0 5 $k] [expr {$y0 - $edge - 0.1}] [expr {$bottom + $r}] }
set yb [expr {$y0 - $row}]
pads [expr {[xof 0 5 1.5] - 0.2}] [expr {[xof 0 5 3.5] + 0.2}] $yb
pads [expr {[xof 0 5 1.5] - 0.2}] [expr {[xof 0 5 3.5] + 0.2}] [expr {$y0 + $row}]
pads [expr {[xof 0 5 0.5] - 0.3}] [expr {[xof 0 5 0.5] + 0.3}] $yb
pads [expr {[xof 0 5 4.5] - 0.3}] [expr {[xof 0 5 4.5] + 0.3}] [expr {$y0 + $row}]
lift [xof 0 5 3] $yb 3
rect m1 [expr {[xof 0 5 4.5] - 0.2}] [expr {$yb - 0.105}] [expr {[xof 0 5 5] + 0.355}] [expr {$yb + 0.105}]
lift [xof 0 5 5] $yb
set x [xof 0 5 0.5]
rect m1 [expr {$x - 0.2}] [expr {$y0 + 2.64}] [expr {$x + 0.2}] [expr {$y0 + 3.17}] ;# dummy gate onto the ring
rect m3 -1.2 [expr {$y0 - 3.25}] 1.2 [expr {$y0 - 2.45}]
stack -0.5 [expr {$y0 - 3.25}] 0.5 [expr {$y0 - 2.45}] 3 5

# M2R: odd strips and the outer two on rep_mid, the rest on rep_drain
set y0 $yM2b
set top [expr {$y0 + $half}]
set bottom [expr {$y0 - $half}]
for {set k 0} {$k <= 10} {incr k} {
    set r [expr {$k % 10 == 0 ? 5.0 : 2.25}]
    if {$k % 2 == 1 || $k % 10 == 0} {
        strip [xof 0 10 $k] [expr {$bottom + 5.0 - $r}] [expr {$y0 + $edge + 0.1}]
    } else {
        strip [xof 0 10 $k] [expr {$y0 - $edge - 0.1}] [expr {$bottom + $r}]
    }
}
set yb [expr {$y0 - $row}]
pads [expr {[xof 0 10 1.5] - 0.2}] [expr {[xof 0 10 8.5] + 0.2}] $yb
pads [expr {[xof 0 10 1.5] - 0.2}] [expr {[xof 0 10 8.5] + 0.2}] [expr {$y0 + $row}]
foreach d {0.5 9.5} { pads [expr {[xof 0 10 $d] - 0.3}] [expr {[xof 0 10 $d] + 0.3}] $yb }
foreach k {3 5 7} { lift [xof 0 10 $k] $yb 3 }
set yt2 [expr {$y0 + $row}]
foreach k {0 10} d {0.5 9.5} {
    set a [xof 0 10 $k]
    set b [xof 0 10 $d]
    rect m1 [expr {min($a,$b) - 0.355}] [expr {$yt2 - 0.105}] [expr {max($a,$b) + 0.355}] [expr {$yt2 + 0.105}]
    lift $a $yt2
}
rect m3 -2.1 [expr {$y0 - 3.25}] 3.4 [expr {$y0 - 2.45}]

# all-dummy islands: every strip, gate and the ring on one Metal1 plate
foreach y0 [list $yM1a $yM2a] nf {5 10} {
    set x [expr {[reach $nf 0] - 0.38}]
    rect m1 -$x [expr {$y0 - 3.17}] $x [expr {$y0 + 3.17}]
}

# rep_mid in the gap of MIDb
rect m2 -4.35 [expr {$yM2b + $edge - 0.1}] 4.35 [expr {$yM1b - $edge + 0.1}]

# The replica's own vss takes the lower part of the gap of SRC, rises on
# Metal5 through the gap of DRNa to the vss line, and runs down on TopMetal1
# through the gap of DRNb to CREP's bottom plate. The halves of SRC are
# joined over it on Metal2 to Metal4.
set yss [expr {$yM1b + $edge + 1.0}]
stack -4.9 [expr {$yM1b + $edge - 0.1}] 4.9 $yss 2 5
rect m5 -4.9 [expr {$yM1b + 1.6}] 4.9 $yss
stack -$xs [expr {$yss + 0.45}] $xs [expr {$yM1a - $edge}] 2 4
rect m5 -1.5 [expr {$yM1b + 1.6}] 1.5 [expr {$yt + 2.0}]
rect via4 -1.5 $yt 1.5 [expr {$yt + 2.0}]
set yc -45.0 ;# CREP's centre, 13.6 um to its bottom plate's edge
set xc -18.5
rect m6 -3.9 [expr {$yc + 11.4}] -1.9 $yss
stack -3.9 [expr {$yM1b + 1.6}] -1.9 $yss 5 6
stack -3.9 [expr {$yc + 11.4}] -1.9 [expr {$yc + 13.4}] 5 6
rect m5 [expr {$xc + 13.0}] [expr {$yc + 11.4}] -1.9 [expr {$yc + 13.4}]

# rep_drain from a bar in the gap of DRNb down to its port
set ypd [expr {$yM2b - $edge - 9.0}]
rect m2 -2.85 [expr {$yM2b - $edge - 1.2}] 2.85 [expr {$yM2b - $edge + 0.1}]
rect m2 -2.85 [expr {$ypd - 1.0}] -1.85 [expr {$yM2b - $edge}]
stack -2.85 [expr {$ypd - 1.0}] -1.85 [expr {$ypd + 1.0}] 2 3

# vcas from CCAS's lower tab along TopMetal1 and up on Metal4 to M2R's row
set yvc -30.0
stack 2.4 [expr {$yM2b - 3.25}] 3.4 [expr {$yM2b - 2.45}] 3 4
rect m4 2.4 $yvc 3.4 [expr {$yM2b - 2.45}]
stack 2.0 $yvc 4.2 [expr {$yvc + 3.0}] 4 6
rect m6 2.0 $yvc [expr {$xCC + 0.82}] [expr {$yvc + 3.0}]
rect m6 [expr {$xCC - 0.82}] $yvc [expr {$xCC + 0.82}] [expr {14.0 + $up - 40.0}]

# rep_g from M1R's row down on Metal5 to RREP's upper end and CREP's top
# plate; RREP's lower end is the rep_gate port.
set yrr [expr {$yc - 1.0}]
set end 2.04
place [magic::gencell_makecell sg13g2::rppd w 1 l 3.6 bar 0 guard 0 doports 0] RREP 0 $yrr
rect m5 -0.5 [expr {$yrr + $end}] 0.5 [expr {$yM1b - 2.45}]
stack -0.43 [expr {$yrr + $end - 0.185}] 0.43 [expr {$yrr + $end + 1.5}] 2 5
stack -0.43 [expr {$yrr - $end - 1.5}] 0.43 [expr {$yrr - $end + 0.185}] 2 3
stack -0.82 [expr {$yc + 4.0}] 0.82 [expr {$yc + 6.5}] 5 6
rect m6 [expr {$xc + 10.0}] [expr {$yc + 4.0}] 0.82 [expr {$yc + 6.5}]
place [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26 nx 1 ny 1 \
    bconnect 1 tconnect 1 doports 0] CREP $xc $yc

# PORTS
set n 0
foreach {name layer x1 y1 x2 y2} [list \
    gate   m6 -66.0 [expr {$ySRC - 2.0}] -62.0 [expr {$ySRC + 2.0}] \
    comp   m4 $xc3 [expr {$ySRC - 1.0}] [expr {$xc3 + 2.0}] [expr {$ySRC + 1.0}] \
    drain  m7 -60.0 [expr {$yM2b - $edge - 5}] -56.0 [expr {$yM2a + $edge + 5}] \
    source m6 -14.0 [expr {$ySRC - 1.5}] -10.0 [expr {$ySRC + 1.5}] \
    vcas   m6 [expr {$xvc + 10.6}] [expr {56.5 + $up}] [expr {$xvc + 14.6}] [expr {59.0 + $up}] \
    vpc    m6 [expr {$xM3 - 0.82}] 26.5 [expr {$xM3 + 0.82}] 28.0 \
    vss    m7 40.0 [expr {$yt + 3.0}] 44.0 [expr {$yt + 9.0}] \
    rep_gate  m3 -0.43 [expr {$yrr - $end - 1.5}] 0.43 [expr {$yrr - $end - 0.5}] \
    rep_drain m3 -2.85 [expr {$ypd - 1.0}] -1.85 [expr {$ypd + 1.0}]] {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make [incr n]
    select clear
}

# Magic writes rppd without EXTBlock, so RREP's is added as a mask hint
select top cell
property MASKHINTS_EXTBLOCK [list -0.68 [expr {$yrr - 2.41}] 0.68 [expr {$yrr + 2.41}]]
expand
writeall force
gds write kealin_out.gds
quit -noprompt
