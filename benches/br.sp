shelfbiquad band-reject at the typical calibrated code
* ==========================================================================
* br.sp                          notch depth and place at the typical code
* ==========================================================================
.include cells/sbq_conveyor.spice
.include cells/sbq_biquad.spice
.include cells/sbq_comparator.spice
.include cells/sbq_analog.spice
.include benches/static_pins.inc
.include benches/typical_code.inc

.param code = typical_code
.param half = 1
.param b1a  = 1
.param b2b  = 0
.param b3a  = 1
.param cmp  = 0

* supplies and reference
vdd    vdd   0   {vdd}
vss    vss   0   0
iref   iref  0   100n

* input through the source's 10 kohm, output on its 50 fF load
vin    in_s  0   dc {vdd/2} ac 1
rin    in_s  in  10k
cout   out   vss 50f
vclk   clk   0   0

xdut   in out iref clk code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en dec vdd vss sbq_analog
xpins  code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en vdd vss bench_static_pins

.include benches/operating_point.inc

.control
save v(out) v(xdut.vcm) v(xdut.xbq.v1) v(xdut.xbq.v2) v(vdd) i(vdd)
* Operating point: Newton from the nodeset found none at ss_cold (gmin and
* source stepping failed; design notes, 2.8), while the filter reaches its
* working point from power-up. Where Newton, gmin and source stepping fail,
* the operating point is the end of a 400 us transient (steps of 0.1 us)
* that starts with every node at zero and the sources at their values, a
* supply step (ngspice's optran). At tt that transient alone gives the
* figures of Newton's operating point to four digits; alone it stopped with
* "timestep too small" in LP at ff_cold, where Newton converges. (optran's
* own supply ramp stopped at ss_cold with nan node voltages.)
optran 1 1 1 0.1u 400u 0
op
let vcm_err_mv = (v(xdut.vcm) - v(vdd)/2)/1m
let v1_err_mv  = (v(xdut.xbq.v1) - v(xdut.vcm))/1m
let v2_err_mv  = (v(xdut.xbq.v2) - v(xdut.vcm))/1m
let out_err_mv = (v(out) - v(xdut.vcm))/1m
let idd_ua     = -i(vdd)/1u
echo "vcm_err_mv = $&vcm_err_mv"
echo "v1_err_mv = $&v1_err_mv"
echo "v2_err_mv = $&v2_err_mv"
echo "out_err_mv = $&out_err_mv"
echo "idd_ua = $&idd_ua"
ac dec 1000 1k 100k
wrdata br_br.dat re(v(out)) im(v(out))
alterparam b1a = 0
reset
* reset restores ngspice's default operating-point steps
optran 1 1 1 0.1u 400u 0
* fp is fitted from fp/4 to 4 fp, after a first fit over the whole sweep.
* The sweep stops at 125 kHz (fp up to 31 kHz): above it the response, under
* -30 dB, turns its phase through feedthrough and VCM's rising impedance
* beyond its loop's crossover, and a first fit over a sweep to 2 MHz found
* no pole pair at tt (200 kHz: none at ss_hot and ff_hot).
ac dec 50 500 125k
wrdata br_lp.dat re(v(out)) im(v(out))
.endc
.end
