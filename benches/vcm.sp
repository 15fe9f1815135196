sbq_vcm bench: accuracy, supply current, output resistance, loop phase margin
* ==========================================================================
* vcm.sp                         VCM accuracy, stability and impedance
* ==========================================================================
.include cells/sbq_bias.spice
.include cells/sbq_vcm.spice

* ---- supply and reference --------------------------------------------------
* sbq_vcm's own supply pin has its own ammeter. PB is the IREF diode bank of
* sbq_bias, as in the analog core.
vdd   vdd   0     {vdd}
vidd  vdd   vddv  0
iref  irefs 0     100n
rref  iref  irefs 10k
xbias iref  nba   nbk   vdd   0     sbq_bias

xdut  vcm   iref  vddv  0     sbq_vcm

* ---- filter's load on VCM ---------------------------------------------------
* input gates of twelve OTAs, R_out and the detector, and wiring
xcl   vcm   0     cparasitic c=0.5p

* ---- probes: current into VCM, AC into the divider node --------------------
iinj  0     vcm       dc 0 ac 0
iref_ac 0   xdut.ref  dc 0 ac 0

.control
set num_threads=1

* ---- DC error and supply current ---------------------------------------------
op
let vcm_err_mv = (v(vcm) - v(vdd)/2)/1m
let idd_ua     = i(vidd)/1u
echo "vcm_err_mv = $&vcm_err_mv"
echo "idd_ua = $&idd_ua"

* ---- DC output resistance: +-10 nA into VCM ------------------------------------
dc iinj -10n 10n 10n
let vsweep = v(vcm)
let zout_dc_kohm = (vsweep[2] - vsweep[0])/20n/1k
echo "zout_dc_kohm = $&zout_dc_kohm"
set zdc = "$&zout_dc_kohm"

* ---- output impedance at 1 Hz and 20 kHz ----------------------------------------
* The 1 Hz value checks the DC sweep: a disagreement beyond 10% is an error.
alter @iinj[acmag] = 1
ac lin 1 1 1
let zout_1hz_kohm = mag(v(vcm))/1k
set z1hz = "$&zout_1hz_kohm"
ac lin 1 20k 20k
let zout_kohm = mag(v(vcm))/1k
echo "zout_kohm = $&zout_kohm"
let zratio = $z1hz/$zdc
if (zratio gt 1.1) or (zratio lt 0.9)
  echo "error: DC and 1 Hz output resistance disagree, $zdc and $z1hz kohm"
  quit 1
end

* ---- loop gain from the closed follower: T = H/(1 - H) ----------------------------
* H = V(VCM)/V(ref). The pair's two inputs reach the first stage's output
* alike, half directly and half through the PMOS mirror, and share the
* output stage, so H = G/(Y + G) and H/(1 - H) = G/Y, the gain around the
* loop.
alter @iinj[acmag] = 0
alter @iref_ac[acmag] = 1
ac dec 40 1 100meg
let h     = v(vcm)/v(xdut.ref)
let t     = h/(1 - h)
let tmag  = mag(t)
let tph   = 180*cph(t)/pi
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
let pm_deg  = 180 + phu
let ugf_khz = fu/1k
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
.endc

.end
