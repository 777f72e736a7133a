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
     - Short pair (L = 0.25 um) in weak inversion, each device in its own
       n-well tied to the common source.
     - the project's row tail_headroom (``tb/headroom.sp``): an operating
       point of the whole circuit at zero and full-scale input prints the
       tail's Vds, which must be 0.15 V or more at every corner (0.22 V at
       ss_cold, 1.62 V, schematic, in ``signoff run signoff/bolmon.toml``).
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
     - Series voltage injection between SENSE and INN.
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
     - not built yet: the drawn core is on the pending list, with this rule.
