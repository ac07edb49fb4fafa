# test_park_droop

Row of the project's configuration: the droop of the parked reservoir over the 4096-cycle test park, at most
0.234 mV, at every corner (test_read bench).

## Attempt 1

With the extracted reservoir in place of the schematic, vres rises during the park with C_aux joined.

| Run (test_read bench, ff_hot) | Droop (mV), no C_aux / C_aux 256 / C_aux 511 |
|---|---|
| schematic reservoir (signoff sim --schematic) | 0.02 / 0.04 / 0.04 |
| extracted reservoir (signoff sim) | 0.02 / 0.49 / 0.70 |
| extracted, the lumped vres junction given one finger's area and perimeter | 0.03 / 0.05 / 0.02 |

The extraction gives the whole diffusion of vres, 134 um2 and 1029 um of perimeter with the gate edges of the
vref switch and its dummy, to one finger of the dummy, whose body is the n-well on vref. The device model takes
all but 5 um of that perimeter as field sidewall, whose leakage from the n-well at 85 C charges vres up. The
third run edits that one line of the netlist that the sign-off tool simulated and runs it again with ngspice.
The crossed corners (runs/crossings/results.md) show the same rise at every 85 C corner (0.62 to 0.74 mV) and
none at -20 C.

## Attempt 2

The configurations now simulate the extracted netlist with parallel fingers merged (`make extract`), which
shares the lumped diffusion of the dummy evenly over its 52 fingers: 2.59 um2 and 19.8 um of perimeter each,
of which the model still takes 14.8 um a finger as field sidewall against about 1 um drawn.

| Run (test_read bench, ff_hot) | Droop (mV) |
|---|---|
| extracted reservoir, fingers merged (signoff sim test_read --corner ff_hot) | 0.533 |

The rise is smaller but still the perimeter artefact of attempt 1; the row stays open with a 'tool:' reason and
the schematic bench stands in.
