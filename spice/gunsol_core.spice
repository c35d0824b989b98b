* Gunsol analog core: PD level shifter, bias, clock gate, frontend and comparator array

.subckt gunsol_core INP INN REFP REFN CLK PD
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ VDDA VSSA VDDD VSSD
xpdshift PD PDA PDA_B VDDA VSSA VDDD VSSD gunsol_pdshift
xbias PDA PDA_B NBIAS VDDA VSSA gunsol_bias
xclkgen CLK PDA_B CLKC VDDA VSSA gunsol_clkgen

xfront INP INN REFP REFN PDA NBIAS
+ CP1 CP2 CP3 CP4 CP5 CP6 CP7 CP8 CP9 CP10 CP11 CP12 CP13 CP14 CP15
+ CN1 CN2 CN3 CN4 CN5 CN6 CN7 CN8 CN9 CN10 CN11 CN12 CN13 CN14 CN15
+ VDDA VSSA gunsol_frontend

xarray CP1 CP2 CP3 CP4 CP5 CP6 CP7 CP8 CP9 CP10 CP11 CP12 CP13 CP14 CP15
+ CN1 CN2 CN3 CN4 CN5 CN6 CN7 CN8 CN9 CN10 CN11 CN12 CN13 CN14 CN15
+ CLKC T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ VDDA VSSA VDDD VSSD gunsol_comparator_array

* NBIAS route from the bias to the preamplifier row; the frontend and array carry their own loads
CNBIAS NBIAS VSSA 20f
.ends gunsol_core
