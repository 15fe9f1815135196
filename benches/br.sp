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
save v(out)
ac dec 1000 1k 100k
wrdata br_br.dat re(v(out)) im(v(out))
alterparam b1a = 0
reset
ac dec 50 200 2meg
wrdata br_lp.dat re(v(out)) im(v(out))
.endc
.end
