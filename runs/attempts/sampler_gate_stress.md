# sampler_gate_stress

Row of the project's configuration: the largest voltage between two terminals of any device of the bootstrapped
switch, both sides, over a full-scale sine and full-scale steps, at most the kit's 1.8 V rating, at every corner.
The sampler bench takes every gate-source, gate-drain and drain-source pair of every bootstrap device.

## Attempt 1

The bootstrap as first drawn: a 265 fF boost capacitor charged to vdd in hold, the gate raised by a 2 um pfet in
about 0.4 ns. On the crossed corners' first bench, which took seven pairs of the positive side, the largest
voltage was 2.04 V at ff_hot and up to 2.17 V at 1.9 V (runs/crossings/results.md). On the bench that takes every
pair it is 2.294 V at tt, 2.195 V at ss_cold, 2.172 V at ss_hot and 2.391 V at ff_hot (signoff sim sampler at each
corner, schematic). The peaks fall on the track edges: the gate rose faster than the floating bottom plate could
follow and pulled it and pgate 0.45 V below ground, and the channel charge of xmoff and xmrelease kicked the idle
gate and pgate past the rails.

## Attempt 2

The gate rises in 1 to 2 ns (xmtop 0.5 um), the bottom plate is held to ground until xminput conducts (delayed
release of xmground), dummies take up the channel charge of xmoff and xmrelease, a unit MIM plate steadies pgate,
xmshield is a 12 um low-threshold device, and the boost capacitor is 345 fF so that the gate stays about 1.6 V
over the input. The largest voltage is 1.867 V at tt, 1.783 V at ss_cold, 1.768 V at ss_hot and 1.983 V at ff_hot
(CI run of commit b8f97ee, schematic), 0.059 to 0.086 V above the supply at every corner and crossing; THD stays at
-83 dBc or better at the locked corners.

Analysis: while the switch holds, its gate is at ground and several pairs (the gate against vdd, xmcharge and
xmrelease from gate to source) carry the whole supply. At ff_hot the supply is 1.9 V, so no bootstrap that holds
its gate at ground meets 1.8 V there; at tt the row has no margin left for any edge. What remains to try is a
hold level of the gate above ground, or cascoded pairs, for the tt miss.

## Attempt 3

The largest pairs of attempt 2 at tt were traced node by node on the stress run of the sampler bench (ngspice on
copies of the sampler with the bench's step sequence, schematic, tt). The control nodes pass the rails at their
own edges: trki reaches 1.867 V at the end of track and -0.054 V at its start, trkb 1.850 V, trkbl 1.837 V, and
the bottom plate and pgate fall to -0.076 V and -0.066 V while xmground and xmstart hand them over. A rail-driven
inverter output always passes its rail briefly, because the input edge couples through the Miller capacitance
before the opposite device conducts. Slower or weaker drivers, a wider ground switch, a larger pgate plate and
loads on the control nodes were tried on the same run.

| Variant (tt) | Largest voltage (V) | Pair |
|---|---|---|
| as attempt 2 | 1.866 | trki to bottom (xmstart), end of track |
| xmground 6 um | 1.866 | trki to bottom |
| xpgate 3 units | 1.866 | trki to bottom |
| xtrki inv_1 | 1.898 | pgate to vdd (xmrelease), start of track |
| xtrkb and xtrki inv_1 | 1.881 | pgate to vdd |
| xtrkb and xtrki inv_1, xmground 6 um | 1.878 | pgate to vdd |
| xpgate 3 units, xmground 6 um, 15 fF on trki | 1.881 | pgate to vdd |
| 20 fF on trkb, trki and trkbl | 1.909 | pgate to vdd |

A driver change that lowers one pair's peak moves the timing between xmstart, xmrelease and their dummy, and pgate
then passes vdd by more. No variant came below attempt 2, which stays in the circuit.

Analysis: xmoff (gate trkb, source ground), xmrelease (gate trki, source vdd), xmcharge (gate at the held gate,
source vdd) and xmshield (gate vdd, drain on the held gate) carry the whole supply while the switch holds, so
the row's 1.8 V leaves no margin at tt for the overshoot that any rail-driven edge gives, and at ff_hot the
supply itself is 1.9 V. Meeting it would need control levels of less than the full supply on these devices, which
the kit's standard cells do not give. The row stays open with its best figures, 1.867 V at tt and 1.983 V at
ff_hot (met at ss_cold 1.783 V and ss_hot 1.768 V), from the CI run of commit b8f97ee.
