* Gunsol frontend: reference ladder, eleven preamplifiers, interpolation

.subckt gunsol_frontend INP INN REFP REFN PDA NBIAS
+ CP1 CP2 CP3 CP4 CP5 CP6 CP7 CP8 CP9 CP10 CP11 CP12 CP13 CP14 CP15
+ CN1 CN2 CN3 CN4 CN5 CN6 CN7 CN8 CN9 CN10 CN11 CN12 CN13 CN14 CN15
+ VDDA VSSA

* ladder
xladder REFP REFN PDA r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 VDDA VSSA gunsol_ladder

* preamplifiers, 0 and 10 are dummies that terminate the averaging
* Even comparator inputs are preamplifier outputs k/2 + 1, odd ones are midpoints (k + 1)/2.
xpre0 INP INN r0 r10 NBIAS op0 on0 VDDA VSSA gunsol_preamp
xpre1 INP INN r1 r9 NBIAS op1 on1 VDDA VSSA gunsol_preamp
xpre2 INP INN r2 r8 NBIAS CP2 CN2 VDDA VSSA gunsol_preamp
xpre3 INP INN r3 r7 NBIAS CP4 CN4 VDDA VSSA gunsol_preamp
xpre4 INP INN r4 r6 NBIAS CP6 CN6 VDDA VSSA gunsol_preamp
xpre5 INP INN r5 r5 NBIAS CP8 CN8 VDDA VSSA gunsol_preamp
xpre6 INP INN r6 r4 NBIAS CP10 CN10 VDDA VSSA gunsol_preamp
xpre7 INP INN r7 r3 NBIAS CP12 CN12 VDDA VSSA gunsol_preamp
xpre8 INP INN r8 r2 NBIAS CP14 CN14 VDDA VSSA gunsol_preamp
xpre9 INP INN r9 r1 NBIAS op9 on9 VDDA VSSA gunsol_preamp
xpre10 INP INN r10 r0 NBIAS op10 on10 VDDA VSSA gunsol_preamp

* interpolation and averaging
xinterp op0 op1 CP2 CP4 CP6 CP8 CP10 CP12 CP14 op9 op10
+ on0 on1 CN2 CN4 CN6 CN8 CN10 CN12 CN14 on9 on10
+ mp0 CP1 CP3 CP5 CP7 CP9 CP11 CP13 CP15 mp9
+ mn0 CN1 CN3 CN5 CN7 CN9 CN11 CN13 CN15 mn9 VSSA gunsol_interp

.ends gunsol_frontend
