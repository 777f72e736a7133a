# BOLMON

BOLMON is a monitor-photodiode transimpedance front end on SKY130 for the laser
bias and power-control loop of an optical transceiver. The photodiode's cathode
is the input IN, so the photocurrent is drawn out of IN and the output rises
from the 0.4 V reference REF by the photocurrent times the feedback resistance.
One static pin selects the range: RANGE low gives 160 kOhm for 0 to 5 uA, RANGE
high gives 40 kOhm for 0 to 20 uA. Full scale is 0.8 V above REF in both ranges,
and OUT drives a 2 pF sampling capacitor directly. The block has no trim. Its
headline figure is an untrimmed input offset sigma of 2 mV or less.

```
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
```

The amplifier is a three-stage reversed nested Miller OTA with one feed-forward
stage, sized for double pole-zero cancellation, so that the transimpedance loop
sees a single-pole amplifier out to its crossover. The input pair is cascoded,
with the cascodes' gate taken from a replica of the pair's common source, so
the first stage's gain is no longer set by the short pair's own output
resistance. The output stage reuses the feed-forward device's current, and a
fixed pull-down on a filtered bias takes a share of that current so that the
second stage's gm stays above the third's. A class-AB control holds the
pull-down's bias as OUT sources current: when the third stage's current falls
below two bias units, the shortfall is filtered at 50 kHz and added to the
feed-forward diode, so the pull-up follows the load (up to 80 uA at ss_cold)
while the signal path stays as it was. OUT carries 3 pF of MIM on chip, so the
OTA's load stays between 4 and 7.5 pF while the next stage's sampling
capacitor comes and goes. The feedback strings are 20 equal res_high_po
units in one interdigitated row, and the range switches sit at the summing end
of the strings in Kelvin pairs: the force gate carries the photocurrent into IN,
and the sense gate joins the string's bottom to the OTA's inverting gate without
carrying current, so no switch resistance enters the gain. The bias is a
constant-gm beta multiplier on the same poly as the feedback resistors; the
tail's bias line is low-passed at 40 kHz, so the bias cells' noise stays out of
the band where the loop's noise gain is high.

| Cell | View | Ports |
|---|---|---|
| bolmon_ota | xschem/bolmon_ota.sch | VDD VSS INP INN OUT VBP VBPC VBN VBNC |
| bolmon_fbnet | xschem/bolmon_fbnet.sch, typed out by xschem/bolmon_fbnet.py | VDD VSS OUT IN SENSE RANGE |
| bolmon_bias | xschem/bolmon_bias.sch | VDD VSS IREF |
| bolmon_biasdist | xschem/bolmon_biasdist.sch | VDD VSS IREF VBP VBPC VBN VBNC |
| bolmon_core | spice/bolmon_core.spice; layout drawn by layout/bolmon_core.tcl | VDD VSS REF IN SENSE INN OUT RANGE VBP VBPC VBN VBNC |
| bolmon | spice/bolmon.spice | VDD VSS IN REF OUT RANGE |

## Layout

The core (amplifier and feedback network) is one Magic cell, drawn by
layout/bolmon_core.tcl with the kit's own device generators and straight
painted wires; `make layout` writes build/layout/bolmon_core.gds. The feedback
network sits on the left: the 20 resistor units and two dummies in one row in
the schematic's order, the MIM feedback capacitors beside it and the range
gates above them, with each string's sense wire leaving its bottom head from a
contact of its own. The amplifier sits on the right, with the input pair as a
two-by-four common-centroid array of six-finger units (ABBA over BAAB) with a
dummy finger at each end, in one well tied to CS. Its cascodes M1C and M2C
stand in the same well beside the pair's two rows, as two-finger units in the
same order with dummies, so the pair's drain tracks run straight on into the
cascodes' sources. The cascodes' bias leg sits below them: MBR, M1R and MCR in
a well of their own tied to CSR, RCP in ten 13 um pieces, and MBN, whose gate
takes VBN on m4 along the VSS rail.
Under the pair, the load and feed-forward mirror and its cascodes stand in two
rows of eight slots, M3 M4 M14 M14 M4 M3 between two dummy slots, so each
device has half of its fingers on either side of the centre (two fingers of
W = 2 um for each mirror device, nf = 2 in the schematic, and two of the
cascode's four). No metal crosses a channel of these rows, because the strips
leave toward the band between the rows, where m2 tracks join them. R3, R14 and
R4 stand in one row between two dummy units. Cc1 and Cc2 have their top plates
on X and their bottom plates on OUT and Y, so X carries no bottom plate's
capacitance to the substrate. Every guard ring is contacted and strapped in
metal to its rail, and the kit's fill block covers the feedback array, the
degeneration resistors, the mirror rows, the pair, R8 and RBN, so that chip
fill puts no floating metal over them. The bias cell and the bias distribution
stay schematic.

The class-AB control of the output stage is split up so that F and G3 stay
short. MK and MD stand above M10 with MK's gate dropped onto the G3 bar, MR and
MRC stand right of R8 on the PMOS row's gate line, and MB sits in the gap left
of the amplifier with its drains on F's band track. RF continues the RBN row to
the right as 22 more 50 um pieces with CF above both, and the quiet nodes N and
NF reach them under the MIMs and over the top of the core.

`make gdscheck` reads the built GDS with KLayout's Python (layout/check_gds.py)
and checks what DRC and LVS can't see. It fails on a guard ring whose net does
not carry its rail's label (VSS for a p+ ring, VDD, CS or S8 for the n+ ring of
a well), on a resistor body or a matched device outside any of the five metal
fill-block layers, on wiring over a channel of the mirror rows, and on a MIM
whose bottom plate is on X.
tests/test_layout_gds.py runs it on small layouts with known answers and on the
built core, and the ring_untied fault plants an untied ring.

The core measures 318.0 by 112.5 um (35,817 um2, bolmon_core.area_um2 from
`signoff run signoff/bolmon_core.toml`). doc/layout.png is drawn from the built
GDS by doc/layout_plot.py (`make doc/layout.png`, with KLayout's Python).

## Results

The figures below come from `make test` on this revision, which ran `signoff
run` on both configurations: every bench at the five corners of the
specification, with the mismatch rows from the transfer bench's 40 fixed-seed
samples at tt. In signoff/bolmon.toml every bench holds the drawn core from its
C-only extraction and the bias cell and bias distribution from their
schematics; signoff/bolmon_core.toml runs the transfer bench on the core's
extraction with resistance. Noise is an estimate from .noise. Both
configurations end in SIGNOFF PASS. signoff/pending lists the specification's
later work, the third range and the offset trim DAC, which is not built yet.
signoff's table says "met on the schematic" for these rows because the bias
cells are schematics; the core in them is its extraction. Both stretch rows
are met. Forty samples give a rough sigma: 300 samples of the extraction at tt
(`make offset300`) gave 1.143 mV, and their first 40 are the row's 0.885 mV.
300 samples of the schematic at tt (`signoff sim signoff/bolmon.toml transfer
--corner tt --samples 300 --schematic`) gave 1.17 mV, and their first 40 gave
1.36 mV. doc/datasheet.rst gives the typical figures beside the worst, and the
figures over the corners.

| Row | Limit | Worst | Where | Least to greatest | Netlist | Status |
|---|---|---|---|---|---|---|
| Input offset sigma, untrimmed, V(IN) - V(REF) at zero photocurrent | at most 2 mV | 0.88537 mV | tt, sigma of 40 samples |  | extracted core (C only) | met |
| Ratio of the range gains, 160 kOhm over 40 kOhm | at least 3.98, at most 4.02 | 4 | tt |  | extracted core (C only) | met |
| Ratio of the range gains in every mismatch sample | at least 3.98, at most 4.02 | 4.0078 | tt sample 23 | 3.9951 to 4.0078 | extracted core (C only) | met |
| Ratio of the range gains on the extracted array (signoff/bolmon_core.toml) | at least 3.98, at most 4.02 | 3.9985 | ff_cold | 3.9985 to 3.9989 | extracted core (R and C) | met |
| Open-loop DC gain at mid-scale output, feedback network and load attached | at least 95 dB | 122.82 dB | ff_hot range_sel=0 | 122.82 to 141.85 dB | extracted core (C only) | met |
| Phase margin of the transimpedance loop | at least 55 deg | 62.944 deg | ff_hot range_sel=1 | 62.944 to 66.546 deg | extracted core (C only) | met |
| OTA phase margin with its design load, showing the double pole-zero cancellation | at least 60 deg | 65.143 deg | ff_cold | 65.143 to 76.367 deg | extracted core (C only) | met |
| Settling to 0.1 % of full scale after a full-scale current step, both edges | at most 2 us | 1.7315 us | ss_hot range_sel=0 | 0.60911 to 1.7315 us | extracted core (C only) | met |
| Output noise from 1 kHz to 1 MHz, 160 kOhm range, estimated from .noise | at most 150 uV | 123 uV | ss_hot | 71.981 to 123 uV | estimate from .noise, extracted core | met |
| Supply current with no input current | at most 160 uA | 152.4 uA | tt | 151.09 to 152.4 uA | extracted core (C only) | met |
| Output after a cold supply ramp, half-scale input in the 160 kOhm range | at least 0.7 V, at most 0.9 V | 0.8701 V | ss_hot | 0.73376 to 0.8701 V | extracted core (C only) | met |
| Transimpedance error against 160 kOhm and 40 kOhm, worse range | at most 2 % | 0.00053949 % | tt |  | extracted core (C only) | met |
| Smallest output step over the mean step, zero to full scale, worse range | at least 0.5 | 1 | ss_cold |  | extracted core (C only) | met |
| Settling time of the Verilog-A model against the transistor circuit | at most 15 % | 6.1614 % | ss_cold range_sel=1 | 0.63764 to 6.1614 % | model against extracted core (C only) | met |
| Open-loop DC gain, stretch | at least 110 dB | 122.82 dB | ff_hot range_sel=0 | 122.82 to 141.85 dB | extracted core (C only) | met (stretch) |
| Input offset sigma, stretch | at most 1.5 mV | 0.88537 mV | tt, sigma of 40 samples |  | extracted core (C only) | met (stretch) |
| Highest loop gain past the crossover, up to 100 MHz, below unity, sampling capacitor attached and off | at least 6 dB | 19.275 dB | ss_hot range_sel=1 sampling=0 | 19.275 to 29.054 dB | extracted core (C only) | met |
| Settling to 0.1 % of full scale after a full-scale current step, sampling capacitor off | at most 2 us | 1.7971 us | ss_hot range_sel=0 sampling=0 | 0.59007 to 1.7971 us | extracted core (C only) | met |
| Input offset without mismatch, V(IN) - V(REF) at zero photocurrent | at least -0.5 mV, at most 0.5 mV | -0.034042 mV | ss_cold | -0.034042 to 0.019981 mV | extracted core (C only) | met |
| Vds of the input pair's tail, zero and full-scale input, 160 kOhm range | at least 0.15 V | 0.19657 V | ss_cold | 0.19657 to 0.83273 V | extracted core (C only) | met |
| Phase margin of the model's OTA on the step bench's load, fitted to the core at the corner | at least 60 deg | 72.274 deg | ff_cold range_sel=0 | 72.274 to 78.924 deg | model fitted to extracted core (C only) | met |
| Recovery of the Verilog-A model from four times full scale against the transistors', to 0.1 % of full scale | at most 25 % | 22.109 % | tt range_sel=1 | 1.0911 to 22.109 % | model against extracted core (C only) | met |
| Loop phase margin of the Verilog-A model less the transistors', loop bench at mid-scale | at least -5 deg, at most 5 deg | -3.1595 deg | ss_hot range_sel=1 | -3.1595 to 0.94268 deg | model against extracted core (C only) | met |
| Loop crossover of the Verilog-A model against the transistors', loop bench at mid-scale | at most 15 % | 3.2366 % | ss_cold range_sel=0 | 0.68044 to 3.2366 % | model against extracted core (C only) | met |
| OUT in the ota bench, held at mid-scale by the DC-only feedback, both ends of the load range | at least 0.78 V, at most 0.82 V | 0.79997 V | ss_cold | 0.79997 to 0.80002 V | extracted core (C only) | met |
| SENSE against REF in the loop bench at zero, mid and full scale, where the margins are read | at least -5 mV, at most 5 mV | -0.028446 mV | ss_cold frac=1 range_sel=1 | -0.028446 to 0.023903 mV | extracted core (C only) | met |
| Phase margin of the transimpedance loop at zero, mid and full scale, sampling capacitor attached | at least 55 deg | 60.892 deg | ff_hot frac=1 range_sel=1 | 60.892 to 70.112 deg | extracted core (C only) | met |
| Highest loop gain past the crossover, up to 100 MHz, below unity, at zero, mid and full scale | at least 6 dB | 21.416 dB | ss_hot frac=0 range_sel=1 | 21.416 to 29.274 dB | extracted core (C only) | met |
| Open-loop DC gain at zero and full scale, feedback network and load attached | at least 95 dB | 118.29 dB | ff_hot frac=0 range_sel=1 | 118.29 to 145.48 dB | extracted core (C only) | met |
| OUT against its set point in the ota bench, sourcing 0 and 80 uA of DC load besides the string's current | at least -5 mV, at most 5 mV | -0.029291 mV | ss_cold iload=8e-05 | -0.029291 to 0.023426 mV | extracted core (C only) | met |
| OTA phase margin with its design load while OUT sources 80 uA of DC load | at least 60 deg | 69.669 deg | ff_cold iload=8e-05 | 69.669 to 82.035 deg | extracted core (C only) | met |

The last fifteen rows are the project's own. The same benches at eleven crossing
corners outside CI (`make crossings`, extracted core, the loop at zero, half
and full scale) meet every row judged there. Their figures are in
doc/crossings.rst.

The plots in doc/ are drawn by doc/plots.py from the runs that `make plots`
leaves in build/signoff, all with the extracted core (C only) and the bias
cells from their schematics. transfer.png, loop_gain.png and noise.png show
the circuit at tt. The loop gain's unity crossing and phase margin are read as
tb/margin.py reads them, and the noise legend gives the noise bench's own total
from 1 kHz to 1 MHz. step.png overlays the transistor circuit and the
Verilog-A model from one run of the model bench, at the corner and range of
the slowest step (ss_hot, 160 kOhm range). The plots and doc/layout.png were
last drawn by `make plots` from the circuit with the class-AB control and the
pair's cascodes.

## Model

model/bolmon.va is the behavioural model for system simulation and long
records, compiled by OpenVAF (`make model`). It holds two modules. bolmon_ota
(pins INP, INN, OUT, VDD, VSS) is the OTA as a transadmittance (a dominant
pole, the zero pair and pole pair of the double pole-zero cancellation, a
right-half-plane zero and a pole beyond it), an output admittance, the input
offset and the input pair's linear range, which sets the slew rate. Its large
signal follows the transistors: the drive into the dominant pole fades as OUT
reaches a rail (set from VDD and VSS) or its current reaches the source or
sink limit, and after a long stay on a rail the drive is held off for the
inner stages' saturation delay once it turns. So the model does not wind up.
bolmon_string is the selected string's resistance with its voltage
coefficient, its feedback capacitance, the sense node's capacitance, the force
gate and the force gate's junction, which catches IN below ground in overload.
The photodiode and the sampling capacitor stay outside the model as plain
elements. The model is continuous-time only.

The model bench (tb/model.py, a command bench) fits every parameter at each
corner from block simulations of the extracted core and the bias cells: the
OTA's gain, output impedance, pulse response and rail steps on the step
bench's load (tb/model/ota.sp), with OUT also held at mid-scale for the
current limits, and the string's resistance and the offset from a DC sweep of
the closed loop (tb/model/string.sp). The OTA bench also holds OUT on each
rail for 20 us and releases it with a ramp, and the model, run through the
same steps (tb/model/rails.sp), takes the saturation delay with which it then
leaves the rail when the transistors do. It then runs the transistors and the
model side by side on three benches and prints each pair of figures:

| Bench | Transistors | Model | Compared |
|---|---|---|---|
| Full-scale step | tb/step.sp | tb/model/step.sp | settling time (settle_error_pct, locked row) |
| Four times full scale for 20 us, then mid-scale | tb/overload.sp | tb/model/overload.sp | recovery to 0.1 % of full scale (recovery_error_pct) |
| Loop gain at mid-scale | tb/loop.sp | tb/model/loop.sp | phase margin and crossover (loop_pm_error_deg, loop_crossover_error_pct) |

It also prints the model's own figures: its OTA's crossover and phase margin
on the step's load, and the two poles of the loaded gain nearest the zero
pair, each with its Q and its nearest zero. The poles and zeros come from the
transadmittance and from the nodal matrices of OUT with its output admittance
and load, so a pole of the output admittance shows up as a zero. At tt in the
160 kOhm range the loaded gain has a pole pair at 4.98 MHz (Q 0.89), with the
output admittance's corner at 5.20 MHz as its nearest zero and the zero pair
at 5.44 MHz, which is the double pole-zero cancellation seen from the model
(`signoff sim signoff/bolmon.toml model --corner tt`). Long records run on the
fitted model (`make records`, doc/records.rst).

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's
machines, which judges every row of the specification over the corners and the
mismatch samples, and for the drawn core also checks DRC, LVS and extraction.
Only a last line of `SIGNOFF PASS` is signed off. While rows or parts are open,
the run ends in `SIGNOFF OPEN`, and signoff/pending lists each open item with
its reason. signoff/bolmon.toml holds the specification's rows and the
project's own, with the circuit faults kelvin_sense and ff_mirror_half (the
latter twice, once caught by the transistors' cancellation row and once by the
model's OTA margin); signoff/bolmon_core.toml holds the drawn core's row and
its layout faults short_unit, kelvin_tap and ring_untied.

## Commands

`make` builds the netlists from the schematics, draws the core's layout and runs
the main benches at the typical corner, then prints the table of their rows.

`make layout` draws the core into build/layout/bolmon_core.gds with Magic.

`make gdscheck` runs the checks of the built GDS (rings, fill block, mirror channels, MIM plates).

`make model` compiles model/bolmon.va into build/model/bolmon.osdi, which every
simulation loads.

`make records` fits the model at tt and ss_cold and runs the long records on
it: the transfer curve at 1024 points in each range and a 1 ms power-control
cycle. It writes doc/records.rst, failures too.

`signoff sim signoff/bolmon.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`
runs the supply-rejection bench (tb/psrr.sp), which no row judges. Three more
benches serve the datasheet alone: swing (tb/swing.sp) sweeps the photocurrent
to four times full scale and REF over its range, powerup (tb/powerup.sp) times
OUT's settling after a cold supply ramp, and range_pin (tb/range_pin.sp) sweeps
RANGE between the rails. `signoff sim signoff/bolmon.toml swing powerup --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at range_sel=0,1 -j 3` and the same for
range_pin without `--at` run them. The overload bench (tb/overload.sp) holds
four times full scale for 20 us and then returns to mid-scale, and prints
OUT's and IN's clamp levels. The model bench runs it beside the model, and
`signoff sim signoff/bolmon.toml overload --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--at range_sel=0,1` runs it alone.

`make offset300` runs the transfer bench over 300 mismatch samples of the
extraction at tt into build/signoff/offset300 and prints the offset rows of its
table. It takes about 33 minutes on three cores.

`make kelvin` extracts the core with resistance and prints the resistance that
the photocurrent and each sense tap share at the bottom of its string
(tb/kelvin.py); above 10 Ohm it fails.

`make plots` runs the benches behind the plots and redraws them: the step
bench at the five corners, the transfer, loop and noise benches at tt without
mismatch samples, and the model bench at the corner of the slowest step. It
installs matplotlib with pip where it is missing, and redraws doc/layout.png
too. The step and tt runs take about a minute on two cores. Once the runs exist,
`python3 doc/plots.py` redraws the plots alone, and fails naming any run or
file that is missing.

`make test` runs the measurement scripts' tests and `make kelvin`, then
`signoff run` on each configuration in signoff/, and prints signoff/pending. It
takes about 22 minutes on 8 cores.

`make crossings` runs `signoff sim` on tb/crossings.toml at its eleven
crossing corners, outside CI, in two calls one after the other, each on three
cores (about 5 minutes in all). The loop has a call of its own, swept over both
ranges, the sampling capacitor on and off, and zero, half and full scale, since
`--at` reaches every bench of a call. The ota, step, transfer (without
mismatch samples), startup and headroom benches run at their rows' own points.
tb/crossings.py then writes doc/crossings.rst from the calls' spec/values.csv:
the worst figure of each row at each corner, with its limit and whether it was
met. A missed or void row fails the target after the table is written. The
rows of tt alone (supply_current, function_typ), which `--corner` would judge
at every crossing, the mismatch rows and the stretch rows are left out of the
table.

The benches are plain ngspice decks in tb/, and the measurement scripts beside
them need Python with numpy and scipy (pytest for the tests); the model needs
OpenVAF. doc/datasheet.rst is the datasheet. doc/design_review.rst keeps
the review of the plan, and doc/design_notes.rst the failures met in the design.
