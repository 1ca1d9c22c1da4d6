# Gosmet datasheet

Gosmet is a micropower voltage-to-frequency converter macro for SKY130. It turns a sensor voltage of 0.05 to 0.6 V into a square wave whose frequency is proportional to it, 500 kHz at 0.6 V once trimmed, for a microcontroller or link MAC to count. The gain is trimmed in production to 1% by an 8-bit capacitor code. The macro runs from one supply of 1.62 to 1.98 V over 0 to 85 C and draws about 13 uA at full scale.

An OTA and an nfet_01v8_lvt follower force VIN across R = 600 kohm, about 100 kohm of res_xhigh_po over 500 kohm of res_high_po, whose temperature coefficients cancel. A PMOS mirror charges the timing capacitor C(n) with 2 Iin, and a steered NMOS sink of 4 Iin discharges it. An all-MOS window comparator turns the ramp around at VH and VL. A resistor Rc in series with the capacitor lets the comparator see each crossing early, which takes back most of its own delay. To first order

    f = VIN / (R C(n) (VH - VL))

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | the only supply |
| VSS | ground | 0 V | ground and substrate |
| VIN | input | 0.05 to 0.6 V | sensor voltage, gate input |
| VH | input | 0.9 V | upper threshold, gate input |
| VL | input | 0.4 V | lower threshold and the reset level of the timing capacitor |
| IBIAS | input | 1 uA into the pin | bias current, sunk by an NMOS diode |
| VINIT | input | 0 or VDD | reset, active high: the capacitor is held at VL and OUT is low; a pulse while the part runs lasts 10 us or more (run P, pulse samples run) |
| TRIM0 to TRIM7 | input | 0 or VDD | trim code n = fine + 32 TRIM6 + 64 TRIM7, fine on TRIM0 to TRIM5 |
| OUT | output | 0 to VDD | square wave, high while the capacitor charges |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 85 C |
| VIN | 0.05 to 0.6 V, from up to 10 kohm |
| VH, VL | 0.9 V and 0.4 V, each from up to 10 kohm |
| IBIAS | 1 uA |
| VINIT and TRIM drive | full-swing logic through up to 1 kohm, 1 ns edges |
| OUT load | one sky130_fd_sc_hd__inv_2 input and 20 fF of wire |

Every figure below was simulated with these source impedances and this load.

## Characteristics

Each figure gives its least and greatest value over the corners tt (27 C, 1.8 V), slow_cold (ss, high R and C, 0 C, 1.62 V) and fast_hot (ff, low R and C, 85 C, 1.98 V), and its value at tt, unless the row says otherwise. The source column names the view and the run.

- **extracted**: the macro on transistors, with the drawn core, OTA, mirror and bias extracted by the sign-off flow (vtoi's follower, input resistor and clamps from the schematic, which is why the sign-off labels these rows "on the schematic").
- **model**: the Python model, whose parameters come from block runs on the extracted cells at the same corner and sample.
- Run A: `make signoff`, the whole `signoff run` of both configurations as CI runs it, every row's bench at its rows' own corners and samples, 2026-12-25, commit 2f511b6.
- Run B: `signoff sim signoff/gosmet.toml comparator core trimcap noise powerup overload --corner tt,slow_cold,fast_hot -j 4 --out build/rows_blocks`, 2026-12-24, commit bf876ee, whose circuits, benches, layout and trim constants are those of 2f511b6.
- Mismatch record: `make mismatch`, 30 fixed-seed samples at tt, doc/mismatch.md, 2026-12-25, commit 2f511b6.
- Run P: `signoff sim signoff/gosmet.toml reset_pulse --corner tt,slow_cold,fast_hot -j 6 --out build/rows_pulse`, 2026-12-25, commit 8a98acc, whose circuits are those of 2f511b6.
- Run R: `signoff sim signoff/gosmet.toml powerup --corner tt,slow_cold,fast_hot --at ramp=1u -j 2 --out build/rows_ramp1u`, 2026-12-25, commit 97a1024, whose circuits are those of 2f511b6: the power-up bench with VDD and IBIAS ramped from zero in 1 us.
- Run T: `signoff sim signoff/gosmet.toml trim --corner tt,slow_cold,fast_hot --at vdd=1.8 --samples 0 -j 3 --out build/rows_trimstep`, 2026-12-25, commit 97a1024, whose circuits and trim constants are those of 2f511b6; its codes and errors are run A's at 1.8 V.
- Pulse samples run: the reset pulse bench of `make recovery-samples`, 20 fixed-seed samples at 0.6 V at each of tt, slow_cold, ss_cold_1v98 and sf_cold_1v62, 2026-12-25, commit 8a98acc.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Frequency, untrimmed | 0.6 V, code 64 | 400.3 | 500.2 | 631.1 | kHz | extracted, run A |
| Span f(0.6 V) / f(0.05 V) | code 64 | 11.82 | 11.90 | 11.91 | | extracted, run A |
| Span over mismatch | code 64, 30 samples at tt | 11.55 | 11.94 | 12.31 | | extracted, mismatch record |
| Duty cycle | 0.6 V, code 64 | 48.5 | 49.0 | 49.3 | % | extracted, run A |
| Gain error before trim | 0.6 V, code 64, 27 C at tt, corner temperature elsewhere | -19.9 | 0.03 | 26.2 | % | extracted, run A |
| Gain error before trim, population | 0.6 V, code 64, 30 samples at tt | -3.69 | | 2.94 | % | model, run A |
| Gain error after trim | 0.6 V, 27 C, trimmed at 1.8 V, read at 1.62, 1.8 and 1.98 V | -0.15 | 0.01 | 0.13 | % | extracted, run A |
| Gain error after trim, mismatch | 0.6 V, 27 C, 1.8 V, 10 samples at tt | -0.20 | | 0.23 | % | extracted, run A |
| Gain error after trim, population | 0.6 V, 27 C, 2 ms gate, 30 samples at tt | -0.23 | | 0.32 | % | model, run A |
| Gain error after trim, drawn core alone | tt, 1.62 to 1.98 V | -0.05 | 0.02 | 0.02 | % | extracted, run A |
| Trim code | 27 C | 28 | 64 | 121 | | extracted, run A |
| Linearity | largest deviation from the best-fit line, ten inputs, code 64 | 0.12 | 0.12 | 0.31 | % FS | extracted, run A |
| Supply shift | f at 0.3 V from 1.62 to 1.98 V | 0.07 | 0.33 | 0.54 | % | extracted, run A |
| Power | 0.6 V, 1.8 V, 27 C, supply and IBIAS | | 24.3 | | uW | extracted, run A |
| Energy per cycle | 0.6 V, code 64, 1.8 V, 27 C | | 48.7 | | pJ | extracted, run A |
| Start-up | VINIT release to the end of the first period, 0.05 and 0.6 V | 0.78 | 1.02 | 1.27 | nominal periods | extracted, run A |
| VINIT hold after power-up | least hold after VDD reaches 1.62 V, VDD and IBIAS ramped from zero in 10 us, 0.05 and 0.6 V | 1.0 | 1.0 | 1.0 | us | extracted, run A |
| VINIT pulse while running, least width | asserted in a charging ramp, first period within 2 nominal periods after release, 0.6 V | 0.2 | 2 | 2 | us | extracted, run P |
| VINIT pulse while running, least width, mismatch | the same, 20 samples at each of tt, slow_cold, ss_cold_1v98 and sf_cold_1v62 | 0.2 | | 5 | us | extracted, pulse samples run |
| First period after a 0.2 us VINIT pulse | asserted in a charging ramp, 0.6 V | 1.30 | 2.63 | 3.89 | nominal periods | extracted, run P |
| Recovery from 0.7 V | VIN at 0.7 V for 20 us, back to 0.6 V: time to within 1% | 0.36 | 0.90 | 0.90 | final periods | extracted, run A |
| Recovery from 0 V | VIN at 0 V for 20 us, back to 0.6 V: time to within 1% | 2.04 | 2.18 | 3.12 | final periods | extracted, run A |
| Stall after 0 V | the same, return to the first edge | 4.4 | 4.4 | 5.1 | us | extracted, run A |
| Phase margin | OTA and follower loop, 0.05 and 0.6 V | 68.1 | 71.8 | 74.3 | deg | extracted, run A |
| Input offset | V-to-I chain, referred to VIN | 0.11 | 0.17 | 0.20 | mV | model's V-to-I sweep, run A |
| Input offset over mismatch | 0.05 V, 30 samples at tt | -1.16 | 0.15 | 1.39 | mV | schematic vtoi, mismatch record (sigma 0.64 mV) |
| Period jitter, estimate | 0.05 V, code 64, 2 ms gate | 0.083 | 0.110 | 0.221 | % of the period | model and .noise, run A |
| Gain drift, 0 to 85 C | 100 (g(85 C) - g(0 C)) / g(27 C), after a 27 C trim | -0.08 | -0.04 | 0.37 | % | extracted, run A |
| Gain change from the trimmed gain | 100 (g(T) / g(27 C) - 1) at 0 and at 85 C, after a 27 C trim; typ is the larger at tt | -0.54 | -0.22 | -0.15 | % | extracted, run A |
| Model against transistors | f at 0.3 V, code 64 | -0.29 | -0.10 | -0.09 | % | model and extracted, run A |

The specification holds power at typical only (30 uW). The gain error before trim at slow_cold and fast_hot is mostly the kit's passive corners, which move R by about 15% and C by about 17% together.

![Frequency against VIN at the three corners, code 64](frequency.png)

![Deviation from the best-fit line at the three corners](deviation.png)

## Trim procedure

The tester trims each part once, at 27 C and 1.8 V, with VH, VL and IBIAS applied. Its constants (the capacitance of the code steps, the delay ratio and the slope ratio in `gosmet/trim_constants.json`) come from the typical part and are the same for every part.

1. Assert VINIT, apply 0.5 V to VIN and write code 64.
2. Wait for VIN to settle, release VINIT, skip one period, and read the frequency (the mean of ten periods, or a count over a 2 ms gate).
3. Repeat at code 32.
4. Fit T(n) = a C(n) + b through the two periods, which separates the part's own delay term b from its RC slope a, and compute the code for 500 kHz at 0.6 V.
5. Assert VINIT, apply 0.6 V, write the code, wait, release and read. A reading more than half a step off moves the code by the error over the step, at least one code, until a reading lands within half a step or the error changes sign, with at most four more readings. The best code is kept.

Every code is written with VINIT asserted, because a code written while the part runs dumps an open plate's charge onto the capacitor (up to about 0.2 V for TRIM7). After each change of VIN the tester waits for the input to settle before it releases VINIT (a step from 0.5 to 0.6 V takes about 2.5 us by estimate). A step of the code adds 0.63% to the capacitance at code 64 (1/159) and about 0.8% at the low codes of a slow part (1/123 at code 28, counting the typical part's 95 units at code 0). The period moves less: by the trim's fit through the readings at codes 64 and 32, one step is 0.55% of the period at 0.6 V at tt (code 64) and 0.72% at slow_cold (code 28), where the verify readings at codes 29 and 28 differ by 0.71% (run T). A 2 ms gate resolves 0.1% at 500 kHz.

![Gain error at 0.6 V before trim (code 64) and after trim, 30 mismatch samples at tt, model with a 2 ms counting gate](trim_population.png)

## Power-up and input overload

VDD and IBIAS may come up together with VINIT held high. With VDD ramped from zero in 10 us, hold VINIT for at least 1 us after VDD reaches 1.62 V; the first full period then ends within 1.32 nominal periods of release at 0.05 and 0.6 V (run A and run B, a hold of 1 us at the three corners, the least that the bench tries). A faster ramp needs a longer hold. With VDD ramped from zero in 1 us, a 1 us hold fails the start-up row: at 0.6 V no full period ends within 2.1 nominal periods of release at tt and slow_cold, and at 0.05 V the first high time lasts 2.4 us at tt and 1.3 us at fast_hot, under the eighth of a nominal period that a clean first period needs. With that ramp the bench's least hold at 0.6 V is 2 us at tt, 4 us at slow_cold and 1 us at fast_hot (run R). While VINIT is high the sink reference is pulled toward a level under its least operating current, and the mirror gate is held near 40 nA of mirror current whenever the input carries less, so both come to their operating values from below.

VINIT may also be asserted while the part runs, and it must then stay high for at least 10 us. A pulse of 0.2 us fails the start-up row: asserted in a charging ramp at 0.6 V, it ends the first full period 2.63 nominal periods after its release at tt and 3.89 at slow_cold (run P), and up to 4.13 over the samples of the pulse samples run, where it fails on 77 of 80. The set path is disarmed during a charge, and while VINIT holds the capacitor at VL it re-arms on a 12 nA source alone. After a short pulse the capacitor therefore discharges toward VSS until the path arms, and the first charge starts from there. The reset pulse bench asserts VINIT 0.3 of a period into a charging ramp and searches from 10 us down for the least pulse after which the first full period ends within two nominal periods of release. That is 2 us at 0.6 V at tt and slow_cold, 0.2 us at fast_hot, and 0.2 us at 0.05 V at all three corners (run P). It is 3 us at the ss_cold_1v98 crossing, the most of the crossings record, and reaches 5 us on six of the 80 samples of the pulse samples run, so 10 us keeps a margin of two.

An input taken above the range (0.7 V) and returned to 0.6 V brings the frequency within 1% in 0.36 to 0.90 periods of the final frequency. From 0 V the output stalls for 4.4 to 5.1 us and is within 1% 2.04 to 3.12 final periods after the return (run A), within the 4 periods that the design aims at. While the input is below the range the output keeps running slowly on the mirror keeper's current. A return to 0.05 V settles within 1% in 0.47 to 1.39 final periods from either side (`make overload-low`, outside CI, commit bf876ee), since each period there is about 24 us. At the eight crossings of the crossings record the return from 0 V settles in 2.00 to 3.58 final periods, most at ss_lowpass, where slow devices meet low passives and code 64 runs at 650 kHz, and with the 10 us ramp a hold of 1 us suffices at each (on the circuits of commit 2f511b6). Over ten mismatch samples (`make recovery-samples`, outside CI) the return from 0 V takes 1.73 to 2.68 final periods at tt and 2.77 to 3.22 at fast_hot, but 3.11 to 4.15 at ss_lowpass, where two samples exceed 4.

## Temperature

The gain follows 1/R. The input resistor is a series pair whose first-order coefficients cancel: about 100 kohm of res_xhigh_po, whose body has a tc1 of about -2.47e-3/K, over about 500 kohm of res_high_po at +0.51e-3/K. A part trimmed at 27 C changes its gain by -0.08 to 0.37% from 0 C to 85 C, counted as 100 (g(85 C) - g(0 C)) / g(27 C). From its trimmed gain it moves further: by up to -0.54% at slow_cold (0 C), -0.22% at tt (85 C; -0.18% at 0 C) and -0.23% at fast_hot (85 C; -0.15% at 0 C) (run A). ngspice drops the coefficient of the res_xhigh_po body, so the drift bench applies the kit's tc1 and tc2 to it and checks them in an operating point at each temperature; res_high_po and the MIM capacitors keep their own in ngspice, and the kit gives the MIM none. The kit's corners move both sheets together. By estimate from the sections' coefficients, a res_high_po sheet 10% high against the res_xhigh_po sheet moves the drift by about -0.33%, and a res_xhigh_po sheet 10% high by about +0.35%.

## Noise

ngspice has no periodic noise analysis, so the jitter is an estimate from small-signal .noise runs at fixed operating points. The ramp currents' noise is integrated over each ramp from 500 Hz (the 2 ms gate) upward, and the comparator's input-referred noise at each threshold is taken over the ramp's slope. The body of res_xhigh_po is silent in ngspice, so the estimate adds its 4kT/Rb, which reaches the follower as 4kT Rb / R^2 because it acts in series with the whole R. The parts are combined as an upper bound. At 0.05 V the rise and fall ramps carry 7.0 to 7.3 ns and 13.1 to 15.2 ns of sigma, and the thresholds 8 to 43 ns of the period's (run B), the thresholds most at fast_hot, where the comparator runs at a low gain.

## Model

`gosmet/model.py` computes the period from R and the input offset, the charging and discharging current ratios at the input current, C(n) bit by bit in both ramp directions, Rc and the part of C on the comparator's side of it, and two delay laws td(S) = a + b S0/S + c ln(S/S0) for the high and low turns. The model bench takes every parameter from an .op sweep of the V-to-I chain and from ramps of the extracted core at the same corner and sample, and its period matches each of those core runs within 0.35% at the three corners (run A). On the model_trim samples, whose core runs cover 0.5 and 1 uA only, it missed by up to 1.49% (sample 29). Each block run draws its own mismatch, so a sample's parameters are one draw of each block, not of one macro run.

## Layout

| Cell | Area (um2) |
|---|---|
| gosmet_core (comparator, trim array, charging and sink copies, Rc, clamp) | 29,506 |
| gosmet_ota | 14,452 |
| gosmet_mirror | 4,050 |
| gosmet_bias | 577 |

The four drawn cells take 48,585 um2 by their bounding boxes. vtoi's follower, its two input resistor sections (31.7 um of res_xhigh_po and 501.7 um of res_high_po) and its clamps are not drawn yet.

![The drawn core](layout.png)

## Open items

- Period jitter estimate of 0.11% at tt and 0.22% at fast_hot against the 0.1% stretch aim.
- A VINIT pulse of 0.2 us while the part runs fails the start-up row at 0.6 V, so a pulse must last 10 us.
- Recovery from 0 V on two of ten mismatch samples at the ss_lowpass crossing: 4.05 and 4.15 final periods against the aim of 4, at the untrimmed 650 kHz of code 64.
- The kit's sky130A.lydrc with its front-end group switched on (run U of the README) reports items that the sign-off's deck does not, among them licon.8 at both heads of the series resistor, whose contact slots end flush with the poly. The README's open items list them.
- The items of `signoff/pending`: among them the comparator's T sources below saturation, tdL's supply shift at one crossing, and vtoi's undrawn devices.

The plots are drawn by `make plots RUN=build/signoff/gosmet POPULATION=build/signoff/gosmet` (gosmet/plots.py) from run A, and doc/layout.png by `make picture` (layout/picture.py) from the GDS of `make layout` on commit 2f511b6.
