v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense core} -400 -560 0 0 0.4 0.4 {}
T {SL drives the preamp's INP and SLB its INN. The tail switch takes SAE as it is.
The latch reads PO against PN, so reading 1 (SL above SLB) pulls LN and then SOB low.
The bias string is switched at both ends: its foot by PRE_B and its head by FLAG,
which rises once SON or SOBN has risen and clears while PRE_B is low.} -400 -520 0 0 0.2 0.2 {}
C {sense_core.sym} 0 0 0 0 {name=xcore}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l1 lab=SL}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l2 lab=SLB}
C {devices/lab_pin.sym} -100 0 0 0 {name=l3 lab=SAE}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 lab=BIAS}
C {devices/lab_pin.sym} -100 80 0 0 {name=l11 lab=CLK}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l12 lab=LP}
C {devices/lab_pin.sym} 100 40 0 0 {name=l13 lab=LN}
C {devices/lab_pin.sym} 0 -140 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 0 140 0 0 {name=l8 lab=VSS}
T {Bias: eight 0.35 x 15 um high-po units (R1 to R8, 127 kohm) into a 1 um diode, about 9 uA at tt.
The 8 um tail carries about 16 times the diode current at tt, because the 1 um diode finger
has a higher threshold than the tail's 2 um fingers. The narrow string keeps the bias charge
per read small. (I/2) R_D is 0.28 V at tt, 0.38 V at ff_hot and 0.30 V at sf_hot, at most
0.60 of the pair's threshold.} -100 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R1 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l301 lab=RT}
C {devices/lab_pin.sym} 200 330 0 0 {name=l302 lab=RB1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l303 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R2 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l304 lab=RB1}
C {devices/lab_pin.sym} 300 330 0 0 {name=l305 lab=RB2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l306 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R3 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l307 lab=RB2}
C {devices/lab_pin.sym} 400 330 0 0 {name=l308 lab=RB3}
C {devices/lab_pin.sym} 380 300 0 0 {name=l309 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 300 0 0 {name=R4 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l310 lab=RB3}
C {devices/lab_pin.sym} 500 330 0 0 {name=l311 lab=RB4}
C {devices/lab_pin.sym} 480 300 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R5 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l313 lab=RB4}
C {devices/lab_pin.sym} 600 330 0 0 {name=l314 lab=RB5}
C {devices/lab_pin.sym} 580 300 0 0 {name=l315 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 300 0 0 {name=R6 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 270 0 0 {name=l316 lab=RB5}
C {devices/lab_pin.sym} 700 330 0 0 {name=l317 lab=RB6}
C {devices/lab_pin.sym} 680 300 0 0 {name=l318 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R7 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l319 lab=RB6}
C {devices/lab_pin.sym} 800 330 0 0 {name=l320 lab=RB7}
C {devices/lab_pin.sym} 780 300 0 0 {name=l321 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R8 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l322 lab=RB7}
C {devices/lab_pin.sym} 900 330 0 0 {name=l323 lab=RS}
C {devices/lab_pin.sym} 880 300 0 0 {name=l324 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 50 300 0 0 {name=M34 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 270 0 0 {name=l325 lab=VDD}
C {devices/lab_pin.sym} 30 300 0 0 {name=l326 lab=FLAG}
C {devices/lab_pin.sym} 70 330 0 0 {name=l327 lab=RT}
C {devices/lab_pin.sym} 70 300 0 0 {name=l328 lab=VDD}
T {Head switch 1.26/0.15, gate FLAG:
opens the string once the latch has decided.
Full gate drive, so about 5 kohm against 127 kohm} -130 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 700 0 0 {name=M1 W=6 L=0.15 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 870 670 0 0 {name=l329 lab=RS}
C {devices/lab_pin.sym} 830 700 0 0 {name=l330 lab=PRE_B}
C {devices/lab_pin.sym} 870 730 0 0 {name=l331 lab=BIAS}
C {devices/lab_pin.sym} 870 700 0 0 {name=l332 lab=VSS}
T {Foot switch 6/0.15 lvt, gate PRE_B. It passes about 0.8 V, so it is lvt and wide.
While PRE_B is low the string sits at VDD with no current, and its charge lifts BIAS
when the foot closes, so the tail current is up by the strobe on every read, the first
included: 0.99 of settled at fs_cold, against 0.96 with a 4 um foot.} 890 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l333 lab=BIAS}
C {devices/lab_pin.sym} -20 480 0 0 {name=l334 lab=BIAS}
C {devices/lab_pin.sym} 20 510 0 0 {name=l335 lab=VSS}
C {devices/lab_pin.sym} 20 480 0 0 {name=l336 lab=VSS}
T {Diode 1/0.15, half a tail finger} 40 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 480 0 0 {name=M45 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 0 {name=l337 lab=BIAS}
C {devices/lab_pin.sym} 480 480 0 0 {name=l338 lab=FLAG}
C {devices/lab_pin.sym} 520 510 0 0 {name=l339 lab=VSS}
C {devices/lab_pin.sym} 520 480 0 0 {name=l340 lab=VSS}
T {Pulls BIAS down once FLAG rises,
and holds it there until PRE_B falls} 540 490 0 0 0.15 0.15 {}
T {Latch output buffers. Equal loads on LP and LN, and the output latch and DOUT stay off the
regenerating nodes. Only the decision edges are fast (SON or SOBN rising, then SO or SOB falling),
so the PMOS of the second stage is small. The first stage trips low, so a latch still balanced
near 0.6 V reads as undecided, with SO and SOB both high.} 980 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -350 0 0 {name=M21 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=l341 lab=VDD}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l342 lab=LP}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l343 lab=SON}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l344 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M20 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l345 lab=SON}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l346 lab=LP}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l347 lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l348 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -350 0 0 {name=M23 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -380 0 0 {name=l349 lab=VDD}
C {devices/lab_pin.sym} 1130 -350 0 0 {name=l350 lab=LN}
C {devices/lab_pin.sym} 1170 -320 0 0 {name=l351 lab=SOBN}
C {devices/lab_pin.sym} 1170 -350 0 0 {name=l352 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -200 0 0 {name=M22 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -230 0 0 {name=l353 lab=SOBN}
C {devices/lab_pin.sym} 1130 -200 0 0 {name=l354 lab=LN}
C {devices/lab_pin.sym} 1170 -170 0 0 {name=l355 lab=VSS}
C {devices/lab_pin.sym} 1170 -200 0 0 {name=l356 lab=VSS}
T {First stage P 1.26 / N 1.5: low trip point,
light load on LP and LN} 980 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -350 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -380 0 0 {name=l357 lab=VDD}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=l358 lab=SON}
C {devices/lab_pin.sym} 1320 -320 0 0 {name=l359 lab=SO}
C {devices/lab_pin.sym} 1320 -350 0 0 {name=l360 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l361 lab=SO}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l362 lab=SON}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l363 lab=VSS}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l364 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -350 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -380 0 0 {name=l365 lab=VDD}
C {devices/lab_pin.sym} 1430 -350 0 0 {name=l366 lab=SOBN}
C {devices/lab_pin.sym} 1470 -320 0 0 {name=l367 lab=SOB}
C {devices/lab_pin.sym} 1470 -350 0 0 {name=l368 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -200 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -230 0 0 {name=l369 lab=SOB}
C {devices/lab_pin.sym} 1430 -200 0 0 {name=l370 lab=SOBN}
C {devices/lab_pin.sym} 1470 -170 0 0 {name=l371 lab=VSS}
C {devices/lab_pin.sym} 1470 -200 0 0 {name=l372 lab=VSS}
T {SO, SOB drivers N 1 / P 0.84: they drive only the output latch's gates,
and the PMOS only restores SO and SOB after SAE falls} 1280 -130 0 0 0.15 0.15 {}
T {Decision flag: PRE_B low sets FLAGB, and SON or SOBN rising clears it. FLAG = not FLAGB.
M15 to M17 keep FLAGB. The NMOS keeper's foot M17 is off while PRE_B is low, so M10 never fights it.
M13 is 0.84 um, so FLAG cuts the tail within 0.3 ns of the decision at ss_cold.} 980 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l373 lab=VDD}
C {devices/lab_pin.sym} 980 300 0 0 {name=l374 lab=PRE_B}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l375 lab=FLAGB}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l376 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 560 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l377 lab=FLAGB}
C {devices/lab_pin.sym} 980 560 0 0 {name=l378 lab=SON}
C {devices/lab_pin.sym} 1020 590 0 0 {name=l379 lab=VSS}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l380 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 560 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 530 0 0 {name=l381 lab=FLAGB}
C {devices/lab_pin.sym} 1130 560 0 0 {name=l382 lab=SOBN}
C {devices/lab_pin.sym} 1170 590 0 0 {name=l383 lab=VSS}
C {devices/lab_pin.sym} 1170 560 0 0 {name=l384 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l385 lab=VDD}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l386 lab=FLAGB}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l387 lab=FLAG}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l388 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l389 lab=FLAG}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l390 lab=FLAGB}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l391 lab=VSS}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l392 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l393 lab=VDD}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l394 lab=FLAG}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l395 lab=FLAGB}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l396 lab=VDD}
T {Keeper 0.42/0.5, weak against M11 and M12} 1640 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l397 lab=FLAGB}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l398 lab=FLAG}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l399 lab=NK}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l400 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 580 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l401 lab=NK}
C {devices/lab_pin.sym} 1580 580 0 0 {name=l402 lab=PRE_B}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l403 lab=VSS}
C {devices/lab_pin.sym} 1620 580 0 0 {name=l404 lab=VSS}
T {Strobe: CLK follows SAE through two 0.69 x 17.3 um high-po units (R11, R12) into the gate of the
CLK inverter, a replica of R_D C_out with no separate capacitor. At 0.69 um they give the strobe delay of
1.41 x 22.5 um units with half the body capacitance, 0.014 pJ less a read. The inverter's NMOS is 1 um, so
little current flows through it while RB ramps down. CLK falls slowly after SAE falls, which
only delays the latch reset.} 1980 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l405 lab=VDD}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l406 lab=SAE}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l407 lab=RA}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l408 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l409 lab=RA}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l410 lab=SAE}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l411 lab=VSS}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l412 lab=VSS}
T {RA N 1 / P 0.84: the falling edge starts the strobe,
the rising one only resets it} 2040 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2150 300 0 0 {name=R11 W=0.69 L=17.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2150 270 0 0 {name=l413 lab=RA}
C {devices/lab_pin.sym} 2150 330 0 0 {name=l414 lab=RM}
C {devices/lab_pin.sym} 2130 300 0 0 {name=l415 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2250 300 0 0 {name=R12 W=0.69 L=17.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 270 0 0 {name=l416 lab=RM}
C {devices/lab_pin.sym} 2250 330 0 0 {name=l417 lab=RB}
C {devices/lab_pin.sym} 2230 300 0 0 {name=l418 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2350 300 0 0 {name=M32 W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 270 0 0 {name=l419 lab=VDD}
C {devices/lab_pin.sym} 2330 300 0 0 {name=l420 lab=RB}
C {devices/lab_pin.sym} 2370 330 0 0 {name=l421 lab=CLK}
C {devices/lab_pin.sym} 2370 300 0 0 {name=l422 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2350 450 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 420 0 0 {name=l423 lab=CLK}
C {devices/lab_pin.sym} 2330 450 0 0 {name=l424 lab=RB}
C {devices/lab_pin.sym} 2370 480 0 0 {name=l425 lab=VSS}
C {devices/lab_pin.sym} 2370 450 0 0 {name=l426 lab=VSS}
T {CLK driver P 2 / N 1, for the latch tail and four 0.42 um resets} 2390 460 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 -300 0 0 {name=C1 value=2f m=1 lvs_ignore=open}
C {devices/capa.sym} 2100 -300 0 0 {name=C2 value=2f m=1 lvs_ignore=open}
C {devices/capa.sym} 2200 -300 0 0 {name=C3 value=1f m=1 lvs_ignore=open}
T {Wires to the output latch and the latch clock} 1980 -380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l162 lab=SO}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l164 lab=SOB}
C {devices/lab_pin.sym} 2100 -270 0 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 2200 -330 0 0 {name=l166 lab=CLK}
C {devices/lab_pin.sym} 2200 -270 0 0 {name=l167 lab=VSS}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=SL}
C {devices/ipin.sym} -400 -70 0 0 {name=p2 lab=SLB}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=PRE_B}
C {devices/ipin.sym} -400 -10 0 0 {name=p4 lab=SAE}
C {devices/opin.sym} -400 20 0 0 {name=p5 lab=SO}
C {devices/opin.sym} -400 50 0 0 {name=p6 lab=SOB}
C {devices/iopin.sym} -400 80 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 110 0 0 {name=p8 lab=VSS}
