# Unit array layout

`layout/src_array.py` draws src_array with gdstk from `design/placement.py`: 16 columns by 17 rows
of sg13_hv_nmos units (W 5.4 um, L 8 um, one device each) inside a ring of dummies, 18 by 19
devices in all, on a pitch of 10.0 um by 14.2 um. Every unit has its gate contacts in a poly head
below the device, its own substrate tap beside its source, and a metal 1 drain strap that climbs
into the channel above its row. Each channel holds one metal 2 track for every drain of that row
(four in an MSB row, spread over the channel, and fifteen in the LSB row). Every track spans the
whole array, so the tracks of every source have the same length. The four tracks of each MSB
source join a metal 3 spine on the right, where the D port is labelled, and the LSB tracks leave
on the right as the L ports. VBN runs on a metal 2 line under every row, and metal 3 straps between
the VSS straps join the lines into a mesh that ends in a metal 3 spine on the left. VSS is a mesh of metal 2 rails over every row and 6 um metal 3 straps over every column,
ended by a 3 um metal 3 bar below and above the array. One thick-oxide marker covers every device.

![Drawn array](../plots/src_array_layout.png)

The picture is drawn by `make layout-plot` from the GDS.

Every figure below was run on 2026-12-23 on the GDS of `make gds`. Figures marked extracted come
from Magic's capacitance-only netlist of that GDS (no wire resistance), with the kit's models.

## Area and ground drop

| figure | value | run |
|---|---|---|
| size | 205.76 um x 277.50 um | `make gds` |
| area, src_array.area_um2 | 57,098 um^2 | `signoff run signoff/src_array.toml` |
| worst VSS difference between any two units | 0.1995 mV (limit 0.6 mV) | `make gds`, geometry |
| current in the mesh | 4.25 mA (271 units at 15.69 uA) | `make gds`, geometry |

The layout script solves the drawn VSS mesh as a resistor network: one node at each crossing of
a rail and a strap, strap segments down to the bars, and bar segments between straps. The sheet
resistances are the RPSQ values of the kit's typical interconnect data (parasitics): 0.088 ohm/sq
for metal 2 and metal 3. Every unit carries its full current, and VSS is taken only at the middle
of each bar, which reads higher than a bar joined at its ends or along its length. The contacts and
vias under each source are the same for every unit, so they add the same drop to each and are left
out. Magic's capacitance-only extraction cannot show this drop.

## DRC, LVS and extraction

`signoff run signoff/src_array.toml` ended `SIGNOFF PASS`.

| check | result | wall time |
|---|---|---|
| drc, the kit's KLayout deck | no violation | 12 s |
| lvs | 342 devices and 33 ports match | 4 s |
| pex | 5126 fF of wiring | 4 s |
| spec (array bench at tt with two samples, placement) | 4 of 4 items passed | 5 s |
| faults (drain_on_next_track) | caught by lvs | 6 s |
| whole run | | 17 s wall, 32 s of CPU |

Density and antenna rules are not run on this cell. `signoff extract signoff/src_array.toml
src_array` alone takes about 5 s.

The extracted wiring capacitance of each drain net (to VSS, VBN and the other drains) is 131 to
168 fF for D0 to D15 and 50 to 74 fF for L0 to L14. This is the whole drain bus from every unit to
the array's ports. VBN carries 2.90 pF of wiring.

## Array bench

`benches/array.sp` holds the extracted array at one operating point. The bias's reference path
(its input resistor, the PMOS diode of the cascode drop and an 80 um reference cascode) takes 251 uA into
D15, so VBN is set by D15 as in the bias. Every other drain is held by a kit cascode of its
steering cell's size with VBC at its gate, and `meas/array.py` builds the 256 code levels from the
30 switched currents in the switching order of the Q2 map.

The mismatch figures come from `make array-corners`, which runs
`signoff sim signoff/src_array.toml array --corner C --samples 2` one corner at a time (extracted).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| dnl_lsb, samples 1 and 2 | 0.0507 / 0.0300 | 0.0439 / 0.0252 | 0.0560 / 0.0337 | 0.0593 / 0.0360 |
| inl_lsb, worst of the two | 0.0406 | 0.0353 | 0.0446 | 0.0473 |
| dnl_lsb without mismatch | 0.000004 | 0.000004 | 0.000004 | 0.000002 |
| full scale without mismatch (mA) | 4.0041 | 4.0024 | 4.0026 | 4.0093 |
| VBN / VBC / DREF without mismatch (V) | 1.281 / 2.075 / 1.103 | 1.372 / 2.253 / 1.199 | 1.326 / 2.191 / 1.131 | 1.198 / 1.908 / 1.016 |

The array_dnl limit is 0.3 LSB. `signoff run` draws the two samples at tt only, so the other
corners' samples rest on `make array-corners`. The rows without mismatch come from
`signoff sim signoff/src_array.toml array --corner C --samples 0`. Their DNL is near zero because
the netlist has no wire resistance and no gradient. One run of the deck takes 0.4 s of ngspice.

## Placement

`benches/placement.py` reads the gate centres from the GDS, compares all 342 with
`design/placement.py` on the drawn pitch to the nanometre, checks that the extracted netlist holds
as many unit devices, and reads the switching order from the Q2 map. Every centre matched.

| figure | value | limit |
|---|---|---|
| gradient_inl_lsb, 2 % linear at the worst of 0 to 180 deg | 0.0136 LSB | below 0.05 |
| gradient_dnl_lsb, the same cases | 0.0137 LSB | |
| bowl INL, drawn placement and Q2 order | 0.0696 LSB | |
| bowl INL, row-ordered placement switched in row order | 0.2331 LSB | |
| bowl_ratio | 0.298 | below 1 |

These are geometry figures from `signoff run signoff/src_array.toml`. They are the same as the
search's own reading of `design/placement.py` in the Q2 order record, because the drawn centres
are exact.

## Layout fault

`tests/faults/drain_on_next_track.patch` moves the drain via of one D14 unit (row 3, column 13)
onto the next track of its channel, which is D2's. LVS fails with D14 at W 81 um and D2 at
W 91.8 um against 86.4 um each. On a patched copy, the array bench without mismatch read
dnl_lsb 0.9996 at tt, ss_hot and ss_cold and 0.9997 at ff_cold, at code 80.

## Not run

Wire resistance was not extracted, so no bench sees the ground drop, which rests on the layout
script's solution. The whole-DAC benches have not yet been run with the extracted array.
