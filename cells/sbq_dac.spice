* ==========================================================================
* sbq_dac.spice                  6-bit steered mirror DAC for Ibias2
* ==========================================================================
* I2A and I2B give (24 + code + HALF/2) x 1.25 nA with 100 nA into IREF, and
* I2C twice that (CC3's OTA3 runs at twice Ibias2).
* The bit sources are PB mirror units scaled to w=2u l=20u (10 nA, the
* 100 nA/sq of the IREF bank). Small bits are series stacks of that unit and
* large bits parallel units, so every matched device has one geometry.
* A source is never switched off. It is steered to the sum node or dumped
* to VSS by an NMOS and a PMOS on the same code line, so no inverter is needed.

.subckt sbq_dac PB C0 C1 C2 C3 C4 C5 HALF I2A I2B I2C VDD VSS

* ---- offset, 24 LSB --------------------------------------------------------
xmo1  to    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo2  to    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo3  to    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
* always-on switch, so the offset sees the bit sources' drain voltage
xso   to    VDD   sum   VSS   sg13_lv_nmos  w=1u    l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- bit 0, 1 LSB: stack of 8 units ----------------------------------------
* Steering switches of small gate area: an on switch of 0.3 um2 passes
* 0.5 nA of gate current into the sum node at ff_hot, 0.4 LSB.
xm0a  s0a   PB    VDD   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm0b  s0b   PB    s0a   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm0c  s0c   PB    s0b   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm0d  s0d   PB    s0c   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm0e  s0e   PB    s0d   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm0f  s0f   PB    s0e   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm0g  s0g   PB    s0f   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm0h  t0    PB    s0g   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs0   t0    C0    sum   VSS   sg13_lv_nmos  w=0.15u l=0.2u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
xd0   VSS   C0    t0    VDD   sg13_lv_pmos  w=0.15u l=0.2u  as=0.05p ad=0.05p ps=0.98u pd=0.98u

* ---- bit 1, 2 LSB: stack of 4 ----------------------------------------------
xm1a  s1a   PB    VDD   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1b  s1b   PB    s1a   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1c  s1c   PB    s1b   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1d  t1    PB    s1c   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1   t1    C1    sum   VSS   sg13_lv_nmos  w=0.15u l=0.2u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
xd1   VSS   C1    t1    VDD   sg13_lv_pmos  w=0.15u l=0.2u  as=0.05p ad=0.05p ps=0.98u pd=0.98u

* ---- bit 2, 4 LSB: stack of 2 ----------------------------------------------
xm2a  s2a   PB    VDD   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2b  t2    PB    s2a   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2   t2    C2    sum   VSS   sg13_lv_nmos  w=0.15u l=0.2u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
xd2   VSS   C2    t2    VDD   sg13_lv_pmos  w=0.15u l=0.2u  as=0.05p ad=0.05p ps=0.98u pd=0.98u

* ---- bit 3, 8 LSB: one unit ------------------------------------------------
xm3a  t3    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3   t3    C3    sum   VSS   sg13_lv_nmos  w=0.15u l=0.2u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
xd3   VSS   C3    t3    VDD   sg13_lv_pmos  w=0.15u l=0.2u  as=0.05p ad=0.05p ps=0.98u pd=0.98u

* ---- bit 4, 16 LSB: 2 units ------------------------------------------------
* Wider switches from here on, l=0.5u: the sum node sits near 0.55 V at
* ss_cold, and a body-biased minimum-length switch starves the bit.
xm4a  t4    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4b  t4    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs4   t4    C4    sum   VSS   sg13_lv_nmos  w=0.5u  l=0.5u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd4   VSS   C4    t4    VDD   sg13_lv_pmos  w=0.15u l=0.2u  as=0.05p ad=0.05p ps=0.98u pd=0.98u

* ---- bit 5, 32 LSB: 4 units ------------------------------------------------
xm5a  t5    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5b  t5    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5c  t5    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5d  t5    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=20u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs5   t5    C5    sum   VSS   sg13_lv_nmos  w=1u    l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd5   VSS   C5    t5    VDD   sg13_lv_pmos  w=0.15u l=0.2u  as=0.05p ad=0.05p ps=0.98u pd=0.98u

* ---- half LSB, on at hold: stack of 8 at half width ------------------------
xmha  sha   PB    VDD   VDD   sg13_lv_pmos  w=1u    l=20u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhb  shb   PB    sha   VDD   sg13_lv_pmos  w=1u    l=20u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhc  shc   PB    shb   VDD   sg13_lv_pmos  w=1u    l=20u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhd  shd   PB    shc   VDD   sg13_lv_pmos  w=1u    l=20u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhe  she   PB    shd   VDD   sg13_lv_pmos  w=1u    l=20u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhf  shf   PB    she   VDD   sg13_lv_pmos  w=1u    l=20u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhg  shg   PB    shf   VDD   sg13_lv_pmos  w=1u    l=20u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhh  th    PB    shg   VDD   sg13_lv_pmos  w=1u    l=20u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsh   th    HALF  sum   VSS   sg13_lv_nmos  w=0.15u l=0.2u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
xdh   VSS   HALF  th    VDD   sg13_lv_pmos  w=0.15u l=0.2u  as=0.05p ad=0.05p ps=0.98u pd=0.98u

* ---- sum: cascoded NMOS mirror, 300 nA/sq at code 0 ------------------------
* The cascode holds the copy's drain at the diode's voltage. Without it the
* halo-implanted lv NMOS gains 14 to 24 % from 0.7 V more drain bias, even
* at l=20u. The diode's density keeps it saturated at ff_hot, code 0.
xnd1  sd    sd    VSS   VSS   sg13_lv_nmos  w=1u    l=20u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd2  sd    sd    VSS   VSS   sg13_lv_nmos  w=1u    l=20u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc1  cm    sd    VSS   VSS   sg13_lv_nmos  w=1u    l=20u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc2  cm    sd    VSS   VSS   sg13_lv_nmos  w=1u    l=20u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnk1  sum   sum   sd    VSS   sg13_lv_nmos  w=4u    l=1u    as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnk2  pg    sum   cm    VSS   sg13_lv_nmos  w=4u    l=1u    as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- output mirror: 4 units a leg (8 for I2C), 64 um2 for 1 % output match --
xpd1  pg    pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd2  pg    pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd3  pg    pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd4  pg    pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa1  I2A   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa2  I2A   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa3  I2A   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa4  I2A   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb1  I2B   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb2  I2B   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb3  I2B   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb4  I2B   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc1  I2C   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc2  I2C   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc3  I2C   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc4  I2C   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc5  I2C   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc6  I2C   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc7  I2C   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc8  I2C   pg    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- wire loads ------------------------------------------------------------
xcpb  PB    VDD   cparasitic    c=20f
xcsm  sum   VSS   cparasitic    c=10f
xcpg  pg    VDD   cparasitic    c=15f

.ends sbq_dac

