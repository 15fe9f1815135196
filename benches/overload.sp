shelfbiquad recovery from a 300 mV input step in LP
* ==========================================================================
* overload.sp                    OUT and VCM after an input overload
* ==========================================================================
* The analog core in LP at code 63 (the fastest pole and the largest tail
* currents the DAC gives), driven through the source's 10 kohm. One transient
* from power-up: a 1 us supply ramp, with IREF fed by the user's reference
* sink (benches/iref_sink.inc). IN steps up by 300 mV at 500 us, holds for
* 600 us, and steps back at 1100 us; the run ends at 1700 us. For each edge:
*   recover_out_up_mv, recover_vcm_up_mv, ...: deviation of OUT and VCM, 300 us
*     after the edge, from their settled values (the value just before the
*     next edge, and the last point of the run);
*   t_out_up_us, t_vcm_up_us, ...: time from the edge after which the node
*     stays within 1 mV of its settled value.
* recover_out_mv and recover_vcm_mv are the worse edge.
* Settled values: both nodes settle within 1 mV 74 to 100 us after an edge
* (tt), so 600 us holds leave them settled; the bench shows it on each run:
* OUT and VCM together moving by more than 0.01 mV (1% of the rows) over the
* last 100 us before the second edge or before the end is an error, not a
* figure. The pre-step value serves only to check that each node comes back
* within 1 mV at the end (an error if not), so the last 100 us before the
* first edge are held to 0.1 mV: 0.028 mV at ss_cold, 500 us after the ramp.
.include cells/sbq_conveyor.spice
.include cells/sbq_biquad.spice
.include cells/sbq_comparator.spice
.include cells/sbq_analog.spice
.include benches/static_pins.inc
.include benches/iref_sink.inc

.param code = 63
.param half = 1
.param b1a  = 0
.param b2b  = 0
.param b3a  = 1
.param cmp  = 0
.param tr   = 1u

* supply ramp from zero; the reference and the input's mid-supply level come
* up with it
vdd    vdd   0   PWL(0 0 {tr} {vdd})
vss    vss   0   0
xiref  iref  vss bench_iref_sink tr={tr}

* 300 mV steps through the source's 10 kohm, output on its 50 fF load
vin    in_s  0   PWL(0 0 {tr} {vdd/2} 500u {vdd/2} 500.1u {vdd/2+0.3} 1100u {vdd/2+0.3} 1100.1u {vdd/2})
rin    in_s  in  10k
cout   out   vss 50f
vclk   clk   0   0

xdut   in out iref clk code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en dec vdd vss sbq_analog
xpins  code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en vdd vss bench_static_pins

.control
save v(xdut.vcm) v(out)
let tstop = 1700u
* from zero, as the supply is: no operating point first
tran 0.2u 1700u 0 0.5u uic
let n = length(time) - 1
if time[n] lt tstop - 1n
  echo "error: the run stopped before its end"
  quit 1
end
let out = v(out)
let vcm = v(xdut.vcm)
meas tran out0 find v(out) at=499u
meas tran vcm0 find v(xdut.vcm) at=499u
meas tran outup find v(out) at=1099u
meas tran vcmup find v(xdut.vcm) at=1099u
meas tran out300up find v(out) at=800u
meas tran vcm300up find v(xdut.vcm) at=800u
meas tran out300dn find v(out) at=1400u
meas tran vcm300dn find v(xdut.vcm) at=1400u
let outdn = out[n]
let vcmdn = vcm[n]
* settled: movement over the last 100 us of each hold
let w0 = (time ge 399u) and (time le 499u)
let w1 = (time ge 999u) and (time le 1099u)
let w2 = time ge 1600u
let m0 = vecmax(w0*abs(out - out0)) + vecmax(w0*abs(vcm - vcm0))
let m1 = vecmax(w1*abs(out - outup)) + vecmax(w1*abs(vcm - vcmup))
let m2 = vecmax(w2*abs(out - outdn)) + vecmax(w2*abs(vcm - vcmdn))
if (m0 gt 0.1m) or (m1 gt 0.01m) or (m2 gt 0.01m)
  echo "error: OUT or VCM still moves before an edge or the end: $&m0 $&m1 $&m2 V"
  quit 1
end
if (abs(outdn - out0) gt 1m) or (abs(vcmdn - vcm0) gt 1m)
  echo "error: OUT or VCM does not return to its pre-step value"
  quit 1
end
let rou = abs(out300up - outup)/1m
let rvu = abs(vcm300up - vcmup)/1m
let rod = abs(out300dn - outdn)/1m
let rvd = abs(vcm300dn - vcmdn)/1m
* settling: last time outside the 1 mV band, within each edge's window
let upw = (time gt 500u) and (time lt 1099u)
let dnw = time gt 1100u
let tou = (vecmax(time*upw*(abs(out - outup) gt 1m)) - 500u)/1u
let tvu = (vecmax(time*upw*(abs(vcm - vcmup) gt 1m)) - 500u)/1u
let tod = (vecmax(time*dnw*(abs(out - outdn) gt 1m)) - 1100u)/1u
let tvd = (vecmax(time*dnw*(abs(vcm - vcmdn) gt 1m)) - 1100u)/1u
* a node that never leaves the band settles at the edge itself
foreach tv tou tvu tod tvd
  if $tv lt 0
    let $tv = 0
  end
end
echo "recover_out_up_mv = $&rou"
echo "recover_vcm_up_mv = $&rvu"
echo "recover_out_dn_mv = $&rod"
echo "recover_vcm_dn_mv = $&rvd"
echo "t_out_up_us = $&tou"
echo "t_vcm_up_us = $&tvu"
echo "t_out_dn_us = $&tod"
echo "t_vcm_dn_us = $&tvd"
let ro = rou
if rod gt ro
  let ro = rod
end
let rv = rvu
if rvd gt rv
  let rv = rvd
end
echo "recover_out_mv = $&ro"
echo "recover_vcm_mv = $&rv"
let dout_mv = (outup - out0)/1m
echo "out_step_mv = $&dout_mv"
.endc
.end
