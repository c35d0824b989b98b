# Layout

Every analog block of Gunsol is drawn: the comparator array, the frontend below it, and the three
support blocks (bias, PD level shifter and clock generator) that will stand in a column at the left
end of the macro. Each is a short Magic Tcl script in `layout/` that sources the shared drawing
primitives of `layout/draw.tcl` (painting, via stacks, the net-aware spacing check, the kit's
generated devices and port labels), places the kit's devices and draws every wire explicitly.
`make layout` runs the scripts and writes `build/layout/gunsol_*.gds`, and `make layout-png`
redraws the pictures below from them. The macro that assembles them is not drawn yet.

## Comparator array

`layout/gunsol_comparator_array.tcl` places the comparator unit seventeen times in a row (dummy,
comparators 1 to 15, dummy) and adds the CLKC tree, the dummy ties and the supply straps.

![The drawn array, frontend side at the bottom](comparator_array.png)

### Floorplan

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

### Ports

| Port | Layer | Place |
|---|---|---|
| CP1 to CP15 | metal 3 | bottom edge, 1.6 um left of each comparator's centre |
| CN1 to CN15 | metal 3 | bottom edge, 1.6 um right of each comparator's centre |
| CLKC | metal 3 | bottom edge, between comparators 8 and 9 |
| T1 to T15 | metal 3 | top edge, at each comparator's centre |
| VSSA, VDDA, VSSD, VDDD | metal 4 | their straps at the left end (see Supply straps) |

The two VSSA rails are joined by a metal 2 strap beyond each end of the row. The dummies' inputs and
CLKC are tied to the lower VSSA rail, and their T outputs are left open.

### CLKC tree

CLKC enters at one point and reaches every comparator over the same route. The tree has sixteen
leaves at units 1 to 16 and four levels of metal 4 (0.4 um wide, at y = -1.2, -2.2, -3.2 and -4.2 um)
joined by 1 um metal 3 drops. From the root, between comparators 8 and 9, each path runs 4, 2, 1 and
0.5 pitches along the four levels, then 1.5 um of metal 3 up into the unit's own CLKC spine. The
sixteenth leaf ends over the right-hand dummy without a via, so that branch has the same wire as the
others but no gate load.

### Extracted capacitances

From `signoff extract signoff/gunsol_array.toml gunsol_comparator_array` (capacitance only):

| Net | Wiring capacitance |
|---|---|
| CLKC, whole array | 116 fF, of which the tree below the units is 25 fF |
| T, each | 1.7 fF |
| CP8, CN8 | 1.3 fF |
| DP, DN | 3.8 fF each |
| OUTP, OUTN | 7.9 fF, 7.7 fF |
| Q, QB | 5.2 fF, 4.7 fF |

The supply straps add 0.3 to 0.4 fF to each of these nodes and 0.5 fF to each comparator's CLKC.
The tree's share comes from a Magic extraction of the region below the units alone. Before the
straps, CLKC drew 214 fF in all on a rising edge at tt, gates included, measured by integrating the
source current of a ramp into the extracted array, which is 12.6 fF for each comparator once the
tree is taken off.

### Skew between comparators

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

### Results

The array's own testbench (`benches/array_comparator.sp`) drives CLKC from a source with the edge
that gunsol_clkgen gives at each corner, puts comparators 8 and 1 at 5 mV after an opposite decision
and the others at 25 mV, and loads every T with a sky130_fd_sc_hd__dfxtp_1. Figures are from
`signoff run signoff/gunsol_array.toml`, extracted:

| Corner | CLKC edge (20-80%) | Comparator 8 | Comparator 1 | resolve_ns |
|---|---|---|---|---|
| tt | 46 ps | 1.180 ns | 1.163 ns | 1.180 ns |
| ss_cold | 64 ps | 1.840 ns | 1.809 ns | 1.840 ns |
| ff_hot | 42 ps | 0.910 ns | 0.901 ns | 0.910 ns |

Without the supply straps the same bench gave 1.138, 1.776 and 0.878 ns. The converter's comparator
bench, with gunsol_clkgen (schematic) driving the extracted array before the straps, from
`signoff sim signoff/gunsol.toml comparator --corner CORNER`:

| Corner | resolve_ns | t_late_ns | t_early_ns | clk_to_clkc_ps | clkc_edge_ps |
|---|---|---|---|---|---|
| tt | 1.137 | 1.217 | 0.821 | 134 | 46.4 |
| ss_cold | 1.774 | 1.884 | 1.277 | 186 | 64.8 |
| ff_hot | 0.877 | 0.945 | 0.648 | 111 | 41.5 |
| ff_hot, -40 C, VDDD 1.62 V | 0.862 | 0.926 | 0.586 | 98 | 36.0 |
| ss_cold, with the straps | 1.839 | 1.949 | 1.310 | 188 | 67.2 |

The wiring makes the comparator much slower than its schematic. At ss_cold the schematic resolved in
1.09 ns with the old hand wire estimates, and the extracted array takes 1.78 ns against the 2.0 ns
limit. At tt the schematic without wire estimates takes 0.674 ns and the extracted array 1.137 ns.
Most of the difference is the 3.4 fF on DP and DN and the 7.5 fF on the latch outputs.

The planted fault `tests/faults/array_clkc_leaf_missing.patch` stops the tree's leaf loop one short,
so comparator 15 is never clocked, and LVS catches it. Its build is `make drawn`, which draws the
blocks without the merged netlist that needs LVS to pass.

## Frontend

`layout/gunsol_frontend.tcl` draws gunsol_frontend as one cell. One preamplifier unit is placed eleven
times at 23.2 um, twice the comparator pitch, and the ladder, its taps, the interpolation network and
the output runs are drawn at the top level. The cell is 255.2 um by 66.3 um (16924 um2).

![The drawn frontend with the array abutted above it](frontend.png)

### Floorplan

Preamplifier k is centred at x = 23.2 (k - 1) um. The frontend and the array share their x origin,
and the frontend's top edge (y = 37.0 um) abuts the array's bottom edge (y = -5.2 um in the array's
own coordinates), so the array's origin sits at (0, 42.2) um in the frontend's. Preamplifier k's
outputs then sit under comparator 2k - 2 and each interpolation midpoint under an odd comparator.
Preamplifiers 1 and 9 lie under the array's end dummies, and 0 and 10 beyond them.

From the bottom edge upwards:

| y (um) | Contents |
|---|---|
| -29.25 to -16.3 | ladder switch, 48 fingers of W=10 L=0.15, in its own n-well |
| -21.4 to -18.6 | ladder row |
| -15.0 to -1.0 | tap channel, metal 2 tracks and metal 3 jogs |
| 0.25 to 2.25 | NBIAS, INP and INN buses on metal 2, 0.5 um wide, along the whole row |
| 2.7 to 3.2 | VSSA rail, tapped |
| 3.6 to 5.6 | tails M5 and M6 |
| 7.2 to 13.2 | input pair A (M1, M2) |
| 14.7 to 20.7 | input pair B (M3, M4) |
| 21.3, 22.0 | interpolation tracks on metal 2, P side and N side |
| 22.6 to 35.1 | resistor row: loads, their dummies and the interpolation resistors, all upright |
| 35.6 to 36.4 | VDDA rail |

### Matching

Each input pair is one row of 18 fingers (W=6, L=0.5) at a 0.79 um pitch: a dummy finger, eight
groups of two fingers in the order ABBAABBA, and a dummy finger. The two fingers of a group share
their drain, the odd strips are the tail, and the row is its own common centroid about the unit's
centre line. Row A holds M1 (INP) at the A places and M2 (RP) at the B places, row B holds M4 (INN)
at the A places and M3 (RN) at the B places, and both rows are centred on the same line. OUTP thus
collects the drains of the B places of row A and the A places of row B, and OUTN the others. A dummy
finger has its gate and both diffusions on the tail, and LVS drops it.

The two loads stand side by side at -1.6 and +1.6 um between dummy resistors at -4.8 and +4.8 um,
which are shorted onto VDDA by metal 1 along their bodies. The tails M5 and M6 are two 2 um fingers
each, at -3.2 and +3.2 um.

The ladder is one row of thirteen identical res_high_po_2p85 segments (L=3.12) laid end to end at a
7.8 um pitch, the outer two being dummies shorted onto r0 and r10. Tap r5 lies at x = 92.8 um, under
the centre of preamplifier 5. Tap k feeds RP of preamplifier k (entry at -6.3 um from its centre) and
RN of preamplifier 10 - k (entry at +6.3 um), and those two entries are symmetric about x = 92.8 um.
Each tap therefore runs on its own metal 2 line to x = 92.8 um, jogs up on metal 3 to its own track
and splits there, so both branches are exactly as long. For example, r3 leaves its joint at
x = 77.2 um, and its track runs 52.7 um each way from the jog to preamplifier 3's RP at x = 40.1 um
and preamplifier 7's RN at x = 145.5 um. The ladder switch sits right of the ladder with its n-well
and n-tap on REFP.

The interpolation resistors stand in the resistor row, the P pair of midpoint j at +9.15 and
+10.85 um from preamplifier j's centre and the N pair 3.2 um further right. Their lower heads reach
the P or N track, and their upper heads are joined and carried up on metal 3 to the array.

### Reference path

The ladder's 100 uA flows from the REFP pin through the switch to r10, and from the REFN joint (the
joint between segment 1 and r0's sense segment) to the REFN pin. A capacitance-only extraction leaves the metal of that path out, and every ohm of
it narrows the span. The switch's source and drain strips therefore each carry a column of via1
along the half of the finger nearer their band, 14 cuts a strip, into a 4.63 um wide band of
metal 2 under metal 3, joined by a via2 array (60 by 11 cuts). The source band lies below the
switch's centre line and the drain band above it, and the drain band runs left over the r10 joint
and the r10 dummy's metal 1 strap, where a via1 array lands on them. Both pins are 3 um wide metal 3
on the frontend's bottom edge, so that the macro's REFP and REFN routes can meet them at full
width.

We work the path's resistance from the kit's sheet and cut resistances (metal 1 and 2 0.125,
metal 3 0.047 Ohm/sq, via1 4.5 and via2 3.41 Ohm a cut). Metal 2 and metal 3 in parallel give
0.034 Ohm/sq. A band that hands its current out evenly to the strips counts a third of its end to
end resistance.

| Piece | Resistance |
|---|---|
| REFP pin to the source band, metal 3, 2.4 um long and 3 um wide | 0.04 Ohm |
| source band along the 25 source strips, 23.0 um of 4.63 um | 0.06 Ohm |
| via1 columns, 350 cuts on the sources and 336 on the drains | 0.03 Ohm |
| via2 arrays between the band layers | 0.01 Ohm |
| metal 1 of the strips along the fingers, both sides | 0.02 Ohm |
| drain band along the 24 drain strips, 22.1 um of 4.63 um | 0.05 Ohm |
| drain band from the first drain strip to the via1 array, 2.9 um | 0.02 Ohm |
| via1 over the r10 joint pad alone (30 cuts; the array has 125) | 0.15 Ohm |
| metal 1 joint pad into the head of r10's segment | 0.06 Ohm |
| REFP pin to the r10 joint | 0.44 Ohm |
| REFN pin to its joint, metal 3, 8.4 um long and 3 um wide | 0.13 Ohm |
| via2 (16 cuts) and via1 (25 cuts) arrays at the REFN joint | 0.39 Ohm |
| metal 1 joint pad into the heads of its two segments | 0.06 Ohm |
| REFN pin to its joint | 0.58 Ohm |

Before these bands the switch's sources and drains each met a 0.32 um metal 2 bus through one via1
a strip, and the drain bus ran 11.5 um further to r10, about 11 Ohm in all (worked the same way).
The macro's own REFP and REFN routes are planned at least 3 um wide with via arrays, which we count
as 0.5 Ohm each (20 um of 3 um metal 3 and 16 vias). The frontend bench therefore places 0.94 Ohm in
series with REFP and 1.08 Ohm with REFN, after the reference's 10 Ohm and 10 pF, so that row
frontend_span includes this metal. At ff_hot, where the span is lowest, it read 0.99316 against 0.99 (`signoff sim signoff/gunsol.toml frontend --corner
ff_hot`, extracted frontend), where the same bench without the metal had read 0.99394.

### Ports

| Port | Layer | Place |
|---|---|---|
| CP2k-2, CN2k-2 (k = 2 to 8) | metal 3 | top edge, x = 23.2 (k - 1) -+ 1.6 um |
| CP2j-1, CN2j-1 (j = 1 to 8) | metal 3 | top edge, x = 23.2 (j - 1) + 10.0 and + 13.2 um |
| INP, INN, NBIAS | metal 2 | left edge, on their buses |
| VDDA, VSSA | metal 4 | left edge, on their straps |
| REFN | metal 3, 3 um wide | bottom edge (y = -29.25 um), x = 52.3 to 55.3 um, under its ladder joint |
| REFP | metal 3, 3 um wide | bottom edge, x = 141.5 to 144.5 um, under the switch's source band |
| PDA | metal 1 | right end of the switch's gate bars, x = 165.2 um |

Every output thus lies exactly at the x of the array input it drives (11.6 k -+ 1.6 um for comparator
k), and the two blocks join with straight metal 3 runs.

### Results

`signoff run signoff/gunsol_frontend.toml` finds the frontend DRC clean, matches it in LVS
(140 devices and 38 ports) and runs the row frontend_alone_thresholds on the extracted frontend:
the largest error of the fifteen crossings against -0.35 + 0.05 (k - 1) V in a DC sweep. The bench
(`benches/frontend_alone.sp`) feeds the reference through 10 Ohm with 10 pF and the inputs through
100 Ohm, holds PDA low and sets NBIAS with 37.5 uA into a diode of the size of gunsol_bias's NBIAS
device (nfet_01v8, W=2, L=0.5).

| Corner | thr_error_mv (limit 10) |
|---|---|
| tt | 5.52 |
| ss_cold | 5.16 |
| ff_hot | 6.12 |

The planted fault `tests/faults/frontend_taps_swapped.patch` exchanges r3 and r7 in the ladder's
node list, so preamplifiers 3 and 7 take their references from each other's taps, and LVS catches it.
It is built with `make drawn` too. The two ladder faults of signoff/gunsol.toml patch the ladder's
schematic and the layout alike, so LVS passes and the converter's rows must catch them.

The converter's benches simulate the extracted frontend, which is a listed cell of
`signoff/gunsol.toml`. From `signoff sim signoff/gunsol.toml BENCH --corner CORNER -j 1`, against
the schematic frontend with its hand wire estimates:

| Figure | Schematic, tt | Extracted, tt | Extracted, ss_cold |
|---|---|---|---|
| codes.code_errors | 0 | 0 | |
| codes.span | 0.99368 | 0.99387 | |
| frontend.thr_error_mv | 5.60 | 5.53 | 5.01 |
| frontend.gain_db | 9.03 | 9.12 | 8.28 |
| frontend.bw_mhz | 628 | 492 | 470 |
| frontend.headroom_mv (VCM 1.05 V) | 44.5 | 49.0 | 66.1 |
| frontend.span | 0.99368 | 0.99387 | 0.99394 |
| frontend.idd_ua_pd | 0.40 | 0.50 | 0.42 |

The headroom row is set at ss_cold, where it holds. The model bench at tt
(`signoff sim signoff/gunsol.toml model --corner tt`) runs its block runs on the extracted frontend
and gives gain_db 9.12, bw_mhz 485, threshold_error_mv 5.53 and sndr_db 25.9.

The bandwidth falls by a fifth, because each preamplifier output now carries its drain buses, its
spine, the interpolation tracks and the run to the array. The extracted frontend also simulates each
finger as its own device, 585 devices in all against 140 in the schematic, and the CPU time of the
codes bench at tt went from 189 s to 396 s and that of the frontend bench (both of its runs) from
194 s to 481 s. The frontend bench's power-down transient now keeps the 100 ps maximum step, which
is part of the latter.

The converter's benches therefore read `build/layout/gunsol_frontend_merged.spice`, which `make
layout` writes from the netlist of `signoff extract` with `layout/merge_fingers.tcl`: fingers with
the same model, nets, width and length become one device with m and mult set to their count, and
keep the sums of their junction areas and perimeters, so the frontend has 186 devices and every
extracted capacitor. mult matters only for mismatch: the kit draws one sample a device with a
spread of slope / sqrt(w l mult), so m = mult = N has the spread of N fingers drawn apart. At tt
the codes bench took 129 CPU seconds against 253 with every finger (`signoff sim
signoff/gunsol.toml codes --corner tt`), with the same code transitions at the same times.
signoff/gunsol_frontend.toml still judges Magic's netlist with every finger.

The headroom figure no longer reads each tail's Vdsat, because the extracted netlist has no device
names to probe. The bench takes the lowest of the 22 tail voltages and subtracts the Vdsat of a
replica tail outside the circuit, biased at NBIAS and at that voltage.

## Bias

![The support blocks side by side: bias, PD level shifter and clock generator](support_blocks.png)

`layout/gunsol_bias.tcl` draws gunsol_bias as one cell of 69.0 um by 45.2 um (3117.7 um2,
`signoff run signoff/gunsol_bias.toml`). Its devices stand in three rows of upright fingers, each row
between tapped ends, with a routing zone below and above every row: source and drain strips drop on
metal 1 stubs into metal 2 tracks in the zone below their row, gates rise into the zone above, and
short metal 3 spines, each near the middle of its net's connections, join a net's tracks across
zones. The resistors stand in a column at the right.

| Row | Devices |
|---|---|
| top, one n-well on VDDA | dummy, eight fingers of M7 and two of M5, n-tap, M3 and M4 sharing their source, n-tap, two fingers of M5 and eight of M7, dummy; then the kick and start-up PMOS M29, M25, M21 and M22, M13, M18 and M15 |
| middle | M6 and M10 as five 2 um fingers of L=0.5, M11, M14 and M12; then the kick NMOS M8, M31, M9, M26, M23 and M24, M17 and M19 under the kick PMOS |
| bottom | M2 and M1 in common centroid, M16, M20, the native M30, M27 and M28 |
| right column | R2 and R1, each between two dummies |

The mirror is drawn in 2 um fingers throughout, so M7 is sixteen fingers (W=32, nf=16 in the
schematic) and the 1:4:16 ratios of M4, M5 and M7 come from counting identical fingers, laid
symmetrically about the M3 and M4 pair. The beta multiplier's pair is laid out as [dummy, four
fingers of M2, dummy], [dummy, two fingers of M1, dummy], [dummy, four fingers of M2, dummy], so
M1 sits on the centroid of M2. The M2 dummies are shorted to NS and the M1 dummies to VSSA. The kick
devices are clustered under each other so that KICK, KICK_B and PBK stay short. The native M30 is
flipped, so that its drain rises towards PB, and sits in its own thick-oxide guard ring tied to VSSA.
M27 and M28 are MOS capacitors, each in an n-well of its own on its gate-side net (NG and PDA).
R2 (res_high_po_0p35, L=18) and R1 (res_high_po_0p69, L=12) each stand between two dummies of the
same device that are shorted to VSSA along their bodies; the extraction reads l = 18 and l = 12, as
in the schematic. Only VSSA taps the substrate. VDDA and VSSA run across the cell on 1.6 um metal 4
straps over their tracks, tied down between the spines.

| Port | Layer | Place |
|---|---|---|
| PDA | metal 2 | top edge, x = 51.985 to 52.355 um |
| PDA_B | metal 2 | top edge, x = 47.845 to 48.215 um |
| NBIAS | metal 2 | right edge, y = 33.55 to 33.85 um |
| VDDA, VSSA | metal 4 | left ends of their straps |

The row bias_alone_settle holds NBIAS within 3 mV of its settled value 35 ns after PD release at
every corner. The bench (`benches/bias_alone.sp`) drives PD through 50 Ohm with 100 ps edges into
gunsol_pdshift's schematic, loads NBIAS with the frontend as extracted with its fingers merged, the
20 fF route of gunsol_core and one replica tail, and releases PD at 20 ns. It also prints the
bias's settled VDDA current, bias_ua.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| nbias_35ns_mv, schematic as first sized | 0.35 | -0.83 | 0.39 |
| nbias_35ns_mv, extracted, final sizes | 2.08 | 1.40 | 2.19 |
| bias_ua, extracted | 59.2 | 42.2 | 87.8 |

The wiring of the drawn bias slowed its release kick, and three rounds of sizing were needed before
the drawn bias met the row and the converter's short-sleep row (doc/failures.md). The final sizes
are M28 W=9 L=6.4, R2 L=18, and M23, M24 and M25 W=2.

## PD level shifter

`layout/gunsol_pdshift.tcl` draws gunsol_pdshift as one cell of 11.2 um by 9.8 um (109.76 um2,
`signoff run signoff/gunsol_pdshift.toml`). Six device columns stand at x = 1.2, 3.8, 5.4, 7.0, 8.6
and 10.2 um: the VDDD inverter (M2, M1), the two halves of the cross-coupled pair (M3 with M5, M4 with
M6), the PDA_B inverter (M8, M7) and the PDA inverter, whose M9 and M10 are drawn as two halves each
(M10A with M9A, M10B with M9B) and merged by LVS. The NMOS sit below with their tops at y = 3.2 um
and the PMOS above, flipped, with their bottoms at y = 5.42 um, so every gate contact faces one
channel of three tracks (PD and its complement at y = 3.475 um, SHB at 4.2 um and SH at 4.7 um).

The cross-coupled pair is mirrored about x = 4.6 um, sources inward and drains outward. Its two cross
lines run on metal 2 on different tracks, equal in length but not mirror images. The cell has no
dummies, because the shifter is digital and only its leakage is judged.

M1 has an n-well of its own on VDDD (x = 0.37 to 1.9 um), 1.3 um from the VDDA n-well of the other
PMOS (x = 3.2 to 10.8 um). Only VSSA taps the substrate, through one p-tap rail across the cell at
y = 1.35 to 1.85 um. Every NMOS body is therefore on VSSA in the schematic too, and VSSD reaches M2's
source alone, down a metal 2 line to its own strap. The four supplies run across the whole cell on
metal 4 straps, VSSD at y = 0.1 to 0.9, VSSA at 1.2 to 2.0, VDDA at 7.57 to 8.37 and VDDD at 8.7 to
9.5 um.

| Port | Layer | Place |
|---|---|---|
| PD | metal 2 | left edge, y = 3.345 to 3.605 um |
| PDA | metal 2 | bottom edge, x = 8.69 to 8.95 um |
| PDA_B | metal 2 | bottom edge, x = 7.09 to 7.35 um, and top edge at the same x |
| VSSD, VSSA, VDDA, VDDD | metal 4 | left ends of their straps |

The row pdshift_alone_idd holds the largest static VDDA or VDDD current in either PD state at 50 nA,
with VDDA at 1.98 V and VDDD at 1.62 V and the other way round, whatever the corner's supply. The
bench (`benches/pdshift_alone.sp`) runs both pairings side by side, drives PD through 50 Ohm with
100 ps edges, loads PDA with 100 fF and PDA_B with 50 fF, and averages each current over two 100 ns
windows in each state, which agree within 0.001 nA.

| Figure | Schematic | Extracted |
|---|---|---|
| idd_max_na, tt | 0.019 | 0.023 |
| idd_max_na, ss_cold | 0.020 | 0.023 |
| idd_max_na, ff_hot | 3.48 | 3.51 |

At ff_hot the largest current is VDDA's with PD low and VDDA high (3.51 nA), and VDDD draws at most
1.16 nA. Moving M2's body from VSSD to VSSA left every figure unchanged, because the bench holds both
grounds at 0 V. PDA rises from 10 to 90% into 100 fF in 0.34 to 0.67 ns on the extraction, slowest at
ss_cold with VDDA at 1.62 V (copies of the run's decks, outside signoff).

## Clock generator

`layout/gunsol_clkgen.tcl` draws gunsol_clkgen as one cell of 10.4 um by 20.8 um (216.32 um2,
`signoff run signoff/gunsol_clkgen.toml`), in two rows of upright fingers that share their
diffusion. The NMOS row at the bottom holds M4 and M3 (two fingers of 8 um each) and M6 (four of
5 um), with their tops at y = 9.6 um. The PMOS row above holds M2 (one finger of 1 um), M1 (four of
6 um) and M5 (eight of 8 um), with their bottoms at y = 11.0 um. The kit's generator puts the gate
contacts of even fingers below the diffusion and of odd fingers above it, so each device has a
metal 1 gate bar at each end, joined at its side: PDA_B on the left, CLK on one metal 1 line at
x = 4.45 um through M3 and M1, and GATED_B on the right of M6 and M5, linked across the channel
between the rows by a metal 2 line at x = 5.1 um.

The sources reach the rails on metal 2 plates that run over the outer gate bars. The drains of M5
and M6 carry via columns onto metal 2 plates, which join a metal 3 plate of 4.5 um by 7.3 um that
leaves the right edge as CLKC, towards the array's clock channel. A p-tap rail on VSSA runs along
the bottom (y = 0.4 to 0.9 um), an n-tap rail on VDDA along the top (y = 19.8 to 20.3 um), and the
n-well covers y = 10.3 to 20.6 um over the whole width. Metal 4 straps carry VSSA (y = 0 to 2 um)
and VDDA (y = 18.8 to 20.8 um), each tied to its rail by seven via stacks. Nothing in the cell is
matched, so it has no dummies.

| Port | Layer | Place |
|---|---|---|
| CLK | metal 2 | left edge, y = 10.15 to 10.45 um |
| PDA_B | metal 2 | bottom edge, x = 0.27 to 0.57 um |
| CLKC | metal 3 | right edge, y = 7.3 to 14.6 um |
| VDDA, VSSA | metal 4 | left ends of their straps |

The rows clkgen_alone_delay and clkgen_alone_edge hold the CLK to CLKC delay (the later of the
rising and falling edges, 50 to 50%) at 300 ps and the CLKC edge (the slower of rise and fall, 20 to
80%) at 80 ps. The bench (`benches/clkgen_alone.sp`) drives CLK at 200 MHz through 50 Ohm with
100 ps edges, holds PDA_B at VDDA through 50 Ohm, and loads CLKC with the array as Magic extracts it
(`build/layout/gunsol_comparator_array_extracted.spice`, with its inputs, T routes and capture
flops as in the comparator bench) plus 20 fF for the feed along the clock channel. It measures the
fourth rising and falling edges.

| Figure (ps) | Schematic tt | Schematic ss_cold | Schematic ff_hot | Extracted tt | Extracted ss_cold | Extracted ff_hot |
|---|---|---|---|---|---|---|
| clk_to_clkc_ps | 137.8 | 190.9 | 114.9 | 145.5 | 206.1 | 119.6 |
| clkc_edge_ps | 52.0 | 73.2 | 45.9 | 52.1 | 75.4 | 47.8 |

The extraction holds 64.5 fF of wiring, about 20 fF of it on CLKC. The rising CLKC edge at ss_cold,
set by M5, keeps the least margin (75.4 ps), and widening M5 is the remedy if the array's load grows.

## Supply straps

Both blocks carry their supplies along the row on metal 4 straps over the rails, with the pins at
the left end of each strap. Every unit ties each strap down to its metal 1 rail through stacks of
via1, via2 and via3. We size the straps so that the drop from the pin to the far unit stays under
5 mV at ff_hot, worked by hand from the kit's sheet resistances:

| Layer or cut | Resistance |
|---|---|
| metal 1 | 0.125 Ohm/sq |
| metal 4 | 0.047 Ohm/sq |
| via1, via2, via3 | 4.5, 3.41 and 3.41 Ohm a cut, so 11.32 Ohm a stack |

The currents at ff_hot are taken as follows. The frontend draws 1.65 mA in its 22 tails plus
0.1 mA for the ladder, 1.75 mA in all, spread evenly over its eleven units. The whole converter's
VDDA power in the sine bench is about 6.4 mW at 1.98 V, or 3.23 mA, so the array is given the
remaining 1.48 mA (which still counts the bias's own current), spread evenly over its fifteen
comparators. VDDD of the array is worked from the T loads: fifteen comparators, each switching about
20 fF at 1.98 V every 5 ns cycle, give about 0.12 mA.

With n equal loads at a pitch p, the first one a distance a from the pin, the drop to the far load
is r I (a + p (n - 1) / 2), where r is the strap's resistance per um. That is r I times 127.6 um
for the frontend (a = 11.6 um, p = 23.2 um, n = 11) and r I times 98.6 um for the array up to
comparator 15 (a = 17.4 um, p = 11.6 um, n = 15).

| Block | Net | Strap | Length | Current | Strap drop | Stacks a unit | Stack drop | Total |
|---|---|---|---|---|---|---|---|---|
| frontend | VDDA | 4.0 um, y 33.0 to 37.0 | 255.2 um | 1.75 mA | 2.62 mV | 4 | 0.45 mV | 3.1 mV |
| frontend | VSSA | 4.0 um, y -0.6 to 3.4 | 255.2 um | 1.75 mA | 2.62 mV | 3 | 0.60 mV | 3.2 mV |
| array | VDDA | 2.0 um, y 10.15 to 12.15 | 197.2 um | 1.48 mA | 3.43 mV | 3 | 0.37 mV | 3.8 mV |
| array | VSSA | 1.8 um, y 0.0 to 1.8 | 197.2 um | 1.48 mA | 3.81 mV | 4 | 0.28 mV | 4.1 mV |
| array | VDDD | 1.0 um, y 21.9 to 22.9 | 197.2 um | 0.12 mA | 0.56 mV | 2 | 0.04 mV | 0.6 mV |
| array | VSSD | 1.0 um, y 19.3 to 20.3 | 197.2 um | 0.12 mA | 0.56 mV | 2 | 0.04 mV | 0.6 mV |

The metal 1 between a stack and the devices it feeds is under 4 um long in every unit and adds less
than 0.1 mV.

The array's straps are narrower than the frontend's because every um of metal 4 over a metal 3 spine
loads that node. With 4 um straps over all five rails, DP, OUTP and Q each gained 0.7 to 1.0 fF and
resolve_ns at ss_cold rose from 1.776 to 1.910 ns. The straps are therefore as narrow as the 5 mV
budget allows and are laid where the fewest latch spines cross: VSSA below the input pair's drains
(its stacks run down from the rail on metal 3 to y = 0.9 um), VDDA over the rail, where only OUTP
and OUTN cross, VSSD above the latch spines (stacks up to y = 19.8 um) and VDDD over T alone. The
upper VSSA rail carries only the SR latches' current, about 2 uA a comparator, and keeps no strap.
Fed from the metal 2 joins at both ends, its metal 1 (49 Ohm over the row) drops about 0.2 mV in
the middle.
