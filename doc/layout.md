# Comparator array layout

The comparator array is the one drawn block of Gunsol. `layout/gunsol_comparator_array.tcl` draws one
comparator unit with the kit's device generators and explicit wires, places it seventeen times in a
row (dummy, comparators 1 to 15, dummy) and adds the CLKC tree, the dummy ties, the supply straps and
the port labels. `make layout` runs it in Magic and writes `build/layout/gunsol_comparator_array.gds`,
and `make layout-png` redraws the picture below from that GDS.

![The drawn array, frontend side at the bottom](comparator_array.png)

## Floorplan

A unit is 11.6 um wide and 23.0 um tall, and the units abut at an 11.6 um pitch, so their rails run
unbroken along the row. The CLKC tree takes a 5.2 um channel below the units, and the whole array is
199.6 um by 28.2 um (5629 um2, `signoff run signoff/gunsol_array.toml`).

Inside a unit the transistors sit in seven rows between four tapped rails, and every row is mirrored
about the unit's centre line. From the frontend edge upwards:

| Row | Devices | Rail |
|---|---|---|
| 1 | input pair M2, M3 and tail M1, gates facing the inputs | VSSA, y 3.0 to 3.5 um |
| 2 | second-stage inputs M9, M10, latch NMOS M13, M14, clock inverter M7 | |
| 3 | reset switches M4, M5, latch PMOS M11, M12, second tail M8, clock inverter M6 | VDDA, y 10.9 to 11.4 um |
| 4 | SR latch PMOS M15, M16, M19, M20 | |
| 5 | SR latch NMOS M17, M18, M21, M22 | VSSA, y 16.275 to 16.775 um |
| 6 | level shifter NMOS M23, M24, buffer M28 | VSSD, y 16.975 to 17.375 um (no tap) |
| 7 | level shifter PMOS M25, M26, buffer M27 | VDDD, y 21.82 to 22.32 um |

Rows 3 and 4 share one n-well on VDDA and row 7 has its own on VDDD. Facing rows put their gate
contacts in the channel between them, so gates on the same net (M13 and M11, M7 and M6, the SR latch
pairs, M28 and M27) are joined by a short metal 1 bar. The 6 um second tail M8 is drawn as two 3 um
halves, one each side of the centre line, which LVS merges.

Every other net is a metal 2 stub from each terminal into a vertical metal 3 spine. The left half
carries DP, OUTP, QB and SH and the right half their partners. CLKC has its spine on the centre line
and CLKB one spine each side of it, with M7's drain on the left and M6's on the right, so that DP and
DN see the same clock coupling. OUTP and OUTN each cross once to the far half's gates, at 6.68 um and
5.6 um, which is the one place where the halves differ.

Only VSSA taps the substrate. Two grounds that both tap it would be one net in extraction, so the
bodies of the VDDD-domain NMOS (M23, M24, M28) are on VSSA in the schematic and VSSD reaches their
sources alone. VSSA and VSSD then stay two nets, and the encoder's ground current does not flow
through the array's substrate taps.

## Ports

| Port | Layer | Place |
|---|---|---|
| CP1 to CP15 | metal 3 | bottom edge, 1.6 um left of each comparator's centre |
| CN1 to CN15 | metal 3 | bottom edge, 1.6 um right of each comparator's centre |
| CLKC | metal 3 | bottom edge, between comparators 8 and 9 |
| T1 to T15 | metal 3 | top edge, at each comparator's centre |
| VSSA, VDDA, VSSD, VDDD | metal 1 | their rails at the left end |

The two VSSA rails are joined by a metal 2 strap beyond each end of the row. The dummies' inputs and
CLKC are tied to the lower VSSA rail, and their T outputs are left open.

## CLKC tree

CLKC enters at one point and reaches every comparator over the same route. The tree has sixteen
leaves at units 1 to 16 and four levels of metal 4 (0.4 um wide, at y = -1.2, -2.2, -3.2 and -4.2 um)
joined by 1 um metal 3 drops. From the root, between comparators 8 and 9, each path runs 4, 2, 1 and
0.5 pitches along the four levels, then 1.5 um of metal 3 up into the unit's own CLKC spine. The
sixteenth leaf ends over the right-hand dummy without a via, so that branch has the same wire as the
others but no gate load.

## Extracted capacitances

From `signoff extract signoff/gunsol_array.toml gunsol_comparator_array` (capacitance only):

| Net | Wiring capacitance |
|---|---|
| CLKC, whole array | 107 fF, of which the tree below the units is 25 fF |
| T, each | 1.4 fF |
| CP8, CN8 | 1.1 fF |
| DP, DN | 3.4 fF each |
| OUTP, OUTN | 7.6 fF, 7.4 fF |
| Q, QB | 4.9 fF, 4.4 fF |

The tree's share comes from a Magic extraction of the region below the units alone. CLKC draws
214 fF in all on a rising edge at tt, gates included, measured by integrating the source current of
a ramp into the extracted array, which is 12.6 fF for each comparator once the tree is taken off.

## Skew between comparators

A capacitance-only extraction keeps CLKC one node, so we work the skew out by hand with Elmore
delays from the root. The kit gives 0.047 Ohm/sq for metal 3 and metal 4 and 3.41 Ohm a via3. Along
one path:

| Segment | Length | R | Wire C |
|---|---|---|---|
| level 1, metal 4 | 46.4 um | 5.45 Ohm | 2.87 fF |
| level 2 | 23.2 um | 2.73 Ohm | 1.44 fF |
| level 3 | 11.6 um | 1.36 Ohm | 0.72 fF |
| level 4 | 5.8 um | 0.68 Ohm | 0.36 fF |
| drop between levels (two via3, 1 um metal 3) | | 6.98 Ohm | 0.06 fF |
| leaf (one via3, 1.5 um metal 3) | | 3.65 Ohm | 0.09 fF |

The wire capacitance is the tree's 25.3 fF spread over its 409 um, 0.062 fF/um, and each leaf
carries 12.6 fF. Every path has the same resistance, so the skew comes only from the missing
sixteenth load: the right half of the tree carries seven comparators, its right quarter three and
the last pair one. The Elmore delay from the root is 2.19 ps to comparators 1 to 8, 2.03 ps to
comparator 9 and 1.80 ps to comparator 15, a skew of 0.38 ps against the 10 ps budget. The route
inside each unit is identical in every unit and adds nothing to the skew, and the buffer's own
resistance is common to all paths.

## Results

The array's own testbench (`benches/array_comparator.sp`) drives CLKC from a source with the edge
that gunsol_clkgen gives at each corner, puts comparators 8 and 1 at 5 mV after an opposite decision
and the others at 25 mV, and loads every T with a sky130_fd_sc_hd__dfxtp_1. Figures are from
`signoff run signoff/gunsol_array.toml`, extracted:

| Corner | CLKC edge (20-80%) | Comparator 8 | Comparator 1 | resolve_ns |
|---|---|---|---|---|
| tt | 46 ps | 1.138 ns | 1.122 ns | 1.138 ns |
| ss_cold | 64 ps | 1.776 ns | 1.746 ns | 1.776 ns |
| ff_hot | 42 ps | 0.878 ns | 0.869 ns | 0.878 ns |

The converter's comparator bench, with gunsol_clkgen (schematic) driving the extracted array, from
`signoff sim signoff/gunsol.toml comparator --corner CORNER`:

| Corner | resolve_ns | t_late_ns | t_early_ns | clk_to_clkc_ps | clkc_edge_ps |
|---|---|---|---|---|---|
| tt | 1.137 | 1.217 | 0.821 | 134 | 46.4 |
| ss_cold | 1.774 | 1.884 | 1.277 | 186 | 64.8 |
| ff_hot | 0.877 | 0.945 | 0.648 | 111 | 41.5 |
| ff_hot, -40 C, VDDD 1.62 V | 0.862 | 0.926 | 0.586 | 98 | 36.0 |

The wiring makes the comparator much slower than its schematic. At ss_cold the schematic resolved in
1.09 ns with the old hand wire estimates, and the extracted array takes 1.78 ns against the 2.0 ns
limit. At tt the schematic without wire estimates takes 0.674 ns and the extracted array 1.137 ns.
Most of the difference is the 3.4 fF on DP and DN and the 7.5 fF on the latch outputs.

The planted fault `tests/faults/array_clkc_leaf_missing.patch` stops the tree's leaf loop one short,
so comparator 15 is never clocked, and LVS catches it.
