* ==========================================================================
* static_pins.inc                bench drivers of sbq_analog's logic pins
* ==========================================================================
* Each logic pin is driven by an sg13g2 buffer, as the calibration logic drives it
* in sbq_top. Levels follow the global parameters code, half, b1a, b2b, b3a, cmp,
* so alterparam and reset change them within one run.

.subckt bench_static_pins CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF EN_B1A EN_B2B EN_B3A CMP_EN VDD VSS
vc0    c0    VSS {vdd*(floor(code/1)  - 2*floor(code/2))}
vc1    c1    VSS {vdd*(floor(code/2)  - 2*floor(code/4))}
vc2    c2    VSS {vdd*(floor(code/4)  - 2*floor(code/8))}
vc3    c3    VSS {vdd*(floor(code/8)  - 2*floor(code/16))}
vc4    c4    VSS {vdd*(floor(code/16) - 2*floor(code/32))}
vc5    c5    VSS {vdd*(floor(code/32) - 2*floor(code/64))}
vh     h     VSS {vdd*half}
va     a     VSS {vdd*b1a}
vb     b     VSS {vdd*b2b}
vd     d     VSS {vdd*b3a}
vk     k     VSS {vdd*cmp}
xb0    CODE0  c0 VDD VSS sg13g2_buf_1
xb1    CODE1  c1 VDD VSS sg13g2_buf_1
xb2    CODE2  c2 VDD VSS sg13g2_buf_1
xb3    CODE3  c3 VDD VSS sg13g2_buf_1
xb4    CODE4  c4 VDD VSS sg13g2_buf_1
xb5    CODE5  c5 VDD VSS sg13g2_buf_1
xbh    HALF   h  VDD VSS sg13g2_buf_1
xba    EN_B1A a  VDD VSS sg13g2_buf_1
xbb    EN_B2B b  VDD VSS sg13g2_buf_1
xbd    EN_B3A d  VDD VSS sg13g2_buf_1
xbk    CMP_EN k  VDD VSS sg13g2_buf_1
.ends bench_static_pins
