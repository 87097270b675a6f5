# Review table

The project's own review table: each finding of the plan's design review
(R1 to R7 in the shared design-review.md) and each case of the second review
(issue 4, cases C1 to C3), with the bench or test that shows it and its status.
"Figures" name the sign-off run that made them (schematic, ngspice); see the
README's results table for the values of the last run.

| finding | what | shown by | status |
|---|---|---|---|
| R1 | the search strobed before the open-loop OTA settled | `ota.tau1_us` at every corner (Miller node lb, Cc open, 63 % of a 0.3 mV input step); `offset.vos_after_uv` over 10 seeds at tt and ss_cold; `regulate` over 10 seeds at tt; W = 8 in rtl/arostat_ctrl.sv | built; plain mirror load, cascoded stage 2, Cc opened on both plates. Sign-off run of 2026-12-25 (schematic): ota.tau1_us 4.3 to 7.0 us over the four corners (project row ota_tau1, at most 12 us; window 80 us); vos_after_uv at most 72 uV over 10 seeds at tt and 10 at ss_cold; regulate at most 0.073 mV over 10 seeds at tt. The model's share (tau1 in the model) is not built yet (pending: model) |
| R2 | the search truncated; the step grows with temperature | half cell in cells/trimdac.spice (th: la side in the search, lb side in run); `offset.vos_after_uv` over 10 seeds at tt and ss_cold; `trim.lsb_uv` at every corner | built. Same run: trim.lsb_uv 138 (ss_cold), 175 (tt), 211 (ff_hot) and 218 uV (ss_hot), so half a step is at most 88 uV at tt and ss_cold (project row trim_lsb); vos_after_uv at most 72 uV. The model's sweep is not built yet (pending: model, calsweep) |
| R3 | the OTA gain budget at ss_hot equalled its limit | `ota.gain_db` at every corner (row ota_gain at ss_hot) | built. Same run: ota.gain_db 103.8 (ss_hot), 105.0 (ff_hot), 105.7 (tt) and 106.2 dB (ss_cold) (project row ota_gain_budget, at least 86 dB; locked row ota_gain at ss_hot, at least 80 dB) |
| R4 | power-up in either supply order left wrong states | circuit provisions built: vdddet plus 13 safe-state pulls in cells/arostat.spice (shifters safe without vddd), cells/vddgood.spice (vdd_ok, trip with hysteresis), the controller's safe state while vdd_ok is low, controller outputs through the kit's sg13g2_buf_1 on vddd | the `powerup` bench comes with the corners (pending: powerup) |
| R5 | a shorted sensor drew tens of mA | circuit provision built: the current limit in cells/follower.spice (1:20000 sense device, 125 nA reference, clamp) | the `short` bench comes with the corners (pending: short) |
| R6 | the block diagram contradicted the text | cells/arostat.spice: vref drives inp directly; tg_tie joins inn to vref; tg_run joins sense to inn; read against the README's diagram | built: the netlist's XCORE, XTIE and XRUN lines match the diagram |
| R7 | the plan's numbers gave ~40 deg at 100 MOhm | `loop.pm_deg` at 1 k, 100 k and 10 MOhm at every corner and at 100 MOhm at tt (stretch) | built. Same run: loop.pm_deg 89.2 to 98.4 deg at 1 k, 100 k and 10 MOhm over the four corners, 73.9 deg at 100 MOhm at tt; OTA unity-gain frequency 2.1 to 3.4 kHz (project row ota_crossover) |
| C1 | one row held on the extracted core where three rows need it | rows settled error, OTA gain and phase margin on the extracted core | not built yet: no layout (pending: core, C1) |
| C2 | vdd_ok with no trip level let a slow ramp calibrate too early | cells/vddgood.spice: rises only above a trip (aimed at 2.75 V rising, 2.6 V falling at tt; to stay between the lowest supply where calibration works and 3.0 V at every corner) | trip built: tests/cases/tb_vddgood.sp (run by make test) reads 2.752 to 2.753 V rising and 2.599 V falling at tt, ss_hot, ss_cold and ff_hot, and ok low while vdd is under 2.45 V on a 1 ms ramp. Not yet shown: the lowest supply where calibration works at each corner, and the slow-ramp `powerup` bench with a 0.5 mV settled-error limit (pending: powerup_bench, C2) |
| C3 | the held trim correction drifts with temperature | a seeded bench that holds the 27 C code through ovr at -40 and 85 C, limit 0.5 mV | still open, and shown: a hand run (`signoff sim` of a scratch deck holding code 187, the 27 C code of mismatch sample 1 at tt, raw offset +9.0 mV, schematic) gave 0.011 mV at 27 C, 1.81 mV at -40 C and 1.77 mV at 85 C against 0.5 mV. The trim current and the pair's tail both come from the fixed bias, so the correction grows as absolute temperature while the pair's threshold offset does not. The seeded bench and the fix (a PTAT tail with a constant trim current, or a raw-offset budget) are pending (C3) |
