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
crossover. The input pair is cascoded from a replica of its common source, and
a class-AB control of the output stage lets the pull-up follow the load, so
the pull-down keeps its bias from zero to full scale and OUT can source 80 uA
of DC load. The feedback strings are 20 equal res_high_po units in one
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
     - 0.89 mV
     - 0.89 mV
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
     - 3.9951 to 4.0078
     - 4.0078
     - tt, sample 23
     - extracted (C)
   * - Range gain ratio on the extracted array
     - 3.98 to 4.02
     - 3.9987
     - 3.9985
     - ff_cold
     - extracted (RC)
   * - Open-loop DC gain at mid-scale
     - 95 dB min
     - 132.7, 141.9 dB
     - 122.8 dB
     - ff_hot, 160 kOhm
     - extracted (C)
   * - Loop phase margin
     - 55 deg min
     - 64.0, 65.1 deg
     - 62.9 deg
     - ff_hot, 40 kOhm
     - extracted (C)
   * - OTA phase margin on its load (cancellation)
     - 60 deg min
     - 72.1, 75.4 deg
     - 65.1 deg
     - ff_cold
     - extracted (C)
   * - Settling to 0.1 % after a full-scale step
     - 2 us max
     - 1.40, 0.87 us
     - 1.73 us
     - ss_hot, 160 kOhm
     - extracted (C)
   * - Output noise, 1 kHz to 1 MHz, 160 kOhm
     - 150 uV max
     - 101.2 uV
     - 123.0 uV
     - ss_hot
     - extracted (C), .noise
   * - Supply current, no input
     - 160 uA max
     - 152.4 uA
     - 152.4 uA
     - tt, judged there only
     - extracted (C)
   * - Output after a cold supply ramp, half scale
     - 0.70 to 0.90 V
     - 0.801 V
     - 0.870 V
     - ss_hot
     - extracted (C)
   * - Transimpedance error, worse range
     - 2 % max
     - 0.0005 %
     - 0.0005 %
     - tt, judged there only
     - extracted (C)
   * - Smallest step over mean step, 0 to full scale
     - 0.5 min
     - 1.0000
     - 1.0000
     - every corner
     - extracted (C)
   * - Model settling against the transistors
     - 15 % max
     - 1.2, 1.5 %
     - 6.2 %
     - ss_cold, 40 kOhm
     - model against extracted (C)
   * - Open-loop DC gain, stretch
     - 110 dB min
     - 132.7, 141.9 dB
     - 122.8 dB (met)
     - ff_hot, 160 kOhm
     - extracted (C)
   * - Input offset sigma, stretch
     - 1.5 mV max
     - 0.89 mV
     - 0.89 mV (met)
     - tt, 40 samples
     - extracted (C)
   * - Gain margin past the crossover, to 100 MHz
     - 6 dB min
     - 28.9, 22.9 dB
     - 19.3 dB
     - ss_hot, 40 kOhm, capacitor off
     - extracted (C)
   * - Settling with the sampling capacitor off
     - 2 us max
     - 1.45, 0.84 us
     - 1.80 us
     - ss_hot, 160 kOhm
     - extracted (C)
   * - Input offset without mismatch
     - -0.5 to 0.5 mV
     - -0.012 mV
     - -0.034 mV
     - ss_cold
     - extracted (C)
   * - Input pair tail Vds, 160 kOhm range
     - 0.15 V min
     - 0.53 V
     - 0.20 V
     - ss_cold
     - extracted (C)
   * - Model OTA phase margin on the step's load
     - 60 deg min
     - 77.5, 77.0 deg
     - 72.3 deg
     - ff_cold, 160 kOhm
     - model fitted to extracted (C)
   * - Model recovery from four times full scale against the transistors
     - 25 % max
     - 2.6, 22.1 %
     - 22.1 %
     - tt, 40 kOhm
     - model against extracted (C)
   * - Model loop phase margin less the transistors'
     - -5 to 5 deg
     - +0.5, -3.1 deg
     - -3.2 deg
     - ss_hot, 40 kOhm
     - model against extracted (C)
   * - Model loop crossover against the transistors'
     - 15 % max
     - 1.4, 0.9 %
     - 3.2 %
     - ss_cold, 160 kOhm
     - model against extracted (C)
   * - OUT in the ota bench, held at mid-scale
     - 0.78 to 0.82 V
     - 0.800 V
     - 0.800 V
     - every corner
     - extracted (C)
   * - SENSE against REF in the loop bench, zero to full scale
     - -5 to 5 mV
     - -0.007 mV
     - -0.028 mV
     - ss_cold, 40 kOhm, full scale
     - extracted (C)
   * - Loop phase margin at zero, half and full scale
     - 55 deg min
     - 62.9 to 67.5 deg
     - 60.9 deg
     - ff_hot, 40 kOhm, full scale
     - extracted (C)
   * - Gain margin at zero, half and full scale
     - 6 dB min
     - 22.7 to 29.2 dB
     - 21.4 dB
     - ss_hot, 40 kOhm, zero scale
     - extracted (C)
   * - Open-loop DC gain at zero and full scale
     - 95 dB min
     - 129.1 to 142.7 dB
     - 118.3 dB
     - ff_hot, 40 kOhm, zero scale
     - extracted (C)
   * - OUT regulation sourcing 0 and 80 uA of DC load
     - -5 to 5 mV
     - -0.008 mV
     - -0.029 mV
     - ss_cold, 80 uA
     - extracted (C)
   * - OTA phase margin sourcing 80 uA
     - 60 deg min
     - 76.3, 78.7 deg
     - 69.7 deg
     - ff_cold
     - extracted (C)
   * - Core area
     - none
     - 35,817 um2
     -
     - 318.0 by 112.5 um
     - drawn layout

The fifteen rows above the area are the project's own. They guard the load
range, the systematic offset, the tail's headroom, the model's OTA, its
overload recovery and its loop, the operating points at which the ota and loop benches read their margins, the
margins over the whole input range and OUT's regulation under the third
range's DC load. The typical column gives the 160 kOhm range first where a row
runs in both ranges; for the rows over the input range it gives the spread at
tt. The area is bolmon_core.area_um2 from ``signoff run
signoff/bolmon_core.toml``. Both stretch rows are met. The same benches at
eleven crossing corners outside CI are in doc/crossings.rst.

Over the corners
----------------

Two rows are judged at tt only, and the locked limits give the reason for
each. The supply current row (supply_current) stands at tt because the
specification states the supply current at the typical corner only. The
transimpedance error row (function_typ) stands at tt because the absolute
transimpedance follows the poly sheet resistance, which the specification
bounds only at the typical corner. Over the five corners these figures spread
as below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Parameter
     - Min
     - Typical
     - Max
     - Min and max at
   * - Transimpedance, 160 kOhm range
     - 133.1 kOhm
     - 160.0 kOhm
     - 187.4 kOhm
     - ff_cold, ss_hot
   * - Transimpedance, 40 kOhm range
     - 33.27 kOhm
     - 40.00 kOhm
     - 46.86 kOhm
     - ff_cold, ss_hot
   * - Full-scale output above REF, 160 kOhm range
     - 0.666 V
     - 0.801 V
     - 0.939 V
     - ff_cold, ss_hot
   * - Full-scale output above REF, 40 kOhm range
     - 0.666 V
     - 0.800 V
     - 0.938 V
     - ff_cold, ss_hot
   * - Supply current, no input
     - 106.1 uA
     - 152.4 uA
     - 206.9 uA
     - ss_cold, ff_hot

The transimpedance and the supply current come from ``signoff sim
signoff/bolmon.toml transfer startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0 -j 3`` (rt_high_kohm and rt_low_kohm of the transfer bench, idd_ua
of the startup bench), and the full-scale output from the swing bench's run
below (out_fs_v), all on 2026-12-25 on the extracted core (C only) with the
bias cells from their schematics. The startup bench reads the supply current
30 us after the end of a 1 us and of a 1 ms ramp. The two readings differ by
up to 4 uA, and the table takes the lower one for the minimum and the higher
one elsewhere.

The strings follow the poly corner (high at ss, low at ff), so the
transimpedance moves by -17 to +17 % while the range ratio stays at 4.000.
The supply current follows the bias cell's current, which the same run reads
at 3.74 uA at ss_cold and 6.63 uA at ff_hot. At ff_hot the block draws
206.9 uA, above the 160 uA that binds at tt.

Offset over more samples
------------------------

The offset sigma rows judge the transfer bench's 40 fixed-seed samples at tt,
which give a rough sigma. Over 300 samples the extraction and the schematic
agree within the sampling spread of a 300-sample sigma, and both stay under the
1.5 mV of the stretch row.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 50

   * - Offset sigma
     - Samples at tt
     - Netlist
     - Run
   * - 0.885 mV
     - 40, the rows'
     - extracted (C)
     - ``make test`` (``signoff run signoff/bolmon.toml``)
   * - 1.143 mV
     - 300
     - extracted (C)
     - ``make offset300``
   * - 1.17 mV
     - 300
     - schematic
     - ``signoff sim signoff/bolmon.toml transfer --corner tt --samples 300
       --schematic``

The first 40 of the extraction's 300 samples are the rows' 40, and the seven
sets of 40 among the 300 read 0.885 to 1.247 mV. The design notes (Amplifier,
the offset sigma) explain the spread from the kit's mismatch model.

Output swing and overload
-------------------------

OUT follows the photocurrent linearly past full scale, by 24 % at ss_hot and
by more at the other corners. The swing bench
(tb/swing.sp) sweeps the photocurrent from zero to four times full scale in
the closed loop and takes the linear swing as OUT - REF where SENSE has left
its zero-current level by 1 mV, which is 1 mV of error at OUT. The clamp is OUT
at four times full scale.

======= ======= ======= ======= ======= ======= =======
\       160 kOhm range          40 kOhm range
------- ----------------------- -----------------------
Corner  Linear  x FS    Clamp   Linear  x FS    Clamp
======= ======= ======= ======= ======= ======= =======
tt      1.362   1.70    1.762   1.330   1.66    1.706
ss_cold 1.184   1.34    1.582   1.164   1.32    1.525
ss_hot  1.183   1.26    1.579   1.163   1.24    1.535
ff_cold 1.545   2.32    1.946   1.506   2.26    1.893
ff_hot  1.540   2.18    1.940   1.502   2.12    1.886
======= ======= ======= ======= ======= ======= =======

Linear is the swing in V above REF, x FS the same in units of full scale, and
Clamp is OUT in V. The figures come from ``signoff sim signoff/bolmon.toml swing
powerup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at range_sel=0,1 -j 3`` on
2026-12-25, on the extracted core (C only) with the bias cells from their
schematics. ``signoff run`` does not run this bench, since no row reads it.

Under overload OUT clamps 34 to 96 mV below VDD, lower in the 40 kOhm range,
where it sources more current. The photocurrent that the
string can no longer carry then pulls IN below VSS until the n+ junctions on
IN conduct. IN sits at -0.41 to -0.82 V at four times full scale (in_clamp_v,
same run), lowest at ss_cold in the 40 kOhm range.

When the photocurrent falls back, OUT stays on its clamp while the
photocurrent charges IN back up to REF, and for a few hundred nanoseconds more
while the OTA's inner stages come out of saturation. It then slews to its new
level and rings once. The recovery time runs from the release of four times
full scale, after 20 us, until OUT stays within 0.8 mV (0.1 % of full scale)
of mid-scale.

======= ========== ==========
Corner  160 kOhm   40 kOhm
======= ========== ==========
tt      2.81 us    1.37 us
ss_cold 3.77 us    2.03 us
ss_hot  3.76 us    2.17 us
ff_cold 2.19 us    1.21 us
ff_hot  2.21 us    1.24 us
======= ========== ==========

These are recovery_transistor_us of the model bench, which runs the overload
bench (tb/overload.sp) on the transistors beside the model, from the
``make test`` run named under Performance, on the extracted core (C only)
with the bias cells from their schematics. The Verilog-A model recovers
within 22.1 % of these figures (Model, below).

Power-up
--------

The powerup bench (tb/powerup.sp) ramps VDD from 0 V in 1 us with every node
at 0 V, REF and RANGE rising with the supply and the photodiode at half scale
throughout. The power-up time runs from the end of the ramp until OUT stays
within 0.8 mV (0.1 % of full scale) of its final level. OUT's drift over the
last 20 us of the 150 us run (drift_mv) reads 0 at every corner.

======= ========== ==========
Corner  160 kOhm   40 kOhm
======= ========== ==========
tt      15.7 us    16.9 us
ss_cold 21.9 us    23.2 us
ss_hot  18.5 us    20.7 us
ff_cold 12.9 us    13.2 us
ff_hot  11.2 us    12.1 us
======= ========== ==========

The figures are from the same run as the output swing, on the extracted core
(C only) with the bias cells from their schematics. A slow supply ramp was not
timed.

Range of REF
------------

The same swing bench sweeps REF from 0 to 1.4 V in 10 mV steps, at zero and at
full-scale photocurrent in each range. The block works where SENSE - REF stays
within 1 mV of its value at 0.4 V and the input pair's tail keeps 0.15 V, the
limit of the tail_headroom row. OUT - REF is no guide, since the photodiode's
50 MOhm shunt draws REF / 50 MOhm through the string.

======= ============= ============= ============= =============
Corner  Zero scale    Full scale,   Full scale,   Working range
                      160 kOhm      40 kOhm
======= ============= ============= ============= =============
tt      0.09 to 0.78  0.08 to 0.78  0.08 to 0.78  0.09 to 0.78
ss_cold 0.08 to 0.44  0.07 to 0.44  0.07 to 0.44  0.08 to 0.44
ss_hot  0.19 to 0.71  0.19 to 0.65  0.20 to 0.63  0.20 to 0.63
ff_cold 0.07 to 0.82  0.04 to 0.82  0.04 to 0.82  0.07 to 0.82
ff_hot  0.23 to 1.09  0.23 to 1.09  0.23 to 1.09  0.23 to 1.09
======= ============= ============= ============= =============

The figures are in V, from the same run. Over the five corners REF may lie
between 0.23 and 0.44 V, so the 0.4 V reference has 40 mV of room above it at
ss_cold, to the sweep's 10 mV step. The upper end is the tail's at every
corner but ss_hot at full scale, where OUT reaches its clamp first (the tail
still has 0.21 to 0.23 V there).
At the lower end the loop no longer holds SENSE at REF. That end is set at
zero scale, where OUT stands at REF, except at ss_hot, where the 40 kOhm range
at full scale sets it 10 mV higher. Only DC was run away from 0.4 V, and the
margins and the settling there were not.

RANGE input levels
------------------

RANGE drives two inverters in bolmon_fbnet, which drive the range gates. The
range_pin bench (tb/range_pin.sp) sweeps RANGE from VSS to VDD in steps of
VDD / 400 through 1 kOhm, in the closed loop with 5 uA of photocurrent, so OUT
moves from REF + 0.8 V to REF + 0.2 V as the 40 kOhm range takes over. Low
holds while OUT stays within 1 mV of its level with RANGE at VSS, and high
from where OUT is within 1 mV of its level with RANGE at VDD.

======= ======= ========== ========== ========== ==============
Corner  VDD     Low up to  Threshold  High from  Supply added
======= ======= ========== ========== ========== ==============
tt      1.80 V  0.874 V    0.880 V    0.886 V    29.7 uA
ss_cold 1.62 V  0.751 V    0.766 V    0.769 V    1.0 uA
ss_hot  1.62 V  0.815 V    0.836 V    0.838 V    12.2 uA
ff_cold 1.98 V  0.916 V    0.918 V    0.926 V    57.1 uA
ff_hot  1.98 V  0.966 V    0.973 V    0.997 V    90.4 uA
======= ======= ========== ========== ========== ==============

The figures come from ``signoff sim signoff/bolmon.toml range_pin --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3`` on 2026-12-25, on the extracted core
(C only) with the bias cells from their schematics. Supply added is the most
that the supply current rises over its value with RANGE at VSS while RANGE
sits between the rails. RANGE reads low at 0.75 V or less and high at 1.0 V or
more at every corner. It is a static pin and should sit at a rail, since a
level near the threshold costs up to 90 uA of supply.

Area
----

The drawn core measures 318.0 by 112.5 um, 35,817 um2 (bolmon_core.area_um2
from ``signoff run signoff/bolmon_core.toml``, drawn layout). The bias cell and
the bias distribution are not drawn yet, so the block's whole area is not
known, and the core's figure leaves them out.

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
input offset and the input pair's linear range, which sets the slew rate. In
large signal the drive into the dominant pole fades as OUT reaches a rail or
its current reaches the source or sink limit, and after a long stay on a rail
it is held off for the inner stages' saturation delay once the input turns,
so the model does not wind up, and it comes back from overload about as the
circuit does. The rails follow VDD and VSS. Its string is the selected string's resistance in four
sections with the string's own capacitance spread between them, the feedback
capacitor, the sense node's capacitance, the force gate and the force gate's
junction, which holds IN at -0.4 to -0.8 V in overload. The photodiode and the
sampling capacitor stay outside it.

The model bench (tb/model.py) fits every parameter at each corner from block
simulations of the extracted core and the bias cells, then runs the
transistors and the model side by side on the step bench, the overload bench
and the loop bench. The table gives both figures of each pair from the
``make test`` run named under Performance. Recovery is the time from the
release of four times full scale until OUT stays within 0.8 mV of mid-scale.

.. list-table::
   :header-rows: 1
   :widths: 9 8 14 14 14 14 9 18

   * - Corner
     - Range
     - Step, transistors / model
     - Recovery, transistors / model
     - Loop margin, transistors / model
     - Crossover, transistors / model
     - Model OTA margin
     - Poles nearest the zero pair, and their nearest zero
   * - tt
     - 160 kOhm
     - 1.400 / 1.383 us (1.2 %)
     - 2.81 / 2.74 us (2.6 %)
     - 64.0 / 64.5 deg
     - 1.70 / 1.73 MHz (1.4 %)
     - 77.5 deg
     - pair at 4.98 MHz (Q 0.89), zero at 5.20 MHz
   * - tt
     - 40 kOhm
     - 0.867 / 0.880 us (1.5 %)
     - 1.37 / 1.67 us (22.1 %)
     - 65.1 / 62.0 deg
     - 3.43 / 3.46 MHz (0.9 %)
     - 77.0 deg
     - pair at 4.34 MHz (Q 1.33), zero at 4.58 MHz
   * - ss_cold
     - 160 kOhm
     - 1.731 / 1.657 us (4.3 %)
     - 3.77 / 3.53 us (6.4 %)
     - 64.9 / 64.6 deg
     - 1.41 / 1.45 MHz (3.2 %)
     - 76.1 deg
     - pair at 4.16 MHz (Q 1.54), zero at 4.20 MHz
   * - ss_cold
     - 40 kOhm
     - 1.037 / 1.101 us (6.2 %)
     - 2.03 / 2.08 us (2.3 %)
     - 66.5 / 63.9 deg
     - 2.87 / 2.92 MHz (1.9 %)
     - 76.5 deg
     - pair at 3.81 MHz (Q 1.50), zero at 3.98 MHz
   * - ss_hot
     - 160 kOhm
     - 1.732 / 1.663 us (3.9 %)
     - 3.76 / 3.08 us (18.1 %)
     - 65.7 / 66.7 deg
     - 1.42 / 1.46 MHz (3.0 %)
     - 78.9 deg
     - pair at 3.93 MHz (Q 0.90), zero at 4.04 MHz
   * - ss_hot
     - 40 kOhm
     - 1.212 / 1.205 us (0.6 %)
     - 2.17 / 1.97 us (9.2 %)
     - 64.8 / 61.6 deg
     - 2.80 / 2.85 MHz (1.6 %)
     - 78.0 deg
     - pair at 3.35 MHz (Q 1.53), zero at 3.55 MHz
   * - ff_cold
     - 160 kOhm
     - 1.033 / 1.014 us (1.8 %)
     - 2.19 / 2.22 us (1.1 %)
     - 63.9 / 64.1 deg
     - 2.27 / 2.31 MHz (1.4 %)
     - 72.3 deg
     - pair at 6.69 MHz (Q 0.86), zero at 7.06 MHz
   * - ff_cold
     - 40 kOhm
     - 0.609 / 0.596 us (2.1 %)
     - 1.21 / 1.31 us (8.7 %)
     - 65.8 / 64.3 deg
     - 4.69 / 4.74 MHz (1.1 %)
     - 74.7 deg
     - pair at 6.23 MHz (Q 0.77), zero at 7.23 MHz
   * - ff_hot
     - 160 kOhm
     - 1.100 / 1.081 us (1.7 %)
     - 2.21 / 2.15 us (2.7 %)
     - 63.3 / 63.7 deg
     - 2.15 / 2.18 MHz (1.4 %)
     - 74.0 deg
     - 5.73 MHz (Q 0.96), zero at 5.48 MHz; 6.39 MHz (Q 0.50), zero at 6.10 MHz
   * - ff_hot
     - 40 kOhm
     - 0.655 / 0.640 us (2.3 %)
     - 1.24 / 1.26 us (2.3 %)
     - 62.9 / 60.9 deg
     - 4.33 / 4.36 MHz (0.7 %)
     - 77.1 deg
     - 5.30 MHz (Q 0.86), zero at 5.58 MHz; 6.93 MHz (Q 0.50), zero at 6.23 MHz

The poles are the two poles of the loaded gain nearest its zero pair, each
with its nearest zero. Where the output node's pair sits closest to the
output admittance's corner rather than to the zero pair, the model shows that
corner as its nearest zero. Over the five corners and both ranges the model
takes OUT's high rail 34 to 49 mV below VDD and its low rail -3 to 101 mV
above VSS, source and sink limits of 63 to 128 uA and 51 to 91 uA, and a
saturation delay of 0.29 to 0.73 us at the high rail and up to 89 ns at the
low one.

``make records`` runs the long records on the model fitted at tt and ss_cold:
the transfer curve at 1024 points in each range and a 1 ms power-control cycle
of steps between 10 % and 90 % of full scale (doc/records.rst). INL and DNL are
below 0.001 LSB, since the fitted string is linear to about 1e-8 per volt, and
every step of the cycle settles within 1.21 us.

Curves
------

The curves are drawn by doc/plots.py from the runs that ``make plots`` made on
2026-12-25 from the present circuit, with the class-AB control and the pair's
cascodes, on the extracted core (C only) with the bias cells from their
schematics.

.. figure:: transfer.png

   Transfer at tt in both ranges (transfer bench).

.. figure:: loop_gain.png

   Loop gain at tt in both ranges, mid-scale input, sampling capacitor
   attached (loop bench, Middlebrook injection at the OTA's inverting input).

.. figure:: step.png

   Full-scale step at the slowest corner and range (ss_hot, 160 kOhm), on the
   transistors and on the Verilog-A model fitted at that corner (model bench).

.. figure:: noise.png

   Output noise density of the 160 kOhm range at tt and mid-scale, estimated
   from .noise (noise bench).

.. figure:: layout.png

   The drawn core (amplifier on the right, feedback array on the left), from
   the GDS that ``make layout`` draws.

Open items
----------

Every row is met, and both configurations end in SIGNOFF PASS in ``make
test``. Both stretch rows (DC gain of 110 dB and offset sigma of 1.5 mV) are
met. signoff/pending lists the specification's later work, which is not built
yet: the third range (third_range) and the offset trim DAC (offset_trim).
