* ==========================================================================
* sbq_vcm.spice                  VDD/2 reference with sbq_ota follower
* ==========================================================================
* The divider and the output are decoupled to both rails in equal halves,
* so a supply ramp carries both nodes to VDD/2 before the follower is
* biased. The follower then only removes offset and load error.

.subckt sbq_vcm VCM PB VDD VSS

* ---- divider, 2 x 15 Mohm: 40 nA at 1.2 V ----------------------------------
* Segments of one size for ratio matching. The top half sits in an n-well at
* VDD, so each half's parasitic capacitance goes to its own rail and a supply
* ramp does not pull the tap low (43 mV with all wells at VSS).
xrt1  VDD   rt1   VDD   rhigh         w=0.5u l=1155u b=0
xrt2  rt1   rt2   VDD   rhigh         w=0.5u l=1155u b=0
xrt3  rt2   rt3   VDD   rhigh         w=0.5u l=1155u b=0
xrt4  rt3   ref   VDD   rhigh         w=0.5u l=1155u b=0
xrb1  ref   rb1   VSS   rhigh         w=0.5u l=1155u b=0
xrb2  rb1   rb2   VSS   rhigh         w=0.5u l=1155u b=0
xrb3  rb2   rb3   VSS   rhigh         w=0.5u l=1155u b=0
xrb4  rb3   VSS   VSS   rhigh         w=0.5u l=1155u b=0

* ---- divider filter, 7.5 Mohm || 5 pF: 4 kHz, 29 uVrms ---------------------
xcrt  ref   VDD   cap_cmim      w=40.8u l=40.8u
xcrb  ref   VSS   cap_cmim      w=40.8u l=40.8u

* ---- tail line: 1.5 PB units, 37.5 nA into the tail replica ----------------
xpb1  nb    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb2  nb    PB    VDD   VDD   sg13_lv_pmos  w=1u    l=8u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb   nb    nb    nbs   VSS   sg13_lv_nmos  w=1u    l=8u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbs  nbs   VDD   VSS   VSS   sg13_lv_nmos  w=1u    l=1u    as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- follower: gm 0.55 uS, 110 nA ------------------------------------------
* unused OUTN to VSS
xbuf  ref   VCM   VCM   VSS   nb    VDD   VSS   VDD   VSS   sbq_ota

* ---- decoupling, 2 x 10 pF: 400 kohm at 20 kHz, unity gain near 5 kHz ------
xcd1  VCM   VDD   cap_cmim      w=57.7u l=57.7u
xcd2  VCM   VDD   cap_cmim      w=57.7u l=57.7u
xcd3  VCM   VSS   cap_cmim      w=57.7u l=57.7u
xcd4  VCM   VSS   cap_cmim      w=57.7u l=57.7u

* ---- wire loads ------------------------------------------------------------
xcwr  ref   VSS   cparasitic    c=10f
xcwn  nb    VSS   cparasitic    c=5f

.ends sbq_vcm

