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

Every figure below is on transistors (schematic with junction areas and estimated wire loads) and names the run that made it. Runs named `signoff sim BENCH` are `signoff sim signoff/gosmet.toml BENCH --corner tt` at the state of this repository. Figures at the other corners come from the whole `signoff run` in CI, whose log and `build/signoff/gosmet/report.json` hold them; the last such run is summarised under "Sign-off status".

| Row | Figure | Limit | tt | Run |
|---|---|---|---|---|
| function_typical | f at 0.6 V, code 64 | 475 to 525 kHz | 500.0 kHz | signoff sim function |
| function | f(0.6 V) / f(0.05 V), code 64 | 10.8 to 13.2 | 11.30 | signoff sim function |
| (function) | f at 0.05 V, duty at 0.6 V | | 44.25 kHz, 49.3% | signoff sim function |
| linearity | deviation from best-fit line, ten inputs | 2% FS | see below | signoff sim linearity |
| power | power at 0.6 V, 1.8 V, 27 C | 30 uW | 21.2 uW (11.8 uA) | signoff sim power |
| supply | f change at 0.3 V, 1.62 to 1.98 V | 1.5% | 0.29% | signoff sim supply |
| stability | phase margin at 0.05 V and 0.6 V | 55 deg | 89.3 and 88.8 deg | signoff sim stability |
| startup | first period end after release, 0.05 and 0.6 V | 2 nominal periods | 0.94 and 1.01 | signoff sim startup |
| trim | error at 0.6 V, trimmed at 1.8 V, read at 1.62, 1.8, 1.98 V | 1% | -0.44, -0.20, -0.08% (code 64) | signoff sim trim |
| trim_mismatch | the same on ten fixed-seed mismatch samples | 1% | see below | signoff sim trim |
| trim_population | model, 2 ms gate, 30 samples | 1% | not built | |
| model_agreement | model against transistors at 0.3 V | 2% | not built | |
| jitter (stretch) | model estimate at 0.05 V | 0.1% | not built | |
| drift (stretch) | gain change 0 to 85 C after a 27 C trim | 2% | not built | |

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. Until then the rows that are not met or not built stand in `signoff/pending`, which CI prints.

### Block benches at tt

| Bench | Figure | tt |
|---|---|---|
| comparator | tdH and tdL at 0.5 V/us (full scale) | 21.1 and 20.4 ns |
| comparator | tdH and tdL at 0.25 V/us (0.3 V in) | 22.6 and 20.8 ns |
| comparator | tdH and tdL at 0.042 V/us (0.05 V in) | 1.6 and -12.2 ns (early trip, about 3 mV) |
| comparator | full-scale delay change, 1.62 to 1.98 V | 0.8% (tdH), 2.6% (tdL) |
| comparator | overshoot beyond VH and VL | 10.3 and 10.0 mV |
| comparator | supply current at full scale | 2.04 uA |
| comparator | VCAP input capacitance, charging and discharging | 18.2 and 14.8 fF |
| trimcap | C(0), C(64), C(159), switches and off plates included | 2.173, 3.764, 6.125 pF |
| trimcap | one step, and the step from code 63 to 64 | 24.85 fF, 0.999 step |
| vtoi | follower gate at 0.05 and 0.6 V | 0.453 and 1.208 V |
| vtoi | V(R) - VIN at 0.05 and 0.6 V | 0.72 and -0.06 mV |
| vtoi | charge and sink current over Iin at 0.05 V | 2.027 and 4.066 |
| vtoi | smallest OTA saturation margin | 94 mV (xp_loada, 0.05 V) |
| characterize | delay term 2 (tdH + tdL) at 0.5 and 0.6 V, code 64 | 83.4 and 84.5 ns |

The negative delay at the lowest slope is a fixed early trip of about 3 mV at each threshold, which shortens the window by about 1.3%. It acts as a gain error and the trim removes it.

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

The trim code n runs from 0 to 159. The capacitance at code n is 80 + n units, plus about 9 units of comparator gates, drains and wiring on VCAP, so one step is 0.64% of the period at code 64. The production trim, in `gosmet/trim.py`, does only what a tester can do:

1. Read the frequency at 0.5 V with the nominal code 64 and with code 32, each the mean of ten periods.
2. Fit T(n) = a (n + n0) + b, which separates the part's own delay term b from its RC slope a.
3. Compute the code for 500 kHz at 0.6 V, with the delay term scaled by the typical ratio b(0.6 V)/b(0.5 V).
4. Write the code and verify at 0.6 V. A reading more than half a step off moves one code, and the better code is kept.

The constants n0 and the delay ratio come from the typical part alone (`make trim-constants`, which runs the characterize bench). The part is trimmed once at 1.8 V, and the trim bench prints the error at the row's own supply with that code, as a shipped part would see it.

## Measurement

`gosmet/measure.py` finds the edges of OUT with hysteresis at 0.3 and 0.7 VDD, timed at VDD/2. It fails on a high or low time outside 0.5 to 1.5 times its median, on too few periods, and on a first period after release that lacks one high and one low time of an eighth of the nominal period. `gosmet/rawfile.py` reads ngspice raw files and fails on a truncated or garbled one. The tests in `tests/` generate their input waves into `tests/cases/`.

## Not built yet

The drawn core and its extraction, the configuration of kind analog, the Python model with its model, model_trim and drift benches, the planted faults and the datasheet are not built. Each stands in `signoff/pending`.
