shelfbiquad recovery from a 300 mV input step in LP
* ==========================================================================
* overload.sp                    OUT and VCM after an input overload
* ==========================================================================
* The analog core in LP at code 63 (the fastest pole and the largest tail
* currents the DAC gives), driven through the source's 10 kohm. IN steps up
* by 300 mV at 50 us, holds for 1 ms, and steps back at 1050 us; the run ends
* at 2050 us. For each edge:
*   recover_out_up_mv, recover_vcm_up_mv, ...: deviation of OUT and VCM, 300 us
*     after the edge, from their settled values (the value just before the
*     next edge, and the last point of the run);
*   t_out_up_us, t_vcm_up_us, ...: time from the edge after which the node
*     stays within 1 mV of its settled value.
* recover_out_mv and recover_vcm_mv are the worse edge. The pre-step value of
* each node must come back within 1 mV at the end of the run; if not, the
* run is an error.
.include cells/sbq_conveyor.spice
.include cells/sbq_biquad.spice
.include cells/sbq_comparator.spice
.include cells/sbq_analog.spice
.include benches/static_pins.inc

.param code = 63
.param half = 1
.param b1a  = 0
.param b2b  = 0
.param b3a  = 1
.param cmp  = 0

* supplies and reference
vdd    vdd   0   {vdd}
vss    vss   0   0
iref   iref  0   100n

* 300 mV steps through the source's 10 kohm, output on its 50 fF load
vin    in_s  0   PWL(0 {vdd/2} 50u {vdd/2} 50.1u {vdd/2+0.3} 1050u {vdd/2+0.3} 1050.1u {vdd/2})
rin    in_s  in  10k
cout   out   vss 50f
vclk   clk   0   0

xdut   in out iref clk code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en dec vdd vss sbq_analog
xpins  code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en vdd vss bench_static_pins

.include benches/operating_point.inc

.control
save v(xdut.vcm) v(out)
* operating point as the br bench takes it: Newton from the nodeset, else the
* end of a 400 us supply step
optran 1 1 1 0.1u 400u 0
tran 0.2u 2050u 0 0.5u
let n = length(time) - 1
let out = v(out)
let vcm = v(xdut.vcm)
meas tran out0 find v(out) at=49u
meas tran vcm0 find v(xdut.vcm) at=49u
meas tran outup find v(out) at=1049u
meas tran vcmup find v(xdut.vcm) at=1049u
meas tran out300up find v(out) at=350u
meas tran vcm300up find v(xdut.vcm) at=350u
meas tran out300dn find v(out) at=1350u
meas tran vcm300dn find v(xdut.vcm) at=1350u
let outdn = out[n]
let vcmdn = vcm[n]
if (abs(outdn - out0) gt 1m) or (abs(vcmdn - vcm0) gt 1m)
  echo "error: OUT or VCM does not return to its pre-step value"
  quit 1
end
let rou = abs(out300up - outup)/1m
let rvu = abs(vcm300up - vcmup)/1m
let rod = abs(out300dn - outdn)/1m
let rvd = abs(vcm300dn - vcmdn)/1m
* settling: last time outside the 1 mV band, within each edge's window
let upw = (time gt 50u) and (time lt 1049u)
let dnw = time gt 1050u
let tou = (vecmax(time*upw*(abs(out - outup) gt 1m)) - 50u)/1u
let tvu = (vecmax(time*upw*(abs(vcm - vcmup) gt 1m)) - 50u)/1u
let tod = (vecmax(time*dnw*(abs(out - outdn) gt 1m)) - 1050u)/1u
let tvd = (vecmax(time*dnw*(abs(vcm - vcmdn) gt 1m)) - 1050u)/1u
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
