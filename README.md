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
feed-forward device's current. The feedback strings are 20 equal res_high_po
units in one interdigitated row, and the range switches sit at the summing end
of the strings in Kelvin pairs: the force gate carries the photocurrent into IN,
and the sense gate joins the string's bottom to the OTA's inverting gate without
carrying current, so no switch resistance enters the gain. The bias is a
constant-gm beta multiplier on the same poly as the feedback resistors.

| Cell | View | Ports |
|---|---|---|
| bolmon_ota | xschem/bolmon_ota.sch | VDD VSS INP INN OUT VBP VBPC VBN VBNC |
| bolmon_fbnet | xschem/bolmon_fbnet.sch, typed out by xschem/bolmon_fbnet.py | VDD VSS OUT IN SENSE RANGE |
| bolmon_bias | xschem/bolmon_bias.sch | VDD VSS IREF |
| bolmon_biasdist | xschem/bolmon_biasdist.sch | VDD VSS IREF VBP VBPC VBN VBNC |
| bolmon_core | spice/bolmon_core.spice | VDD VSS REF IN SENSE INN OUT RANGE VBP VBPC VBN VBNC |
| bolmon | spice/bolmon.spice | VDD VSS IN REF OUT RANGE |

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's
machines, which judges every row of the specification over the corners and the
mismatch samples. Only a last line of `SIGNOFF PASS` is signed off. While rows
or parts are open, the run ends in `SIGNOFF OPEN`, and signoff/pending lists
each open item with its reason.

## Commands

`make` builds the netlists from the schematics and runs the main benches at the
typical corner, then prints the table of their rows.

`make test` runs the measurement scripts' tests, then `signoff run` on each
configuration in signoff/, and prints signoff/pending.

The benches are plain ngspice decks in tb/, and the measurement scripts beside
them need Python with numpy (pytest for the tests). doc/design_review.rst keeps
the review of the plan, and doc/design_notes.rst the failures met in the design.
