# Design notes: dcc_buf (review findings F5, R8, R9)

The duty-cycle-correction buffer, redesigned on this branch. Figures are schematic simulations
(ngspice 45, the kit's models, `signoff sim benches/dcc.toml ...` unless a note names a block
prototype). Block prototypes were hand-written SPICE decks run in a scratch folder under `build/`
(not kept); their figures are open-loop duties at the low end of each corner's ring swing (tt 0.8 V,
fast corners 0.6 V, slow corners 1.0 V), vdcc forced.

## The circuit as committed (xschem/dcc_buf.sch)

- First stage, a DC-coupled crossing detector: node b is pulled up by MP2 (gate inn) and by a PMOS
  mirror (d) of MN1's current (gate inp), and pulled down by MN2 (gate inn) and by an NMOS mirror (a)
  of MP1's current (gate inp). At inp = inn the pull-up Ip(cm) + In(cm) meets the pull-down
  In(cm) + Ip(cm) at any common mode and corner: the PMOS paths carry it at low vring, both at high.
- Chain b -> n2 -> n3 -> n4 -> out, P/N 2, fanout about 2 into 14 fF (one inv_2, the filter TG).
- Trim: a second a-mirror branch (MTMA) through MTN (gate vdcc): a ratio trim of b's pull-down that
  scales with the first stage's own current; out duty falls as vdcc rises.
- Loop: out and n4 (out's complement) through TG + rhigh + cmim filters (fo, fob) into a class-AB
  inverter amplifier with split-length (self-cascode) devices: i(vdcc) = gm (fo - fob), integrated
  on 2 x 215 fF.
- Sleep: stage-1 header and footer, amplifier footer off; ps, sf, a, d, b at VSS, so out is low;
  filters cut and equalised at VSS; vdcc at VDD, vk at VSS. Wake: vk joins vdcc (charge sharing to
  VDD/2). en carries about 8 um of gate a buffer (under 20 fF); nothing is coupled to en.

## Results (schematic; bench, corner)

| figure | tt | fast | fast_cold | slow | slow_cold | target |
|---|---|---|---|---|---|---|
| dcc: overshoot_pct (worse of both swings) | 2.6 | 6.5 | 13.1 | fails | fails | <= 25 |
| dcc: duty at 49/50/51 % (low swing) | 50.41/50.44/50.50 | 50.51/50.52/50.46 | 50.45/50.49/50.50 | no output | no output | 48..52 |
| dcc: duty at 49/50/51 % (high swing) | 50.06/50.51/50.81 | 50.40/50.47/50.59 | 50.49/50.47/50.48 | no output | no output | 48..52 |
| dcc: vdcc at lock, V (low/high swing) | 0.66/0.57 | 0.59/0.55 | 0.67/0.65 | 0.48/0.01 | 0.52/0.00 | 0.15..VDD-0.15 |
| dcc: settle_ns (low/high swing) | 12.6/14.9 | 10.3/5.7 | 10.3/10.3 | - | - | <= 35 |
| dcc: idd_ua at lock (low/high) | 270/276 | 370/360 | 369/359 | 89/115 | 56/102 | 500 at tt (0.6 mW) |
| dcc: idd_sleep_ua | 0.0013 | 0.058 | 0.0023 | 0.0010 | 0.0001 | <= 0.25 at fast |
| dcc: cin_inp_ff / cin_inn_ff (low swing) | 0.94/1.25 | 0.99/1.42 | 0.99/1.50 | 0.85/0.99 | 0.85/0.99 | <= 1.5 |
| dcc: duty at 40/60 % input (low swing) | 45.2/62.9 | 50.5/53.0 | 50.7/53.8 | - | - | (range check) |
| dcc_lg: loop_gain | 33.5 | 45.4 | 54.9 | not run | not run | >= 20 |
| dcc_mm (8 samples, tt): duty_pct | 50.14..50.62 | | | | | 48..52 each |
| dcc_mm: delay_ps sigma | 2.18 ps (209.9..216.2) | | | | | aim 0.3 ps |
| dcc_mm: loop_offset_mv sigma | 2.67 mV (4 sigma 10.7) | | | | | 20 mV at 4 sigma |

Runs: `build/signoff/dcc5` (dcc, five corners), `build/signoff/dcc_mm` (tt, samples 1..8),
`build/signoff/dcc_lg` (tt, fast, fast_cold), `build/signoff/dcc_ol` (five corners).

The first stage's own duty error (dcc_ol: loop open, vdcc held at VDD/2, duty of b at the low end of
each corner's swing, 0.6 V at the fast corners): 52.9 % at tt, 49.0 % at fast, 51.0 % at fast_cold,
53.2 % at slow, 58.9 % at slow_cold; within the 10 % budget at every corner. With the loop open out
reads 55.4, 46.3 and 50.9 % at tt, fast and fast_cold, and does not toggle at slow and slow_cold.

Not met: the slow and slow_cold corners (no lock; notes 9 to 13), the 0.3 ps phase spread (note 14),
the 40/60 % correction range at the fast corners (about +-3 %; at tt about -5/+13 %). cin_inn at
fast_cold, 1.498 fF at 0.6 V swing, is at the limit.

Cost: `dcc` about 85 CPU-s a corner (two 120 ns runs), `dcc_mm` about 33 CPU-s a sample,
`dcc_lg` about 45 CPU-s a corner, `dcc_ol` about 5 CPU-s a corner.

## Design failures met, in order

1. **Mirror comparator too weak (first try).** A PMOS pseudo-differential pair into an NMOS diode
   and 1:1 mirror (5T), output node driving a 2.5 fF inverter: 130 ps from crossing to out at tt, no
   output at slow and slow_cold (b swung 0.13..1.0 V). Cause: about 100 uA of input-pair current
   (1.5 fF allows 0.5 to 0.6 um of PMOS gate) into a full-swing node, and the diode's slow
   turn-off. Kit check that explained it: an FO2 inverter chain here has 40 ps a stage at tt, 57 ps
   at slow_cold (deck of five inverters). Fix: see note 4. Block prototype, all corners.
2. **Bazes amplifier and diode/cross-coupled loads.** A complementary self-biased amplifier swung
   0.07..0.33 V at tt (the PMOS tail starved at 0.4 V common mode); PMOS pairs with NMOS diode and
   cross-coupled loads worked at tt but the slow corners did not toggle. Block prototypes.
3. **Latch first stage: symmetric, but the chain could not use it.** PMOS pair with NMOS helpers
   and a cross-coupled NMOS pair: the differential c - a crossed within +-0.3 % of 50 % at every
   corner, but the single-ended chain from a added -6 to -11 % and a 40 % input duty did not pass
   at any vdcc (pulses shrank to nothing). Open-loop centre spread over 8 samples 2.8 ps. Block
   prototype.
4. **Complementary current comparator kept.** b = inverter on one input plus the two mirrors of the
   other input's inverter pair (the committed first stage): +3.5 % at tt and fast, about 0 % at
   slow_cold, toggling at every corner. Block prototype.
5. **Filter loaded the signal path.** With the complement filter on a small chain node through
   12 kohm, the node's duty drifted for 5 ns while the filter charged (vdcc held). Cause: +-50 uA of
   filter current on a node driven with about 50 uA. Fix: filters of about 40 kohm on out and on n4
   (the out driver's input, 2u/1u), not on a weak node. Block prototype at slow.
6. **Limit cycle from the amplifier's mirror pole.** With L = 3 to 4 um amplifier devices the
   mirror node z had 110 to 170 fF and a pole near 14 to 28 MHz, under the loop's crossover: vdcc
   oscillated with a 20 to 40 ns period at the slow corners. Fix: L = 1 um, 1 um2 devices at the
   rails, split-length (self-cascode) devices for gain (about 50 at tt; the plain L = 1 um
   amplifier gave a loop gain of 4 to 13 at tt). Closed-loop prototype.
7. **Sleep paths.** Parking vdcc at VDD left a path through the amplifier's PMOS and its diode
   inverter (23 uA); parking a high and c low left a path through the input pair (23 uA). Fix: the
   amplifier gets a footer; all stage-1 nodes park at VSS with header and footer off, and the
   sources of the diode-connected PMOS sit on the header. Sleep 1 nA at tt, 58 nA at fast (dcc).
8. **Replica complement wrong at slow.** A small replica inverter for out's complement swung
   0.11..1.07 V at slow and gave 62 % where out had 47.5 %; the loop drove vdcc into the rail.
   Fix: the complement is n4, the out driver's own input.
9. **Slow corners, attempt 1: absolute trim.** A resistor-degenerated inverter on b (gate vdcc):
   duty against vdcc -7 to -14 %/V at tt and fast, -60 to -96 %/V at slow: a loop that settles at
   tt oscillates at slow, and one stable at slow has a loop gain under 10 at tt. Block prototype.
10. **Slow corners, attempt 2: ratio trim on the a-mirror (committed).** -30 to -45 %/V at tt and
    the fast corners, but -150 to -300 %/V at slow, and above vdcc of about 0.6 V at slow the
    output stops. With a 1.3 pF integrator slow was stable but vdcc then drifted to the rail
    (note 8); with the committed 430 fF and n4 complement, slow and slow_cold do not lock (dcc:
    no output in the measurement windows, vdcc at 0.01 V at 1.08 V swing). Stacking three
    devices in the trim control did not lower the slow sensitivity. Closed-loop prototype and dcc.
11. **Slow corners, attempt 3: threshold trim later in the chain.** The threshold of n4 (and of n2)
    moved by vdcc-gated, resistor-degenerated branches: at tt the range was only +-2 to 3 % (n3's
    edges are sharp), and at slow_cold a 23 mV threshold shift moved out's duty by 50 %: out's
    swing at ss was incomplete (0.3..1.1 V, 100 ps rise), so small timing shifts became large duty
    changes. Resizing the end of the chain made the slow corners smooth (20 to 50 %/V) but left them
    at -20 to -25 % with the trim saturated. Block prototype.
12. **Slow corners, attempt 4: RC integrator and threshold.** A 15 kohm rhigh into n4's gate (a
    3.5 GHz triangle) with n4's threshold trimmed: +-25 % of range at tt, but no output at the slow
    corners (the triangle's centre, set by the upstream duty, fell outside n4's threshold range).
    Also moves the pulse centre by about 1 ps per % of upstream duty error. Block prototype.
13. **Slow corners, attempt 5: keep-alive currents on the mirror diodes.** Small PMOS/NMOS currents
    into a and out of d (to speed the diodes' turn-off at ss): the two mirrored currents do not track
    and the slow corners stopped toggling. Block prototype.

    Analysis of the slow corners: at ss, 1.08 V the pair crosses near 0.5 V, where both device
    types have about 0.1 V of overdrive; b, limited by the 1.5 fF input budget to about 0.6 um of
    gate a side, has 65 to 100 ps edges, the diodes a and d turn off in the subthreshold (a falls in
    146 ps at slow_cold), and the chain's latency exceeds one period. The duty at out then moves 5 to
    10 times more than at typical for the same change of b's balance, and at the ring swings of the
    slow corners the committed trim either stalls the output or has no range left. What the next
    attempt needs: more drive at ss without more input capacitance (an input pair whose drains are
    held, so the Miller charge now on inn, about 0.4 fF, goes to gate area), or a loop whose
    amplifier bias follows the first stage's current so its gain falls where the trim's leverage
    rises. dcc_ol confirms where it breaks: with the loop open at vdcc = VDD/2, b toggles at the
    slow corners (53 and 59 %) but out does not: the chain after b does not carry b's pulses at ss,
    so the slow corners need a faster first stage before any trim can act. Pending: the dcc_stable
    row and the dcc_swap_inputs fault at slow and slow_cold.

14. **Phase spread over the mismatch samples: 2.18 ps against the 0.3 ps aim.** dcc_mm, tt, 8
    samples: delay from the pair's crossing centre to out's pulse centre 209.9 to 216.2 ps. Part of it
    follows vdcc (-32 ps/V over the samples, vdcc sigma 42 mV: about 1.3 ps), so the ratio trim is not
    quite centre-neutral; the rest (1.74 ps once that is removed) is stage delay. Block prototypes
    with mismatch on one stage at a time (note 3's chain): first stage 1.5 ps, second stage 1.5 ps,
    third 0.5 ps. Every stage's delay spread is its delay (40 to 60 ps) times its current spread (2 to
    4 % for these widths at L = 0.13 um, the dl and dw draws included); the first stage cannot grow
    (1.5 fF), and 0.3 ps needs about seven times less spread: some fifty times the device area in
    every stage, or a latency seven times shorter. Attempts: latch first stage (2.8 ps), larger chain
    stages (3.5 ps: they slowed the first stage), this comparator (1.8 to 2.8 ps open loop, 2.18 ps
    locked). Out of reach with this input budget; 2.18 ps is 2.7 deg, larger than the whole 2 deg
    mismatch budget.

## Checks run by hand

- **Planted fault** (`tests/faults/dcc_swap_inputs.patch`, the amplifier's inputs swapped), applied
  to a copy: dcc at tt, fast and fast_cold prints no overshoot_pct (vdcc at a rail, duty out of
  range, no output); these are the corners where the clean circuit passes.
- **Amplifier disabled** (R9; a copy with the amplifier's footer gate at VSS, not committed): dcc at
  tt prints "FAIL output duty outside 48..52 %" (45.1 % and 44.7 %) and no overshoot_pct.

## Second round (branch blk-dcc2): the slow corners, the delay spread, two inv_2 on out

What is committed this round: the first round's circuit with its output stage sized for one phsel input of two
sg13g2_inv_2 gates (7.4 um): out driver M5P/M5N 5u/2.5u (was 4u/2u), n4 2.4u/1.2u (was 2u/1u); every DCC
bench loads out with two inv_2. Device count unchanged (60). The slow corners are still open; the new first
stage that gives an output there (note 18) is a prototype, not committed, for the reason in note 19.

| figure (schematic, two inv_2 on out) | tt | fast | fast_cold | slow | slow_cold | target |
|---|---|---|---|---|---|---|
| dcc: overshoot_pct (worse swing) | 2.2 | 6.6 | 13.0 | fails | fails | <= 25 |
| dcc: duty at 50/49/51 % (low swing) | 50.40/50.37/50.42 | 50.48/50.46/50.42 | 50.46/50.42/50.46 | no output | no output | 48..52 |
| dcc: duty at 50/49/51 % (high swing) | 50.44/50.04/50.72 | 50.43/50.36/50.55 | 50.44/50.46/50.44 | no output | no output | 48..52 |
| dcc: vdcc at lock, V (low/high) | 0.66/0.57 | 0.59/0.56 | 0.67/0.65 | 0.48/0.008 | 0.52/0.003 | 0.15..VDD-0.15 |
| dcc: settle_ns (low/high) | 12.6/14.9 | 10.3/3.5 | 10.3/10.3 | - | - | <= 35 |
| dcc: idd_ua at lock (low/high) | 325/330 | 435/425 | 433/423 | 94/114 | 55/103 | 500 at tt |
| dcc: idd_sleep_ua | 0.0014 | 0.062 | 0.0024 | 0.0011 | 0.0001 | <= 0.25 |
| dcc: cin_inp/cin_inn, fF (low swing) | 0.95/1.25 | 0.99/1.42 | 0.99/1.50 | 0.85/0.99 | 0.85/0.99 | <= 1.5 |
| dcc_mm (tt, 8 samples): duty_pct | 50.10..50.57 | | | | | 48..52 each |
| dcc_mm: delay_ps | 215.8, 219.0, 216.2, 222.1, 218.9, 218.9, 221.0, 220.4 (samples 1..8), sigma 2.18 ps | | | | | <= 0.5 (aim 0.3) |
| dcc_mm: loop_offset_mv | sigma 2.68 mV (-8.7..-2.1) | | | | | <= 5 sigma |

Runs: `build/signoff/dcc2_5` (dcc, five corners), `build/signoff/dcc2_mm` (dcc_mm, tt, samples 1..8),
`build/signoff/dcc2_lg` (dcc_lg: tt, fast, fast_cold), `build/signoff/dcc2_ol` (dcc_ol, five corners).
dcc_lg (loop gain from two settled points): 32.9 at tt, 45.3 at fast, 54.5 at fast_cold (>= 20); not run at
the slow corners (no output). dcc_ol (loop open, vdcc at VDD/2; first stage b at the low end of the swing):
52.9 % tt, 49.0 % fast, 51.0 % fast_cold, 53.2 % slow, 58.9 % slow_cold (within 10 % of 50 %); out with the
loop open: 55.7, 46.3, 51.0 %, and no output at slow and slow_cold, where signoff then voids the run (the out
measure that found nothing) and prints no stage1 row; the figures are from the runs' logs.
Checks by hand on copies (not committed): the planted fault (tests/faults/dcc_swap_inputs.patch, unchanged,
applies to this schematic) makes dcc print no overshoot_pct at tt, fast and fast_cold, the corners where the
clean buffer passes (vdcc at a rail, duty out of 48..52 %); `build/signoff/fault`. The amplifier disabled
(footer MFE's gate at VSS): dcc at tt fails with 44.9 and 44.5 % duty and no overshoot_pct;
`build/fd/build/signoff/ampoff`.
Cost: dcc about 85 CPU-s a corner at tt (two 120 ns runs), dcc_mm about 35 CPU-s a sample, dcc_lg about 45
CPU-s a corner, dcc_ol about 5 CPU-s a corner.

15. **Two inv_2 on out.** The selector's input may now be two sg13g2_inv_2 (7.4 um). The first round's 4u/2u
    out driver and 2u/1u n4 were resized to 5u/2.5u and 2.4u/1.2u (fanout about 2 from n3 to the load). At tt,
    fast and fast_cold the loop is unchanged within 0.5 %: the table above (dcc2_5). Power at tt rose from 273 to
    328 uA (the doubled load), still under 500 uA.

16. **Slow corners: the chain, not only the first stage.** A waveform at slow (0.9 V swing, loop open, vdcc
    held) shows b swinging fully but with 100 to 140 ps edges, n2 reaching only 0.19 V, n4 0.54..1.12 V and out
    stuck. A kit chain test (an ideal 3.5 GHz source into inverters, P/N 2, two inv_2 at the end, slow) shows
    that at ss, 1.08 V, 85 C an inverter chain multiplies a duty error by 1.5 to 2.5 a stage unless its input
    edges are sharp and its fanout is 1.5 to 1.7 with nothing smaller than 0.2 um: from a 0.15 um start at
    fanout 2 the pulses die in three stages even from an ideal 50 % input. Open-loop sweeps of vdcc (0.3 to
    0.8 V) on the committed first stage gave no output at slow and slow_cold with a fanout-2 chain, with a
    keeper (0.15u to 0.6u) from n2 back to b, or with 5 to 20 kohm across the mirror diodes a and d (to speed
    their turn-off). Block prototypes in build/, not kept.

17. **Other DC-coupled first stages.** Kit data that bounds them (1 um devices, Vds = VDD/2): NMOS at Vgs =
    0.6/0.75/0.9 V gives 18/63/140 uA at tt, 25/82/179 uA at fast_cold, 5/33/94 uA at slow_cold; the 1.5 fF
    budget buys about 1 um of NMOS gate. An NMOS-input DCVSL (0.7u inputs, 0.15u cross-coupled PMOS) stays
    latched at fast (0.6 V swing: the input NMOS gives less than the 0.15u PMOS holds) and draws 1.4 to 1.8 fF
    from its full-swing drains; two input inverters with a cross-coupled latch between them stay latched at
    0.75 V swing (the inverters' trip point is above the crossing). Block prototypes.

18. **An AC-coupled first stage held at its trip point (prototype, all five corners).** inn drives the gate ga
    of a small inverter (0.4u/0.15u) through a 7.5 fF cap_cmim (2.2 um square; about 85 % of the swing reaches
    ga); ga's DC comes through 1.2 Mohm from out (seven inversions: negative feedback) and 3.6 Mohm from vdcc
    (the trim); inp drives an equal dummy; the chain is six inverters, P/N 2, fanout 1.6 from 0.2u, out driver
    4.2u/2.1u. The feedback from out keeps the chain at the duty where it carries every pulse, so the trim's
    slope is nearly the same at every corner (out duty against vdcc, loop open: -24 %/V tt, -16 fast, -20
    fast_cold, -37 slow, -34 slow_cold; the first round's trim ranged -30 to -300 %/V). With ideal 1.2 and
    3.6 Mohm resistors, in benches/dcc.sp with two inv_2: output at every corner and both swings, duty at
    50/49/51 % input 48.2..50.8 %, vdcc at lock 0.39..0.58 V, settling 6 to 24 ns, 235 to 377 uA, sleep
    0.2 to 54 nA (with a switch opening the trim resistor in sleep), cin 0.73..1.38 fF. Two things stop it:
    (a) it corrects an input duty step by itself before the amplifier acts, so vdcc moves only -4 to 60 mV for
    the 49 -> 51 % step (slow_cold: -3.7 mV) and the bench's 5 mV dead-loop check and its overshoot against that
    step do not apply; taken on the 40 -> 60 % step the overshoot is 15 % at tt and fast_cold but 73 % at
    slow and 198 % at slow_cold (the first stage's own feedback, about 8 ns, and the amplifier's integration
    interact); at slow_cold, 0.9 V swing, there is no output at 40 and 60 % input. (b) note 19. The step of
    inn's mean at wake (half the swing, 0.3 to 0.54 V) couples into ga; with ga parked at VSS in sleep it starts under its trip
    point, which keeps the start from driving vdcc to a rail. Latency about 250 ps at tt (seven stages), so it
    would not shorten the delay either. Prototype netlists in build/p2 (not kept).
    Also tried and dropped on the way: ga biased from its own output (x1) and the trim resistor only (the
    chain after x1 then has a narrow vdcc window at slow, 30 to 80 mV, and the loop limit-cycles with a 10 ns
    period); feedback from x5 with 200 kohm (the chain rings as an oscillator through it); 600 kohm feedback
    from out (rings at slow_cold, 0.9 V swing).

19. **The kit's rhigh loads a 3.5 GHz node.** The rhigh model lumps half of a resistor's substrate capacitance
    at each terminal, about 8 fF per Mohm at each end at w = 0.5 um (an ac check: 19 fF for a 1.2 Mohm piece, half at each end).
    Drawn as rhigh, the prototype of note 18 loses its output at tt: 1.2 and 3.6 Mohm put about 9 + 28 fF directly on ga
    (the DC loop's time constant goes from about 8 to 77 ns and vdcc runs to VDD); splitting each into a short
    piece at ga (10 to 34 um) and the rest keeps the end capacitance under 1 fF but leaves a 30 to 100 kohm
    shunt to a capacitive node, and since ga's own capacitance other than the coupling cap is only about 2 fF
    (30 kohm at 3.5 GHz), cin_inn rises to 3.0 to 3.3 fF and the duty loop does not lock. A charge pump into
    ga instead (min-size switches on x6 with 0.15u x 2u current limiters, the lower one starved by vdcc) keeps
    cin at 1.1 to 1.9 fF and toggles at tt and slow, but with the amplifier's integrator it is a second
    integrator in the loop: the duty wanders between 24 and 67 %. What this first stage needs before it can be
    drawn: a Mohm-class DC path into ga with under 0.3 fF at ga (a MOS pseudo-resistor biased from a replica,
    or a switched-capacitor resistor clocked by the buffer's own output), or a charge pump with a
    proportional path (a zero) and the amplifier's gain lowered to match.

20. **Delay spread: not reduced.** dcc_mm with two inv_2: sigma 2.18 ps over the eight tt samples (215.8 to
    222.1 ps), as in note 14. Neither this round's committed circuit nor the prototype of note 18 (about 250 ps
    of latency through seven stages) shortens the delay; the spread target (0.5 ps, aim 0.3) stays open. The
    levers named in the brief (fewer, larger stages; centre-neutral trim) need a first stage strong enough to
    drive a short chain, which is the slow-corner problem again.

## Third round (branch blk-dcc2): the wake in the whole circuit (F5, R6)

What the whole circuit showed (carrier at tt, the lead's run): the DCC outputs started at 24 to 30 % duty and were
still at 27 to 31 % 30 ns after en; the selector passed nothing for 9 to 20 ns. Reproduced on a block deck of this
branch, `benches/dcc_wake.sp` (bench `dcc_wake` in benches/dcc.toml): a ring-like pair that behaves as the ring
does around a burst (vring at VSS in a long sleep, decaying with 12 ns in a short one, rising with 0.5 ns at en;
the ring parked, ph_r[k] = 0 and ph_r[k+4] = vring, until run 2.5 ns after en; then 3.5 GHz from its parked
state), two buffers (the pair straight, as xdcc0..3, and swapped, as xdcc4..7), each into two inv_2; a long sleep,
a 50 ns burst, a sleep of four reference periods (9.143 ns), a 40 ns burst. Figures per buffer and burst: the wake
(en to the end of the last pulse whose duty is outside 48..52 % or whose centre is more than 1 deg from its final
place), the narrowest high or low pulse from en + 3 ns, the final duty and phase.

21. **The loop integrated the parked ring.** While the ring is parked (2.3 to 4.6 ns after en, R6), out is static
    (low in buffers 0..3, high in 4..7). The filters were connected at en and the amplifier ran, so vdcc moved by
    0.1 to 0.2 V before the first ring edge; the loop (about 4 ns of time constant, filters 2 ns) then overshot:
    buffer A went from 48 % to 91 % duty (a 9 % low pulse) and back in 15 ns. The preset of vdcc was slow as well:
    the 0.3u/0.6u vk-vdcc TG sits near mid-rail (both ends at VDD/2) and took about 10 ns to share the charge.
    dcc_wake at tt, first circuit of this round (d537552): wake 18.65 ns (A) and 13.36 ns (B), narrowest pulse
    9.0 %; `build/signoff/wk0`.
22. **Attempt: hold the filters at VSS until the ring runs.** An activity signal act (below) connected the filters:
    the two filters then charged from VSS together for about 6 ns and the amplifier, far from its mid-rail
    common mode, read a false error: duty drifted to 53.5 %. The first pump (an NMOS transfer from CAS into ch)
    stopped at ch = 0.46 V (its threshold with body effect) and act came 7 ns after run. Run `build/signoff/wk1`
    and a waveform deck in build/wkdbg (not kept).
23. **Attempt: filters connected from en, shorted until act.** A short between fo and fob carries the filters'
    current while out is static (VDD over 2 x 40 kohm, 12 to 15 uA): with a 5 to 20 kohm short, fo and fob sat
    70 to 240 mV apart during the parked time. With the filters cut and shorted instead, they shared to 0.34 V
    (the amplifier's gate capacitance, 4.5 um2 a side, larger than CFO, and inverted on the PMOS side at VSS), where
    the class-AB amplifier is not balanced: vdcc ran 60 mV in 3 ns (duty 68 %).
24. **Committed: the loop waits for the ring, from a mid-rail start.**
    - act: a switched-capacitor activity pump; CAS (2 x 2 um, about 7 fF) is charged from VDD while n4 is low and
      dumped into CAH (4.5 x 4.5 um, about 32 fF) while n4 is high, through a transmission gate (MAN on n4, MAT on
      out), one 0.2 V packet per output period; MA1 (0.15u/0.6u, trip near 0.4 V) flips after three packets. A
      static out moves at most one packet, so a parked ring never arms the loop. ch is at VSS in sleep.
    - In sleep fo is at VSS and fob at VDD; from en to act a strong series short (MQN/MQN2 1.2u, MQP/MQP2 2.4u, gates
      en and actb) holds them together near mid-rail, and the amplifier's output va is cut from vdcc (MOTN/MOTP).
      The filters run from en, so their common mode is near VDD/2 when act rises.
    - vk-vdcc TG 2u/4u (the preset completes within 1 ns; replaced by a path used only until act, note 26);
      integrator halves 12.3 and 11.7 um, preset 0.52 VDD.
    Added 16 devices (pump 6 with its caps and reset, short 4, output switch 2, act inverters 4; note 26 adds 4); load on n4 1.2 um of gate more, on out
    0.6 um more (equal on all eight). Power at tt 333 to 338 uA (was 325 to 330).
25. **What limits the wake now.** At tt, low swing, the preset (0.62 V) is 40 mV under the lock point (0.66 V) where
    duty moves about 1.5 % per 10 mV: out runs at 56 % when act rises, and the loop takes about 8 ns from act to
    bring it inside 48..52 % with the centre within 1 deg. At act the amplifier's output node (at a rail while cut,
    about 5 fF) moves vdcc by 15 to 25 mV. The levers for the next round: a preset that tracks the lock point over
    process (a diode-connected replica of the trim branch in place of the charge sharing), a shorter hold (two
    packets), and va precharged to vdcc while cut.
26. **The slow preset TG was part of the loop's compensation.** Widening MTVN/MTVP to 2u/4u (for a fast preset)
    raised the overshoot of the 49 to 51 % step at fast_cold from 13.0 to 23.5 % (dcc, `build/signoff/dcc3_final`;
    vdcc's step unchanged, 37 mV). The 0.3u/0.6u TG is some 50 to 100 kohm at mid-rail, so CVB sat behind a
    resistor: a lead-lag on the integrator that added phase near the crossover. Fix: the 0.3u/0.6u TG stays the
    permanent path and a wide series pair (MTWN1/MTWN2 4u, MTWP1/MTWP2 8u, gates en with actb, enb with act) shares
    the charge only from en to act: 10.7 % at fast_cold (`build/signoff/dcc5_fc`), wake at tt 10.9 ns
    (`build/signoff/wk8`). A wider amplifier output switch (2.4u/4.8u in place of 0.6u/1.2u) alone gave 21.6 %.

### Results, third round (schematic, commit 8b28b85; two inv_2 on out)

dcc_wake (long sleep and a sleep of four reference periods, buffers A and B; worst of the four wakes, narrowest
pulse of the four; target wake <= 15 ns, pulse >= 35 %):

| dcc_wake | tt | fast | fast_cold | run |
|---|---|---|---|---|
| low end of the swing (0.75 V tt, 0.6 V fast): wake_ns / minw_pct | 10.9 / 44.4 | 8.2 / 44.1 | 4.0 / 48.1 | wk8 (tt), wk9f |
| high end (0.95 V tt, 0.75 V fast): wake_ns / minw_pct | 5.1 / 47.6 | 12.2 / 45.7 | 4.6 / 48.5 | wk9h, wk9fh |
| run 4.6 ns after en (the latest release, R6), low end: wake_ns / minw_pct | 12.8 / 43.4 | not run | not run | wk9r, wk9r2 |
| final duty, % (A and B, both bursts) | 50.30 | 50.46 | 50.45 | |
| before this round (d537552), low end, tt: wake_ns / minw_pct | 18.65 / 9.0 | | | wk0 |

Runs under build/signoff/<run>. The two sleeps give the same wake within 0.01 ns (the buffer is reset in
either; what differs, vring's start, is over before the ring is released). The slow corners were not run
(no lock there, notes 9 to 20).

| dcc (both swings) | tt | fast | fast_cold | target |
|---|---|---|---|---|
| overshoot_pct (worse swing) | 0.6 | 4.4 | 10.7 | <= 25 |
| duty at 50/49/51 % (low swing) | 50.35/50.39/50.43 | 50.47/50.51/50.40 | 50.48/50.45/50.42 | 48..52 |
| duty at 50/49/51 % (high swing) | 50.21/49.95/50.79 | 50.44/50.33/50.65 | 50.46/50.47/50.46 | 48..52 |
| vdcc at lock, V (low/high) | 0.66/0.58 | 0.59/0.56 | 0.67/0.65 | 0.15..VDD-0.15 |
| settle_ns (low/high) | 10.4/3.5 | 5.7/10.3 | 1/1 | <= 35 |
| idd_ua (low/high) | 333/338 | 446/436 | 445/435 | 500 at tt |
| idd_sleep_ua | 0.0019 | 0.110 | 0.0026 | <= 0.25 |
| cin_inn_ff (low/high) | 1.25/1.18 | 1.42/1.40 | 1.497/1.45 | <= 1.5 |

Runs: `dcc6` (tt, fast), `dcc5_fc` (fast_cold). dcc_mm (tt, 8 samples, `dcc6_mm`): duty 50.06..50.57 % (every
sample in 48..52), delay sigma 2.16 ps (219.2..225.3 ps; the 0.3 ps row stays missed, note 20), loop offset sigma
2.68 mV. The planted fault (tests/faults/dcc_swap_inputs.patch, remade for this schematic) makes dcc print no
overshoot_pct at tt, fast and fast_cold (`build/fault4/build/signoff/fault`). Device count 60 -> 80.
Cost: dcc_wake about 90 CPU-s a corner (one 104 ns run, two buffers).
Slow corners: dcc_wake at slow and slow_cold (`build/signoff/wk9s`) prints no figures: out does not toggle at the
end of either burst, as in dcc (notes 9 to 20). With out static, act never rises, so vdcc stays at its preset
rather than running to a rail; the slow corners still need the faster first stage of note 19.
Open: the 0.3 ps delay spread (2.16 ps); the slow corners; cin_inn at fast_cold, 1.497 fF against 1.5 fF; the
wake margin at tt (10.9 ns, 12.8 ns with the latest release) and at fast, high swing (12.2 ns), set by the
preset's distance from the lock point (note 25).
