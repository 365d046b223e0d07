# Design notes

Each design failure met, with its cause and fix, in the order met. Figures name the run that made
them and are schematic simulations (ngspice 45, IHP SG13G2 models, `signoff sim`) unless marked.

## Simulation set-up

1. **Ring period off by 1.5 % with a 10 ps step.** A five-inverter ring read 324.2 ps with a 1 ps
   step, 329.5 ps with 10 ps (gear). Cause: gear's damping at large steps adds delay. Fix: trap
   (the default) at a 5 ps step reads 324.6 ps (0.1 % off) at a fifth of the 1 ps cost; every
   bench uses `.option method=trap` and `.tran 5p`. Run: a 9-device probe deck at tt, before the
   project's benches existed.
2. **Cost doubled by reltol = 1e-4.** The probe took 1.2 s of analysis for 10 devices over 10 ns
   with reltol = 1e-4 (the kit notes' cure for 'timestep too small'), 0.35 s with ngspice's default
   1e-3 at the same period error: about 3.5 ms of CPU per device per simulated nanosecond. Fix: the
   default reltol; a bench that meets 'timestep too small' gets the option in its own deck. The
   whole circuit's measured cost is under R11 below.

## Measurement code

3. **Phase read 0.7 deg off on a carrier straddling the seam.** The first `carrier_phase` took the
   pulses whose rising edge fell in the reference period; with the +/-10 deg sawtooth of R4 the
   first pulse of a period started before its refclk edge and was dropped, so seven pulses were
   averaged. Fix: the window is moved so that its ends fall half a cycle from the signal's own
   mean pulse centre, and exactly eight pulses are required. Shown by
   `test_phase_across_the_seam_with_a_sawtooth`.

## Blocks

### Ring and bank

4. **Triode header bank: range against step.** Binary PMOS headers switched fully on cannot give
   both the 2.5:1 range and steps under 1 % of the carrier: the ring's frequency follows vring
   (about 10.9 GHz/V x (vring - 0.58 V) at tt), so code 0 must starve the ring (vring near
   0.78 V) and code 255 must hold it within 100 mV of VDD; with triode units the relative
   conductance step at the low codes is then large (116 MHz at code 0 to 1 at tt, 174 MHz at
   fast_cold; f(0) 4.46 GHz at fast_cold). Fix: units that are current sources (saturated, gates on
   a shared bias from a diode-connected PMOS and an rppd resistor, switched by wide PMOS on the
   inverted bits), so I(code) is linear: 18.6 MHz worst step at tt, 26 MHz at fast.
5. **Slow corners short of range with the (VDD - Vsg)/R bias.** That reference gives about 2.2x
   less current at slow than at fast, so with the unit sized for the fast corners' steps, f(255) is
   2.95 GHz at slow and 2.75 GHz at slow_cold (vring 0.94 V, 140 mV of headroom unused), against
   3.85 GHz. See the go/no-go analysis below.
6. **Wrong ring modes.** A skew PMOS much wider than the input NMOS gave -90 and 135 degree modes:
   width ratio kept at 1.33. A cross-coupled PMOS of 0.4u let a common-mode (p = n) mode win at low
   vring (1 GHz at code 0, tt): 3.0u holds 45 +/- 3 degrees down to vring 0.72 V (costs about 7 %
   of f).
7. **Garbled release at slow_cold.** The footer (run, a VDD-level signal) turned on 200 ps before
   the header (runb from a weak inverter on vring), so stage 0 pulled down with no pull-up. Fix:
   runb from the stage's own inverter on VDD (12u NMOS): both release within about 50 ps.
8. **Shared footer.** One footer for the four stages is a sneak path (stage 0's outn through its
   input NMOS, the common tail and the other stages' on input NMOS to their parked outp): the ring
   parked wrong and ran with p = n. Fix: a footer and header per stage.
9. **Slow code changes.** An NMOS pass of the bias to the unit gates was barely on with its source
   near 0.6 V (codes took over 2 ns to act): PMOS switches on the inverted bits. Units of
   2.4u/0.5u made the bias settle in tens of ns: 0.6u/0.13u units with a 32-unit diode settle in
   about 1 ns.

### Duty-cycle-correction buffer

10. **First stage biased directly by vdcc: far too steep.** The output duty went from 39 % to 98 %
    for vdcc 0.60 to 0.65 V at tt, so the loop needed a very weak amplifier, which slewed vdcc
    from 0 at 8 mV/ns and never settled in 40 ns; a stronger one oscillated. Fix: a first inverter
    self-biased by a 60 kohm rhigh from its output to its AC-coupled input, so the input sits at
    its own trip point at every corner; vdcc trims gently through a weak long inverter on n1
    (69 %/V at tt).
11. **Filter level.** Equal-size NMOS and PMOS in the filter transmission gates left the filtered
    level off the true mean of out: a 2.5 % duty error at tt. Fix: PMOS 3x NMOS.
12. **Mean against crossing.** The loop equalises the means of out and outb; with the out driver
    at P/N 2 that mean did not match a 50 % crossing at VDD/2 (+0.7 % at tt). Fix: P/N 1.7.
13. **Wake from vdcc = 0.** Parking vdcc at 0 in sleep cost the whole slew at every wake. Fix: the
    vdcc capacitor is split, 130 fF to VSS and 120 fF to en, so en's rise lifts vdcc to 0.48 VDD,
    near its working point: settles in 12 ns at tt, 16 to 27 ns at the fast corners (dcc bench).
    en then carries about 125 fF a buffer, so gamutphase distributes en through an sg13g2_buf_16.
14. **Slow corners: no output.** At ss and 1.08 V the self-biased first inverter's output swings
    only 0.33 to 0.78 V at 3.5 GHz and the chain does not reach full swing; vdcc hunts with a period
    of about 10 ns. A wider first stage with a larger coupling capacitor toggles at slow but loads
    each ring phase with about 3 fF at fast. Open (pending).

### Selector, prescaler and driver

15. **Tri-state selectors too slow.** Clocked-CMOS tri-states sharing a node (four, then two)
    lost the swing at 3.5 GHz even at tt (effective fanout near 5). Fix: a tree of NAND2 2:1
    multiplexers, the last NAND2 with split NMOS stacks so both inputs see one delay.
16. **Select lines.** A select change took about 1.2 ns to settle through weak buffers: stronger
    select buffers.
17. **Driver duty.** +6 % duty at tt from a last stage with P/N 1.5 and a weak NAND PMOS: P/N 1.35
    and 1.3; a taper of 2.5 lost the swing at slow: taper 1.7.
18. **Slow corners.** Through the ten selector gates and six driver stages the output duty depends
    on the select at slow (53 % at select 0, 33 % at select 3) and narrow pulses collapse; the
    prescaler fails above 3.5 GHz at slow. Open (pending).
19. **Ring jumps to a 5 GHz mode under strong injection.** A wider injection switch (5u/7u,
    8u/11u) or a longer pulse (113 to 185 ps) knocked the ring into a mode near 5 GHz at -1.6 %
    detuning, and loaded it (-6 % and -13 % of f). Kept: switch 3u/4u, pulse 67 to 157 ps
    (fast_cold to slow). The lock range is then lopsided and short of +/-2 % (block bench: at
    fast, code 20, +2 % locks and -2 % slips; at tt, -1 % already jumps to the 5 GHz mode). Open
    (pending): the whole-circuit runs at tt lock at the searched codes (carrier bench).
20. **Injection pulse a runt at slow_cold.** The pulse comes from a three-high NAND3 with inj_en,
    too slow there (inj_p peaks at 0.45 V; block bench). A pulse from NAND2(a1, a2), masked by
    inj_en in a second NAND2, was full swing at every corner, but went with the bank of note 23
    and was taken back with it; it returns with the next ring (pending).
21. **Fine bits fed from the logic pins.** To stay in a device budget the first bank fed the fine
    units from the f[4:0] pins themselves, so the logic's outputs would have supplied the ring.
    Fix: each fine unit fed from VDD through a PMOS switch on the inverted bit, like the code units
    (5 inverters and 5 switches more). Fine is held at 16 in every bench; the fine word's
    monotonicity is not yet shown with this bank.

22. **Ring started in its common-mode (p = n) mode from injgen's run** (with the injgen of note 20,
    since taken back). With the pulse made by
    NAND2(a1, a2), an inverter and the inj_en mask NAND2, the end of inj_p came four gates after
    a2, but run still rose three gates after it: run released the ring while the switch still
    pulled stage 0's outputs together, and the whole circuit ran at 2.57 GHz with ph0 and ph4 in
    phase (carrier bench at tt, code 68: wake 100 ns, no lock). The free-running runs, with run
    from a bench buffer, had not shown it. Fix: the run latch is also set by pbd, the pulse's end
    two gates late (as late as inj_p's); the same run then reaches 3.46 GHz at 20 ns in the
    45-degree mode (ph1 at 42 deg, ph4 at 192 deg from ph0) on its way to lock. run still does not
    depend on inj_en.
23. **A stiffer bank lost the lock at tt.** A second bank (units 2.4u/0.26u instead of 0.6u/0.13u,
    base 56 units, switches on the VDD side) reached 3.42 GHz at slow (block bench) against
    2.95 GHz, but in the whole circuit the ring did not lock at tt: at code 69 (+0.41 %) it ran at
    2.6 GHz in its common-mode mode after the first injections (carrier bench, tt; wake 100 ns,
    lock_ppm 321782), and six of eight mismatch samples at tt did not lock either. The first bank
    locks at tt (code 125: lock 0.24 ppm, wake 21 ns, phase deviation 1.7 deg, duty 49.5 to
    50.0 %; carrier bench on the same selector, DCC and injgen of note 22's kind). Kept: the first
    bank with note 21's fine fix and the first injgen. Why the stiffer bank upsets the lock is not
    found yet (pending: ring-lock-range).

## Go/no-go at the slow corners (review finding R1)

Block runs of the ring with its bank (the ring designer's range bench, schematic, fine = 16, 3 fF
of DCC load per phase) gave f(255) = 2.95 GHz at slow and 2.75 GHz at slow_cold with the kept
bank, and 3.42 GHz at both with the stiffer bank of note 23, against the row's 3.85 GHz (budget
4.0); with the stiffer bank vring reached 1.0 V on the 1.08 V supply, so the bank had used its
headroom, and the loaded stage delay at the top code was 1/(8 x 3.42 GHz) = 36.5 ps against the
31 ps budget. The sign-off figures at every corner are in the README's table (range bench).

Why: (a) every stage carries a series footer and header (120u each, gate run/runb) in its pull-down
and pull-up paths, for the parked start; at 2x the input width they cost about 25 % of f, at 5x
still about 10 %; (b) the cross-coupled PMOS (3u), needed against a common-mode mode at low vring,
costs about 7 %; (c) each phase node carries two DCC inputs (1.5 fF each), the injection switch or
dummy (3u/4u) and about 1 fF of wire; (d) the (VDD - Vsg)/R bias gives 2.3x more unit current at
fast than at slow_cold, so the base and unit sized for fast f(0) <= 3.15 GHz and 35 MHz steps
leave the slow corners short of current at the low codes (no oscillation below vring 0.8 to
0.84 V at codes 0 to 31) as well as at the top.

What the next circuit changes: (1) take the park devices out of the signal path: park with small
parallel devices on the outputs and release by the supply (vring switched by the bank's own
switches), so the stage's pull-down is the input NMOS alone; (2) re-size the stage at ss, 85 C for
31 ps with its real loads, and weaken the cross-coupled pair once (1) removes the common-mode mode
that it was fighting; (3) a bias whose unit current does not fall at slow (threshold-referenced,
with a start-up device and the vbp node outside its loop; a first try relaxation-oscillated), so
that the base can rise at slow without pushing f(0) at fast above 3.15 GHz; (4) a DCC input of
less than 1.5 fF once the DCC's first stage is reworked for slow (note 14). Until then the slow
and slow_cold rows stay on the pending list with their figures.

## Cost of simulation and CI time (review finding R11)

Measured by the benches from ngspice's own account (`rusage`: analysis CPU seconds over simulated
nanoseconds; the same figures `.option acct` prints), in the clean-clone `.ci/run` of commit 36498c4, 8 workers
on 8 cores:

- free-running `core` with its selector load (the search's runs): 2.66 CPU-s per simulated ns
  at tt;
- `gamutphase` locked (the carrier bench's runs): 3.31 CPU-s per simulated ns at tt.

A carrier point is a search (8 to 15 distinct trials of about 10 ns) and one or two locked runs
(140 ns, then 97 ns for a second end code): about 15 to 20 CPU-minutes, against the 8 planned;
13 points (5 corners and 8 mismatch samples) take most of the run. The whole `.ci/run` took
about 61 minutes on this 8-core machine (its spec check 3598 s), over the 60-minute ceiling and
the 30-minute aim: a miss, on the pending list (ci-time). `.ci/run` now prints its wall time also
when it fails. What would bring it down next: a run is one mismatch sample, so the search trials cannot be
shared between samples; the levers left are the selector's 177 MOS in every search deck and a
shorter second end-code run.

## Sign-off run findings

24. **Retry message voided the run.** The runner's retry after a non-converging operating point
    echoed ngspice's own error lines on stderr; signoff reads a command's output for such lines and
    voided the carrier runs at slow_cold and at tt sample 4 although the retry had run. Fix: the
    message names the retry without quoting ngspice.
25. **Sleep bench at slow_cold: no operating point** ('trouble with node refclk'). Fix: the deck
    starts from 0 V (uic); the figure is taken after 200 ns. Re-run with `signoff sim ... sleep`:
    0.038 uA at slow_cold, 0.104 uA at tt (as before the change).
26. **The planted fault can't be caught yet.** The fault targets dcc_stable, which fails at slow and
    slow_cold without it (no DCC output there), so `faults` reports that it catches nothing; it is
    on the pending list until the DCC runs at the slow corners.

## Whole-circuit benches in one session (review findings F1, F2, F9, F10)

Runs named below, each `signoff sim signoff/gamutphase.toml carrier --corner tt --samples 0`: m1 on
commit 3bb409e (the first circuit); a1 on the first circuit with the selector group's first round
(commit 9444138) merged in.

27. **Search and lock on different mismatch draws (F1).** Each search trial was its own ngspice
    process on a `core` + `phsel` deck, the locked run another process on the whole circuit; draws
    follow instance order, so in a sample the ring that locked was not the ring searched. Fix:
    `carrier` and `range` run one ngspice session a corner or sample in pipe mode (`ngspice -p`,
    `gamutphase/runner.py`): the transient stops at each logic event (`stop when time=`), the pin's
    source is altered and the run resumes; the code changes while the ring runs, one clock-to-output
    after a refclk edge, as the logic changes it. Every deck starts from 0 V (`uic`) in sleep, so no
    operating point is needed at slow_cold and nothing is retried.
28. **Maximum step for the long runs.** On the first circuit's core, free-running at code 128, tt,
    12 ns, one deck run at each maximum step with trap: against 2 ps the period reads +0.085 % at 5 ps,
    +0.39 % at 10 ps and +1.55 % at 20 ps; the phase between ph_r[0] and ph_r[1] moves 0.012 deg at
    10 ps, the DCC output's duty 0.07 %; cost 38.7 s at 5 ps against 23.3 s at 10 ps. The whole-
    circuit benches use 10 ps: the search measures frequency differences between codes taken with
    the same step, and the phase and duty errors are far inside their budgets. reltol = 2e-3 instead
    of 1e-3 saved nothing (9491 against 9659 iterations on 25 ns at tt).
29. **div8 miscounted at code changes with one threshold on ph_r[0].** A ring edge taken where
    ph_r[0] crosses a fixed level misses cycles when the code moves vring (the node's swing moves
    past the level). Fix: ring edges are the zero crossings of ph_r[0] - ph_r[4] (`chip.ring_edges`).
30. **div8 counted over the whole search caught pulses lost while the code moved the ring.** With
    the first circuit's DCC (AC-coupled first stage) a code step leaves one narrow pulse at a ph
    output about 1 ns after the step, which the selector drops (carrier at tt in the sign-off run of
    commit 1864382: 2 of 21 intervals; run a1: one interval at 13.46 ns, across the change from
    code 128 to 96). The calibration logic counts only after
    8 reference periods at a new code (architecture section 3), so such a pulse never enters a count.
    Fix: `carrier` checks div8 in each trial's settled stretch (from its settled window to the next
    code change), as the logic would count; at tt the first circuit then passes (run m1: 8 intervals
    checked, none miscounted; lock 18.7 ppm, phase 1.84 deg, wake 13.8 ns, 7.62 mW, 19.5 CPU-min,
    3.62 CPU-s per simulated ns, 323 ns simulated).
31. **First-round ring in the whole circuit: no lock.** Ring group round 1 with the first-round
    selector and the first circuit's DCC, carrier at tt: search 9 trials in 79 ns, end codes 50
    (+0.42 %) and 49 (-0.10 %), lock 12001 and 16797 ppm (not locked), 11.9 mW, 19.9 CPU-min.
    Cause: the injection cannot pull even the ring's shift between free running and injection
    (ring notes R16). Fix: the ring group's second round (lock first).
32. **First-round selector in the whole circuit drops pulses at a steady select.** With the first
    circuit's ring and DCC, carrier at tt (run a1): locked (0.20 and 31.7 ppm) and phase 0.88 deg
    at code 123, but at code 126 (+0.70 %) out misses one falling edge in the second period of
    sel = 7 (207.5 ns: ph7 swings 0.08 to 1.12 V normally, out stays high for a cycle) and in the
    first periods of sel = 2 and 6, so the phase measure finds 7 pulses in a reference period.
    Cause not found from the saved nodes (the selector's inner nets were not saved); passed to the
    selector group's second round.

## Second round of the block groups, and why this circuit does not take it yet

The three block groups (ring, bank and injection; duty-correction buffer; selector, prescaler and
driver) were redesigned on side branches for the corners and mismatch, each with its own block
benches (`benches/ring.toml`, `benches/dcc.toml`, `benches/sel.toml` there). The branches are kept
in this repository's history (one merge, of the integration branch int8, that takes none of their
files); their notes, with every attempt and its run, are `docs/notes-ring.md`, `docs/notes-dcc.md`
and `docs/notes-sel.md` on those commits. The whole circuit of this commit is still the first
circuit: with one new block alone in it the function row or the phase row fails at tt (notes 33 and
34), and the three together, which lock at tt and fast, cost twice the CI time (note 39).

33. **New DCC in the whole circuit: the wake takes 30 ns and the second code's lock window reads the
    settling.** The DC-coupled crossing detector (DCC branch at 7b90d2b: both edges from the crossings
    of the pair, inputs 0.85 to 1.5 fF, duty 50.1 to 50.6 % in the eight tt samples, fault caught at
    tt, fast and fast_cold) with the selector branch at 47da7aa and the first circuit's ring; carrier
    at tt (run a2): code 122 locked (7.65 ppm), phase 1.14 deg, duty 50.38 to 50.45 %, 11.1 mW; but
    after the 4-period sleep the DCC outputs start at about 30 % (ph[0]) and 24 % duty (ph[4]), the
    selector passes nothing for 9 to 20 ns after en, ph[0]'s phase moves 193 to 211 deg over 7 to
    30 ns, and code 119's lock figure (27 to 64 ns after en) reads 518 ppm: no phase or duty figure
    (F2 works as meant), function fails. Cause: the buffer's wake from sleep (its integrator and
    filter start far from the running point); fixed in the DCC group's third round (note 38).
34. **New selector with the first circuit's DCC: one pulse lost a reference period.** Selector branch
    at e786cc8 (two-level 4:1 then 2:1, per-phase devices as separate unit instances, div8 exact to
    4.35 / 4.38 GHz at slow / slow_cold in its block bench) with the first circuit's ring and DCC;
    carrier at tt (run c2): both codes lock (0.17 and 73.7 ppm), phase 1.02 deg and duty 49.8 to
    50.2 % at code 123, 9.18 mW, but at code 126 (+0.67 %) out loses one pulse every reference period
    at a steady select (207.2 and 209.5 ns at sel = 7), so that code's phase is not measured and the
    phase row would fall from met to unmeasured at tt. Run a1 (its first round) showed the same. With
    the new DCC (run a2, code 122, +0.77 %) no pulse was lost. Cause, not confirmed: the old DCC
    passes the narrow pulse that the injection makes once a reference period when the ring is
    detuned, and the new selector, sized for an input of two inv_2 (7.0 um of gate), drops it. The
    selector and the new DCC go in together.
35. **Selector second round, block figures** (branch at e786cc8; block runs there, schematic): div8
    exact to 6.12 / 4.35 / 4.38 / 8.20 / 8.21 GHz at tt / slow / slow_cold / fast / fast_cold (first
    round 6.13 / 3.63 / 3.96 / 8.22 / 8.22); skew 0.02 to 0.03 ps at tt and the fast corners; grid
    deviation at out over the eight tt samples 1.29 to 2.53 deg (first round 1.37 to 6.08; target
    1.0): the per-instance length draw (2 nm, 1.5 % of current at 0.13 um) sets it even with units;
    at ss a select change lands about 5 cycles late (the retiming flop's two clock phases are 50 ps
    apart, so a C2MOS stage is transparent for 57 ps), so the duty spread between selects is 13.8 /
    15.0 % and R7 1.24 to 1.39 ps at slow / slow_cold. 259 MOS in phsel (first round 153).
36. **DCC second round, block figures** (branch at d537552): output stage for two inv_2; at tt,
    fast and fast_cold overshoot 2.2 / 6.6 / 13.0 %, duty 50.0 to 50.7 %, loop gain 33 to 55; no output
    at slow and slow_cold in any of the attempts (first stage held to about 1 um of gate by the
    1.5 fF input budget: its edges at ss, 1.08 V are 100 to 140 ps and the chain after it multiplies
    the duty error by 1.5 to 2.5 a stage); an AC-coupled first stage held at its trip point by a
    Mohm DC path gave output at all five corners with ideal resistors, but the kit's rhigh puts about
    8 fF per Mohm at each end on that node and the loop then does not lock; delay spread over the
    eight samples sigma 2.18 ps against 0.5 ps.
37. **Ring second round, block figures** (branch at 7525840; `ring_lock` and `ring_range` there,
    schematic, code given at tt and slow_cold, searched at the others). A pulse on stage 0 can delay
    ph_r[0]'s rising edge by holding it (up to 90 deg at tt, 163 deg at ss, -40 C with 6u/8u
    switches) but can advance the ring by no more than about 6 deg, since stage 0's own inputs pull
    it back: the ring locks only while the delay asked, 2880 (e + d) deg, stays inside a window. Fix:
    switches 6u/8u, a pulse of about 0.6 T from a three-inverter replica on vring, and a pre-shift d:
    inj_en takes 9 of the bank's 96 reference units out of its diode (+10 % current, +4 to 6 % of f)
    so that the window sits on the searched code. Lock at -1, 0 and +1 % at tt, fast and fast_cold;
    at slow and slow_cold -1 and 0 % lock and +1 % loses a carrier pulse (a share of current moves f
    by only 0.4 to 0.63 of it at ss); +/-2 % not run; wake at e = 0 15.9 to 27 ns; injection
    disturbance 1.9 to 2.2 deg at tt and the fast corners (budget 1.5), 0.41 to 0.44 at the slow.
    Cost of the fix: f(255) at slow 3.92 GHz (4.015 before; budget 4.0, row 3.85). Sleep of ring and
    bank 5.16 uA at fast (budget 2). The first round's attempts are R1 to R20 there, this round's
    R21 to R27, and every lock attempt (1 to 12, failures too) is in its `docs/lock-range.txt`.
38. **DCC third round: the wake.** Cause (block bench `dcc_wake` on the DCC branch, a parked
    ring-like source released 2.3 to 4.6 ns after en): while the ring is parked the buffer's output
    sits still, its filters were joined at en, so the amplifier read a full-scale error and moved
    vdcc 0.1 to 0.2 V before the first ring edge; the loop then swung out to 91 % duty (a 9 % pulse);
    and vdcc's start came by charge sharing through a 0.3u/0.6u switch, about 10 ns. Fix (80 MOS, from
    60): an activity detector (a switched-capacitor pump on the output) raises `act` after about
    three output periods, which a parked ring never does; until then the filter nodes are shorted,
    the amplifier is cut from vdcc and a wide path presets vdcc to 0.52 VDD in under 1 ns; the slow
    switch stays as the permanent path (widening it raised the fast_cold overshoot from 13 to
    23.5 %: it is a lead-lag the loop's phase margin relies on). Block figures (branch at a3f0e82):
    wake to 48..52 % and 1 deg at most 12.8 ns at tt, fast and fast_cold, after a long and a short
    sleep alike, no pulse narrower than 43 % of a period after the first 3 ns; dcc overshoot 0.6 /
    4.4 / 10.7 % at tt / fast / fast_cold; duty 50.06 to 50.57 % in the eight tt samples; fault
    caught at those three corners; slow corners still without output.
39. **The three later rounds together lock at tt and fast, at twice the cost.** The whole circuit
    with the ring's second round (7525840), the selector's second (e786cc8) and the DCC's third
    (a3f0e82), kept in this history as the merge of branch int8; carrier at tt and at fast
    (`signoff sim ... carrier --corner tt` and `--corner fast`, `--samples 0`, runs c8tt and c8fast,
    machine shared with other runs), schematic:

    | corner | end codes (e) | lock ppm | phase deg | duty % | wake ns | power mW | CPU-min |
    |---|---|---|---|---|---|---|---|
    | tt | 54 (+0.69 %), 52 (-0.26 %) | 0.27, 13.1 | 1.47, 1.28 | 50.37..50.43 | 16.5 | 15.4 | 35.2 |
    | fast | 23 (+0.67 %), 22 (-0.02 %) | 0.40, 17.4 | 1.66, 1.28 | 50.39..50.55 | 21.8 | 19.2 | 36.4 |

    At fast the first circuit read 16.7 deg (not locked). div8 exact in every settled stretch, the
    select after the wake on sel = 3 within 2.1 deg of sel = 0. Not run yet: slow, slow_cold,
    fast_cold, the mismatch samples, range, sleep, dcc. Why this commit does not take it: 6.1 to
    6.5 CPU-s a simulated ns (first circuit 3.6): about 36 CPU-minutes a carrier point, so the
    sign-off would need about 80 minutes on 8 cores, against CI's 45 (and its own 120 on a slower
    machine of the same kind); the DCC (80 MOS x 8) and the selector (259 MOS) doubled the
    devices. Next: fewer devices in the DCC's activity detector and the selector's units, a
    shorter sleep bench (about 12.5 CPU-minutes a corner on the first circuit), then the other
    corners and the samples.
40. **F14 judged against an unlocked run.** In the sign-off run of 9b40e1f, tt samples 4 and 8 were
    refused with "out lags ph3 by 192.7 deg, against 56.9 deg behind ph0 at sel = 0": the worst
    code's run had not locked (529 ppm), so its lag behind ph0 meant nothing, and where that run
    gave no lag at all the check was skipped. Fix (commit after that run): the reference lag is taken
    only from a locked run, the worst code's or else the other's, and with no locked run the bench
    fails and says the select could not be checked. Not re-run in a whole sign-off; carrier at tt
    on the fixed bench (run fin, `signoff sim ... carrier --corner tt --samples 0`) gave the same
    figures as the sign-off run (18.7 ppm, 1.84 deg, 13.8 ns, 7.62 mW) and exited 0. Also open from that run: tt sample 1 had only two
    div8 intervals inside the trials' settled stretches (tt: 8), one miscounted; the stretches run from
    a trial's settled window to the next code change, which the bench's short trials leave brief.
