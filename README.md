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
sees a single-pole amplifier out to its crossover. Its output stage reuses the
feed-forward device's current, and a fixed pull-down on a filtered bias takes a
share of that current so that the second stage's gm stays above the third's.
OUT carries 3 pF of MIM on chip, so the OTA's load stays between 4 and 7.5 pF
while the next stage's sampling capacitor comes and goes. The feedback strings are 20 equal res_high_po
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
| bolmon_core | spice/bolmon_core.spice | VDD VSS REF IN SENSE INN OUT RANGE VBP VBPC VBN VBNC |
| bolmon | spice/bolmon.spice | VDD VSS IN REF OUT RANGE |

## Results

The figures below come from one `make signoff` run on 2026-12-24 (`signoff run
signoff/bolmon.toml`): every bench at the five corners of the specification,
with the mismatch rows from the transfer bench's 40 fixed-seed samples at tt.
Every figure is from the schematic of every block (xschem netlists with the
kit's junction areas and estimated wire loads), and noise is an estimate from
.noise. No layout is extracted yet. The run ends in SIGNOFF OPEN: every row is
met except the Verilog-A model's agreement, which is not built yet (see
signoff/pending).

| Row | Limit | Worst | Where | Least to greatest | Status |
|---|---|---|---|---|---|
| Input offset sigma, untrimmed, V(IN) - V(REF) at zero photocurrent | at most 2 mV | 1.5665 mV | tt, sigma of 40 samples |  | met on the schematic |
| Ratio of the range gains, 160 kOhm over 40 kOhm | at least 3.98, at most 4.02 | 4 | ss_hot |  | met on the schematic |
| Ratio of the range gains in every mismatch sample | at least 3.98, at most 4.02 | 3.9935 | tt sample 7 | 3.9935 to 4.0048 | met on the schematic |
| Open-loop DC gain at mid-scale output, feedback network and load attached | at least 95 dB | 102.47 dB | ff_hot range_sel=0 | 102.47 to 107.37 dB | met on the schematic |
| Phase margin of the transimpedance loop | at least 55 deg | 60.598 deg | ff_hot range_sel=1 | 60.598 to 66.923 deg | met on the schematic |
| OTA phase margin with its design load, showing the double pole-zero cancellation | at least 60 deg | 66.522 deg | ff_cold | 66.522 to 83.721 deg | met on the schematic |
| Settling to 0.1 % of full scale after a full-scale current step, both edges | at most 2 us | 1.5496 us | ss_hot range_sel=0 | 0.57884 to 1.5496 us | met on the schematic |
| Output noise from 1 kHz to 1 MHz, 160 kOhm range, estimated from .noise | at most 150 uV | 122.66 uV | ss_hot | 71.028 to 122.66 uV | met on the schematic |
| Supply current with no input current | at most 160 uA | 147.06 uA | tt | 145.91 to 147.06 uA | met on the schematic |
| Output after a cold supply ramp, half-scale input in the 160 kOhm range | at least 0.7, at most 0.9 V | 0.87005 V | ss_hot | 0.73355 to 0.87005 V | met on the schematic |
| Transimpedance error against 160 kOhm and 40 kOhm, worse range | at most 2 % | 0.0012969 % | tt |  | met on the schematic |
| Smallest output step over the mean step, zero to full scale, worse range | at least 0.5 | 0.99999 | ss_hot | 0.99999 to 1 | met on the schematic |
| Settling time of the Verilog-A model against the transistor circuit | at most 15 % |  |  |  | not measured |
| Open-loop DC gain, stretch | at least 110 dB | 102.47 dB | ff_hot range_sel=0 | 102.47 to 107.37 dB | missed on the schematic (stretch) |
| Input offset sigma, stretch | at most 1.5 mV | 1.5665 mV | tt, sigma of 40 samples |  | missed on the schematic (stretch) |
| Highest loop gain past the crossover, up to 100 MHz, below unity, sampling capacitor attached and off | at least 6 dB | 13.828 dB | ss_hot range_sel=0 sampling=1 | 13.828 to 23.003 dB | met on the schematic |
| Settling to 0.1 % of full scale after a full-scale current step, sampling capacitor off | at most 2 us | 1.6254 us | ss_hot range_sel=0 sampling=0 | 0.56021 to 1.6254 us | met on the schematic |
| Input offset without mismatch, V(IN) - V(REF) at zero photocurrent | at least -0.5, at most 0.5 mV | 0.33571 mV | ff_hot | -0.29286 to 0.33571 mV | met on the schematic |
| Vds of the input pair's tail, zero and full-scale input, 160 kOhm range | at least 0.15 V | 0.20789 V | ss_cold | 0.20789 to 0.84315 V | met on the schematic |

The last four rows are the project's own. The same benches at eleven crossing
corners outside CI (`make crossings`, schematic) meet every row; their figures
are in doc/crossings.rst.

The plots in doc/ (loop_gain.png, step.png, transfer.png, noise.png) are
generated by doc/plots.py from the typical-corner runs that `make benches`
leaves in build/; they show the schematic at tt of the first circuit and are
not yet redrawn for the present sizing.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's
machines, which judges every row of the specification over the corners and the
mismatch samples. Only a last line of `SIGNOFF PASS` is signed off. While rows
or parts are open, the run ends in `SIGNOFF OPEN`, and signoff/pending lists
each open item with its reason.

## Commands

`make` builds the netlists from the schematics and runs the main benches at the
typical corner, then prints the table of their rows.

`python3 doc/plots.py` (it needs matplotlib) redraws the plots from the runs
that `make` leaves in build/.

`make test` runs the measurement scripts' tests, then `signoff run` on each
configuration in signoff/, and prints signoff/pending.

`make crossings` runs the benches once at the crossing corners of
tb/crossings.toml (outside CI) and writes doc/crossings.rst, failures too.

The benches are plain ngspice decks in tb/, and the measurement scripts beside
them need Python with numpy (pytest and scipy for the tests). doc/design_review.rst keeps
the review of the plan, and doc/design_notes.rst the failures met in the design.
