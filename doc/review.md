# shelfbiquad review table

The design review of the plan found nine faults, R1 to R9 (the table of "shelfbiquad: design
review of the plan"; the project's own account is "shelfbiquad design review of the plan",
section "First review"). Each row below names the bench figure or test that shows the fault
closed and its value today, met or not, or "not yet" where nothing shows it yet.

All values come from the schematic (transistors; no layout exists yet), in the `signoff run
signoff/shelfbiquad.toml` that `.ci/run` made on a clean clone on 2026-12-25. "All corners" means tt,
ss_cold, ss_hot, ff_cold and ff_hot of the limits file.

| id | fault | shown by | today | state |
|---|---|---|---|---|
| R1 | Z outputs of the wrong sign turn the CC2 loop positive | conveyor bench: iz1_ix and iz2_ix (rows conveyor_z1_gain, conveyor_z2_gain); cal bench from a supply ramp (row function_tt) | iz1_ix +0.9934 to +0.9955, iz2_ix -0.9953 to -0.9933, all corners; the whole circuit calibrates from the ramp at every corner and is released stable (tt fp 19.96 kHz). LP phase at DC: not yet printed | met |
| R2 | VCM carries the signal current | vcm bench ripple_mv in every mode | not yet: the vcm bench prints its loop margin and current only; the cal and br benches run with the transistor VCM | open (pending item vcm_ripple) |
| R3 | Output noise about 350 uVrms | noise bench: vn_uvrms at 27 and 70 C with each conveyor's and R_out's share (row noise) | 502.8 uVrms at 27 C, 435.5 at 70 C, against at most 200 | missed (pending row noise) |
| R4 | Lag outside the loop biases the calibration | cal bench fp_khz at every corner (rows fp_cal, function_tt); model sweep of C_OUT | fp 19.34 (ff_hot) to 20.08 kHz (ss_cold) at all corners, with the comparator and the 50 fF load; margin to 19 kHz 1.8% at ff_hot. Model sweep of C_OUT: not yet (no model) | met on the schematic; model not yet |
| R5 | The search truncates | logic bench: the held code equals the rounded ideal code of its comparator model (row logic_bench); cal bench code beside the model's | logic bench: 0 failed checks; the cal bench's code beside a model's: not yet (no model) | met in the logic; model not yet |
| R6 | Sample-switch charge on a floating node | comparator bench: resid_offset_mv and sign_ok at +-0.5% of fp, both ways (rows detector_offset, detector_sign) | residual 0.0084 to 0.097 mV (at most 0.2), sign right at all corners | met (nominal); under mismatch open, design note 5.7 |
| R7 | The search reads DEC at the wrong moment | logic bench with a comparator model whose DEC is valid only from the strobe to the next falling edge (row logic_bench); cal bench at ss_cold | logic bench: 0 failed checks; cal bench at ss_cold: calibrates to 20.08 kHz (code 29) in 21.7 cycles | met |
| R8 | No reset, no start with EN high, decision on C2's slew | Icarus reset test (row logic_reset); cal bench with EN high through the supply ramp; cal bench with EN late | unknown outputs after reset: 0; EN high through the ramp: calibrates at every corner, DONE 21.7 cycles after reset release (at most 32); EN late: not yet | met, EN-late case not yet |
| R9 | A gated tail leaks | conveyor bench off_iz_na (row conveyor_gated_off); cal bench mode_err_db at ff_hot | off current at most 0.0315 nA at ff_hot (at most 0.1); LP mode error at ff_hot 0.52 dB (the zero R9 feared would bend LP); worst mode HP, 1.65 dB at ff_hot (at most 1) | off current met; mode shape missed (pending row function) |
