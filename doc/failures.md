# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. Figures are
from schematic simulations with `signoff sim` at the corner named.

## Bias

**Slow start at PD release.** The first bias took about 70 ns to start at tt and had not started
after 600 ns at ss_cold. The gate line PB of the beta multiplier, loaded by the gate of the 8x kick
mirror, had to slew down from VDDA on the start-up circuit's trickle current. MOS coupling
capacitors from PDA to PB and from PDA_B to NG now set the loop near its operating point at the edge,
and the kick mirror's gate joins PB only while the kick lasts.

**Step at the end of the kick.** With separate switches in the kick's source and sink paths, NBIAS
stepped down by 29 mV when the kick ended, because the two 150 uA paths opened at slightly different
times. The kick PMOS and NMOS now meet at one node, and a single switch to NBIAS carries only their
difference.

**Model check abort at ss.** The start-up pull-up PMOS at W=0.42, L=20 fails BSIM4's parameter check
at ss (negative Pclm) and aborts the run. Its length is now 8 um.

**Start-up fault not caught.** Removing the start-up's injecting device did not fail bias_startup at
tt, because the beta multiplier leaves its zero-current state by itself from subthreshold current
when VDDA passes about 0.9 V on both supply ramps. A planted start-up fault has to be a slip that
the bench can see by its own definition.

## Frontend

**Ladder tap R0 left floating.** The ladder has both REFN and R0 as ports, but a net in xschem has one
name, so with the bottom segment ending on R0 the REFN port was joined to nothing and every tap sat
at REFP. R0 is now taken from REFN through a segment-sized res_high_po that carries only gate current
and serves as the end dummy of the ladder.

**End thresholds pulled inwards.** With 2.5 kOhm chain resistors (half the load) the thresholds of
comparators 1 and 15 were 11.7 mV inside their ideal values at tt and 13.6 mV at ff_hot. Near the ends
of the array the neighbouring preamplifiers are partly saturated and only one dummy terminates the
chain, so the chain carries current there. Chain resistors equal to the load (4.5 kOhm) give 5.7 mV at
tt and still average the offsets by about 1.6.

**Tail headroom at ss_cold.** With input pairs of W=24 lvt the tails kept 33 mV of Vds - Vdsat at
ss_cold and VCM 1.05 V, because the dummy preamplifier 0 has both gates near 0.85 V there. Input
pairs of W=48 keep 54 mV, and the bandwidth at ss_cold falls from 640 to 490 MHz.

**Gain spread with a fixed bias voltage.** A bench bias of a fixed voltage across res_high_po gave a
gain of 10.7 dB at ss_cold and 7.8 dB at ff_hot, because the input pairs run in moderate inversion
where gm/I falls with temperature. A PTAT voltage across the resistor, as from a beta multiplier in
weak inversion, gives 8.9 to 9.7 dB. The real bias must keep gm x RL constant in the same way.

## Comparator and clock

**First stage too fast.** With the first tail at W=2, L=0.15, the first-stage drains fell to ground
in about 60 ps, before the inverted clock had turned the second tail on, so the input difference was
lost and 5 mV decisions came out inverted. The first tail is now W=0.5, L=0.5 (about 300 ps of
integration) with W=2 intermediate devices.

**PMOS leakage in power-down.** pfet_01v8 at L=0.15 leaks 150 to 200 nA/um at ff_hot, against 0.2
to 0.4 nA/um for the NMOS, so the first comparator, clock gate and level shifter drew 13 uA in
power-down. Every PMOS in those cells is now at L=0.2 (about 1 nA/um), and the three cells draw
0.055 uA.

**Slow clock buffer.** With L=0.2 PMOS devices, a NAND and three inverters took 339 to 375 ps from CLK
to CLKC at ss_cold, and wider devices did not help because each PMOS-driven edge takes about 100 ps.
A large NAND and one inverter give 187 ps.

**Latch load slows the decision.** A larger NOR latch or output inverter took the 5 mV resolve time
at ss_cold from 1.40 ns to 1.45 to 1.53 ns, because their gates load the regenerating nodes. They
are kept small, and the speed comes from a W=6 second tail and W=3 latch PMOS devices (1.09 ns).

## Benches

**Every transient ran twice.** A deck with a `.tran` line and `run` in its control block, or with
netlist `.meas` lines, ran its transient twice in batch mode, doubling the cost of the whole-converter
benches. The analyses now run from the control block, with the stop times passed in by `.csparam`,
and the block ends with `quit`.

## Bias, second pass

**Dead state in the start-up.** The first start-up device joined PB to NG. At ss_cold the PMOS and
NMOS thresholds add up to more than VDDA, so with the injector fully on the loop could rest at
0.11 uA (1.60 V, ss_cold), and a 1 uA push into NG for 100 ns did not free it. The injector now
pulls PB to VSSA, and DC sweeps of VDDA find no stuck point at any corner.

**Supply sensitivity.** Regular-Vt PMOS devices needed 1.27 V of Vsg at ss_cold, which left M2 only
0.26 V of Vds, so the current moved about 65%/V with VDDA and the 1 ms ramp entered the 5% band
2.7 us after VDDA reached 95%. The loop devices are now lvt PMOS at L=1, and the current at 95% of
VDDA is within 3.4% of its final value at ss_cold.

**Stalled kick.** The NMOS pass devices of the kick nearly cut off at 0.7 to 0.9 V at ss_cold, so
NBIAS with 1.5 pF was still 166 mV short 35 ns after release. The kick PMOS now drives NBIAS directly,
with an lvt pass device.

**Kick overshoot.** Once the kick PMOS fed NBIAS directly, a weak turn-off device left it on after
the kick ended, and NBIAS overshot by about 150 mV. The turn-off device is now W=2, L=0.15.

## Bias on its real load

Figures marked DC come from operating points of the bias and frontend alone, outside `signoff sim`
(schematic, same kit corners); the others are from the frontend and bias_start benches.

**Gain drift with the corner.** With the frontend bench on gunsol_bias instead of the ideal PTAT
source, the gain of preamplifier 5 was 7.9 dB at ss_cold and 11.0 dB at ff_hot. The loop devices
carried 12 to 28 uA at a current density far above that of the input pairs, so gm x RL of the pairs
did not follow 1/R1. A PTAT current alone does not fix it either: the ideal source gave 7.7 dB at
ff, -40 C and 10.4 dB at ss, 125 C (DC), because the pairs sit in moderate inversion. The loop
diode M1 is now an lvt device at about the current density of the input pairs, and the gain stays
within 8.2 to 9.8 dB over the corners and crossings.

**NBIAS diode narrower than the tail fingers.** With the NBIAS diode at W=1 and the tails in 2 um
fingers, the tail current moved 10% against the diode current between ss_cold and ff_hot (DC), from
the narrow-width threshold shift. The diode is now one 2 um finger (W=2, L=0.5) and carries half a
tail current, 37.5 uA at tt, and the ratio moves by less than 1%.

**Loop current following VDDA.** With the drain of M2 on PB, its Vds followed VDDA and the loop
current rose 12% from 1.62 to 1.98 V at ff, -40 C (DC), about 1 dB of gain. An lvt cascode diode
stacked on M1 fixed the Vds of M2 but took the headroom of M3 at ss_cold, so M3 left saturation and
the tail current at 95% of VDDA was 5.3% below its final value (DC); the 1 ms ramp at ss_cold entered
the 5% band 2.6 us late. The cascode is now a native device (nfet_03v3_nvt) with its gate on NG,
which holds the drain of M2 a little below NG and leaves M3 about 1 V of Vsd at ss_cold.

**Coupling capacitor slowing the loop.** The release capacitor M28 sits in accumulation on PB after
the release and tripled the loop's time constant, from 4 to 15 ns at tt (DC step into PB), so NBIAS
crept towards its value for 100 ns. M28 now reaches PB through the switch M31, which DLY opens once
the kick has begun.

**Longer PMOS for the mirror ratio.** PMOS mirror devices at L=2 and L=4 halved the VDDA dependence
of the gain (DC), but their gate area on PB slowed the loop to a 10 ns time constant, and NBIAS
missed its 3 mV band 35 ns after release. The mirror stays at L=1.

**Kick missing after a short sleep.** DLY recharged in power-down only through M18 (W=0.42, L=0.5)
into the 300 fF of M20, so after 10 ns asleep at ss_cold the kick never fired and NBIAS reached its
3 mV band 36.5 ns after release. M18 is now W=2, L=0.2 and charges DLY within 5 ns at ss_cold, so
the kick fires after any sleep.

**Slow DC sweep at ss_cold.** With the comparator array on the frontend outputs, every point of the
2 mV DC sweep at ss_cold needed gmin stepping, and one frontend run took five minutes. The sweep now
steps 5 mV, and each crossing is interpolated between points where the output difference is linear.

## Layout

**Extracted comparator stuck on one side.** The first extraction of the drawn array decided the same
way at +5 mV and -5 mV, so comparator 8's T moved only on the full-swing cycle and resolve_ns read
10.9 ns at tt. CLKB ran on a single spine right of the centre line and shielded DN from the CLKC
wiring, so DP had 0.32 fF to CLKC and 0.05 fF to CLKB while DN had 0.20 fF to each, and the clock
edge kicked DP and DN apart by tens of millivolts. CLKB now runs on two spines, one each side of the
centre, with M7's drain on the left and M6's on the right. DP and DN read 0.215 and 0.208 fF to CLKC
and 0.201 and 0.198 fF to CLKB, and resolve_ns is 1.137 ns at tt.

## Crossings

**NBIAS late at ss and 125 C.** `make crossings` found NBIAS 13.1 mV below its settled value 35 ns
after release at ss and 125 C, and 13.7 mV after a 10 ns sleep, against the 3 mV budget. The tail
current settles at 80 uA there, the kick ends with it near 65 uA, and the loop settles the rest with
about 8 ns. Not fixed yet: a longer or stronger kick at high temperature is the likely fix, and it
was not tried.
The wake row still holds there (22.5 to 27.5 ns), and the case is listed in signoff/pending.

**Dummy tails out of headroom.** At VCM 1.05 V the tails of the dummy preamplifiers 0 and 10 keep
less than 50 mV of Vds - Vdsat at every corner but ss_cold, down to -17.7 mV at ff_hot, because the
dummies see the lowest gate voltage of the row at the ends of the full scale and the tail's Vdsat
grows with the bias current. Not fixed yet, and listed; thresholds, gain and codes hold there.

## Model, test mode and logic

**TEST_SDO high after test mode ended.** The first cut of the test mode cleared the frame register
at the first edge after the synchronized TEST_EN fell, so TEST_SDO could stay high for one more
cycle. It came up while the logic bench's check of the end of test mode was written. TEST_SDO is now the register's
top bit gated by the synchronized enable, so it falls with it.

**Comparator trip search that flipped back.** Within about 0.1 mV of its trip point a comparator's
decision depends on the one before it, so a bisection on the extracted array could read 1 and then
0 at the same step. The model bench's search now keeps the interval around that region and fails
only when it is wider than 1 mV.

**Slow DC sweep.** Nearly every point of the frontend's DC sweep falls back to gmin stepping, about
0.6 s a point, and a 1 mV sweep took 8.5 minutes. The model bench sweeps in 5 mV steps and interpolates
each threshold between two points, which the agreement row then checks against the transistor ramp.


## Simulation cost

**Coarser step moves knife-edge codes.** With KLU and a 100 ps maximum step, two of the sine's codes
at tt changed from 9 to 10. Both samples sit at 73.5 mV, 1.5 mV below comparator 9's threshold, where
the sine slews about 6.5 ps a millivolt, so a few picoseconds of numerical aperture decide them. A 50
ps step changed the same two codes, and 20 ps with KLU gave every code of the old run. The sine bench
keeps 20 ps. In the ramp, one code of 771 (tt, sample 3, the step at 151.56 mV) moved from 10 to 11 at
100 ps and at 50 ps, which moved that sample's INL from 0.164 to 0.137 LSB. Its input is static at the
sample, so the mismatch puts comparator 11 within numerical noise of that step. The ramp keeps 100 ps,
because 20 ps would cost three times the CPU, and the case is recorded in doc/runtime.md.

**KLU stalls the bias start-up bench.** Under KLU the bias_start deck stopped with "timestep too
small" at the PD release at ss_cold and had not finished after 30 minutes at tt. The deck now sets
`.option sparse`, which gives exactly the old figures in 23 CPU seconds a run.

**Comparator benches at 100 ps.** A 100 ps maximum step moved resolve_ns by 1.8% and t_early_ns by
up to 6%. Both comparator benches keep a 10 ps maximum step, which is within 0.07% of the 2 ps run
and costs a third of it.

**Drawn frontend tripled the converter benches.** Magic writes every finger of the interdigitated
preamplifier pairs as a device of its own, 585 in all against 140 in the schematic, and the clean-clone
CI of 220fcd8 took about an hour, over the 40-minute bound. layout/merge_fingers.tcl now merges the
fingers that share model, nets, width and length into one device with m, keeping the sums of their
junction areas, and the converter's benches read that netlist (186 devices, every capacitor kept).
The frontend's own configuration keeps Magic's netlist. At tt the codes bench went from 253 to 129
CPU seconds with the same 17 code transitions at the same times, and the frontend bench gave the
same thresholds, gain and headroom (doc/runtime.md).

**Merged fingers with one finger's mismatch.** The first merged netlist set only m on each merged
device. The kit draws one mismatch sample for each device, with a spread of slope / sqrt(w l mult),
and mult stayed 1, so an input device of eight fingers carried the threshold spread of one finger,
sqrt(8) times that of eight fingers drawn apart, in every mismatch sample of the clean-clone CI run of
ac1fda0. layout/merge_fingers.tcl now writes mult equal to m, which the kit uses for nothing but that
spread.

## Frontend layout

**Array slowed by wide straps.** Metal 4 straps 4 um wide over all five rails of the array added 0.7
to 1.0 fF to DP, OUTP and Q, and resolve_ns at ss_cold rose to 1.910 ns. The straps were narrowed to
what the 5 mV drop allows and moved where fewest latch spines cross, and the upper VSSA rail has none
(1.840 ns before the route load below).

**Metal 3 minimum area at via stacks.** Lone via stacks in the frontend failed the metal 3 area rule.
The via 3 pads were widened to 0.5 um, and midpoints 0 and 9, which have no lead, lost their stacks.

**Ladder faults no longer simulated.** The planted faults that narrow a ladder segment and tie the
ladder switch on patched the ladder schematic, which the converter stopped simulating once the
frontend was drawn. They are now patches to the layout script, rebuilt with `make layout`.

**Ladder faults refused by LVS.** Once the converter's benches read the merged netlist, which is made
from `signoff extract` and so only from a layout that matches its schematic, the two ladder faults,
which patched the layout alone, stopped in their build (clean-clone CI of ac1fda0), and so did the
frontend's tap fault, whose build also made the merged netlist. Each ladder fault now patches the
schematic and the layout alike, the slip that LVS cannot see, and the two faults that must fail LVS
are built with `make drawn`, which draws the blocks without the merged netlist.

**Bandwidth with the drawn wiring.** Preamplifier 5's bandwidth at tt fell from 628 to 492 MHz with
the extracted wiring (470 MHz at ss_cold, against 400). The drawn frontend has every finger as its
own device, 585 devices against 140, which roughly doubles the CPU time of every converter bench.

**Drawn frontend at the hot crossings.** `make crossings` on the extracted frontend (53c8070) found
the bandwidth at 388 MHz at ss and 125 C and at 396 MHz at ff_hot with high resistors, against the
400 MHz budget, and the gain at 10.04 dB against 10 dB at the latter. The schematic had read 498 and
519 MHz there: the drawn wiring adds about a fifth to the output pole, and high load resistance and
heat raise gm x RL and lower that pole together. The converter's rows hold at both crossings. No fix
yet: a lower load with a wider input pair would trade gain at ss_cold for bandwidth, and is listed
in signoff/pending.

## T route

**Falling T too slow with the route load.** With 40 um of estimated route and the capture flop on
comparator 15, the array's far comparator read 2.006 ns at ss_cold against the 2.0 ns of row
comparator_extracted, on its falling edge. The output NMOS M28 went from 0.5 to 1 um, the width of
its neighbours in the same row, and the figure is 1.945 ns. With 150 um of route the converter's
comparator read 2.107 ns, so the route estimate must be checked once the macro is drawn.

## Tester and clock gate

**Tester rejected a failing die as a broken record.** The tester required every frame to be a
thermometer word and counted frames from a fixed edge, so a comparator tripping past its neighbour
stopped it like a garbled record. It now takes each trip point from that comparator's own bits,
prints bubbles and order errors as figures, and finds the first frame from the first start bit.

**Clock gate saved little at first.** By default the flow's clock tree balanced the two PD
synchronizer flops against the gated flops with delay buffers on the free-running clock, built from
clkbuf_16, leaving 290 uW at ss_n40C_1v60 with the gate closed. Without insertion-delay balancing,
delay buffers or dummy loads, and with clkbuf_4 only, the figure is 49.8 uW.

## Power-down

**Power-down current read before it settled.** The frontend bench averaged 100 to 200 ns after PD,
while floating nodes were still draining, and the pd bench started in power-down. At ff_hot the
converter's VDDA current 100 to 200 ns after a real entry is about 1.1 uA against 0.5 uA settled.
Both benches now enter from operation and average two 128-cycle windows starting 128 cycles after
the entry, judge the worse one, and hold the two to within 0.05 uA.

**Ladder switch leakage at low VDDA and high VCM.** At ff, 125 C, VDDA 1.62 V and VCM 1.15 V the
gate of the ladder switch sits only 0.22 V above REFP (1.40 V), so REFP leaks 0.147 uA, within the
1 uA of row pd_reference.

**Frontend: wide-metal spacing at the reference bands.** The first 4.6 um metal 2 and metal 3
bands of the ladder switch stood 0.34 um apart and 0.26 um from the r10 tap's via stack, which the
metal spacing check of the script allows but the kit's rules for metal wider than 3 um do not
(0.28 um on metal 2, 0.4 um on metal 3). The bands now keep 0.4 um between them, and the drain band
runs over the r10 tap's stack instead of stopping short of it.

## Support blocks, drawn

**pdshift: an open PD complement.** The via 2 that fed M4's gate was centred between the NMOS and
PMOS drain strips, at x = 1.4325 um, off the 5 nm grid. Magic wrote no cut there, so the metal 3 line
floated and LVS split the net in two. Such vias now sit on the NMOS strip's x.

**pdshift: n-well notches.** The generator's own n-well around each flipped PMOS reaches below its
gate contact, under a drawn well edge at y = 5.1 um, which left notches narrower than the 1.27 um
well spacing between devices. The drawn well now starts at y = 4.85 um.

**pdshift: metal 1 notches.** The turns of the cross-coupled gates were 0.23 um wide under 0.26 um
via pads, which left same-net notches of 0.125 um. The turns are now as wide as the pads.

**clkgen: half of M5 unclocked.** The lower GATED_B bar of M5 stopped at its last gate contact and
never reached the joint on the right, so the odd fingers, whose contacts are above, had a floating
gate and LVS failed. The bar now runs from the GATED_B line at x = 5.1 um to the joint.

**clkgen: n-well notches.** As in pdshift, the generator's n-well around each PMOS reached below the
drawn well, which started at y = 10.6 um, and left notches under the 1.27 um spacing. The drawn
well now starts at y = 10.3 um, 0.7 um from the NMOS diffusion.

**clkgen: wide metal spacing.** The VDDA metal 2 plate is wider than 3 um, so it needs 0.28 um to
any metal 2 that it does not touch, its own net included, and it stood 0.225 um from a rail via
stack. The plate now runs over that stack.

**Bias: late NBIAS after the drawn wiring.** The first extraction of the drawn bias read NBIAS 22 to
129 mV low 35 ns after release, worst at ss_cold. Wiring on KICK and KICK_B made KICK arrive after
the M28 step on PB, and PBK's charge then lifted PB again. Clustering the kick devices with local
spines brought it to -26 mV. The schematic already failed at ss_cold with 5 to 15 fF added to each
of those nets, so the kick was resized as well: M28 from W=6 to W=9, and the NAND pull-down M23, M24
and the KICK inverter M25 from W=0.84 to W=2, which met the bias's own row at every corner.

**Bias: short sleep out of its band.** With those sizes the converter's bias_short_sleep row read
-6.06 mV at ss_cold, against -2.73 mV on the first schematic. The kick drives NBIAS above its final
value while PB is held low, so the error 35 ns after release is the tail of that overshoot at ff_hot
and of the loop's slow recovery at ss_cold. A wider M28 moved ss_cold up about three times as much as
ff_hot, and a shorter kick moved ff_hot down about twice as much as ss_cold, so the two were set
together: M28 at W=9 L=6.4 (the capacitance of W=11.5 L=5 in the same height) and R2 from L=30 to
L=18. A faster PBK pull-up (M29 at W=4 to 8) made both cases worse, and M27 moved ss_cold alone.
NBIAS then reads 1.27 mV after a long sleep and -1.14 mV after a 10 ns one at ss_cold, and 2.06 and
2.20 mV after a long one at tt and ff_hot (bias_start deck run outside signoff on the merged
extraction, then `signoff sim signoff/gunsol.toml bias_start --corner ss_cold`).

**Bias: layout details.** M8 and M31 shared a strip at L=0.15, where the gate contacts are wider
than the 0.44 um finger pitch (poly.2 and li.3), so they are separate devices. Via pads left notches
beside 0.3 um metal 2 tracks, so the tracks are 0.37 um. The 14 um M7 and M5 groups had p-diffusion
more than 15 um from an n-tap (LU.3), so n-taps sit on either side of the M3 and M4 pair. With R2 at
L=18 its DLY head lies 0.55 um from its track, and the 0.3 um metal 3 run between two 0.37 um via
pads left notches, so a run that short is as wide as the pads.

