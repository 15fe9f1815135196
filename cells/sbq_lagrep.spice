* ==========================================================================
* sbq_lagrep.spice               replica of the low-pass output's lag, ahead of the detector
* ==========================================================================
* The calibration holds the code at which OUT in iBP is in antiphase with IN.
* The low-pass response, on which fp is defined, passes one conveyor more
* than iBP (CC3, outside the filter loop), and that conveyor lags about
* 5 degrees at 20 kHz, mostly from its node B pole gm4/CB (design notes,
* section 2). Uncorrected, the calibration's zero lies that lag over 2 Qp
* above fp: +6.8% at tt (lag bench). This cell lags OUT by the same physics
* before the detector samples it: a unity follower of sbq_ota on CC3's B
* line (NBK) with a MIM load, so its pole gm/C tracks gm4/CB over process,
* supply and temperature, and the detector's zero falls back onto fp.
* It runs only while the detector does (EN = CMP_EN).

.subckt sbq_lagrep IN OUT NB EN VDD VSS

* enable complement, minimum logic devices as in the detector
xen_n  enb   EN    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xen_p  enb   EN    VDD  VDD  sg13_lv_pmos w=0.6u  l=0.5u  ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u

* unity follower: OUTP on INN; the unused OUTN goes to VSS
xf     IN    f     f     VSS  NB   EN    enb   VDD VSS sbq_ota

* pole gm/CR: CR sized on the lag bench so that the detector's zero meets fp at tt
xcr    f     VSS   cap_cmim w=21u l=21u

* The detector samples its VCM side through a replica of R_out and the 50 fF
* load; this side gets the same source network, so switch charge splits alike.
xrs    f     OUT   VSS  rhigh w=0.5u l=153u
xcs    OUT   VSS   cap_cmim w=5.77u l=5.77u

.ends sbq_lagrep
