* ==========================================================================
* mode_steps.inc                 mode pins stepping through the five modes
* ==========================================================================
* Each logic pin of sbq_analog is driven by an sg13g2 buffer, as the
* calibration logic drives it in sbq_top. The buffers' inputs rise with the
* supply over tr (the logic's outputs come up with it), then the mode pins
* [EN_B1A EN_B2B EN_B3A] step with 1 ns edges at tm1 to tm4 through
* 001 LP, 100 HP, 010 iBP, 101 BR, 111 AP. CODE, HALF and CMP_EN hold the
* global parameters code, half and cmp.

.subckt bench_mode_steps CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF EN_B1A EN_B2B EN_B3A CMP_EN VDD VSS
+ tr=1u tm1=1 tm2=2 tm3=3 tm4=4 te=1n
vc0    c0    VSS PWL(0 0 {tr} {vdd*(floor(code/1)  - 2*floor(code/2))})
vc1    c1    VSS PWL(0 0 {tr} {vdd*(floor(code/2)  - 2*floor(code/4))})
vc2    c2    VSS PWL(0 0 {tr} {vdd*(floor(code/4)  - 2*floor(code/8))})
vc3    c3    VSS PWL(0 0 {tr} {vdd*(floor(code/8)  - 2*floor(code/16))})
vc4    c4    VSS PWL(0 0 {tr} {vdd*(floor(code/16) - 2*floor(code/32))})
vc5    c5    VSS PWL(0 0 {tr} {vdd*(floor(code/32) - 2*floor(code/64))})
vh     h     VSS PWL(0 0 {tr} {vdd*half})
vk     k     VSS PWL(0 0 {tr} {vdd*cmp})
* EN_B1A 0 1 0 1 1
va     a     VSS PWL(0 0 {tm1} 0 {tm1+te} {vdd} {tm2} {vdd} {tm2+te} 0 {tm3} 0 {tm3+te} {vdd})
* EN_B2B 0 0 1 0 1
vb     b     VSS PWL(0 0 {tm2} 0 {tm2+te} {vdd} {tm3} {vdd} {tm3+te} 0 {tm4} 0 {tm4+te} {vdd})
* EN_B3A 1 0 0 1 1
vd     d     VSS PWL(0 0 {tr} {vdd} {tm1} {vdd} {tm1+te} 0 {tm3} 0 {tm3+te} {vdd})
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
.ends bench_mode_steps
