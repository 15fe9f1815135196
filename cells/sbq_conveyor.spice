* ==========================================================================
* sbq_conveyor.spice             controlled-gain CCDDCC of six sbq_ota
* ==========================================================================
* Terminal currents are positive into the conveyor: V(X) = V(A) + RX I(X),
* I(Z1) = +Ba I(X), I(Z2) = -Bb I(X); Z1C and Z2C carry the opposite copies.
* RX = 1/gm3 (tail on NBX), Ba = I6/I4, Bb = I5/I4.

.subckt sbq_conveyor Y1 Y2 X Z1 Z1C Z2 Z2C VCM NBC NBX NB4 NB5 NB6 EN5 EN5B EN6 EN6B VDD VSS

* Y1 - Y2 copied to A, tanh of 1 and 2 cancel
x1    Y1   Y2   A    VSS  NBC  VDD  VSS  VDD VSS sbq_ota
x2    VCM  A    A    VSS  NBC  VDD  VSS  VDD VSS sbq_ota

* X follower, RX = 1/gm3; OUTN hands +I(X) to B
x3    A    X    X    B    NBX  VDD  VSS  VDD VSS sbq_ota

* B = VCM + I(X)/gm4
x4    VCM  B    B    VSS  NB4  VDD  VSS  VDD VSS sbq_ota

* gated outputs; OTA6 takes B on INN and OTA5 on INP, the other way round
* the CC2 loop of the biquad turns positive
x6    VCM  B    Z1   Z1C  NB6  EN6  EN6B VDD VSS sbq_ota
x5    B    VCM  Z2   Z2C  NB5  EN5  EN5B VDD VSS sbq_ota

* wire loads
xcwa  A    VSS  cparasitic c=10f
xcwb  B    VSS  cparasitic c=10f

.ends sbq_conveyor
