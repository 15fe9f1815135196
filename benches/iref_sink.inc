* ==========================================================================
* iref_sink.inc                  the user's 100 nA reference sink on IREF
* ==========================================================================
* A cascoded NMOS sink mirror with 10 kohm of source resistance and 100 fF of
* pin load, as a reference cell drives IREF; the same circuit as the start-up
* bench's. The set current ramps with the supply over tr, as the chip's own
* reference comes up with it. A bare current source pulls IREF below ground
* while the PMOS diode bank is still off, and leaves no operating point at
* ff_cold; the mirror carries only what IREF can take, as a real sink does.
* The cascode holds the output drain near the diode's voltage: a plain 1:1
* mirror gave 119 to 136 nA into the IREF bank. i0 is the set current at time
* zero: a bench that takes an operating point sets it to 100n (no ramp).
.subckt bench_iref_sink IREF VSS tr=1u i0=0
iset   0     rd    PWL(0 {i0} {tr} 100n)
iset2  0     rc    PWL(0 {i0} {tr} 100n)
xmr1   rd    rd    VSS   VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2   irefm rd    VSS   VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr4   rc    rc    rcm   VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr5   rcm   rcm   VSS   VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr3   irefo rc    irefm VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
rref   IREF  irefo 10k
xcpin  IREF  VSS   cparasitic c=100f
.ends bench_iref_sink
