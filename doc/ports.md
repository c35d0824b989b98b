# Block ports

The port order of each subcircuit. The levels above the leaf cells are written against these orders, so a change here is a change in every netlist above it.

- gunsol_ladder: REFP REFN PDA R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 VDDA VSSA. Ten equal res_high_po segments, R0 at REFN, R10 at the top, a PMOS switch (gate PDA, n-well on REFP) between REFP and R10, 20 Ohm or less at ss_cold.
- gunsol_preamp: INP INN RP RN NBIAS OUTP OUTN VDDA VSSA. Pair A compares INP with RP, pair B compares RN with INN; OUTP - OUTN is positive when (INP - INN) > (RP - RN). Preamplifier j gets RP = R(j), RN = R(10-j).
- gunsol_interp: OP0..OP10 ON0..ON10 MP0..MP9 MN0..MN9 VSSA (all OP first, then ON, then MP, then MN). Midpoint MPi/MNi between preamplifier outputs i and i+1 on each side.
- gunsol_frontend (SPICE): INP INN REFP REFN PDA NBIAS CP1..CP15 CN1..CN15 VDDA VSSA. Comparator k input: odd k takes midpoint (k+1)/2, even k takes preamplifier k/2+1. Threshold of comparator k is -0.35 + 0.05(k-1) V differential.
- Tail device interface with the bias: every preamplifier tail is sky130_fd_pr__nfet_01v8 W=4 L=0.5 in 2 um fingers carrying 75 uA at the NBIAS level that gunsol_bias delivers. gunsol_bias makes NBIAS as the gate of a diode-connected nfet_01v8 W=2 L=0.5 (one 2 um finger, so its narrow-width threshold shift matches the tails') carrying half a tail current (37.5 uA at tt). That current comes from a constant-gm beta multiplier whose lvt loop diode runs at about the current density of the input pairs, on the same res_high_po as the loads, so gm x RL of the preamplifier stays near 9 dB. NBIAS is loaded by 22 tail gates (11 preamplifiers, 2 tails each), 1.5 pF at most.
- gunsol_bias: PDA PDA_B NBIAS VDDA VSSA. In power-down (PDA high) NBIAS is pulled to VSSA and no branch carries current.
- gunsol_pdshift: PD PDA PDA_B VDDA VSSA VDDD VSSD. PD is a VDDD-level input; PDA follows PD at VDDA level, PDA_B is its complement; no static current at any pairing of the supplies (VDDA and VDDD each 1.62 to 1.98 V, independent).
- gunsol_clkgen: CLK PDA_B CLKC VDDA VSSA. Static NAND of CLK (VDDD level) with PDA_B, PDA_B transistor at the bottom of the NMOS stack, then the buffer that drives CLKC (15 comparator clock inputs).
- gunsol_comparator: INP INN CLKC T VDDA VSSA VDDD VSSD. Double-tail dynamic comparator evaluating on the rising CLKC edge, resetting while CLKC is low, local CLKC inverter, NOR SR latch that holds the decision through reset, output buffer on VDDD. T is high when INP > INN at the rising edge.
- gunsol_comparator_array (drawn in layout/, netlist in spice/): CP1..CP15 CN1..CN15 CLKC T1..T15 VDDA VSSA VDDD VSSD. Fifteen comparators and one dummy at each end (inputs tied, clock held low), so CLKC drives fifteen clock inputs.
- Input common mode 1.10 V (1.05 to 1.15 V); REFP = VCM + 0.25 V, REFN = VCM - 0.25 V; full scale 0.8 V differential, 1 LSB 50 mV.
- gunsol_core (SPICE): INP INN REFP REFN CLK PD T1..T15 VDDA VSSA VDDD VSSD.
- gunsol_adc (SPICE, the macro): INP INN REFP REFN CLK PD RST_N TEST_EN D3 D2 D1 D0 TEST_SDO VDDA VSSA VDDD VSSD.
- gunsol_encoder (RTL): clk, rst_n, pd, test_en, thermometer[15:1], code[3:0], test_sdo. The d_cosim wrapper gunsol_cosim has one input vector digital_in[18:0] = {CLK, RST_N, PD, TEST_EN, T15..T1} and one output vector digital_out[4:0] = {D3..D0, TEST_SDO}.
- gunsol_model (RTL): clk, rst_n, pd, test_en, vin (real), code[3:0], test_sdo.
