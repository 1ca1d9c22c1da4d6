# Design failures

Each failure met while building Gosmet, with its cause and the fix. Figures come from `signoff sim` runs of the named bench, at tt unless another corner is named.

## Bias

- **Cascode gate NC too close to NB.** The first NC diode (W=0.5 L=4 at 0.25 uA) sat only 50 mV above NB, so a cascoded unit sink was in triode with 70 mV on its source (bias bench). In weak inversion the diode's extra current density buys only n Vt ln(ratio), so the diode was made W=0.42 L=16, which puts the cascode source at 0.2 V.

## V-to-I

- **OTA PMOS cascodes on the PC rail.** At fast_hot the diode-side cascode was in triode (144 mV short of saturation, vtoi bench), because VDD - PC is 0.72 V there while the lvt |Vth| is only 0.21 V. The OTA now makes its own cascode gate from an NB copy into a W=0.42 L=8 lvt diode and has no PC pin.
- **OTA loads out of saturation.** The loads were 7 to 30 mV short of saturation with the first cascode gate. The new gate sets their source-drain voltage at about twice their current density, which brought every OTA margin positive.
- **Follower too wide.** With W=4 the output cascode xn_casb kept only 17 mV at fast_hot and 0.05 V in, because the follower gate sat too low. W=2 raises it to 51 mV while slow_cold at 0.6 V keeps 68 mV.
- **Fixed-gate PMOS cascode mirror.** The lvt Vsg is only 0.24 V at 83 nA and fast_hot, so no fixed cascode gate keeps both devices saturated from 83 nA to 1 uA. The mirror and its copies are self-cascoded (the cascode has 16 times the W/L of its device and shares its gate).

## Core

- **Full-scale frequency 11% high at code 64.** With 68 base units the first whole-macro runs gave 557 kHz at 0.6 V (function bench), because the comparator delay (about 20 ns a decision) is half the budget the architecture allowed for. The base array was enlarged to 84 units, computed from the measured delay term (80 ns at 0.6 V, characterize bench) and the VCAP capacitance outside the array (about 7 units).
