# arostat

Arostat is a sensor-bias IP for an IHP SG13G2 gas-sensor chip. An OTA and an
NMOS source follower hold 1.000 V across a metal-oxide chemoresistor of 1 kOhm
to 10 MOhm (1 mA down to 100 nA, the sensor current carries the reading). At
each power-up a SystemVerilog controller removes the OTA's own offset with an
8-bit trim DAC, by a rounding successive-approximation search through a
comparator; the main figure is the sensor-voltage error after calibration,
0.5 mV at most.

This release is the first cut (issue 2): every analog block on sg13_hv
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
| cells/trimdac.spice | 8 binary-weighted steered cells (one device a bit, m = 2^k) and a half cell, I_lsb ~123 pA |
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

RESULTS_TABLE

## Make targets

| target | what it does |
|---|---|
| `make test` | the test command, which CI runs: builds the controller for d_cosim, runs its smoke test (tests/cases/ctrl_smoke.cir), then `signoff run signoff/arostat.toml`, whole |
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
