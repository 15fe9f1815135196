* ==========================================================================
* sbq_vcm.spice                  VDD/2 reference, sbq_ota followers in parallel
* ==========================================================================
* The divider and the output are decoupled to both rails in equal halves,
* so a supply ramp carries both nodes to VDD/2 before the followers are
* biased. The followers then remove offset and load error: their DC output
* resistance, 2 n UT over the whole tail current, times the conveyors' DC
* return current sets VCM's error, and 1/gm beside the decoupling sets the
* ripple that the conveyors' leftover 20 kHz current leaves on VCM.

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

* ---- tail line: 7 PB units, 175 nA into a tail replica ----------------
xpb1  nb    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb2  nb    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb3  nb    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb4  nb    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb5  nb    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb6  nb    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb7  nb    PB    VDD   VDD   sg13_lv_pmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb   nb    nb    nbm   VSS   sg13_lv_nmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb2  nbm   nb    nbs   VSS   sg13_lv_nmos  w=2u    l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnbs  nbs   VDD   VSS   VSS   sg13_lv_nmos  w=1u    l=1u    as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- followers: 4 x sbq_ota at 175 nA, unused OUTN to VSS --------------
xbuf1 ref   VCM   VCM   VSS   nb    VDD   VSS   VDD   VSS   sbq_ota
xbuf2 ref   VCM   VCM   VSS   nb    VDD   VSS   VDD   VSS   sbq_ota
xbuf3 ref   VCM   VCM   VSS   nb    VDD   VSS   VDD   VSS   sbq_ota
xbuf4 ref   VCM   VCM   VSS   nb    VDD   VSS   VDD   VSS   sbq_ota

* ---- decoupling, 10 x 20 pF -------------------------------------------------
* The conveyors' X currents and their Z copies lag each other by about two
* degrees, which leaves about 2 nA of 20 kHz current on VCM in every mode. 20
* kHz lies above the followers' 10 to 18 kHz unity-gain frequency, so the
* capacitance sets VCM's impedance there: 120 pF left 0.105 to 0.116 mV of
* ripple on the drawn conveyor (row 0.1 mV), 200 pF about 35 kohm.
xcd1  VCM   VDD   cap_cmim      w=115.4u l=115.4u
xcd2  VCM   VDD   cap_cmim      w=115.4u l=115.4u
xcd3  VCM   VDD   cap_cmim      w=115.4u l=115.4u
xcd4  VCM   VDD   cap_cmim      w=115.4u l=115.4u
xcd5  VCM   VDD   cap_cmim      w=115.4u l=115.4u
xcd6  VCM   VSS   cap_cmim      w=115.4u l=115.4u
xcd7  VCM   VSS   cap_cmim      w=115.4u l=115.4u
xcd8  VCM   VSS   cap_cmim      w=115.4u l=115.4u
xcd9  VCM   VSS   cap_cmim      w=115.4u l=115.4u
xcd10 VCM   VSS   cap_cmim      w=115.4u l=115.4u

* ---- wire loads ------------------------------------------------------------
xcwr  ref   VSS   cparasitic    c=10f
xcwn  nb    VSS   cparasitic    c=10f
xcwv  VCM   VSS   cparasitic    c=20f

.ends sbq_vcm
