shelfbiquad feedback loops other than the conveyor's X follower
* ==========================================================================
* loops.sp                       phase margin of every other feedback loop
* ==========================================================================
* Loops: OTA2 on node A and OTA4 on node B of a conveyor at the 50 nA line,
* OTA2 of CC3 at the 240 nA line, the VCM follower, and the comparator's
* common-mode feedback. Each loop is opened by a 1 GH inductor and fed
* through 1 F, or read from its closed follower as T = H/(1 - H).
.include cells/sbq_comparator.spice

* supplies and reference
vdd    vdd   0     {vdd}
vcm    vcm   0     {vdd/2}
iref   pbs   0     100n
rref   pb    pbs   10k
xbias  pb    nba   nbk  vdd 0 sbq_bias

* Ibias2 line, 120 nA from PB, standing in for one DAC output at the nominal code
xpx    nbx   pb    vdd  vdd sg13_lv_pmos w=9.6u l=8u ng=1 as=3.26p ad=3.26p ps=19.88u pd=19.88u
xnx   nbx  nbx  mx   0    sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xnx2  mx   nbx  sx   0    sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xsx    sx    vdd   0    0   sg13_lv_nmos w=1u   l=1u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ---- OTA2 on node A, 50 nA line, loaded by OTA1's output and OTA3's input
xa1    vcm   vcm   a1   0    nba vdd 0 vdd 0 sbq_ota
xa2    vcm   ai1   a1   0    nba vdd 0 vdd 0 sbq_ota
xa3    a1    xa1   xa1  ba1  nbx vdd 0 vdd 0 sbq_ota
vxa1   xa1   vcm   0
vba1   ba1   vcm   0
xcwa1  a1    0     cparasitic c=10f
xcca1  a1    vcm   cap_cmim w=28u l=28u
la1    a1    ai1   1g
ca1    ai1   ta1   1
vta1   ta1   0     dc 0 ac 0

* ---- OTA2 of CC3 on node A, 240 nA line
xk1    vcm   vcm   a2   0    nbk vdd 0 vdd 0 sbq_ota
xk2    vcm   ai2   a2   0    nbk vdd 0 vdd 0 sbq_ota
xk3    a2    xa2   xa2  ba2  nbx vdd 0 vdd 0 sbq_ota
vxa2   xa2   vcm   0
vba2   ba2   vcm   0
xcwa2  a2    0     cparasitic c=10f
xcca2  a2    vcm   cap_cmim w=28u l=28u
la2    a2    ai2   1g
ca2    ai2   ta2   1
vta2   ta2   0     dc 0 ac 0

* ---- OTA4 on node B, loaded by OTA3's OUTN and the inputs of OTA5 and OTA6
xb3    vcm   vcm   xb3o b1   nbx vdd 0 vdd 0 sbq_ota
xb4    vcm   bi1   b1   0    nba vdd 0 vdd 0 sbq_ota
xb6    vcm   b1    zb6  zb6c nba vdd 0 vdd 0 sbq_ota
xb5    b1    vcm   zb5  zb5c nba vdd 0 vdd 0 sbq_ota
vxb3   xb3o  vcm   0
vzb6   zb6   vcm   0
vzb6c  zb6c  vcm   0
vzb5   zb5   vcm   0
vzb5c  zb5c  vcm   0
xcwb1  b1    0     cparasitic c=10f
xccb1  b1    0     cap_cmim w=26u l=26u
lb1    b1    bi1   1g
cb1    bi1   tb1   1
vtb1   tb1   0     dc 0 ac 0

* ---- OTA4 of CC3 on node B, 200 nA line, OTA3 on Ibias2 x 2
xb3k   vcm   vcm   xb3ko b2   nbx vdd 0 vdd 0 sbq_ota
xb4k   vcm   bi2   b2   0    nbk vdd 0 vdd 0 sbq_ota
xb6k   vcm   b2    zb6k zb6kc nba vdd 0 vdd 0 sbq_ota
xb5k   b2    vcm   zb5k zb5kc nbk vdd 0 vdd 0 sbq_ota
vxb3k  xb3ko vcm   0
vzb6k  zb6k  vcm   0
vzb6kc zb6kc vcm   0
vzb5k  zb5k  vcm   0
vzb5kc zb5kc vcm   0
xcwb2  b2    0     cparasitic c=10f
xccb2  b2    0     cap_cmim w=26u l=26u
lb2    b2    bi2   1g
cb2    bi2   tb2   1
vtb2   tb2   0     dc 0 ac 0

* ---- VCM follower, read through its divider node
xvcm   vcmo  pb    vdd  0    sbq_vcm
rvld   vcmo  0     120meg
xcvld  vcmo  0     cparasitic c=0.5p
ivref  0     xvcm.ref dc 0 ac 0

* ---- comparator CMFB, opened between its control diode and the sink gates
xpre   gp    gn    op   on   nbc vdd 0 vdd 0 sbq_ota
xcm    op    on    vcm  cvc  cvg pb vdd 0 vdd 0 sbq_comparator_cmfb
xlat   op    on    0    lp   ln  vdd 0 sbq_latch
raz1   gp    on    2k
raz2   gn    op    2k
xczp   gp    vcm   cap_cmim w=4u l=4u
xczn   gn    vcm   cap_cmim w=4u l=4u
xpc    nbc   pb    vdd  vdd  sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc    nbc   nbc   snc  0    sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnc   snc   vdd   0    0    sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
lcm    cvc   cvg   1g
ccm    cvg   tcm   1
vtcm   tcm   0     dc 0 ac 0

.control
set num_threads=1
let pm_min_deg = 360

* opened loops: T = -v(return)/v(injected), one source on at a time

alter @vta1[acmag] = 1
ac dec 40 1k 1g
let t = -v(a1)/v(ai1)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_a1_deg = $&pm"
if pm < pm_min_deg
  let pm_min_deg = pm
end

alter @vta1[acmag] = 0
alter @vta2[acmag] = 1
ac dec 40 1k 1g
let t = -v(a2)/v(ai2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_a2_deg = $&pm"
if pm < pm_min_deg
  let pm_min_deg = pm
end

alter @vta2[acmag] = 0
alter @vtb1[acmag] = 1
ac dec 40 1k 1g
let t = -v(b1)/v(bi1)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_b1_deg = $&pm"
if pm < pm_min_deg
  let pm_min_deg = pm
end

alter @vtb1[acmag] = 0
alter @vtb2[acmag] = 1
ac dec 40 1k 1g
let t = -v(b2)/v(bi2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_b2_deg = $&pm"
if pm < pm_min_deg
  let pm_min_deg = pm
end

alter @vtb2[acmag] = 0
alter @vtcm[acmag] = 1
ac dec 40 1k 1g
let t = -v(cvc)/v(cvg)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_cm_deg = $&pm"
if pm < pm_min_deg
  let pm_min_deg = pm
end
* VCM follower: T = H/(1 - H)
alter @vtcm[acmag] = 0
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
