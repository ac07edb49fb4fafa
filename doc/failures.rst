Design failures
===============

Each failure met during design is kept here with its cause and its fix.

Follow halves never grounded
----------------------------

The first run of cdac_main alone (tt, ideal top-plate switches) sampled a 0.2 V differential input as 0.200 V
at the top plates instead of 0.176 V, so the four following halves a side were not taking the input out of the
sampled charge. The ground gate of the follow cell was a node named ``gnd``, which ngspice treats as the global
ground, so the ground switch never closed. The node was renamed and the sampled value became 0.1757 V, the
0.2 V (C_T - 64 C_u) / C_T that the array gives.

Converter too slow to simulate
------------------------------

The first converter, with a NAND/NOR break-before-make core of 12 transistors behind every pair of half
capacitors, had about 1,330 MOSFETs. With behavioural stand-ins for the comparators and the sampler, 40 clock
cycles took 165 s of CPU at tt (70 s of that in netlist expansion), which put the reservoir bench's 24 runs far
beyond the CI budget of 240 CPU-minutes. Each switch pair is now an inverter from its rail (vres or vref, about
1.17 V) behind two kit inverters. With the pfet body on vdd, the pfet conducts only for gate voltages below
about 0.42 V and the nfet only above about 0.45 V at tt, so the pair breaks before it makes without a core. The
same 40 cycles then took 43 s.
