# Review table

The findings of the plan's design review (R1 to R12; the review of the plan, held on 2026-12-19,
is summarised in the architecture's revision notes) and the cases of a second review of the plan
(C1 to C4), each with the test or run that shows it and whether that has run yet. "Run" means the
named bench or test was executed on this schematic; the figures are in the README's table and in
`docs/design-notes.md`, each with its run.

| id | finding, briefly | test or run that shows it | state |
|---|---|---|---|
| R1 | The frequency range must be set so that the slow corners still reach 3.85 GHz: typical top about 5.6 GHz, stage delay <= 31 ps at ss, 85 C. | `range` at slow and slow_cold first (`f_high_ghz` >= 4.0 GHz budget, 3.85 GHz row). | run: f(255) short of 3.85 GHz at slow and slow_cold (design notes, go/no-go) |
| R2 | The div8 count path: a synchronous counter can't close at f_fast(255)/8; a wrapped count reads "slow". | `range` checks div8 = 8 ring periods at code 255 (`div8_ratio`, the bench exits non-zero otherwise). Flow slack at both corners and the model-bench trial far above target: logic not built yet. | run: div8 right at fast and fast_cold; at tt the check fails at code 255 (the selector does not pass 4.56 GHz); flow and model bench not built |
| R3 | The locked ring's sawtooth breaks wake and lock figures unless they compare like slots. | `tests/test_measure.py`: a synthetic locked carrier with a +/-1.3 % sawtooth and a known exponential settle; wake returns the known time (both signs of e), lock reads under 1 ppm from every start slot, a known 100 ppm offset reads 100 ppm. | run: passes |
| R4 | The phase measure must be the phasor mean of pulse centres, not a plain mean of rising edges. | `tests/test_measure.py`: +0.5 deg carrier with a +/-10 deg sawtooth across the seam reads 0.5 (both signs); 52 % duty with the rising edge at 0 reads +3.6 deg and 48 % reads -3.6 deg; worst picks in both orders. | run: passes |
| R5 | Search residual and an optimistic bench code: keep a bit if the count is 128 or less; the bench simulates the worse of the floor and ceil end codes. | `tests/test_search.py`: a code at x = 128.5 is kept by floor and cleared by ceil, the two searches end one code apart and the worse comes first; end codes within -1 step .. +1/128. `carrier` prints `code` and `freq_err_pct` for each end code it simulates. | run: passes; run |
| R6 | Wake depends on the ring's start phase; an AND-gated refclk makes a runt pulse. | `injgen` gates refclk by a latch open only while refclk is low and raises `run` at the end of the first pulse one reference period after en; the ring is parked until run. `carrier` at every corner; `make wake-sweep` (en moved across one reference period in 8 steps at every corner). | run at every corner (carrier); `make wake-sweep` not run yet (pending) |
| R7 | Selector retiming must not load some phases more than others. | Retiming clocked from the selector's own 2:1 output (`phsel`); each ph[k] feeds exactly one identical selector input. The `core` + `phsel` run with sel static (rising-edge spread of ph[k] with and without the retiming load) has not been run yet. | retiming built; the static-sel spread run not built yet (pending) |
| R8 | The DCC input must see the ring's 0.6 V swing at the fast corners. | `dcc_buf` takes ph_r[k] and ph_r[k+4] with an AC-coupled first stage; `carrier` prints `vring_v` at every corner; `dcc` is driven by a 0.6 V ring-like source. | run: `vring_v` printed at every corner; the DCC gives no output at slow and slow_cold (pending) |
| R9 | The DCC stability bench could pass a bad loop. | `dcc`: settle, a 49 to 51 % step, overshoot of vdcc against its own step; no figure if vdcc moves under 5 mV, ends within 150 mV of a rail, or the duty doesn't return inside 48-52 %. The planted fault (error amplifier's inputs swapped) must fail `dcc_stable`. | run at every corner; `faults` can't catch the planted fault while dcc_stable fails at the slow corners (pending) |
| R10 | Phase budget re-split to 5.2 deg; steps measured where they are widest. | `range` prints steps at codes 0-4, at every coarse carry, around 3.5 GHz and at the top. The make target that runs `carrier` at codes c, c-1, c-2 is not built yet. | run (step figures in the range log); the detuning target not built yet (pending) |
| R11 | CI time budget: measure CPU time per simulated ns. | `carrier` and `range` print CPU seconds per simulated ns (`.option acct`); `.ci/run` prints its wall time; both recorded in `docs/design-notes.md`. | run: figures in the design notes |
| R12 | Sleep budget: enter sleep from a running burst, refclk running. | `sleep`: burst, en = 0, refclk running, mean over 20 ns after 200 ns, at every corner. The logic's sleep current from its routed netlist is not built yet. | run at every corner; the logic's part not built yet (pending) |
| C1 | With inj_en = 0 the ring must still be released, or calibration counts nothing and ends on code 255. | `injgen` derives run from the en-gated reference pulses before inj_en acts; inj_en masks only inj_p and inj_n. `range` runs the whole circuit with inj_en = 0 at codes 0 and 255: it exits non-zero if run never rises, and checks div8 = 8 ring periods at code 255. | run at every corner (range) |
| C2 | Logic flops clocked in sleep would exceed 10 uA, and the sleep bench omits the logic. | Logic not built yet: its description (pending list) stops refclk to every logic flop, code register included, at one clock gate that the wake request opens asynchronously, and adds the routed logic's sleep current, refclk running, to `idd_ua`. | not built yet (listed) |
| C3 | A sticky bit 7 set at 128 rejects a count of 128, which the rule keeps. | Logic not built yet: its description (pending list) swallows the first div8 edge of each window so bit 7 sets on edge 129, and checks the RTL's end code against `gamutphase/search.py` with counts of 128 and 129. The rule itself is tested (`tests/test_search.py`). | not built yet (listed) |
| C4 | The phase row must be measured at both end codes when they differ. | `carrier` simulates the locked run at each distinct end code of the floor and ceil searches and prints the worse `phase_dev_deg` and every `duty_pct` from both. | run at every corner and sample (carrier) |

## Review of the first circuit (F1 to F14)

Findings of the review held on the first circuit (2026-12-20), each with the test or run that shows
it and its state in this commit. Figures: schematic, runs named in `docs/design-notes.md`.

| id | finding, briefly | test or run that shows it | state |
|---|---|---|---|
| F1 | The search and the locked run simulated different mismatch draws. | `carrier`: one ngspice session a corner or sample on the whole circuit (pipe mode), the search with inj_en = 0, the code changed while the ring runs, then the locked runs in the same session; prints each end code's `freq_err_pct` from that session. | built; run at tt (design notes 27, 30) and in the sign-off run of this commit |
| F2 | Phase and duty were taken from a run whose lock was never checked. | `carrier`: each end code's run prints `lock_ppm` over the 16 reference periods before its sweep (worse code to 100 ns, the other to 64 ns); over 100 ppm it gives no phase or duty figure and says why. | built; run (run a2 of design note 33 shows a refused figure) |
| F3 | Injection strength not tied to the ring. | The ring group's lock-range bench (`ring_lock`, ring with injgen, detuned both ways) with its record `docs/lock-range.txt`. | not in this circuit (first circuit's injgen and switches); the ring group's second round (side branch) locks at -1 to +1 % at tt, fast and fast_cold and -1 to 0 % at slow and slow_cold, disturbance 1.9 to 2.2 deg at tt and the fast corners (design note 37); pending ring-lock-range |
| F4 | The slow corners lack frequency. | `range` at slow and slow_cold: f(255) >= 4.0 GHz. | not in this circuit: f(255) 2.98 GHz at slow (pending range_high); the ring group's rounds reached 4.015 and then 3.92 GHz at slow on the side branch (design note 37) |
| F5 | The DCC first stage cannot work at ss, 1.08 V, and discards half the signal. | `dcc` at every corner; `duty_mismatch`. | not in this circuit (first circuit's AC-coupled DCC: no output at slow and slow_cold); the DCC group's crossing detector (side branch) runs at tt, fast and fast_cold with duty 50.1 to 50.6 % in the eight samples and a wake of at most 12.8 ns, still no output at the slow corners (design notes 33, 36, 38) |
| F6 | The selector is not the specified two-level 4:1 then 2:1. | `range` div8 check at code 255 at every corner; the selector group's `phsel` and `seltop` benches (`benches/sel.toml`). | not in this circuit (first circuit's selector: div8 fails at code 255 at tt, pending selector-top-frequency); the selector group's two-level selector (side branch) gives div8 exact to 4.35 / 4.38 GHz at slow / slow_cold (design note 35) |
| F7 | Matched devices simulated with `m=`. | Separate instances in the bank (ring group) and the selector's per-phase units; the `range` step at the carries in the mismatch samples (make target) not built. | not in this circuit (the first circuit's bank uses m=); the side branches' bank and selector use separate unit instances; the carry-step make target is not built |
| F8 | Leaf schematics written by generator scripts. | Reading `xschem/`: the generators are gone; each `.sch` is edited as a schematic with the reason for each size beside the device. | done |
| F9 | CI took 61 to 109 minutes. | `.ci/run` wall time; cost per point printed by `carrier` and `range`. | run: CI took 3570 s for commit 1864382; pending ci-time |
| F10 | The one-session `carrier` still exceeded the CI budget. | `carrier` prints `cost_cpu_min` and `cost_cpu_s_per_ns`; `.ci/run` wall time. | run: 19.5 CPU-minutes a point at tt (run m1), over the 12 asked; pending ci-time |
| F11 | A ring parked by parallel devices must fight its own stage. | `make wake-sweep`. | `make wake-sweep` not run yet (pending wake-sweep-record); the side branch's ring starts from rest released together with the bank |
| F12 | No gate level makes a transmission-gate switch hold its strength over corners. | The lock-range bench of F3 at every corner. | not in this circuit; the ring group's switches (side branch) have their sources at a rail and a vring-level pulse (design note 37) |
| F13 | The work planned for the corners is larger than one sitting. | The pending list at each stop. | the work followed the order and its stop rule; what is not reached is on `signoff/pending` |
| F14 | One-hot retiming flops can lock the selector out. | `carrier`: the search runs on sel = 3 after a wake (flops reset to sel = 0 in sleep); out must lag ph[3] as it lags ph[0] at sel = 0 (within 22.5 deg, taken at the last trial's code); `range` div8 check. | built in the bench; run at tt (run m1: 193.2 deg after the wake on sel = 3 against 194.1 at sel = 0); this circuit's selector is the first circuit's (one-hot flops); the side branch's selector retimes the binary sel |
