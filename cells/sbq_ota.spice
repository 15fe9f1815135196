* ==========================================================================
* sbq_ota.spice                  subthreshold symmetrical OTA, outputs of both signs
* ==========================================================================
* OUTP = +gm (INP - INN), OUTN = -gm (INP - INN), currents into the nodes.
* gm = Itail / (2 n UT); every output branch carries Itail/2.

.subckt sbq_ota INP INN OUTP OUTN NB EN ENB VDD VSS

* input pair, W/L = 4, 16 um2: weak inversion up to 120 nA a side, flicker
* of the pair under a tenth of the output noise
xm1   d1   INP  tail VSS sg13_lv_nmos w=8u   l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2   d2   INN  tail VSS sg13_lv_nmos w=8u   l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* tail and enable switch. The tail is a stack of two w=2u l=8u (16 um of
* length, beyond one device's model range): 32 um2 keeps the ratio of two
* tails, which sets Ba and Bb, to about 1% sigma.
xmt   tail NB   tm   VSS sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2  tm   NB   ts   VSS sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms   ts   EN   VSS  VSS sg13_lv_nmos w=1u   l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Mirrors and diode loads carry 89% of the first cut's noise, so they run
* at an inversion coefficient of about 4 to 8 (PMOS) and 2 (NMOS), where their
* white noise falls under the pair's, with 6 um2 of gate each for flicker and
* matching. Their poles sit near 0.4 MHz (PMOS) and 1 MHz (NMOS) at 50 nA a
* branch: the conveyor's nodes A and B carry the capacitors that keep its
* loops stable with them.

* PMOS diode loads, W/L = 0.06
xpd1  d1   d1   VDD  VDD sg13_lv_pmos w=0.6u l=10u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xpd2  d2   d2   VDD  VDD sg13_lv_pmos w=0.6u l=10u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u

* PMOS mirrors 1:1
xp1a  OUTP d1   VDD  VDD sg13_lv_pmos w=0.6u l=10u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xp1b  n1c  d1   VDD  VDD sg13_lv_pmos w=0.6u l=10u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xp2a  OUTN d2   VDD  VDD sg13_lv_pmos w=0.6u l=10u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xp2b  n2c  d2   VDD  VDD sg13_lv_pmos w=0.6u l=10u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u

* NMOS cascode mirrors 1:1, W/L = 0.06 for the mirror devices. The stacked
* diodes put n1c and n2c near VCM, so the PMOS feeding them sees the drain voltage of the output mirror; a plain
* mirror there left a systematic offset of 6 nA (20% of a branch).
xn1d  n1   n1   s1d  VSS sg13_lv_nmos w=0.6u l=10u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xn1c  n1c  n1c  n1   VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1d  s1d  EN   VSS  VSS sg13_lv_nmos w=2u   l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1o  m1   n1   s1o  VSS sg13_lv_nmos w=0.6u l=10u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xn1k  OUTN n1c  m1   VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1o  s1o  EN   VSS  VSS sg13_lv_nmos w=2u   l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2d  n2   n2   s2d  VSS sg13_lv_nmos w=0.6u l=10u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xn2c  n2c  n2c  n2   VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2d  s2d  EN   VSS  VSS sg13_lv_nmos w=2u   l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2o  m2   n2   s2o  VSS sg13_lv_nmos w=0.6u l=10u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xn2k  OUTP n2c  m2   VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2o  s2o  EN   VSS  VSS sg13_lv_nmos w=2u   l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* off state: PMOS mirror gates clamped to VDD
xc1   d1   EN   VDD  VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc2   d2   EN   VDD  VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Off state: the NMOS output sources are pulled up towards VDD. A low-threshold
* NMOS stack with both gates at 0 V still leaks about 1 nA at ff_hot; a source
* above the output reverses the mirror device and cuts that to picoamperes.
xl1   VDD  ENB  s1o  VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl2   VDD  ENB  s2o  VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* No wire loads here: the drawn conveyor's extraction carries them.

.ends sbq_ota
