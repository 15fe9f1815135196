shelfbiquad low-pass output noise, 10 Hz to 200 kHz
* ==========================================================================
* noise.sp                       low-pass output noise at the typical code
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

* input through the source's 10 kohm, output on its 50 fF load
vin    in_s  0   dc {vdd/2} ac 1
rin    in_s  in  10k
cout   out   vss 50f
vclk   clk   0   0

xdut   in out iref clk code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en dec vdd vss sbq_analog
xpins  code0 code1 code2 code3 code4 code5 half en_b1a en_b2b en_b3a cmp_en vdd vss bench_static_pins

.include benches/operating_point.inc

.control
* the last argument prints each noise source's integrated share, which post reads
noise v(out) vin dec 50 10 200k 1
setplot noise2
let vn = onoise_total*1e6
echo "vn_uvrms = $&vn"
print all > noise_summary.txt
.endc
.end
