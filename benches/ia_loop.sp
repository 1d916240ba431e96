CLARE IA follower loop gain: each follower loop broken at its shunt gate, 0 and 100 mV input
* Middlebrook's double injection at the cut between G and Y: a 0 V source vpr from G to Y
* carries the voltage injection and ipr into G the current injection, each in its own copy
* of the surroundings. Tv = -v(Y)/v(G), Ti = i(vpr)/(1 - i(vpr)), T = (Tv Ti - 1)/(Tv + Ti + 2).
* The cut is in clare_ia_core, whose shunt and copy sources are returned to ground here as
* clare_ia returns them to vss. A plain clare_ia in the same surroundings checks the
* operating point (op_match_ppm): its shunt gates and output against the open cell's.
.param vd=0

* the surroundings of the amplifier
* inputs: vin_n held at 0.9 V through the stimulator's 100 Ohm; vin_p at 0.9 V + vd through
* 100 kOhm, the highest tissue resistance of the range (at loop frequencies the electrode
* capacitors are shorts, so vin_p sees the tissue in series with vin_n's source)
* reference: 1.2 V through 500 Ohm, loaded by the ladder
* bias: 1 uA sunk from the ibias pin, 100 MOhm output resistance; the test mux in normal mode with C_bus on amp
.subckt ia_rig vdd params: vd=0 vacp=0 iacp=0 vacn=0 iacn=0
vsp srcp 0 {0.9+vd}
rsp srcp vin_p 100k
vsn srcn 0 0.9
rsn srcn vin_n 100
vref vref_src 0 1.2
rref vref_src vref 500
xladder vref tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 clare_ladder
iib ibias 0 1u
rib ibias 0 100meg
xmux amp 0 bus 0 vdd vdd 0 clare_mux
xo vin_p vin_n vref amp ibias pbias vdd 0 yp gp yn gn 0 0 0 0 clare_ia_core
vprp gp yp dc 0 ac {vacp}
iprp 0 gp dc 0 ac {iacp}
vprn gn yn dc 0 ac {vacn}
iprn 0 gn dc 0 ac {iacn}
.ends ia_rig

* the same surroundings around the plain cell
.subckt ia_plain vdd params: vd=0
vsp srcp 0 {0.9+vd}
rsp srcp vin_p 100k
vsn srcn 0 0.9
rsn srcn vin_n 100
vref vref_src 0 1.2
rref vref_src vref 500
xladder vref tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 clare_ladder
iib ibias 0 1u
rib ibias 0 100meg
xmux amp 0 bus 0 vdd vdd 0 clare_mux
xr vin_p vin_n vref amp ibias pbias vdd 0 clare_ia
.ends ia_plain

vdd vdd 0 {vdd}

* side p and side n, voltage (v) and current (i) injection, at 0 and 100 mV
xpv0 vdd ia_rig vd=0 vacp=1
xpi0 vdd ia_rig vd=0 iacp=1
xnv0 vdd ia_rig vd=0 vacn=1
xni0 vdd ia_rig vd=0 iacn=1
xpv1 vdd ia_rig vd=0.1 vacp=1
xpi1 vdd ia_rig vd=0.1 iacp=1
xnv1 vdd ia_rig vd=0.1 vacn=1
xni1 vdd ia_rig vd=0.1 iacn=1
xref0 vdd ia_plain vd=0
xref1 vdd ia_plain vd=0.1

.control
* operating point of the open cell (breaks shorted at DC) against the plain cell, in ppm:
* both shunt gates and the output
op
let m0 = abs(v(xpv0.gp)/v(xref0.xr.y_p) - 1) + abs(v(xpv0.gn)/v(xref0.xr.y_n) - 1) + abs(v(xpv0.amp)/v(xref0.amp) - 1)
let op_match_ppm = 1e6*m0
echo "op_match_ppm = $&op_match_ppm"
let m1 = abs(v(xpv1.gp)/v(xref1.xr.y_p) - 1) + abs(v(xpv1.gn)/v(xref1.xr.y_n) - 1) + abs(v(xpv1.amp)/v(xref1.amp) - 1)
let op_match_ppm = 1e6*m1
echo "op_match_ppm = $&op_match_ppm"

ac dec 20 100k 300meg
* side p, 0 mV
let tv = -v(xpv0.yp)/v(xpv0.gp)
let ia = i(v.xpi0.vprp)
let ti = ia/(1 - ia)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac fu_hz when tdb=0 fall=1
meas ac ph_deg find tph at=fu_hz
let pm_deg = 180 + ph_deg
let loop_db = tdb[0]
let fu_mhz = fu_hz/1e6
echo "side p, 0 mV: loop gain $&loop_db dB at 100 kHz, unity at $&fu_mhz MHz"
echo "pm_deg = $&pm_deg"
* side n, 0 mV
let tv = -v(xnv0.yn)/v(xnv0.gn)
let ia = i(v.xni0.vprn)
let ti = ia/(1 - ia)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac fu_hz when tdb=0 fall=1
meas ac ph_deg find tph at=fu_hz
let pm_deg = 180 + ph_deg
let loop_db = tdb[0]
let fu_mhz = fu_hz/1e6
echo "side n, 0 mV: loop gain $&loop_db dB at 100 kHz, unity at $&fu_mhz MHz"
echo "pm_deg = $&pm_deg"
* side p, 100 mV
let tv = -v(xpv1.yp)/v(xpv1.gp)
let ia = i(v.xpi1.vprp)
let ti = ia/(1 - ia)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac fu_hz when tdb=0 fall=1
meas ac ph_deg find tph at=fu_hz
let pm_deg = 180 + ph_deg
let loop_db = tdb[0]
let fu_mhz = fu_hz/1e6
echo "side p, 100 mV: loop gain $&loop_db dB at 100 kHz, unity at $&fu_mhz MHz"
echo "pm_deg = $&pm_deg"
* side n, 100 mV
let tv = -v(xnv1.yn)/v(xnv1.gn)
let ia = i(v.xni1.vprn)
let ti = ia/(1 - ia)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac fu_hz when tdb=0 fall=1
meas ac ph_deg find tph at=fu_hz
let pm_deg = 180 + ph_deg
let loop_db = tdb[0]
let fu_mhz = fu_hz/1e6
echo "side n, 100 mV: loop gain $&loop_db dB at 100 kHz, unity at $&fu_mhz MHz"
echo "pm_deg = $&pm_deg"
.endc
.end
