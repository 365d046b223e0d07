# gamutphase datasheet (first cut, schematic)

Eight-phase injection-locked carrier generator, 3.5 GHz (8 x 437.5 MHz), IHP SG13G2 sg13_lv MOS,
VDD 1.2 V (1.08 to 1.32 V), -40 to 85 C. Every figure here is a schematic simulation (ngspice 45,
the kit's PSP models, estimated wire loads as `cap_cpara`) from the sign-off run named above
the table; none is from an extracted layout (the core is not drawn yet) or from the model (not
built yet).

## Pins of `gamutphase`

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| en | in | 1: wake (banks, ring, buffers, selector, driver); 0: sleep, every block off, out low |
| inj_en | in | 1: injection on (burst); 0: free-running ring for the calibration count |
| refclk | in | 437.5 MHz reference; runs in sleep too, stopped inside at injgen's gating latch |
| c0..c7 | in | frequency code {coarse[2:0], medium[4:0]}, one binary word, c7 the MSB |
| f0..f4 | in | fine code, held at 16 (mid-scale) in use |
| s0..s2 | in | select: out carries ph[sel], ph[k] at k x 45 degrees |
| out | out | the selected carrier into the PA gate (250 fF) |
| div8 | out | the selected carrier / 8, for the calibration counter |

## Operation

1. Sleep (en = 0): no static path; refclk keeps running and stops at injgen's latch.
2. Calibrate: en = 1, inj_en = 0, fine = 16. injgen still releases the ring (run) one reference
   period after en; the logic counts div8 over 128 reference cycles for each of 8 trials and keeps
   a bit when the count is 128 or less (`gamutphase/search.py`).
3. Burst: en = 1, inj_en = 1 at the stored code; run rises at the end of the first injection pulse
   one reference period after en, the ring starts from its parked state in phase with the
   injection, and the eight phases settle; sel picks the phase. A stored code locks only while
   VDD and temperature stay close to those of its search, so the search is run again before a
   burst whenever either may have moved since.
4. Back to sleep at any time.

## Figures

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

## Plots

- `range.png`: free-running frequency against code at each corner (range bench).
- `phase-duty.png`: deviation of the eight selected phases from the 45-degree grid and the duty of
  every buffer, at each corner (carrier bench).

Both are written by `docs/plots.py` from the sign-off run's logs.

## Not in this cut

The calibration logic, the real-number model, the drawn core and the stretch noise estimate are
not built; `signoff/pending` lists them with every unmet figure.
