sbq_vcm bench: accuracy, loop phase margin, output impedance and start-up
* ==========================================================================
* vcm.sp                         VCM accuracy, stability, impedance, start-up
* ==========================================================================
.include cells/sbq_ota.spice
.include cells/sbq_vcm.spice

* ---- supply ramp and reference ---------------------------------------------
* DC values serve the AC runs. IREF follows the supply in the ramp so that
* the bench sink never drives PB below VSS.
vsup  vsrc  0     dc {vdd} PWL(0 0 10u 0 20u {vdd})
rsup  vsrc  vdd   10
vidd  vdd   vddd  0
iref  pb    0     dc 100n PWL(0 0 10u 0 20u 100n)
xrb1  pb    pb    vdd   vdd   sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb2  pb    pb    vdd   vdd   sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb3  pb    pb    vdd   vdd   sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb4  pb    pb    vdd   vdd   sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xdut  vcm   pb    vddd  0     sbq_vcm

* ---- filter's load on VCM ---------------------------------------------------
* 5 nA of DC mismatch current, and the VCM gates and wiring of the biquad
rload vcm   0     120meg
xcl   vcm   0     cparasitic c=0.5p

* ---- AC probes: into the divider node, and into VCM --------------------------
iref_ac 0   xdut.ref  dc 0 ac 0
iout_ac 0   vcm       dc 0 ac 0

.control
set num_threads=1

* ---- start-up and DC error ----------------------------------------------------
tran 0.2u 1m
let nlast    = length(time) - 1
let vvcm     = v(vcm)
let vvdd     = v(vdd)
let ivdd     = i(vidd)
let vcm_err_mv = (vvcm[nlast] - vvdd[nlast]/2)/1m
let idd_ua   = ivdd[nlast]/1u

* settled: within 1 mV of the final value, measured from the ramp start
let err      = abs(vvcm - vvcm[nlast])
let above    = err gt 1m
let t_last   = vecmax(time*above)
let t_done   = max(t_last, 20u)
let startup_us = (t_done - 10u)/1u
echo "vcm_err_mv = $&vcm_err_mv"
echo "idd_ua = $&idd_ua"
echo "startup_us = $&startup_us"

* ---- loop gain from the closed follower: T = H/(1 - H) --------------------------
alter @iref_ac[acmag] = 1
ac dec 40 1 10meg
let h     = v(vcm)/v(xdut.ref)
let t     = h/(1 - h)
let tmag  = mag(t)
let tph   = cph(t)*180/pi
let npt   = length(tmag)
let k     = 0
let pm_deg = -1
let ugf_hz = 0
while k < npt - 1
  if (tmag[k] ge 1) and (tmag[k+1] lt 1)
    let a = (1 - tmag[k])/(tmag[k+1] - tmag[k])
    let pm_deg = 180 + tph[k] + a*(tph[k+1] - tph[k])
    let ugf_hz = real(frequency[k]) + a*(real(frequency[k+1]) - real(frequency[k]))
  end
  let k = k + 1
end
let ugf_khz = ugf_hz/1k
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"

* ---- output impedance at 20 kHz ------------------------------------------------
alter @iref_ac[acmag] = 0
alter @iout_ac[acmag] = 1
ac lin 1 20k 20k
let zout_kohm = mag(v(vcm))/1k
echo "zout_kohm = $&zout_kohm"
.endc

.end
