Design notes
============

These notes keep each design failure met while building the first transistor
circuit, with its cause and the fix. Figures are from the schematic at the named
corner.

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
  width, which brings the systematic offset to -0.24 mV.

Feedback network
----------------

CfL as one MIM square breaks the layout rules
  A single 3.6 pF square would be 42 um wide, and the kit's rules allow MIM
  plates under 40 um. CfL is four 0.9 pF squares in parallel.

Bias distribution
-----------------

Replica currents 5.6 % low
  The reference diode first ran with a larger drain voltage than the OTA's
  cascoded sinks, so the mirrored unit currents came out at 2.36 uA in place of
  2.5 uA. The reference NMOS now has its own cascode at VBNC, so it sits at the
  same drain voltage as the devices that copy it.

Benches
-------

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
