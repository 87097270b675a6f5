# Design notes

Each design failure met while building arostat, with its cause and its fix.
Figures are from the schematic (ngspice 45, ihp-sg13g2 models); each note names
the run that showed it.

## First cut (issue 2)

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
   drew 0.1 uA at 200 um of length (ff, 85 C, 3.6 V). Run: tests/cases/tb_vdddet.sp.
   Fix: a PMOS diode in series lowers its Vsg by about |Vtp|; 20 devices of
   0.5u/50u now draw at most 12 nA, and the trip spread narrowed from 0.74-0.86 V
   to 0.71-0.77 V.
9. **vdddet at power-up.** At ss, -40 C with a 100 us vdd ramp and vddd = 0, a
   held-low shifter output rose to 0.53 V near vdd = 1 V: every device carried
   less than the ramp's displacement currents, so lo sat near 0.3 x vdd. Run:
   tests/cases/tb_levelshift.sp. Fix: MIM capacitors from y to vss (~96 fF) and
   from vdd to lo (~54 fF); the output now peaks at 6.5 mV.
10. **A false comparator offset from the integrator.** With default tolerances
   ngspice stopped with 'timestep too small' at vbc and showed a -5.5 mV offset
   (-8 mV with trapezoidal integration). Run: tests/cases/tb_comparator.sp.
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
