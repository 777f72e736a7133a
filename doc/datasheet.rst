BOLMON datasheet
================

BOLMON is a transimpedance front end for the monitor photodiode of a laser
bias and power-control loop, on SKY130 with the 1.8 V devices. The
photodiode's cathode connects to IN, and the output rises from the 0.4 V
reference by the photocurrent times the selected feedback resistance: 160 kOhm
for 0 to 5 uA with RANGE low, 40 kOhm for 0 to 20 uA with RANGE high. Full
scale is 0.8 V above REF in both ranges. OUT drives the next stage's 2 pF
sampling capacitor directly, and stays stable whether that capacitor is
attached or not. The block has no trim, and its untrimmed input offset sigma
is 2 mV or less.

Block diagram
-------------

::

                  +---------------------------- bolmon_core ---------------------------+
  REF ----------->| INP                                                                |
                  |      bolmon_ota          OUT --+-- RH 16 x 10k --+ bH -- force H --+ |
  OUT <-----------|-------------------------------+|-- CfH 1.1p -----+ bH -- sense H --|-+
                  |   3 stages, RNMC,              |-- RL  4 x 10k --+ bL -- force L --+ | |
                  |   one feed-forward stage       +-- CfL 3.6p -----+ bL -- sense L --|-+
  IN  <---------->|---------------------------------------------------------- IN ------+ |
                  |      INN <------------------------------------------------- SENSE ---+
                  +-----^--------------------------------------------------------------+
                        | VBP VBPC VBN VBNC
   bolmon_bias (beta multiplier, static start-up) -> bolmon_biasdist (cascoded mirrors)

The amplifier is a three-stage reversed nested Miller OTA with one
feed-forward stage. Its two left-half-plane zeros sit on its two non-dominant
poles, so the transimpedance loop sees a single-pole amplifier out to its
crossover. The feedback strings are 20 equal res_high_po units in one
interdigitated row, with a MIM feedback capacitor across each string. The range
gates sit at the summing end of the strings in Kelvin pairs: the force gate
carries the photocurrent into IN, and the sense gate joins the string's bottom
to the OTA's inverting input without carrying current, so no gate resistance
enters the gain or the range ratio. The bias is a constant-gm beta multiplier
on the same poly as the feedback strings.

Pins
----

========= ========= ===========================================================
Pin       Direction Function
========= ========= ===========================================================
VDD       supply    1.62 to 1.98 V
VSS       supply    ground, substrate
IN        input     photodiode cathode; the photocurrent is drawn out of IN
REF       input     0.4 V reference level, 1 kOhm source impedance or less
OUT       output    REF plus photocurrent times Rf, into 2 pF
RANGE     input     static range select: low 160 kOhm, high 40 kOhm
========= ========= ===========================================================

Operating conditions
--------------------

=============================== ==============================================
Condition                       Value
=============================== ==============================================
Supply                          1.62 to 1.98 V
Temperature                     -40 to 85 C
Photodiode                      5 pF with 50 MOhm shunt
Photocurrent                    0 to 5 uA (160 kOhm), 0 to 20 uA (40 kOhm)
Load at OUT                     2 pF sampling capacitor, attached or off
Corners judged                  tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V,
                                -40 and 85 C, high poly and MIM), ff_cold and
                                ff_hot (1.98 V, -40 and 85 C, low poly and
                                MIM)
=============================== ==============================================

Performance
-----------

The figures below come from ``make test`` in the CI run of this revision on a
clean clone on 2026-12-25, which ran ``signoff run`` on both configurations at
the five corners, with the mismatch rows from 40 fixed-seed samples at tt.
Every bench holds the drawn core from its extraction and the bias cell and
bias distribution from their schematics. "Extracted (C)" is the core's
capacitance-only extraction (signoff/bolmon.toml), "extracted (RC)" its
extraction with resistance (signoff/bolmon_core.toml). Typical is tt, with the
160 kOhm range first where a row runs in both ranges. Noise is an estimate
from .noise, since ngspice's devices are silent in transient.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 12 18 14

   * - Parameter
     - Limit
     - Typical
     - Worst
     - At
     - Source
   * - Input offset sigma, untrimmed
     - 2 mV max
     - 1.58 mV
     - 1.58 mV
     - tt, 40 samples
     - extracted (C)
   * - Range gain ratio, 160 kOhm over 40 kOhm
     - 3.98 to 4.02
     - 4.0000
     - 4.0000
     - every corner
     - extracted (C)
   * - Range gain ratio, every mismatch sample
     - 3.98 to 4.02
     - 3.9938 to 4.0081
     - 4.0081
     - tt, sample 8
     - extracted (C)
   * - Range gain ratio on the extracted array
     - 3.98 to 4.02
     - 3.9988
     - 3.9985
     - ff_cold
     - extracted (RC)
   * - Open-loop DC gain at mid-scale
     - 95 dB min
     - 105.2, 105.8 dB
     - 102.3 dB
     - ff_hot, 160 kOhm
     - extracted (C)
   * - Loop phase margin
     - 55 deg min
     - 63.0, 61.0 deg
     - 58.6 deg
     - ff_hot, 40 kOhm
     - extracted (C)
   * - OTA phase margin on its load (cancellation)
     - 60 deg min
     - 70.9, 71.8 deg
     - 64.3 deg
     - ff_cold, light end
     - extracted (C)
   * - Settling to 0.1 % after a full-scale step
     - 2 us max
     - 1.29, 0.88 us
     - 1.53 us
     - ss_cold, 160 kOhm
     - extracted (C)
   * - Output noise, 1 kHz to 1 MHz, 160 kOhm
     - 150 uV max
     - 100.0 uV
     - 122.8 uV
     - ss_hot
     - extracted (C), .noise
   * - Supply current, no input
     - 160 uA max
     - 147.4 uA
     - 147.4 uA
     - tt
     - extracted (C)
   * - Output after a cold supply ramp, half scale
     - 0.70 to 0.90 V
     - 0.801 V
     - 0.870 V
     - ss_hot
     - extracted (C)
   * - Transimpedance error, worse range
     - 2 % max
     - 0.0012 %
     - 0.0012 %
     - tt
     - extracted (C)
   * - Smallest step over mean step, 0 to full scale
     - 0.5 min
     - 1.0000
     - 0.99999
     - ss_hot
     - extracted (C)
   * - Model settling against the transistors
     - 15 % max
     - 2.1, 1.0 %
     - 3.1 %
     - ss_cold, 160 kOhm
     - model against extracted (C)
   * - Open-loop DC gain, stretch
     - 110 dB min
     - 105.2, 105.8 dB
     - 102.3 dB (missed)
     - ff_hot, 160 kOhm
     - extracted (C)
   * - Input offset sigma, stretch
     - 1.5 mV max
     - 1.58 mV
     - 1.58 mV (missed)
     - tt, 40 samples
     - extracted (C)
   * - Gain margin past the crossover, to 100 MHz
     - 6 dB min
     - 28.3, 31.0 dB
     - 21.2 dB
     - ss_hot, 40 kOhm, capacitor off
     - extracted (C)
   * - Settling with the sampling capacitor off
     - 2 us max
     - 1.35, 0.87 us
     - 1.59 us
     - ss_cold, 160 kOhm
     - extracted (C)
   * - Input offset without mismatch
     - -0.5 to 0.5 mV
     - -0.11 mV
     - 0.32 mV
     - ff_hot
     - extracted (C)
   * - Input pair tail Vds, 160 kOhm range
     - 0.15 V min
     - 0.54 V
     - 0.21 V
     - ss_cold, full scale
     - extracted (C)
   * - Model OTA phase margin on the step's load
     - 60 deg min
     - 74.6, 71.7 deg
     - 70.8 deg
     - ss_hot, 40 kOhm
     - model fitted to extracted (C)
   * - OUT in the ota bench, held at mid-scale
     - 0.78 to 0.82 V
     - 0.800 V
     - 0.800 V
     - every corner
     - extracted (C)
   * - SENSE against REF in the loop bench
     - -5 to 5 mV
     - -0.11, -0.11 mV
     - 0.32 mV
     - ff_hot, 160 kOhm
     - extracted (C)
   * - Core area
     - none
     - 32,122 um2
     -
     - 285.5 by 112.5 um
     - drawn layout

The seven rows above the area are the project's own. They guard the load
range, the systematic offset, the tail's headroom, the model's OTA, and the
operating points at which the ota and loop benches read their margins. The area is
bolmon_core.area_um2 from ``signoff run signoff/bolmon_core.toml``. The two
stretch rows are missed and gate nothing. The same benches at eleven crossing
corners outside CI meet every binding row (doc/crossings.rst). Forty samples
give a rough sigma: 300 samples of the schematic at tt gave 1.25 mV.

Supply rejection
----------------

Supply rejection is not a row of the specification. It is read by the
project's own bench, tb/psrr.sp, in the closed loop at mid-scale with the
sampling capacitor attached, from VDD to OUT. The figures come from
``signoff sim signoff/bolmon.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--at range_sel=0,1`` on 2026-12-25, on the extracted core (C only) with the bias
cells from their schematics. ``signoff run`` does not run this bench, since no
row reads it.

======= ======= ======= ======= ======= ======= =======
\       160 kOhm range          40 kOhm range
------- ----------------------- -----------------------
Corner  1 kHz   100 kHz 1 MHz   1 kHz   100 kHz 1 MHz
======= ======= ======= ======= ======= ======= =======
tt      73.0    44.7    12.2    73.2    48.1    21.6
ss_cold 66.6    44.5    11.2    66.8    49.9    20.4
ss_hot  72.1    44.0    10.1    72.5    49.2    19.0
ff_cold 74.2    47.3    16.5    74.4    50.4    25.8
ff_hot  74.1    46.9    15.5    74.3    50.2    24.8
======= ======= ======= ======= ======= ======= =======

The figures are in dB, the ratio of the supply's swing to OUT's.

Rejection falls with the loop gain above 100 kHz, and more in the 160 kOhm
range, whose noise gain is higher. Near the loop's crossover (about 4 MHz at tt)
it is only 5 to 7 dB, so supply noise there reaches OUT almost unattenuated.

Model
-----

model/bolmon.va is the Verilog-A model for system simulation and long records.
Its OTA is a transadmittance (a dominant pole, a zero pair, a pole pair, and a
right-half-plane zero with a pole beyond it) with an output admittance, the
input offset, the input pair's linear range, which sets the slew rate, and soft
output limits. Its string is the selected string's resistance in four sections
with the string's own capacitance spread between them, the feedback
capacitor, the sense node's capacitance and the force gate. The photodiode and
the sampling capacitor stay outside it. The model bench (tb/model.py) fits
every parameter at each corner from block simulations of the extracted core
and the bias cells, then runs the transistors and the model on the step
bench's full-scale step. Figures are from the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 12 12 26

   * - Corner
     - Range
     - Transistors
     - Model
     - Error
     - Model OTA margin
     - Model loop margin
     - Doublets, poles against the zero pair
   * - tt
     - 160 kOhm
     - 1.292 us
     - 1.264 us
     - 2.1 %
     - 74.6 deg
     - 63.3 deg
     - 5.46 and 6.25 MHz against 5.44 MHz
   * - tt
     - 40 kOhm
     - 0.884 us
     - 0.875 us
     - 1.0 %
     - 71.7 deg
     - 60.3 deg
     - 5.65 and 6.89 MHz against 5.56 MHz
   * - ss_cold
     - 160 kOhm
     - 1.529 us
     - 1.482 us
     - 3.1 %
     - 74.8 deg
     - 65.2 deg
     - 5.37 and 6.41 MHz against 4.97 MHz
   * - ss_cold
     - 40 kOhm
     - 1.122 us
     - 1.111 us
     - 1.0 %
     - 71.7 deg
     - 63.6 deg
     - 5.61 and 7.18 MHz against 5.04 MHz
   * - ss_hot
     - 160 kOhm
     - 1.280 us
     - 1.282 us
     - 0.1 %
     - 75.4 deg
     - 64.7 deg
     - 4.26 and 4.95 MHz against 4.39 MHz
   * - ss_hot
     - 40 kOhm
     - 1.220 us
     - 1.213 us
     - 0.6 %
     - 70.8 deg
     - 60.4 deg
     - 4.44 and 5.49 MHz against 4.47 MHz
   * - ff_cold
     - 160 kOhm
     - 0.955 us
     - 0.935 us
     - 2.1 %
     - 70.9 deg
     - 63.0 deg
     - 7.59 and 8.38 MHz against 7.07 MHz
   * - ff_cold
     - 40 kOhm
     - 0.626 us
     - 0.620 us
     - 1.0 %
     - 72.1 deg
     - 61.0 deg
     - 7.81 and 9.19 MHz against 7.25 MHz
   * - ff_hot
     - 160 kOhm
     - 1.030 us
     - 1.002 us
     - 2.7 %
     - 72.9 deg
     - 62.2 deg
     - 5.75 and 6.35 MHz against 6.16 MHz
   * - ff_hot
     - 40 kOhm
     - 0.673 us
     - 0.661 us
     - 1.7 %
     - 73.6 deg
     - 57.6 deg
     - 5.89 and 6.95 MHz against 6.31 MHz

The doublets are the transadmittance's lowest non-dominant pole and the
output node's pole, each against the zero pair, which is complex at every
corner. The poles sit at 0.97 to 1.42 times the zero pair's frequency, which
is the double pole-zero cancellation seen from the model. The transistors' loop bench gives 63.0 and
61.0 degrees at tt against the model's 63.3 and 60.3.

``make records`` runs the long records on the model fitted at tt and ss_cold:
the transfer curve at 1024 points in each range and a 1 ms power-control cycle
of steps between 10 % and 90 % of full scale (doc/records.rst). INL and DNL are
below 0.001 LSB, since the fitted string is linear to about 1e-8 per volt, and
every step of the cycle settles within 1.21 us.

Curves
------

The curves are drawn by doc/plots.py from the runs that ``make plots`` made on
2026-12-25, on the extracted core (C only) with the bias cells from their
schematics.

.. figure:: transfer.png

   Transfer at tt in both ranges (transfer bench).

.. figure:: loop_gain.png

   Loop gain at tt in both ranges, mid-scale input, sampling capacitor
   attached (loop bench, Middlebrook injection at the OTA's inverting input).

.. figure:: step.png

   Full-scale step at the slowest corner and range (ss_cold, 160 kOhm), on the
   transistors and on the Verilog-A model fitted at that corner (model bench).

.. figure:: noise.png

   Output noise density of the 160 kOhm range at tt and mid-scale, estimated
   from .noise (noise bench).

.. figure:: layout.png

   The drawn core (amplifier on the right, feedback array on the left), from
   the GDS that ``make layout`` draws.

Open items
----------

Nothing is open. signoff/pending lists no item, and both configurations end in
SIGNOFF PASS in the CI run. The two stretch rows (DC gain of 110 dB and offset
sigma of 1.5 mV) are missed, and gate nothing.
