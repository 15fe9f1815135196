# shelfbiquad crossing runs

The five locked corners pair slow MOS with 1.08 V and fast MOS with 1.32 V, and move rhigh and
cmim in the same direction as the MOS. The specification's ranges (1.08 to 1.32 V, 0 to 70 C on
every process corner) allow other combinations. Each block's shortest bench was therefore run
once more, outside CI, at four crossings that the locked corners leave out. This document gives
each figure against the rows that its bench carries, met or missed, and what was found where a
block stopped working.

Every figure comes from ngspice through `signoff sim`. In section 3 the conveyor, loops, lag and
startup benches simulate the drawn conveyor's extraction (Magic, capacitance only), as the
sign-off configuration did at the time. In section 5, after the conveyor's node B network
changed, they simulate its schematic, as the configuration now does. Every other cell is its
schematic, with junction areas and estimated wire loads.

## 1. Crossings

The four crossings are defined as corners of the run configuration, as listed below.

| name | MOS | rhigh | cmim | supply | temperature | crosses |
| ---- | --- | ----- | ---- | ------ | ----------- | ------- |
| X1 (x1_ss_cold_hi) | ss | typical | typical | 1.32 V | 0 C | slow and cold at the high supply |
| X2 (x2_ff_hot_lo) | ff | typical | typical | 1.08 V | 70 C | fast and hot at the low supply |
| X3 (x3_ff_rcwcs) | ff | wcs | wcs | 1.2 V | 27 C | fast MOS against slow passives |
| X4 (x4_ss_rcbcs) | ss | bcs | bcs | 1.2 V | 27 C | slow MOS against fast passives |

X3 and X4 run at the nominal 1.2 V and 27 C, so that the skew of the MOS against rhigh and cmim
is the only change from tt. The supply and temperature extremes are already crossed in X1 and X2
and paired in the locked corners, and stacking them onto X3 and X4 would not show which of the
two moved a figure.

## 2. Runs

The crossing figures in section 3 are from one run on 2026-12-25 between 06:53 and 07:09 UTC,
on commit 77f13d1 with the working tree's uncommitted edits of that time (among them
cells/sbq_vcm.spice, cells/sbq_comparator.spice, benches/vcm.sp, benches/comparator.sp,
benches/loops.sp, benches/typical_code.inc with typical code 20, and the startup bench, which the
sign-off configuration does not list yet). No source file changed during that run. The
configuration then simulated the drawn conveyor's extraction. The two commands ran side by side,
each one bench at one corner at a time:

    scripts/crossings.sh lag ota dac vcm
    scripts/crossings.sh comparator loops conveyor startup

The script writes a configuration that includes signoff/shelfbiquad.toml and adds the four
corners (and a bench entry for a bench that the sign-off does not list), then runs
`signoff sim CONFIG BENCH --corner X -j 1 --out DIR` for each bench and crossing.

The column "locked corners" gives the least and the most value of the same figure at tt,
ss_cold, ss_hot, ff_cold and ff_hot, from `signoff sim` of the same benches through a
configuration with the same cells, benches and rows, on the same day between 06:11 and 07:13
UTC and in the same source state, except that the lag bench's locked runs used the sbq_vcm of
06:20 UTC (its crossing X1 gave the same figures with both). A locked corner that was not run in
that state is not counted, and the note under the table names it.

## 3. Results

The tables below give each figure at the four crossings against its row. A row is met or missed
as `signoff sim` judged it. Figures without a row are printed for comparison only.

**OTA (sbq_ota), ota bench.**

| figure | row | X1 | X2 | X3 | X4 | locked corners | crossings |
| ------ | --- | -- | -- | -- | -- | -------------- | --------- |
| cm_room_mv | ota_headroom, at least 50 mV | 250.0 | 97.00 | 208.0 | 169.0 | 56.00 (ss_hot) to 250.0 (ff_cold) | met |
| gm_us | - | 1.864 | 1.439 | 1.649 | 1.673 | 1.451 (ss_hot) to 1.824 (ff_cold) | no row |

**Conveyor (sbq_conveyor, extracted), conveyor bench.**

| figure | row | X1 | X2 | X3 | X4 | locked corners | crossings |
| ------ | --- | -- | -- | -- | -- | -------------- | --------- |
| x_pm_deg | x_loop, at least 60 deg | 85.55 | 86.00 | 86.09 | 85.34 | 84.96 (ff_cold) to 86.44 (ss_hot) | met |
| iz1_ix | conveyor_z1_gain, 0.97 to 1.03 | 0.9981 | 0.9972 | 0.9979 | 0.9977 | 0.9972 (ss_hot) to 0.9982 (ff_cold) | met |
| iz2_ix | conveyor_z2_gain, -1.03 to -0.97 | -0.9981 | -0.9972 | -0.9979 | -0.9977 | -0.9982 (ff_cold) to -0.9972 (ss_hot) | met |
| off_iz_na | conveyor_gated_off, at most 0.1 nA | 1.9e-05 | 0.0101 | 0.0014 | 4.8e-05 | 1.6e-05 (ss_cold) to 0.0102 (ff_hot) | met |
| lag_z1_deg | - | 7.595 | 9.295 | 8.610 | 7.907 | 7.018 (ff_cold) to 10.11 (ss_hot) | no row |

**Inner loops (conveyor extracted, detector CMFB, VCM follower), loops bench.**

| figure | row | X1 | X2 | X3 | X4 | locked corners | crossings |
| ------ | --- | -- | -- | -- | -- | -------------- | --------- |
| pm_min_deg | loops, at least 60 deg | 56.42 | 58.17 | 56.24 | 56.96 | 51.61 (ff_cold) to 60.80 (ss_cold) | missed at X1, X2, X3, X4 |
| pm_a_deg | - | 72.78 | 74.07 | 74.21 | 72.18 | 70.44 (ff_cold) to 75.87 (ss_hot) | no row |
| pm_a3_deg | - | 68.18 | 69.80 | 69.92 | 67.64 | 65.25 (ff_cold) to 72.15 (ss_hot) | no row |
| pm_b_deg | - | 64.55 | 73.40 | 73.50 | 62.50 | 69.71 (ff_cold) to 100.5 (ss_cold) | no row |
| pm_b3_deg | - | 67.14 | 68.89 | 68.89 | 66.72 | 64.22 (ff_cold) to 71.27 (ss_hot) | no row |
| pm_cm_deg | - | 60.81 | 58.17 | 56.24 | 58.14 | 51.61 (ff_cold) to 63.19 (ss_cold) | no row |
| pm_cm_hi_deg | - | 56.42 | 90.09 | 87.20 | 56.96 | 60.80 (ss_cold) to 91.61 (ss_hot) | no row |
| pm_vcm_deg | - | 92.36 | 82.83 | 98.57 | 77.87 | 81.50 (ff_cold) to 101.1 (ss_cold) | no row |

Locked corners not counted here: ff_hot.

**Trim DAC (sbq_dac), dac bench.**

| figure | row | X1 | X2 | X3 | X4 | locked corners | crossings |
| ------ | --- | -- | -- | -- | -- | -------------- | --------- |
| ratio_lo | dac_low, at most 0.6 | 0.5116 | 0.5230 | 0.5187 | 0.5104 | 0.5085 (ss_cold) to 0.5383 (ff_hot) | met |
| ratio_hi | dac_high, at least 1.7 | 1.853 | 1.862 | 1.867 | 1.847 | 1.840 (ss_cold) to 1.890 (ff_hot) | met |
| dnl_min_lsb | dac_monotonic, at least 0 LSB | 0.9814 | 0.9675 | 0.9839 | 0.9701 | 0.9235 (ff_hot) to 0.9836 (ff_cold) | met |

**VCM (sbq_vcm), vcm bench.**

| figure | row | X1 | X2 | X3 | X4 | locked corners | crossings |
| ------ | --- | -- | -- | -- | -- | -------------- | --------- |
| vcm_err_mv | - | -0.2368 | -0.1178 | -0.1393 | -0.2629 | -0.2900 (ss_cold) to -0.0970 (ff_hot) | no row |
| idd_ua | - | 1.647 | 1.683 | 1.687 | 1.631 | 1.538 (ss_cold) to 1.793 (ff_hot) | no row |
| pm_deg | - | 92.31 | 82.74 | 98.48 | 77.79 | 74.08 (ff_hot) to 101.1 (ss_cold) | no row |
| zout_kohm | - | 6.870 | 9.175 | 7.873 | 7.632 | 5.646 (ff_cold) to 11.22 (ss_hot) | no row |

**Detector (sbq_comparator with sbq_latch), comparator bench.**

| figure | row | X1 | X2 | X3 | X4 | locked corners | crossings |
| ------ | --- | -- | -- | -- | -- | -------------- | --------- |
| resid_offset_mv | detector_offset, at most 0.2 mV | no value | 0.0548 | 0.0481 | 0.0045 | 0.0089 (tt) to 0.0931 (ff_hot) | no value at X1 |
| sign_ok | detector_sign, at least 1 | no value | 1.000 | 1.000 | 1.000 | 1.000 (ff_cold) to 1.000 (tt) | no value at X1 |
| preamp_gain_db | detector_gain, at least 40 dB | no value | 43.57 | 45.42 | 43.71 | 42.86 (ss_hot) to 46.02 (ff_cold) | no value at X1 |
| idd_off_na | detector_off, at most 10 nA | no value | 5.930 | 2.498 | 0.2132 | 0.1181 (ss_cold) to 8.390 (ff_hot) | no value at X1 |
| cmfb_pm_deg | - | 73.38 | 74.02 | 72.84 | 73.70 | 70.13 (ff_cold) to 76.75 (ss_cold) | no row |

**Filter and the detector's lag replica (conveyors extracted), lag bench.**

| figure | row | X1 | X2 | X3 | X4 | locked corners | crossings |
| ------ | --- | -- | -- | -- | -- | -------------- | --------- |
| cal_bias_pct | cal_zero, -2 to 2% | -1.566 | no value | -0.6543 | -1.167 | -1.501 (ss_cold) to -0.9583 (tt) | no value at X2 |
| fp_khz | - | 22.02 | no value | 16.75 | 21.43 | 18.85 (tt) to 22.81 (ff_cold) | no row |
| qp | - | 0.7421 | no value | 0.6983 | 0.7506 | 0.7227 (tt) to 0.7319 (ff_cold) | no row |

Locked corners not counted here: ss_hot, ff_hot.

**Start-up of sbq_bias and sbq_vcm in the analog core (conveyors extracted), startup bench.**

| figure | row | X1 | X2 | X3 | X4 | locked corners | crossings |
| ------ | --- | -- | -- | -- | -- | -------------- | --------- |
| startup_us | - | 241.7 | 59.66 | 230.0 | 202.3 | 216.3 (tt) to 224.5 (ss_cold) | no row |

Locked corners not counted here: ss_hot, ff_cold, ff_hot.

## 4. What failed, and why

### 4.1 Detector transient stops at X1

At X1 the comparator bench's transient stops at 321 us with "timestep too small" (ngspice names
the bench's VCM node, fed through 10 kohm with 0.94 pF), so none of the four detector rows gets a
value and sign_ok prints 0. The same deck with a maximum step of 10 ns in its transient, and no
other change, was run at X1 through `signoff sim` from a scratch configuration on 2026-12-25 at
06:33 UTC. It ran to the end and met all four rows: residual offset 0.00074 mV, sign right,
preamp gain 45.5 dB, supply current with CMP_EN low 0.26 nA, CMFB margin 73.4 deg. The detector
works at X1. What fails is the bench's time-step control at slow MOS, 0 C and 1.32 V, and X1
should stay as a case of the comparator bench once the bench is mended.

### 4.2 The loops bench has no operating point at slow MOS below 70 C

At X1, X4 and ss_cold, and at slow MOS with 1.2 V and 27 C whatever rhigh and cmim do, ngspice's
DC operating point fails in the loops bench (gmin and source stepping both fail) and falls back
to a transient operating point. That point is a snapshot of a start-up still under way. At X1 it
leaves node B of the conveyor biased as CC1 (OTA4 on the NBA line) 151 mV under VCM on the
extracted conveyor, and 144 mV under on the schematic conveyor, where OTA4's pair carries 102.5
and 0.85 nA. No other device on B carries more than 0.01 nA, so the 103 nA that OTA4 feeds into
B is still charging its 1.0 pF. The loop gain V(B)/V(VCM) read as T = H/(1 - H) is then 2.5 at 1
kHz against 212 at tt, so the crossover falls to 5.2 kHz and pm_b_deg (64.5 deg) is no phase
margin. The same holds at ss_cold, where B sits 92
mV under VCM and pm_b_deg reads 100.5 deg at a 20 kHz crossover. These figures come from copies
of the loops bench that print the operating point, the loop gain and the device currents, run at
X1 and ss_cold between 06:42 and 06:52 UTC.

At X4 the fallback point happens to hold B 12 mV under VCM, the loop keeps its gain (192 at 1
kHz), and pm_b_deg is 62.5 deg, the least of that loop at any corner (the locked corners where the
operating point converges give 69.7 to 75.3 deg). With cmim at bcs alone the figure is the same,
62.5 deg. On that point node B's 1.0 pF MIM sets the loop's crossover, and a fast MIM with slow
MOS mirrors leaves the least margin, which is the pairing that the locked corners leave out. The
conveyor bench, which finds its operating point at every crossing, holds Ba within 0.3% of 1
there, so the conveyor itself settles. The loops bench needs a start such as the lag bench's (a
transient from zero) before its slow-MOS figures can be judged, and X4 and X1 should then stay as
loops cases. Commit f4d90fd gives the loops bench that start (section 5).

### 4.3 The detector's common-mode loop misses 60 deg at every corner

The loops bench reads the detector's CMFB on the detector itself, with the clock held low and
held high. That gives 56.2 to 60.8 deg at the crossings and 51.6 (ff_cold) to 60.8 deg (ss_cold)
at the locked corners, so the row loops misses at every crossing and at four locked corners for
this loop alone. No crossing is worse than ff_cold. The comparator bench, which opens the same
loop at the sink gates with the preamp in auto-zero, reads 72.8 to 74.0 deg at the crossings and
70.1 to 76.8 deg at the locked corners. The two methods disagree by about 15 deg. This is not a
crossing case.

### 4.4 The lag bench gives no figure at X2

At X2 the lag bench's post stops because the low-pass fit puts fp near 52 kHz, outside its sweep
("the sweep 2000-2e+05 Hz does not cover 1.309e+04-2.094e+05 Hz"). The LP response there lies 3.4
dB under unity at 2 kHz and flattens at about -35 dB above 100 kHz (phase -29 deg at 200 kHz). The
locked corner ss_hot, also at 1.08 V and 70 C, fails in the same way (fit near 53.5 kHz). A run of
X2 at 06:12 UTC, before the sbq_vcm edits made between 06:16 and 06:50, gave fp 15.33 kHz and
cal_bias_pct +0.94% (met). Its LP response had the same 3.4 dB at 2 kHz but fell to -43 dB at 200
kHz. Both runs use typical code 20 at 70 C. The common factor of the two failures is 1.08 V and
70 C with the reworked sbq_vcm, and the cause is not isolated yet. X2 should stay as a case of the
lag bench (row cal_zero).

### 4.5 Blocks that hold at every crossing

The OTA's common-mode room is least at X2 (97 mV, at least 50). A copy of the ota bench that
prints both sides shows that the room is lost on the upper side, on the OTAs of the larger lines,
at X2 and at ss_hot alike. The locked ss_hot, at 56 mV, stays the worst case, so hot at 1.08 V
sets this figure and slow MOS makes it worse. The conveyor's X loop, gains and gated leakage, the
DAC's range and steps, and the VCM and start-up figures all lie within or next to the range of
the locked corners.

## 5. Runs after the changes of 07:10 UTC

Commits f4d90fd and 6220cbb (07:10 UTC) put a series resistor in node B's network, took the
loops bench's operating point from a 200 us transient, and made the sign-off configuration
simulate the conveyor's schematic until it is redrawn. sbq_vcm changed again at 07:13 UTC, and
sbq_biquad, sbq_dac and the conveyor and dac benches at 07:17 UTC. The benches that hold these
cells were run again at the crossings with the same script from 07:16 UTC:

    scripts/crossings.sh lag
    scripts/crossings.sh vcm loops startup

Their figures are below, conveyor from its schematic. The lag run at X1 started before the
edits of 07:17 and the others after them. The table below gives their figures.

| bench | figure | row | X1 | X2 | X3 | X4 |
| ----- | ------ | --- | -- | -- | -- | -- |
| vcm | vcm_err_mv | - | 0.0045 | -0.1572 | -0.1308 | 0.0255 |
| vcm | idd_ua | - | 2.069 | 2.188 | 2.176 | 2.067 |
| vcm | zout_kohm | - | 90.71 | 106.9 | 93.47 | 101.4 |
| vcm | pm_deg | - | 87.66 | 87.87 | 87.89 | 87.57 |
| loops | pm_min_deg | loops, at least 60 deg | 56.77 | 57.12 | no value | no value |
| loops | pm_b_deg | - | 76.33 | 73.03 | no value | no value |
| loops | pm_b3_deg | - | 70.03 | 72.64 | no value | no value |
| loops | pm_cm_deg | - | 56.77 | 57.12 | no value | no value |
| loops | pm_vcm_deg | - | 87.71 | 87.93 | no value | no value |
| lag | cal_bias_pct | cal_zero, -2 to 2% | -0.8102 | -0.6781 | -0.6793 | -0.7763 |
| lag | fp_khz | - | 24.06 | 17.18 | 18.19 | 23.45 |
| lag | qp | - | 0.7507 | 0.6864 | 0.6923 | 0.7181 |

The loops bench now finds its operating point at X1 and X2, where node B's loop reads 76.3 and
73.0 deg and the detector's CMFB (56.8 and 57.1 deg) is again the only loop under 60 deg. At X3 and
X4 its 200 us transient start itself stops ("Transient op failed, timestep too small"; ngspice
then names the bench's reference node pbs), so the bench gives no figure at the two crossings
that skew the passives against the MOS. The cause is not isolated. The lag bench meets cal_zero
at all four crossings (-0.81 to -0.68%), X2 included, so the failure of section 4.4 did not recur
in this state. The VCM's output resistance rose from about 8 to about 100 kohm with the 07:13
edit of sbq_vcm.

The startup run of this set stopped before simulating: the sign-off configuration came to list a
startup bench while the run was under way, so the script's own entry for it became a second bench
of that name, which signoff refuses ("bench 'startup' needs a name of its own"). It was run
again on its own from 07:36 UTC (`scripts/crossings.sh startup`), with the configuration's own
startup bench and row (startup, at most 500 us). Every line settles within 1 mV in 165.7 us at
X1, 118.9 us at X2, 161.5 us at X3 and 142.7 us at X4 after the 1 us ramp, and at once after the
1 ms ramp, so the row is met at every crossing. VCM is the slowest line at each.

A complete table in one source state needs the script run again once the checkout settles.

## 6. Runs of the third cut

The block benches ran again at the four crossings on 2026-12-25 with the same script, on the
drawn conveyor's extraction and the other cells' schematics, each bench at one crossing at a
time, two streams side by side:

    CROSSINGS_OUT=build/crossings3/a scripts/crossings.sh ota conveyor dac      (13:30 to 13:40 UTC)
    CROSSINGS_OUT=build/crossings3/b scripts/crossings.sh vcm startup           (13:30 to 13:40 UTC)
    CROSSINGS_OUT=build/crossings3/c scripts/crossings.sh comparator            (from 14:15 UTC)
    CROSSINGS_OUT=build/crossings3/d scripts/crossings.sh loops lag             (14:15 to 14:40 UTC)

The first two streams ran on commit 5fc6f62 (sbq_ota's junction areas of design note 10.5), the
last two after commit e4ed35f (the comparator bench's trapezoidal integration, design note 10.10),
all with the typical code 20 that benches/typical_code.inc held until 14:46 UTC (it now holds 22,
from the cal bench on the drawn conveyor). The comparator stream also ran each crossing's ten
mismatch samples; it was stopped during X3 to free the machine for CI, so the comparator has no
figures at X3 and X4 in this pass.

| bench | figure | row | X1 | X2 | X3 | X4 |
| ----- | ------ | --- | -- | -- | -- | -- |
| ota | cm_room_mv (least line) | ota_headroom, at least 50 mV | 250 | 97 | 208 | 169 |
| conveyor | x_pm_deg | x_loop, at least 60 deg | 86.22 | 86.60 | 86.68 | 86.04 |
| conveyor | iz1_ix | conveyor_z1_gain, 0.97 to 1.03 | 0.9981 | 0.9972 | 0.9979 | 0.9977 |
| conveyor | off_iz_na | conveyor_gated_off, at most 0.1 nA | 1.9e-05 | 0.0101 | 0.0014 | 4.8e-05 |
| dac | ratio_lo | dac_low, at most 0.6 | 0.5115 | 0.5228 | 0.5186 | 0.5103 |
| dac | ratio_hi | dac_high, at least 1.7 | 1.852 | 1.861 | 1.866 | 1.846 |
| dac | dnl_min_lsb | dac_monotonic, at least 0 LSB | 0.981 | 0.968 | 0.984 | 0.969 |
| vcm | zout_dc_kohm | vcm_stiff, at most 125 kohm | 87.4 | 108.6 | 93.6 | 97.8 |
| vcm | pm_deg | vcm_loop, at least 60 deg | 89.5 | 89.6 | 89.6 | 89.5 |
| startup | startup_us | startup, at most 500 us | 210.1 | 149.2 | 154.0 | 175.8 |
| comparator | resid_offset_mv | detector_offset, at most 0.2 mV | 0.0397 | 0.0079 | not run | not run |
| comparator | sign_ok | detector_sign, at least 1 | 1 | 1 | not run | not run |
| comparator | preamp_gain_db | detector_gain, at least 40 dB | 47.64 | 44.32 | not run | not run |
| comparator | idd_off_na | detector_off, at most 10 nA | 0.36 | 6.04 | not run | not run |
| comparator | strobe_margin_us | strobe_margin, at least 3 us | 7.15 | 15.20 | not run | not run |
| loops | pm_min_deg | loops, at least 60 deg | no value | 67.95 | 68.72 | no value |
| lag | cal_bias_pct | cal_zero, -2 to 2% | -1.31 | -0.79 | -1.05 | -1.04 |
| lag | fp_khz | - | 23.21 | 16.66 | 17.67 | 22.66 |

Every row with a value is met at every crossing. The loops bench still finds no operating point
at X1 and X4 (slow MOS): its transient start stops with "timestep too small" (section 4.2), so the
least loop margin at slow MOS below 70 C is not shown there. Under mismatch at X1, 5 of 10
comparator samples stopped at switch edges, and at X2 the residual offset reached 0.264 mV and the
sign was wrong in 7 of 10 samples, as at tt (signoff/pending, the detector's mismatch rows). The
crossing cases are not rows of the sign-off yet.

## 7. Runs of the fourth cut

The loops, lag and comparator benches ran again at the four crossings on 2026-12-25, on the
drawn conveyor's extraction and the other cells' schematics, one bench at one crossing at a time:

    CROSSINGS_OUT=build/crossings4/e scripts/crossings.sh loops lag      (20:26 to 20:50 UTC)
    signoff sim build/crossings4/e/crossings.toml comparator --corner X --samples 0 -j 1
        --out build/crossings4/c/comparator.X                            (X1 to X4 side by side, from 20:36 UTC)
    signoff sim build/crossings4/e/crossings.toml loops --corner X -j 2   (X1 to X4 again, from 20:41 UTC)

The lag and comparator runs used commit 1d6cc8a: C1/C2 of design note 11.1, the lag replica at 14
um square (11.7), the detector of 11.6 with the comparator bench's 4 ns step, and the typical code
22. The first loops pass on that commit ran at X1 to X3 but stopped at X4, where the bench's
transient start stopped at the reference sink's diode node once the detector had changed. The loops
bench then got rshunt = 1e12, as the comparator, lag and br benches have it (commit bf64ba5),
and its figures below are from the second pass, on that bench at all four crossings. The
comparator ran without its mismatch samples (--samples 0), which the crossing script does not
skip.

| bench | figure | row | X1 | X2 | X3 | X4 |
| ----- | ------ | --- | -- | -- | -- | -- |
| loops | pm_min_deg | loops, at least 60 deg | 66.79 | 67.93 | 68.63 | 63.51 |
| lag | cal_bias_pct | cal_zero, -2 to 2% | -0.07 | +0.39 | +0.11 | +0.20 |
| lag | fp_khz at code 22 | - | 23.97 | 17.27 | 18.31 | 23.39 |
| comparator | resid_offset_mv | detector_offset, at most 0.2 mV | 0.053 | 0.0074 | 0.109 | no value |
| comparator | sign_ok | detector_sign, at least 1 | 1 | 1 | 1 | no value |
| comparator | preamp_gain_db | detector_gain, at least 40 dB | 47.04 | 43.01 | 44.93 | no value |
| comparator | idd_off_na | detector_off, at most 10 nA | 0.37 | 6.04 | 2.63 | no value |
| comparator | strobe_margin_us | strobe_margin, at least 3 us | 12.32 | 18.02 | 16.85 | no value |

The loops bench now finds its operating point at X1 and X4 (section 4.2), with its least margin
63.5 deg at X4 (pm_b3_deg, node B of CC3's biasing), and every loop row is met at every
crossing. At X4 the comparator bench stopped at 475.0 us ("timestep too small" at the bench's
node vcm, a t1 edge), the same kind of stop that design notes 11.5 to 11.7 describe at the locked
corners, so the detector has no figure there. That case is listed in signoff/pending under
crossings, not a row. The other benches of the earlier passes were not rerun on this cut. The ota,
conveyor, dac and vcm benches include neither sbq_biquad nor the detector, the only cells that
changed. The start-up bench includes both, so its crossing figures of section 6 are from the
third cut's capacitors and detector.

The start-up bench ran again at the four crossings on 2026-12-25 from 23:22 to 23:26 UTC, on
commit eb1f58a (the cells of the fourth cut: C1/C2 of design note 11.1, the lag replica at 14 um
square and the detector of 11.6), with the drawn conveyor's extraction and the other cells'
schematics:

    CROSSINGS_OUT=build/crossings5 scripts/crossings.sh startup

| bench | figure | row | X1 | X2 | X3 | X4 |
| ----- | ------ | --- | -- | -- | -- | -- |
| startup | startup_us | startup, at most 500 us | 215.66 | 154.99 | 178.96 | 180.07 |
| startup | startup_vcm_1u_us (1 us ramp, VCM) | - | 215.66 | 154.99 | 178.96 | 180.07 |
| startup | startup_i2a_1u_us (1 us ramp, DAC output) | - | 32.67 | 30.98 | 29.96 | 33.25 |

VCM is the last node to settle at every crossing, and with the 1 ms ramp every node has settled
within 1 mV of its final value by the end of the ramp (0 us after it). The start-up row is met
at all four crossings on this cut.

The comparator bench changed after those runs: VCM now comes from sbq_vcm, as the IP feeds its
detector, and the bench integrates with the sign-off's gear rule in place of trapezoidal
integration (design notes, section 12.5). It ran again at the four crossings on 2026-12-26 from
00:51 UTC, one run at each crossing side by side, without its mismatch samples:

    signoff sim build/crossings5c/crossings.toml comparator --corner X --samples 0 -j 1
        --out build/crossings5c/comparator.X

| bench | figure | row | X1 | X2 | X3 | X4 |
| ----- | ------ | --- | -- | -- | -- | -- |
| comparator | resid_offset_mv | detector_offset, at most 0.2 mV | 0.053 | 0.0076 | 0.109 | 0.0357 |
| comparator | sign_ok | detector_sign, at least 1 | 0 (missed) | 1 | 1 | 1 |
| comparator | preamp_gain_db | detector_gain, at least 40 dB | 47.05 | 43.02 | 44.93 | 45.47 |
| comparator | idd_off_na | detector_off, at most 10 nA | 0.37 | 6.04 | 2.63 | 0.31 |
| comparator | strobe_margin_us | strobe_margin, at least 3 us | 12.32 | 18.02 | 16.84 | 14.25 |

The bench now runs at X4. At X1 (slow MOS at 0 C and 1.32 V) the sign row is missed: in the
third of the four sign cycles the preamp's output was -59 mV at its strobe and DEC read high,
the latch deciding against the preamp as in the mismatch samples of design note 12.5 (the slow
strobe edge lets the latch's second stage decide). The earlier pass with trapezoidal
integration read the sign right at X1. The miss is listed in signoff/pending under crossings.
