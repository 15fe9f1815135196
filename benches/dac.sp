sbq_dac bench: range, steps, half LSB and output match
* ==========================================================================
* dac.sp                         trim DAC range, steps and output match
* ==========================================================================
.include cells/sbq_dac.spice

.param code = 0
.param half = 0

* ---- supply and reference --------------------------------------------------
vdd   vdd   0     {vdd}
vss   vss   0     0
iref  pb    vss   100n
xrb1  pb    pb    vdd   vdd   sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb2  pb    pb    vdd   vdd   sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb3  pb    pb    vdd   vdd   sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb4  pb    pb    vdd   vdd   sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- code inputs, through a cell's output resistance -----------------------
vc0   c0s   vss   {vdd*(floor(code/1)  - 2*floor(code/2))}
vc1   c1s   vss   {vdd*(floor(code/2)  - 2*floor(code/4))}
vc2   c2s   vss   {vdd*(floor(code/4)  - 2*floor(code/8))}
vc3   c3s   vss   {vdd*(floor(code/8)  - 2*floor(code/16))}
vc4   c4s   vss   {vdd*(floor(code/16) - 2*floor(code/32))}
vc5   c5s   vss   {vdd*(floor(code/32) - 2*floor(code/64))}
vhf   hfs   vss   {vdd*half}
rc0   c0s   c0    2k
rc1   c1s   c1    2k
rc2   c2s   c2    2k
rc3   c3s   c3    2k
rc4   c4s   c4    2k
rc5   c5s   c5    2k
rhf   hfs   hf    2k

xdut  pb c0 c1 c2 c3 c4 c5 hf i2a i2b i2c vdd vss sbq_dac

* ---- loads: the biquad's Ibias2 diodes (I2C carries twice the others) -----
vma   i2a   na    0
vmb   i2b   nb    0
vmc   i2c   nc    0
xla   na    na    ma    vss   sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xla2  ma    na    sa    vss   sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlb   nb    nb    mb    vss   sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlb2  mb    nb    sb    vss   sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlc   nc    nc    mc    vss   sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlc2  mc    nc    sc    vss   sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa   sa    vdd   vss   vss   sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb   sb    vdd   vss   vss   sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsc   sc    vdd   vss   vss   sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
let ia    = vector(64)
let ib    = vector(64)
let ic    = vector(64)
let idac  = vector(64)
let vload = vector(64)
let vsum  = vector(64)
let ihalf = 0
let iref  = 100n
let inom  = 60n
let ncode = 24

* ---- code sweep, HALF low ---------------------------------------------------
let k = 0
while k < 64
  alterparam code = $&k
  alterparam half = 0
  reset
  op
  let ia[k]    = i(vma)
  let ib[k]    = i(vmb)
  let ic[k]    = i(vmc)
  let idac[k]  = -i(vdd) - iref - i(vma) - i(vmb) - i(vmc)
  let vload[k] = v(na)
  let vsum[k]  = v(xdut.sum)
  let k = k + 1
end

* ---- HALF step at the nominal code ------------------------------------------
alterparam code = $&ncode
alterparam half = 1
reset
op
let ihalf = i(vma)

* ---- figures -----------------------------------------------------------------
let scale    = inom*iref/100n
let ratio_lo = ia[0]/scale
let ratio_hi = ia[63]/scale
let lsb_avg  = (ia[63] - ia[0])/63
let lsb_nom  = ia[ncode+1] - ia[ncode]
let lsb_pct  = 100*lsb_nom/scale
let half_lsb = (ihalf - ia[ncode])/lsb_nom
let steps    = (ia[1,63] - ia[0,62])/lsb_avg
let dnl_min_lsb = vecmin(steps)
let dnl_max_lsb = vecmax(steps)
let mb       = vecmax(abs(ib - ia)/ia)
* I2C is drawn twice the others
let mc       = vecmax(abs(ic/2 - ia)/ia)
let out_match_pct = floor(1e5*max(mb, mc) + 0.5)/1000
let idac_ua  = vecmax(idac)/1u
let vload_lo = vload[0]
let vload_hi = vload[63]
let i_nom_na = ia[ncode]/1n
let vsum_lo  = vsum[0]

echo "ratio_lo = $&ratio_lo"
echo "ratio_hi = $&ratio_hi"
echo "lsb_pct = $&lsb_pct"
echo "half_lsb = $&half_lsb"
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "out_match_pct = $&out_match_pct"
echo "idac_ua = $&idac_ua"
echo "i_nom_na = $&i_nom_na"
echo "vload_lo_v = $&vload_lo"
echo "vload_hi_v = $&vload_hi"
echo "vsum_lo_v = $&vsum_lo"
.endc

.end
