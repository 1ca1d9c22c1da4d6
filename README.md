# Gosmet

Gosmet is a micropower voltage-to-frequency converter macro for SKY130. It turns a sensor voltage of 0.05 to 0.6 V into a square wave of up to 500 kHz, whose pulses a microcontroller or link MAC counts. The gain is trimmed in production to 1% by a capacitor code. The macro runs from 1.62 to 1.98 V over 0 to 85 C and draws about 13 uA at full scale.

An OTA and an nfet_01v8_lvt follower force VIN across 600 kohm of res_xhigh_po, so Iin = VIN/R. A self-cascoded PMOS mirror charges the timing capacitor with 2 Iin and a steered NMOS sink of 4 Iin discharges it, so both ramps carry 2 Iin. An all-MOS window comparator turns the ramp around at VH (0.9 V) and VL (0.4 V), with an NMOS pair against VH and a PMOS pair against VL that the output state enables in turn. A resistor Rc of 16.5 kohm (res_high_po) in series with the trim capacitor makes the comparator see each crossing Rc C early, which takes back most of the comparator's delay. The period is

    T = R C (VH - VL) / VIN + 2 (tdH + tdL) - 4 Rc C

where tdH and tdL are the comparator's decision delays. The technique follows "A high-sensitivity voltage-to-frequency converter using an all-MOS voltage window comparator" (Sections 2.1 to 2.4), with a 1:2 mirror and a 4x sink in place of the paper's ratios.

```
VIN ─► OTA ─► lvt follower ─► R 600k ─► VSS           IBIAS ─► bias ─► NB, NC, PB, PC
         ▲          │ drain (Iin)
         └──────────┤ source
                    ▼
         mirror input (IIN) ──► 1x copy ──► sink reference (NGATE)
                    │                              │
  ┌─────────────────┼──────── core (drawn) ────────┼───────────────┐
  │   2x charging output ──► VCAP ◄── 4x sink, steered by CHG       │
  │                            │                                    │
  │                      Rc 16.5k                                   │
  │                            │                                    │
  │        trim capacitor C(n), 55 + n units of 25 fF               │
  │                                                                 │
  │   window comparator on VCAP: NMOS pair vs VH, PMOS pair vs VL   │
  │   ──► OUT   (VINIT holds VCAP at VL and OUT low)                │
  └─────────────────────────────────────────────────────────────────┘
```

The comparator's two pairs share one folded summing stage and one sense path (X against Y1, sense output TN). Each side's trip path is armed only once TN has fallen after that side's pair was enabled, so a path never acts on the sense output of the trip that ended the last phase. The bench prints this hand-over margin as a time.

## Results

The row figures are on the drawn and extracted core (gosmet_core from layout/core.py, extracted by the sign-off flow), with the bias, OTA, follower and mirror as schematics with junction areas and estimated wire loads outside the core. Each figure comes from one run of 2026-12-23 on the circuits of commit d768995, `signoff sim signoff/gosmet.toml bias trimcap stability vtoi function linearity power supply startup trim comparator core --corner tt,slow_cold,fast_hot -j 4 --out build/rows`, which also ran the ten fixed-seed samples of the mismatch rows at each corner. The whole sign-off of both configurations then ran in `.ci/run` on a clean clone with an empty HOME, in about 12 minutes on 8 cores: SIGNOFF OPEN for both, with the open rows of `signoff/pending`, and both planted faults caught (the compensation capacitor at a tenth by the stability row, the unit on the wrong plate by LVS). Only a last line of SIGNOFF PASS is a sign-off. The rows that are not met or not built stand in `signoff/pending`, which CI prints.

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| function_typical | f at 0.6 V, code 64 | 475 to 525 kHz | 500.7 kHz | (367.3 kHz) | (676.2 kHz) |
| function | f(0.6 V) / f(0.05 V), code 64 | 10.8 to 13.2 | 11.86 | 11.48 | 11.85 |
| function_mismatch | the same, ten fixed-seed samples | 10.8 to 13.2 | 11.46 to 12.18 | 10.83 to 12.12 | 11.47 to 12.10 |
| trim | error at 0.6 V at 1.62 / 1.8 / 1.98 V, trimmed once at 1.8 V and 27 C | -1 to 1% | -0.04 / 0.16 / 0.21% (code 64) | -0.81 / -0.04 / 0.27% (code 21) | -0.05 / 0.04 / -0.10% (code 130) |
| trim_mismatch | the same at the corner's supply, ten fixed-seed samples | -1 to 1% | -0.28 to 0.27% | -0.98 to -0.14% | -0.28 to 0.06% |
| linearity | deviation from the best-fit line, ten inputs | 2% FS | 0.06% | 0.47% | 0.17% |
| power | at 0.6 V, 1.8 V, 27 C | 30 uW | 24.3 uW | | |
| supply | f change at 0.3 V, 1.62 to 1.98 V | 1.5% | 0.38% | 0.43% | 0.61% |
| stability | phase margin at 0.05 / 0.6 V | 55 deg | 73.8 / 74.6 deg | 74.8 / 76.6 deg | 72.5 / 71.5 deg |
| startup | end of first period after release, at 0.05 / 0.6 V | 2 nominal periods | 0.99 / 1.01 | 1.30 / 1.36 | 0.73 / 0.75 |
| trim_extracted | trim at tt in signoff/gosmet_core.toml, at 1.62 / 1.8 / 1.98 V | -1 to 1% | -0.05 / 0.15 / 0.21% with the core extracted (CI run); open in signoff/pending, since signoff counts it as on the schematic while the bias, OTA and mirror are not drawn | | |
| trim_population | model, 2 ms gate, 30 samples | -1 to 1% | not built | | |
| model_agreement | model against transistors at 0.3 V | -2 to 2% | not built | | |
| jitter (stretch) | model estimate at 0.05 V | 0.1% | not built | | |
| drift (stretch) | gain change 0 to 85 C after a 27 C trim | -2 to 2% | not built | | |

The slow_cold and fast_hot frequencies in parentheses are untrimmed and are not judged, because function_typical holds at tt only, as power does. The duty cycle at 0.6 V is 49.0% at tt (49.4% and 48.5% at the two extremes). The trim rows run the corners' process, resistor and capacitor models at 27 C.

The trim holds at every corner, supply and sample, with least margin at the slow corner and 1.62 V (-0.81%, and -0.98% on sample 5 of the mismatch row). There the drawn comparator's trips take about 5 ns longer at 1.62 V than at 1.8 V (transients of the macro at ss), and the part trimmed at 1.8 V reads low. The 0.6% aim for every trim figure is missed, after three attempts recorded in doc/failures.md and signoff/pending. The span at slow_cold has 0.03 of margin on its worst mismatch sample.

The delay term, net of the series resistor, is 1.25% of the full-scale period at tt, 4.7% at slow_cold and 1.4% at fast_hot, computed from the function bench's two frequencies (aim 3%, missed at slow_cold; it was 1.3% there before the T sources were raised to 1.5 times the high pair's tail).

### Block benches

These run on the schematics of the blocks (the comparator and trim capacitor alone), except the core bench, which measures the whole capacitance on VCAP on the extracted core. Figures from the same run (build/rows).

| Bench | Figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| comparator | tdH / tdL at 0.5 V/us (0.6 V in) | 25.0 / 27.7 ns | 31.8 / 38.3 ns | 19.4 / 20.6 ns |
| comparator | tdL change from 1.62 to 1.98 V (budget 8%) | 9.2% | 12.8% | 11.0% |
| comparator | hand-over margin, low / high side | 64 / 72 ns | 81 / 89 ns | 48 / 59 ns |
| comparator | TN at the unblock, low / high side | 0.16 / 0.10 V | 0.12 / 0.06 V | 0.22 / 0.16 V |
| comparator | supply current at full scale | 3.55 uA | 3.36 uA | 3.87 uA |
| comparator | VCAP input capacitance, charging / discharging | 298 / 284 fF | 316 / 302 fF | 285 / 271 fF |
| core (extracted) | C(0), C(64), C(159) while charging | 2.220, 3.782, 6.097 pF | 2.491, 4.337, 7.073 pF | 1.980, 3.290, 5.230 pF |
| core (extracted) | carries 31/32, 63/64, 95/96, 127/128 | 1.02, 1.00, 0.96, 0.99 steps | | |

The comparator's VCAP input capacitance includes the mirror output and sink that the bench loads it with. The extracted core carries about 0.43 pF more on VCAP than its schematic (C(64) 3.78 against 3.35 pF on the schematic, core bench on the schematic of commit d5a983b, whose VCAP devices are unchanged): the array's plate and top wiring, the comparator's input wiring and the drawn junctions. The base array of 55 units was sized on the extracted core.

### Drawn core

layout/core.py draws gosmet_core with klayout.db into build/layout/gosmet_core.gds (`make layout`, never committed). The core is 30,209 um2 (bounding box reported by the sign-off flow). It passes KLayout and Magic DRC with no errors and matches its schematic in Netgen LVS (`signoff run signoff/gosmet_core.toml`). The trim array stands in common centroid inside a ring of dummy units, with each fine bit's plate wiring balanced to its weight. The sink and charging copies stand in two-row common centroid, the comparator's pairs, T sources and folded mirror as ABBA BAAB or ABBA, and every device on the sense nodes X and TN at the left end of the logic rows, next to the arm capacitors. `make picture` draws doc/layout.png from the built GDS.

![gosmet_core](doc/layout.png)

### Records outside CI

`make crossings` runs the block benches (bias, vtoi, stability, comparator, trimcap) on the schematic at slow_cold, fast_hot and eight crossings of the specification's ranges, and doc/crossings.md holds every figure (run of 2026-12-23 on commit e82ebe4). `make mismatch` runs function, linearity, vtoi and the comparator at 30 fixed-seed samples at tt, and doc/mismatch.md holds the spreads (runs of 2026-12-23 on the circuits of commit d768995): the span runs from 11.46 to 12.25, the linearity error up to 0.38% FS, the input offset from -0.95 to 1.82 mV, and every sample of every bench ran to its end. Both files are written by gosmet/records.py from the runs, which lists any run that failed. A first 30-sample run, on the earlier Rc of res_xhigh_po, lost sample 27 to a false solution of that resistor's model (doc/failures.md).

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command, which runs the benches at the corners and mismatch samples of `signoff/gosmet.limits.toml` and judges each figure. Only SIGNOFF PASS on its last line is signed off.
- ngspice 45 and the SKY130 PDK (`$PDK_ROOT/sky130A`, models from `libs.tech/combined`).
- Python 3 with numpy, scipy, pytest and the klayout module (`requirements.txt`), and Magic, Netgen and KLayout for the sign-off of the drawn core.

Two commands do all the work:

    make main    # the converter at typical: frequency against VIN at ten inputs
    make test    # the measurement tests, the drawn core, then signoff run of both configurations

`.ci/run` installs what they use and calls `make test`. `make bench BENCH=comparator CORNER=tt` runs one bench, and `make trim-constants` characterises the typical part and rewrites `gosmet/trim_constants.json`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | the only supply |
| VSS | ground | 0 V | ground and substrate |
| VIN | input | 0.05 to 0.6 V | sensor voltage, gate input |
| VH | input | 0.9 V | upper threshold, gate input |
| VL | input | 0.4 V | lower threshold, also the reset level of VCAP |
| IBIAS | input | 1 uA into the pin | bias current, sunk by an NMOS diode |
| VINIT | input | 0 or VDD | reset, active high |
| TRIM0 to TRIM7 | input | 0 or VDD | trim code, n = fine + 32 TRIM6 + 64 TRIM7 |
| OUT | output | 0 to VDD | square wave, high while VCAP charges |

## Blocks

| Cell | File | Contents |
|---|---|---|
| gosmet_bias | circuits/bias.spice | IBIAS diode (NB), PMOS rail PB, cascode gates NC and PC |
| gosmet_ota | circuits/ota.spice | folded-cascode OTA, pfet_01v8_lvt pair W=140 L=4 with its well on VDD, about 4 pF compensation |
| gosmet_vtoi | circuits/vtoi.spice | OTA, nfet_01v8_lvt follower, one 600 kohm res_xhigh_po strip |
| gosmet_mirror | circuits/mirror.spice | self-cascoded mirror input, 1x copy, sink reference |
| gosmet_comparator | circuits/comparator.spice | NMOS and PMOS pairs, folded summing stage, sense, arm nodes, state latch, VINIT, steering and output inverters |
| gosmet_trimcap | circuits/trimcap.spice | 55 base units, 6-bit fine and 2-bit coarse arrays of the same 25 fF unit, one bottom-plate switch a bit |
| gosmet_core | circuits/core.spice, layout/core.py | charging output, steered sink, VINIT clamp, Rc, trim capacitor, comparator; drawn |
| gosmet | circuits/gosmet.spice | the macro |

## Trim

The trim code n runs from 0 to 159. The array switches 55 + n units onto VCAP. The open plates, the comparator and the wiring add to it (C(0) is 2.22 pF on the extracted core, about 91 units), so one step is 0.65% of the period at code 64. The production trim, in `gosmet/trim.py`, does only what a tester can do:

1. Read the frequency at 0.5 V with the nominal code 64 and with code 32, each the mean of ten periods.
2. Fit T(n) = a (n + n0) + b, which separates the part's own delay term b from its RC slope a.
3. Compute the code for 500 kHz at 0.6 V, with the delay term scaled by the typical ratio b(0.6 V)/b(0.5 V).
4. Write the code and verify at 0.6 V. A reading more than half a step off moves the code by the error over the step, at least one code, until a reading lands within half a step or the error changes sign, with at most four more readings, and the best code is kept.

The constants n0 and the delay ratio come from the typical part alone (`make trim-constants`, which runs the characterize bench). The part is trimmed once at 1.8 V, and the trim bench prints the error at the row's own supply with that code, as a shipped part would see it.

## Measurement

`gosmet/measure.py` finds the edges of OUT with hysteresis at 0.3 and 0.7 VDD, timed at VDD/2. It fails on a high or low time outside 0.5 to 1.5 times its median, on too few periods, and on a first period after release that lacks one high and one low time of an eighth of the nominal period. `gosmet/rawfile.py` reads ngspice raw files and fails on a truncated or garbled one. The tests in `tests/` generate their input waves into `tests/cases/`.

## Not built yet

The Python model with its model, model_trim and drift benches, the jitter estimate, the model's planted fault and the datasheet are not built. Each stands in `signoff/pending`, with the missed trim row and aims.
