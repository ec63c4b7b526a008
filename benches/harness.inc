* Kealin bench pins and supplies

.param vsup={vdd}
.param b3=1 b2=0 b1=0 b0=0
.param cold_start=0 ten=100n tfall=1 ten_edge=1n trim_edge=1n
* rf_on = 0 silences the RF sources of a deck during the trim search
.param rf_on=1
.option noinit
.csparam vdd_corner={vdd}

* SUPPLIES
* vdd_out feeds Lload alone, so its current is the output-stage Iq
vvdd vdd 0 {vsup}
vvddo vdd_out 0 {vsup}

* REFERENCE
* 100 uA Norton source with its own 1 Mohm and 2 pF
iiref 0 iref dc 100u
rref iref 0 1meg
cref iref 0 2p

* PINS
* With cold_start = 1 the pins start low: trim settles at 10 ns, en rises at ten.
* With cold_start = 0 they hold their levels from the operating point on.
* en falls at tfall, which must lie after ten. ten_edge and trim_edge set the
* rising edges.
ven en_drive 0 pwl(0 {(1-cold_start)*vsup} {ten} {(1-cold_start)*vsup} {ten+ten_edge} {vsup} {tfall} {vsup} {tfall+1n} 0)
vt3 t3_drive 0 pwl(0 {(1-cold_start)*b3*vsup} 10n {(1-cold_start)*b3*vsup} {10n+trim_edge} {b3*vsup})
vt2 t2_drive 0 pwl(0 {(1-cold_start)*b2*vsup} 10n {(1-cold_start)*b2*vsup} {10n+trim_edge} {b2*vsup})
vt1 t1_drive 0 pwl(0 {(1-cold_start)*b1*vsup} 10n {(1-cold_start)*b1*vsup} {10n+trim_edge} {b1*vsup})
vt0 t0_drive 0 pwl(0 {(1-cold_start)*b0*vsup} 10n {(1-cold_start)*b0*vsup} {10n+trim_edge} {b0*vsup})
ren en_drive en 1k
rt3 t3_drive trim3 1k
rt2 t2_drive trim2 1k
rt1 t1_drive trim1 1k
rt0 t0_drive trim0 1k
