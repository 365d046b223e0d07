# Selector group notes: phsel, prescaler, driver

Design failures met while redoing the selector, the prescaler and the driver (review findings F6,
F14, R2, R7), each with its cause, fix and the run that showed it, then the figures, what is not met
and why, and what the other blocks must know. All figures are schematic simulations (ngspice 45,
IHP SG13G2 models) unless marked otherwise; "block run" means one of the group's own benches
(`benches/phsel.sp`, `benches/seltop.sp`) through `signoff sim benches/sel.toml`, or an exploration
deck of the same blocks in a scratch folder (not committed).

## What was built

**Second round** (this branch, blk-sel2; notes 13 to 19 below): phsel keeps its structure, with every
per-select device drawn as separate unit instances (xschem vector instances: input inverter 4 units,
second inverter and tristate 2 units, the group z inverters and 2:1 halves 2 units), about twice the
first round's widths and rebalanced for ss up to 4.2 GHz, 259 MOS; each ph[k] sees 7.0 um of gate
(within two inv_2). The prescaler clocks stage 2 through a two-inverter buffer on qb1, with larger
stages 2 and 3 and a stronger clock driver (44 MOS). The driver is unchanged. The first round's
description follows; sizes in it are the first round's.


**phsel** (`xschem/phsel.sch`, 153 MOS, ports unchanged: `VDD VSS en ph0..ph7 s0 s1 s2 out pre`).
Path of select k (m = k >> 1; group e for even k, o for odd):

    ph[k] -> input inverter (x[k]) -> second inverter on the group footer (g[k] = ph[k])
          -> tristate inverter, one of four on the group node y (one-hot t[m]/tb[m], shared by both groups)
          -> z inverter -> split NAND2 (ze, zo) = the symmetric 2:1 -> w -> out inverter / pre inverter

- Each ph[k] sees one always-switching inverter, N 1.48 + P 2.12 um (3.6 um of gate, under one
  sg13g2_inv_2's 3.72 um), the same for all eight whatever the select: the R7 rule.
- The group not selected has its footer off (`b0`), so its g nodes sit high, its y is held low by
  its enabled tristate and its z sits high: the 2:1 sees a static partner and the shared enable
  lines carry only the selected group's activity. The 2:1 NAND2 has split N stacks (ze over zo beside
  zo over ze). So every select crosses the same devices in the same positions with the same
  surroundings (rotation within a group, mirror between groups).
- Retiming (F14): s0..s2 through three C2MOS master-slave flops (positive edge, q = s) clocked by
  ck = pre AND en (the selector's own selected carrier, common to every select), reset to sel = 0 by
  en = 0 (ck is then held low, the slave is opaque, so the reset never fights it), and decoded after
  them by static gates (NAND2 + inverter a one-hot line). No select state passes nothing; a wake on a
  changed sel comes up on phase 0 for a cycle or two, then on the new phase.
- `pre` is a separate inverter on w (the 2:1 output); the prescaler and the retiming clock gate load
  pre, not out.

**prescaler** (`xschem/prescaler.sch`, 40 MOS): input NAND2 (in, en) and an inverter make ck1 (2 um
of gate on pre; ck1 low in sleep whatever pre does), then three TSPC toggle stages, div8 buffer.
en = 0: qb1, qb2 low, qb3 high, div8 low, every clock low, no fight.

**driver** (`xschem/driver.sch`, 16 MOS + wire cap): NAND2 (in, en) then seven inverters, taper about
1.8, last stage N 28 / P 40 um; out parked low with en = 0.

Every size was set at 3.5 GHz for equal high and low pulse widths at each node at tt and at ss
(1.08 V, 85 C), where a stage passes a 3.5 GHz pulse cleanly only up to an effective fanout of about
2; the reasons are beside the devices in the schematics.

## Design failures (cause, fix, run)

1. **Shared-node 4:1 of two-high tristates too slow at ss.** Four tristates (P stack data + enable)
   on one node y, driven straight from the input inverters: at ss y swung 0.1..0.85 V at 4.2 GHz even
   from ideal 30 ps drivers, and at 3.5 GHz the z inverter lost the pulses. Cause: the node carries
   four branches' drains and the P side is a two-stack. Fix: enables on the rail side at 3x the data
   width (static gates, free), data devices with two fingers sharing the drain, a second inverter per
   input for drive, and y loaded by one small inverter only. Exploration block runs, ss, 3.5 and 4.2 GHz.
2. **Transmission-gate 4:1 from the input inverter: fanout about 5.** The on TG's channel charge (about
   2 fF/um) and the four TG diffusions on y loaded the input inverter, which the one-inv_2 rule keeps
   small; y swung 0.2..0.77 V at ss, 4.2 GHz. Fix: tristates after a second inverter (note 1).
   Exploration block run, ss.
3. **Split-gate trees (NAND3 gating, NAND2/NOR2 pairs) also fail at ss.** A split NAND2 carries two P
   and two N drains (twice an inverter's self-load): each such stage lost about 10 % of duty at ss,
   3.5 GHz, and the NOR2's P stacks worse. Kept only one split gate (the 2:1). Exploration block runs.
4. **The other group's phase reached the 2:1 and the shared enable lines.** With both groups passing
   slot m (the shared one-hot lines), the unselected 2:1 input toggles 45 degrees before or after
   the selected one: a mirror asymmetry between even and odd selects. Fix: group footers on the
   second inverters (`b0n`/`b0p`): the other group goes static, and its y is held by its own enabled
   tristate (no clamp needed). Skew across selects at every corner 0.02..0.04 ps (results below).
5. **Duty drifting along the chain at ss.** Balanced at tt, the chain lost 10 to 20 % of duty at ss
   (inverters, the tristate node and the driver's last stage into the PA gate each skewed), so pulses
   narrowed and died. Fix: each stage's P:N set for equal pulse widths at 3.5 GHz at tt and at ss
   together (input inverter 1.43, second 1.62, tristate P 2.24 / N 1.2 um, z 1.61, 2:1 P 2.03 / N
   1.0 um, out 1.57; driver NAND P 0.79, interior 1.66, last 1.43). Balancing at 3.0 GHz had not
   caught it: at 3.5 GHz the same chain is in its intersymbol-interference range at ss.
   Exploration block runs, tt and ss, 3.5 GHz.
6. **Driver fingers.** With 8 and 14 fingers on the large stages the drain perimeter grows with the
   finger count and the driver lost its pulses at ss, 3.5 GHz; two or four fingers (the least drain
   area) keep it. Exploration block run, ss.
7. **Retiming clock stuck at ss.** ckb = NAND2(pre, en) with a weak P did not rise in the short low
   part of pre at ss and ck stayed high: the flops never loaded. Fix: NAND2 N 1.07 um, P 1.0 um, ck
   inverter 0.6 / 1.0 um, clock balanced like the signal path. Exploration block run, ss.
8. **A select change took over 12 carrier cycles at ss.** The slave (0.3 um) drove the 3.2 um b0n
   inverter: q0 rose in 1.5 ns at ss, and the 2-period hold of the bench then measured the change
   itself (7 pulses in the window, duty 44..77 %). Fix: slave 0.8 um, a 1.4 um inverter on q0, b0p
   and b0n from 3.4 um inverters, decoder 2.5 um NAND2 and 2 um inverters. Block run phsel at slow
   (build/signoff/sel_c2), then the figures below.
9. **Prescaler clocked straight from pre.** Stage 1's four clock gates (7 um) on the pre inverter
   lost the clock at ss (ck1 swung 0..0.66 V). Fix: an input NAND2 (in, en) and an inverter (2 um on
   pre; ck1 held low in sleep, so the stages' reset state holds whatever pre does in sleep).
   Exploration block run, ss.
10. **Bench cost: breakpoints.** Eight PULSE sources with 30 ps edges put a breakpoint every few ps;
    each restarts the step near a femtosecond: 1800 time points a ns, 12 CPU-s a ns for 170 devices.
    Fix: tanh-shaped sine sources (B sources, no breakpoints): about 3 CPU-s a ns. Exploration runs.
11. **Bench drivers' mismatch counted as the selector's.** The kit inverters driving ph[k] draw their
    own mismatch; it changes each ph[k]'s edge shapes, so even the phase at ph[k] subtracted from the
    output's leaves it in (the input inverter switches at its own threshold, not at VDD/2). Fix: the
    bench's inverters are kit lv MOS of inv_1 size with their mismatch switched off (mm_ok=0): the
    mismatch figure is the selector's own; the DCC's mismatch is the DCC's budget.
12. **A mismatch figure from the chirp bench's input count.** With the frequency rising, a window of
    eight div8 periods holds eight or nine input edges (the selector's delay), so counting the input
    in the same window read false misses. Fix: each output edge is matched to its input edge; a
    dropped pulse moves the lag by a whole period. Block run seltop.

### Second round (notes 13 to 19)

13. **Prescaler stage 2 clocked straight from qb1.** qb1 floats while ck1 is low; stage 2's 2.9 um
    of clock gate on it (and the Miller charge of that gate) lifted its low level to 0.3 V and
    narrowed its high pulses, and stage 2 then lost them at 4.0..4.2 GHz at ss although stage 1 alone
    held to 4.4 GHz; a larger stage 2 (to get past it) loaded qb1 more and failed at 3.5 GHz. Fix:
    qb1 through a minimum inverter and a 0.6/1.0 um inverter (c2) to stage 2's clock, stage 2 at
    0.75 x and stage 3 at 0.6 x stage 1, ck1 inverter 1.35/2.3 um and input NAND 1.3 um for a
    sharper clock: div8 exact to 4.41 GHz at ss, 85 C and -40 C, from an inverter-driven input.
    Exploration decks (prescaler alone, chirp 2 to 5 GHz, ss). A static transmission-gate
    master-slave first stage (ck and ckb) was tried: 3.1 GHz at ss, -40 C (pass devices at 1.08 V
    and -40 C too weak); not kept.
14. **The prescaler needs the low phase of its clock.** With phsel.out good to 4.41 GHz at
    slow_cold, div8 still slipped at 3.77 GHz: pre's duty rises with frequency at ss (53.5 % at
    3.6 GHz, from the chain's intersymbol interference) and a high-heavy ck1 shortens the phase in
    which stage 1 charges a1 through its P stack. Fix: the pre inverter at P:N 0.75 (N 2.0, P 1.5 um),
    pre 3 to 5 % below out in duty: div8 exact to 4.35 / 4.38 GHz at slow / slow_cold. Block runs
    seltop (build/signoff/v7_top, v8_top).
15. **Mismatch is set by the per-instance draw of length.** Measured with 40 fixed-seed copies of one
    stage (tt, 3.5 GHz, the stage driven by a mismatch-free inverter): the first round's input
    inverter (one N 1.48 / P 2.12 um) 0.60 ps sigma of its pulse centre; the same area as one
    device of twice the width 0.55 ps (area alone barely helps: the 2 nm dl draw is one per
    instance, 1.5 % of current at L = 0.13 um); two separate units 0.40 ps; four separate units of
    half the width (N 0.74 / P 1.06 um) 0.30 ps; the second inverter 0.46 ps as one device, 0.35 ps
    as two units. With three per-select stages of 0.45..0.6 ps the first round's path had about
    0.9 ps (1.2 deg) sigma per select: the 1.4..6.1 deg of the eight samples. Fix: every per-select
    device as separate unit instances (xschem vector instances `name=MNI0[3:0]`, each its own draw):
    input inverter 4 units (N 0.8 / P 0.96 um, 7.0 um of gate on ph[k], within two inv_2), second
    inverter and tristate 2 units each, the group z inverters and the 2:1 halves 2 units each. Grid
    deviation 1.02..2.60 deg (sigma 0.50) over the eight samples, from 1.37..6.08 (sigma 1.38). Block
    run phsel --samples 8 (build/signoff/v3_mc).
16. **Units change the P:N balance.** Four 0.74 um N and 1.06 um P units at the single device's
    ratio were not the same inverter (narrow-width effect on each unit): x ran at 54.6 % duty
    instead of 52 %, the tristate added 3.5 %, and at ss, 3.6 GHz the chain lost the pulse (ze 34 %,
    osel dead). Fix: units N 0.8 / P 0.96 um, tristate N 1.26 um: osel 50 % at ss, 3.6 GHz.
    Exploration deck (fixed 3.6 GHz, ss).
17. **A selector without the second inverter did not hold at ss.** Tristates driven straight from
    the input inverter (one per-select stage less), the other group switched off by a header and a
    footer on the tristate enables, its y clamped: at ss, 3.5 GHz y swung 0.05..0.89 V at 40 % duty,
    and rebalanced (tristate P 3.0 / N 1.0 um) it lost its low level instead (0.2 V); not kept.
    Exploration deck (fixed 3.5 and 4.3 GHz, ss).
18. **The chain's duty depends on frequency at ss.** The y nodes swing partly at 4 GHz and more, so
    the duty at each node drifts with frequency (ze 54 % at 3.5 GHz, 46 % at 4.3 GHz). Sizes
    balanced at 4.25 GHz put out at 63 % at 3.5 GHz, and the driver and the prescaler then lost
    pulses at 3.3..3.5 GHz (build/signoff/v5_top). Kept: balance over 3.0..4.0 GHz (osel 51..54 %,
    pre 49..52 % at ss), with the out inverter sized to its 1.6 um load (1.0 / 1.15 um).

19. **A select change at ss lands five carrier cycles after the logic edge.** Timed at slow in an
    exploration copy of the phsel bench (first change, 0 to 1; T = one carrier period): s0 at the
    pin +0.34 T, q0 at +2.6 T, b0p at +3.9 T, the odd footer on at +4.0 T, b0n at +4.5 T, the even
    footer off at +5.4 T. Both groups pass for about 1.4 T and the 2:1 gives one long pulse (198 ps
    for 151), whose 88 ps low gap the driver cannot pass at ss: out shows one 760 ps pulse at about
    +6..+8.5 T, inside the bench's measured period (from +7.5 T). Cause of the flop's 2.3 T: ck is
    ckb through an inverter, 50 ps later, so a C2MOS stage (P on one phase, N on the other) is
    transparent only while both agree, about 0.2 T = 57 ps at ss; the master catches the new s0 in
    the second window, and the slave moves q0 only to 0.37 V in its window and finishes one cycle
    later. Larger masters, slaves (2 um), ck inverter and footer drivers did not move q0 (2.6..3.6 T).
    A single-phase TSPC retiming flop (only ck, output ~s into the b0p inverter) was tried in the
    same deck: its output is dynamic while ck is low, and the retiming clock is the selected carrier
    itself, so when a disturbed select slowed ck (0..0.5 V swing with the first-round ck inverter)
    q0b decayed to 0.4 V, both groups half passed, ck stopped and the selector locked up. The
    retiming needs a static flop (held state without a clock) with single-phase or non-overlapping
    clocks; not done (open item).

## Figures (first round)

Block runs of commit "Selector group: ..." plus notes 8 and 12 (schematic): `signoff sim
benches/sel.toml phsel --corner ... --samples 0` (build/signoff/selF), `seltop` (selF_top3) and `phsel --corner tt --samples 8` (selF_mc).

| figure (phsel bench, 3.5 GHz) | target | tt | slow | slow_cold | fast | fast_cold |
|---|---|---|---|---|---|---|
| skew at out, ps | <= 0.4 | 0.050 | none (a) | none (a) | 0.008 | 0.019 |
| grid deviation of phsel.out, deg | - | 0.039 | 0.46 (b) | 0.40 (b) | 0.006 | 0.013 |
| duty at out, % (8 selects) | - | 50.68..50.72 | 44.7..62.1 (a) | 48.3..65.7 (a) | 48.53..48.57 | 49.25..49.30 |
| duty spread between selects, % | <= 1 | 0.037 | 17.3 (a) | 17.4 (a) | 0.041 | 0.051 |
| swing at out, % of VDD | >= 90 | 107.5 | 102.4 | 109.1 | 105.7 | 106.8 |
| select change settled to 0.5 deg, cycles | few | 5 | about 11 (c) | about 11 (c) | 4 | 3 |
| wake on a changed sel: phase error, deg | - | 0.0004 | none (a) | none (a) | 0.0007 | 0.026 |
| div8 count error (3.5 GHz) | 0 | 0 | 0 | 0 | 0 | 0 |
| phsel power, mW | <= 2.5 (tt) | 1.07 | 0.77 | 0.78 | 1.40 | 1.38 |
| driver power, mW | <= 3.5 (tt) | 3.25 | 2.01 | 1.98 | 4.29 | 4.23 |
| prescaler power, mW | <= 1.0 (tt) | 0.16 | 0.10 | 0.10 | 0.20 | 0.20 |
| R7: ph[k] edge spread / largest move, ps | <= 0.4 | 0.105 / 0.107 | 1.39 / 1.40 | 1.25 / 1.26 | 0.059 / 0.059 | 0.083 / 0.089 |
| sleep current phsel / driver / prescaler, uA | 0.5 / 1.5 / 0.5 | 0.042 / 0.014 / 0.035 | 0.082 / 0.015 / 0.038 | 0.033 / 0.008 / 0.025 | 0.316 / 0.275 / 0.066 | 0.043 / 0.018 / 0.028 |

| figure (seltop bench, chirp from 2 GHz) | target | tt | slow | slow_cold | fast | fast_cold |
|---|---|---|---|---|---|---|
| div8 exact up to, GHz | top: 5.6 / 4.2 / 7.5 | 6.13 | 3.63 | 3.96 | 8.22 | 8.22 |
| phsel.out drops no pulse up to, GHz | same | 6.13 | 4.06 | 4.04 | 8.22 | 8.22 |
| driver out drops no pulse up to, GHz | - | 5.75 | 3.67 | 3.68 | 8.02 | 8.17 |

(The sweep ends at 1.1 x the top, so 6.16 / 8.25 GHz are the largest figures it can show.)

(a) At slow and slow_cold a select change at ss takes about 11 carrier cycles to settle at the
driver output (see (c)); the bench holds each select two reference periods and measures over the
second, so at ss the measured period still holds the change: the driver stretches the one long
pulse of the group switch (0.5..0.8 ns at phsel.out) to 1.0..1.3 ns and one pulse of the period is
lost, and the phase, skew and wake figures are not measured. At the selector's own output the eight
phases are measured (next row).
(b) Over the same windows, so including what is left of the change; a clean static figure at ss was
not measured.
(c) From the pulse widths at phsel.out and out in the run: the switch lands 3 to 4 cycles after the
logic edge, then one long pulse and about 6 cycles of settling (the partly swinging y and driver
nodes carry each pulse's history).

Mismatch, eight fixed-seed samples at tt (selF_mc), grid deviation at the driver output (bench
drivers without mismatch), deg: 2.82, 3.33, 2.44, 3.18, 6.08, 2.51, 1.37, 2.35 (target 1.0 in every
sample). Skew 1.7..8.1 ps, duty spread between selects 1.8..4.7 %.

## First round: targets not met, with the attempts

**Top frequency at slow and slow_cold** (div8 exact to about 4.2 GHz through phsel and the
prescaler). Best: div8 exact to 3.63 GHz at slow and 3.96 GHz at slow_cold (phsel.out to 4.06 / 4.04 GHz); met at tt (6.13), fast and fast_cold (8.22). The limit is the ss, 85 C lv gate: an inverter chain at fanout 1 passes about
5 GHz there, at fanout 1.6 about 4.6 GHz, and a TSPC stage's P stack or a shared tristate node is
slower than either.
1. The TSPC prescaler clocked from pre (first circuit's sizes, 1.8x): 4.0 GHz at slow, 3.8 at
   slow_cold (block run with a 0.6/1.0 um inverter driving `in`).
2. A grid of TSPC widths (P stack 1.1..3.0 um, b pull-down 1.3..3.0 um, output N 0.7..1.4 um,
   stage 2 at 0.25..0.45, input buffer 0.6..3.0 um): best 4.0..4.2 GHz at slow, 3.8..4.0 at slow_cold,
   never above (popt grid, 16 and 24 cases).
3. The selector path: tristate 4:1 (note 1), TG 4:1 (note 2), split-gate tree (note 3) and the kept
   design at three scales of the per-select devices: 1x passed 3.9 GHz at slow, 2x lost pulses at
   3.7 GHz; the kept 1.5x (input inverter at the rule's maximum) passes 4.06 GHz at slow, 4.04 at slow_cold, with div8 to 3.63 / 3.96 GHz.
A faster first divide would need a different circuit class (ratioed or current-mode logic, with a
static current in the sleep budget); not attempted.

**Grid deviation under mismatch <= 1.0 deg** (eight tt samples). Best: 1.37 deg in the best sample, 6.08 deg in the worst (eight fixed-seed samples, tt). Analysis: with the
mismatch of every device but the input inverters switched off (mm_ok=0 on the others), the input
inverter alone, at the largest size the one-inv_2 rule allows (1.48 / 2.12 um), gave 1.1 and 1.7 deg
worst over the eight selects in two samples (exploration, tt): its pulse centre alone has about
0.6 ps of sigma (the 2 nm length draw is 1.5 % of current at L = 0.13 um whatever the width, the
threshold draw about 1 % more), and the worst of 64 draws is 2.6 sigma. So no selector whose inputs
must be a single inverter within one inv_2 meets 1.0 deg in every sample; what follows the input
inverter adds to it (second inverter 1.2..1.7 deg alone, tristate 0.6..1.2 deg, the group-shared
devices 0.2..0.8 deg as an even/odd offset).
1. Per-select devices at the first sizes (input inverter inv_1 size, second 0.8 um, tristate 1.2 /
   2.2 um): 4.5 and 5.2 deg (exploration, two samples), 1.8..5.9 deg in the eight signoff samples.
2. Per-select devices doubled (second inverter 1.6 um, tristate 2.4 / 4.5 um, z 1.3 um): 1.7..3.2
   deg in three samples, but the driver and the 2:1 lost their pulses at ss, 3.6 GHz.
3. The kept design (input inverter at the rule's maximum, second inverter 1.6 um, tristate at the
   first sizes for ss speed): 1.8..3.3 deg in three exploration samples; the eight fixed-seed samples
   below.

## Figures (second round)

Block runs of the final commit of this branch (schematic), `signoff sim benches/sel.toml BENCH
--corner C --samples 0`: phsel at slow and slow_cold in build/signoff/v9_ph2, fast and fast_cold in
v9_ph, tt and the eight tt samples in v9_mc (`--samples 8`); seltop at all five corners in v9_top.
First-round figures in brackets.

| figure (phsel bench, 3.5 GHz) | target | tt | slow | slow_cold | fast | fast_cold |
|---|---|---|---|---|---|---|
| skew at out, ps | <= 0.4 | 0.029 [0.050] | none (a) | none (a) | 0.020 | 0.025 |
| grid deviation of phsel.out, deg | - | 0.025 | 0.37 (b) | 0.53 (b) | 0.013 | 0.019 |
| duty at out, % (8 selects) | - | 50.55..50.59 | 59.3..73.1 (a) | 62.7..77.7 (a) | 48.77..48.84 | 49.37..49.45 |
| duty spread between selects, % | <= 1 | 0.040 | 13.8 (a) [17.3] | 15.0 (a) [17.4] | 0.065 | 0.075 |
| swing at out, % of VDD | >= 90 | 107.6 | 107.8 | 112.4 | 105.7 | 106.8 |
| select change settled to 0.5 deg, cycles | <= 8 | 6 [5] | none (a) | none (a) | 4 | 3 |
| wake on a changed sel: phase error, deg | <= 0.5 | 0.003 | none (a) | none (a) | 0.001 | 0.005 |
| div8 count error (3.5 GHz) | 0 | 0 | 0 | 0 | 0 | 0 |
| phsel power, mW | <= 2.5 (tt) | 1.99 [1.07] | 1.46 | 1.47 | 2.58 | 2.55 |
| driver power, mW | <= 3.5 (tt) | 3.25 | 1.99 | 1.93 | 4.29 | 4.23 |
| prescaler power, mW | <= 1.0 (tt) | 0.21 [0.16] | 0.15 | 0.15 | 0.27 | 0.27 |
| R7: ph[k] edge spread / largest move, ps | <= 0.4 | 0.096 / 0.093 | 1.39 / 1.39 | 1.24 / 1.24 | 0.071 / 0.072 | 0.093 / 0.104 |
| sleep current phsel / driver / prescaler, uA | 0.5 / 1.5 / 0.5 | 0.043 / 0.014 / 0.043 | 0.117 / 0.016 / 0.048 | 0.035 / 0.008 / 0.031 | 0.459 / 0.275 / 0.084 | 0.052 / 0.017 / 0.035 |

| figure (seltop bench, chirp from 2 GHz) | target | tt | slow | slow_cold | fast | fast_cold |
|---|---|---|---|---|---|---|
| div8 exact up to, GHz | top: 5.6 / 4.2 / 7.5 | 6.12 | 4.35 [3.63] | 4.38 [3.96] | 8.20 | 8.21 |
| top_ratio (div8 / top) | >= 1.0 | 1.093 | 1.036 | 1.043 | 1.094 | 1.094 |
| phsel.out drops no pulse up to, GHz | - | 6.12 | 4.40 [4.06] | 4.43 [4.04] | 8.20 | 8.21 |
| driver out drops no pulse up to, GHz | - | 5.55 | 3.70 [3.67] | 3.59 [3.68] | 7.55 | 8.20 |

(The sweep ends at 1.1 x the top, so 6.16 / 8.25 GHz are the largest figures it can show at tt and
the fast corners, 4.62 GHz at slow and slow_cold.)

(a) At slow and slow_cold the select change still falls in the measured period (note 19): one pulse
is lost at the driver output, so the phase, skew, settle and wake figures are not measured and the
duty figures hold the change. (b) phsel's own output over the same windows, so including what is
left of the change.

Mismatch, eight fixed-seed samples at tt (v9_mc), grid deviation at the driver output (bench drivers
without mismatch), deg: 1.79, 2.07, 1.43, 1.30, 1.86, 1.29, 2.53, 2.01 (spread 0.43 as the standard deviation of the eight figures; skew 1.7..3.6 ps, duty spread between selects 1.5..3.6 %) (target 1.0 in every sample; first round 2.82, 3.33, 2.44, 3.18,
6.08, 2.51, 1.37, 2.35, spread 1.38). The draws differ from the first round's (the instance list
changed), so the comparison is statistical: 0.43 against 1.38, mean 1.79 against 3.01.

## Targets, second round

1. **Grid deviation under mismatch <= 1.0 deg in every tt sample: not met.** Best 1.29 deg, worst
   2.53 (spread 0.43 and mean 1.79, from 1.38 and 3.01). What dominates: the per-instance length draw of every
   per-select device (note 15), three per-select stages deep (input inverter, second inverter,
   tristate), each 0.3..0.45 ps of pulse-centre sigma as units, about 0.6 ps together (0.75 deg);
   the worst of 64 draws is 2.5..3 sigma. Meeting 1.0 deg in every sample needs about 0.3 ps per
   select path: one per-select stage fewer (note 17 failed at ss), or four units in every
   per-select stage (about 130 MOS more, and y slower). Attempts: 4 units input / 2 units second
   and tristate (kept, 1.02..2.60 deg in v3_mc, then rebalanced for ss); no second inverter (note 17).
2. **Speed at slow and slow_cold: met for div8 and phsel.out.** div8 exact to 4.35 / 4.38 GHz
   (4.2 needed), phsel.out to 4.40 / 4.43 GHz; tt and fast to the end of the sweep. The driver
   output holds to 3.70 / 3.59 GHz only at ss (its first-round figure 3.67 / 3.68): it loses
   pulses above that; no target was set on it.
3. **Duty between selects, skew, settle and R7 at slow and slow_cold: not met.** The select change
   lands about five cycles after the logic edge at ss (note 19) and its one long pulse is lost at the
   driver inside the measured period: duty spread 13.8 / 15.0 %, skew and settle not measured. R7
   spread 1.39 / 1.24 ps (0.4 asked): the footer that stills the other group changes the second
   inverters' Miller load on x[k]; unchanged from the first round.
4. **Kept:** swing 105.7..112.4 %, power at tt 1.99 / 3.25 / 0.21 mW (phsel / driver / prescaler),
   sleep at fast 0.459 / 0.275 / 0.084 uA, wake on a changed sel, en = 0 states (the prescaler's
   reset now: qb1 and qb2 low, c2 low, qb3 high), F14 retiming unchanged. Device count: phsel 259 MOS
   (153 before; the units), prescaler 44 (40), driver 16.

## What the other blocks must know

- **Inputs ph[k]**: four inverter units each, 7.0 um of gate (4 x (N 0.8 + P 0.96 um)), within two
  sg13g2_inv_2 (7.4 um), always switching, the same for all eight: the DCC output stage must be sized
  for this load (the benches drive ph[k] from inv_2-size stages, N 1.48 / P 2.24 um, without
  mismatch). At ss the load still depends slightly on the select (R7, 1.2..1.4 ps; 0.07..0.10 ps
  at tt and fast).
- **out** (phsel) drives the driver's NAND2: 1.6 um of gate; its duty at ss is 51..54 % over
  3..4 GHz. **pre** drives the prescaler's NAND2 (now 2.6 um) and the retiming clock gate (2.1 um);
  pre runs 3..5 % below out in duty on purpose (note 14).
- **driver out**: 250 fF PA gate plus 5 fF estimated wire; parked low with en = 0.
- **div8**: one full-swing inverter (0.5 / 0.8 um); low in sleep; the prescaler restarts from its
  reset state on en rising.
- **sel**: sampled on the selected carrier; a change lands 1 to 2 carrier cycles after the logic
  edge at tt and fast, about 5 at ss, settles within 6 cycles at tt (3 to 4 fast), and passes one
  long pulse on out, pre and div8 (the calibration should not count across a sel change). At ss the
  carrier bench's two-reference-period hold is not enough (measured period starts 7.5 cycles after
  the edge): hold three periods there, or measure the third.
- **en**: about 2.2 um of gate in phsel, 1.6 um in the driver, 2.4 um in the prescaler.

## Cost of the benches

One phsel bench run (56.5 ns; phsel 259 MOS + driver 16 + prescaler 44 + bench) took 135..225 CPU-s
of analysis in the final runs (v9_mc, v9_ph, v9_ph2: 2.4..4.0 CPU-s a simulated ns, the upper end
on a loaded machine; the first round's 1.9); one seltop run (46 ns) 110..132 CPU-s (v9_top). The
whole group: five corners of each bench and eight samples of phsel, about 45 CPU-minutes. The selector's units
raise the whole circuit's cost by about 100 MOS that toggle (the input inverters and the selected
group); the lead should check the whole circuit's 3 CPU-s a ns.

## Open items (for the lead)

- Mismatch: 1.0 deg in every sample is not reached (target 1 above); the selector alone still uses
  up to 2.53 deg of the whole circuit's 6 deg phase row.
- Select settling at ss (note 19): the retiming flops see ck and ckb 50 ps apart, so each C2MOS
  stage is transparent for only about 57 ps at ss and a change takes 2.3 cycles through the flop, then
  about 2.8 cycles through the footer drivers; a flop with single-phase or non-overlapping clocks and
  break-before-make group switching would be the next step; not done.
- R7 at ss (1.2..1.4 ps): unchanged; keeping every second inverter switching and stilling the other
  group one stage later (note 17 tried the tristate-level version without the second inverter, and
  it failed at ss for other reasons).
- The driver output at ss holds to about 3.6..3.7 GHz only.
