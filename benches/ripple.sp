shelfbiquad VCM ripple at 20 kHz in every mode
* ==========================================================================
* ripple.sp                      VCM ripple with the filter at full input level
* ==========================================================================
* The analog core at the typical code, driven with 30 mVpp at 20 kHz (the
* level of the THD test and of calibration) through the source's 10 kohm.
* One transient from power-up: a 1 us supply ramp, with IREF fed by the
* user's reference sink (benches/iref_sink.inc), then the mode pins step
* through LP, HP, iBP, BR and AP through the logic's buffers
* (benches/mode_steps.inc). In each mode the bench takes the 20 kHz
* component of VCM over 4 periods (the sine and cosine sums over a uniform
* 0.5 us grid, which reject DC and the harmonics over whole periods):
* vcm_ripple_MODE_mv is its amplitude (peak), vcm_ripple_mv the worst mode.
* out_MODE_mv is OUT's 20 kHz amplitude, to show the filter was driven.
*
* Windows. LP is measured from 400 us after the ramp: VCM is within 1 mV of
* final by 172 to 195 us (startup bench), and the LP figure read over 4
* periods starting 400 us after the ramp is within 0.3% of the one read at
* 600 us (tt). Each later mode is measured from 125 us after its pins step: at
* tt the figure read from 100 us on is within 0.3% of the one read from
* 200 us on, and the leftover decays by e every 14 to 18 us. Each window is also
* read as two halves of 2 periods; halves that differ by more than
* 0.005 mV (5% of the row) mean VCM was still settling, and the run is an
* error, not a figure.
.include cells/sbq_conveyor.spice
.include cells/sbq_biquad.spice
.include cells/sbq_comparator.spice
.include cells/sbq_analog.spice
.include benches/mode_steps.inc
.include benches/iref_sink.inc
.include benches/typical_code.inc

.param code = typical_code
.param half = 1
.param cmp  = 0
.param fsig = 20k
.param tr   = 1u

* supply ramp from zero; the reference and the input's mid-supply level come
* up with it
vdd    vdd   0   PWL(0 0 {tr} {vdd})
vss    vss   0   0
xiref  iref  vss bench_iref_sink tr={tr}

* 15 mV peak at 20 kHz on mid-supply through the source's 10 kohm, output
* on its 50 fF load
vinb   in_m  0   PWL(0 0 {tr} {vdd/2})
vin    in_s  in_m sin(0 15m {fsig} 0 0)
rin    in_s  in  10k
cout   out   vss 50f
vclk   clk   0   0

* modes: LP from the ramp, HP at 600 us, iBP at 925 us, BR at 1250 us,
* AP at 1575 us; each window is the last 200 us before the next step
xdut   in out iref clk code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en dec vdd vss sbq_analog
xpins  code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en vdd vss bench_mode_steps
+ tr={tr} tm1=600u tm2=925u tm3=1250u tm4=1575u

.control
save v(xdut.vcm) v(out)
let tstop = 1900u
* from zero, as the supply is: no operating point first
tran 0.5u 1900u 0 0.5u uic
let n = length(time) - 1
if time[n] lt tstop - 1n
  echo "error: the run stopped before its end"
  quit 1
end
linearize v(xdut.vcm) v(out)
let ph = 2*pi*20k*time
let vc = v(xdut.vcm)
let vo = v(out)
compose tstart values 400u 725u 1050u 1375u 1700u
set names = ( lp hp ibp br ap )
let worst = 0
let k = 0
while k lt 5
  let kk = k + 1
  set mode = $names[$&kk]
  let ta = tstart[k]
  let tm = ta + 100u
  let tb = ta + 200u
  * whole window and its two halves; the grid is 0.5 us, so each edge is
  * taken 0.1 us early to hold exactly 400 and 200 points
  let w  = (time ge ta - 0.1u) and (time lt tb - 0.1u)
  let w1 = (time ge ta - 0.1u) and (time lt tm - 0.1u)
  let w2 = (time ge tm - 0.1u) and (time lt tb - 0.1u)
  let rip_mv = 2*sqrt(mean(w*vc*cos(ph))^2 + mean(w*vc*sin(ph))^2)/mean(w)/1m
  let rip1   = 2*sqrt(mean(w1*vc*cos(ph))^2 + mean(w1*vc*sin(ph))^2)/mean(w1)/1m
  let rip2   = 2*sqrt(mean(w2*vc*cos(ph))^2 + mean(w2*vc*sin(ph))^2)/mean(w2)/1m
  let out_mv = 2*sqrt(mean(w*vo*cos(ph))^2 + mean(w*vo*sin(ph))^2)/mean(w)/1m
  if abs(rip1 - rip2) gt 0.005
    echo "error: VCM still settling in $mode: $&rip1 and $&rip2 mV over the two halves"
    quit 1
  end
  echo "vcm_ripple_{$mode}_mv = $&rip_mv"
  echo "out_{$mode}_mv = $&out_mv"
  if rip_mv gt worst
    let worst = rip_mv
  end
  let k = k + 1
end
echo "vcm_ripple_mv = $&worst"
.endc
.end
