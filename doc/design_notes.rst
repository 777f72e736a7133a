Design notes
============

These notes keep each design failure met while building the transistor
circuit, with its cause and the fix. Figures are from the schematic, in
``signoff sim`` runs of the named bench at the named corner, unless a note
says otherwise.

Amplifier
---------

Third-stage transconductance out of reach
  With current reuse the output branch carries about 50 uA, and the paper's
  sizing asks for gm3 = 180 uS from the third-stage device. A plain PMOS needs
  1.4 to 1.6 V of source-gate voltage for that, which does not fit in 1.62 V.
  We degenerate a wide, weak-inversion M8 with a 48 kOhm res_high_po (R8), which
  gives about 173 uS with the second-stage output still at 0.27 V at ss_cold.
  As a side effect gm3 now follows 1/R, like the constant-gm bias.

Systematic offset of -5.6 mV
  The second-stage device M6 first ran at a different current density from the
  load mirror, so node X settled away from node A and the input had to make up
  the difference. M6 now runs at four times M3's current in four times its
  width, which brings the systematic offset to -0.24 mV. Since the load mirror
  was degenerated (below), M6 runs at W/L = 1.5 so that its Vgs equals M3's
  Vgs plus the drop on R3, which keeps X at the level of A.

Output noise of 217 uV against 150 uV
  The first circuit gave 217 uV at tt and 273 uV at ss_hot from the noise
  bench. Listing each device's share in a .noise run at tt showed three causes.
  Half of the noise power came from the bias distribution and the bias cell:
  the VBP diode's and the reference mirror's noise moved the tail current, and
  the feed-forward mirror, which copies the M1 branch alone, carried it to the
  output. The NMOS load mirror came next: its noise current enters the
  feed-forward path at full weight where the input signal enters at half, and
  its small devices gave much flicker noise. Third, the input pair's white
  noise alone was about 20 nV/rtHz, the whole of the budget, and the loop's
  noise gain rises to 5 and more between 150 kHz and 1 MHz. Three steps were
  tried in turn, each simulated at tt before the next:

  1. A 1 MOhm res_high_po and a 4 pF MIM capacitor now low-pass VBP at
     40 kHz between the VBP diode and the OTA: 217 to 155 uV.
  2. Source resistors on the load and feed-forward mirrors (gm R about 1.5)
     cut their noise current: 155 to 108 uV, but the pole at A dropped and
     the OTA's phase margin fell from 65 to 53 degrees; with smaller mirror
     devices to win the pole back, 120 uV at 65 degrees.
  3. The tail current doubled to 20 uA (gm1 about 171 uS), with the
     feed-forward mirror ratio cut from 10 to 6 so the output branch grows
     from 50 to 60 uA only, Cc1 raised to CL/2 for the new gmf = 3 gm1, and
     the degenerated mirrors kept at the old current density: 91 uV at tt and
     111 uV at ss_hot, with the OTA's phase margin at 62 to 70 degrees.

  The supply current rose from 113 to 146 uA at tt (limit 160).

OTA phase margin of 56.7 degrees at ff_hot
  With gmf = 5 gm1 the doublets sat close to the pole at A, which is lowest at
  ff_hot, and the cancellation row missed its 60 degrees there. The third noise
  step above (gmf = 3 gm1, Cc1 = CL/2) moved the doublets away from that pole:
  the row's worst is now 62.1 degrees at ff_cold.

DC gain of 91.7 dB at ss_hot after the noise fix
  To keep X at the level of the degenerated A, M6 first ran at W/L = 2 with
  L = 2, and its Vdsat of 0.29 V at ss_hot met a second-stage output Y of only
  0.42 V, held low by M8's source-gate voltage. The second stage's gain fell
  from 47 to 38 dB at ss_hot. M6 is now 12/8 (four times the length for the
  output resistance, W set so that X meets A). M8 was then made a low-Vt PMOS
  to lift Y, but that device is outside the specification's set of nfet_01v8
  and pfet_01v8. With a standard PMOS at 16/0.5 the loop bench gave 88.6 dB at
  ss_hot. M8 is now a standard PMOS at 32/0.25, whose short channel lowers the
  threshold: Y sits at 0.60 V at ss_hot and 0.42 V at ss_cold, 0.22 V or more
  above M6's Vdsat, and the DC gain is 102.1 to 108.3 dB over the corners.

Inner Miller loops unstable at light load
  With the sampling capacitor off, a full-scale step in the 160 kOhm range left
  OUT ringing near 12 MHz, and the ota bench with 2 pF of load or less showed
  gain peaks of 10 to 15 dB between 10 and 20 MHz with the phase rising through
  zero. An operating-point run at tt gave the cause: gm2 was 114 uS and gm3
  180 uS. For the reversed nested Miller OTA with the feed-forward stage the
  non-dominant pair is 1 + s b1 + s^2 b2 with b2 = Cc2 CL / (gm2 gm3) and
  b1 = (Cc2 / gm3) (CL / Cc1 + 1 - gm3 / gm2). With gm3 above gm2, b1 falls
  with the load and turns negative below CL = Cc1 (gm3 / gm2 - 1), 1.3 pF here,
  so the OTA had right-half-plane poles with its wiring alone. The double
  pole-zero cancellation holds for any ratio of gm2 to gm3 once
  Cc1 = CL gm1 / (gmf - gm1), so we moved that ratio:

  1. M10B, a fixed pull-down on VBN, now carries 20 uA of M12's current, and
     M10 mirrors M9 six to one instead of ten to one. gm3 falls to about
     100 uS with the same feed-forward current.
  2. M6 runs at W/L = 2 for gm2 of about 130 uS.
  3. CLX, 3 pF of MIM at OUT, keeps the OTA's load between 4 and 7.5 pF. At
     light load the feed-forward path alone sets the crossover (gmf / CL), and
     with 1 pF the ota bench read 60 degrees at ff_cold.

  On the extracted core the loop's gain margin past the crossover is now
  21 dB or more at every corner, with and without the sampling capacitor, and
  the unloaded step settles within 1.59 us.

Output stage starved at full scale
  The first M10B carried 35 uA. At full scale in the 40 kOhm range OUT sources
  20 uA, and at ss_hot and ss_cold M12 then had nothing left for M10: Y rose to
  the supply, the step took 3.9 us to settle and monotonicity fell to 0.75 at
  ss_hot. M10B now carries 20 uA, so at full scale M10 keeps 21 uA at tt and
  7 uA at ss_cold, the lowest of the five corners.

Output stage without class-AB control
  M12 carries the feed-forward mirror's current (six times M13) whatever the
  load, so every microampere that OUT sources comes out of M10's share. At
  full scale in the 40 kOhm range M10 fell to 7 uA at ss_cold, and with an
  80 uA load, as the third range will need, it cut off: SENSE sat 199 mV
  below REF and OUT at 0.20 V. A class-A repair would need M12 at about
  106 uA at ss_cold. We add a boost instead. MK copies half of M8's current,
  one VBP unit (MR with its cascode MRC) stands against it at node N, and
  what MK leaves of the unit flows in MD. MB mirrors that six times into F,
  so M13, and with it M12, carry the boost (36 times MD). At idle MK takes
  the whole unit and MD is off. Five attempts, run on the loop and ota
  benches at the five corners on the schematic:

  1. The boost without a filter. The loop and ota benches could not read a
     margin at three corners, with a resonance near 6.5 MHz, and with MB at
     half the size the cancellation fell to 39 degrees. The boost adds to
     gm3 in the band of the nested Miller loops, and gm3 above gm2 takes
     their damping, as in the note above.
  2. RF and CF (0.5 MOhm and 1.6 pF, 200 kHz) between MD and MB, so the
     boost follows the load and not the signal. The loop rows were met, but
     the ota bench's gain jumped by up to 59 dB between points from 20 to
     200 kHz. With MR's gate on an ideal copy of VBP the sweep was smooth:
     near the knee N is a high-impedance node, and MR's drain capacitance
     let it move the filtered VBP line, which also biases the tail and M7.
     MRC, one cascode unit on VBPC, now keeps N off MR's drain.
  3. With MRC every row was met. The phase margin at full scale in the
     40 kOhm range read 55.8 degrees at ff_hot, and 58.6 at tt against 60.2
     without the boost.
  4. A separate pull-up M11 driven from a copy of M8 at Y against a copy of
     M14, which tracks the idle current better. It cost 1.1 degrees at
     mid-scale at ff_hot (57.9), because the copy of M8 loads Y, and with a
     cascode on that copy OUT missed its regulation by 35 mV at ss_cold.
  5. Attempt 3 with the filter at 1 MOhm and 3.2 pF (50 kHz): 56.8 degrees
     at ff_hot at full scale. At 2 MOhm it gained only 0.4 degrees more.

  The margin's fall toward full scale was not the output stage's doing. At
  tt, 40 kOhm range and full scale, an ideal source feeding the string's
  20 uA into OUT left the margin at 59.7 degrees against 60.2 with the OTA
  sourcing it, while the OTA's own phase at 3 to 7 MHz lagged 4 to 5
  degrees more than at zero scale, with OUT at 1.2 V in place of 0.4 V. We
  did not trace that lag to one device. Cc1 at 36 um (2.6 pF, 12 % over
  CL / 2) lowers the crossover and gives 61.2 degrees at ff_hot at full
  scale and 58.9 degrees at the ss_lowp_hot crossing on the schematic, for
  0.17 us more settling (1.73 us at ss_hot). On the extracted core with every
  change drawn, the five corners read 60.9 degrees or more at every level,
  but ``make crossings`` reads 57.1 degrees at ss_lowp_hot and 59.2 at
  ff_hot_lv and sf_hot, all at full scale in the 40 kOhm range. That is under
  the 60 degrees we aimed for at the crossings. A larger Cc1 would buy it back
  with settling, which reads 1.82 us at the slowest crossing, so we left it.

  The boost starts where M8 falls to two VBP units, 0.6 to 0.9 of its idle
  current over the corners. M10 and M12 at ss_cold in the 40 kOhm range,
  from the loop bench's circuit on the schematic, before and after:

  ==========================  ===============  ===============
  Load on OUT                 Before, M12/M10  After, M12/M10
  ==========================  ===============  ===============
  zero scale                  51.0 / 33.7 uA   51.0 / 33.7 uA
  full scale (20 uA)          46.2 / 7.0 uA    64.5 / 25.3 uA
  80 uA more at zero scale    96.6 / 0 uA      105.7 / 8.4 uA
  ==========================  ===============  ===============

  With the 80 uA load SENSE sits 0.30 mV from REF. The boost costs 2.5 uA of
  supply at idle (MR's unit). Its filter time constant is 3.2 us, so a fast
  full-scale step that needs the boost (80 uA, in the third range) will see
  the output stage in class A for the first microseconds. That case has not
  been run.

Output noise of 136 to 147 uV after the load fix
  The noise bench gave 136 uV at ss_hot (111 uV before). A .noise run with the
  contributions listed showed the VBN diode in the bias distribution and M9
  near the top: VBN's flicker noise reached OUT through M10B. A 0.45 MOhm
  res_high_po and a 3.2 pF MIM now low-pass VBN at M10B's gate (110 kHz), and
  the noise is 124 uV at ss_hot (123 uV on the extracted core).

Systematic offset of 1 to 2.3 mV
  The pair's drains sit at A and X. A is Vgs3 plus the drop on R3, and X is
  Vgs6, so whenever the two differ the pair sees unequal Vds and the short
  input devices turn that into offset (about 1 mV for every 50 mV between A
  and X).
  The first circuit matched them at tt only (1.04 mV at ff_hot), and the wider
  M6 of the load fix made it -1.6 to -2.3 mV. Four attempts, each run on the
  transfer bench at the five corners without mismatch:

  1. M3, M4 and M14 at W = 8 to lower A: -0.73 to -0.89 mV, but the larger
     gates at A cost the ota bench 12 degrees at ff_cold (55 degrees).
  2. R3, R4 and R14 at L = 25 with M6 at 24/8: -0.61 to -0.80 mV, noise
     146 uV at ss_hot.
  3. The same resistors with M6 at 18/8: -0.29 to +0.55 mV, noise 147 uV.
  4. R3, R4 and R14 at L = 35 (about 10 kOhm) with M6 at 16/8: -0.38 to
     +0.42 mV.

  With the longer input pair of the next note the five corners read -0.28 to
  +0.32 mV on the extracted core, and the crossings -0.45 to +0.44 mV.

DC gain of 90.7 to 93.1 dB at four crossings
  ``make crossings`` found the 160 kOhm loop's DC gain under 95 dB at sf_hot
  (90.7 dB), sf_cold, ss_lowp_hot and ff_hot_lv, all at 1.62 V. An
  operating-point run at sf_hot showed M6 close to the edge of saturation (Vds
  0.45 V against a Vdsat of 0.31 V), because Y sits at VDD less the drop on R8
  and M8's Vsg, and the stage's gain fell from 300 to 87. Two changes, tried
  alone and together at the crossings:

  1. The input pair at L = 0.4 in place of 0.35 raises the first stage's
     gain (95.1 dB at sf_hot with L = 0.45 alone), but L = 0.45 left the tail
     0.156 V at sf_cold, against the 0.15 V row.
  2. M8 at 64/0.25 lowers its Vsg and so lifts Y (94.5 dB alone).

  Both together, with L = 0.4, give 96.6 dB at sf_hot on the schematic and
  97.1 dB or more at every crossing on the extracted core, with the tail at
  0.17 V at sf_cold. A longer feed-forward mirror (M12 and M13 at L = 1) gave
  gain too but cut the cancellation to 46 degrees, so it was not taken.

DC gain of 102.5 dB against the 110 dB stretch row
  The loop bench gave 102.5 to 107.4 dB at mid-scale, lowest at ff_hot in the
  160 kOhm range. An operating-point run with ac probes at X and Y split the
  gain at ff_hot into 34.0 dB from the pair into X, 50.0 dB from M6 into Y and
  18.5 dB from Y to OUT. At X the pair's own output resistance (0.24 MOhm at
  L = 0.4) stood against about 50 MOhm from the cascoded load (estimated from
  the operating point), so the first stage gave gm1 ro2 and no more. At Y,
  ro6 (2.4 MOhm) sets the gain, and there is no room for a cascode under Y,
  which sits at 0.33 V against M6's Vdsat of 0.19 V at sf_cold. The third
  stage works into ro12, ro10 and ro10B in parallel (74 kOhm at ff_hot) and
  was not changed.

  We cascoded the pair's drains (M1C, M2C). CS less X, which the pair and the
  cascode must share, is only 0.28 V at ff_hot and 0.24 V at fs_hot, so the
  cascode gate VCP is taken from a replica of the pair's source: M1R at M1's
  current density with its gate at INP, the drop on RCP and one cascode finger
  (MCR), fed by one VBP unit and sunk by half a VBN unit. The pair's Vds then
  follows the drop on RCP. Three sizes were run in turn on the loop, ota, step
  and noise benches at the five corners:

  1. Cascodes at 100/0.4 with RCP at 94 um gave 125.1 to 133.0 dB in the
     160 kOhm range, but the cancellation fell from 66.1 to 61.8 degrees at
     ff_cold, because of the cascodes' capacitance at the pair's drains.
  2. Cascodes at 40/0.35 read 65.3 degrees, but the pair kept only 55 mV at
     ss_cold, where the noise rose from 98 to 113 uV and the step took 1.72 us
     in place of 1.52 us.
  3. Cascodes at 40/0.3 in 5 um fingers, so that MCR is exactly one of them,
     and RCP at 130 um. The pair has 0.08 V at ss_cold to 0.17 V at ff_hot,
     and the cascodes keep 0.10 V at fs_hot.

  With the third size the first stage gives 53 to 63 dB, and the loop bench
  reads 117.2 to 133.6 dB over the five corners, both ranges and zero, half
  and full scale, and 116.6 dB or more at the crossings. The cancellation is
  66.2 degrees at ff_cold, the loop's phase margin 57.5 degrees at ff_hot at
  full scale (57.5 before), the noise 123.1 uV at ss_hot (122.2 before) and the
  slowest step 1.63 us (1.62 before). The systematic offset is now -0.03 to
  +0.03 mV, since the pair's Vds no longer follows X against A. The supply
  current at tt rises by 2.5 uA to 149.6 uA. These figures are from the
  schematic. With the cascodes, the class-AB control and the larger pair all
  drawn, the extracted core reads 122.8 dB at mid-scale (ff_hot, 160 kOhm
  range) and 118.3 dB at zero scale (ff_hot, 40 kOhm range) in ``make test``,
  so the stretch row is met.

Offset sigma of 1.25 mV against a design target of 1.2 mV
  The stretch row asks for 1.5 mV over the 40 fixed-seed samples at tt, and
  we design for 1.2 mV over 300 samples so that the fixed draws do not decide
  it. With the pair at 200/0.4 the schematic gave 1.25 mV over 300 samples and
  1.57 mV over the first 40. SKY130's mismatch model varies only the threshold
  of each transistor (5.86 mV um for pfet_01v8, 3.36 mV um for nfet_01v8) and
  the sheet resistance of each poly resistor. So we ran the transfer deck's
  operating point by hand at the same 300 seeds, which gives the bench's
  offset to the microvolt, read each device's threshold shift and each
  resistor's value, and fitted the offset to them by least squares. What the
  fit leaves, 0.08 mV, is the bias cells, the output stage and the range
  gates together.

  ===================  ===========  ===========  ========  ========  ========
  Term                 Sensitivity  Kit sigma    Expected  300       First 40
  ===================  ===========  ===========  ========  ========  ========
  Pair M1, M2          1.00         0.93 mV      0.92 mV   0.86 mV   1.00 mV
  Mirror M3, M4        0.315        2.37 mV      0.75 mV   0.81 mV   1.01 mV
  R3, R4               0.32 mV/%    0.45 %       0.14 mV   0.15 mV   0.14 mV
  Tail MT              0.041        1.04 mV      0.04 mV   0.05 mV   0.04 mV
  M7                   0.031        1.04 mV      0.03 mV   0.03 mV   0.03 mV
  Cascodes M3C, M4C    0.009        2.37 mV      0.02 mV   0.02 mV   0.02 mV
  M6                   0.060        0.30 mV      0.02 mV   0.02 mV   0.02 mV
  Rest                                                     0.08 mV   0.11 mV
  Total                                          1.20 mV   1.25 mV   1.57 mV
  ===================  ===========  ===========  ========  ========  ========

  The kit sigma is that of the difference between the two devices of a pair,
  or of the one device. The
  mirror's sensitivity is its degenerated gm over gm1, 55 uS over 173 uS, and
  the feed-forward copy M14 adds nothing because the main path's gain sits
  between it and the input. The first 40 draws run high on both the pair and
  the mirror and are correlated (+0.16), so the 40-sample row reads 1.25 times
  the 300-sample figure. Every change that lowers either big term also costs
  OTA margin, so we judged each one by the ota bench's worst margin
  (66.1 degrees at ff_cold before) and the loop bench's worst phase margin
  (57.5 degrees at ff_hot, full scale, 40 kOhm range):

  1. Pair at 200/0.8: the tail fell to 0.145 V at ss_cold and the ota bench
     read 59.2 degrees.
  2. Pair at 400/0.4: 54.8 degrees, although the tail rose to 0.241 V.
  3. Pair at 240/0.4: 1.194 and 1.499 mV, 63.9 and 57.0 degrees. At 280/0.4
     the margins were 61.8 and 56.5 degrees.
  4. R3, R4 and R14 at L = 42, so the mirror's degenerated gm falls by a
     tenth: 1.196 and 1.498 mV, but the systematic offset reached -0.51 mV
     at ss_cold. With M6 at 14.5/8 it was -0.35 to +0.30 mV, at 64.4 and
     56.4 degrees.
  5. Steps 3 and 4 together: 1.135 and 1.423 mV, 62.1 and 55.9 degrees, and
     the DC gain fell to 96.6 dB at ss_hot.
  6. Pair at 200/0.5: 64.0 and 57.2 degrees, but the tail fell to 0.147 V
     at the sf_cold crossing.
  7. Pair at 240/0.45: 1.157 and 1.454 mV, 62.8 and 56.8 degrees, and the
     tail at 0.164 V at sf_cold.

  For every 0.1 mV taken off the 40-sample figure, the larger pair cost the
  loop 0.6 to 0.75 degrees and the degeneration 1.5 degrees, while the ota
  bench lost about 2.5 to 3 degrees either way. So we took step 7.
  Its gm1 is 1.2 % higher (175 uS at tt), so Cc1 = CL gm1 / (gmf - gm1)
  asks for 1.8 % more capacitance. Cc1 is 36 um square (2.6 pF) in the
  schematic, 12 % over CL / 2, as the note on the class-AB control sets it
  for the loop's margin at full scale, so it covers the pair's 1.8 %. The
  mirror and its resistors are unchanged. Now the pair gives 0.80 mV and the mirror 0.74 mV
  of an expected 1.10 mV.

  ``signoff sim`` on the schematic now gives 1.157 mV over 300 samples and
  1.454 mV over the row's 40. Every other row holds at the five corners. The
  DC gain rose to 99.8 dB at ss_hot, the systematic offset reads -0.22 to
  +0.27 mV, the noise 121 uV at ss_hot and the settling 1.55 us, and the
  supply current is still 147 uA at tt.

  With the pair's cascodes added (previous note) the schematic gives
  1.17 mV over 300 samples and 1.36 mV over the row's 40, since the cascodes
  hold the pair's Vds and leave the mirror's share as it was. The extracted
  core reads 0.885 mV over the row's 40 in ``make test``, and 1.143 mV over
  300 samples at tt (``make offset300``), whose first 40 are the row's 40.

  The two netlists share one distribution but not the draws. SKY130's
  continuous FET models, which the runs include, shift each device's
  threshold by::

    sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)

  with sw_mm_vth0 at 5.856e-3 for pfet_01v8 and 3.356e-3 for nfet_01v8, in
  V um, where w is the device's whole width and mult its multiplier. The
  number of fingers (nf) does not enter. The kit's ngspice library writes the
  same term in its binned models, as vth0_slope / sqrt(l*w*mult). The
  schematic's M1 is one 240/0.45 device with nf = 24, so its sigma is
  5.856 / sqrt(108) = 0.563 mV. The extraction writes it as 24 devices of
  10/0.45, each with 2.76 mV of its own, and their mean has the same
  0.563 mV. With the same seed, the extraction's devices receive other draws
  than the schematic's, since there are more of them and they come in
  another order, so its first 40 samples are not the schematic's first 40.

  Over 300 draws the two read 1.17 and 1.143 mV, within the 4 % sampling
  spread of a 300-draw sigma. A sigma over 40 draws spreads by about 11 %
  (1 / sqrt(2 x 39)), so for a true 1.14 mV, 95 % of 40-draw figures fall
  between 0.89 and 1.40 mV. The row's 0.885 mV is a low set at the edge of
  that range (about 2 % of sets read lower), and the seven consecutive sets
  of 40 among the 300 read 0.885 to 1.247 mV. We design against the 300-draw
  figure, which meets the 1.5 mV stretch row.

Feedback network
----------------

CfL as one MIM square breaks the layout rules
  A single 3.6 pF square would be 42 um wide, and the kit's rules allow MIM
  plates under 40 um. CfL is four 0.9 pF squares in parallel.

Drawn core
----------

A unit 5 % short passes LVS only in theory
  The short_unit fault was planned as one RL unit drawn 5 % short, on the
  belief that LVS does not compare resistor bodies. signoff's LVS merges the
  four series units of RL and compares the string's length within 1 %, so the
  string came out 1.25 % short, LVS failed and no extraction was written. The
  planted unit is now 3 % short: LVS passes (0.75 % on the string) and the range
  ratio moves by about 0.75 %.

A sense tap on the force wire is harmless here
  With rc extraction of the drawn network, the resistance that the
  photocurrent and each sense tap share is 3.5 Ohm. Moving the 40 kOhm string's
  sense gate onto the force wire at the gates raises it to 13.8 Ohm, which moves
  the ratio by 0.03 %, so gain_ratio cannot see that slip. tb/kelvin.py reads
  the shared resistance from the rc extraction and fails above 10 Ohm (0.025 % of the
  40 kOhm string, half of the ratio's 0.05 % systematic budget), and
  the kelvin_tap fault plants that slip.

MIM capacitors read about 4 % high after extraction
  Magic's extraction rules for the kit count metal-3 to metal-4 overlap under
  every MIM as well as the MIM itself (0.084 fF/um2), so Cc1, Cc2, CLX, CBN,
  CfH and CfL each come out about 4 % high in the extracted netlist. Removing
  that overlap from the extraction of the amplifier alone lowered its phase
  margin by 0.6 to 1.5 degrees at tt. The extracted figures keep the kit's
  rules and so read that much optimistic.

Input pair metal
  Full-height source and drain metal on the pair's fingers put about 30 fF
  between A and CS, which cost the ota bench 3 degrees at the light load. The
  sources now take the upper 30 % of each finger and the drains the lower
  30 %.

The fill block draws nothing at first
  The kit's Magic technology locks the fillblock type, so a plain ``paint
  fillblock`` left the GDS without the fill-block layers and without an error.
  The script now unlocks the type for that one paint and reverts the lock.

The fill block makes Magic flag every via under it
  Magic reads the fill-block layers back from the GDS as obstruction types in
  each metal plane, wherever no metal is drawn. Its DRC then flagged 302 via1
  and 18 via2 enclosures inside the blocked area of the amplifier, although the
  kit's KLayout deck passed them. Every via of the amplifier now has pads
  0.06 um wider than the via on both of its metals. One stack on M13's gate bar
  keeps bare vias, because pads there come within 0.14 um of a strip of M12.

Top plates on X need the schematic's plates swapped
  With Cc1 and Cc2 turned so that X is on their top plates, LVS failed, since
  it compares the plates and the schematic had OUT and Y on top. The
  schematic's CC1 and CC2 now list X first. The two bottom plates are then on
  different nets, which needs 1.2 um between them (capm.2b) and 1.34 um from
  each MIM to the other bottom plate (capm.11), so Cc1 moved up to leave 1.5 um.
  X's capacitance to VSS in the rc extraction of signoff/bolmon_core.toml
  (``signoff extract``, every capacitor between X and VSS summed) fell from
  53.7 fF to 18.6 fF.

Metal over the mirror's gates
  The three mirror columns had unequal metal over their channels, with the X
  riser over M4's gate. In the two rows that replace them, the mirror's gates
  are contacted below the row and the cascodes' above theirs, and every strip
  leaves toward the band between the rows in m1, so no track crosses a channel.
  A rises between the two middle slots, X right of the rings and F up the left
  side. The mirror row's ring strap first met the VSS drop's via pad with a
  notch under 0.14 um of m1 (m1.2); the strap is now 0.4 um high there. The
  GDS check then found the dummy slots' ties 0.1 um over their own channels, and
  the ties now end at the diffusion's edge.

Systematic offset after the mirror rows
  On the C-only extraction (``signoff sim signoff/bolmon.toml transfer --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``) offset_systematic moved by
  -0.04 to -0.10 mV at every corner, from -0.279 to 0.323 mV before the layout
  repairs to -0.371 to 0.283 mV after them. The row holds within 0.5 mV. The
  shift comes from splitting M3, M4 and M14 into two fingers of 2 um, not from
  the wiring. On the schematic (the same command with ``--schematic`` at tt and
  ss_cold) nf = 1 gives -0.108 and -0.293 mV and nf = 2 gives -0.174 and
  -0.369 mV. The narrow-width behaviour of the 2 um fingers is the likely
  cause, but it was not traced further.

Bias distribution
-----------------

Replica currents 5.6 % low
  The reference diode first ran with a larger drain voltage than the OTA's
  cascoded sinks, so the mirrored unit currents came out at 2.36 uA in place of
  2.5 uA. The reference NMOS now has its own cascode at VBNC, so it sits at the
  same drain voltage as the devices that copy it.

Model
-----

The Verilog-A model (model/bolmon.va) is fitted to the extracted core at each
corner by tb/model.py, the model bench. Figures in these notes are from
``signoff sim signoff/bolmon.toml model`` at the five corners, both ranges.

Force gate read at 33 kOhm
  The first fit of the string took V(SENSE) / V(OUT) from an OTA bench without
  photocurrent, as in the ota bench. OUT sat at 0.8 V with no current in the
  string, so the string's bottom and the range gates sat at 0.8 V in place of
  REF, and at ss_cold the force gate read 32.8 kOhm against 0.76 kOhm in the
  closed loop. The model then settled 92 % slower than the transistors. The
  model's OTA deck now draws half-scale photocurrent, which puts the string's
  bottom at REF while OUT stays at mid-scale, and the gate reads 0.36 to
  0.89 kOhm.

Voltage coefficient from an offset
  Rf was first taken as V / I at each current, which turned the string's
  0.1 mV at zero current into a coefficient of -1.3 %/V and 2.6 LSB of INL in
  the long records. The string's voltage is now fitted as V0 + Rf I +
  vc Rf^2 I^2, which reads 160.0 kOhm and a coefficient of about 1e-8 per volt at
  tt.

Model agreement at ss_cold, 160 kOhm range
  The row was met within 0.2 to 3.7 % at every corner and range but this one,
  where four attempts left it near 20 %:

  1. The OTA as its gain on its load, behind a stiff output, gave 2.5 to 8 %
     elsewhere and 22.9 % here. Its loop gain agreed with the loop bench's
     within 0.1 dB and 1 degree at the crossover, but the photocurrent's path
     through Cf into the OTA's output impedance (5.8 kOhm between 10 kHz and
     3 MHz) was missing.
  2. The OTA as a transadmittance and an output admittance, with the string,
     photodiode and sampling capacitor outside it, reproduces that path: the
     transimpedance from IN to OUT with the OTA's input held agrees with the
     transistors' within 2 % up to 3 MHz and 4 % at 10 MHz. The
     transadmittance is fitted against the loaded gain times the fitted output
     admittance, so that the two fits' errors near their shared 900 Hz pole
     cancel. Fitted separately, they left a doublet there and every step took
     1.3 to 3.7 us. This gave 19.7 % here.
  3. The input pair's linear range, first taken as the open-loop slew rate over
     the gain-bandwidth, is now read from 10, 40 and 120 mV pulses at INN
     (96 to 139 mV). This gave 20.0 %.
  4. Weighting the 100 kHz to 10 MHz band five times in both fits gave 20.3 %.
     The weighting was taken out again after the fifth attempt, since it
     changed nothing that the string's fix did not.

  After these, a 1 % step showed that the rest was linear: the transistors
  overshot by 26 mV per volt of step at 0.7 us and the model by 21. The
  transistors' second undershoot peaked at 0.93 mV, just outside the 0.8 mV
  band, and the model's at 0.66 mV, inside it, so the transistors settled at
  1.53 us and the model at 1.22 us. The largest error left in the band was the
  string's: with its own capacitance lumped at the sense node, V(SENSE) /
  V(OUT) was off by 0.3 degrees near 1 MHz, and the force gate fitted at up to
  1.2 times its DC resistance to make up for it.

  5. The string is now four sections with its own capacitance spread over the
     inner nodes (0.55 pF at ss_cold in the 160 kOhm range). V(SENSE) / V(OUT)
     fits within 0.02 dB and 0.16 degrees at every corner, the force gate fits
     at its DC resistance within 10 %, and the row is met at every corner and
     range, at 0.1 to 3.1 % (3.1 % here) in the CI run.

A faulty core voided the model bench
  With the feed-forward mirror at half its ratio, the first model bench voided
  three of its ten runs: the 40 kOhm range at ss no longer reached mid-scale,
  and at ss_hot the step did not settle within its window. A void run gives no
  figure at all, so the model's OTA margin, which had dropped to 11 to 46
  degrees elsewhere, was not judged there, and signoff did not count the fault
  as caught. The bench now voids a run only when a simulation or the
  small-signal fit fails. A loop gain or a step that cannot be read leaves its
  own figures out with a note, so the agreement row reads those runs as not
  measured, while the OTA's margin is still printed.

Output clamp on the dominant node
  With the OTA as a transadmittance, the dominant node carries the output
  current times r0, not the output level. Its clamp at the output limits held
  the current to 11 uA where the output admittance alone asked for 140 uA, so
  the output crawled. The clamp was moved to OUT itself, which is where the
  wind-up below came from.

Wind-up at the rails
  With the clamp at OUT and nothing else, the dominant state ran to its full
  drive (a0 times the pair's linear range, 1e4 to 1e6 V) whenever OUT sat on a
  rail. Under 4 x full scale OUT rose to 2.92 V and took milliseconds to come
  back. Five attempts, run on the model bench at the five corners unless
  said otherwise:

  1. The drive fades as OUT reaches a rail, as 1 / (1 + exp(z)) with z capped
     at 80. The loop deck's operating point failed (gmin and source stepping),
     and the transient fallback left OUT at 0.036 V. Past the cap the drive
     no longer depended on OUT or the input, so Newton's steps swung from
     rail to rail.
  2. A steep term added to the dominant state past each rail, in place of the
     fade. The overload stopped at 1.2 us with its time step too small. The
     term closes a loop around the whole OTA whose gain is the drive over the
     knee's width, about 20 times a0, and it oscillated.
  3. The fade again, with an output current limit on the transadmittance's
     current. The step settled in 3.44 us against 1.40 us at tt, because
     the transadmittance's current carries g1 times OUT's swing in the
     middle of the band (160 uA for a 0.8 V step), and the limit clipped it.
     The limits now fade the drive too, on the current that OUT really
     delivers.
  4. The dominant state bounded a little past each rail, with a stiff clamp
     at OUT. The step settled 31 to 68 % away from the transistors, since
     the state swings by g1 r0 times OUT's step (14 V for 0.8 V at tt) in
     normal settling, far past any bound near the rails.
  5. The fade of attempt 3 gave a recovery 16 to 45 % faster than the
     transistors'. Their inner stages saturate (X at 0 V, Y at VDD), and OUT
     leaves the rail 0.25 to 0.45 us after SENSE crosses REF, where the model
     turned at once. The OTA bench now holds OUT on each rail for 20 us with
     900 mV at INN, and two states of the model hold the drive off for a
     saturation delay once the input turns. Read as the delay after 20 us
     beyond the delay after 1.5 us (0.17 to 0.42 us at the high rail), it
     gave a recovery within 1.1 to 24.7 %, but still fast by 70 ns at ff_hot,
     where IN comes back slowly and the transistors' first stage pulls X off
     its rail with a small input.

  The OTA bench now releases the long saturation with a 0.8 us ramp, about as
  fast as IN returns in the overload bench, and the model is run through the
  same steps (tb/model/rails.sp) with its delay set so that it leaves the rail
  when the transistors do (0.29 to 0.73 us at the high rail). The recovery
  agrees within 1.1 to 22.1 %. That deck first stopped at ss_cold with its
  time step too small, in the 1 kF and 1 GH feedback that holds the OTA
  bench's OUT at mid-scale, until it took KLU as the OTA bench does.

  A unity follower asked for 3 V still failed its operating point, landing at
  -1.86 V. The fade is now written as exp(-softplus(z)), with no cap, and a
  stiff clamp 20 mV past each rail keeps Newton's trial steps near the rails.
  The decks' operating points now converge by source stepping where gmin
  stepping fails, and tests/test_model.py runs that follower.

Charge at OUT lost by the compiler
  OpenVAF dropped the reactive part of ddt(V(out)) when it appeared in two
  contributions, and dropped co * ddt(V(out)) when it shared a contribution
  with the output's other terms. The output admittance read g0 alone in AC.
  The high-pass of the output admittance is now V(OUT) less its low-pass, the
  charge term stands alone, and tests/test_model.py checks the compiled model's
  transadmittance and output admittance against their equations.

Benches
-------

Phase margin read at one crossing, through a wrapped phase
  The loop and ota benches first took the phase at the last falling unity-gain
  crossing from ngspice's continuous phase. While a larger gm3 was tried in the
  third stage, the ota bench printed margins of 238 and 401 degrees, which the
  row would have taken as met: a sharp resonance below the crossing had moved
  the phase by more than 180 degrees between two points. A loop gain that
  crosses unity three times was also judged at its last crossing only. Both
  benches now write the real and imaginary parts of the gain on a sweep of 100
  points a decade, and tb/margin.py unwraps the phase up to the last crossing,
  takes the least margin over every crossing, and voids the run when the
  phase moves by more than 45 degrees between points, rises by more than
  90 degrees, or sits above 0 at a crossing.

Settling window closed after the next edge had begun
  The step bench first measured each edge's settling up to the next edge's
  50 % point. The output moves within the 10 ns edge, so the value taken as
  final was already off by more than the 0.8 mV band and every run of the
  40 kOhm range was reported as unsettled. Each window now ends at the last
  sample before the next edge leaves its level.

Noise analysis aborted
  ngspice ran no noise analysis because the photocurrent source had no AC
  value. The source now carries ``ac 1``.

Device current lost after ``reset``
  In the startup bench the bias check reads the drain current of the bias
  cell's output mirror. After ``alterparam`` and ``reset`` that vector was no
  longer saved, so the measure failed on the second ramp. The deck saves it
  again after the reset, and its measures sit a few microseconds before the end
  of each run, since a measure exactly at the stop time fell outside the data.

Loop gain rising again above 40 MHz on the extraction
  On the extracted core the loop bench read a loop gain that fell to 0.02 near
  25 MHz and then rose to 1.03 at 1 GHz at ss_hot, and tb/margin.py voided the
  run because the gain never left unity. The series voltage source between
  SENSE and INN measures the loop gain only while the gate at INN has a much
  higher impedance than the sense switch and the string behind SENSE. With the
  pair's gate and the extracted wiring at INN, that no longer holds above some
  tens of MHz, and the voltage ratio reads high. The bench now makes a second
  sweep with a current injected at the same point and combines the two ratios
  by Middlebrook's formula, T = (Tv Ti - 1) / (Tv + Ti + 2). On a test loop
  with a known answer (a gain of -10 behind 1 kOhm, driving 2 kOhm and 1 pF) the
  formula gave the exact loop gain from 1 kHz to 1 GHz, where the voltage ratio
  alone read 10.5 in place of 6.7. On the core at tt the phase margin moved by
  about 2 degrees and the gain margin past the crossover grew from 17 to 31 dB.

AC sweep noise in the ota bench
  While the load fix was tried, one variant's ota run read a gain that jumped by
  10 % from point to point between 8 and 100 kHz. The same deck swept from
  100 Hz was smooth, so the noise came from the sparse solver's pivot order,
  chosen at the 1 Hz start with the 1 GH and 1 F of the DC-only feedback. The
  bench still starts at 1 Hz, and tb/margin.py voids a run whose phase steps by
  more than 45 degrees between points. While the pair's cascodes were sized,
  the 100/0.4 variant's heavy sweep jumped again by up to 180 degrees near
  0.3 to 0.7 MHz at ff_hot, and its ss_hot run was voided as well. With KLU
  every corner was smooth. On the extraction with the repaired layout, the
  heavy-load sweep at ss_cold jumped by several dB from point to point between
  8 and 300 kHz, with a step of 92 degrees at 158 kHz. A hand rerun of that
  deck with 1 MH and 1 mF in the DC-only feedback was smooth and gave 72.9 and
  74.8 degrees at the two loads, against 72.4 and 73.5 before the repairs.

  With the pair's cascodes and the class-AB control the OTA's DC gain reaches
  140 dB and its dominant pole falls below 1 Hz, so a sweep from 1 Hz could no
  longer see a flat gain, and the default solver's sweeps broke up over most of
  the band at several corners. The ota bench and the model bench's OTA deck
  now use KLU, sweep from 10 mHz and couple the drive through 1 kF, which
  keeps the DC-only feedback's loop gain under 1e-2 at 10 mHz. The loop bench
  sweeps from 1 mHz and reads its DC gain there.

One sign-off call for every crossing bench
  A single ``signoff sim`` call of all the crossing benches with the loop's
  sweep stopped at once, since ``--at sampling=0,1`` reaches every bench of a
  call and signoff sim refuses the headroom deck, which never uses
  ``{sampling}``. The loop's own rows never take the sampling capacitor off at
  zero and full scale, so the loop now has a call of its own with ``--at``,
  and the other benches run at their rows' own points. The call of the other
  benches always exits with 1, because ``--corner`` takes the place of each
  row's corners and so judges supply_current and function_typ, rows of tt
  alone, at every crossing (up to 196 uA and 18 %). ``make crossings`` leaves
  exit 1 to the table, which does not judge those rows, and stops on any other
  exit.

REF's range read from OUT - REF
  The swing bench first took REF's working range as the stretch where
  OUT - REF stays within 1 mV of its value at 0.4 V. At tt that ended at
  0.71 V in the 160 kOhm range at zero photocurrent. A rerun of the deck with
  the sweep written out showed SENSE still on REF there and the tail at
  0.22 V: the photodiode's 50 MOhm shunt draws REF / 50 MOhm
  through the string, which moves OUT by 3.2 mV per volt of REF there. The
  bench now reads SENSE - REF, which is the loop's own error, together with
  the tail's 0.15 V.

make pytest on a fresh machine
  In a clone with a Python that had no pytest, ``make pytest`` stopped at
  once, since only ``make`` and ``make test`` installed the packages. It now
  installs them where missing too.
