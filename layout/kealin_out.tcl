units microns
drc off
cellname rename (UNNAMED) kealin_out
load kealin_out

set p 0.83 ;# finger pitch of a 0.45 um gate
set half 2.47 ;# half height of a finger's metal2 strip
# Magic grows ThickGateOx around a device and its ring apart, and closes only
# gaps under 0.86 um (TGO.f), which limits the ring gap widened for the gate
# pads to 1.25 um.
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
# every second strip from k0, out to the bar edge at yb, over the length
# reach of the finger counted from the bar's side
proc fingers {x0 y0 nf k0 yb {reach 0}} {
    global p half
    if {$reach == 0} {set reach [expr {2 * $half}]}
    for {set k $k0} {$k <= $nf} {incr k 2} {
        set x [expr {$x0 + ($k - $nf / 2.0) * $p}]
        if {$yb > $y0} {
            rect m2 [expr {$x - 0.18}] [expr {$y0 + $half - $reach}] [expr {$x + 0.18}] [expr {$yb + 0.1}]
        } else {
            rect m2 [expr {$x - 0.18}] [expr {$yb - 0.1}] [expr {$x + 0.18}] [expr {$y0 - $half + $reach}]
        }
    }
}
# The gate leaves on metal3 because metal2 carries the vias on the guard
# ring's side. The widened ring gap leaves room for the pad, and the
# pad is kept under 1 um tall to keep the narrow M1.e space to the first strip.
proc gatefeed {x0 y0 nf side xt} {
    global p
    set xr [expr {$x0 + $side * ($nf / 2.0 * $p + 0.41)}]
    set a [expr {$xr + $side * 0.02}]
    set b [expr {$xr + $side * 0.78}]
    rect m1 [expr {min($a,$b)}] [expr {$y0 - 0.45}] [expr {max($a,$b)}] [expr {$y0 + 0.45}]
    set a [expr {$xr + $side * 0.32}]
    set b [expr {$xr + $side * 0.74}]
    set v [list [expr {min($a,$b)}] [expr {$y0 - 0.4}] [expr {max($a,$b)}] [expr {$y0 + 0.4}]]
    rect via1 {*}$v
    rect via2 {*}$v
    rect m3 [expr {min($a,$xt)}] [expr {$y0 - 0.4}] [expr {max($a,$xt)}] [expr {$y0 + 0.4}]
}

# DEVICES
set yM2b 0.0
set yM1b 9.5
set yM1a 19.0
set yM2a 28.5
# The cascode's drain and source vias cover only the 40% of each finger on
# the side of their bar, so its drain and mid strips on metal2 do not run
# side by side: their coupling bypasses the cascode and gives the drain a
# negative conductance above the band.
mos sg13_hv_nmos 160 M2b 0 $yM2b viagr 100 viadrn +40 viasrc -40
mos sg13_hv_nmos 64  M1b 0 $yM1b viagr 50 ;# clear of the mid bars
mos sg13_hv_nmos 64  M1a 0 $yM1a viagr 50
mos sg13_hv_nmos 160 M2a 0 $yM2a viagr 100 viadrn -40 viasrc +40
set xM3 -116.0
mos sg13_hv_pmos 93 M3b $xM3 $yM1b viagt 100 viagb 100
mos sg13_hv_pmos 93 M3a $xM3 $yM1a viagt 100 viagb 100

# A MIM plate may not exceed 5625 um2 (MIM.g), so each 80 x 80 um capacitor
# is drawn as two 80 x 40 um plates in parallel with the same area.
set ccell [magic::gencell_makecell sg13g2::cap_cmim w 80 l 40 nx 1 ny 2 \
    wmax 80 lmax 80 bconnect 1 tconnect 1 doports 0]
place $ccell CCAS 116 14
place $ccell CPC $xM3 70

# FINGERS
# Even strips are drains and odd strips sources. The rows share the bars
# between them, so the mid node is one bar on each side of the source bar.
set e1 [expr {32 * $p + 0.3}]
set e2 [expr {80 * $p + 0.3}]
fingers 0 $yM2b 160 0 -2.75 2.25 ;# M2b drains down to DRNb
fingers 0 $yM2b 160 1  2.75 2.25 ;# M2b sources up to MIDb
fingers 0 $yM1b 64  0  6.75   ;# M1b drains down to MIDb
fingers 0 $yM1b 64  1 12.25   ;# M1b sources up to SRC
fingers 0 $yM1a 64  1 16.25   ;# M1a sources down to SRC
fingers 0 $yM1a 64  0 21.75   ;# M1a drains up to MIDa
fingers 0 $yM2a 160 1 25.75 2.25 ;# M2a sources down to MIDa
fingers 0 $yM2a 160 0 31.25 2.25 ;# M2a drains up to DRNa

# BARS
stack -$e2 -8.75 $e2 -2.75 2 7   ;# DRNb
stack -$e2 31.25 $e2 37.25 2 7   ;# DRNa
stack -$e2 2.75 $e2 6.75 2 3     ;# MIDb
stack -$e2 21.75 $e2 25.75 2 3   ;# MIDa
stack -$e1 12.25 $e1 16.25 2 6   ;# SRC, wide on TopMetal1
# mid bars joined at both ends
rect m3 -64 4 -60 24.5
rect m3 60 4 64 24.5
# drain bars joined on TopMetal2
rect m7 -$e2 -8.75 -50 37.25
rect m7 50 -8.75 $e2 37.25

# GATE
set xg1 [expr {-(32 * $p) - 4.0}]
gatefeed 0 $yM1b 64 -1 $xg1
gatefeed 0 $yM1a 64 -1 $xg1
rect m3 $xg1 [expr {$yM1b - 0.9}] [expr {$xg1 + 1.0}] [expr {$yM1a + 0.9}]
rect via3 $xg1 13.5 [expr {$xg1 + 1.0}] 15.0
rect m4 -72.0 13.5 [expr {$xg1 + 1.0}] 15.0

# VCAS
set xvc [expr {80 * $p + 3.0}]
gatefeed 0 $yM2b 160 1 [expr {$xvc + 1.0}]
gatefeed 0 $yM2a 160 1 [expr {$xvc + 1.0}]
rect m3 $xvc [expr {$yM2b - 0.9}] [expr {$xvc + 1.0}] [expr {$yM2a + 0.9}]
stack $xvc 24.0 [expr {$xvc + 2.6}] 29.4 3 6
# RG2 stands between the gates (vcas_g, below it) and CCAS (above it); its
# ends are the metal2 heads 3.7 um either side of its centre.
set xr [expr {$xvc + 1.3}]
set yr 50.0
place [magic::gencell_makecell sg13g2::rsil w 2 l 7 bar 0 guard 0 doports 0] RG2 $xr $yr
stack [expr {$xr - 0.93}] [expr {$yr - 5.2}] [expr {$xr + 0.93}] [expr {$yr - 3.555}] 2 6
stack [expr {$xr - 0.93}] [expr {$yr + 3.555}] [expr {$xr + 0.93}] [expr {$yr + 5.2}] 2 6
rect m6 $xvc 24.0 [expr {$xvc + 2.6}] [expr {$yr - 3.555}]
rect m6 [expr {$xr - 0.93}] [expr {$yr + 3.555}] [expr {$xr + 0.93}] 59.0
rect m6 $xvc 56.5 116.82 59.0
rect m6 115.18 55.5 116.82 59.0 ;# onto the top plate's tab

# COMP
set xc3 [expr {$xM3 + 46.5 * $p + 3.0}]
gatefeed $xM3 $yM1b 93 1 [expr {$xc3 + 1.0}]
gatefeed $xM3 $yM1a 93 1 [expr {$xc3 + 1.0}]
rect m3 $xc3 [expr {$yM1b - 0.9}] [expr {$xc3 + 1.0}] [expr {$yM1a + 0.9}]

# VPC
# Source, drain and the n-well ring of M3 all sit on vpc.
set e3 [expr {46.5 * $p + 0.3}]
for {set k 0} {$k <= 1} {incr k} {
    fingers $xM3 $yM1b 93 $k 6.75
    fingers $xM3 $yM1b 93 $k 12.25
    fingers $xM3 $yM1a 93 $k 16.25
    fingers $xM3 $yM1a 93 $k 21.75
}
foreach {y1 y2} {2.75 6.75 12.25 16.25 21.75 25.75} {
    stack [expr {$xM3 - $e3}] $y1 [expr {$xM3 + $e3}] $y2 2 2
}
stack [expr {$xM3 - 2.0}] 21.75 [expr {$xM3 + 2.0}] 25.75 2 6
rect m6 [expr {$xM3 - 0.82}] 25.0 [expr {$xM3 + 0.82}] 28.4

# VSS
# guard rings and capacitor bottom plates
set xr1 [expr {32 * $p + 0.41 + $gap}]
set xr2 [expr {80 * $p + 0.41 + $gap}]
rect m2 [expr {$xr1 - 0.2}] 7.5 [expr {$xr1 + 0.2}] 21.0
rect m2 [expr {$xr2 - 0.2}] [expr {$yM2b - 3.2}] [expr {$xr2 + 0.2}] [expr {$yM2a + 3.2}]
rect m2 [expr {$xr1 - 0.2}] 7.5 74.6 8.5
stack 72.6 7.0 74.6 10.0 2 5
rect m5 72.6 7.0 75.8 10.0
rect m4 72.6 7.0 74.6 42.0
rect m4 -120.0 40.0 74.6 42.0
rect via4 -120.0 40.0 -100.0 42.0

# PORTS
set n 0
foreach {name layer x1 y1 x2 y2} [list \
    gate   m4 -72.0 13.5 -70.0 15.0 \
    comp   m3 $xc3 13.0 [expr {$xc3 + 1.0}] 15.5 \
    drain  m7 -60.0 -8.0 -56.0 36.5 \
    source m6 -4.0 12.5 4.0 16.0 \
    vcas   m6 80.0 56.5 84.0 59.0 \
    vpc    m2 [expr {$xM3 - 6.0}] 22.0 [expr {$xM3 - 3.0}] 25.5 \
    vss    m2 40.0 7.5 44.0 8.5] {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make [incr n]
    select clear
}

select top cell
expand
writeall force
gds write kealin_out.gds
quit -noprompt
