shelfbiquad low-pass distortion, 30 mVpp at 5 kHz
* ==========================================================================
* thd.sp                         low-pass THD at the typical code
* ==========================================================================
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

* supplies and reference
vdd    vdd   0   {vdd}
vss    vss   0   0
iref   iref  0   100n

* 15 mV peak sine through the source's 10 kohm, output on its 50 fF load
vin    in_s  0   dc {vdd/2} sin({vdd/2} 15m 5k 0 0)
rin    in_s  in  10k
cout   out   vss 50f
vclk   clk   0   0

xdut   in out iref clk code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en dec vdd vss sbq_analog
xpins  code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en vdd vss bench_static_pins

.include benches/operating_point.inc

.control
save v(out)
* settle four periods, then eight whole periods for the spectrum
tran 0.2u 2.4m 0 0.2u
linearize v(out)
wrdata thd_out.dat v(out)
.endc
.end
