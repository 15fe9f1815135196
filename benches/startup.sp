shelfbiquad start-up of the bias lines and VCM from a supply ramp
* ==========================================================================
* startup.sp                     settling of VCM and the tail lines at power-up
* ==========================================================================
* The analog core at the typical code in LP, powered from zero by a linear
* supply ramp of 1 us and of 1 ms. For each ramp and each line the bench
* prints the time, from the end of the ramp, after which the line stays
* within 1 mV of its final value:
*   VCM (sbq_vcm), NBA and NBK (sbq_bias), the follower's own tail line and
*   I2A (sbq_dac, the CC1 chain's Ibias2 line).
* startup_us is the worst of them. Each run lasts 1.5 ms after the ramp; the
* final value is the last point, and a line that still moves by more than
* 0.1 mV over the last 200 us is an error, not a figure.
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
.param tr   = 1u

* supply ramp from zero; the reference current and the input's mid-supply
* level come up with it, as the chip's supply brings up its reference
vdd    vdd   0   PWL(0 0 {tr} {vdd})
vss    vss   0   0

* reference: a 100 nA NMOS sink mirror, cascoded, with its 10 kohm of source resistance,
* as a reference cell drives IREF. A bare current source pulls IREF below
* ground while the PMOS diode bank is still off, and the run stopped on it
* (timestep too small at IREF, ff_cold); the mirror leaves the triode region
* only when IREF can carry the current, as a real sink does.
* The output is cascoded so that its drain sits at the diode's voltage: a
* plain 1:1 mirror gave 119 to 136 nA into the IREF bank (drain at 0.66 to
* 1.04 V against the diode's 0.15 to 0.26 V).
iset   0     rd    PWL(0 0 {tr} 100n)
iset2  0     rc    PWL(0 0 {tr} 100n)
xmr1   rd    rd    vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2   irefm rd    vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr4   rc    rc    rcm vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr5   rcm   rcm   vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr3   irefo rc    irefm vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
rref   iref  irefo 10k
xcpin  iref  vss   cparasitic c=100f

* input through the source's 10 kohm at mid-supply, output on its 50 fF load
vin    in_s  0   PWL(0 0 {tr} {vdd/2})
rin    in_s  in  10k
cout   out   vss 50f
vclk   clk   0   0

xdut   in out iref clk code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en dec vdd vss sbq_analog
xpins  code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en vdd vss bench_static_pins

.control
save v(xdut.vcm) v(xdut.nba) v(xdut.nbk) v(xdut.xvcm.nb) v(xdut.i2a) v(out)
let worst = 0
foreach ramp 1u 1m
  alterparam tr = $ramp
  reset
  let tr = $ramp
  let tstop = tr + 1.5m
  * from zero, as the supply is: no operating point first
  tran 0.5u $&tstop 0 2u uic
  let n = length(time) - 1
  * a run that stopped short gives no final value
  if time[n] lt tstop - 1n
    echo "error: the $ramp ramp run stopped before its end"
    quit 1
  end
  let tlate = tstop - 200u
  let y_vcm = v(xdut.vcm)
  let y_nba = v(xdut.nba)
  let y_nbk = v(xdut.nbk)
  let y_nbv = v(xdut.xvcm.nb)
  let y_i2a = v(xdut.i2a)
  foreach line vcm nba nbk nbv i2a
    let y = y_$line
    let yend = y[n]
    * still moving at the end: the run is too short to give a final value
    let late = time ge tlate
    if vecmax(late*abs(y - yend)) gt 0.1m
      echo "error: $line still moves at the end of the $ramp ramp"
      quit 1
    end
    let above = abs(y - yend) gt 1m
    let tlast = vecmax(time*above)
    let ts_us = (tlast - tr)/1u
    if ts_us lt 0
      let ts_us = 0
    end
    if ts_us gt worst
      let worst = ts_us
    end
    echo "startup_{$line}_{$ramp}_us = $&ts_us"
  end
end
echo "startup_us = $&worst"
.endc
.end
