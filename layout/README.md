# Reservoir layout

The reservoir core, subcircuit `reservoir` of circuit/reservoir.sp, is drawn by `layout/reservoir.py` with gdstk.
`make layout` writes build/layout/reservoir.gds, and `make doc/reservoir_layout.png` draws the picture below from
it. The block has a configuration of its own, signoff/reservoir.toml, which runs the kit's KLayout deck and Magic's
full rules, LVS against the schematic, a capacitance-only extraction and the hand-over bench on the extracted
netlist at the four corners. The converter's configuration simulates the same extracted netlist in every bench
that holds the reservoir.

`make extract` runs the kit's Magic extraction (`signoff extract`) and then `tools/merge_devices.py`, which
writes build/extracted/reservoir_merged.spice: the same netlist with the parallel fingers of each transistor and
the units of each bank bit between the same plates merged into one instance with m and mult set to their count,
and the fingers' diffusion areas and perimeters summed and shared evenly over them. All wiring capacitors stay.
Both configurations name that file as the extracted netlist (`extracted`), and the sign-off tool checks it against
the schematic. Magic writes each of the 1470 fingers and units as an instance of its own, and each instance of a
kit device expands into the device's whole set of model bins; the merged netlist holds 282 instances, and a
whole-converter test-mode run of five conversions at tt took 133 CPU-seconds on it against 207 on Magic's, with
the reservoir voltages within 0.055 mV of each other.

The test follower is not part of this layout. It is a cell of its own (circuit/test_follower.sp) whose follower
needs an isolated p-well in deep n-well, and it stays schematic in the converter's benches.

![reservoir core](../doc/reservoir_layout.png)

## Floorplan

C_ref fills the top of the block: 40 plates of 19.85 um in eight columns and five rows on one met3 bottom plate,
which is vss. Each top plate is met by one row of via3 along its middle, under a met4 line that runs along the
plate row, and two met4 risers join the rows and come down to the vres rail of the vref switch. The plates are not
covered in met4 because Magic takes met4 over a top plate as coupling to the bottom plate, which added 1.2 pF to
vres when they were.

Under C_ref lie, from left to right, the C_aux bank, the C_reset bank, and the vref switch (80 fingers of 5 um)
with its injection dummy (52 fingers) in one n-well on vref, over their three driver stages. A channel of met3 bit
buses runs under the banks. Below it the switch row holds the join pfet and the stacked ground pair of every bit,
between a vdd rail at the bottom and a vss rail at the top, with the vres rail along the pfets. The control of
each bit (a tap, an inv_1, two nor2_1 and two inv_1 from the kit) and the inv_2 of ref_on sit in one row of kit
cells at the bottom, and a channel of met2 tracks carries gate and grounded up to the switches. The control inputs
leave at the bottom edge.

## Banks

Every bank unit is the 1 um MIM unit on a 1.84 um pitch, on the same bottom plate as C_ref. A ring of dummy units
surrounds each bank, and every unit that belongs to no bit is a dummy with its top plate tied to vss. The joined
units of a column are counted from the bottom. A met4 strip over their middles joins them, so that every unit of
a bit carries the same wiring, and drops to the channel through the gap beside the bottom dummy. Bits of two
columns or more are mirrored about the centre column, and each full column spans the height of the bank. Bits of
eight units or fewer take one partial column each. A dummy column stands wherever two full columns of different
bits would meet, because the extraction couples such neighbours by 1.4 fF.

| Bank | Columns, left to right (units joined, where fewer than 16) |
|---|---|
| C_aux | 8 aux8, aux1 (2), 4 aux7, aux3 (8), 2 aux6, dummy, aux5, dummy, aux4, dummy, aux5, dummy, 2 aux6, aux2 (4), 4 aux7, aux0 (1), 8 aux8 |
| C_reset | rst1 (2), rst5, rst3 (8), rst4, rst2 (4), rst5, rst0 (1) |

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd, vss | met1 | left end of the switch row's rails |
| vres | met1 | left end of the switch row's vres rail |
| vref | met1 | tap rail of the n-well of the vref switch |
| ref_on, aux0 to aux8, rst0 to rst5 | met3 | bottom edge |

## Results

Every figure comes from `signoff run signoff/reservoir.toml` on the layout as drawn here, unless its row says
otherwise.

| Figure | Value |
|---|---|
| DRC, kit KLayout deck and Magic full rules | no violation |
| LVS | match, 283 devices and 20 ports |
| Area | 26,634 um2 (166 um by 160 um) |
| Extracted wiring, whole block | 933 fF |
| Extracted wiring on vres and vref | 330 fF and 145 fF (the schematic estimated 150 fF and 100 fF) |

The hand-over bench drops vres by about 30 mV with C_aux code 320 joined and measures the residue of vres against
the vref pin at the end of the hand-over cycle.

| Hand-over bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Residue, extracted (mV) | 0.0056 | 0.0265 | 0.0148 | 0.0011 |
| Residue, schematic with the estimated wire loads (mV) | 0.0048 | 0.0224 | 0.0126 | 0.0010 |
| Drop before the hand-over, extracted (mV) | 34.4 | 38.6 | 38.7 | 30.6 |
| Drop before the hand-over, schematic (mV) | 30.5 | 35.2 | 35.2 | 26.1 |

The schematic row comes from `signoff sim` of the same bench on circuit/reservoir.sp with its two estimated wire
loads (150 fF on vres, 100 fF on vref) put back. The extracted drop is larger because the wiring of the banks
scales with their units and makes code 320 draw more charge.

The wiring on the switched plate of each bank bit (fF, extracted) grows by about 0.35 fF a unit, with about 2 fF
on every bit that does not scale with it.

| Bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| C_aux | 2.40 | 2.81 | 3.72 | 5.39 | 8.57 | 17.3 | 29.4 | 52.3 | 94.6 |
| C_reset | 2.44 | 2.83 | 3.71 | 5.47 | 9.90 | 17.6 | | | |

The part that does not scale makes the banks less than binary, so a table filled from a single unit weight would
be off by up to about 0.2 LSB of V(vres) over the 16 coarse codes (an estimate from the extracted capacitances).
`make tables` therefore fills both tables on the extracted netlist with the weight of every bank bit measured in
whole-converter runs at tt.
