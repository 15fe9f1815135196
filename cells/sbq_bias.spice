* ==========================================================================
* sbq_bias.spice                 IREF diode bank and conveyor tail lines
* ==========================================================================
* PMOS unit w=2u l=8u carries 25 nA; a w=4.8u l=8u device is a scaled unit of
* 60 nA. Each NMOS line is a tail replica (two w=2u l=8u in series over its enable switch held
* on) and carries exactly the current of one tail on it.

.subckt sbq_bias IREF NBA NBK VDD VSS

* IREF diode bank, 100 nA in four units
xpr1  IREF IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpr2  IREF IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpr3  IREF IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpr4  IREF IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* NBA, 50 nA: CC1 and CC2 chains, OTAs 4, 5, 6 of every conveyor
xpa1  NBA  IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpa2  NBA  IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpa3  NBA  IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpa4  NBA  IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xna   NBA  NBA  ma  VSS sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xna2  ma   NBA  sa  VSS sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xsa   sa   VDD  VSS VSS sg13_lv_nmos w=1u   l=1u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* NBK, 200 nA: CC3 chain and CC3's OTAs 4 and 5, eight units
xpk1  NBK  IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpk2  NBK  IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpk3  NBK  IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpk4  NBK  IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpk5  NBK  IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpk6  NBK  IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpk7  NBK  IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpk8  NBK  IREF VDD VDD sg13_lv_pmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xnk   NBK  NBK  mk  VSS sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xnk2  mk   NBK  sk  VSS sg13_lv_nmos w=2u   l=8u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xsk   sk   VDD  VSS VSS sg13_lv_nmos w=1u   l=1u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* wire loads, lines run to all three conveyors
xcwr  IREF VSS  cparasitic c=20f
xcwa  NBA  VSS  cparasitic c=50f
xcwk  NBK  VSS  cparasitic c=20f

.ends sbq_bias
