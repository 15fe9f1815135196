* ==========================================================================
* ota.sp                         sbq_ota gm, common-mode room and gated leakage
* ==========================================================================
.include cells/sbq_bias.spice
.include cells/sbq_ota.spice

vdd   vdd  0    {vdd}
vcm   vcm  0    {vdd/2}

* reference: 100 nA sink on IREF through a real source resistance
iref  pbs  0    100n
rref  pb   pbs  10k
xbias pb   nba  nbk  vdd  0  sbq_bias

* OTA3 lines from PB, scaled units: 120 nA nominal Ibias2, 220 nA near the top code,
* and 408 nA, OTA3's tail at code 63 (2 x Ibias2 with the DAC at 1.7 x)
xp60  nb60  pb  vdd  vdd  sg13_lv_pmos w=9.6u l=8u ng=1 as=3.26p ad=3.26p ps=19.88u pd=19.88u
xn60  nb60  nb60 m60 0    sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xn60b m60   nb60 s60 0    sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xs60  s60   vdd  0   0    sg13_lv_nmos w=1u   l=1u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xp110 nb110 pb  vdd  vdd  sg13_lv_pmos w=17.6u l=8u ng=1 as=5.98p ad=5.98p ps=36.28u pd=36.28u
xn110 nb110 nb110 m110 0  sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xn110b m110 nb110 s110 0  sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xs110 s110  vdd  0   0    sg13_lv_nmos w=1u   l=1u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xp204 nb204 pb  vdd  vdd  sg13_lv_pmos w=32.64u l=8u ng=1 as=11.1p ad=11.1p ps=65.96u pd=65.96u
xn204 nb204 nb204 m204 0  sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xn204b m204 nb204 s204 0  sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xs204 s204  vdd  0   0    sg13_lv_nmos w=1u   l=1u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* inputs: common mode vc, differential +-vd/2
vc    vc   0    {vdd/2}
vip   inp  vc   0.5m
vin   inn  vc   -0.5m

* Outputs held at VCM, as the conveyor's A, B and Z nodes sit; the
* sources are ammeters.
x60   inp inn o60p  o60n  nb60  vdd 0   vdd 0 sbq_ota
x110  inp inn o110p o110n nb110 vdd 0   vdd 0 sbq_ota
x204  inp inn o204p o204n nb204 vdd 0   vdd 0 sbq_ota
xk    inp inn okp   okn   nbk   vdd 0   vdd 0 sbq_ota
xa    inp inn oap   oan   nba   vdd 0   vdd 0 sbq_ota
xoff  inp inn ofp   ofn   nba   0   vdd vdd 0 sbq_ota
v60p  o60p  vcm 0
v60n  o60n  vcm 0
v110p o110p vcm 0
v110n o110n vcm 0
v204p o204p vcm 0
v204n o204n vcm 0
vkp   okp   vcm 0
vkn   okn   vcm 0
vap   oap   vcm 0
van   oan   vcm 0
vfp   ofp   vcm 0
vfn   ofn   vcm 0
xcl1  o60p  0 cparasitic c=20f
xcl2  o60n  0 cparasitic c=20f

.control
set num_threads=1
op
let vmid = v(vcm)
let offp = abs(i(vfp))
let offn = abs(i(vfn))
let off_na = 1e9*vecmax(offp)
if offn > offp
  let off_na = 1e9*offn
end
echo "off_na = $&off_na"

let lo = vmid - 0.25
let hi = vmid + 0.25
set lov = $&lo
set hiv = $&hi
dc vc $lov $hiv 1m
alter vip dc=-0.5m
alter vin dc=0.5m
dc vc $lov $hiv 1m

* gm of each OTA against input common mode, and room to a 10% fall;
* the sweep spans 250 mV each side, so 250 means at least that
let sweep = dc1.v(vc)
let n = length(sweep)
let mid = floor((n - 1)/2)
let gm60  = (dc1.i(v60p)  - dc2.i(v60p))/2m
let gm110 = (dc1.i(v110p) - dc2.i(v110p))/2m
let gm204 = (dc1.i(v204p) - dc2.i(v204p))/2m
let gmk   = (dc1.i(vkp)   - dc2.i(vkp))/2m
let gma   = (dc1.i(vap)   - dc2.i(vap))/2m
let gmn60 = (dc2.i(v60n)  - dc1.i(v60n))/2m
let gm_us = 1e6*gm60[mid]
let gmn_us = 1e6*gmn60[mid]
echo "gm_us = $&gm_us"
echo "gmn_us = $&gmn_us"
let gmk_us = 1e6*gmk[mid]
echo "gmk_us = $&gmk_us"

let rooms = vector(5)
let which = 0
while which < 5
  if which = 0
    let g = gm60
  end
  if which = 1
    let g = gm110
  end
  if which = 2
    let g = gmk
  end
  if which = 3
    let g = gma
  end
  if which = 4
    let g = gm204
  end
  let g0 = g[mid]
  let k = mid
  while (k > 0) and (g[k] > 0.9*g0)
    let k = k - 1
  end
  let down = sweep[mid] - sweep[k]
  let k = mid
  while (k < n - 1) and (g[k] > 0.9*g0)
    let k = k + 1
  end
  let up = sweep[k] - sweep[mid]
  let room = down
  if up < down
    let room = up
  end
  let rooms[which] = 1e3*room
  let which = which + 1
end
let r60 = rooms[0]
let r110 = rooms[1]
let rk = rooms[2]
let ra = rooms[3]
let r204 = rooms[4]
echo "cm_room_mv = $&r60"
echo "cm_room_mv = $&r110"
echo "cm_room_mv = $&rk"
echo "cm_room_mv = $&ra"
echo "cm_room_mv = $&r204"
.endc
.end
