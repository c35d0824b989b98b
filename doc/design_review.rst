Design review
=============

The plan of the converter was reviewed against the specification before any circuit was drawn,
and read a second time later. Each finding below is a concrete case that breaks the plan, worked
with the kit's numbers. Nothing was simulated during the review itself. The last column names
the test or run that now covers the case, and says plainly where that run does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A glitch-free CLK gate on VDDA retimes PD with CLK, so its latch toggles in power-down and
       draws about 3.2 uA at ff, 1.98 V, 125 C and 200 MHz, which with leakage exceeds 5 uA.
     - high
     - Static NAND in gunsol_clkgen with the PDA_B device at the bottom of the NMOS stack. Runt
       CLKC pulses at PD edges are accepted, because those samples are discarded.
     - pd bench with CLK at 200 MHz and the sine applied, row pd_current at ff_hot.
   * - R2
     - PD arrives at VDDD level. With VDDA at 1.98 V and VDDD at 1.62 V a VDDD high leaves 0.36 V
       on the PMOS of every VDDA gate it drives, several microamps at ff and 125 C, while corners
       with VDDD equal to VDDA pass.
     - high
     - gunsol_pdshift takes PD into VDDA with a cross-coupled shifter, with no static current at
       any pairing of the supplies.
     - Row pd_current at vddd 1.62 and 1.98 V. The codes bench at split supplies belongs to the
       crossings, which have not been run yet.
   * - R3
     - An NMOS ladder switch at REFN has a threshold near 0.78 V at ss and -40 C, about 1 kOhm in
       series with the ladder. The span shrinks by 17% and the end-point DNL and INL hide it.
     - high
     - PMOS switch at REFP, 480 um wide, about 19 Ohm at ss_cold. Benches drive the reference
       through 10 Ohm, and the codes bench prints the span.
     - Rows function and sine at every corner, the span printed by the codes bench and row
       frontend_span. Codes at VCM 1.05 and 1.15 V belong to the crossings, not run yet.
   * - R4
     - A start-up that acts only on the PD release edge does nothing on a slow supply ramp with
       PD held low, so the loop stays at zero current.
     - high
     - Level-sensitive start-up in gunsol_bias that injects while the loop carries less than a
       few microamps and is disabled only by PD. The release kick is kept as an accelerator.
     - bias_start runs on 10 us and 1 ms ramps with PD low (row bias_startup). Simulation showed
       that this loop also leaves its zero state by itself on both ramps at every corner, so a
       removed injector is not caught. The planted fault is a sense device on the wrong net,
       which keeps the injector on and fails bias_startup at all three corners.
   * - R5
     - At VCM 1.00 V the tails keep only 20 to 70 mV at ss, 1.62 V, -40 C. A wide tail loads NBIAS
       with 3.5 pF and the wake takes about 190 ns, or leaks about 1.9 uA at minimum L.
     - high
     - VCM 1.10 V, lvt input pairs, tails W=4 L=0.5, NBIAS load about 0.27 pF, a kick sized
       for up to 1.5 pF.
     - frontend bench, row frontend_headroom at ss_cold and VCM 1.05 V, rows wake and
       pd_current. Headroom at tt and ff_hot with VCM 1.05 V is below 50 mV (listed).
   * - R6
     - At ff, T changes about 0.2 ns after CLK while the encoder's clock tree adds 0.3 to 0.5 ns,
       so its capture of one sample can take bits of the next. d_cosim has no clock tree.
     - medium
     - The comparator bench prints the window in which T changes (t_early_ns, t_late_ns) for the
       encoder's SDC.
     - Rows comparator_capture and comparator_early on the comparator bench, and the flow bench,
       whose SDC carries T between 0.40 and 2.3 ns after CLK with no credit for the encoder's
       clock tree. Rows logic_setup_slow and logic_hold_fast read 1.24 and 0.21 ns (flow bench,
       routed encoder with extracted parasitics).
   * - R7
     - A sine bench that counts codes beyond 1 LSB passes one crest sample 3 LSB off.
     - medium
     - max_error_lsb is the largest code error of the 64 codes after one fitted delay. The delay is
       fitted for the most exactly matching codes, because a least-squares or largest-error fit
       moves the reference until a single 3 LSB code reads 2.
     - tests/post.test, case sine-three and the two worst-order cases.
   * - R8
     - On the 3.125 mV ramp grid a transition can be off by a whole step, and a model with an
       ideal ladder misses the 7 mV that the reference impedance moves threshold 15.
     - medium
     - The ramp samples at step centres. The model's thresholds are to come from a DC sweep of
       the ladder and frontend with the bench's reference impedance.
     - Row model_agreement on the agreement bench, which compares the model's transitions, from
       a fine model ramp, with the transistor ramp at the same corner. tests/model.test holds the
       measurement's case with transitions 12 mV apart at several grid positions, which must read
       above 10 mV. At tt the bench reads 3.2 mV (transistors with the extracted array).
   * - R9
     - The plan's run time assumed 20 ps steps throughout, and clock and latch edges can double it.
     - medium
     - The whole-converter decks were timed, and the run-time table was redone from them.
     - doc/runtime.md.
   * - R10
     - On a supply ramp the bias cannot be within 5% until VDDA is near its final value, so
       start_ns had no valid starting point.
     - medium
     - start_ns runs from VDDA at 95% of its final value to the tail current entering and staying
       within 5%, and is 0 where it is already there.
     - post/bias_start_lib.tcl and tests/bias_start.test.
   * - R11
     - Without mismatch the converter gives correct codes at about 1% of bias current, while a die
       with 9 mV of comparator offset needs about 15%, so a nominal wake figure is optimistic.
     - medium
     - The wake row runs three fixed-seed mismatch samples at every corner, and the bench prints
       the settled NBIAS beside the wake time so that each sample shows its own mismatch.
     - Row wake.
   * - R12
     - The SDC's minimum input delay came from the 5 mV decision, the slowest there is. A strongly
       driven comparator at ff and -40 C changes T much earlier, and the flow reports positive
       hold slack while bits of the next sample are captured.
     - high
     - t_early_ns is measured with the saturated preamplifier swing at ff, -40 C, VDDA 1.98 V and
       VDDD 1.62 V. t_late_ns stays at 5 mV.
     - Row comparator_early (at least 0.40 ns), the minimum input delay that the encoder's SDC
       carries at both timing corners. Rows logic_hold_slow and logic_hold_fast read 0.20 and
       0.21 ns, after the flow padded the T inputs against the slow corner's clock tree of about
       0.55 ns (flow bench).
   * - R13
     - On a 1 ms ramp a start-up that lets go too early leaves the loop at a trickle, and start_ns
       measured against its own final value reads 0.
     - high
     - Each ramp run is timed against the settled current of the PD-release run of the same deck,
       and a final current more than 5% away from it prints a failing start_ns.
     - Row bias_startup, tests/bias_start.test (a ramp stuck at a trickle), and the planted
       start-up fault.
   * - R14
     - No row showed that power-down disconnects the ladder. A switch gate tied to VSSA passes
       every other bench while the ladder draws 100 uA from the reference in power-down.
     - high
     - The pd bench also measures the current at REFP.
     - Row pd_reference, at most 1 uA at ff_hot at both ends of VDDD, and the planted fault
       that ties the switch gate to VSSA. In the pd bench at ff_hot on the schematic with that patch,
       pd_current still passed at 0.49 uA while pd_reference read 110 uA.

A review of the first circuit, on its netlists, benches and waveforms, found five more cases that
the benches did not show, although that circuit met every transistor row on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The frontend bench biased the preamplifiers from a behavioural PTAT source and loaded them
       with ideal 10 fF capacitors. With gunsol_bias in its place the gain was 7.9 dB at ss_cold and
       VCM 1.05 V and 10.0 dB at ff, 125 C, VDDA 1.62 V, VCM 1.15 V, because the loop's diode ran
       well above weak inversion.
     - high
     - The loop diode M1 of gunsol_bias is an lvt device at about the current density of the input
       pairs (9.4 uA at tt), over R1 of res_high_po like the loads, with a native cascode that keeps
       the Vds of M2 off VDDA. The NBIAS diode is one 2 um finger like the tails. The frontend bench
       drives NBIAS from gunsol_pdshift and gunsol_bias and loads the outputs with the comparator array.
     - Rows frontend_gain, frontend_bandwidth, frontend_headroom and frontend_thresholds on that
       bench at every corner, and the gain at the crossings (doc/crossings.md). In the clean-clone
       CI run of d42024d the gain reads 8.28 dB at ss_cold, 9.12 dB at tt and 9.92 dB at ff_hot,
       and `make crossings` on 53c8070 gives 8.22 to 10.04 dB over VCM 1.05 and 1.15 V, the
       temperature and supply crossings and the passives, 0.04 dB over the budget at ff_hot with
       high resistors, which is listed (extracted frontend and array).
   * - R16
     - The ladder switch's n-well was on VDDA with its source on REFP, so whenever VDDA ramped or
       dipped below REFP the junction conducted. REFP sourced 12.8 mA at VDDA = 0 on the 10 us ramp.
     - high
     - The switch's n-well is on REFP, its own source (gunsol_ladder).
     - bias_start's ramps run with the reference present and print the peak REFP current,
       held by row bias_refp_peak at 0.2 mA or less at every corner. It reads 0.101 mA at tt, 0.093 mA at ss_cold and 0.111 mA at
       ff_hot, which is the ladder's own current (bias_start bench, schematic).
       Row pd_reference
       rerun after the change: 0.00014 uA at ff_hot at both ends of VDDD (pd bench, schematic
       with the extracted array, `signoff sim ... pd --corner ff_hot`).
   * - R17
     - The comparator array's SPICE held 30 ideal wire capacitors and was included directly by six
       decks, so a drawn array had no path into the benches, and a capacitance-only extraction keeps
       CLKC one node, so a simulated skew would always read 0.
     - high
     - The array is drawn in Magic Tcl (layout/), its wire estimates are gone, and it is a listed
       cell with its layout in both configurations, so every bench simulates its extraction. CLKC
       runs over a balanced tree from one point, and doc/layout.md works the skew from the route's
       R and C (0.38 ps against the 10 ps budget).
     - `signoff run signoff/gunsol_array.toml`: DRC clean, LVS matched, row comparator_extracted
       1.78 ns at ss_cold (extracted), and the planted fault that leaves comparator 15's clock
       drop out, caught by LVS.
   * - R18
     - The SR latches keep their decision through power-down, so a wake bench whose input equals
       the held code counts held states as correct codes.
     - medium
     - The wake bench converts the centre of code 5 first, holds PD for 40 ns, moves the input to
       the centre of code 10 during the sleep and then releases PD.
     - Row wake on that bench with three mismatch samples at every corner, with rows
       wake_held_code (code 5 just before the sleep) and wake_nbias_zero (NBIAS at the release,
       10 mV or less). The CI run reads 22.5 ns at every corner and sample, with code 5 held and
       NBIAS at 0.05 mV at the release (extracted array), and ten samples at tt in doc/mismatch.md
       read the same.
   * - R19
     - DLY recharged in power-down only through M18 (W=0.42, L=0.5) into the 300 fF of M20, so after
       a 10 ns sleep at ss_cold the kick never fired and NBIAS reached its 3 mV band 36.5 ns after
       release.
     - medium
     - M18 is W=2 L=0.2 and recharges DLY within 5 ns of PD at ss_cold, so the kick fires after any
       sleep.
     - bias_start's short-sleep run (the bias with the frontend as load, running and settled, PD
       high for 10 ns), row bias_short_sleep at ss_cold: -2.73 mV against +-3 mV (CI run of
       d42024d, bias schematic with the extracted frontend as load). At ss and 125 C the figure reads -14.9 mV with the extracted frontend as load
       (make crossings on 53c8070), which is listed (doc/crossings.md). It
       runs the bias and frontend and not the whole converter, whose wake after a 40 ns sleep is the
       wake bench.

A review of the finished circuit, after the model, test mode, tester, flow and datasheet had
landed, read the netlists, benches, layout script, RTL and documents, and reran parts of CI on a
second host. It found six more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - A comparator 5 that trips 70 mV late passes comparator 6, so the raw word holds a bubble
       that the encoder's majority hides from D. The tester stopped on it as on a garbled record,
       and counted frames from a fixed edge, so a TEST_EN one cycle late lost a good record.
     - high
     - Each trip point comes from its own comparator's bits. Bubbles and order errors are
       printed as figures, only an unreadable record is rejected, and the first frame is found
       from the first start bit.
     - tests/tester.test (comparator 5 at +70 mV, a toggling comparator, TEST_EN one cycle late).
       `make tester-ramp` at tt on transistors (extracted array, schematic frontend): as drawn,
       trip points 5 and 6 at -150.0 and -100.0 mV and no bubble; with comparator 5 planted late,
       trip point 5 at -74.0 mV, 13 bubble frames and one order error, while D alone put its
       transitions at -100.9 and -74.6 mV (doc/tester.md).
   * - R21
     - The encoder's 45 flops kept toggling at 200 MHz in power-down, about 0.4 mW of VDDD.
     - high
     - PD, synchronised by two flops, enables the kit's sky130_fd_sc_hd__dlclkp_1 in front of
       every other flop of the encoder. D holds its last code.
     - Flow bench: 49.8 uW asleep against 511 uW awake at ss_n40C_1v60, 73.6 against 769 uW at
       ff_n40C_1v95 (routed encoder). Logic bench checks D through the sleep and the codes after
       the gate opens. Rows wake and wake_phase rerun in the CI run.
   * - R22
     - The same clean clone that passed on one host ran every 200 MS/s ramp into its 40-minute
       limit on a host three times slower per core.
     - high
     - KLU and a 100 ps maximum step, kept finer where a figure moves (sine 20 ps, comparator
       benches 10 ps), and bias_start on Sparse. Each bench's minutes leave twice its CPU time on
       the slower host. The converter's benches read the drawn frontend with its parallel fingers
       merged into one device with m and mult.
     - doc/runtime.md: before and after for every bench at tt and ss_cold, and the CI wall time,
       34.9 minutes in the clean-clone run of d42024d and 28.4 minutes in that of 71f770d with every
       block drawn, under the 40-minute bound and over the 25-minute aim, and 68.8 minutes in that
       of b18d79d on the same host run 2.6 to 2.9 times slower.
   * - R23
     - T was loaded by one flop and the array's own wire, not by the route to the encoder.
     - high
     - The flow places the encoder's T pins on its bottom edge in the array's order at 11.6 um
       pitch. Each T in the comparator and array benches carries an estimated 40 um route plus
       the capture flop, and the SDC takes the measured T edge. M28 went to 1 um (doc/failures.md).
     - Rows comparator, comparator_capture and comparator_extracted with the route on all fifteen
       comparators, comparator 15 timed in the array bench. The route is an estimate until the
       macro is drawn.
   * - R24
     - The pd bench started in power-down and the frontend bench averaged before the entry had
       settled, so the two figures disagreed and neither was the settled current after an entry.
     - medium
     - Both enter power-down from operation (the pd bench during CLK high) and average two
       128-cycle windows, the first 128 cycles after the entry. The worse window is judged and the
       two must agree within 0.05 uA.
     - Rows pd_current, pd_reference, pd_settled, frontend_pd_current and frontend_pd_settled.
       At ff, 125 C, VDDA 1.62 V and VCM 1.15 V the pd bench read 0.533 and 0.542 uA at VDDD 1.62
       and 1.98 V, 0.149 uA into REFP, and the frontend bench 0.639 uA (pd and frontend benches
       alone at that condition, extracted frontend and array; 0.484, 0.497 and 0.600 uA before
       the frontend was drawn).
   * - R25
     - The wake bench released PD only at a falling CLK edge.
     - medium
     - The release phase is a parameter of the wake bench, and the datasheet gives the wake as
       the worst over phase, corner and crossing.
     - Row wake_phase, with the release 0.2, 1.2 and 4.0 ns after a rising CLK edge at every
       corner. Before the frontend was drawn it read 19.8 to 26.0 ns (schematic frontend).
   * - R26
     - Magic's sky130 extraction makes every p-tap and p-well outside a deep n-well one substrate
       node. The stock flow ties a tap cell every 14 um of the encoder to VSSD, so the extracted
       macro would join VSSA and VSSD while its schematic keeps them apart, and pdshift's M2 had its
       body on VSSD, which a drawn pdshift can only extract as VSSA or join to it.
     - high
     - Every NMOS body of pdshift is on VSSA and VSSD reaches M2's source alone, as in the array's
       level shifters. The encoder is to sit in a deep n-well with a VDDD ring in the macro.
     - LVS of gunsol_pdshift with VSSA and VSSD as two ports (signoff/gunsol_pdshift.toml, SIGNOFF
       PASS in the clean-clone CI run of b18d79d), and row pdshift_alone_idd, identical before and
       after the body moved. The macro is not assembled yet, so its LVS does not exist and the
       encoder's half of the case stays open.
   * - R27
     - The macro's codes row would run the encoder as about 2,250 extracted devices, three times
       today's converter, and could push CI past its bound.
     - medium
     - Measure the extracted macro's CPU per microsecond first, merge its fingers, and give the row
       its own short deck.
     - Not covered yet: the macro is not assembled.
   * - R28
     - Only the encoder's T pins are fixed and the flow routes and lays stripes up to metal 5, so
       CLK, PD and the digital straps collide with the macro's own routes.
     - medium
     - Fix every encoder pin, route the encoder up to metal 4 and use its metal 5 stripes as the
       macro's digital straps.
     - Not covered yet: the macro is not assembled.
   * - R29
     - The span came from a capacitance-only extraction, so the 0.32 um metal 2 buses of the ladder
       switch and its 11.5 um lead to r10, about 11 Ohm in the ladder's 100 uA path, were missing
       from it, and one via on each macro reference pin would take the real span at ff_hot to 0.989.
     - medium
     - The switch's strips reach 4.63 um metal 2 and metal 3 bands through via columns, the drain
       band lands on the r10 joint through a via array, and REFP and REFN leave as 3 um metal 3 on
       the frontend's bottom edge. The path, worked by hand in doc/layout.md, is 0.44 Ohm from REFP
       and 0.58 Ohm to REFN.
     - Row frontend_span with 0.94 and 1.08 Ohm in series with REFP and REFN (the worked path and the
       planned 3 um macro routes): 0.99316 at ff_hot (`signoff sim signoff/gunsol.toml frontend
       --corner ff_hot`, extracted frontend).
