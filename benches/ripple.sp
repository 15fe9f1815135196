shelfbiquad VCM ripple at 20 kHz in every mode
* ==========================================================================
* ripple.sp                      VCM ripple with the filter at full input level
* ==========================================================================
* The analog core at the typical code, driven with 30 mVpp at 20 kHz (the
* level of the THD test and of calibration) through the source's 10 kohm. In
* each mode the bench settles 8 periods, then takes the 20 kHz component of
* VCM over the next 10 periods (the sine and cosine sums over a uniform grid):
* vcm_ripple_MODE_mv is its amplitude (peak), vcm_ripple_mv the worst mode.
* out_MODE_mv is OUT's 20 kHz amplitude, to show the filter was driven.
.include cells/sbq_conveyor.spice
.include cells/sbq_biquad.spice
.include cells/sbq_comparator.spice
.include cells/sbq_analog.spice
.include benches/static_pins.inc
.include benches/typical_code.inc

.param code = typical_code
.param half = 1
.param b1a  = 0
.param b2b  = 0
.param b3a  = 1
.param cmp  = 0
.param fsig = 20k

* supplies and reference
vdd    vdd   0   {vdd}
vss    vss   0   0
iref   iref  0   100n

* 15 mV peak at 20 kHz through the source's 10 kohm, output on its 50 fF load
vin    in_s  0   dc {vdd/2} sin({vdd/2} 15m {fsig} 0 0)
rin    in_s  in  10k
cout   out   vss 50f
vclk   clk   0   0

xdut   in out iref clk code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en dec vdd vss sbq_analog
xpins  code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en vdd vss bench_static_pins

.include benches/operating_point.inc

.control
save v(xdut.vcm) v(out)
let worst = 0
set names = ( lp hp ibp br ap )
compose pa values 0 1 0 1 1
compose pb values 0 0 1 0 1
compose pc values 1 0 0 1 1
let k = 0
while k lt 5
  let kk = k + 1
  set mode = $names[$&kk]
  let a = pa[k]
  let b = pb[k]
  let c = pc[k]
  alterparam b1a = $&a
  alterparam b2b = $&b
  alterparam b3a = $&c
  reset
  * operating point as the br bench takes it: Newton from the nodeset, else
  * the end of a 400 us supply step (set after each reset, which restores
  * ngspice's default steps)
  optran 1 1 1 0.1u 400u 0
  tran 0.5u 900u 0 0.5u
  linearize v(xdut.vcm) v(out)
  let w    = (time ge 400u) and (time lt 899.9u)
  let ph   = 2*pi*20k*time
  let vc   = v(xdut.vcm)
  let vo   = v(out)
  let rc   = 2*mean(w*vc*cos(ph))/mean(w)
  let rs   = 2*mean(w*vc*sin(ph))/mean(w)
  let oc   = 2*mean(w*vo*cos(ph))/mean(w)
  let os   = 2*mean(w*vo*sin(ph))/mean(w)
  let rip_mv = sqrt(rc^2 + rs^2)/1m
  let out_mv = sqrt(oc^2 + os^2)/1m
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
