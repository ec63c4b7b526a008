Kealin replica bias loop
* Loop gain of the replica bias, broken between loop_out and loop_in with the
* loading of both sides kept, and the output-stage current over code steps.

.include spice/kealin.spice
.include benches/harness.inc

xdut rfin rfout vdd vdd_out 0 iref en trim3 trim2 trim1 trim0 gate gate gate loop_out loop_in kealin_core
rsrc rfin 0 50
rload rfout 0 50

* LOOP BREAK
* vbreak injects the voltage and ibreak the current, each in its own AC run.
* loop_post checks the sign of both readings, so vbreak's plus node and
* vinject's minus node must stay on loop_out.
vbreak loop_out loop_in dc 0 ac 1
ibreak 0 inject dc 0 ac 0
vinject inject loop_out dc 0

.include benches/trim.inc

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12

* VOLTAGE INJECTION
save v(loop_out) v(loop_in) i(vbreak) i(vinject)
ac dec 40 1k 10g
wrdata loop_voltage.txt v(loop_out) v(loop_in) i(vbreak) i(vinject)

* CURRENT INJECTION
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec 40 1k 10g
wrdata loop_current.txt v(loop_out) v(loop_in) i(vbreak) i(vinject)

* CODE STEPS, 7 TO 8 AT 20 NS AND 8 TO 9 AT 220 NS
* The harness pin sources are redrawn with their own 1 ns edges. The
* operating point is then taken at code 7, not at the trimmed code.
set supply = $&vdd_corner
alter @vt3[pwl] = [ 0 0 20n 0 21n $supply ]
alter @vt2[pwl] = [ 0 $supply 20n $supply 21n 0 ]
alter @vt1[pwl] = [ 0 $supply 20n $supply 21n 0 ]
alter @vt0[pwl] = [ 0 $supply 20n $supply 21n 0 220n 0 221n $supply ]
save i(vvddo)
tran 0.5n 420n 0 0.5n
linearize
let output_current = -i(vvddo)
wrdata loop_step.txt output_current
.endc
.end
