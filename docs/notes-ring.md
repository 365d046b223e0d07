# Ring group notes (ring_stage, ring_bank, inj_sw, injgen)

Design failures met while reworking the ring after the review of the first circuit (F3, F4, F7,
F11, F12), each with its cause, its fix and the run that showed it. Figures are schematic
simulations (ngspice 45, IHP SG13G2 models). "Probe" runs were block decks of the ring with an
ideal vring source or a PMOS bank stand-in, with every node load (next NMOS and skew PMOS gates,
switch drains, 1 fF of wire, two 1.5 fF dcc_buf stand-ins), run at the kit's corners; they are not
committed. Bench runs are `signoff sim benches/ring.toml ...` with the committed cells.

## Ring stage

R1. **No series devices: the ring falls into its common-mode (p = n) mode.** With footers and
headers gone and a 3u cross-coupled pair on 12u/16u inputs, the ring ended with ph_r[0] and
ph_r[4] in phase (about 2.6 GHz, adjacent phases 90 degrees apart) in 12 of 38 probe runs, among
them fast_cold at vring 0.7 V and slow at 0.8 V: that mode is stable there. Cause: the supply ramp
excites the common mode, and a cross-coupled pair under 0.25 x wn cannot make it decay. Fix: the
pair at 0.375 x wn (6u on 16u): from a forced common-mode start plus a 50 ps kick, the ring went to
its 45-degree mode at every corner and vring tried (0.65 to 1.3 V). Cost: about 6 % of f at slow.
A cross-coupled NMOS pair made it worse (common mode kept at slow, 1.02 V).

R2. **A weak kick from one device does not start the right mode.** A 0.5u NMOS holding ph_r[0] low
while vring is under about 0.5 V (a vring-low detector on VDD) let the ring start in the common
mode at ff, 85 C (vring 0.92 V). Holding stage 0 alone with its injection switch during the ramp
then gave a slow multi-edge mode at tt, vring 0.8 V (about 1.4 GHz with glitching nodes, still
there at 40 ns): the 3u/4u switch loses to the 16u/21u stage, so the held stage sits half way and
the release launches several edges. Fix: during the start hold injgen turns on all four inj_sw
(stage 0's through inj_p/inj_n, the dummies' through park_p/park_n): every outp pulled low, every
outn pulled high, the fundamental mode's snapshot, while vring rises; the hold ends with the end
of an injection pulse one reference period later. Probe: 45-degree mode at every corner and bank
setting tried, release time 2.0 to 4.5 ns. A three-edge start decays to the fundamental within
12 ns (forced by .ic at tt 0.8 V, ff 0.7 V, ss 1.0 V).

## Bank and bias

R3. **Threshold-referenced loop starved at ss, 1.08 V (attempt 1 of the bias).** Vgs(MN1)/R with a
2u/0.5u follower and 4u/0.5u mirrors: node B sat within 30 mV of VDD at slow_cold, the PMOS mirror
in triode; the unit current was 17 uA at slow against 27 uA at fast_cold (0.63x). Fix: follower
10u/0.5u and mirrors 16u/0.5u (B 0.3 V below VDD at slow): 0.71x to 0.78x. Probe of the bias.

R4. **Start-up device that holds itself on.** Sensing A (the resistor node) to turn the start-up
off: A sits near the sense device's threshold, so the start-up stayed on at tt and sank 2.5 mA,
or (made weak) took 8 ns to start the loop at slow. Fix: sense node B (near 0.8 V when running)
and a stronger start-up load (0.3u/1u): the loop starts within about 1 ns of en.

R5. **Higher current density in MN1 made the corner spread worse (attempt 2 of the bias).** MN1 at
1u/1u (hoping for its zero-temperature-coefficient point) gave 0.57x at slow_cold against fast:
the stacked Vgs of MN1 and the follower then leave no headroom at 1.08 V. Kept 4u/1u.

R6. **Where the remaining corner spread comes from (analysis).** Unit current slow / fast_cold
= 0.71: rppd is 24 % higher at wcs than at bcs (0.81), the reference voltage Vgs(MN1) is only 10 %
higher at ss, 85 C than at ff, -40 C (temperature undoes the process shift: 1.10), and channel-
length modulation of the L = 0.3u sources at 1.32 V against 1.08 V takes the rest (0.80). A PTAT
reference would favour slow over fast_cold but lose slow_cold against fast (0.54x); a constant-gm
one likewise (0.43x). No single simple reference gives a unit current that rises at both slow
corners. What closes the range instead is a bank wide enough to pull vring near VDD at slow with
the current it has (R7).

R7. **Top code short at slow with a narrow bank (attempt 3).** Units of 2.7u/0.3u (W/L 9): vring
0.96 V and 3.69 GHz at slow, code 255 (probe, bank in the loop). Cause: the top-code current at slow
is about 5.5 mA of saturated current, and with W/L 9 a unit is still far in saturation at 100 mV,
so under 60 % of it reaches vring. Fix: units of 8u/0.3u (W/L 27, 0.7 % dl per instance): vring
1.009 V and 4.11 GHz at slow, 1.017 V and 4.20 GHz at slow_cold, with vbp settled (probe at 26 ns).

R8. **vbp slow to settle at wake.** The 350 unit gates put about 10 pF on vbp; with a 1 mA diode it
took 6 ns to slew from VDD at slow (and the reference itself took 4 ns to start), so a ring
released 5 ns after en ran about 10 % slow at first. First fix: a 2 mA diode (x96 mirror, 96-unit
diode: same vbp) and the faster start-up of R4. That left a 10 ns tail (vring at code 0, tt, still
rising by 30 mV from 14 to 38 ns; bench ring_range at tt, sweep run): node D carries the gates of
the 96 MN7 fingers and was driven by one 2u/0.5u diode at 20 uA. Copying 4x I_ref into it instead
made the reference loop overshoot 1.6x to 2.3x (node C then carries 4x the mirror gate). Fix: MN6
and MN7 at L = 0.2u (their ratio only sets the absolute unit current): the bank current reaches
93 % of its final value 4.5 ns after en at tt, 92 % 7.5 ns after en at ss, 85 C, with 3 %
overshoot at ff, -40 C (probe of the bank with vring held at 0.7 V).

R9. **Kit trap: a wide single finger.** A PMOS of 64u/0.5u with ng = 1 carried 0.5 uA where the same
device with ng = 8 carried 90 uA (tt, Vsg 0.48 V): the models misbehave for fingers that wide,
silently. Every device here keeps its fingers at or under 10 um.

R14. **Bench: steps read across an unsettled vring.** With 10 pF on vring, the range bench's 3 ns
after a code change was too short after a jump of many codes (code 4 to 31, 223 to 253): the
first code of each carry pair read low and the step at 0/1 and 31/32 read 1.14 % and 0.97 %
where the settled steps are 0.57 % and 0.41 % (ring_range at slow, with 2 pF and then 10 pF).
Fix (bench): a code that follows a jump of more than one code is held 4 ns longer before its
10 cycles are counted.

R17. **f(255) at slow 0.5 % short after R15.** With the 8u cross-coupled pair f(255) was 3.978 GHz
at slow (from rest; 3.982 GHz in the code sweep), vring 1.007 V (ring_range at slow, units
8u/0.3u). Fix: units 9u/0.3u (W/L 30) and R1 37.5u (4 % more unit current): 4.020 GHz, vring
1.011 V (ring_range at slow, second run); f(0) at ff, -40 C rises from 2.86 to about 2.90 GHz.

R20. **f(0) at ff, 85 C over 3.0 GHz after R17.** 3.024 GHz (steps 0.76 % worst, 0.69 % near
3.5 GHz; ring_range at fast with units 9u/0.3u and a 75-unit base). Fix: base 72 units (about
60 MHz lower at every corner, and 1 % less current at the top code).

R18. **Sleep current over budget: the bank's sources leak into the clamped vring.** With en = 0 the
sources are off (gates at VDD) but the bit switches stay on for the code held, and vring is held at
VSS by the clamp: about 3.5 mm of PMOS at Vgs = 0 leaks 6.6 uA at ff, 1.32 V, 85 C, code 255 (deck
ring_sleep at fast; budget 2 uA; injgen under 0.1 uA). Fix not made in this session: gate every
bit switch with en (a NAND2 of the bit and en in place of each bit inverter, and the base switch
on enb), so that in sleep each leakage path has two off devices in series.

R19. **Bench: the end of the hold missed at ss, -40 C, code 0.** With 10 pF on vring and the base
current alone, vring was still rising (0.55 V of 0.83 V) when the hold ended, so park_p never
crossed half of the final vring and the from-rest run at code 0 gave no figure, though the ring
started in its 45-degree mode 10.1 ns after run (ring_range at slow_cold, first run). Fix (bench):
the hold's end is where park_p falls through half of its own highest level.

## Injection

R10. **Injection pulse a whole carrier period wide: the ring swallowed a cycle each reference
period.** The first injgen made the pulse with a three-inverter replica loaded like a ring node
(2u gate loads) and a three-high AOI on vring: at ff, -40 C the switch stayed on for about 300 ps
(one carrier period), held ph_r[0] low through a whole cycle and the ring ran at 7 cycles a
reference period (0.8 to 0.92 of 8 f_ref in all three detuned runs; ring_lock at fast_cold, first
run). Fix: the replica at fan-out one without extra loads, the pulse from NAND(g1, d3) and the
switch drive from NAND(pb, holdb) and an inverter (two gates instead of the three-high AOI): the
switch is on for about 150 ps at ff, -40 C (debug deck of the lock run).

R11. **Park switches released before stage 0's: a slow multi-edge start.** With the hold ending at
pulse 3 (latch H set by a3), park_p fell with the hold while stage 0's switch stayed on to the end
of that pulse, 400 ps later; stages 1..3 ran against a held stage 0 and the ring left the hold in a
slow mode with glitching nodes (about 1.5 GHz for 2 ns) until the next injection cleared it
(ff, -40 C). Fix: one more latch (D at pulse 3, H at the refclk low after it): the hold ends half a
reference period after pulse 3, when no pulse is on, and all four switches let go together; the
ring starts cleanly in its 45-degree mode about four carrier cycles before the next pulse.

R13. **Pulse too long, then none.** With R10's three-inverter replica the switch was still on for
150 ps at ff, -40 C (about 190 degrees): the ring locked at -2 % detuning but not at 0 or +2 %
(phase moving 114 and 137 degrees a reference period; ring_lock at fast_cold, second run): a
pulse that long covers both edges of ph_r[0] and only retards. One inverter made the overlap of g1
and d1 so short that the weak pulse NAND never fell (inj_p peaked at 0.09 V). Fix: one replica
inverter loaded with a 2u gate, and the pulse NAND at 4u/2u: inj_p is 80 to 107 ps wide at its
mid-swing at ff, -40 C, peaking at 0.52 V of a 0.81 V vring (debug deck).

R12. **The start hold cannot hold the ring at ss, 85 C, code 255: common-mode mode on a soft vring.**
With vring near 1.0 V the 3u/4u switches lose to the 16u/21u stages: during the hold stages 0..2
oscillate locally (only stage 3 stays held), and at the release the ring went into its
common-mode mode (ph_r[0] and ph_r[4] in phase, 3.25 GHz against 4.19 GHz in the 45-degree mode)
and stayed there to the end of the record (ring_range at slow, start255). On an ideal supply the
same stage leaves that mode within 14 ns at ss, 1.0 V (probe), so the current-fed vring with 2 pF
of decoupling holds it. Fix: 10 pF on vring (1000 um2 of NMOS gate); with 8 pF added the same
start went to the 45-degree mode within 2 ns (debug rerun of the failing deck). The hold itself is
then only a differential kick at stage 3; its weakness at high vring is recorded here.

R15. **Common-mode start also at ff, -40 C, code 255, with 10 pF.** The same start went into the
common-mode mode at 5.94 GHz with vring 1.08 V (ring_range at fast_cold, start255). Fix: the
cross-coupled pair from 6u to 8u (0.5 x wn): from the same decks the ring starts in its 45-degree
mode at ff, -40 C (5.6 ns, 7.19 GHz) and ss, 85 C (5.2 ns, 3.92 GHz with 4u/5.3u switches); cost
about 5 % of f at slow. Debug reruns of the failing decks with the new stage.

R16. **Lock range not reached (four attempts, fast_cold).** (1) First pulse, about 300 ps: a cycle
swallowed each reference period, no lock at -2, 0, +2 %. (2) 150 ps pulse (three replica
inverters), 3u/4u switches: locked at -2 % (phase steady to 0.1 deg, phases 42.7 to 47.7 deg apart,
within 5 deg 36.9 ns after en) but not at 0 % (114 deg a period) or +2 % (137 deg): a pulse covering
both edges of ph_r[0] only retards. (3) about 90 ps, peaking at 0.52 V: no lock at -2 % (55 deg a
period, the free ring's 2880 e) nor at 0 % (9.4 deg a period: the ring under injection runs 0.3 %
off its measured free frequency and the pulse cannot pull even that); the grid deviation there was
0.46 deg, so the disturbance budget is not what limits. (4) full-swing pulse, 4u/5.3u switches: no
lock at -2 % (24 deg a period). Analysis: 58 deg of correction per injection needs the switch to
move ph_r[0]'s edge by 45 ps within a pulse of about T/4 against a stage that drives about five
times harder (16u NMOS, 21u + 8u PMOS): the switch must be about half the stage's width, adding
about 4 fF of drain on every ph_r node (equal-load rule), about 5 % of f at slow, which the slow
corners do not have after R15. Open: a stronger switch with a smaller stage, or an injection at
two stages, both of which move the range figures; not run in this session.

(lock-range runs: docs/lock-range.txt)

## Block figures (schematic, benches/ring.toml; ring + injgen, two 1.5 fF dcc_buf stand-ins a node)

ring_range (inj_en = 0, fine = 16; f from rest = mean of 10 cycles 3 ns after the ring's release;
steps from the code sweep; start-up from run, gamutphase.measure.startup):

| corner | f(0) GHz | f(255) GHz | worst step % | step near 3.5 GHz % | start-up ns, code 0 / 255 | vring at 255 V | circuit |
|---|---|---|---|---|---|---|---|
| slow | 1.956 | 4.015 | 0.564 | 0.194 | 10.2 / 5.0 | 1.011 | final (committed) |
| fast | 2.943 | 7.220 | 0.765 | 0.686 | 6.7 / 4.8 | 1.092 | final (committed) |
| fast_cold | 2.957 | 7.457 | 0.779 | 0.706 | 7.2 / 5.2 | 1.094 | base 75 units (before R20) |
| slow_cold | not measured | not measured | - | - | 10.1 / 5.7 | 1.018 | base 75 units; the sweep was stopped |
| tt | 2.388 | 5.731 | 0.633 | 0.490 | 8.3 / 5.1 | 1.072 | units 8u/0.3u (before R17) |

Every code measured raised f at every corner run (codes 0..4, both sides of every coarse carry, 253..255, the three
codes around 3.5 GHz); the fine bits 0, 1, 2, 4, 8, 16, 31 at the middle code are monotonic (-6.5 to
+6.4 MHz about fine 16 at slow, -23.4 to +23.5 MHz at fast_cold).

At the code nearest 3.5 GHz ph_r swings 0 to vring: 0.96 V at slow, 0.81 V at fast_cold, 0.88 V at
tt; 20-80 % rise about 45 ps, 80-20 % fall about 30 ps at all three (the skew PMOS pull-up is the
slower edge).

ring_lock at slow_cold (final ring before R17): not locked at -2, 0 or +2 %; injection disturbance
at e = 0 0.33 deg (but the ring was drifting 10.9 deg a period); ring and bank 5.47 mW, injgen
0.03 mW at ss, 1.08 V, -40 C. ring_sleep at fast (ff, 1.32 V, 85 C, code 255): ring and bank
6.6 uA, injgen under 0.1 uA.

## Second round (lock first)

R21. **Single-stage injection pulls one way: it delays ph_r[0]'s rising edge, it hardly advances.**
Phase response to single pulses (probe: the ring and bank with ideal 110 ps pulses on inj_p/inj_n,
16 pulses at spread phases): with the 3u/4u switches the largest advance was 5.6 deg and the
largest delay 16 deg at tt (pw 70 ps; 31 deg with pw 110 ps, 40 deg with pw 160 ps), so the ring
could be pulled by +0.2 / -0.6 % at most: the first round's no-lock (R16). Cause: a pulse that
forces outp low / outn high delays a rising edge by holding the node (bounded by the pulse width and
the switch's hold against the skew PMOS), but to advance a falling edge it must flip stage 0 against
its own inputs, which still command the old state (MNA on while ph_r[7] is high): after the pulse
the stage goes back. Doubling the switch (6u/8u, two fingers) raised the delay side to 90 deg at tt
and 163 deg at ss, -40 C (no mode change at any pulse phase tried) but the advance stayed under
6 deg. Fix: (1) switches 6u/8u with shared drains (2.4 % of f at slow, paid by the latch at 6u:
4.12 GHz at code 255 at slow in the probe); (2) inj_en takes 3 of the 96 diode units out of ring_bank's
vbp diode: +3.2 % of source current, the ring 1.3 to 2 % faster than the searched code while
injecting, so each pulse delays the ring by about 2880 x (delta + e) deg and the one-sided pull is
centred on the searched code. Also the bench: f0 measured 3 ns after the release read 0.4 % off the
settled ring (slow_cold, first round); now the mean over the last 8 reference periods of a run as
long as the locked runs (inj_en = 0).

R22. **A one-inverter replica made a runt pulse.** With the switches doubled and their drivers with
them, pb = NAND(g1, d1) could not fall within the short overlap: inj_p was a 200 ps triangle peaking
at 0.65 V of 0.87 V, and the ring slipped 3.1 deg a period at e = 0 (ring_lock at tt, code 46,
first run of this round). Three 2.6u/2u replica inverters with the 6u gate load made it 340 ps, more
than a carrier period: the ring swallowed a cycle now and then at e = -1 % (same bench, second run).
Fix: three 5.2u/4u inverters at fan-out one and 8u pull-ups on pb: a flat pulse of 182 to 191 ps at
tt, ss -40 C and ff -40 C (probe of injgen alone, vring at its 3.5 GHz level).

R23. **A pulse over 230 degrees eats carrier pulses; the first pre-shift asked too much.** With the
190 ps pulse (three 5.2u/4u replica inverters) and the 3.2 % pre-shift the ring locked at e = -1 %
at ss, -40 C (drift 0.5 deg a period, phases 42.1 to 46.8 deg apart, wake 36.8 ns) but at e = 0 and
+1 % found 7 carrier pulses in a reference period, and at tt it slipped by 10 to 12 deg a period at
-1 % with a burst of wrong edges every slip (ring_lock at tt, code 46, and slow_cold, code 112,
third runs). Cause: where little delay is asked (e = 0, +1 %) the pulse starts before ph_r[0]'s
falling edge and pulls the high half-period down against the stage (a runt, a lost carrier pulse);
where much is asked (tt, -1 %, 2880 x (1 % + 1.6 %) = 75 deg) the rounded 55 ps rise of inj_p lets
ph_r[0] rise first and the switch pulls it back down after (the disturbing part of the phase
response). Fix: the pulse at about 165 deg (131 to 135 ps; replica inverters d2, d3 10.4u/8u), and
the pre-shift at 2 units (2.1 % of current, 0.9 to 1.3 % of f), so the delay asked stays within
about 0 to 66 deg over +/-1 %.

R24. **The delay a pulse can give has a floor as well as a ceiling: the pre-shift sets the window.**
With the 190 ps pulse the ring locks only where the delay asked, 2880 x (e + delta) deg, is large
enough that the pulse starts after ph_r[0]'s falling edge: with less (e = +1 % at tt, e = 0 and +1 %
at ss, -40 C with delta at 3 units) the pulse starts in the high half-period, pulls it down against
the stage and a runt or a lost carrier pulse follows on the nodes after stage 0, or the ring slips
(9.4 deg a period at ss, -40 C, e = 0, in its 45-degree mode). The 6u latch, which holds the high
half-period, made this worse (attempt 8 against 10); the latch went back to 8u, which costs the 2.4 %
of f at slow that the 6u/8u switches take (f(255) at slow about 3.92 GHz in the probe, under the
4.0 GHz budget; the specification's 3.85 GHz is still covered). A current pre-shift gives 0.4 to 0.63
of its share in f (the ring's f against its current is flatter at ss), so one setting cannot centre
the window at every corner: 6 units locked -1 and 0 % at tt and -1 % at ss, -40 C (attempt 11).
Open: a pulse that only holds a node that is already low (the switch gated by the stage's own state)
would remove the floor; it adds a gate to every ph_r node (equal loads), about 10 % of f.

R25. **The pre-shift at 10 % of current: the floor moves out of the +/-1 % window except at the slow
corners' +1 %.** 9 units (96/87) locked -1, 0 and +1 % at tt and ff, -40 C and -1 and 0 % at ss,
85 C and ss, -40 C; at +1 % the slow corners still start the pulse in the high half-period and lose a
carrier pulse (ring_lock, attempt 12). The slow corners get the least f from the same current share
(R24). The price: at e = 0 the injection now delays the ring by 2880 x delta (about 130 deg at tt),
and the disturbance at stage 0 reads 2.07 deg at tt and 2.15 deg at ff, -40 C (budget 1.5), 0.41
to 0.44 deg at the slow corners. Open: a pre-shift that scales with f rather than with current (more
units at ss), or the state-gated switch of R24.

## Block figures, second round (schematic, benches/ring.toml; ring + injgen, two 1.5 fF dcc_buf
stand-ins a node; switches 6u/8u, latch 8u, pulse about 180 ps, pre-shift 9 units)

ring_lock (detunings -1, 0, +1 %; lock = phase of ph_r[0] steady to 1 deg a period over the last 8
periods and the eight phases 45 +/- 10 deg apart; wake = from en to the last period over 5 deg):

| corner | code | f0 GHz | -1 % | 0 % | +1 % | wake at 0 ns | inj. dist. deg | grid dev deg | ring+bank mW | injgen mW | run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 57 (given) | 3.550 | locked | locked | locked | 17.9 | 2.07 | 2.07 | 6.79 | 0.038 | attempt 12 |
| slow_cold | 136 (given) | 3.535 | locked | locked | lost pulse | 27.0 | 0.44 | 1.07 | 5.87 | 0.030 | attempt 12 |
| fast_cold | 25 (search) | 3.511 | locked | locked | locked | 18.1 | 2.15 | 2.15 | 7.71 | 0.048 | attempt 12 |
| slow | 128 (search) | 3.500 | locked | locked | lost pulse | 15.9 | 0.41 | 0.87 | 5.84 | 0.030 | attempt 12 |

R26. **Code sweep at slow: f fell at every coarse carry after the en gating.** With each bit inverter
turned into NAND(bit, en) at the old inverter's NMOS width (two in series), f(32) < f(31) by 0.07 %,
f(64) < f(63) by 0.26 %, f(128) < f(127) by 0.32 % (ring_range at slow, first run of this round;
f(255) = 3.918 GHz from rest, 3.937 GHz in the sweep; start-up 12.8 ns at code 0, 7.1 ns at 255, both
in the 45-degree mode). Cause: at a carry the low bits' switches turn off through the PMOS pull-ups
(fast) while the new bit's wide switch turns on through the two-high NMOS stack at half the old
strength, so 3 ns after the change the current still lacks part of the new bit. Fix: both series
NMOS of every NAND at twice the old width (the same pull-down as the inverter had).

R27. **Sleep current: the en gating halves the bank's leak path but not enough.** With every bit
switch and the base switch off in sleep (NAND(bit, en), base on enb), ring and bank draw 5.16 uA at
ff, 1.32 V, 85 C, code 255, fine 31 (ring_sleep at fast; 6.6 uA before, budget 2 uA); injgen 0.04 uA,
vring 0.08 mV. Where the rest flows was not located in this round (not run: a sleep deck with each
branch on its own source). Candidates: the 2.9 mm of source PMOS, each now two off devices deep
into the clamped vring; the 9-unit pre-shift path (MPDS on with inj_en = 0, MPDX off with vbp at
VDD); the 96-finger MN7 and MPD.

ring_range (inj_en = 0, fine 16), second round:

| corner | f(0) GHz | f(255) GHz | worst step % | step near 3.5 GHz % | start-up ns, code 0 / 255 | vring at 255 V | run |
|---|---|---|---|---|---|---|---|
| slow | 2.083 | 3.921 | 0.529 | 0.172 | 13.4 / 6.9 | 1.012 | ring_range at slow, after R26 (every code measured raises f; fine -5.9 to +5.6 MHz, monotonic) |
| fast_cold | 2.839 | 7.331 | 0.781 (code 1, 2.84 GHz) | 0.696 | 7.6 / 5.7 | 1.097 | ring_range at fast_cold, after R26 (every code measured raises f; fine -24.0 to +24.0 MHz, monotonic) |

Not run in this round: ring_range at tt, fast and slow_cold; ring_lock at +/-2 %; the mismatch samples.
Both start-ups at slow and fast_cold ended in the 45-degree mode (phases 45 deg apart, from the records).
