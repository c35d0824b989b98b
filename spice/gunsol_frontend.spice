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

* wire load estimates
* INP, INN and NBIAS run along the whole preamplifier row, the taps and outputs cross it.
cinp INP VSSA 20f
cinn INN VSSA 20f
cnbias NBIAS VSSA 20f
cr0 r0 VSSA 5f
cr1 r1 VSSA 5f
cr2 r2 VSSA 5f
cr3 r3 VSSA 5f
cr4 r4 VSSA 5f
cr5 r5 VSSA 5f
cr6 r6 VSSA 5f
cr7 r7 VSSA 5f
cr8 r8 VSSA 5f
cr9 r9 VSSA 5f
cr10 r10 VSSA 5f
ccp1 CP1 VSSA 5f
ccp2 CP2 VSSA 5f
ccp3 CP3 VSSA 5f
ccp4 CP4 VSSA 5f
ccp5 CP5 VSSA 5f
ccp6 CP6 VSSA 5f
ccp7 CP7 VSSA 5f
ccp8 CP8 VSSA 5f
ccp9 CP9 VSSA 5f
ccp10 CP10 VSSA 5f
ccp11 CP11 VSSA 5f
ccp12 CP12 VSSA 5f
ccp13 CP13 VSSA 5f
ccp14 CP14 VSSA 5f
ccp15 CP15 VSSA 5f
ccn1 CN1 VSSA 5f
ccn2 CN2 VSSA 5f
ccn3 CN3 VSSA 5f
ccn4 CN4 VSSA 5f
ccn5 CN5 VSSA 5f
ccn6 CN6 VSSA 5f
ccn7 CN7 VSSA 5f
ccn8 CN8 VSSA 5f
ccn9 CN9 VSSA 5f
ccn10 CN10 VSSA 5f
ccn11 CN11 VSSA 5f
ccn12 CN12 VSSA 5f
ccn13 CN13 VSSA 5f
ccn14 CN14 VSSA 5f
ccn15 CN15 VSSA 5f
.ends gunsol_frontend
