# Design failures

Each failure met while building Gosmet, with its cause and the fix. Figures come from `signoff sim` runs of the named bench, at tt unless another corner is named.

## Bias

- **Cascode gate NC too close to NB.** The first NC diode (W=0.5 L=4 at 0.25 uA) sat only 50 mV above NB, so a cascoded unit sink was in triode with 70 mV on its source (bias bench). In weak inversion the diode's extra current density buys only n Vt ln(ratio), so the diode was made W=0.42 L=16, which puts the cascode source at 0.2 V.

## V-to-I

- **OTA PMOS cascodes on the PC rail.** At fast_hot the diode-side cascode was in triode (144 mV short of saturation, vtoi bench), because VDD - PC is 0.72 V there while the lvt |Vth| is only 0.21 V. The OTA now makes its own cascode gate from an NB copy into a W=0.42 L=8 lvt diode and has no PC pin.
- **OTA loads out of saturation.** The loads were 7 to 30 mV short of saturation with the first cascode gate. The new gate sets their source-drain voltage at about twice their current density, which brought every OTA margin positive.
- **Follower too wide.** With W=4 the output cascode xn_casb kept only 17 mV at fast_hot and 0.05 V in, because the follower gate sat too low. W=2 raises it to 51 mV while slow_cold at 0.6 V keeps 68 mV.
- **Fixed-gate PMOS cascode mirror.** The lvt Vsg is only 0.24 V at 83 nA and fast_hot, so no fixed cascode gate keeps both devices saturated from 83 nA to 1 uA. The mirror and its copies are self-cascoded (the cascode has 16 times the W/L of its device and shares its gate).

- **Offset of the whole chain.** Ten fixed-seed samples at tt moved f(0.05 V) from 31.6 to 65.8 kHz and the span from 8.0 to 15.5 (function bench), because the W=4 L=1 lvt pair and the short folding sinks and loads gave about 10 mV sigma at the input. The pair is now W=140 L=4, the sinks two L=20 devices in series and the loads L=16 in strong inversion, which gives 0.85 mV sigma over ten samples and 0.58 mV over thirty (vtoi bench).
- **False operating point in the input resistor.** On some mismatch samples the operating point settled with the follower off, SOURCE near 1e5 V and the inner nodes of the six-segment string near 1e9 V, because the kit's res_xhigh_po body turns negative above some hundreds of volts. One strip has no inner node, and the drain junction of an idle pfet_01v8 holds SOURCE below VDD.
- **The kit's diode as that clamp.** sky130_fd_pr__diode_pd2nw_05v5 on SOURCE moved the follower current by -7% at 1 um2 while reporting 2 pA, so its operating point did not balance. The pfet_01v8 drain junction replaced it.
- **Folding sinks starved at fast_hot.** L=20 sinks copied from NB carried no more than the pair at fast_hot and the loop gain fell to 12 dB, because the NB copies and the PB-fed tail move apart over the corners. The sinks now mirror a PB copy (SREF).
- **Output cascode at fast_hot.** With NC on its gate the output cascode kept 31 mV at fast_hot and 0.05 V in, whatever its size. lvt cascodes on SREF keep 78 mV or more.
- **Long OTA loads.** L=20 loads put the load mirror's pole near 250 kHz and the phase margin fell to 63 degrees at fast_hot. L=16 with about 4 pF of compensation gives 71 degrees or more.
- **Loop unregulated at low input on some samples at ss.** The model_trim bench, run outside CI on its 30 samples at slow_cold's process and supply, fitted an input offset of 39.7 mV on sample 12, and its V-to-I sweep showed why. On the drawn OTA at ss, hand runs of the model's V-to-I sweep over fixed seeds 1 to 300 lost regulation (an error of 5 mV or more at some input, against 2.6 mV at most on the other samples) on 9 samples at 27 C and 11 at 0 C. On sample 12 the forced node sat at 0.114 V for 0.05 V in at 27 C, and at 0.376 V at 0 C, where the error stayed at 78 mV up to 0.3 V in. The folding sinks must carry more than the tail. Where they do not, the INP device runs into triode against its sink, the load mirror turns off, both cascodes carry nothing and the loop settles where the tail current, lowered by its drain voltage, equals the sinks' sum. Two things took the excess away:
  - The tail (W=2 L=2) and the rail reference (W=1 L=2) were small lvt PMOS, so their current ratio had 9 to 10% sigma against an excess of 19 to 22% of the tail.
  - The drawn sinks were W=5 halves, in another width bin than the W=8 NMOS reference, and carried 1.16 times the rail against 1.24 in the schematic. The schematic therefore failed on no sample, but its least excess was 2% of the tail.

  The tail is now two W=6.5 L=8 units and the rail reference a third, which brings the ratio to 2% sigma. Each sink is drawn as whole W=10 fingers crossed between its two rows, and the NMOS reference is W=7.2, so the sinks carry 1.39 times the rail. On the drawn OTA the excess is 37.7% of the tail with 3.0% sigma at slow_cold (least 28% over the 300 seeds), and no sample fails at slow_cold, ss at 27 C, tt or fast_hot. The unit tail with the sinks at 1.25 times the rail left an excess of 24%, which cost 4 degrees of phase margin and 80 mV of PMOS cascode margin at fast_hot, so the ratio was raised. The phase margin is now 68.4 degrees or more (stability bench) and the OTA draws 1.04 uA at tt (vtoi bench).

## Mirrors

- **Ratios that moved with the current.** The W=4 L=4 copies ran near strong inversion at 1 uA and in weak inversion at 83 nA, so their ratio errors changed over the range (3.7% sigma for the charging ratio). The stacks became long (L=20) self-cascoded devices of large area, with 0.22% sigma for the charging ratio change over ten samples (vtoi bench). Their gate area later slowed the return from an input out of range, and they are now 346 um2 (PMOS) and 128 um2 (NMOS) a device (Recovery).
- **Wide PMOS mirror at hot corners.** A W/L of 24 kept the input stack in weak inversion but left it only 0.05 V at fs_hot_1v62 and 83 nA, with its cascode in triode, and the charging ratio moved 22% over the range. W/L of 2.4 brings that to -0.44%.
- **Wide sink cascode.** A W=64 cascode put 0.36 pF more on VCAP while discharging (core bench), pulled the full-scale frequency down 4.2% and the duty cycle to 47.3%. A W=16 cascode leaves 0.04 pF.
- **PB followed the supply.** The uncascoded NB copy that feeds PB let the rail gain 3.5% from 1.62 to 1.98 V. It is self-cascoded now (+0.75%).

## Comparator

- **Low-side delay moved with the supply.** The first cut's tdL moved 9.6% from 1.62 to 1.98 V and tripped about 4 mV early (comparator bench), because the NMOS mirror outputs of the PMOS pair sat near VDD and their drain voltage followed the supply. The mirrors were cascoded from NC.
- **PB current follows VDD.** The PB-fed tail of the PMOS pair gained 4.6% over the supply range, which alone moved tdL by 2.6%. The tail is mirrored from a cascoded NB copy, switched on only while discharging.
- **Slow latch trip.** A standard nfet_01v8 sensing the high trip node took about 11 ns to flip the latch. An lvt device fixed that.
- **OUT glitched at fast_hot.** The trip device lets go as soon as VCAP turns around, about 10 ns after the decision, and the current-limited keeper could leave the state near mid-rail and let it fall back (function bench, 20 ns high times at fast_hot). A 9 fF kick capacitor from CHARGE now completes the transition, and the pairs are handed over about 40 ns later, once the latch has switched.
- **Low trip sensed against VDD leaked at fast_hot.** The lvt PMOS that sensed the low trip node against VDD has a threshold near 0.2 V at fast_hot, and with its drain at 1.9 V it leaked into the state node long before VL. The state crept up over hundreds of ns, tdL read -19 ns at full scale and the low-slope delays could not be measured (comparator bench at fast_hot). A longer device with a stronger keeper made tdL 41 to 63 ns and 355 ns at low slope, and a standard-threshold pfet_01v8 made it 52 to 105 ns, because the trip node then has to slew most of the supply. The low trip node now rises from VSS when VCAP falls below VL and is sensed by an lvt NMOS, as the high side is.
- **Set device and keeper leaked at fast_hot.** With the low trip sensed from VSS, the state still flipped back about 80 ns after a VH trip at fast_hot and 0.05 V in (function bench), while the set signal stayed idle. The lvt set PMOS and the lvt keeper PMOS, with about 2 V across them, leaked more than the 0.25 uA keeper could hold once the high trip device let go. Both are now pfet_01v8. Their gates swing rail to rail, so the higher threshold costs no headroom, and they are the only standard-threshold PMOS in the signal path. A second delay that held the trip clamps 40 ns longer was tried first and did not help, so it was removed.
- **Offset of the flipped low side.** The uncascoded PMOS source on the low trip node sits 1.4 V below its diode's drain at the trip point, and its drain-voltage gain tripped the comparator about 6 mV early at tt and more at fast_hot. L=2 for that mirror brought the trip within about 2.5 mV of VL at every corner, at the cost of a slower tdL (42 ns at tt, 48 ns at slow_cold).
- **Runt at the hand-over.** At a crossing with 0.17 V in, OUT rose again about 70 ns after a high trip, because the low side's set path was live while its pair and mirrors were still settling from their enable. The second comparator blocks each path with an arm node that a small current charges after the enable, and the comparator bench prints the margin as a time.
- **Latch stuck at its balance point.** A full-strength clear of the arm node cut the path that had just tripped while the latch was still deciding, which left it stuck or let it fall back at 0.05 V in (runts with mismatch at slow_cold and fast_hot). The clear is limited to 0.25 uA, so the path stays armed for about 100 ns.
- **Stack nodes kicked below VSS.** Inputs that switch first were placed at the top of the NAND stacks, and the node left floating under them was kicked about 0.2 V under VSS. The early inputs now sit next to VSS.
- **Arm delay too slow once drawn.** The extracted core carried 11 to 13 fF of wiring on each arm node on top of the 18 fF capacitor, and at slow_cold the arm device reached its threshold about 1.2 us after the enable, later than the ramp. The high trip came about 190 ns late and the span fell to 9.3 (function bench on the extracted core). A 1.5 times larger arm current cured slow_cold but left the schematic at fast_hot with a negative hand-over margin (the sense node still high when the low arm node crossed 0.35 V), and 1.2 times left both ends short. A delay that must cover both the schematic at fast_hot and the drawn core at slow_cold has a spread of about seven, while the window between the settling time and the ramp is about eight.
- **Arm gated by TN through a PMOS.** The first sense-ordered arm switched the arm current with a PMOS on TN. It turns on as soon as TN falls below VDD less its threshold, about 1.2 V at tt, while the trip stack still conducts down to about 0.5 V, so the arm node rose with TN still high (0.79 V at tt and 1.64 V at fast_hot at the unblock level, comparator bench). TN is now judged by an NMOS of the trip devices' size into the same 0.1 uA load and inverted (TJB).
- **Charge sharing from the arm source.** With the arm switch between the source and the arm node, the source's drain was pulled to VDD while the switch was open. Once drawn, with the sources in another row, that node carried about 20 fF, and closing the switch dumped it onto the arm node, which armed the set path at once while the reset path was still active. Q and QB both stayed high and VCAP ran to VDD (characterize bench on the extracted core at tt). The switch now sits between VDD and the sources, and the sources sit beside the switches.
- **Supply shift of tdL.** tdL moved 10.7% at slow_cold and 8.2% at fast_hot from 1.62 to 1.98 V against the 8% budget (comparator bench), and 5.4% at tt. With the T sources raised it moved 12.8%, 11.0% and 9.2% (comparator bench). A cascoded low-side mirror, a cascoded tail and a separate PMOS rail for the T sources each took part of it out, and the wide sense cascode (below) brought it to 7.0% at slow_cold, 7.8% at tt and 7.9% at fast_hot (comparator bench, build/rows). It still moves 11.4% at the fs_hot_1v62 crossing (crossings record), which stands in signoff/pending.
- **T sources short of the high pair's tail at the slow skews.** The quarter-unit NMOS that feeds the T sources' diode was W=0.5 L=2, and its narrow channel gave 0.84 to 1.28 of a quarter over the process skews. At ss each T side then carried 1.10 uA against the high pair's 1.17 uA tail (device currents in a transient of the macro). While VCAP was far under VH, F2 sank to about 0.3 V, and each high trip waited for F2 to climb back. On the drawn core, with 40 fF on F2, that wait depended on the supply: the high trip came 26 ns earlier at 1.62 V than at 1.8 V, and a part trimmed at 1.8 V read +2.05% at 1.62 V (trim bench, slow corner). Moving the TB switches away from F1 (first attempt) took 8.5 fF of coupling off F1 and left +2.29%. The quarter unit is now W=1 L=4 (0.98 to 1.17 of a quarter over the skews and temperatures) and TB carries 1.2 uA, so each side carries 1.8 uA, 1.5 times the tail. F2 holds at 1.25 V through the ramp, and the error at 1.62 V is -0.81% (second attempt).
- **Delay that still follows the supply at the slow corner.** On the extracted core at ss, the low trip took about 6 ns and the high trip about 4 ns longer at 1.62 V than at 1.8 V, and a part trimmed at 1.8 V read -0.81% at 1.62 V (trim bench). Three times the sense tail (1.5 uA, third attempt) cut both delays by about 17 ns but the supply shift of the period only from -0.78% to -0.64%, so it was not kept. With the wide sense cascode (Sense pair clamped by its cascode, below) every trim figure is within 0.33% at the three corners and within 0.48% over their mismatch samples (trim bench, build/rows).
- **Delay term at slow_cold after the T-source change.** With the T sources at 1.5 times the tail, the net delay term at slow_cold rose from 1.3% to 4.7% of the full-scale period, and the span there from 11.86 to 11.48 (function bench on the extracted core). In transients of the macro at full scale, the loop's delays from the VCAP crossing to CHG were 89 ns (high) and 121 ns (low) at slow_cold against 59 and 69 ns at tt, and the sense output TN took about 70 ns to reach the trip stack's level against 45 ns at tt. A first attempt put 4 Rc C between the corners' delay terms (Rc 21.3 kohm, base array 62 units), which gave 1.9%, -1.9% and -2.0% at slow_cold, tt and fast_hot. Its mismatch samples at slow_cold still reached a delay term of 9.9% and a span of 10.91 (sample 4), because there TN crawled for 200 ns with X far above Y1.
- **Sense pair clamped by its cascode.** The X side's cascode (gate VH, W=2 L=0.15) held the sense pair's common source near 0.3 V once X rose above about 0.85 V. Y1's device then still saw about 0.55 V of gate drive and kept part of the 0.5 uA tail, so TN's charging current was the difference of two currents that mismatch moves, and on sample 4 at slow_cold the low trip came 245 ns after the crossing against 122 ns nominally (transients of the macro). The cascode is now W=10 L=0.5, which lets the common source rise, and Y1's side turns off. Rc went back to 17.5 kohm and the base array to 59 units. The net delay term is 0.04% at tt, 0.23% at slow_cold and 0.82% at fast_hot (function bench, build/rows), and the span over the mismatch samples of the three corners runs from 11.57 to 12.40.

## Simulation

- **VTOP ran away on a mismatch sample.** Sample 27 of the 30-sample function run at tt stopped after two periods at 0.05 V in. At a low trip a Newton step put about 28 V across the series resistor Rc, where the voltage term of the kit's res_xhigh_po body makes its resistance negative, and VTOP then ran to 220 V while VCAP sat at -1.05 V. Rc is now res_high_po, whose model is linear, and the same sample runs on.
- **Block benches on extracted blocks.** Once the bias and OTA were drawn, the bias and vtoi benches stopped with 'no such device' errors (build/rows), because they read device operating points by instance name and the extracted netlists renumber the devices. They now run with --schematic in make bench, make crossings and make mismatch. No row uses them.
- **Decks run outside signoff lacked its start-up file.** A deck copied out of a run folder and run by hand gave a 3% different period, because signoff's .spiceinit sets `ngbehavior=hsa` for the kit. Hand runs now point SPICE_USERINIT_DIR at a copy of that file.
- **Operating point overflow.** On some mismatch samples the kit's behavioural res_xhigh_po overflowed during dynamic gmin stepping (`out of range for ^` in the trim readings). A 1 Tohm shunt on every node (`rshunt=1e12` in the [spice] options) lets the operating point converge and moves the smallest ramp current by about 1e-5.
- **Latch trip stepped over.** With a 12 ns step limit at 0.05 V in, one VH trip at fast_hot produced a 2 ns runt that a 2 ns step limit did not show (function bench). Long transients now step at most 4 ns.
- **Trapezoidal ringing.** With the kick capacitor, trapezoidal integration rang on the latch nodes (30 mV alternating steps on OUT) and produced false trips at 0.05 V in. Gear integration is used for every run.

## Trim

- **The verify moved one code at most.** On mismatch samples at the slow corner the code computed from typical constants missed by up to three steps, and the part ended at -1.23% at 1.8 V (trim bench, sample 6). The verify now moves by the error over the step, at least one code, until a reading lands within half a step or the error changes sign, with at most four more readings, and keeps the best.

## Core

- **Full-scale frequency 11% high at code 64.** With 68 base units the first whole-macro runs gave 557 kHz at 0.6 V (function bench), because the comparator delay (about 20 ns a decision) is half the budget the architecture allowed for. The base array was enlarged to 84 units, computed from the measured delay term (80 ns at 0.6 V, characterize bench) and the VCAP capacitance outside the array (about 7 units). After the comparator changes the delay term grew to about 125 ns and the base array went back to 80 units, which gives 499.5 kHz in the signoff run.

- **Delay term of the drawn core.** The extracted comparator was slower than the schematic (the sense nodes X and TN cost about 1 ns a femtofarad, and they carry 10 and 9 fF of wiring). A 6.25 kohm res_xhigh_po in series with the capacitor took back too little, 13.7 kohm left 3.8% at fast_hot, and 16.5 kohm brings the net delay term to 2.4% at fast_hot, 0.9% at tt and -0.2% at slow_cold of the full-scale period (function bench on the extracted core). The base array went from 80 to 55 units, because the extracted VCAP adds about 285 fF, and code 64 gives 503 kHz at tt before the last unit was added. The series resistor and the base array were set again after the sense cascode change (Comparator).

## Layout

- **Sense nodes spread over the rows.** The first placement put X and TN on devices at both ends of the logic rows, and the extracted tdH and tdL rose by tens of nanoseconds. Every device on X and TN now sits at the left end of the two logic rows, next to the arm capacitors.
- **Bias diodes drawn in halves.** The first drawing of the bias split the NB and PB diodes (W=2) into two W=1 fingers around the devices that they feed. The kit's models are binned by width, so the extracted diodes set NB and PB away from the schematic's levels, every copy in the comparator carried another current, and the net delay term at slow_cold read 4.0% against 1.7% with the schematic bias (function bench, hand runs on the extracted blocks, Rc of 21.3 kohm). Each diode is now one finger as wide as the schematic's device, which gave 1.9%. The mirror's stacks are drawn in the same finger widths as their copies in the core.
- **Nitride cut short of the resistor's contact slots.** The series resistor's npc stood 0.095 um past its poly on every side, the enclosure that rpm.5 asks of the body, but each head's contact slot ends flush with the poly's end, so the npc enclosed both slots by 0.095 um against the 0.1 um of licon.15. The sign-off's deck, sky130A_mr.drc, has no licon.15 outside the core area marker and passed it; the kit's sky130A.lydrc reports it with its front-end group switched on. The npc now reaches 0.1 um past each end (layout/devices.py), and Magic's extraction of the core is unchanged.
- **Unit on the wrong plate.** The planted layout fault wires one fine cell to another bit's plate, and LVS catches it (signoff/gosmet_core.toml, fault lvs).

## Trim capacitor

- **Met4 over the whole plate.** With each top plate's met4 pad over its bottom plate, Magic counted met4-to-met3 overlap under the capm, 1.3 fF from each plate to VCAP, and C(64) came to 4.06 pF against 3.67 pF on the schematic. One via3 at the unit's edge, fed from VCAP strips in the channels, cut it to 0.4 fF a unit.
- **Fine bits' trunks out of proportion.** Common centroid puts the fine bits at the centre, so each needs a 40 to 80 um trunk to its switch, and Magic gave bit 0's plate 11 fF to VSS against about 1.1 fF a unit for bit 7. An open bit's weight drops by its plate's capacitance to VSS less its capacitance to VCAP, so each bit is balanced with VCAP lines beside its trunk and a VCAP met1 strip under it.
- **Fine trunks side by side.** Adjacent fine trunks coupled about 5 fF, so one bit's weight depended on another's state. Separator lines between the trunks bring the coupling under 1.4 fF.
- **A floating balancing strip.** The VCAP met1 line stopped short of column 12, so bit 6's balancing strip floated and carry 63 to 64 read 1.15 steps on the extracted array. Extending the line mended it.
- **Implant gap.** Fine switches 0.4 um apart left nsdm gaps under 0.38 um (KLayout nsdm.1). One implant covers the fine switch row.
- **Kit-rule plate estimates.** Hand estimates from the tech file's coefficients missed Magic's extracted plate capacitance by up to 20 fF (plate 7), which alone moves a carry by half a step. The balance was set on Magic's figures.

- **Switch count slowed every transient.** The first array gave each unit its own minimum switch, 240 transistors that cost most of the simulation time. One switch a bit, 0.42 um wide for each unit it carries, keeps the same on-resistance times capacitance and off-plate junction for every bit, and the function bench ran three times faster (69 s against 210 s at tt).
- **Plate wire estimate too large.** With 15 to 30 fF of estimated wire on the coarse bit plates, an open bit still coupled through its wire, and the step from code 63 to 64 fell to 0.43 of a step (trimcap bench). A 90 um met2 run under the array is nearer 4 to 8 fF, which gives 0.85 of a step.

## Benches

These were faults of the testbenches, not of the circuit, and each voided a run until it was mended.

- ngspice read `vin$input.raw` as the variable `input.raw`, so the linearity and supply decks wrote no files. The name is now written `vin{$input}.raw`.
- The start-up deck computed its stop time in the operating-point plot and then destroyed that plot before the transient. The values are now carried in shell variables.
- The trim readings first failed on any word "error" in the log, and the operating-point overflow above showed up there. The check stays, and the overflow was removed at its cause.
- The comparator bench's operating point at 1.98 V, taken after its run at 1.62 V, failed at the crossing sf_hot_1v98 once the T sources carried 1.8 uA, and the run ended with the last two cases unmeasured. More Newton iterations (`itl1` and `itl6`) let it converge. gosmet/records.py now lists a run that printed some figures and then failed, where before only a run that printed nothing was listed.
- The drift bench first set its temperature before `reset`, which reloads the circuit with the header's `.temp`, so its 0 and 85 C readings ran at the header's temperature. The option now follows `reset`, and the bench fails unless every analysis in the log reports the deck's temperature.
- The comparator's noise point first held the latch by a `.nodeset` alone, and gmin stepping dropped it into the other state. A short seed transient now sets the state, its nodes become the `.nodeset`, and each state is checked in the operating point.

## Model

- **Rc from the mean drop.** The first fit took Rc as the mean drop across it over the ramp current, 14.5 kohm at tt against about 17.5 kohm drawn. The model's period then missed the core runs' own by up to 0.72%, more at the larger codes. The drop shrinks as the slope rises, because the comparator's inputs, the drains, the clamp and their wiring charge on VCAP's side of Rc and their current does not pass through it. A fit of drop = Rc (I - Cp S) over every run gives 17.4 kohm and 0.44 pF, and the largest residual fell to 0.21% at tt.
- **Low-current run cut short at slow_cold.** The 83 nA core run was sized for 3.9 pF and ended before the second rise at slow_cold, so the model bench failed there. The runs are now sized for 5 pF.
- **Coarser time step for the core runs.** To fit CI's time, the core runs were tried with a 4 ns maximum step in place of 2 ns. The delays then scattered by about 3 ns from one run to the next, and the model's period missed the core runs' own by up to 0.92% at fast_hot. The runs keep 2 ns and are cut to length from the capacitance at each code.

## Temperature compensation

- **An n-well section ran the trim out of range.** An input resistor of 227 kohm of res_xhigh_po over 370 kohm of n-well (rnwell W=2, eight segments of 54.7 um with the well junction as pd2nw diodes at their nodes) held the drift between -1.06% and +0.39% at the three corners and at ss_lowpass, ff_highpass and ff_hot_1v62 (drift bench). The trimmed code rose to 155 at fast_hot and ff_hot_1v62 and to 145 at ss_lowpass, against a least margin of 10 codes to either end of 0 to 159. At fast_hot and 1.8 V the trim bench gave code 154, and 150 to 159 over its ten mismatch samples, so one sample sat on the last code. The PDK's res low corner lowers the n-well sheet by 27% and res_xhigh_po by 15%, so the pair's resistance there falls about 8% further than one strip's. A smaller n-well share lowers the code but leaves the first-order coefficient uncancelled, so the n-well pair was not kept. The positive section is res_high_po instead (tc1 +0.514e-3/K about 30 C), whose sheet moves about 14% at the passive corners, as res_xhigh_po's does. Its share is about five sixths of R, and it carries no well junction. With it the trimmed codes fell back to 28 at slow_cold and 122 at fast_hot (drift bench).
- **The n-well resistor's reference temperature.** The PDK gives rnwell its coefficients about tref = 30 C, a parameter that ngspice 45 does not know and ignores with a warning, so it applies them about 27 C. The drift bench prints both beside each other for a plain n-well strip. It also narrows the strip by the corner's sw_activecd (dw), about 1% of a 2 um width at ss and ff; the bench's first check missed that and failed at fast_hot.
- **res_iso_pw in ngspice.** Its subcircuit in the PDK sets l = -1 and w = 2.65 in a .param line of its own. An instance of w=2.65 l=100 reads -113 nA at 0.3 V and 27 C, against the +2 uA of the PDK's formula (drift bench, deep n-well at 1.8 V), while a copy of the subcircuit that takes l and w as its parameters follows the formula and its temperature term. It also holds a 3%/V term to its deep n-well, which would follow the supply. It was not used.
- **False operating point at the pair's inner node.** With res_xhigh_po over res_high_po, the noise bench's operating point at 0.05 V and tt settled with MID near -1,200 V, the res_xhigh_po body negative and the follower off (5 pA). The behavioural body turns negative some hundreds of volts across it, as the one-strip resistor's inner nodes once did. The drain junctions of an idle pfet_01v8 and an idle nfet_01v8 now hold MID within a diode drop of the rails, and the same operating point converged at 0.0418 V.

## Recovery

- **Folding nodes at the tail after a large error.** Each folding sink carries 0.7 of the OTA tail, so with a large error the input device on one side pushed its excess into its folding node, which climbed to TAIL (0.9 to 1.3 V) with the pair in triode. At power-up both nodes climbed while the sink rail was still low. Each node then came back on the difference between its sink and its input device, tens of nA on the pair's channel capacitance: with VDD ramped in 10 us and VINIT released 2 us later at 0.3 V in, the OTA output sat near 0.27 V until 30 us and FORCE reached 0.3 V at 45 us (tt, power-up deck on the extracted blocks). After 20 us at 0 V in, the return to 0.6 V slewed the output at about 0.05 V/us, because the side in triode passed part of the tail to the other. Each folding node now has a diode clamp that takes the excess at about 0.6 V, and a copy of the clamp current drives the output toward the end of the error. In range the folding nodes sit near 0.2 V and the clamps draw pA.
- **Boost gain and the folding nodes' load.** A boost of four times the clamp current left the return from 0.7 to 0.6 V at fast_hot with its fourth period 1.04% short, so the overload row read five periods. Eight times, with the boost devices' gates on the folding nodes, brought it to 0.94% short but took 0.7 degrees of phase margin at fast_hot (stability bench on the extracted OTA, 67.7 against 68.4). Short boost devices gave the margin back and lost the gain (1.07% short). The gain of sixteen now sits in mirrors away from the folding nodes, which carry only the clamps and two sense devices of 0.7 um2, and those four devices are drawn in the cascode row beside the folding nodes' own devices. A row of their own had cost 0.7 degrees through the folding nodes' extra tracks alone. The fourth period is now 0.78% short and the margin 68.3 degrees.
- **Mirror gate carried up by the supply ramp.** The mirror gate holds its capacitance to VDD, so it followed the ramp with almost no gate drive and the mirror was off when VDD settled. By estimate, the follower's own current then needed about 5 us at 0.6 V in and about 60 us at 0.05 V to turn it on, and the sink reference, charged from the unit copy alone, about 40 us at 0.05 V. While VINIT is high a detector on each rail now pulls it toward a level near 10 nA a unit of W/L, under a third of the least operating current, and the rail's own current brings it the rest of the way from below.
- **Sink reference start-up against the copy's current.** The first NGATE start-up compared NGATE with a 2.5% copy of the mirror current, a few nA at 0.05 V in. Its detector node took about 2 us to turn, so NGATE overshot its operating value by 70 mV during VINIT (tt). A replica stack fed from the same copy was too slow the other way and left NGATE at 0.25 V of 0.49 V at release. A fixed 10 nA from PB turns the detector fast enough.
- **Convergence lost at ss.** The PGATE detector's reference was first two W=0.42 L=20 devices in series from NB. At slow_cold every operating point of the macro, even at VDD = 0, ended in NaN, and with a single device of that size a transient later stopped on its time step at node ibias. One W=0.5 L=20 device (about 25 nA) with a detector of W/L 2 converges at every corner.
- **Overload deck's time step.** With steps of up to 4 ns the settled periods at fast_hot scattered by 0.8%, so the 1% count could not be read, and a larger step with a tighter truncation limit was worse. At 3 ns they scatter by under 0.05%.
- **Recovery from 0 V counted in time.** Counted from the first edge after the return, the overload row read 2 to 3 periods, but from 0 V the output stalls about 8 us first. Counted in final periods from the return, it read 5.03 at tt, 4.24 at slow_cold and 7.45 at fast_hot (overload bench, code 64), so the row was unmet. The waveforms at tt show where the time goes: the loop brings FORCE to 0.6 V about 4 us after the return, the mirror gate (about 30 pF) and the sink reference (about 17 pF) then move on the input current alone, and the sink lags the charging mirror, so VCAP runs up to 1.18 V during the discharge phase before the first edge. Three attempts that did not meet it, and a fourth that did:
  - Fold clamps with a slew boost of four, eight and then sixteen times the clamp current, and start-ups on both mirror rails while VINIT is high. The return from 0.7 V settles in 1.3 to 2.7 periods, and the return from 0 V in 4.2 to 7.4.
  - The mirror gate's pull left on outside VINIT as a keeper, so that it holds the mirror at about 40 nA whatever the input does (a bit under half the least operating current). It made no difference to a 20 us overload, because in that time the mirror gate drifts only from 1.20 to 1.42 V at tt, but it bounds the state for longer overloads and was kept.
  - A boost of thirty-two times the clamp current: 5.08, 4.11 and 7.18, so the loop's own bandwidth (unity gain at 100 to 170 kHz) and the mirror gates set the time, not the slew. It was not kept.
  - By estimate the mirror gate alone needs 0.22 V x 30 pF / 1 uA, about 6.6 us or 3.3 final periods, to come back from the keeper's level to the level of full scale, on top of the loop's 4 us (2 periods), about 5.3 periods against the 5.03 read at tt. That estimate took the gate area as fixed and concluded that the mirror gates needed a buffered drive; the fourth attempt below changed the area instead.
  - Fourth attempt, kept: less gate area on both mirror rails. The overload deck rerun with FORCE, the mirror gate, the sink reference, the OTA output and VCAP saved (tt and fast_hot, on the schematic) showed where the stall came from: FORCE was within 1% about 5 us after the return, the mirror gate a little later, and the sink reference lagged the charging mirror by about 2 us more, so VCAP ran on to 1.16 V (tt) and 1.36 V (fast_hot) during the discharge phase before the first edge. Trials on the schematic, tt / fast_hot, against 6.06 / 8.80 for the design as it was: the sink reference and sinks at a quarter of their area, 5.25 / 7.94; both rails at a quarter, 2.73 at tt (its return from 0.7 V did not settle within the deck's run, its last periods 0.4% apart) and 3.36 at fast_hot; the PMOS at 346 um2 and the NMOS at 196 um2, 3.39 / 4.27; the PMOS at 346 um2 and the NMOS at 128 um2 with a W/L of 2, 2.98 at tt (at fast_hot its settled periods on the schematic stayed 0.3% apart, so that run gave no count; on the extracted cells it reads 3.12, below). The layout limits the cut: each finger must stay 7 um wide or more, in the same width bin as the schematic's whole device, and the charging copies are drawn as four fingers and the sinks as two. The PMOS stacks are now W=28.8 L=12 (346 um2, against 960) and the NMOS W=16 L=8 (128 um2, against 400, with W/L 2 in place of 1, still in weak inversion at 83 nA). On the extracted cells the row reads 2.18 at tt, 2.04 at slow_cold and 3.12 at fast_hot, with a stall of 4.4 to 5.1 us before the first edge, and the return from 0.7 V 0.90, 0.36 and 0.75 (run A). The cost is matching: by the kit's coefficients the sigma of Vth is 0.59 mV a PMOS (0.35 before) and 0.30 mV an NMOS (0.17 before). Over the 30 samples of the mismatch record the charging and sink ratios change from 0.05 to 0.6 V by 0.49% and 0.54% sigma (0.30% and 0.33% before, against the plan's 1%), the full-scale frequency spreads with 8.8 kHz sigma (5.7 before) and the span runs from 11.55 to 12.31 (vtoi and function benches, mismatch record on commit 2f511b6); the trim rows stay within 0.33% (README). The cascodes stayed at W=16, so the sink's self-cascode ratio fell from 16 to 8 (below).
- **Recovery on mismatch samples at ss_lowpass.** With ten samples at tt, fast_hot and ss_lowpass (make recovery-samples), the return from 0 V read 4.05 and 4.15 final periods on samples 2 and 5 at ss_lowpass, against 4, and 3.11 to 3.92 on the others there. Slow devices with low passives run code 64 at 650 kHz, so the stall of 3.4 to 4.8 us spans more periods than at any locked corner. Not mended; it stands in signoff/pending.
- **A short VINIT pulse while the part runs.** VINIT asserted 0.3 of a period into a charging ramp at 0.6 V for 0.2 us ended the first full period 2.63 nominal periods after its release at tt and 3.89 at slow_cold, against the start-up row's 2 (reset pulse bench, run P). VINIT forces the discharge state, but ALD, the set path's arm node, was cleared during the charge. While VINIT holds VCAP at VL the sense output TN stays high, so ALD charges on its 12 nA source alone, about 0.21 V/us at tt, and arms near 0.6 V. After a short pulse the 4 Iin sink pulls VCAP toward VSS until ALD arms, and the first charge starts from there (34 mV at tt after a 1 us pulse, in a run of a copy of the bench that saved ALD, TN and VCAP). No bench had pulsed VINIT while the part ran: the start-up and trim benches release it from an operating point solved with VINIT high, and the power-up bench after its hold. No circuit change was made. The datasheet asks for a pulse of at least 10 us, and the reset pulse bench searches the least width as a row of the project's configuration.
  - The pass is not monotonic in the width. At ff_highpass a 0.2 us pulse passes (1.86 nominal periods) while 0.5 us fails and 1 us passes again (1.94, crossings record), because a pulse too short to pull VCAP down to VL lets the low pair trip after the release and arm ALD on its 125 nA source. A copy of the bench that saved ALD, TN and VCAP there showed it: after 0.2 us VCAP was released at 0.44 V, TN fell and ALD reached 0.40 V within 0.3 us, and the first charge began from about 0.25 V; after 0.5 us VCAP sat at 0.375 V, TN stayed high, ALD crept up on 12 nA and the first charge began from 77 mV. The bench's search therefore runs from 10 us down and stops at its first failure.
  - The arm current spreads widely with mismatch. On sample 5 at slow_cold ALD climbed 0.13 V/us, and a 4 us pulse still ended its first period 2.03 nominal periods after the release (a hand run of that sample's deck, saving ALD, TN and VCAP). Over twenty samples at each of tt, slow_cold, ss_cold_1v98 and sf_cold_1v62 the least width on the search's steps reached 5 us, at slow_cold on five samples and at ss_cold_1v98 on one (pulse samples run), which leaves the datasheet's 10 us a margin of two.
  - A pulse asserted in a discharge ramp passed at every width from 0.2 us, at 1.02 to 1.34 nominal periods, at tt, ss_cold_1v98, ff_highpass and on samples 1 to 7 at slow_cold, because ALD had armed before the pulse. That came from a copy of the bench that asserts VINIT at 0.75 of the period, which is not kept.
- **A fast supply ramp with the 1 us hold.** The datasheet's 1 us hold was found on the power-up bench's 10 us ramp. With VDD and IBIAS ramped from zero in 1 us, a 1 us hold fails the start-up row at 0.6 V at tt and slow_cold, and at 0.05 V the first high time is 2.4 us at tt and 1.3 us at fast_hot, under an eighth of the nominal period (run R). The V-to-I loop has not settled at release: at tt and 0.6 V FORCE reads 0.18 V and NGATE 0.03 V against 0.60 and 0.58 V, NGATE reaches its level about 2.3 us later, TN stays high for 1.9 us, and VCAP climbs to 1.46 V before the first trip (a copy of run R's deck that saved those nodes, not kept). With a 4 us hold FORCE and NGATE sit at their operating values at release and TN falls within 0.5 us of it. No circuit change was made. The datasheet names the 10 us ramp and gives the least hold with the 1 us ramp at 0.6 V: 2 us at tt, 4 us at slow_cold and 1 us at fast_hot (run R). At 0.05 V the deck's own check reads only the end of the first period and passed the 1 us hold that the post rejects, so the search gave no least hold at tt and fast_hot; the bench is unchanged and the README lists this under its open items. Holds of 2 and 4 us at 0.05 V with the 1 us ramp passed at all three corners in copies of the deck that are not kept.
- **Sink cascode at half the ratio.** With the sinks at W/L 2 under the W=16 L=1 cascodes, xn_ref runs 5 to 7 mV under its saturation voltage at 0.05 V and 26 to 37 mV at 0.6 V, the sink ratio moves up to 1.01% from 0.05 to 0.6 V (fs_hot_1v62; -0.73% before the change), and the sinks carry 1.4 to 2.2% more than twice the charging output at 0.05 V against 0.6 to 0.9% before (vtoi bench, crossings record). Every row is still met. W=16 L=0.5 cascodes made it worse (-1.15% at fs_hot_1v62, vtoi bench on the schematic). W=32 L=1, 16 times the W/L again, gave -0.64% there and 0.84 to 0.90% of excess at 0.05 V, but in the whole sign-off (commit 17b6bf0) the supply row read 1.62% at fast_hot against its 1.5% limit and trim_population 2.94% on sample 22. The cascodes' drains sit on the steered sink node, which is steered toward VDD while the capacitor charges, so twice their width puts twice the supply-dependent charge onto VCAP at each hand-over; that is the likely cause, not separated in a run. The cascodes stay at W=16, and the sink ratio's change stands as read.

## Simulation time

The whole of `.ci/run` took 9,046 CPU seconds (user and system) and 65 minutes on three cores of this machine at commit 10e9587, against a budget of 9,000 for a two-core machine. About 2,500 of them went to the 19 trim runs, 1,200 to the 30 model_trim samples and another 1,200 to the resistor fault, which reran those 30 samples one after another. A transient of the whole macro costs about 1 CPU second per simulated microsecond at full scale, most of it in device evaluation.

- **Readings ran five periods past their count.** Every trim, drift and model reading ran 16.25 nominal periods after release, which covers the slowest part at code 64 (1.31 nominal periods at slow_cold) at every code and corner, while the reading counts 11 (the settling period and ten). A part's first reading now allows 1.45 nominal periods where the corner's passives are high and 1.15 elsewhere (1.07 at 0 C). Each later reading at the same temperature runs to 1.05 times the part's own period, scaled by the code's capacitance and by the input, and a reading that still ends short runs once more at the slow allowance. The step stays that of the long readings (1/734 of the nominal period, at most 3.7 ns), so the trimmed figures are the same to the last digit and no reading at the same code moved by more than 0.05%.
- **A longer step shortens the period at fast_hot.** At tt and slow_cold, steps of 4 ns at full scale moved the period by 0.03 to 0.05% against 1 ns. At fast_hot the period fell by 0.29% at 3.27 ns and 0.69% at 4 ns (code 64, 0.6 V), the supply bench's shift went from 0.49% to 0.27% at 3.5 ns and to 0.01% at 4 ns, because the periods at 1.8 and 1.98 V read short, and the middle inputs of the linearity bench read 0.6 to 0.9% fast at 4.6 to 8 ns. The supply bench now steps 2.5 ns, the full-scale run of the function bench 3 ns and the readings as before. The linearity bench keeps steps of up to 8 ns, because its figure moved 0.04% FS at fast_hot against an allowance of 0.18%.
- **A longer step costs more per point.** At full scale the points fell by 30% from 2.72 to 4 ns, but the CPU time by only 11 to 32%, because each point took more Newton iterations and more steps were rejected. Run lengths, not steps, are the saving for the readings.
- **Latch trip at 0.05 V.** The 4 ns limit in the long runs came from a runt at fast_hot with a 12 ns step on an earlier comparator. On the present one the 0.05 V run showed no runt at 8, 12 or 16 ns at the three corners, nor at 8 ns on ten samples at each corner, and the frequency moved by at most 0.16% at 8 ns and 0.27% at 12 ns against 4 ns. The function and linearity benches step at most 8 ns there, and the start-up bench, whose allowed move is 0.067 of a nominal period, 16 ns.
- **Core runs of the model at a longer step.** The 4 ns scatter of the core runs' delays was confirmed on sample 1 of model_trim: a 3 ns step moved the trimmed error by 0.055% (allowed 0.046%), and 4 ns moved the code by one (-0.25%), for 11% and 21% less CPU time. The core runs keep 2 ns, and only their length now follows the capacitance of the corner's MIM (the core bench's C(0) and step at high, typical and low).
- **Resistor fault on 30 samples.** The digit-swap fault of the input resistor reran trim_population, all 30 samples on one core, for 1,244 s of the 65 minutes. It was then caught on function_typical, one transient at tt, and is now caught on the span row, two transients at each corner (below). Under the fault that bench read 470.0 kHz at 0.6 V with a duty of 26.6%, because the input of about 2.9 uA runs the macro out of headroom, and 121.6 kHz at 0.05 V, 2.9 times the part's own (function bench at tt on commit 903c18b with the patch applied). So the row missed its least limit of 475 kHz by 5 kHz only, while the span of the same run, 3.87, missed by far. The model bench under the same patch reads R as 206 kohm from the V-to-I sweep (tt). An earlier version of this note gave 885 kHz and an R of 347 kohm on two model_trim samples, which the present netlist does not give. The patch's context also no longer matched the V-to-I file, which had gained the clamps on MID, and `patch` applied it with fuzz 2; it is now written against the present file. With the smaller mirror and sink gates of the fourth recovery attempt, the same patch reads 527.8 kHz at 0.6 V (duty 30.2%) and 122.0 kHz at 0.05 V, a span of 4.33, and over the ten mismatch samples the frequency at 0.6 V spreads from 357 to 1,028 kHz (function bench at tt and its samples, patch applied to a copy of commit 639a506). The headroom failure decides where the full-scale reading lands, so function_typical, 3 kHz over its greatest limit, no longer counts as a catch, and the fault is now aimed at the span row (function, two transients at each of the three corners), which misses by far.
- **Reset pulse bench at 0.05 V.** The bench spends about two thirds of its time at 0.05 V, where every width passes, so the search runs all six widths and the 0.2 us pulse. A step ceiling of 32 ns in place of 16 ns moved no ratio by more than 0.003 at the three corners but saved no time (139 to 166 s a corner against 142 to 153 s), because the comparator's edges, not the ceiling, set the step there. The bench keeps 16 ns.

### Comparison

Each row's worst figure with the long run settings (before) and with CI's (after). Both were run by `make compare-runs JOBS=4` (build/comparison) on commit 8e61c26, four cores, each bench at its rows' own corners and samples. The reference runs gave every figure of the run of `.ci/run` at commit 10e9587 exactly. The margin is the distance of the worst figure before from its limit, and a stretch row's is negative where it is unmet.

| Row | Worst before | Worst after | Margin | Allowed move | Largest move at one run |
|---|---|---|---|---|---|
| function_typical | 500.33 kHz (tt) | 500.53 kHz (tt) | 24.67 | 2.47 | 0.205 |
| function | 11.904 (fast_hot) | 11.896 (fast_hot) | 1.104 | 0.110 | 0.008 |
| function_mismatch | 11.521 (tt sample 6) | 11.517 (tt sample 6) | 0.721 | 0.072 | 0.011 |
| trim | 0.2969% (slow_cold, 1.8 V) | 0.2969% | 0.703 | 0.070 | 0 |
| trim_mismatch | 0.2505% (tt sample 8) | 0.2505% | 0.750 | 0.075 | 0 |
| trim_population | 0.5375% (tt sample 17) | 0.5375% | 0.463 | 0.046 | 0 |
| linearity | 0.1614% FS (fast_hot) | 0.1980% FS (fast_hot) | 1.839 | 0.184 | 0.037 |
| power | 24.241 uW (tt) | 24.241 uW | 5.759 | 0.576 | 0.0001 |
| supply | 0.4868% (fast_hot) | 0.4918% (fast_hot) | 1.013 | 0.101 | 0.005 |
| stability | 68.37 deg (fast_hot, 0.6 V) | 68.37 deg | 13.37 | 1.34 | 0 |
| startup | 1.3283 (slow_cold, 0.6 V) | 1.3282 | 0.672 | 0.067 | 0.003 |
| model_agreement | -0.1347% (fast_hot) | -0.1347% | 1.865 | 0.187 | 0.00001 |
| jitter (stretch) | 0.2170% (fast_hot) | 0.2170% | -0.117 | 0.012 | 0 |
| drift (stretch) | 23.66% (slow_cold) | 23.66% | -21.66 | 2.17 | 0 |
| trim_extracted | 0.1033% (tt, 1.8 V) | 0.1033% | 0.897 | 0.090 | 0 |

At each corner, and over the samples that the row uses (all at tt):

| Row | tt | slow_cold | fast_hot | tt samples, worst and largest move |
|---|---|---|---|---|
| function_typical | 500.33 to 500.53 kHz | | | |
| function | 11.982 to 11.985 | 11.959 to 11.962 | 11.904 to 11.896 | |
| function_mismatch | | | | 11.521 to 11.517, 0.011 |
| trim (worst of 1.62, 1.8, 1.98 V) | 0.0945 to 0.0945% | 0.2969 to 0.2969% | -0.2568 to -0.2568% | |
| trim_mismatch | | | | 0.2505 to 0.2505%, 0 |
| trim_population | | | | 0.5375 to 0.5375%, 0 |
| linearity | 0.134 to 0.118% FS | 0.156 to 0.144% FS | 0.161 to 0.198% FS | |
| power | 24.241 to 24.241 uW | | | |
| supply | 0.464 to 0.462% | 0.320 to 0.320% | 0.487 to 0.492% | |
| stability (worst of 0.05, 0.6 V) | 71.86 to 71.86 deg | 73.38 to 73.38 deg | 68.37 to 68.37 deg | |
| startup (worst of 0.05, 0.6 V) | 1.0158 to 1.0156 | 1.3283 to 1.3282 | 0.7608 to 0.7605 | |
| model_agreement | -0.0129 to -0.0129% | -0.0473 to -0.0473% | -0.1347 to -0.1347% | |
| jitter (stretch) | 0.1032 to 0.1032% | 0.0751 to 0.0751% | 0.2170 to 0.2170% | |
| drift (stretch) | 22.96 to 22.96% | 23.66 to 23.66% | 22.43 to 22.43% | |
| trim_extracted (worst of three supplies) | 0.1033 to 0.1033% | | | |

The trim rows are compared twice, as a figure moves by a whole code once a reading moves a code decision. Every trimmed code stayed the same, and the readings at the same code moved by at most 0.042% in the trim bench (tt sample 5, code 32 at 0.5 V), 0.049% in the drift bench (fast_hot, code 64 at 0.5 V), 0.006% on the extracted core and not at all in the model bench. model_trim gave the same code, readings and error on every sample.

The commands, with the reference's overrides (`--at`, each deck's long settings, and `reference_runs=1` for the command benches):

- Before: `signoff sim signoff/gosmet.toml BENCH -j 4 --out build/comparison/reference/gosmet_BENCH --at ...` for function, linearity, power, supply, startup, stability, trim, model, model_trim and drift, and `signoff sim signoff/gosmet_core.toml trim -j 4 --out build/comparison/reference/gosmet_core_trim --at reference_runs=1`.
- After: the same commands into build/comparison/candidate without `--at`.

| Bench | CPU s before | after |
|---|---|---|
| function (3 corners, 10 samples) | 1,487 | 782 |
| linearity | 1,016 | 539 |
| power | 43 | 11 |
| supply | 256 | 210 |
| startup | 194 | 73 |
| stability | 4 | 5 |
| trim (9 runs, 10 samples) | 2,455 | 1,638 |
| model | 270 | 242 |
| model_trim (30 samples) | 1,163 | 973 |
| drift | 600 | 418 |
| trim on the extracted core | 375 | 239 |
| total | 7,863 | 5,130 |

These are the ngspice runs' own user and system seconds, four at a time on four cores. With the resistor fault on one function run in place of 30 model_trim samples (about 1,150 s less), `.ci/run` should take about 5,200 CPU seconds, so the 9,000 budget is met and the aim of 3,600 is not. Most of what remains is the ten-period trim readings (about 100 of them, 2,300 s with drift) and the 30 samples of model_trim, whose core runs need their 2 ns step; both counts are the specification's.

### Comparison on the series resistor and the recovery circuits

The comparison ran again by `make compare-runs JOBS=7` on commit b2048b0, after the input resistor became a series pair, the OTA gained its fold clamps and slew boost, the mirror its start-ups and keeper, and the trim constants were regenerated. Every row's worst figure moved by less than a tenth of its margin, every trimmed code stayed the same, and the readings at the same code moved by at most 0.024% in the trim bench, 0.114% in the drift bench (fast_hot, code 32 at 0.5 V), 0.008% on the extracted core and not at all in the model bench. The ngspice runs of the row benches took 8,368 CPU seconds with the long settings and 5,722 with CI's, seven at a time, and the whole of each half 8,546 and 5,891 with signoff's own share.

| Row | Worst before | Worst after | Margin | Tenth | Worst moved | Largest move at one run | Runs |
|---|---|---|---|---|---|---|---|
| function_typical | 500.43 (tt) | 500.57 (tt) | 24.57 | 2.46 | 0.148 | 0.148 | 1 |
| function | 11.914 (fast_hot) | 11.905 (fast_hot) | 1.114 | 0.111 | 0.0094 | 0.0094 | 3 |
| function_mismatch | 12.443 (tt sample 1) | 12.437 (tt sample 1) | 0.7571 | 0.0757 | 0.0059 | 0.0084 | 10 |
| trim | 0.2233 (slow_cold temp=27 vdd=1.8) | 0.2233 (slow_cold temp=27 vdd=1.8) | 0.7767 | 0.0777 | 0 | 0 | 9 |
| trim_mismatch | 0.216 (tt temp=27 sample 9) | 0.216 (tt temp=27 sample 9) | 0.784 | 0.0784 | 0 | 0 | 10 |
| trim_population | 0.32803 (tt temp=27 sample 23) | 0.32803 (tt temp=27 sample 23) | 0.672 | 0.0672 | 0 | 0 | 30 |
| linearity | 0.17003 (slow_cold) | 0.16156 (slow_cold) | 1.83 | 0.183 | 0.00847 | 0.0158 | 3 |
| power | 24.324 (tt) | 24.316 (tt) | 5.676 | 0.568 | 0.0085 | 0.0085 | 1 |
| supply | 0.493 (fast_hot) | 0.50038 (fast_hot) | 1.007 | 0.101 | 0.00738 | 0.00738 | 3 |
| stability | 68.152 (fast_hot vin=0.6) | 68.152 (fast_hot vin=0.6) | 13.15 | 1.32 | 0 | 0 | 6 |
| startup | 1.2683 (slow_cold vin=0.6) | 1.2682 (slow_cold vin=0.6) | 0.7317 | 0.0732 | 4e-05 | 0.00391 | 6 |
| model_agreement | -0.043242 (slow_cold) | -0.043242 (slow_cold) | 1.957 | 0.196 | 0 | 1.08e-05 | 3 |
| jitter (stretch) | 0.21694 (fast_hot) | 0.21694 (fast_hot) | -0.1169 | 0.0117 | 0 | 0 | 3 |
| drift (stretch) | 0.2816 (slow_cold) | 0.2816 (slow_cold) | 1.718 | 0.172 | 0 | 0 | 3 |
| trim_extracted | 0.1183 (tt temp=27 vdd=1.8) | 0.1183 (tt temp=27 vdd=1.8) | 0.8817 | 0.0882 | 0 | 0 | 3 |

### Comparison on the smaller mirror gates

The comparison ran again by `make compare-runs JOBS=8` on commit b609685 (the circuits of 2f511b6), after the mirror and sink gates were cut to a third of their area and the trim constants regenerated. Every row's worst figure moved by less than a tenth of its margin, every trimmed code stayed the same, and the readings at the same code moved by at most 0.021% in the trim bench, 0.128% in the drift bench (fast_hot, code 32 at 0.5 V), 0.006% on the extracted core and not at all in the model bench. Linearity came nearest: CI's settings read 0.312% FS at fast_hot against 0.107% with the long ones, a move of 0.205% FS at that run, and its worst figure moved 0.173% FS against a tenth of 0.186. At fast_hot the middle inputs' periods scatter by up to 0.7% from one period to the next at CI's step (about 4.5 ns there), and a run at 0.356 V with a 1 ns step holds them within 0.015% (hand run on the extracted cells of run A), so most of that 0.312% is the step, not the circuit. The step was not changed, since the row holds with a wide margin either way. The ngspice runs of the row benches took 6,157 CPU seconds with the long settings and 4,133 with CI's, eight at a time, and the whole of each half 6,309 and 4,281 with signoff's own share.

| Row | Worst before | Worst after | Margin | Tenth | Worst moved | Largest move at one run | Runs |
|---|---|---|---|---|---|---|---|
| function_typical | 499.95 (tt) | 500.17 (tt) | 24.95 | 2.49 | 0.224 | 0.224 | 1 |
| function | 11.837 (fast_hot) | 11.825 (fast_hot) | 1.037 | 0.104 | 0.0123 | 0.0123 | 3 |
| function_mismatch | 11.552 (tt sample 10) | 11.549 (tt sample 10) | 0.7522 | 0.0752 | 0.0035 | 0.0084 | 10 |
| trim | -0.1529 (slow_cold temp=27 vdd=1.62) | -0.1529 (slow_cold temp=27 vdd=1.62) | 0.8471 | 0.0847 | 0 | 0 | 9 |
| trim_mismatch | 0.2302 (tt temp=27 sample 3) | 0.2302 (tt temp=27 sample 3) | 0.7698 | 0.077 | 0 | 0 | 10 |
| trim_population | 0.32174 (tt temp=27 sample 19) | 0.32174 (tt temp=27 sample 19) | 0.6783 | 0.0678 | 0 | 0 | 30 |
| linearity | 0.13905 (slow_cold) | 0.31229 (fast_hot) | 1.861 | 0.186 | 0.173 | 0.205 | 3 |
| power | 24.353 (tt) | 24.345 (tt) | 5.647 | 0.565 | 0.0078 | 0.0078 | 1 |
| supply | 0.54274 (fast_hot) | 0.53873 (fast_hot) | 0.9573 | 0.0957 | 0.00401 | 0.0115 | 3 |
| stability | 68.141 (fast_hot vin=0.6) | 68.141 (fast_hot vin=0.6) | 13.14 | 1.31 | 0 | 0 | 6 |
| startup | 1.2705 (slow_cold vin=0.6) | 1.2703 (slow_cold vin=0.6) | 0.7295 | 0.073 | 0.00019 | 0.00281 | 6 |
| model_agreement | -0.28507 (fast_hot) | -0.2851 (fast_hot) | 1.715 | 0.171 | 3.6e-05 | 3.6e-05 | 3 |
| jitter (stretch) | 0.22128 (fast_hot) | 0.22128 (fast_hot) | -0.1213 | 0.0121 | 0 | 0 | 3 |
| drift (stretch) | 0.3727 (slow_cold) | 0.3727 (slow_cold) | 1.627 | 0.163 | 0 | 0 | 3 |
| trim_extracted | -0.04624 (tt temp=27 vdd=1.98) | -0.04624 (tt temp=27 vdd=1.98) | 0.9538 | 0.0954 | 0 | 0 | 3 |
