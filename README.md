# gamutphase

An eight-phase injection-locked carrier generator at 3.5 GHz for the low-band impulse-radio UWB
transmitter of an industrial wireless sensor chip, in IHP SG13G2 (sg13_lv MOS, 1.2 V, 1.08 to
1.32 V, -40 to 85 C). A four-stage differential negative-skewed ring is locked by injection at the
eighth subharmonic of a 437.5 MHz reference; eight duty-cycle-correction buffers square its
phases; a two-level 8:1 selector picks one, a tapered driver feeds the PA gate (250 fF), and a
TSPC /8 prescaler gives the calibration logic its count. It wakes, locks and sleeps around every
burst. A stored code locks only while VDD and temperature stay close to those of its search, so
the search is run again before a burst whenever either may have moved since.

```
 refclk ---> [injgen] --inj_p/inj_n, run--> +------------------ core ------------------+
 437.5 MHz   latch-gated refclk,            | [inj_sw] on stage 0, dummies on 1..3       |
             a pulse per rising edge,       | [ring_stage] x4, negative-skewed, parked   |
             run = ring release             |   until run; ph_r[7:0]                     |
 code[7:0], fine[4:0] --------------------> | [ring_bank] base + code + fine -> vring    |
                                            | [dcc_buf] x8 (ph_r[k], ph_r[k+4]) -> ph[k] |
                                            +---------------------|----------------------+
                                                               ph[7:0]
 sel[2:0] --------------------------------> [phsel] 4:1 even, 4:1 odd, 2:1, retimed selects
                                               |                     |
                                            [driver] -> out       [prescaler] /8 -> div8
                                            (250 fF PA gate)      (to the calibration logic)
```

This is the first cut: every analog block on sg13_lv transistors, schematic only. At the typical
corner the whole circuit wakes, locks and selects its eight phases; the slow corners are short of
frequency range and the DCC buffers do not run there yet, so those rows stand on the pending list
with their figures. The calibration logic, the real-number model, the drawn core and the noise
estimate are not built yet (`signoff/pending`).

## Results

<!-- results:begin -->
Schematic simulations, sign-off run of commit 9b40e1f (clean clone, .ci/run, 2026-12-20, 3879 s). Worst figure of each row at each corner; mismatch rows: worst of the eight fixed-seed samples at tt. [x]: printed by a run whose bench then exited non-zero (a failed check), so the sign-off did not take it. - : no figure.

| row | limit | tt | slow | slow_cold | fast | fast_cold | mismatch |
|---|---|---|---|---|---|---|---|
| function_tt | <= 100 ppm | 18.73 |  |  |  |  |  |
| function | <= 100 ppm | 18.73 | - | - | 2.996e+05 (miss) | 48.75 |  |
| drive | >= 90 % | 103.4 | - | - | 102.3 | 104.4 |  |
| phase | <= 6 deg | 1.836 | - | - | 1.285 | 1.105 |  |
| phase_mismatch | <= 6 deg |  |  |  |  |  | [9.517] (miss) |
| duty | >= 48 and <= 52 % | 49.42 | - | - | 49.6 | 50.28 |  |
| duty_mismatch | >= 48 and <= 52 % |  |  |  |  |  | [47.7] (miss) |
| wake | <= 60 ns | 13.84 | - | - | 14.19 | 13.82 |  |
| sleep | <= 10 uA | 0.1041 | 0.1119 | 0.03783 | 1.717 | 0.1061 |  |
| power | <= 24 mW | 7.617 |  |  |  |  |  |
| range_low | <= 3.15 GHz | [1.772] | [1.157] | - | [2.673] | [2.498] |  |
| range_high | >= 3.85 GHz | [4.533] | [2.974] (miss) | - | [6.414] | [6.442] |  |
| medium_step | <= 1 % | [0.5534] | - | - | [0.7738] | [0.7671] |  |
| startup | <= 20 ns | - | - | - | - | - |  |
| dcc_stable | <= 25 % | 17.38 | - | - | 4.328 | 3.893 |  |
| model_agree | <= 3 % | - | - | - | - | - |  |
| calibration | <= 3 us | - | - | - | - | - |  |
| logic_bench | <= 0 count | - |  |  |  |  |  |
| logic_reset | <= 0 count | - |  |  |  |  |  |
| setup_slack | >= 0 ns | - |  |  |  |  |  |
| hold_slack | >= 0 ns | - |  |  |  |  |  |
| route | <= 0 count | - |  |  |  |  |  |
| phase_noise | <= 5 deg | - | - | - | - | - |  |
<!-- results:end -->

Phase is the phase of the carrier's fundamental over a whole reference period. Single carrier
cycles move about it within each reference period with the injection, and are not held to 6
degrees.

Written by `docs/results.py` from the sign-off run named in its first line. The commit after
that run changed only the docs and the reasons in the pending list (figures from that run, and the
whole-circuit runs of the later block rounds, design note 39). `docs/range.png` and
`docs/phase-duty.png` are from an earlier run of the same circuit (commit 36498c4) by `docs/plots.py`.
`docs/datasheet.md` has the pins, the operation and the same table, `docs/design-notes.md` the design
failures met and the go/no-go analysis of the slow corners, and `docs/review.md` the review table.

## Use

Two commands do all set-up (Python packages from `requirements.txt`, netlists from the xschem
schematics):

- `make carrier`: the main job. In one ngspice session on the whole circuit at the typical corner:
  the calibration search with the code changed while the ring runs, then a sleep and a wake from
  rest at each end code, and prints every figure, the phase of each of the eight selects
  (`phase_sel0_deg` .. `phase_sel7_deg`), the duty of each buffer and the run's CPU cost.
- `make test`: the tests. The unit tests of the measurement code (pytest), then the whole sign-off,
  `signoff run signoff/gamutphase.toml`, which prints `signoff/pending` first.

`signoff` is a tool this project needs (installed on the project's machines, not in this
repository): it runs the benches at every corner and mismatch sample and holds each figure to the
locked limits. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that every
item that failed is listed, with its figure and reason, in `signoff/pending`.

Other targets: `make unit` (pytest only), `make wake-sweep` (en moved across one reference period in
8 steps at every corner; recorded in `docs/wake-sweep.txt`, not run in CI), `make crossed` (each
block's shortest bench at the crossed corners of `benches/crossed.toml`; its record in
`docs/crossed-corners.txt`, not run in CI), `make netlist`.

## Files

`xschem/` leaf schematics (the sources, edited as schematics) · `spice/` ring, core,
gamutphase · `benches/` decks and command benches · `gamutphase/` product code: `measure.py`
(the measurement definitions), `search.py` (the calibration search rule), `runner.py` (ngspice
in pipe mode), `fixture.py`, `chip.py` (the whole circuit in one session) · `signoff/` the configuration, the locked limits (an unchanged copy) and `pending` ·
`tests/` unit tests, `cases/` (own inputs), `faults/` (planted bugs) · `docs/` datasheet, design
notes, review table, plots.
