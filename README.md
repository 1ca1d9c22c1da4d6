# Gosmet

Gosmet is a micropower voltage-to-frequency converter macro for SKY130. It turns a sensor voltage of 0.05 to 0.6 V into a square wave of up to 500 kHz, whose pulses a microcontroller or link MAC counts. The gain is trimmed in production to 1% by a capacitor code. The macro runs from 1.62 to 1.98 V over 0 to 85 C and draws about 12 uA at full scale.

An OTA and an nfet_01v8_lvt follower force VIN across 600 kohm of res_xhigh_po, so Iin = VIN/R. A self-cascoded PMOS mirror charges the timing capacitor with 2 Iin and a steered NMOS sink of 4 Iin discharges it, so both ramps carry 2 Iin. An all-MOS window comparator turns the ramp around at VH (0.9 V) and VL (0.4 V), with an NMOS pair against VH and a PMOS pair against VL that the output state enables in turn. The period is

    T = R C (VH - VL) / VIN + 2 (tdH + tdL)

where tdH and tdL are the comparator's decision delays. The technique follows "A high-sensitivity voltage-to-frequency converter using an all-MOS voltage window comparator" (Sections 2.1 to 2.4), with a 1:2 mirror and a 4x sink in place of the paper's ratios.

```
VIN ─► OTA ─► lvt follower ─► R 600k ─► VSS           IBIAS ─► bias ─► NB, NC, PB, PC
         ▲          │ drain (Iin)
         └──────────┤ source
                    ▼
         mirror input (IIN) ──► 1x copy ──► sink reference (NGATE)
                    │                              │
  ┌─────────────────┼──────── core ────────────────┼───────────────┐
  │   2x charging output ──► VCAP ◄── 4x sink, steered by CHG       │
  │                            │                                    │
  │        trim capacitor C(n), 80 + n units of 25 fF               │
  │                            │                                    │
  │   window comparator: NMOS pair vs VH, PMOS pair vs VL ──► OUT   │
  │   (VINIT holds VCAP at VL and OUT low)                          │
  └─────────────────────────────────────────────────────────────────┘
```

## Results

Every figure is on transistors: the schematic, with junction areas and estimated wire loads, since no layout is drawn yet. The row figures come from one whole sign-off run, `signoff run signoff/gosmet.toml` in `.ci/run` on a clean clone (2026-12-23, 8 min 17 s on 8 cores, verdict SIGNOFF OPEN with the two model rows open). The block figures come from `signoff sim signoff/gosmet.toml BENCH --corner CORNER` runs of the same circuits on the same day. Only a last line of SIGNOFF PASS is a sign-off. The rows that are not met or not built stand in `signoff/pending`, which CI prints.

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| function_typical | f at 0.6 V, code 64 | 475 to 525 kHz | 499.5 kHz | (372.3 kHz) | (686.2 kHz) |
| function | f(0.6 V) / f(0.05 V), code 64 | 10.8 to 13.2 | 11.06 | 11.17 | 10.82 |
| trim | error at 0.6 V at 1.62 / 1.8 / 1.98 V, trimmed once at 1.8 V and 27 C | -1 to 1% | -0.21 / 0.06 / 0.40% (code 64) | -0.87 / -0.39 / -0.20% (code 25) | -0.47 / -0.16 / 0.14% (code 125) |
| trim_mismatch | the same at 1.8 V, ten fixed-seed samples | -1 to 1% | -0.32 to 0.30% (codes 53 to 74) | | |
| linearity | deviation from the best-fit line, ten inputs | 2% FS | 0.81% | 0.74% | 0.98% |
| power | at 0.6 V, 1.8 V, 27 C | 30 uW | 21.5 uW (11.9 uA) | | |
| supply | f change at 0.3 V, 1.62 to 1.98 V | 1.5% | 0.60% | 0.87% | 0.32% |
| stability | phase margin at 0.05 / 0.6 V | 55 deg | 89.3 / 88.8 deg | 89.5 / 89.4 deg | 89.2 / 88.2 deg |
| startup | end of first period after release, at 0.05 / 0.6 V | 2 nominal periods | 0.92 / 1.00 | 1.25 / 1.34 | 0.66 / 0.73 |
| trim_population | model, 2 ms gate, 30 samples | -1 to 1% | not built | | |
| model_agreement | model against transistors at 0.3 V | -2 to 2% | not built | | |
| jitter (stretch) | model estimate at 0.05 V | 0.1% | not built | | |
| drift (stretch) | gain change 0 to 85 C after a 27 C trim | -2 to 2% | not built | | |

The slow_cold and fast_hot frequencies in parentheses are untrimmed and are not judged, because function_typical holds at tt only. The duty cycle at 0.6 V is 49.4% at tt (49.5% and 49.1% at the two extremes). The trim rows run the corners' process, resistor and capacitor models at 27 C. The trim budget is tightest at the slow corner, where one step is about 0.88% because the code is low: the part ends 0.39% low at 1.8 V and the supply moves it another 0.48% at 1.62 V. Power includes the IBIAS current and the counter's input inverter.

### Block benches

| Bench | Figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| comparator | tdH / tdL at 0.5 V/us (0.6 V in) | 22.4 / 43.9 ns | 23.0 / 49.4 ns | 21.9 / 36.5 ns |
| comparator | tdH / tdL at 0.25 V/us (0.3 V in) | 24.3 / 49.0 ns | 25.3 / 60.2 ns | 23.8 / 37.3 ns |
| comparator | tdH / tdL at 0.042 V/us (0.05 V in) | 8.2 / 22.6 ns | 8.4 / 66.8 ns | 2.6 / -37.6 ns |
| comparator | full-scale tdL at 1.62 and 1.98 V | 45.6 and 41.9 ns | 49.4 and 45.3 ns | 40.4 and 36.5 ns |
| comparator | overshoot beyond VH / VL at full scale | 11.0 / 21.8 mV | 11.3 / 24.4 mV | 10.8 / 18.0 mV |
| comparator | supply current at full scale | 2.25 uA | 1.71 uA | 5.38 uA |
| comparator | VCAP input capacitance, charging / discharging | 18.3 / 14.9 fF | 18.5 / 15.2 fF | 19.2 / 15.9 fF |
| trimcap | C(0), C(64), C(159), switches and open plates included | 2.085, 3.669, 6.024 pF | | |
| trimcap | one step, and the step from code 63 to 64 | 24.77 fF, 0.85 step | | |
| vtoi | follower gate at 0.05 / 0.6 V | 0.453 / 1.208 V | 0.498 / 1.246 V | 0.384 / 1.156 V |
| vtoi | V(R) - VIN at 0.05 / 0.6 V | 0.72 / -0.06 mV | | |
| vtoi | charge and sink current over Iin at 0.05 V | 2.027 and 4.066 | | |
| vtoi | smallest OTA saturation margin | 94 mV | 68 mV | 51 mV |
| characterize | delay term 2 (tdH + tdL) at 0.5 / 0.6 V, code 64 | 128.3 / 125.5 ns | | |

The delays at the lowest slope are short or negative because each pair trips a few millivolts inside its threshold. That offset is a fixed voltage, so it acts as a gain error, which the trim removes. Two of the plan's comparator budgets are not kept, although every row that depends on them is met:

- tdL at full scale is 43.9 ns at tt against a budget of 40 ns (49.4 ns at slow_cold is within its 50 ns). The low side carries an extra sensing stage and an L=2 mirror (see doc/failures.md).
- tdL moves 9 to 11% from 1.62 to 1.98 V against a budget of 8%. The supply row still holds with 0.87% at its worst corner against 1.5%.

The comparator draws 5.4 uA at fast_hot against 2.3 uA at tt, and the cause has not been traced yet. Power is judged at tt only.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command, which runs the benches at the corners and mismatch samples of `signoff/gosmet.limits.toml` and judges each figure. Only SIGNOFF PASS on its last line is signed off.
- ngspice 45 and the SKY130 PDK (`$PDK_ROOT/sky130A`, models from `libs.tech/combined`).
- Python 3 with numpy, scipy and pytest (`requirements.txt`).

Two commands do all the work:

    make main    # the converter at typical: frequency against VIN at ten inputs
    make test    # the measurement tests, then signoff run of signoff/gosmet.toml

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
| gosmet_ota | circuits/ota.spice | folded-cascode OTA, pfet_01v8_lvt pair with its well on VDD, 1.8 pF compensation |
| gosmet_vtoi | circuits/vtoi.spice | OTA, nfet_01v8_lvt follower, six 100 kohm res_xhigh_po segments |
| gosmet_mirror | circuits/mirror.spice | self-cascoded mirror input, 1x copy, sink reference |
| gosmet_comparator | circuits/comparator.spice | NMOS and PMOS pairs, state latch, VINIT, steering and output inverters |
| gosmet_trimcap | circuits/trimcap.spice | 80 base units, 6-bit fine and 2-bit coarse arrays of the same 25 fF unit, one bottom-plate switch a bit |
| gosmet_core | circuits/core.spice | charging output, steered sink, VINIT clamp, trim capacitor, comparator |
| gosmet | circuits/gosmet.spice | the macro |

## Trim

The trim code n runs from 0 to 159. The capacitance at code n is 80 + n units, plus about 9 units of comparator gates, drains and wiring on VCAP, so one step is 0.65% of the period at code 64. The production trim, in `gosmet/trim.py`, does only what a tester can do:

1. Read the frequency at 0.5 V with the nominal code 64 and with code 32, each the mean of ten periods.
2. Fit T(n) = a (n + n0) + b, which separates the part's own delay term b from its RC slope a.
3. Compute the code for 500 kHz at 0.6 V, with the delay term scaled by the typical ratio b(0.6 V)/b(0.5 V).
4. Write the code and verify at 0.6 V. A reading more than half a step off moves one code, and the better code is kept.

The constants n0 and the delay ratio come from the typical part alone (`make trim-constants`, which runs the characterize bench). The part is trimmed once at 1.8 V, and the trim bench prints the error at the row's own supply with that code, as a shipped part would see it.

## Measurement

`gosmet/measure.py` finds the edges of OUT with hysteresis at 0.3 and 0.7 VDD, timed at VDD/2. It fails on a high or low time outside 0.5 to 1.5 times its median, on too few periods, and on a first period after release that lacks one high and one low time of an eighth of the nominal period. `gosmet/rawfile.py` reads ngspice raw files and fails on a truncated or garbled one. The tests in `tests/` generate their input waves into `tests/cases/`.

## Not built yet

The drawn core and its extraction, the configuration of kind analog, the Python model with its model, model_trim and drift benches, the planted faults and the datasheet are not built. Each stands in `signoff/pending`.
