Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and with small
numerical models. Each finding below was checked, the plan was changed, and the
last column names the run or test that now covers the case. A second reading of
the plan raised one more case (S1), kept here in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The PMOS input pair leaves its tail under 0.15 V at ss, -40 C and 1.62 V
       when the pair is long (50/0.5 needs 1.07 V of gate drive at 4 uA).
     - blocks rows at ss_cold
     - Short pair (L = 0.45 um, which leaves the tail 0.16 V at the sf_cold
       crossing) in weak inversion, in one n-well tied
       to the common source.
     - the project's row tail_headroom (``tb/headroom.sp``): an operating
       point of the whole circuit at zero and full-scale input prints the
       tail's Vds, which must be 0.15 V or more at every corner (0.20 V at
       ss_cold, 1.62 V, on the extracted core in ``signoff run
       signoff/bolmon.toml``, and 0.157 V at the sf_cold crossing).
   * - R2
     - The loop was budgeted with the feed-forward asymptote of the OTA, not
       with gm1/Cc1 below the doublets, so the 160 kOhm loop crossed close to
       its feedback pole and settled slowly at ss_hot.
     - blocks settling
     - gm1, gm2, gm3 and gmf raised by 1.5 with Cc unchanged (gm1/Cc1 =
       12.5 MHz in the plan, 11.6 MHz in the present sizing from its tt
       operating point), CfH of 1.1 pF, settling budgeted from the
       closed-loop poles.
     - settling and phase_margin rows at every corner.
   * - R3
     - Narrow resistor units (1.41 um) gave 0.16 % ratio sigma, so the
       40-sample ratio row would fail about one seed set in ten.
     - blocks gain_ratio_mismatch
     - Units 2.85 um wide, their length set for 10 kOhm with heads at tt.
     - gain_ratio_mismatch (40 samples) and function_typ.
   * - R4
     - Range switches at the string tops sit near 0.85 V, where both devices
       of a gate are off at ss_cold, 1.62 V.
     - blocks function at ss_cold
     - Switches at the summing end of the strings, all near 0.4 V, in Kelvin
       force and sense pairs.
     - transfer (step_ratio_min over the whole swing) and startup (out_v at
       half scale), at every corner.
   * - R5
     - A switch in the forward path adds a pole that costs up to 15 degrees
       of phase margin at a corner crossing.
     - blocks phase_margin
     - Removed with R4: no switch between OUT and the strings.
     - phase_margin at every corner.
   * - R6
     - The planted fault with Cc1 sized for the wrong load is not caught,
       because the cancellation tolerates it.
     - verification wrong
     - Replaced by ff_mirror_half, the feed-forward mirror at half ratio.
     - not built yet (on the pending list with the model).
   * - R7
     - A cancellation row read at the OTA output with the feedback network
       attached sees a resistive load and cannot show the cancellation.
     - verification wrong
     - A separate ota bench: the amplifier alone on its 4.6 pF design load.
     - cancellation row (``tb/ota.sp``) at every corner.
   * - R8
     - A bench that starts from an operating point can land in the zero
       current state of the bias, where max-only rows (noise, supply current)
       pass on a dead circuit.
     - verification wrong
     - Static start-up, supply ramps of 1 us and 1 ms, and every bench prints
       an error that voids its run when the reference current is outside half
       and twice its typical value.
     - startup row at every corner, and ``tests/test_bias_guard.py``, which
       holds the bias off in a copy and checks that the run is voided.
   * - R9
     - The CPU budget left out the fault runs, the ota bench and settling at
       reltol 1e-4.
     - degrades CI time
     - Per-bench maximum steps, about 160 runs in 25 minutes on 8 cores.
     - the time of the CI run.
   * - R10
     - Breaking the loop at INN with 1 GH and 1 F drops the input gate's
       capacitance from the loop.
     - degrades accuracy
     - Injection between SENSE and INN. On the extracted core the voltage
       ratio alone read high above 40 MHz, where the gate at INN no longer
       outweighs the sense switch, so the bench now also injects a current
       there and combines both by Middlebrook's formula (design notes,
       benches).
     - loop bench (``tb/loop.sp``).
   * - S1
     - Offset, phase margin and settling are judged on the schematic only. Layout
       capacitance at INN, the string bottoms and the compensation nodes can
       push settling at ss_hot past 2 us while DRC, LVS and the extracted ratio
       pass.
     - blocks release
     - offset_sigma, gain_ratio, gain_ratio_mismatch, phase_margin and settling
       run on the extracted core, at the same limits, corners and samples,
       once the core is drawn.
     - every bench in ``signoff/bolmon.toml`` now simulates the core's C-only
       extraction, so these rows run on it at the same limits, corners and
       samples; gain_ratio also runs on the rc extraction in
       ``signoff/bolmon_core.toml``.

Review of the first circuit and of the drawn-core plan
------------------------------------------------------

The first circuit was read as netlists and waveforms, and its own decks were
rerun at crossing corners and with the sampling capacitor off (L1 to L3). The
plan for drawing and extracting the core was then read against the circuit,
its benches and the sign-off tool's help (D1 to D5).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The loop has a resonance at 7 to 12 MHz. With the sampling capacitor
       attached the 160 kOhm loop gain comes within 1.5 dB of unity at
       ff_hot. With it off, a full-scale step oscillates at 12 MHz. The OTA
       alone has right-half-plane poles with 2 pF of load or less.
     - blocks stability
     - gm2 above gm3 (M10B takes a fixed share of the output current, M6
       wider), 3 pF of MIM at OUT, a filter on VBN for the noise that M10B
       brings (design notes, amplifier).
     - the project's rows gain_margin (loop bench, both ranges, sampling
       capacitor attached and off, 21.2 dB or more) and settling_unloaded
       (step bench, 1.59 us or less), and cancellation at both ends of the
       load range (ota bench, 64.6 degrees or more), at the five corners on
       the extracted core; the crossing table.
   * - L2
     - Margins too thin to survive layout: cancellation 62.1 degrees,
       settling 1.57 us at ss_hot.
     - degrades a margin
     - On the extracted core cancellation reads 64.6 degrees at worst and
       settling 1.53 us (ss_cold), since the 160 kOhm string's own time
       constant sets most of it. The loop's phase margin fell from 72.5 to
       58.6 degrees at ff_hot, where the 40 kOhm loop crosses near 5 MHz, and
       about 2 degrees of that fall is the more exact loop-gain reading of the
       R10 fix. The crossings keep 56.0 degrees or more.
     - the locked rows on the extracted core at every corner; the crossing
       table.
   * - L3
     - Systematic offset of 1.04 to 1.15 mV at hot corners beside a 1.08 mV
       sigma.
     - degrades a margin
     - R3, R4 and R14 at about 10 kOhm and M6 at 16/8, so X meets A; four
       recorded attempts in the design notes.
     - the project's row offset_systematic (transfer bench, within 0.5 mV,
       -0.28 to +0.32 mV at the five corners on the extracted core, -0.45 to
       +0.44 mV at the crossings).
   * - D1
     - The ota bench held bolmon_ota, which stops being a listed cell once
       the core is drawn.
     - verification wrong
     - The ota bench holds bolmon_core with INN on the DC-only feedback,
       SENSE open and the photodiode's capacitance and shunt at IN, and reads
       the OTA at the light end (160 kOhm, sampling capacitor off) and the
       heavy end (40 kOhm, capacitor attached).
     - cancellation row, two values a corner, on the extracted core.
   * - D2
     - The analog configuration's bench would hold the bias cells, which that
       configuration does not list.
     - blocks the analog configuration
     - Every deck instantiates the core and the bias cells at its top level
       and includes the bias netlists itself.
     - gain_ratio in ``signoff/bolmon_core.toml``, whose transfer bench holds
       the extracted core and the schematic bias cells, and the short_unit
       fault there.
   * - D3
     - C-only extraction hides wiring shared by the force and sense paths.
     - verification wrong
     - Sense wire from its own contact on each string's bottom head, no metal
       over the resistor bodies, and the core extracted with resistance in
       the analog configuration. The rc extraction shows 3.5 Ohm shared at
       each head. A tap moved onto the force wire shares 13.8 Ohm, which moves
       the ratio by only 0.03 %, so tb/kelvin.py reads the shared resistance
       from the rc extraction and fails above 10 Ohm.
     - gain_ratio on the rc extraction, ``make kelvin`` in ``make test``, and
       the kelvin_tap fault (tap drawn on the force wire) caught by it.
   * - D4
     - tail_headroom probed v(xdut.xcore.xota.cs), which the flat extraction
       renames away.
     - blocks a row
     - The headroom deck instantiates the core at its top and probes
       v(xcore.xota.cs).
     - tail_headroom on the extracted core (the CS label survives the flat
       extraction).
   * - D5
     - Fault and test copies built from netlists only would simulate a clean
       drawn core.
     - verification wrong
     - ``make layout`` draws the core; every fault build and the bias guard
       test's copies run it, and kelvin_sense patches the layout script and
       the schematic alike.
     - faults check (kelvin_sense, short_unit, kelvin_tap), pytest.

Review of the model and of the last circuit fault
-------------------------------------------------

The model bench and the ff_mirror_half fault were read against the benches of
the locked rows, and the fault was tried on a faulty copy of the project
before its entries were added.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The ota bench held OUT at mid-scale with no photocurrent, so the
       string's bottom and the range gates sat at 0.8 V in place of REF. At
       ss_cold the force gate then read 32.8 kOhm against 0.76 kOhm in the
       closed loop, and the OTA's load differed from the loop's.
     - verification weak
     - The ota bench and the model bench's OTA deck draw half-scale
       photocurrent, so the OTA sees the loop's load at the loop's bias.
       The cancellation row now reads 64.3 to 74.1 degrees, against 64.6 to
       82.5 degrees before. The bench prints OUT at both ends of the load
       range, and a row of the project's own holds it within 20 mV of
       mid-scale.
     - cancellation, ota_bias_point, model_ota_margin.
   * - M2
     - The feed-forward mirror at half its ratio, drawn in the schematic and
       the layout alike, passes DRC and LVS.
     - circuit fault
     - Planted as ff_mirror_half (tests/faults/ff_mirror_half.patch). On a
       faulty copy the ota bench read 8.9 to 46.2 degrees at the five
       corners, the loop 19.4 to 39.9 degrees, and the model's OTA 11.3 to
       46.4 degrees. At ss in the 40 kOhm range the loop no longer holds
       mid-scale (DC gain 32 dB), and the 40 kOhm range cannot reach full
       scale (gain_ratio 4.04 to 4.53 on the rc extraction).
     - faults ff_mirror_half (cancellation) and ff_mirror_half_model
       (model_ota_margin).
   * - M3
     - On the faulty copy of M2, the loop bench read a passing 76 degrees at
       ss in the 40 kOhm range while the loop no longer held SENSE at REF
       (26 mV off, DC gain 32 dB). A margin read off the operating point
       means nothing, and only the DC gain row showed it.
     - verification weak
     - The loop bench prints SENSE against REF at its operating point, and a
       row of the project's own holds it within 5 mV (0.32 mV at most on the
       clean core). On the faulty copy the row fails at ss in the 40 kOhm
       range, and the ota bench's OUT sits 25 mV low at ss_cold.
     - loop_regulation, ota_bias_point.


Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The signed-off block was read again by three reviewers side by side: the
circuit and its benches, the layout script and its GDS, and the model and the
datasheet. Each reran what it doubted in a scratch copy. The cases of the
circuit and the layout are below, with LM1 from the review of the later modes,
which falls on the same output stage, and the model and datasheet cases MD1 to
MD5.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - The loop's phase margin was read at mid-scale only. At full scale in
       the 40 kOhm range it fell to 53.9 degrees at ss, 1.62 V, 85 C with low
       passives, and to 56.7 degrees at ff_hot, because the output stage's
       pull-down lost its current as OUT sourced the photocurrent.
     - blocks stability
     - The loop bench takes the photocurrent as a fraction of full scale, and
       the class-AB control of LM1 keeps M10 biased. Cc1 at 2.6 pF (36 um)
       makes up the margin that the OTA itself loses toward full scale.
       On the extracted core the loop reads 60.9 to
       70.1 degrees over the five corners, both ranges and zero, half and
       full scale (``make test``), and the gain margin 21.4 dB or more. At
       the eleven crossings (``make crossings``) the least margin at full
       scale is 57.1 degrees (ss_lowp_hot, 40 kOhm range), with 59.2 at
       ff_hot_lv and sf_hot, so the 60-degree aim is missed at three
       crossings while the 55-degree rows hold.
     - phase_margin_range, gain_margin_range, dc_gain_range and
       loop_regulation at zero, half and full scale in both ranges, every
       corner; ``make crossings`` at the three levels.
   * - LM1
     - The output stage could not source the third range's 80 uA: M12 holds
       its idle current, so M10 cut off at 30 to 40 uA of load, and with a
       60 uA sink at OUT SENSE fell 817 mV below REF at ss_cold.
     - blocks the third range
     - A boost that copies M8's current against one VBP unit and adds the
       shortfall, filtered at 50 kHz, to the feed-forward diode, so M12
       sources the load while M10 keeps its bias. Supply current rises by
       2.5 uA at idle. On the extracted core OUT
       stays within 0.03 mV of its set point while sourcing 80 uA at every
       corner, and the OTA keeps 69.7 degrees there. At ss_cold in the
       40 kOhm range M10 keeps 25.3 uA at full scale (7.0 before) and
       8.4 uA under 80 uA of load (0 before), on the schematic.
     - ota_regulation (OUT within 5 mV while sourcing 0 and 80 uA besides
       the string's current) and cancellation_loaded, every corner.
   * - LY1
     - The guard rings of the mirror, its cascodes and M7C had no contact,
       so the mirror's bodies reached VSS through 8 to 17 um of substrate.
     - silicon risk
     - Every ring is contacted and strapped to its rail.
     - tests/test_layout_gds.py reads the built GDS and fails on a ring that
       does not reach its rail; the ring_untied fault drops one strap and is
       caught by ``make gdscheck``.
   * - LY2
     - No fill block: chip-level metal fill could land over the resistor
       bodies and the matched devices.
     - silicon risk
     - The kit's fill-block layers cover the feedback array, the degeneration
       resistors, the mirrors, the input pair and its cascodes.
     - the same GDS test: every resistor body and matched device lies inside
       the fill block.
   * - LY3
     - Cc1 and Cc2 had their bottom plates on X, the first stage's
       high-impedance output. X read 53.66 fF to VSS
       on the rc extraction before the repair and 18.62 fF after it; with the
       pair's cascodes drawn it reads 16.1 fF.
     - degrades a margin
     - Bottom plates on OUT and Y, X on the top plates only.
     - the same GDS test: no MIM bottom plate on X.
   * - LY4
     - The load and feed-forward mirror was three single columns 8.6 um
       apart, with the X riser over M4's gate.
     - degrades a margin
     - M3, M4 and M14 in two fingers each in one interdigitated row with
       dummies, the cascodes and R3, R14 and R4 alike, and no wiring over
       the mirror rows' channels.
     - offset_systematic on the extraction (-0.034 to +0.020 mV at the five
       corners with the pair's cascodes); the GDS test keeps
       wiring off the mirror rows' channels.
   * - MD1
     - The model wound up at the rails. Its dominant state had no bound, so
       under 4 x full scale OUT rose to 2.92 V with VDD at 1.8 V and was still
       1.4 V off 39 us after the release, where the transistors clamp at
       1.747 V and recover in 2.2 us.
     - model wrong
     - The drive into the dominant state fades as OUT reaches a rail or its
       current a limit, with the rails taken from VDD and the OTA bench's rail
       steps, the source and sink limits from the same steps with OUT held at
       mid-scale, and IN caught by the force gate's junction. The inner
       stages' saturation delay after 20 us on a rail is read on the OTA
       bench, released by a ramp as IN releases it in overload, and set in
       two states of the model so that the model, run through the same steps,
       leaves the rail when the transistors do (0.29 to 0.73 us at the high
       rail). Over the five corners and both ranges the model's recovery is
       within 1.1 to 22.1 % of the transistors', its clamp within 60 mV of
       theirs.
     - model_recovery (within 25 %, both ranges, every corner, model bench on
       tb/overload.sp); tests/test_model.py runs a follower asked for 3 V and
       checks that it stays at the rail and comes back.
   * - MD2
     - The doublets paired a zero with the zero pair. fo2, a pole of the
       output admittance, is a zero of the loaded gain, and at tt in the
       160 kOhm range the output node's poles are a pair at 4.85 MHz (Q 0.83)
       against the zero pair at 5.44 MHz.
     - figure wrong
     - The loaded gain's poles and zeros come from the nodal matrices of the
       output node with its admittance and load, open and grounded, with
       those of the transadmittance; the two poles nearest the zero pair are
       each paired with their nearest zero. At tt in the 160 kOhm range the
       model now shows a pole pair at 4.98 MHz (Q 0.89), whose nearest zero
       is the output admittance's corner at 5.20 MHz, beside the zero pair at
       5.44 MHz.
     - tests/test_model.py rebuilds the loaded gain from its poles and zeros
       to 1e-6, finds fo2 among the zeros, and pairs known sets in both
       orders.
   * - MD3
     - The datasheet gave the transimpedance, the full-scale output and the
       supply current as tt figures in its worst column. Over the corners the
       transimpedance runs from 133.1 to 187.4 kOhm in the 160 kOhm range and
       the supply current from 106.1 to 206.9 uA.
     - figure wrong
     - The datasheet gives each as min, typical and max over the five
       corners, and says that supply_current and function_typ are judged at
       tt only, with the reasons that the locked limits give.
     - ``signoff sim signoff/bolmon.toml transfer startup --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3`` and the swing
       bench, on the extracted core (datasheet, over the corners).
   * - MD4
     - The agreement row saw only settling. Halving the model's
       gain-bandwidth moved the 40 kOhm range's settling by 0.4 % at tt.
     - verification weak
     - The model bench runs the loop bench's deck on the model (tb/model/
       loop.sp) beside the transistors' and prints both phase margins and
       crossovers. The model reads -3.2 to +0.9 degrees and 0.7 to 3.2 %
       off the transistors over the five corners and both ranges.
     - model_loop_margin (within 5 degrees) and model_loop_crossover (within
       15 %), both ranges, every corner.
   * - MD5
     - The datasheet lacked the output swing, the overload behaviour and
       recovery, the power-up time, the range of REF, RANGE's logic levels,
       and the note that its area leaves out the bias cells, which are not
       drawn.
     - figure missing
     - Three benches that no row reads: swing (tb/swing.sp: photocurrent to
       four times full scale, and REF from 0 to 1.4 V), powerup
       (tb/powerup.sp) and range_pin (tb/range_pin.sp). REF works from
       0.23 to 0.44 V over the five corners, bounded by the input pair's
       tail at ss_cold. The transistors' recovery from overload, 1.21 to
       3.77 us, comes from the model bench's run of the overload bench
       (tb/overload.sp) in ``make test``.
     - ``signoff sim signoff/bolmon.toml swing powerup --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot --at range_sel=0,1 -j 3``, the same
       for range_pin without ``--at``, and ``signoff run
       signoff/bolmon_core.toml`` for the core's area.

Review of the class-AB output and the whole-block plan
------------------------------------------------------

The circuit with its class-AB output was run on cases that no row names,
among them the transfer bench over 300 mismatch samples of the extraction, and
its records were read against the design notes. The cases of the records are
below. The circuit's cases (CR1, CR2, CR6 to CR8) and the cases of the later
modes and the whole block (CR9, WB1 to WB5) are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - CR3
     - The extraction's offset sigma was known over the rows' 40 samples
       only, 0.885 mV, against 1.143 mV over 300 samples of the same
       extraction. The design notes explained the low figure by one mismatch
       draw a finger, while the kit's threshold mismatch goes as a slope over
       sqrt(l w mult), whatever the fingers.
     - figure wrong
     - ``make offset300`` runs 300 samples of the extraction at tt (1.143 mV,
       under the 1.5 mV stretch row). The datasheet gives it beside the rows'
       40 and the schematic's 300, and the design notes explain the spread by
       the kit's formula: one distribution, other draws, and the sampling
       spread of a 40-sample sigma.
     - ``make offset300``, outside CI.
   * - CR4
     - The datasheet's plots and the layout picture were drawn before the
       class-AB output and the pair's cascodes, and a design note gave Cc1
       as 34.3 um, where the schematic has 36 um.
     - figure wrong
     - ``make plots`` redrew the step, transfer, loop gain and noise plots and
       the layout picture from the present circuit, on the extracted core.
       The note follows the schematic: Cc1 at 36 um (2.6 pF), set for the
       loop's margin at full scale, which also covers the 1.8 % that the
       larger pair's gm1 asks for.
     - ``make plots``, outside CI; the schematic's CC1 (W = L = 36).
   * - CR5
     - signoff/pending said that the whole specification was built, while
       its later work, the third range and the offset trim DAC, is not.
     - record wrong
     - signoff/pending lists third_range and offset_trim, keys with no colon,
       each with its reason, until the work that builds them lands.
     - the pending list that ``make test`` prints.
