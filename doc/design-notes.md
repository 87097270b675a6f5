# Design notes

Each design failure met while building arostat, with its cause and its fix.
Figures are from the schematic (ngspice 45, ihp-sg13g2 models); each note names
the run that showed it. Runs named `signoff sim ... BENCH --corner C` are of
signoff/arostat.toml; scratch copies of a cell are named as such.

## Controller timing

Clocks are of clk (100 kHz). Edge 0 is the first rising edge at which the FSM
sees the synchronised enable (en and vdd_ok, each through two flops) high: the
third rising edge after the later of en and vdd_ok rises (the fourth if the
first flop resolves late).

| phase | edges | outputs |
|---|---|---|
| settle | 0 to 2 | OTA open loop, inputs tied, follower off, trim 8'h80 |
| search | 2 to 2 + 8(W + 1) | per bit, MSB first: trial bit set, W clocks of wait, one clock of strobe; cmp sampled on the edge that ends the strobe (bit kept if cmp = 1) |
| restore | from the last decision | th 1 on the last decision edge, then tie 0, cc_on 1, fol_on 1, one edge apart |
| run | after restore | done 1, code held |

With W = 8 the last decision (and th) is edge 74 and done rises on edge 78.
With ovr = 1, ovr_code is loaded with th = 1 on edge 0, settle and search are
skipped, and done rises on edge 4. en or vdd_ok low (after its synchroniser)
returns every output to the safe state on the next edge, the third after the
pin falls; rst_n does so at once. Every output is a register.

## First circuit

1. **Cc's hold plate on la slowed the mirror.** With Cc opened for calibration,
   its lb-side plate was held at la; 74 pF then hung on the mirror's diode node
   (through the other plate's hold level), and the open-loop response of lb had a
   pole near 290 Hz (tau ~ 0.5 ms against a 10 us clock). Run: a hand AC run of
   the OTA with cc_on = 0 at tt. Fix: hold that plate at the quiet bias node vcas
   instead (cells/ota.spice); the lb step response then has tau1 of 4 to 7 us
   over the corners (bench ota).
2. **Crossover above budget.** Cc of 10 MIM units (about 74 pF) gave an OTA
   unity-gain frequency of 3.4 kHz at tt against a 3 kHz budget. Run: bench ota
   at tt. Fix: 12 units (about 88 pF): 2.9 kHz at tt, 2.3 to 3.8 kHz over the corners.
3. **The trim DAC's gate line never settled.** vbt was the gate of a diode of 64
   DAC units fed with 7.9 nA, and it also carries the 256 unit gates (about
   37000 um2): it fell from vdd at about 0.03 V/ms, so during the whole search
   the DAC gave almost no current, lb never moved, and the search ran up to code
   255. Run: regulate at tt (hand run). Fix (cells/bias.spice): a compact
   reference diode (W/L = 256 units' worth in one 144 um2 device, 31.5 nA) and a
   unity-gain buffer with a 1 uA tail that drives the DAC gates; the search then
   found code 139 and the sensor settled within 0.03 mV.
4. **Measures were invisible to the control block.** With a `.tran` card and
   `.meas` cards beside a `.control` block that ran `run`, ngspice in batch mode
   printed the measures but `let` could not read them, so no figure was printed.
   Fix: the transient and its measures are commands inside `.control`.
5. **The vlnggen output name.** vlnggen names its shared object after a `*.v`
   source only: with `.sv` sources it wrote `build/cosim/.so`. Fix: the Makefile
   rule renames it.
6. **d_cosim's bit order.** The shim maps d_cosim's port lists most significant
   bit first (`d_in[0]` is `din[13]`). Fix: benches/ctrl.inc lists the pins in
   reverse order; the smoke test uses a non-palindromic override code (75) so a
   swapped order shows.
7. **Clock edges and breakpoints.** An ngspice PULSE clock skipped its
   rise-end breakpoint on some edges, which were then taken in one step of
   tmax/10; a PWL clock instead put a spike at a period boundary and a double
   edge gave a wrong decision (code 223 for 255) in the controller's smoke test.
   Fix: keep the PULSE clock; the smoke test uses tmax = 100 ns, and the
   regulator benches accept edges late by up to tmax/20 (0.1 us at tmax = 2 us,
   against a 10 us clock).
8. **vdddet's static current.** A single long PMOS with its gate at vddd still
   drew 0.1 uA at 200 um of length (ff, 85 C, 3.6 V). Run: the block's test deck of the time, since replaced by bench vdddet.
   Fix: a PMOS diode in series lowers its Vsg by about |Vtp|; 20 devices of
   0.5u/50u now draw at most 12 nA, and the trip spread narrowed from 0.74-0.86 V
   to 0.71-0.77 V.
9. **vdddet at power-up.** At ss, -40 C with a 100 us vdd ramp and vddd = 0, a
   held-low shifter output rose to 0.53 V near vdd = 1 V: every device carried
   less than the ramp's displacement currents, so lo sat near 0.3 x vdd. Run: the
   shifter's test deck of the time, since replaced by bench levelshift. Fix: MIM capacitors from y to vss (~96 fF) and
   from vdd to lo (~54 fF); the output now peaks at 6.5 mV.
10. **A false comparator offset from the integrator.** With default tolerances
   ngspice stopped with 'timestep too small' at vbc and showed a -5.5 mV offset
   (-8 mV with trapezoidal integration). Run: the comparator's test deck of
   the time, since replaced by bench comparator.
   Fix: `.option method=gear reltol=1e-4`; the offset then reads 0 +- 0.1 mV.
11. **Comparisons in control code.** In a `.control` section, `>` and `<` in
   `let` lines are read as output redirection (stray files, wrong values).
   Fix: `gt`, `lt`, `and`, `or` in every deck.
12. **The 1 kOhm step was not settled in 1 ms at ss_hot.** After calibration the
   follower's gate starts from its held-off level and the OTA slews at
   I_tail / Cc (about 1.3 mV/us), then settles with the loop's ~100 us time
   constant: at 2.0 ms the sensor was still 0.30 mV low. Run: `signoff sim
   signoff/arostat.toml regulate --corner ss_hot`. Fix: the bench gives the
   first step until 2.5 ms (each step must be settled, architecture section 5).
   The offset bench likewise read vos_before_uv at 1.3 ms while the sensor was
   still rising (it read -2.5 mV at ss_hot); it now reads at 1.8 ms.
13. **Runs of the mismatch set stopped with 'Timestep too small' (cause
   unrecorded).** 3 of 10 offset runs at ss_cold stopped, during the supply ramp
   or the search; no simulator option (abstol, gmin, itl4, cshunt, maxord, trap)
   moved the failure, but any small change of the circuit did. Two causes were
   found in the circuit, not the simulator:
   - the level shifters' outputs and the other top-level control nets had no
     load but a few fF of gate, so their regenerative flips (as lo released
     them at power-up) were near-instant: estimated wire loads (20 fF a net,
     30 fF on the OTA output) were missing from cells/arostat.spice, as the
     specification asks. Added; failures fell from 3 to 1 in 10 at ss_cold.
   - in the comparator, with the OTA output railed during the search the
     preamplifier's starved side cut its diode load off; that node floated, was
     kicked above vdd by the latch's precharge and stayed there (seen: 3.40 V
     on a 3.3 V supply at tt, sample 1), and the latch's tail node floated in
     reset. Fix (cells/comparator.spice): a 100 nA keep-alive sink on each
     preamplifier load and a precharge device on the latch tail.
   Run: `signoff sim signoff/arostat.toml offset regulate --samples 10`.

## Corners and mismatch

14. **The held correction drifted with temperature.** With the tail and the trim
   current both from the fixed 1 uA input, a weak-inversion pair makes the
   correction dI/Gm grow as absolute temperature while the offset it cancels
   does not: a +9 mV seed held at its 27 C code was 1.8 mV off at -40 C and at
   85 C. Fix: the tail and stage 2 come from cells/tailgen.spice, a
   weak-inversion beta multiplier whose Gm is ln(8)/R; the trim current stays
   on the fixed input and was copied only between identical units (a series
   stack of 24 input units, a diode of 34 DAC units; set aside later, note 32). The first try
   (`signoff sim ... drift --samples 10`, tt) then still gave drift_up_mv of
   0.10 to 0.99 mV; the next three notes are what was left.
15. **Gm followed rppd.** tailgen's R on rppd alone (+170 ppm/K) moved Gm by
   2.1 % over -40 to 85 C, and the step with it (150.7 uV at -40 C, 155.2 uV
   at 85 C, `trim --corner tt --at temp=...`). Fix: 7 % of R in rhigh
   (-2300 ppm/K); tailgen's gm_drift_pct is now 0.43 to 0.60 % at every corner.
   Worst drift_up_mv over 10 seeds: 0.48 mV.
16. **Stage 2 did not track the load.** With the load degenerated and stage 2's
   input device not, lb's rest level and la's were set by unlike devices, and
   (lb - la)/A1 moved with temperature: 0.12 mV of drift on the nominal seed
   alone. Planted Vt steps on M5, M7, the replica, the gate buffer, tailgen
   and the trim stack (scratch copies, nominal seed) each moved the drift by
   under 5 uV, which ruled them out. Fix: M5 is two load devices with half the
   load's degeneration, at twice the load's current, so that it is a copy of
   the load by count; the cascode's replica is one load device with its own
   resistor. Nominal drift 0.013 mV; worst of 10 seeds 0.29 mV.
17. **The DAC's common current was not in stage 2.** At mid code the DAC adds
   about 31 nA, fixed in temperature, to the two load devices, which carry
   about 60 nA of PTAT current each, so their density and stage 2's differed
   by a ratio that moves with temperature. Fix: a copy of the DAC's total
   current (16 devices, W=1u L=9u, on vbt) into M5's drain. Worst of 10 seeds:
   drift_up_mv 0.280, drift_down_mv 0.276 (sample 7, raw offset +2.5 mV);
   cold and hot 0.147 and 0.130 mV, supply 0.005 mV. Still above the 0.25 mV
   budget for the two full swings then. What is left grows with a positive
   raw offset (about 0.07 mV a mV) and is small for negative ones; its source
   was not found. After the compact reference's feed device was enlarged
   (note 32), the sign-off run on a clean clone gave 0.217 mV (up) and
   0.241 mV (down), worst of 10 seeds, within the budget.
18. **Noise of the first circuit.** The short-L NMOS load's flicker gave
   30.4 uV rms from 0.1 Hz to 5 kHz at tt (9.0 uV/rtHz at 1 Hz) and 34.2 at
   ss_hot (`signoff sim ... noise`). A wider load cut it to 24 uV but took
   tau1 to 12.3 us (limit 12). Fix: the load degenerated by rppd (gm Rs about
   1), which halves its current noise at the same area and lets L come down to
   0.45 um so that A1, and tau1, hold: 22.2 to 26.4 uV rms over the corners
   at 100 kOhm, 4.8 uV/rtHz at 1 Hz at tt, tau1 9.8 to 10.3 us.
19. **A right-half-plane zero from the degenerated stage 2.** Halving M5's gm
   with its degeneration put 1/gm5 above Rz (416 kOhm), and the loop's phase
   margin fell from about 100 to 73 degrees, with the closed-loop noise
   peaking near 3 kHz (28 uV). A MIM bypass across M5's resistor did not move
   it (scratch copies with 0, 5.4 and 21.6 pF gave the same margin). Fix: Rz
   doubled to about 830 kOhm on rppd, so it tracks gm5 and tailgen's R: margin
   101 to 104 degrees at 1 k to 10 MOhm at every corner.
20. **Operating points that did not converge.** Several DC solutions of the
   whole top failed (gmin and source stepping both), and ngspice then used a
   short transient as the operating point, which ends before tailgen has
   started: trim at ff_hot read span_lo_mv = -506 mV, the ota bench at ss_cold
   a tau1 of 84 us, one drift seed no figure. Whether a run converged changed
   with the order of netlist lines. Fixes: rshunt = 1e14 in the sign-off
   options (every node gets 10 fA/V to ground, far below the 120 pA trim
   unit, and the kit's resistors' thermal nodes stop floating); a nodeset of
   the loop's own level in held.inc and drift.sp; and the trim bench solves
   codes 0 and 255 as DC sweeps from the solution at 128, since a failed sweep
   point is an error where a failed operating point is a silent guess.
   The rppd resistors of the load converged only drawn straight (b = 0):
   l=50u b=10 failed where l=550u did not.
21. **Each op reloaded the circuit.** The drift search first used alterparam
   and reset for each code: 36 operating points took 13 minutes, because
   each reset re-reads the kit's libraries. A DC sweep of the code took about
   2 s a point, most needing gmin stepping. Fix: the code is a voltage source
   (vcode) that alter sets; the drift deck leaves out the shifters (their
   bistable cells made every point a long search) and drives the core's bits
   at vdd levels; a secant through codes 64 and 192 and a short walk find the
   code in 4 to 6 points. One drift run now takes about 45 s.
22. **ngspice's control language in included files.** In a file read by
   `.include`, a `$` after a space starts a comment, even inside `.control`,
   so `echo $&x` lost its value in direct runs (signoff pastes includes into
   run.sp, where the same line works). Fix: the measurement snippets under
   benches/meas write variables as `{$name}` or inside quotes. `{$name}` is not
   substituted in the condition of `if` or `while`, so a condition reads a
   vector made from the variables just before it; and every `op` makes a new
   plot, so values that must outlive one are kept in variables.
23. **Silent measures.** `meas avg` over a window beyond the data, or with its
   ends swapped, returned 0 with no error; a failed measure keeps a vector's
   old value; indexing a one-element vector is an error. Fix: every snippet
   presets its measures to 1e99, checks its windows against the time axis,
   and on any failure prints an Error line, no figure, and ends ngspice with
   status 1. The last transient sample can fall 1e-18 s before the stop time,
   so a window may end within a part in 10^6 of the span past it.
24. **Unknown bits read as 1.** The old benches read a bit as 1 above 0.5 V,
   so the controller's unknown level (0.5 vddd) read as 1. Fix: code.inc reads
   1 above 0.7 vddd and 0 below 0.3 vddd, and anything between is an error.
25. **The current limit sat at 3.3 to 4.9 mA, not 2.5.** The long sense device
   (L = 20 um) carries about 1/35000 of the follower's current, not 1/20000
   (scratch DC run of the follower at the four corners). Fix: W from 0.4 to
   0.66 um: 1.84 to 2.73 mA over the corners, and at 1 mA the limit node stays
   within 25 mV of vss (a share of 0.002 to 0.006 %).
26. **The limit is slow to catch a hard short.** At the onset of a 1 Ohm
   short with a 100 ns edge the follower passes 16 to 28 mA for about 0.2 us
   before the limit holds it at 1.85 to 2.74 mA (`signoff sim ... short --at
   rsens=1e3,1e7`, every corner). The short pulls force down in a few
   nanoseconds while the sense path carries about 100 nA, so only passive or
   capacitive paths act that fast, and a second peak comes about 0.3 us
   later, when the OTA's Rz and Cc pull the gate back up. Three attempts, in
   scratch decks of the regulator held at code 128 and then in the short
   bench: (1) a source ballast alone (100 Ohm: 6.5 mA, 200 Ohm: 4.4 mA at
   tt) raises the gate by I R in a held short, and the sensor overshot to
   1.17 V on release at 10 MOhm; (2) a 100 Ohm ballast with a plain 1 pF
   capacitor from the gate to force and a 5 MOhm zero on lim gave 3.7 to
   4.4 mA, but the capacitor lifts the gate on release too (1.73 V at
   10 MOhm) and the long rhigh put its own pole at the limit loop's
   crossover (35 degrees); (3) a 50 Ohm ballast, a one-way gate kick (3 pF
   from force to a diode below the gate, its 20 nA given back by a PMOS
   copy), a 4x mirror with a 1.25 MOhm zero on lim and a 0.3 pF kick that
   charges lim met every short row at the four corners (onset 3.9 to 4.4 mA,
   held 1.9 to 3.1 mA; `short`, 1 kOhm) and the loop's margin (104 to 110
   degrees), but in the sign-off run on a clean clone the operating points
   of the ota bench (tt, ss_cold) and of 6 of 10 drift seeds no longer
   converged. Scratch copies of the ota bench at tt converged with the gate
   kick removed, or the lim kick removed, or the ballast removed; with the
   gate kick the OTA's gain was 104.4 dB against 107.0 without it. The third
   attempt was set aside, the first circuit's limit stays, and the onset row
   is pending.
27. **Lowest supply for calibration.** With vdd_ok forced high in a scratch
   copy of the regulator at 100 kOhm, the controller calibrated at a held vdd,
   which was then raised to the corner's supply; the code and the settled
   error were compared with the same run at the corner's supply (code 127,
   0.044 to 0.061 mV). At tt, ss_hot and ff_hot calibration matches down to
   1.8 V (code 127, 126 and 126; 0.050, 0.210 and 0.173 mV); at 1.6 V the
   code is 0 and the error 17 to 21 mV. At ss_cold it matches down to 2.0 V
   (code 127, 0.060 mV); at 1.8 V the code is 0 and the error has not
   settled by 3.5 ms. The likely limit is the benches' 1.74 V threshold,
   which lies above or close to vdd at 1.6 to 1.8 V; this was not checked.
   vddgood's rising trip is 2.752 to 2.753 V at the four corners (`signoff
   sim ... vddgood`), 0.75 V above the lowest working supply at ss_cold and
   0.95 V at the others. Levels of 2.2 V and above were not run. Schematic,
   present circuit.
28. **The comparator bench stopped with 'timestep too small' on vdd** at a
   strobe edge in 2 to 7 of 10 mismatch seeds at tt (with 20 ns edges the
   nominal run too); decoupling, rshunt, slower edges or a strobe without the
   shifter did not cure it, a maximum time step of 10 ns instead of 50 ns did
   (`signoff sim ... comparator --corner tt --samples 10`: 10 of 10 seeds and
   all four corners). Note 13's unexplained stops may share this cause; a
   shorter step in regulate and offset was not tried.
29. **The blocks' old test decks were slow** because each took its maximum time
   step equal to its output step (1 ns over 140 us for the shifter, 10 ns over
   200 us for the comparator), and ran the corners one after another: 14
   minutes of CI. As sign-off benches with a 20 ns step they take 1 to 55 s a
   corner and run beside the others; the shifter's delay at tt reads 18.35 ns
   against the old deck's 18.27 ns.
30. **vdddet's lo is loaded by all 13 safe-state pulls**, where the old deck
   loaded it with 4: its lag behind a vdd ramp rose from 0.03 to 0.15 V at tt,
   0.21 V at ss_cold and 0.24 V at ss with bcs passives, against 0.3 V.
31. **signoff's unit-prefix guard** rejects small but correct figures
   (lo_present_mv 0.084 mV, safe_low_mv 8.2 mV, leak_x_1k_uv 0.00056 uV at ff,
   -40 C); signoff/blocks.toml lists them in `as_printed`.

## Crossings

The five small blocks' benches ran once at each crossing (schematic, `signoff
sim signoff/arostat.toml levelshift tgate comparator vdddet vddgood`), and every
row held: ss at -40 C (the ss_cold corner); ff at 85 C and 3.0 V (`--corner
ff_hot --at vdd=3.0`: shifter flip 20.2 ns, ron_max 5.19 kOhm, vdddet trip
0.675 V); ff at -40 C and 3.6 V (`--corner ff_hot --at temp=-40`: flip 11.9 ns,
comparator current 1.67 uA, vdddet trip 0.835 V); and MOS against passives, by
a scratch configuration outside the project with corners ss, bcs, 3.0 V, -40 C
and ff, wcs, 3.6 V, 85 C (vdddet's ramp lag 0.237 V against 0.3 V, the
smallest margin; ff with wcs equal to ff_hot to four digits). No block needed
mending.

The core's, the bias blocks' and the follower's shortest benches (ota, trim,
tailgen, biasbuf and loop) ran on the present circuit at four crossings, by a
scratch configuration outside the project with these corners: ss with bcs
passives at 3.0 V and -40 C, ff with wcs passives at 3.6 V and 85 C, ff at
3.0 V and 85 C, and ff at 3.6 V and -40 C (`signoff sim xing.toml ota trim
tailgen biasbuf loop --corner ...`, loop at 1 k, 100 k and 10 MOhm). ss at
-40 C is the ss_cold corner of every sign-off run.

| bench | ss, bcs | ff, wcs | ff, 3.0 V, 85 C | ff, 3.6 V, -40 C |
|---|---|---|---|---|
| ota: gain, crossover, tau1 | 106.7 dB, 3.88 kHz, 8.1 us | 106.2 dB, 2.58 kHz, 11.9 us | 106.5 dB, 3.81 kHz, 8.3 us | 107.2 dB, 3.98 kHz, 9.6 us |
| trim: span below / above, step | 18.73 / 18.59 mV, 146.4 uV | 21.05 / 20.89 mV, 164.5 uV | 16.98 / 16.85 mV, 132.7 uV | 18.93 / 18.79 mV, 147.9 uV |
| tailgen: start (10 us / 10 ms ramp), current, Gm change | 141 / 4882 us, 14.0 nA, 0.22 % | 54 / 2059 us, 18.2 nA, 0.86 % | 71 / 2311 us, 22.2 nA, 0.17 % | 98 / 3483 us, 14.0 nA, 0.43 % |
| biasbuf: phase margin | 88.3 deg | 88.6 deg | 88.6 deg | 88.2 deg |
| loop: phase margin, 1 k / 100 k / 10 MOhm | 108.7 / 109.8 / 107.4 deg | 106.6 / 107.6 / 105.2 deg | 106.1 / 107.0 / 103.5 deg | 109.2 deg / no operating point |

Every row held where a figure was found. The least margins are tau1 at ff
with wcs passives (11.9 us against 12) and the span at ff, 3.0 V, 85 C
(16.85 mV against the 16.5 mV budget). At ff, 3.6 V, -40 C the operating
point of the held-code benches did not converge with the default solver for
trim, the loop at 100 kOhm and 10 MOhm, and noise (at 100 kOhm). With KLU
(now in trim.sp) trim solved; the loop at 100 kOhm and 10 MOhm did not solve
with KLU either (and KLU broke the loop at those loads at every corner in a
sign-off run, so the loop keeps the default solver), and noise cannot use
KLU, which breaks .noise (signoff/pending). The whole-regulator benches
(regulate, offset, drift, short, powerup) were not run at the crossings.

On the extracted core (the layout of 67a5eff, `signoff sim xing.toml ota
trim tailgen biasbuf --corner ...` in the same scratch configuration with the
core's layout and merged extraction) every row held at the four crossings:

| bench | ss, bcs | ff, wcs | ff, 3.0 V, 85 C | ff, 3.6 V, -40 C |
|---|---|---|---|---|
| ota: gain, crossover, tau1 | 106.7 dB, 3.94 kHz, 8.0 us | 106.2 dB, 2.62 kHz, 11.5 us | 106.5 dB, 3.87 kHz, 8.2 us | 107.1 dB, 4.04 kHz, 9.3 us |
| trim: span below / above, step | 18.73 / 18.59 mV, 146.4 uV | 21.01 / 20.85 mV, 164.2 uV | 16.97 / 16.85 mV, 132.6 uV | 18.93 / 18.79 mV, 147.9 uV |
| tailgen: start (10 us / 10 ms ramp), current, Gm change | 143 / 4877 us, 14.0 nA, 0.23 % | 60 / 2059 us, 18.2 nA, 0.88 % | 76 / 2311 us, 22.2 nA, 0.19 % | 104 / 3480 us, 14.0 nA, 0.44 % |
| biasbuf: phase margin | 88.5 deg | 88.7 deg | 88.8 deg | 88.3 deg |

The loop's phase margin at 1 k, 100 k and 10 MOhm was 108.4, 109.5 and
107.0 deg (ss, bcs), 106.3, 107.3 and 104.9 deg (ff, wcs) and 105.8, 106.6
and 103.2 deg (ff, 3.0 V, 85 C); noise 18.4 to 18.8, 24.7 to 25.5 and 22.4 to
23.0 uV at those three crossings (`signoff sim xing.toml loop noise --at
rsens=1e3,1e5,1e7`). At ff, 3.6 V, -40 C the loop at 100 kOhm and 10 MOhm now
converges (110.0 and 107.5 deg), but the operating point of the loop at
1 kOhm and of noise at all three loads does not, and those runs were stopped
(signoff/pending, crossing_ff_cold). The least margins are tau1 at ff with
wcs passives (11.5 us against 12, 12.6 us with the first routing of lb) and
the span at ff, 3.0 V, 85 C (16.85 mV against 16.5).

## Power-up of the trim reference

32. **A reference of identical DAC units was too slow at power-up.** With the
   trim current copied only between identical units (a stack of 24 input
   units into a diode of 34 DAC units), the whole regulator calibrated wrong
   right after power-up: codes 0, 248 or 255, 11 to 19 mV of error, at tt,
   ss_hot, ss_cold and 8 of 10 seeds (`.ci/run` on a clean clone), while the
   offset bench, which calibrates 1.9 ms after power-up, was right. The
   diode's node holds 34 unit gates (23 pF) at 4.2 nA and settles with
   C/gm = 0.19 ms. The next try put the 34 units' gates on the buffered line
   and made them a diode through the buffer; that loop was stable only with
   3.8 pF on their drain (78 degrees; 0.5 and 1 pF gave 15 to 30 degrees or
   worse), and that node slewed at 4.2 nA / 3.8 pF = 1.1 V/ms from above vdd:
   still 0.5 V off at 400 us (waveform of regulate at tt). Fix: the compact
   reference diode of the first circuit (W/L 16u/9u, 0.7 pF), fed with 27.5
   nA; the temperature drift that its unlike geometry brings (review case
   D3) is left in the drift figures. tailgen's
   start-up was made faster at the same time: its keeper now gives 8 nA and
   its sense device is two units, so that the start-up feeds the slow,
   low-current part of the start as well (90 % of the current 54 to 145 us
   after a 10 us ramp, against 82 to 335 us).
   The compact diode's feed XN4 was the first circuit's 1u x 7.3u: about 5 %
   of I_lsb's spread on its own, against the 4 % budget of the whole; it is
   now 3u x 26.5u (66 um2, about 1.6 %). The wider device carried 20 % more at
   the same W/L (3u x 21.9u), so its length was set by a run (`trim`, four
   corners: step 131.7 to 186.8 uV, span at least 16.7 mV).

## Calibration decisions

33. **The last decisions went one code off at ss_cold.** Four of ten seeds at
   ss_cold ended one code from the nearer one (`signoff sim ... offset
   --corner ss_cold --samples 10`): samples 3, 4, 5 and 10 left 123, 118,
   170 and 106 uV, where a DC sweep of the held code on the same seeds (the
   trim bench's netlist, codes 110 to 150, or 116 to 124 for sample 4) put
   the nearer code at 73, 70, 12 and 71 uV with a regular step: the search,
   not the DAC, was off. In sample 5's waveform the OTA output, with Cc
   open, sat at a rail after a run of like decisions, and the last trial's
   input of about 76 uV moved it at about 17 mV/us, the pair's current
   integrated on stage 2's own gate-drain capacitance: at the strobe it was
   at 1.21 V, short of vthr (1.74 V). Fix: two PMOS diodes in their own wells, switched to vthr by
   tie (cells/arostat.spice), hold the output within about 0.7 V of vthr in
   calibration; near the comparator's trip they carry no current, so the
   trip level does not move. Samples 3, 5 and 10 then land on the nearer
   code (72, 9.8 and 75 uV). Sample 4 still lands one off (118.2 uV, the
   worst of the 20 runs at tt and ss_cold): its last input was about 21 uV,
   too small to carry the output across 0.7 V within W clocks. While the
   output is clamped the diodes draw up to about 5 uA from vthr, which moved
   the bench's vthr (10 kOhm source) by up to 51 mV.

## Run time

34. **Clock edges cost half of each whole-regulator run.** Every analog edge
   of the clock cut the time step of the whole circuit to a fraction of a
   nanosecond, about 0.35 s of run time an edge: 1.5 ms of the offset bench
   (ss_cold, sample 5, scratch copies) took 189 s with the clock and 84 s
   with it stopped. A digital clock (d_osc) removed that cost, but d_cosim
   cannot step back after a rejected time step, and the run stopped with
   'timestep too small' at 235 us; the analog clock stays. KLU (`.option klu`
   in cal.inc and powerup.sp) ran the same 1.5 ms in 80 s, and the offset
   bench at ss_cold gave the same codes and the same errors within 0.3 uV
   over 10 seeds. `.ci/run` on a clean clone then took 1821, 1925 and 1405 s
   in three runs of the same circuit on 8 cores of this machine, around the
   30 minutes aimed at (the project's CI took 2458 s on the circuit before
   these changes). The whole-regulator benches cannot be cut shorter: in regulate
   at ss_cold the 10 k, 100 k and 1 MOhm steps settle to within 30 uV only at
   the end of their 1 ms, and the 10 MOhm step after about 1.1 ms of its
   1.5 ms (scratch copies of the four corners' runs with the waveform
   written).

## The drawn core

The core (the OTA with its trim DAC) is drawn by layout/core.tcl in Magic Tcl.
Its blocks are rows of single-finger devices from Magic's IHP generators,
with a Metal3 lane above or below each row for every net of the row and a
Metal4 trunk per net in a channel at the OTA's left edge; the DAC is an array
of its own (layout/trimdac.tcl). Figures below are of the extracted core
(`make pex`, C only) unless they say schematic; runs named `signoff sim ...`
are of signoff/arostat.toml with the core's extraction.

35. **Resistors lost in the core's GDS.** LVS of the core found no rppd,
   though the OTA alone matched. Magic's GDS writer leaves an rppd's pSD out
   when the resistor lies two cells below the cell written (the OTA inside
   the core), and leaves EXTBlock out at any depth. The OTA is now flattened
   one level into the core before the core is written, and
   layout/extblock.py adds EXTBlock over each rppd body, drawn as Magic's own
   output rule would (the resistor's poly grown by 0.18 um).

36. **LU.a in the PMOS well.** signoff's DRC (the kit's KLayout deck) found
   P+ in the middle of the three PMOS rows more than 20 um from an n-tap
   (18 markers). An n-tap strip now runs between each two rows. In the DAC
   the 144 um units needed eight n-tap rows between the unit rows, placed
   symmetrically about the centre row (238 markers before). In the DAC, too,
   Magic's DRC found the steering switches' Metal2 strips and gate pads under
   Metal2's minimum area (M2.d), mended by growing them; and la carried
   12.2 fF against lb's 10.4 fF because its bus ran beside the nh fan-out
   row, mended by moving the la bus up (signoff extract of the DAC alone).

37. **tau1 grew by half on the extracted core.** With the first routing the
   wiring on lb was 82 fF against the 30 fF that the schematic estimated, and
   tau1 at tt rose from 9.8 us (schematic) to 14.9 us, above the 12 us of row
   ota_tau1. Taking lb's wiring off one run (scratch copy of the ota run at
   tt) gave 9.3 us, so about 0.07 us a femtofarad. The routing was changed
   for lb: its lanes take the place nearest the devices with 2 um to their
   neighbours, the loads' drains and stage 2's gates share one lane between
   their two rows, every lane ends at its net's last terminal, the Rz switch
   SA sits in the loads' row, the lb trunk lies next to the rows and the OTA
   is placed so that it lands over the DAC's lb port. lb's wiring fell to
   56 fF. M6, a cascode with no need to match, went from eight fingers to two
   (and its replica MHA from four to one, at the same current density), which
   took tau1 from 11.7 to 10.7 us at tt (`signoff sim ... ota --corner tt`
   before and after). That left 12.6 us at the crossing of ff with wcs
   passives (3.6 V, 85 C; scratch configuration, see crossings), where rppd's
   higher resistance raises the load's output resistance. Three more changes
   took lb to 36.2 fF: the fingers of the pair and of the loads are mirrored
   in pairs, so that each drain strip lies beside its partner's and not
   beside a tail or source strip (45.6 fF); the DAC's la and lb buses are
   2 um apart, not 0.8 (42.9 fF); and every source and drain strip of the
   OTA's rows is on Metal1 alone, its riser starting from a via at the strip's
   top (36.2 fF). tau1 is now 9.3 to 10.1 us at the four corners and 11.5 us
   at ff with wcs passives.

38. **Stepped gains from the default solver.** On the extracted core the
   ota bench's AC gain came out in steps (-6.02, -12.04 dB, phases of
   exactly -90 or 270 deg) and its transient jumped by multiples of 1/16 V
   on out; tailgen stopped with 'timestep too small' at 67 us. Removing the
   core's couplings to inp, or to tail, gave a smooth curve, and KLU gave it
   with every coupling in place: 107.0 dB, 3.15 kHz, tau1 10.7 us. ota.sp and
   tailgen.sp now use KLU (`.option klu`), as the whole-regulator benches
   already did. The ota bench's servo also drives inn through a unity VCVS,
   so that its 1 F capacitor no longer sits on a node of the core. With KLU
   the open-Cc operating point (the tau1 run) did not converge at ss_cold
   (gmin and source stepping failed), though the default solver found it;
   1 pA/V from every node (`rshunt=1e12` in ota.sp, against 60 nA in each
   branch) lets KLU find it at every corner: tau1 10.2 to 11.2 us
   (`signoff sim ... ota --corner tt,ss_hot,ss_cold,ff_hot`). After the last
   routing changes the sign-off run (clean clone of 621b3f7) stopped with
   'timestep too small' in tailgen at tt and ff_hot (at the fast ramp's
   start-up, 66 us) and in short at ss_cold (at the short's onset, 2.5 ms);
   the same 1 pA/V shunts in tailgen.sp and short.sp let both run through
   (scratch copies of those runs: start 132 us, 0.45 % Gm change; onset
   28.2 mA, held 4.17 mA, error 0.068 mV).

39. **The bias's zero-current state after a reset.** In the ota bench on the
   extracted core, the operating point after `reset` (the tau1 run) landed in
   the beta multiplier's state with no current: vbtail at 2.99 V, lb at
   10 mV. ota.sp and biasbuf.sp now give a `.nodeset` of vbtail and vbcas
   near their working levels (and ota.sp of out and inn). In a real power-up the start-up of tailgen leaves
   that state (tailgen and powerup benches).

40. **Per-finger extraction doubled every transient.** Magic's netlist has a
   device for every finger and unit (568 instances in the core against about
   50 in the schematic): the offset bench at tt took 464 s with it against
   223 s on the schematic (scratch copies, one ngspice each). layout/pex.py
   merges the fingers and units of each device back into one instance with
   m, drops shorted dummies and joins each rppd chain, keeping every
   capacitor but those inside a chain; the benches simulate that netlist,
   which signoff matches to the schematic again. The same offset run took
   267 s with the first merged netlist.

41. **CI took 2647 s on the extracted core.** The sign-off run on a clean
   clone spent 18,600 s of simulation against about 14,200 on the schematic
   core; every whole-regulator run grew by 15 to 35 %, the drift bench's
   operating points (38 gmin-stepping searches a run) by 2.8 times. Two
   changes took most of it back. The clock now comes in bursts that cover
   every clock the controller uses, with 20 to spare (cal.inc, set by each
   deck): once done is high with en and vdd_ok steady, the controller holds
   its outputs, so the analog circuit sees no change without the edges. The
   regulate run at tt took 127 s against 316 s, with the same figures (0.052
   mV; the 1 kOhm step 0.049 against 0.048 mV), and short and offset gave the
   same figures too (`signoff sim ... regulate regulate_100meg offset short
   --corner tt`). The powerup bench keeps its free-running clock, since its
   row done_ok must see done fall if vdd_ok did. drift.sp now uses KLU: the
   same six figures within 0.1 uV in 41 s against 108 s (tt, sample 1, scratch
   copies). The drawn core's configuration now runs beside the main one, on
   one core.

## The model and the controller's flow

42. **The model's weights disagreed with the transistors by 0.43 mV.** The
   first weights deck took each bit's step from the closed-loop error at code
   0 and at each single bit, where the pair sits 10 to 20 mV off balance. The
   pair's curvature there made the lower seven bits sum to 1.8 steps more
   than bit 7, so the model held at the transistors' code (127) read -382 uV
   where the transistors read +50 uV (`signoff sim signoff/arostat.toml model
   --corner tt`, extracted core). A transient run with the code held at 127
   read +49.8 uV from 1.4 to 6 ms, so the transistors were settled. Fix: the
   weights deck holds the pair at balance with a second servo, a current into
   lb, and reads each bit as that current, turned into volts by de/dix at
   balance (model/weights.sp). The model then chose code 127 itself and
   agreed within 0.0098 mV at tt, 0.0091 at ss_hot and 0.0133 at ss_cold
   (`signoff sim ... model calsweep --corner tt,ss_hot,ss_cold`).
43. **The weights took 8 min 45 s a corner.** One DC sweep of the code from 0
   to 128 on the whole regulator took 4 to 5 s a point. With the pair held at
   balance the circuit barely moves from one code to the next: the core alone
   with its two servos solves the 11 points, de/dix and the half cell in 47 s.
44. **Hold repair stopped the flow.** The first ORFS run stopped in CTS with
   RSZ-0060 (the buffer count) after 101 hold buffers, with hold misses of up
   to 2.1 ns: the clock uncertainty of 1 ns applied to hold as well as setup.
   Fix: 1 ns for setup and 0.05 ns for hold (flow/constraint.sdc); the flow
   then inserted 42 hold buffers and finished.
45. **The core came out under 100 um.** CORE_AREA 20 20 120 120 snapped to
   99.84 x 94.50 um, because its lower corner moves to the site and row grid.
   Fix: 20 20 126 126 in a 146 um die (core 105.60 x 102.06 um, about 20 um
   to the die's edge), which the platform's power ring needs.

46. **CI near 30 minutes with the model and the flow.** The first clean-clone
   run with the model, calsweep, logic, reset and flow benches took 2205 s of
   make test, with another engineer's simulations on the machine; the next
   one, alone, 1766 s, with 12,400 s of simulation in the main run (offset
   3,616 s over 20 runs, regulate 2,386 s, powerup 2,310 s, model 516 s). Two
   changes took the rest that costs nothing: the clock bursts start 5 us
   before the reset's release, since edges in reset change nothing, and the
   sweep's rows at tt, ss_hot and ss_cold sit on the model bench, with the
   sweep alone (calsweep) kept at tt for the planted trim fault, so that the
   faults took 59 s against 110 s. The three runs after them took 1856, 1689
   and 1810 s on the same machine, so the run-to-run spread is as large as
   the saving, and .ci/run stays near its 30 minutes (1814 s in the last). Shorter spare
   bursts after done were tried and saved 3 % of a regulate run (127.4 against
   123.8 s at tt), and were left out.

47. **The model missed a new offset until the code moved.** The first model
   started the Miller node's relaxation only when trim, th or tie changed, so
   an offset set between calibrations was not seen until the next trial code;
   the logic bench had to restart the relaxation from outside the model.
   model_run.sv was not affected, since entering the safe state moves th.
   Fix: vos and w_half are in the model's sensitivity lists; the logic bench
   sets the offset alone and gives the same figures (0 failures in 5853
   checks, and 225 with the planted bit-index fault).
48. **The datasheet's waveforms were too large.** ngspice's linearize takes the
   transient's own step (0.1 us here, about 5 MB for regulate's 7 ms) and
   cutout took no time window in the run tried. Fix: regulate.sp interpolates
   its vectors onto a 1 us scale in a plot of their own (0.87 MB a run, no
   measurable run time); gnuplot's enhanced text turned the underscore in
   corner names into a subscript, so every plot uses noenhanced.

## Matching as drawn

Centroids are printed by `make core` from the script's placement; offsets are
of a device's centroid from its partner's.

| devices | offset x, y |
|---|---|
| input pair M1, M2 (cross-coupled quad, two rows) | 0, 0 um |
| loads M3, M4 (interdigitated, one row) | 0, 0 um |
| tail source MT against stage 2's load M7 (one row) | 0, 0 um |
| stage 2's M5 against the load M3 (row above) | 1.3, 20.2 um |
| trim DAC bits 1 to 7 and the half cell, to the array's centre | 0, 0 um |
| trim DAC bit 0 (one unit) | -75.8, -1.8 um |

Wiring on the nodes that matter most (`make pex`): lb 36.2 fF, la 38.5 fF,
n5 89.2 fF, the OTA output 36.3 fF, Rz's end ra 55.3 fF, the Miller
capacitor's plates 308 fF (top, ca) and 719 fF (bottom, cb), and the DAC's
gate line vbt 6.94 pF (mostly the units' gate poly over field).

What the drawn core changed at tt: the schematic column is the sign-off run
of the schematic core (clean clone of 7210322), the extracted column the
sign-off run of this layout (clean clone of 67a5eff).

| figure at tt | schematic | extracted core |
|---|---|---|
| OTA gain | 107.02 dB | 106.99 dB |
| crossover | 3.10 kHz | 3.15 kHz |
| tau1 | 9.99 us | 9.78 us |
| phase margin at 1 k, 100 k, 10 MOhm | 107.5, 108.5, 106.1 deg | 107.2, 108.2, 105.8 deg |
| phase margin at 100 MOhm | 86.7 deg | 86.1 deg |

## The trim step as a ratio of resistors

Figures below are of the extracted core unless they say schematic; runs
named `signoff sim ...` are of signoff/arostat.toml.

49. **The held code drifted in proportion to its correction.** The trim
   current came from the 1 uA input through the compact reference diode, a
   device of unlike geometry, so I_lsb moved against Gm with temperature:
   with 5 and 10 mV planted at the OTA's input (scratch copy of the drift
   bench, tt), the 85 C code held at -40 C was 0.53 and 1.12 mV off. The
   drift rows passed only because the seeds' raw offsets are small. Fix
   (cells/bias.spice): 256 of the DAC's own sub-units (W=1u L=36u) in
   parallel carry vref / R_t, and an amplifier holds their drain x at vref
   by moving the DAC's gate line itself. Each DAC unit is four of the same
   sub-units in series, so I_lsb = vref / (1024 R_t) by count, and no offset
   lies between the reference's gates and the DAC's. R_t is tailgen's rppd
   segments with rhigh in the same share, so the step is vref times a ratio
   of resistors: 150.2 to 154.7 uV over the four corners (sign-off run of
   make test, extracted core), where the compact diode gave 131 to 187 uV.
50. **The reference amplifier's tail was starved.** The first amplifier was
   an NMOS pair at x's 1 V with source degeneration to lower its gm; at
   ss_cold the degeneration left the tail 36 to 51 mV of drain voltage, and
   the gate line slewed at 1.6 V/ms at power-up. Fix: two PMOS followers
   lift vref and x by one Vsg, and a long pair (W=2u L=20u) sets the gm
   without degeneration.
51. **The reference loop had 30 degrees.** Both the gate line (about 220 pF
   of gates) and x are high-impedance nodes. A zero from Rz = 1.5 MOhm and
   Cz = 22 pF on x gives 62.8 to 68.0 degrees at 15 to 35 kHz over the
   corners (`biasbuf --schematic`, four corners); 260 kOhm with 11 pF gave
   30 degrees.
52. **tailgen set most of the step's spread.** Over 10 seeds at ss_cold the
   step's sigma was 4.8 % of its mean (7.0 % on another draw of the same
   seeds after a netlist change), against 4 %. Runs with the mismatch left
   on in one block alone (scratch copies of those seeds) gave 3.3 % for
   tailgen, 1.1 % for the OTA (its tail copy), 0.5 % for bias and 0.1 % for
   the DAC. tailgen's reference side (4 units) set both the K ratio's
   voltage error and the copy to the OTA's tail. Three changes were tried
   (`trim --samples 10`, sigma over mean at tt, ss_cold and ff_hot):
   - the NMOS mirror alone in strong inversion, currents and R as before:
     3.7, 5.0 and 3.0 %;
   - the K pair at 16 and 128 units on R / 4 with a weak-inversion mirror of
     28 units a side: 3.0, 3.9 and 2.4 %;
   - the K pair at 16 and 128 units on R / 4 and the NMOS mirror in strong
     inversion (W=1u L=100u, gm/I about 5 /V, so that its mismatch scales K
     by a ratio that does not move with temperature): 2.5, 3.3 and 2.1 %.
     This one is kept (cells/tailgen.spice).
53. **The model's nulled operating points did not converge.** With the
   larger tailgen the weights deck's operating points failed gmin and
   source stepping, and ngspice's transient fallback (10 us) ended before
   tailgen had started, so the bits read -2.14 V. A DC sweep's first point
   failed where an operating point from the nodeset did not. Fix
   (model/weights.sp): each point is an operating point from the nodeset,
   and the null's gain is 10 uS in place of 1 mS; e then stays within 3 mV
   at code 0, where the pair's curvature changes a weight by 0.05 %. Every
   point then converges at tt and ss_hot, but two (bit 5 and the half cell's
   search side) still fail at ss_cold (signoff/pending). At 5 uS every point
   converged at all three corners in a clean-clone run of .ci/run (agreement
   0.0008 to 0.0028 mV); signoff's unit guard then reads agree_mv as
   missing its prefix and needs as_printed, which is not landed yet.
54. **A trim operating point fell back to a transient.** At ss_cold, seed 2,
   the first operating point of the trim bench failed gmin and source
   stepping, and the transient fallback gave a span of 1021 mV. A nodeset of
   the gate line (vdd - 0.74 V) and of x (1.0 V) in held.inc, drift.sp,
   ota.sp, biasbuf.sp and model/weights.sp lets it converge; the drift
   bench runs on the default solver, since with KLU its operating points
   fell back on a transient at tt.
55. **Start-up runs stopped with 'timestep too small'.** With the stacked DAC
   and the larger tailgen, the tailgen bench stopped during one of its two
   ramps, and the powerup, regulate_100meg and model calibration runs at the
   end of a vdd ramp, at different corners. Two causes were seen in the
   waveforms. tailgen's start-up node x flipped in nanoseconds when the
   keeper overtook XS2 (0.1 to 0.5 V in 1 us at ss_cold); it now carries
   0.2 pF. Below about 1.9 V of supply the reference amplifier's followers
   saturate, the gate line is pulled low and x rises to vdd, and the loop
   recovers by slewing once the supply passes 1.9 V. The calibrating
   benches and powerup set a charge tolerance of 1e-17 C, and the tailgen
   bench, which judges tailgen's start alone, holds the trim reference off
   (its vref at vss); its 1 uA input comes up with the supply.
56. **Some seeds' offsets move with temperature.** With the trim step a
   ratio of resistors, the drift bench's planted offsets of -10 to +10 mV
   move the held sensor voltage by 0.088 mV at most, and 1 mV planted at the
   reference amplifier's input changes that by under 5 uV. Over the 10 seeds
   at tt, however, samples 1, 4, 5 and 6 (raw offsets -2.7, +2.8, +2.6 and
   +4.9 mV) drift by 0.40 to 0.52 mV from -40 to 85 C: the code found moves
   by two to four steps (sample 4: codes 148, 146 and 145), so the raw offset
   itself changes with temperature, while samples 3 and 8 (+0.3 and -2.8 mV)
   do not move (sign-off run of make test). The seeds that passed before
   this change had smaller raw offsets; note 17 had already seen about
   0.07 mV a mV with positive raw offsets on the old reference. Runs of
   sample 4 with the mismatch left in one block alone did not reproduce it,
   since switching the other blocks' mismatch off changes the draws. The
   source is not isolated; the three drift rows over seeds stand in
   signoff/pending.
