* ==========================================================================
* sbq_ota.spice                  subthreshold symmetrical OTA, outputs of both signs
* ==========================================================================
* OUTP = +gm (INP - INN), OUTN = -gm (INP - INN), currents into the nodes.
* gm = Itail / (2 n UT); every output branch carries Itail/2.

.subckt sbq_ota INP INN OUTP OUTN NB EN ENB VDD VSS

* input pair, W/L = 4: weak inversion up to 120 nA a side
xm1   d1   INP  tail VSS sg13_lv_nmos w=4u   l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2   d2   INN  tail VSS sg13_lv_nmos w=4u   l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail and enable switch
xmt   tail NB   ts   VSS sg13_lv_nmos w=1u   l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms   ts   EN   VSS  VSS sg13_lv_nmos w=1u   l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Mirrors are kept small (1 um2 gates): at 25-30 nA a branch their poles sit
* near 2-5 MHz, which holds the conveyor's excess phase at 20 kHz to about
* 1 degree. Larger, quieter mirrors halve the flicker noise but put the poles
* below 1 MHz and lift Qp and the mode-shape error past their limits.

* PMOS diode loads
xpd1  d1   d1   VDD  VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd2  d2   d2   VDD  VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS mirrors 1:1
xp1a  OUTP d1   VDD  VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1b  n1c  d1   VDD  VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2a  OUTN d2   VDD  VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b  n2c  d2   VDD  VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NMOS cascode mirrors 1:1. The stacked diodes put n1c and n2c near VCM, so
* the PMOS feeding them sees the drain voltage of the output mirror; a plain
* mirror there left a systematic offset of 6 nA (20% of a branch).
xn1d  n1   n1   s1d  VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1c  n1c  n1c  n1   VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1d  s1d  EN   VSS  VSS sg13_lv_nmos w=2u   l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1o  m1   n1   s1o  VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1k  OUTN n1c  m1   VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1o  s1o  EN   VSS  VSS sg13_lv_nmos w=2u   l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2d  n2   n2   s2d  VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2c  n2c  n2c  n2   VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2d  s2d  EN   VSS  VSS sg13_lv_nmos w=2u   l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2o  m2   n2   s2o  VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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

* wire loads
xcw1  d1   VSS  cparasitic c=2f
xcw2  d2   VSS  cparasitic c=2f
xcwt  tail VSS  cparasitic c=2f

.ends sbq_ota
