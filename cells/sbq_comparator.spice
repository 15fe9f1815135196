* ==========================================================================
* sbq_comparator.spice           auto-zeroed detector, preamp and latch
* ==========================================================================
* Needs sbq_ota and sbq_latch.

* ---------------------------------------------------------------------------
* common-mode feedback of the preamp outputs
* ---------------------------------------------------------------------------
* VC is the control diode, VG the gates of the output sinks; they are one
* node in the comparator and split only to open the loop in a testbench.
.subckt sbq_comparator_cmfb OUTP OUTN VCM VC VG PB EN ENB VDD VSS

* tail line, one PB unit (25 nA)
xpb1  pb1  PB   VDD  VDD sg13_lv_pmos w=2u   l=8u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb1s nbc  ENB  pb1  VDD sg13_lv_pmos w=1u   l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbc  nbc  nbc  VSS  VSS sg13_lv_nmos w=1u   l=8u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbcc nbc  ENB  VSS  VSS sg13_lv_nmos w=0.3u l=1u    ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* sense pairs, 25 nA tails, weak inversion
xc1a  sx   OUTP tc1  VSS sg13_lv_nmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc1b  VDD  VCM  tc1  VSS sg13_lv_nmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2a  sx   OUTN tc2  VSS sg13_lv_nmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2b  VDD  VCM  tc2  VSS sg13_lv_nmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xct1  tc1  nbc  VSS  VSS sg13_lv_nmos w=1u   l=8u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xct2  tc2  nbc  VSS  VSS sg13_lv_nmos w=1u   l=8u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sensed current to the control diode; short L keeps these poles high
xpx   sx   sx   VDD  VDD sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpy   VC   sx   VDD  VDD sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc   VC   VC   VSS  VSS sg13_lv_nmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xncc  VC   ENB  VSS  VSS sg13_lv_nmos w=0.3u l=1u    ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* output sinks, 25 nA each at balance
xsp   OUTP VG   VSS  VSS sg13_lv_nmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn   OUTN VG   VSS  VSS sg13_lv_nmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* fixed output sources, one PB unit each
xqp   qp   PB   VDD  VDD sg13_lv_pmos w=2u   l=8u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqps  OUTP ENB  qp   VDD sg13_lv_pmos w=1u   l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqn   qn   PB   VDD  VDD sg13_lv_pmos w=2u   l=8u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqns  OUTN ENB  qn   VDD sg13_lv_pmos w=1u   l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xcwsx sx   VSS  cparasitic c=2f
xcwvc VC   VSS  cparasitic c=2f

.ends sbq_comparator_cmfb

* ---------------------------------------------------------------------------
* comparator
* ---------------------------------------------------------------------------
.subckt sbq_comparator IN VCM CLK CMP_EN DEC PB VDD VSS

* ---- enable and gated clock ------------------------------------------------
* Logic runs at 20 kHz, so NMOS are long and narrow: the low-threshold NMOS
* leaks about 1 nA per square at VGS = 0, which the 10 nA off budget cannot pay.
xen_n  enb    CMP_EN VSS  VSS sg13_lv_nmos w=0.3u l=1u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xen_p  enb    CMP_EN VDD  VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xcg_n1 clkgb  CLK    cgs  VSS sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xcg_n2 cgs    CMP_EN VSS  VSS sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xcg_p1 clkgb  CLK    VDD  VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xcg_p2 clkgb  CMP_EN VDD  VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xck_n  clkg   clkgb  VSS  VSS sg13_lv_nmos w=0.3u l=1u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xck_p  clkg   clkgb  VDD  VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u

* ---- strobe delay after the rising edge ------------------------------------
* 6 nA (quarter unit) into 200 fF crosses mid-supply about 14 us after t2,
* long enough for the preamp to recover from the swing between t1 and t2
xd1i   d1i    PB     VDD  VDD sg13_lv_pmos w=0.5u l=8u   ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1s   nd1    clkgb  d1i  VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1r   nd1    clkgb  VSS  VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcd1   nd1    VSS    cap_cmim w=11.5u l=11.5u
* slow ramp: long devices limit the crowbar current
xd1a_n nd1b   nd1    VSS  VSS sg13_lv_nmos w=0.3u l=2u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd1a_p nd1b   nd1    VDD  VDD sg13_lv_pmos w=0.3u l=2u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd1b_n strobe nd1b   VSS  VSS sg13_lv_nmos w=0.3u l=1u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd1b_p strobe nd1b   VDD  VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u

* ---- release delay after the strobe ----------------------------------------
* 6 nA into 30 fF: about 3 us for the decision to settle in the SR latch
xd2i   d2i    PB     VDD  VDD sg13_lv_pmos w=0.5u l=8u   ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2s   nd2    nd1b   d2i  VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2r   nd2    nd1b   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcd2   nd2    VSS    cap_cmim w=4.5u l=4.5u
xd2a_n relb   nd2    VSS  VSS sg13_lv_nmos w=0.3u l=2u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd2a_p relb   nd2    VDD  VDD sg13_lv_pmos w=0.3u l=2u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd2b_n rel    relb   VSS  VSS sg13_lv_nmos w=0.3u l=1u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd2b_p rel    relb   VDD  VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u

* ---- switch phases ------------------------------------------------------------
* Both switch edges come two gates after clkgb, so t1 and t2 lag CLK alike.
* auto-zero closed on az: opens at t1, closes on rel after the decision
xaz_n1 az     clkgb  VSS  VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xaz_n2 az     relb   VSS  VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xaz_p1 az1    clkgb  VDD  VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaz_p2 az     relb   az1  VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xazb_n azb    az     VSS  VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xazb_p azb    az     VDD  VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
* sampling closed on smp: opens at t2, closes on rel
xsm_n1 smpb   clkgb  VSS  VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xsm_n2 smpb   rel    VSS  VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xsm_p1 sm1    clkgb  VDD  VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsm_p2 smpb   rel    sm1  VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsmp_n smp    smpb   VSS  VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xsmp_p smp    smpb   VDD  VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u

* ---- sample switches and coupling capacitors, both sides alike ----------------
* Cc sets the load on OUT (24 fF of the 30 fF allowed); near-minimum switches
* keep the charge they release small against Cc
* The VCM side samples through a replica of the filter output (R_out and the
* 50 fF load): with VCM's low impedance there instead, switch charge splits
* unlike IN's and left 1.7 mV of offset.
xrrep  VCM    rep    VSS  rhigh w=0.5u l=306u
xcrep  rep    VSS    cap_cmim w=5.77u l=5.77u
xss_pn IN     smp    ap   VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xss_pp IN     smpb   ap   VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xsd_pn ap     smpb   ap   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsd_pp ap     smp    ap   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xccp   ap     gp     cap_cmim w=4u l=4u
xss_nn rep    smp    an   VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xss_np rep    smpb   an   VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xsd_nn an     smpb   an   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsd_np an     smp    an   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xccn   an     gn     cap_cmim w=4u l=4u

* ---- auto-zero switches: each input to the output of opposite sign --------------
* T-switches: while the preamp output swings between t1 and t2 a single off
* switch leaked about 0.2 mV onto the floating input; the middle node is held
* at VCM, so the inner switch sees almost no drain-source voltage.
xaz_pn gp     az     mp   VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xaz_pp gp     azb    mp   VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xao_pn mp     az     outn VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xao_pp mp     azb    outn VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xam_pn mp     azb    VCM  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xam_pp mp     az     VCM  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xad_pn gp     azb    gp   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xad_pp gp     az     gp   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xaz_nn gn     az     mn   VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xaz_np gn     azb    mn   VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xao_nn mn     az     outp VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xao_np mn     azb    outp VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xam_nn mn     azb    VCM  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xam_np mn     az     VCM  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xad_nn gn     azb    gn   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xad_np gn     az     gn   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* ---- preamp: 200 nA tail (eight PB units) into a tail replica ---------------------
xpt1   pt1    PB     VDD  VDD sg13_lv_pmos w=2u   l=8u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpt2   pt2    PB     VDD  VDD sg13_lv_pmos w=2u   l=8u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpt3   pt3    PB     VDD  VDD sg13_lv_pmos w=2u   l=8u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpt4   pt4    PB     VDD  VDD sg13_lv_pmos w=2u   l=8u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpt5   pt5    PB     VDD  VDD sg13_lv_pmos w=2u   l=8u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpt6   pt6    PB     VDD  VDD sg13_lv_pmos w=2u   l=8u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpt7   pt7    PB     VDD  VDD sg13_lv_pmos w=2u   l=8u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpt8   pt8    PB     VDD  VDD sg13_lv_pmos w=2u   l=8u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps1   nbo    enb    pt1  VDD sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps2   nbo    enb    pt2  VDD sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps3   nbo    enb    pt3  VDD sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps4   nbo    enb    pt4  VDD sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps5   nbo    enb    pt5  VDD sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps6   nbo    enb    pt6  VDD sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps7   nbo    enb    pt7  VDD sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps8   nbo    enb    pt8  VDD sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbo   nbo    nbo    nbos VSS sg13_lv_nmos w=1u   l=8u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbos  nbos   VDD    VSS  VSS sg13_lv_nmos w=1u   l=1u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnboc  nbo    enb    VSS  VSS sg13_lv_nmos w=0.3u l=1u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xpre   gp     gn     outp outn nbo CMP_EN enb VDD VSS sbq_ota
xcmfb  outp   outn   VCM  vc   vc  PB CMP_EN enb VDD VSS sbq_comparator_cmfb

* ---- latch and decision hold ---------------------------------------------------------
xlat   outp   outn   strobe lp ln VDD VSS sbq_latch
* NOR SR latch; enb clears it so DEC starts low
xq_n1  q      ln     VSS  VSS sg13_lv_nmos w=0.3u l=1u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xq_n2  q      qb     VSS  VSS sg13_lv_nmos w=0.3u l=1u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xq_n3  q      enb    VSS  VSS sg13_lv_nmos w=0.3u l=1u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xq_p1  q1     ln     VDD  VDD sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq_p2  q2     qb     q1   VDD sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq_p3  q      enb    q2   VDD sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqb_n1 qb     lp     VSS  VSS sg13_lv_nmos w=0.3u l=1u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xqb_n2 qb     q      VSS  VSS sg13_lv_nmos w=0.3u l=1u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xqb_p1 qb1    lp     VDD  VDD sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqb_p2 qb     q      qb1  VDD sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdo_n  DEC    qb     VSS  VSS sg13_lv_nmos w=0.3u l=1u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xdo_p  DEC    qb     VDD  VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u

* ---- wire loads -----------------------------------------------------------------
xcwin  IN     VSS    cparasitic c=2f
xcwrep rep    VSS    cparasitic c=2f
xcwap  ap     VSS    cparasitic c=1f
xcwan  an     VSS    cparasitic c=1f
xcwgp  gp     VSS    cparasitic c=1f
xcwgn  gn     VSS    cparasitic c=1f
xcwmp  mp     VSS    cparasitic c=1f
xcwmn  mn     VSS    cparasitic c=1f
xcwop  outp   VSS    cparasitic c=2f
xcwon  outn   VSS    cparasitic c=2f
xcwnb  nbo    VSS    cparasitic c=2f

.ends sbq_comparator
