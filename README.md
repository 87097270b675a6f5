# arostat

Arostat is a sensor-bias IP for an IHP SG13G2 gas-sensor chip. An OTA and an
NMOS source follower hold 1.000 V across a metal-oxide chemoresistor of 1 kOhm
to 10 MOhm (1 mA down to 100 nA, the sensor current carries the reading). At
each power-up a SystemVerilog controller removes the OTA's own offset with an
8-bit trim DAC, by a rounding successive-approximation search through a
comparator; the main figure is the sensor-voltage error after calibration,
0.5 mV at most.

This is the first cut (issue 2): every analog block on sg13_hv
transistors, the controller in ngspice's d_cosim through Verilator, and the
benches of every transistor row, met at the typical corner. Corners, mismatch,
the drawn core and the model come next; what is not met or not built yet is
listed in `signoff/pending`, which CI prints.

## Block diagram

```
                                                      vdd (3.3 V)
 vref ───────────────────────────► inp ┌────────────┐   │
   └──[tg_tie]──┐                      │ ota (core) │ ┌─┴──────────┐
 sense ─[tg_run]┴─────────────────► inn│ pair, load◄┼─┤ trimdac    │ 8 b + half cell,
   ▲                                   │ stage 2    │ │ (in core)  │ steered
   │                                   │ Cc, Rz [sw]│ └────────────┘
   │                                   └─────┬──────┘
   │                                    out  ├──[tg_fol]──► gate ┐ follower + current limit
   │                                         │          pull-down│
   │         force ◄─────────────────────────┼───────────────────┘ (NMOS source)
   │           └── lead 10 pF ──┬── sensor ── vss
   └────────────────────────────┘
 vthr ───────► comparator (preamp + latch) ◄── out ;  strobe ─► ; ─► cmp (vddd levels)
 ibias (1 uA) ─► bias ─► every block        vdddet, vddgood ─► safe states, vdd_ok
 arostat_ctrl (SV, 1.2 V cells) ─► sg13g2_buf_1 ─► 13 level shifters ─► t0..t7, th, tie,
                                                              cc_on, fol_on, strobe
                                ◄─ cmp, vdd_ok (shifted down)
```

| file | block |
|---|---|
| cells/ota.spice | two-stage Miller OTA: PMOS pair in weak inversion (gm 1.6 uS), short-L NMOS mirror (A1 ~ 52), cascoded NMOS stage 2, Cc ~88 pF MIM opened on both plates in calibration, Rz rhigh |
| cells/trimdac.spice | 8 binary-weighted steered cells (one device a bit, m = 2^k) and a half cell, I_lsb ~140 pA at tt |
| cells/core.spice | the OTA with its trim array (the block to be drawn) |
| cells/follower.spice | NMOS follower, tg_fol, pull-down, 1:20000 current limit at ~2.5 mA |
| cells/comparator.spice | preamplifier, StrongARM latch, output inverter on vddd |
| cells/bias.spice | mirrors from the 1 uA input; buffered gate line of the trim DAC |
| cells/levelshift.spice, cells/tgate.spice | vddd-to-vdd shifter, hv transmission gate |
| cells/vdddet.spice, cells/vddgood.spice | vddd-present detector, vdd-good detector |
| cells/arostat.spice | the analog top: the blocks, 13 shifters with safe-state pulls, tg_tie, tg_run |
| rtl/arostat_ctrl.sv, rtl/arostat_ctrl_cosim.sv | the controller and its d_cosim wrapper |
| benches/*.sp | regulate, regulate_100meg, offset, loop, ota, trim |

## Results

Every figure below comes from one run of `.ci/run` (that is, `make test`, whose
last step is `signoff run signoff/arostat.toml`) on a clean clone, on
2026-12-25, 929 s on 8 cores; a later run, after the benches' shared
wiring moved into benches/dut.inc, gave the same table in 1165 s. All of them are from the **schematic**:
nothing is drawn or extracted yet. "Where" names the corner, and the mismatch
sample where there is one. The table is signoff's own (build/signoff/arostat/spec/table.md),
copied here. The rows marked "not measured" are pending: their benches are
not built yet (see signoff/pending). The four stretch rows (0.2 mV, 100 MOhm)
gate nothing; the last four rows are the project's own, holding budgets of the plan
at every corner.
The verdict of that run was SIGNOFF OPEN. Only SIGNOFF PASS is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole regulator after calibration, worst settled \|Vsens - Vref\| over 1 kOhm to 10 MOhm | at most 0.5 | 0.0221 | mV | tt | 0.0221 | 0.0221 | met on the schematic |
| whole regulator after calibration, worst settled \|Vsens - Vref\| over 1 kOhm to 10 MOhm | at most 0.5 | 0.063 | mV | ff_hot | 0.0031 | 0.063 | met on the schematic |
| settled \|Vsens - Vref\| after calibration at Rsens 1 kOhm | at most 0.5 | 0.06 | mV | ff_hot | 0.0031 | 0.06 | met on the schematic |
| settled \|Vsens - Vref\| after calibration at Rsens 10 MOhm | at most 0.5 | 0.063 | mV | ff_hot | 0.0013 | 0.063 | met on the schematic |
| settled \|Vsens - Vref\| after calibration at Rsens 1 kOhm, each of 10 seeds | at most 0.5 | 0.071 | mV | tt sample 6 | 0.0025 | 0.071 | met on the schematic |
| settled \|Vsens - Vref\| after calibration at Rsens 10 MOhm, each of 10 seeds | at most 0.5 | 0.073 | mV | tt sample 6 | 0.0003 | 0.073 | met on the schematic |
| input offset left after calibration, magnitude, each of 10 seeds | at most 150 | 72 | uV | tt sample 6 | 1 | 72 | met on the schematic |
| OTA open-loop DC gain, loaded by the follower | at least 80 | 103.77 | dB | ss_hot | 103.77 | 103.77 | met on the schematic |
| regulator loop phase margin at Rsens 1 kOhm, 100 kOhm and 10 MOhm with 10 pF of lead | at least 55 | 89.202 | deg | ff_hot rsens=10000000.0 | 89.202 | 98.43 | met on the schematic |
| enable to calibration done, 100 clocks of 100 kHz at most | at most 1000 | 805 | us | tt | 805 | 805 | met on the schematic |
| supply current less the sensor's, bias input included | at most 60 | 6.7411 | uA | tt | 6.7411 | 6.7411 | met on the schematic |
| input-referred correction the trim DAC reaches below its mid code | at least 15 | 17.78 | mV | ss_cold | 17.78 | 28.052 | met on the schematic |
| input-referred correction the trim DAC reaches above its mid code | at least 15 | 17.405 | mV | ss_cold | 17.405 | 27.464 | met on the schematic |
| model's calibrated error held at the transistors' code, against the transistors' | at most 0.1 |  | mV |  |  |  | not measured |
| self-checking bench of the controller around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Icarus reset test: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| stock OpenROAD flow of the controller: violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst settled \|Vsens - Vref\| over 1 kOhm to 10 MOhm | at most 0.2 | 0.063 | mV | ff_hot | 0.0031 | 0.063 | met on the schematic (stretch) |
| worst settled \|Vsens - Vref\| over 1 kOhm to 10 MOhm, each of 10 seeds | at most 0.2 | 0.073 | mV | tt sample 6 | 0.0025 | 0.073 | met on the schematic (stretch) |
| regulator loop phase margin at Rsens 100 MOhm | at least 45 | 73.877 | deg | tt rsens=100000000.0 | 73.877 | 73.877 | met on the schematic (stretch) |
| settled \|Vsens - Vref\| after calibration at Rsens 100 MOhm | at most 0.5 | 0.0196 | mV | tt | 0.0196 | 0.0196 | met on the schematic (stretch) |
| OTA open-loop DC gain at every corner, against the plan's budget (86 dB at ss_hot, R3) | at least 86 | 103.77 | dB | ss_hot | 103.77 | 106.16 | met on the schematic |
| Miller-node time constant with Cc open, as in calibration: W x 10 us >= 6 tau1 (R1) | at most 12 | 6.9588 | us | ff_hot | 4.3489 | 6.9588 | met on the schematic |
| OTA unity-gain frequency loaded by the follower and the comparator, 8 kHz at any corner (R7) | at most 8 | 3.3916 | kHz | ss_cold | 2.0734 | 3.3916 | met on the schematic |
| input-referred step of one trim code | at most 190 | 175.34 | uV | tt | 137.98 | 175.34 | met on the schematic |

## Make targets

| target | what it does |
|---|---|
| `make test` | the test command, which CI (`.ci/run`) runs: builds the controller for d_cosim, runs its smoke test (tests/cases/ctrl_smoke.cir) and the blocks' test decks (tests/cases/tb_*.sp) at the four corners, then `signoff run signoff/arostat.toml`, whole. `.ci/run` took 929 to 1165 s on 8 cores |
| `make typ` | the whole regulator (bench regulate) on transistors at tt, 27 C |
| `make corners` | regulate, ota, loop and trim at tt, ss_hot, ss_cold and ff_hot |
| `make mc SEEDS=10` | regulate and offset over fixed mismatch seeds at tt |
| `make cal` | calibration on transistors with the controller in d_cosim (bench offset at tt) |
| `make core`, `make lvs`, `make pex`, `make model`, `make calsweep`, `make flow`, `make datasheet` | not built yet: each stops with a message and exit 2 |

## Tools

The project needs, on the machine: GNU make, ngspice 45 with the kit's OSDI
models, Verilator 5 (through ngspice's vlnggen), the IHP SG13G2 kit under
$PDK_ROOT, and `signoff`, the project's sign-off tool. `.ci/run` installs the
Debian packages it uses and fails when a tool is missing.

`signoff run signoff/arostat.toml` judges every row of the locked
specification. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that all that failed is on the pending list,
which is what this first cut reaches.
