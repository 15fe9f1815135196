* ==========================================================================
* sbq_latch.spice                double-tail dynamic latch, outputs reset low
* ==========================================================================

.subckt sbq_latch INP INN CLK OUTP OUTN VDD VSS

* strobe inverter for the second tail
xic_n  clkb CLK  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xic_p  clkb CLK  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* first stage: input pair, 2 um2 for about 2.5 mV sigma
xm1    fn   INP  t1   VSS  sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
xm2    fp   INN  t1   VSS  sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
xmt1   t1   CLK  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* first stage: precharge of the integrating nodes
xm3    fn   CLK  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xm4    fp   CLK  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* second stage: tail
xmt2   t2   clkb VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* second stage: output reset and release, driven by the integrating nodes
xm5    OUTP fn   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xm6    OUTN fp   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* second stage: cross-coupled inverters
xm7    OUTP OUTN VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xm8    OUTN OUTP VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xm9    OUTP OUTN t2   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xm10   OUTN OUTP t2   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* wire loads
xcwfn  fn   VSS  cparasitic c=1f
xcwfp  fp   VSS  cparasitic c=1f
xcwop  OUTP VSS  cparasitic c=1f
xcwon  OUTN VSS  cparasitic c=1f

.ends sbq_latch
