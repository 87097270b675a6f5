Design review table
===================

Each fault found in the architecture of arostat, with its severity, the fix or the
reason for none, and the bench, test or run that covers it. Figures are from
the schematic unless they say extracted core; the README's results table
gives the last sign-off run's values, all on the extracted core. "Pending" means the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The search strobed before the open-loop OTA settled, so bits after a
       sign change were decided on the last trial's excursion.
     - Serious
     - Plain mirror load, cascoded stage 2 (its Cgd kept off lb), Cc opened
       on both plates; W = 8 clocks a bit. tau1 is 9.8 to 10.5 us at every
       corner, against 12 us.
     - Row ota_tau1 at every corner; offset over 10 seeds at tt and ss_cold;
       regulate over 10 seeds; the real-number model, which settles the
       Miller node with tau1 for W clocks before each strobe (rows
       model_agreement, model_sweep_over_limit and model_sweep_worst at tt,
       ss_hot and ss_cold; the logic bench around the model).
   * - R2
     - The search truncated, and the step grew with temperature, so the
       residual passed 150 uV.
     - Serious
     - Half cell on the search side, flipped at restore (rounding search).
       The step is now a ratio of resistors times vref, nearly the same at
       every corner (E1). The model runs the same rounding search through
       the RTL over 2,000 offsets at tt, ss_hot and ss_cold.
     - Row trim_lsb at every corner; residual_offset over 10 seeds at tt and
       ss_cold; meas_search and meas_span test decks; rows
       model_sweep_over_limit and model_sweep_worst (the model's sweep); the
       logic bench's rounding cases.
   * - R3
     - The OTA's gain budget at ss_hot equalled its limit.
     - Moderate
     - A1 near 60 with A2 well above 330: about 107 dB at every corner.
     - Rows ota_gain (ss_hot) and ota_gain_budget (every corner).
   * - R4
     - Power-up in either supply order left wrong states (fol_on with tie,
       a search against a dead comparator).
     - Serious
     - Shifters forced safe while vddd is absent (vdddet), vdd_ok into the
       controller, controller outputs through sg13g2_buf_1 on vddd.
     - Bench powerup (vddd 1 ms late, vdd 1 ms late), rows at every corner.
   * - R5
     - A shorted sensor drew tens of mA and was released into 2 to 3 V.
     - Serious
     - 1:N current limit in the follower, held at 1.85 to 2.74 mA. For about
       0.2 us at the onset of a hard short the follower still passes 16.8 to
       21.4 mA; three attempts at a faster path are in design note 26
       (pending).
     - Bench short at 1 kOhm: rows on the held current, ripple, release
       peak and settled error (met); the onset peak row is pending.
   * - R6
     - The block diagram drew vref into inn and tg_tie into inp.
     - Minor
     - Redrawn; cells/arostat.spice wires vref to inp, tg_tie from vref to
       inn, tg_run from sense to inn.
     - The netlist read against the README's diagram.
   * - R7
     - The first budget gave about 40 degrees at 100 MOhm.
     - Moderate
     - Follower pole counted with gm + gmb, crossover at 3 kHz at tt.
     - Row phase_margin at every corner, stretch row at 100 MOhm.
   * - C1
     - Settled error, gain and phase margin were held only on the
       schematic, where the trim array's wiring is an estimate.
     - Serious
     - The core is drawn (layout/core.tcl): common-centroid pair, loads
       and DAC bits with dummies, LVS-clean against the schematic, and
       every bench simulates its C-only extraction. lb's wiring is 36 fF;
       tau1 9.3 to 10.1 us at the corners, 11.5 us at ff with wcs
       passives (design notes 37 and 38, matching as drawn).
     - signoff/arostat_core.toml (DRC, LVS, core_gain on the extracted
       core); every row of signoff/arostat.toml on the extracted core; the
       layout fault core_la_lb_swapped; make rules (LU.b and wide-metal
       spacing).
   * - C2
     - vdd_ok had no trip level, so a slow vdd ramp could calibrate too
       early and hold a wrong code with done high.
     - Serious
     - vddgood trips at about 2.75 V rising, 2.60 V falling. Calibration at
       a held vdd matches the normal run down to 1.8 V at tt, ss_hot and
       ff_hot and 2.0 V at ss_cold (present circuit, design note 27).
     - Bench powerup, slow ramp (3 ms to 3.0 V) with the settled-error row;
       bench vddgood for the trips.
   * - C3
     - The held correction grew as absolute temperature while the offset
       did not: 1.8 mV off at -40 and 85 C after calibration at 27 C.
     - Serious
     - Constant-gm tail (tailgen); the trim current as vref / R_t (E1).
     - Bench drift, rows drift_cold and drift_hot over 10 seeds at tt.
   * - D1
     - With Gm set by a resistor, the slow corners take the largest step.
     - Moderate
     - Span aimed at 19.5 mV at tt; since the step became a ratio of
       resistors (E1) it is nearly the same at every corner.
     - Rows trim_lsb, trim_span_lo_budget, trim_span_hi_budget at every
       corner, trim_lsb_spread over 10 seeds. The ss-with-bcs-passives
       crossing is a scratch run outside CI (span at least 18.59 mV, step
       146.4 uV; not yet a row, pending).
   * - D2
     - A PTAT tail against a fixed stage 2 made the systematic offset drift.
     - Serious
     - Stage 2 from tailgen, its input device a copy by count of the
       degenerated load, plus the DAC's common current.
     - Bench drift on the nominal seed and 10 seeds.
   * - D3
     - Copies of the trim current between unlike geometries moved I_lsb with
       temperature.
     - Serious
     - Fixed with E1. The first reference of identical units (a stack of
       input units into a diode of DAC units) settled in milliseconds at
       power-up and was set aside (design note 32); the compact diode that
       replaced it kept the drift, which the drift bench's seeds could not
       show, since their raw offsets are small. Offsets planted at the OTA's
       input showed it (E1).
     - Rows drift_*_planted (planted offsets of -10 to +10 mV) and the six
       drift rows over 10 seeds at tt.
   * - D4
     - The budgets did not close across a temperature swing: calibration at
       one end and running at the other.
     - Serious
     - Drift budgeted at 0.25 mV both ways, met: -40 C code at 85 C 0.217 mV,
       85 C code at -40 C 0.241 mV, worst of 10 seeds (sign-off run on a
       clean clone, schematic).
     - Rows drift_up and drift_down over 10 seeds at tt.
   * - E1
     - The held code drifted in proportion to its correction: with 5 and
       10 mV planted at the OTA's input, the code found at one end of the
       temperature range and held at the other was 0.53 and 1.12 mV off
       (scratch copy of the drift bench, extracted core, tt).
     - Serious
     - I_lsb = vref / (1024 R_t): 256 of the DAC's sub-units carry vref /
       R_t, held there by an amplifier that moves the DAC's own gate line, and
       R_t is tailgen's resistor mix, so the step is a ratio of resistors
       times vref (design note 49).
     - Rows drift_cold_planted to drift_vhi_planted at planted offsets of
       -10, -5, 0, +5 and +10 mV (drift bench, tt); the six drift rows over
       10 seeds.
   * - E4
     - The step followed R over process, and its spread over seeds passed
       the span and step budgets at the corner ends (span 16.0 mV at ff_hot,
       step 208 uV and 5.3 % sigma at ss_cold).
     - Moderate
     - The step as a ratio of resistors (E1); tailgen's NMOS mirror in
       strong inversion and its K pair four times larger, which took most of
       the spread (design note 52).
     - Rows trim_span_lo_mc, trim_span_hi_mc, trim_lsb_mc and
       trim_lsb_spread over 10 seeds at tt, ss_cold and ff_hot; trim_lsb and
       the span budgets at every corner.
   * - F1
     - A last diode of DAC units fed at I_lsb settles too slowly for the
       first search after power-up.
     - Serious
     - No diode: the reference sub-units sit on the DAC's gate line and the
       amplifier drives the line with 2 uA; each DAC unit is a stack of four
       sub-units, so the reference is 256 sub-units in parallel and the
       ratio stays a count. The stacks of a bit share their inner nodes in
       the layout, and the extraction merges them into four devices a bit.
     - Row residual_offset_planted: the first calibration after power-up
       with -10 and +10 mV planted at the OTA's input, every corner (bench
       offset_planted); regulate and powerup at every corner.
   * - F2
     - A random voltage between the reference's gates and the DAC's, and
       tailgen's mirrors, make the correction drift over seeds.
     - Serious
     - The reference's gates are the DAC's gate line, so the amplifier's
       offset only moves x, and I_lsb by 0.1 % a millivolt. tailgen's NMOS
       mirror is in strong inversion (0.5 mV sigma, a ratio flat in
       temperature) and its K pair is 16 and 128 units (0.27 mV sigma).
     - Rows drift_cold_reference to drift_down_reference (1 mV planted at
       the reference amplifier's input on a 10 mV correction, tt); the drift
       rows over 10 seeds; trim_lsb_spread.
