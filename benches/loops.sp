shelfbiquad feedback loops other than the conveyor's X follower
* ==========================================================================
* loops.sp                       phase margin of every other feedback loop
* ==========================================================================
* Loops: OTA2 on node A and OTA4 on node B of the conveyor, biased as in CC1
* and CC2 and as in CC3, the VCM follower, and the comparator's common-mode
* feedback, each on its own cell. Every loop is read from its closed follower
* as T = H/(1 - H).
.include cells/sbq_comparator.spice
.include benches/iref_sink.inc

* 1e12 ohm from every node to ground, as the comparator, lag and br benches
* have it: without it the transient start stopped at the reference sink's
* diode node at X4 once the detector changed (the comparators' held nodes are
* kept only by leakage); with it every corner and crossing ran, each margin
* within 0.01 deg of the runs without it that had run
.option rshunt=1e12

* supplies and reference
vdd    vdd   0     {vdd}
vcm    vcm   0     {vdd/2}
* the user's reference sink (its 10 kohm and pin load inside), at its set
* current from time zero: a bare source pulled PB below ground at slow MOS
xiref  pb    0     bench_iref_sink i0=100n
xbias  pb    nba   nbk  vdd 0 sbq_bias

* ---- the conveyor's own loops, on the conveyor itself ----------------------
* OTA2 closes a loop on node A and OTA4 one on node B; both are followers of
* the VCM pin (INP on VCM, INN and OUTP on the node). With the VCM pin driven
* and Y1, Y2 and X held by their own sources, H = V(node)/V(VCM) = T/(1 + T)
* for each: the differential pair hands INP and INN the same transconductance.
* OTA3's tail is off (NBX low), so its OUTN does not feed A's motion into B;
* its gate and drain still load the nodes. Instance xl1 is biased as CC1 and
* CC2 (chain and B lines at NBA), xl3 as CC3 (chain, OTA4 and OTA5 at NBK).
vcma   vcma  0     dc {vdd/2} ac 0
vhold  vhold 0     {vdd/2}
xl1    vhold vhold vhold zl1 zl1c zl2 zl2c vcma nba 0 nba nba nba vdd 0 vdd 0 vdd 0 sbq_conveyor
xl3    vhold vhold vhold zl3 zl3c zl4 zl4c vcma nbk 0 nbk nbk nba vdd 0 vdd 0 vdd 0 sbq_conveyor
vzl1   zl1   vhold 0
vzl1c  zl1c  vhold 0
vzl2   zl2   vhold 0
vzl2c  zl2c  vhold 0
vzl3   zl3   vhold 0
vzl3c  zl3c  vhold 0
vzl4   zl4   vhold 0
vzl4c  zl4c  vhold 0

* ---- VCM follower, read through its divider node
xvcm   vcmo  pb    vdd  0    sbq_vcm
rvld   vcmo  0     120meg
xcvld  vcmo  0     cparasitic c=0.5p
ivref  0     xvcm.ref dc 0 ac 0

* ---- the detector's common-mode feedback, on the detector itself ------------
* The CMFB holds the preamp's output common mode at VCM. Driving VCM and IN
* together (a pure common-mode signal) and reading the outputs' mean gives
* H = T/(1 + T) of that loop, its pair seeing VCM on one side and the outputs'
* mean on the other. Two instances hold the clock low and high, so both
* phases of the switches are judged.
vcmc   vcmc  0     dc {vdd/2} ac 0
vclo   clo   0     0
vchi   chi   0     {vdd}
vcen   cen   0     {vdd}
xcma   vcmc  vcmc  clo  cen  deca pb vdd 0 sbq_comparator
xcmb   vcmc  vcmc  chi  cen  decb pb vdd 0 sbq_comparator

.control
set num_threads=1
let pm_min_deg = 360

* opened loops: T = -v(return)/v(injected), one source on at a time

* operating point by Newton, and where it fails from the end of a 200 us
* transient from zero with the sources on (ngspice's optran)
optran 1 1 1 0.1u 200u 0
* conveyor loops: T = H/(1 - H) from the VCM pin to each node
alter @vcma[acmag] = 1
ac dec 40 1k 1g
let h = v(xl1.a)/v(vcma)
let t = h/(1 - h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_a_deg = $&pm"
if pm < pm_min_deg
  let pm_min_deg = pm
end
let h = v(xl3.a)/v(vcma)
let t = h/(1 - h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_a3_deg = $&pm"
if pm < pm_min_deg
  let pm_min_deg = pm
end
let h = v(xl1.b)/v(vcma)
let t = h/(1 - h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_b_deg = $&pm"
if pm < pm_min_deg
  let pm_min_deg = pm
end
let h = v(xl3.b)/v(vcma)
let t = h/(1 - h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_b3_deg = $&pm"
if pm < pm_min_deg
  let pm_min_deg = pm
end
* each AC sweep finds its own operating point: reset clears the last one, so
* the transient start begins from zero again (at ss_cold the second start
* from the first sweep's state stopped at the reference sink's diode)
reset

* detector CMFB: T = H/(1 - H) from the common mode in to the outputs' mean
alter @vcmc[acmag] = 1
ac dec 40 1k 1g
let h = (v(xcma.outp) + v(xcma.outn))/(2*v(vcmc))
let t = h/(1 - h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_cm_deg = $&pm"
if pm < pm_min_deg
  let pm_min_deg = pm
end
let h = (v(xcmb.outp) + v(xcmb.outn))/(2*v(vcmc))
let t = h/(1 - h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_cm_hi_deg = $&pm"
if pm < pm_min_deg
  let pm_min_deg = pm
end
reset
* VCM follower: T = H/(1 - H)
alter @ivref[acmag] = 1
ac dec 40 1 10meg
let h   = v(vcmo)/v(xvcm.ref)
let t   = h/(1 - h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_vcm_deg = $&pm"
if pm < pm_min_deg
  let pm_min_deg = pm
end

echo "pm_min_deg = $&pm_min_deg"
.endc
.end
