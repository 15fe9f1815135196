* ==========================================================================
* sbq_lagrep.spice               replica of the low-pass output's lag, ahead of the detector
* ==========================================================================
* The calibration holds the code at which OUT in iBP is in antiphase with IN.
* The low-pass response, on which fp is defined, passes one conveyor more
* than iBP (CC3, outside the filter loop), and that conveyor lags about
* 5 degrees at 20 kHz, mostly from its node B pole gm4/CB (design notes,
* section 2). Uncorrected, the calibration's zero lies that lag over 2 Qp
* above fp: +2.7% at tt (lag bench, code 22). This cell lags OUT by the same physics
* before the detector samples it: a unity follower of sbq_ota on CC3's B
* line (NBK) with a MIM load, so its pole gm/C tracks gm4/CB over process,
* supply and temperature, and the detector's zero falls back near fp.
* It runs only while the detector does (EN = CMP_EN).

.subckt sbq_lagrep IN OUT NB EN VDD VSS

* enable complement, minimum logic devices as in the detector
xen_n  enb   EN    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xen_p  enb   EN    VDD  VDD  sg13_lv_pmos w=0.6u  l=0.5u  ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u

* unity follower: OUTP on INN; the unused OUTN goes to VSS
xf     IN    f     f     VSS  NB   EN    enb   VDD VSS sbq_ota

* pole gm/CR. The detector's zero in the running circuit lies below the AC
* one of the lag bench, which sees the detector as it samples (CLK low). While
* the detector auto-zeroes, its 300 fF coupling capacitor hangs on this cell's
* output with its other plate held at the preamp's virtual ground; from t1 to
* t2 it is in series with the floating gate (about 65 fF). Through xrs and
* the follower's 1/gm the sample at t1 thus lags more than the one at t2:
* 0.40 mV below the lagged copy of OUT at tt, 1.4 deg at t1, 0.7 deg of mean
* lag, about half a code; OUT's own lag under the 15 mV excitation adds 0.56
* deg over AC at tt (code 22; at 3 mV it meets AC). With 21 x 21 um (0.66 pF)
* the search held fp 2.7 to 4.7% high at every corner. 7.5 x 7.5 um left room
* for both lags (fp 20.26 kHz at tt) but stopped the calibration transient at
* ss_cold at a clock edge; 14 x 14 um (0.29 pF) leaves room for about half
* (design notes, section 11).
xcr    f     VSS   cap_cmim w=14u l=14u

* The detector samples its VCM side through a replica of R_out and the 50 fF
* load; this side gets the same source network, so switch charge splits alike.
xrs    f     OUT   VSS  rhigh w=0.5u l=153u
xcs    OUT   VSS   cap_cmim w=5.77u l=5.77u

.ends sbq_lagrep
