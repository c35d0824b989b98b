* Gunsol comparator array, fifteen comparators between two dummies

.subckt gunsol_comparator_array CP1 CP2 CP3 CP4 CP5 CP6 CP7 CP8 CP9 CP10 CP11 CP12 CP13 CP14 CP15 CN1 CN2 CN3 CN4 CN5 CN6 CN7 CN8 CN9 CN10 CN11 CN12 CN13 CN14 CN15 CLKC T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDDA VSSA VDDD VSSD

* Comparators
xcomp1 CP1 CN1 CLKC T1 VDDA VSSA VDDD VSSD gunsol_comparator
xcomp2 CP2 CN2 CLKC T2 VDDA VSSA VDDD VSSD gunsol_comparator
xcomp3 CP3 CN3 CLKC T3 VDDA VSSA VDDD VSSD gunsol_comparator
xcomp4 CP4 CN4 CLKC T4 VDDA VSSA VDDD VSSD gunsol_comparator
xcomp5 CP5 CN5 CLKC T5 VDDA VSSA VDDD VSSD gunsol_comparator
xcomp6 CP6 CN6 CLKC T6 VDDA VSSA VDDD VSSD gunsol_comparator
xcomp7 CP7 CN7 CLKC T7 VDDA VSSA VDDD VSSD gunsol_comparator
xcomp8 CP8 CN8 CLKC T8 VDDA VSSA VDDD VSSD gunsol_comparator
xcomp9 CP9 CN9 CLKC T9 VDDA VSSA VDDD VSSD gunsol_comparator
xcomp10 CP10 CN10 CLKC T10 VDDA VSSA VDDD VSSD gunsol_comparator
xcomp11 CP11 CN11 CLKC T11 VDDA VSSA VDDD VSSD gunsol_comparator
xcomp12 CP12 CN12 CLKC T12 VDDA VSSA VDDD VSSD gunsol_comparator
xcomp13 CP13 CN13 CLKC T13 VDDA VSSA VDDD VSSD gunsol_comparator
xcomp14 CP14 CN14 CLKC T14 VDDA VSSA VDDD VSSD gunsol_comparator
xcomp15 CP15 CN15 CLKC T15 VDDA VSSA VDDD VSSD gunsol_comparator

* End dummies, inputs tied and clock held low
xdummy_low VSSA VSSA VSSA dummy_low_t VDDA VSSA VDDD VSSD gunsol_comparator
xdummy_high VSSA VSSA VSSA dummy_high_t VDDA VSSA VDDD VSSD gunsol_comparator

.ends gunsol_comparator_array
