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

* Compensation of the diode loops OTA2-A and OTA4-B: bare, their crossover
* (gm/C, 4-15 MHz) sits on the OTA mirror poles (18-46 deg). The caps bring it
* to 1-4 MHz, >= 65 deg at every corner. CA returns to Y1, an AC ground for the
* loop: the current it feeds forward cancels the lag it would add from Y1 to A.
* CC1's Y2 input, inside the filter loop, keeps that lag; C2/C1 absorbs it.

* A: 123 fF, sized for CC3's 240 nA chain; over-damped on the 50 nA lines
xca   A    Y1   cap_cmim w=9u l=9u
* B: 55 fF, every B on the 50 nA line; about 1 deg lag at 20 kHz
xcb   B    VSS  cap_cmim w=6u l=6u

* wire loads
xcwa  A    VSS  cparasitic c=10f
xcwb  B    VSS  cparasitic c=10f

.ends sbq_conveyor
