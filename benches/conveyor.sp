* ==========================================================================
* conveyor.sp                    sbq_conveyor X loop, gains, RX and leakage
* ==========================================================================
.include cells/sbq_bias.spice
.include cells/sbq_ota.spice
.include cells/sbq_conveyor.spice

vdd   vdd  0    {vdd}
vcm   vcm  0    {vdd/2}

* reference: 100 nA sink on IREF through a real source resistance
iref  pbs  0    100n
rref  pb   pbs  10k
xbias pb   nba  nbk  vdd  0  sbq_bias

* Ibias2 line at 120 nA from PB, standing in for one DAC output at the nominal code
xpx   nbx  pb   vdd  vdd  sg13_lv_pmos w=9.6u l=8u ng=1 as=3.26p ad=3.26p ps=19.88u pd=19.88u
xnx   nbx  nbx  mx   0    sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xnx2  mx   nbx  sx   0    sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xsx   sx   vdd  0    0    sg13_lv_nmos w=1u   l=1u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ---- X loop, wired as CC1: C1 from X to VSS, Y1 driven through 10 kohm
vy    ys   vcm  dc 0 ac 1
ry    y1   ys   10k
xl    y1 vcm xl zl1 zl1c zl2 zl2c vcm nba nbx nba nba nba 0 vdd vdd 0 vdd 0 sbq_conveyor
xc1   xl   0    cap_cmim w=65.6u l=65.6u
xcx   xl   0    cparasitic c=50f
vzl1  zl1  vcm  0
vzl1c zl1c vcm  0
vzl2  zl2  vcm  0
vzl2c zl2c vcm  0

* ---- gains and RX: X forced from VCM, Z terminals held at VCM
vx    xg   vcm  0
xg    vcm vcm xg zg1 zg1c zg2 zg2c vcm nba nbx nba nba nba vdd 0 vdd 0 vdd 0 sbq_conveyor
vzg1  zg1  vcm  0
vzg1c zg1c vcm  0
vzg2  zg2  vcm  0
vzg2c zg2c vcm  0

* ---- gated off: OTA5 and OTA6 enables low, X forced 10 mV off VCM
vxo   xo   vcm  10m
xo    vcm vcm xo zo1 zo1c zo2 zo2c vcm nba nbx nba nba nba 0 vdd 0 vdd vdd 0 sbq_conveyor
vzo1  zo1  vcm  0
vzo1c zo1c vcm  0
vzo2  zo2  vcm  0
vzo2c zo2c vcm  0

* ---- open-loop lag: Y1 driven, X at VCM, as CC2 and CC3 are wired
vyh   yh   vcm  dc 0 ac 0
vxh   xh   vcm  0
xh    yh vcm xh zh1 zh1c zh2 zh2c vcm nba nbx nba nba nba vdd 0 vdd 0 vdd 0 sbq_conveyor
vzh1  zh1  vcm  0
vzh1c zh1c vcm  0
vzh2  zh2  vcm  0
vzh2c zh2c vcm  0

.control
set num_threads=1

* gated output current
op
let o1 = abs(i(vzo1))
let o2 = abs(i(vzo1c))
let o3 = abs(i(vzo2))
let o4 = abs(i(vzo2c))
let off = o1
if o2 > off
  let off = o2
end
if o3 > off
  let off = o3
end
if o4 > off
  let off = o4
end
let off_iz_na = 1e9*off
echo "off_iz_na = $&off_iz_na"

* terminal currents into the conveyor against I(X)
dc vx -5m 5m 1m
let ix  = -i(vx)
let iz1 = -i(vzg1)
let iz2 = -i(vzg2)
let iz1c = -i(vzg1c)
let iz2c = -i(vzg2c)
let dix = ix[10] - ix[0]
let rx_mohm = 1e-6*(10m/dix)
let iz1_ix = (iz1[10] - iz1[0])/dix
let iz2_ix = (iz2[10] - iz2[0])/dix
let iz1c_ix = (iz1c[10] - iz1c[0])/dix
let iz2c_ix = (iz2c[10] - iz2c[0])/dix
echo "rx_mohm = $&rx_mohm"
echo "iz1_ix = $&iz1_ix"
echo "iz2_ix = $&iz2_ix"
echo "iz1c_ix = $&iz1c_ix"
echo "iz2c_ix = $&iz2c_ix"

* open-loop lag at 20 kHz against 100 Hz, of X's current and of Z1 and Z2
alter @vyh[acmag] = 1
alter @vy[acmag] = 0
ac dec 100 100 100k
let phx  = 180*cph(i(vxh))/pi
let phz1 = 180*cph(i(vzh1))/pi
let phz2 = 180*cph(i(vzh2))/pi
meas ac phx20 find phx at=20k
meas ac phz120 find phz1 at=20k
meas ac phz220 find phz2 at=20k
let lag_x_deg  = phx[0] - phx20
let lag_z1_deg = phz1[0] - phz120
let lag_z2_deg = phz2[0] - phz220
echo "lag_x_deg = $&lag_x_deg"
echo "lag_z1_deg = $&lag_z1_deg"
echo "lag_z2_deg = $&lag_z2_deg"
alter @vyh[acmag] = 0
alter @vy[acmag] = 1

* X loop: unity feedback, so T = H/(1 - H) with H = V(X)/V(A)
ac dec 40 100 100meg
let h = v(xl)/v(xl.a)
let t = h/(1 - h)
let tmag = abs(t)
let tph = 180*cph(t)/pi
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
let x_pm_deg = 180 + phu
if x_pm_deg > 360
  let x_pm_deg = x_pm_deg - 360
end
let fu_khz = fu/1e3
echo "x_fu_khz = $&fu_khz"
echo "x_pm_deg = $&x_pm_deg"
.endc
.end
