* Kealin top cell

* LUMPED COIL
* Bond wires and off-core coils, Q = 10 at 1950 MHz, so R = 2 pi f L / 10.
.subckt kealin_coil a b l=1n
L1 a x {l}
R1 x b {2*3.14159265*1.95e9*l/10}
.ends kealin_coil

* CORE
* gate is the interstage side of the output gate node, m1_gate and comp the
* two device gates. loop_out and loop_in are the two sides of the replica
* gate, loop_out in the bias cell and loop_in at the replica inside the output
* stage. Only kealin joins each group, so a bench can probe the gates or break
* the replica loop.
.subckt kealin_core rfin rfout vdd vdd_out vss iref en trim3 trim2 trim1 trim0 gate m1_gate comp loop_out loop_in

xbias iref en trim3 trim2 trim1 trim0 gate vbias_pre vcas vcas_pre vpc vdd vss loop_out rep_drain pre_sink kealin_bias

xlg rfin pre_in kealin_coil l=8n
xpre pre_in pre_gate pre_drain pre_source vbias_pre vcas_pre vdd vss pre_sink kealin_pre
xls pre_source vss kealin_coil l=0.5n
* Ld tunes the gate node below the band on purpose. The lower tank resistance
* in band trades 0.7 dB of gain for less AM-PM from the gate capacitance.
xld vdd pre_drain kealin_coil l=6n

xint pre_drain gate vss kealin_interstage

xout m1_gate comp out_drain out_source vcas vpc vss loop_in rep_drain kealin_out

* WIRE LOADS
* The replica's gate and drain run about 300 um from the bias cell to the
* output stage, estimated at 0.15 fF/um until the die is drawn.
xwrep_gate loop_in vss cparasitic C=45f
xwrep_drain rep_drain vss cparasitic C=45f

xlso out_source vss kealin_coil l=0.2n
* Lload at 6 nH leaves 7.4 ohm of coil loss in the drain supply path
xlload vdd_out out_drain kealin_coil l=6n

* output match into 50 ohm
xcs out_drain rfout cap_cmim w=80e-6 l=80e-6 m=1
xcsh rfout vss cap_cmim w=10e-6 l=10e-6 m=1

.ends kealin_core

.subckt kealin rfin rfout vdd vdd_out vss iref en trim3 trim2 trim1 trim0
xcore rfin rfout vdd vdd_out vss iref en trim3 trim2 trim1 trim0 gate gate gate replica replica kealin_core
.ends kealin
