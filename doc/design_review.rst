Design review
=============

The architecture was reviewed before design work by reviewers who worked concrete cases through it by hand.
A second reading of the plan and the specification added cases S1 to S5, and the review of the first build
added T1 to T14, and the review of the whole build U1 to U10, V1 and V2. Each finding below names the case
that fails, its severity, what we changed and the test or run that now covers it. Figures for these runs are
in the README's results table and in ``doc/design_notes.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - PMOS gates on the source's parity (node k-3) see 0.70 V of reverse VSG against 0.24 V forward at
       -14 dBm, so every stage pumps backward.
     - high
     - Compensated gates sit on a node of the drain's parity: NMOS devices 1 to 3 on node k+3, PMOS devices
       4 to 11 on node k-4.
     - ``tests/test_cells.py`` reads rect_core and checks each gate's parity, with a source-parity case in
       ``tests/cases``; bench ``rect_stage`` (row gate_parity) compares forward and reverse charge a cycle.
   * - R2
     - A rectifier settling 10 mV below the row voltage passes a drift test from a preset, because the stage
       nodes refill and the storage climbs back.
     - high
     - Hold the storage at the row voltage for 3,000 cycles, release for 1,000, and fail when the mean of the
       last 200 cycles lies more than 1 mV below the hold.
     - ``benches/run.py`` (rect_m14, rect_m10, rect_m17); ``tests/test_measure.py`` holds a part settling
       10 mV short (fails) and 10 mV above (passes).
   * - R3
     - The whole-harvester run ends before the storage reaches the trip at ss_cold, where the time constant
       is about 10 us.
     - high
     - Measure the trimmed trip at the corner first, hold 10 mV below it with PG low, release until PG rises
       or the cap passes.
     - Bench ``whole`` at every corner runs until PG rises, capped at 30,000 cycles, and prints
       ``cycles_to_pg``; rows main_tt and main are met at every corner (README).
   * - R4
     - The PTAT half-hysteresis moves the rising trip by +7.2 mV at 70 C, which breaks the after-trim budget.
     - high
     - VREF's temperature coefficient cancels the half-hysteresis, so the rising trip is flat.
     - ``pg_trim`` with 30 samples at tt, ss_cold and ff_hot: rising trip 1.175 to 1.216 V with the
       cross-coupled comparator, met at every corner. ``make trim-temperature`` moves the trimmed rise of
       codes 7 and 8 by at most 5.2 mV between 0, 27 and 70 C.
   * - R5
     - A rectifier bench preset inside the hysteresis band leaves the latch metastable and its inverters at
       mid-rail.
     - medium
     - Every bench holding the monitor measures the trimmed trip at the corner and presets PG to the state a
       rising VOUT gives; PG between 10 % and 90 % of VOUT in the window is a failure.
     - rect_m10 at ff_hot runs with the preset and the mid-rail check (it fails there for lack of
       rectifier current, an open row); ``tests/test_measure.py`` checks the mid-rail detector. The
       monitor current in the window is not printed yet.
   * - R6
     - An RF step to 0 dBm with a fixed 30 nA limiter tail lets VOUT run to about 3.8 V.
     - high
     - Adaptive limiter tail and a gate node of at most 1 pF.
     - ``rect_step_rise`` and ``rect_step_dead`` at every corner, extracted core (rows step_peak and
       dead_peak): peaks 1.844, 1.910 and 1.777 V on the rise (tt, ss_cold, ff_hot).
   * - R7
     - The 36 MOhm divider's distributed RC inside the limiter loop caps the phase margin below 45 degrees.
     - high
     - Bypass the string with MIM capacitors so that C R is equal above and below TAP_LIM; a case with no
       crossover is reported with its gain margin.
     - ``lim_loop`` over five shunt currents and six storage capacitors; ``tests/test_measure.py`` checks the
       no-crossover case.
   * - R8
     - rect_p0 starts with the shunt fully on, drains the storage to about 0.4 V and passes "at most 1.95 V".
     - medium
     - rect_p0 fails when the mean of its window is below 1.50 V.
     - ``rect_p0`` at every corner, extracted core (1.756, 1.823 and 1.682 V after 8,000 cycles);
       ``rect_step_fade``.
   * - R9
     - 7.5 % conversion at -10 dBm leaves 5.87 % efficiency once the ff_hot monitor current is counted.
     - high
     - Budget 8.4 % conversion at -10 dBm and 6.1 % at -14 dBm with the monitor as load.
     - Block bench ``rect_match`` prints received power and conversion at every corner (stretch rows
       conversion_m14 and conversion_m10); conversion is 9.7 % and 11.1 % at tt but 3.9 % at ss_cold,
       -14 dBm and 6.5 % at ff_hot, -10 dBm, so rect_m14 and rect_m10 stay open there.
   * - R10
     - The comparator's floor of 1.00 V lies above falling trips of code 0 at ss_cold.
     - medium
     - pg_range uses the production code; the comparator decides from 0.95 V at ss_cold.
     - ``pg_range`` at ss_cold (lowest PG/VOUT above the trip 0.999, highest below it 1.3e-3). A block
       ramp of pg_comp with code 0 at ss_cold fell correctly at 0.913 V; the crossing run from 0.9 V at
       ss, 0 C on the whole monitor has not been run yet.
   * - R11
     - The plan's bench times leave no CI margin.
     - medium
     - Limits by count, short ramps around the expected trip, faults aimed at short benches.
     - CPU time per bench and corner in ``doc/design_notes.rst``.
   * - S1
     - A dead tag meets 0 dBm: VOUT passes 1.95 V in about 1 us while the bias and VREF are still charging,
       so the adaptive tail cannot act.
     - high
     - A 2.4 pF lead capacitor from VOUT to the shunt gate turns the shunt on with no bias, a gate leak
       returns it low, mirror-gate capacitors in the bias and a 2 pF VREF filter keep VREF from following
       a fast VOUT edge.
     - ``rect_step_dead`` (row dead_peak, extracted core): 1.047, 1.196 and 0.903 V. The lead capacitor
       once held a dead tag at 0.59 V with the shunt taking all 10 uA; a pull-down held by the bias-sense
       node now keeps the gate low until the bias runs. At ff_hot the peak is a local one below the
       1.70 V clamp, because the clamp follows the settling VREF (item dead_tag_ff_hot in the pending
       list). ``make limiter-fast-rise`` (200 uA in 1 us) stays open: 1.962, 2.149 and 1.905 V.
   * - S2
     - After a fade the tail returns to 30 nA while the shunt gate is still high, so the shunt empties the
       storage below the falling trip.
     - high
     - The boosted tail follows a scaled copy of the shunt current, so it lasts until the shunt is off.
     - ``rect_step_fade`` until the shunt lets go, rows fade_margin and fade_pg: 516, 637 and 387 mV
       above the falling trip, PG/VOUT at least 0.9998 (extracted core).
   * - S3
     - PG is released once bias current flows, before VREF settles, and can latch high below the trip.
     - high
     - PG and the comparator are held low until a ready delay, charged by the same bias current as VREF,
       has outlasted VREF's settling.
     - ``pg_range`` fast rises from 0 V that stop at 1.05 V and 1.15 V, row pg_fast_rise.
   * - S4
     - The 10 ms start-up ramp is hundreds of times faster than 10 uF filling at -14 dBm, so a capacitor-coupled
       start-up passes the bench and fails in the tag.
     - high
     - A start-up that works at DC.
     - ``bias_start_slow``: a 10 s ramp and a restart after a sag to 0.3 V, rows bias_start_dc and bias_restart.
   * - S5
     - With cstore alone the limiter loop holds about 10 degrees, and the bench skipped the loads between
       50 pF and 1 uF.
     - high
     - Lead capacitor from VOUT to the shunt gate, a tail that scales with shunt current, and a strong
       gate leak enabled by the bias.
     - ``lim_loop`` adds 1 nF, 10 nF and 100 nF (30 cases and one fed from the corner supply), with the
       rectifier's output resistance taken from rect_ratio (about 1 MOhm); least margin 50.3 degrees at
       ss_cold (400 uA, 10 nF).
   * - T1
     - VOUT sags to 0.5 V and returns in 20 us to just below the rising trip. The bias keeps running, so
       the ready delay never re-arms, VREF lags on the return and PG latches high below the trip.
     - high
     - A brown-out comparator (VREF against sub-tap t0, asserted below about 0.95 V at tt) empties a small
       stretch capacitor, which then keeps the ready delay discharged for about 30 us after VOUT is back.
       The same signals clamp PG while the logic lacks supply.
     - ``pg_sag`` at every corner (rows sag_pg_low and sag_pg_high), schematic. Without the re-arm PG/VOUT
       reached about 1.0 after the 0.3 to 0.7 V sags at tt. Now the highest PG/VOUT held below the trip
       is 1.8e-3 (tt), 1.2e-2 (ss_cold) and 3.4e-4 (ff_hot), and the lowest after the ramp is 0.9996 or
       more.
   * - T2
     - rect_step stopped every case at 2,000 cycles with VOUT still moving: the rise at 1.600 V, the dead
       tag at 0.45 V, and the fade minimum equal to its preset, so the rows passed without the limiter
       acting.
     - medium
     - The three cases are benches of their own. A rise case stops once VOUT has fallen 20 mV below its
       peak while the shunt carries more than 100 nA, capped at 10,000 cycles, and fails unless it ended
       that way. The fade stops where the shunt current falls below 1 nA, where fade_margin and fade_pg
       are taken, and fails if that never happens within 8,000 cycles.
     - ``rect_step_rise``, ``rect_step_dead`` and ``rect_step_fade`` at every corner, each printing the
       shunt current at its end (extracted core). In the CI run of 93e1722 the rise case at ss_cold peaks
       at 1.910 V at cycle 7,689 and ends at 8,120 with 8.4 uA in the shunt.
   * - T3
     - lim_loop started at 1 Hz, above the pole of a case with 1 uF at 10 uA, read 0.895 at -87.5 degrees
       there and dropped the case as below unity; a supply case with a return ratio of 2e-6 at 179 degrees
       raised an error, so the row had no value.
     - medium
     - Sweep from 1 mHz, a decade below the lowest pole (1 MOhm with 10 uF). Sign and size of the loop
       are read only on the low-frequency plateau, a sweep that starts off it fails, and a loop below
       unity of either sign is reported with its gain margin.
     - ``tests/test_measure.py``: a loop whose crossover lies below the sweep start fails, the same loop
       swept from a decade below its pole gives its margin, a return ratio of -2.2e-6 gives no crossover
       and 113 dB, known answers that catch a factor of 2 or a swapped sign, both orders of the worst
       case, and garbled input. ``lim_loop`` (schematic): every no-crossover case is printed with its
       gain margin.
   * - T4
     - lim_loop held its own seven-resistor string and a single NMOS on icmp instead of the divider and
       the monitor.
     - medium
     - The bench instantiates divider, bias, vref, pg_comp with its trim pins and cstore.
     - ``lim_loop`` (schematic), least margin over 31 cases: 61.3 degrees at tt (1 uA, 1 nF), 49.4 at
       ss_cold (400 uA, 10 nF), 52.6 at ff_hot (1 uA, 1 nF).
   * - T5
     - The comparator's hysteresis came from switched input fingers, not from a cross-coupled load.
     - medium
     - Diode pair and cross pair of lvt units (w = 0.42 um, l = 8 um, five to two) in the load. The long,
       narrow unit keeps the diode's VSG at 0.23 V at ff_hot, so the cross pair stays saturated, and
       leaves 134 mV across the input pair at 0.95 V, ss_cold.
     - ``pg_trim`` with 30 samples at every corner, schematic: trimmed rise 1.175 to 1.216 V, hysteresis
       71.2 to 112.2 mV. ``pg_range`` at every corner, ``make trim-temperature`` (code 8 moves -4.2 and
       +5.2 mV between 27 C and 70 or 0 C). Three designs are recorded in ``doc/design_notes.rst``.
   * - T6
     - Every two-finger PMOS carried its drain on the outer diffusion pair, whose junction to the well is
       forward-biased in the reverse phase; at ff_hot, -10 dBm it lost about 18 uW.
     - medium
     - Drains on the inner, shared diffusion, in the netlist (ad and pd halved) and in the drawn core.
     - ``make loss`` at ff_hot, -10 dBm: 8.0 uW in all junctions (schematic). LVS of the drawn core matches
       the inner drains (``signoff run signoff/rect_core.toml``).
   * - T7
     - ss_cold, -14 dBm missed its current for back-flow in devices 1, 2, 6 and 7 behind the drop of the
       uncompensated top devices, a cause different from the ff_hot loss.
     - high
     - Attempt 4 (devices 11 and 12 twice as wide, NMOS at 0.42 um, inner drains) and attempt 5 (even
       pump capacitors 11 um, rewired core) size for the -14 dBm rows at every corner first. The loss
       breakdown bench (``make loss``) is recorded with both attempts in ``doc/design_notes.rst``.
     - rect_m14, whole and rect_m10 at every corner on the extracted core; ``make loss`` at ss_cold,
       -14 dBm and ff_hot, -10 dBm.
   * - T8
     - main_tt reported VOUT at the end of an 8,000-cycle release, a point on a charging ramp.
     - medium
     - The settled output comes from holds that bracket it. The model bench holds the whole harvester
       40 mV either side of the model's VOUT, and further out until two neighbours bracket it, and prints
       the secant as reference_v beside the model's figure. ``make`` runs whole and then model.
     - ``model`` at tt (reference_v, err_pct); ``make``.
   * - T9
     - ``make test`` on a fresh machine stopped at a missing pytest, the pending list was not printed on a
       failure, the README promised a delay table that did not exist and described bias_restart twice.
     - medium
     - The Makefile builds its own venv under ``build/``; ``make test`` prints the pending list whatever
       the result; ``bukwell.tables`` writes an inverter delay table over VOUT at every corner; the
       README says how long ``make`` takes; bias_restart is described once (a sag to 0.3 V).
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - T10
     - The 1 mV guard of the drift rows rejects the upper hold of a secant pair, which relaxes below its
       own hold after release.
     - high
     - The guard stays on the pass/fail drift rows only. ``measure.settled_output`` takes the neighbouring
       pair of holds whose drifts have opposite signs and fails without one.
     - ``tests/test_measure.py``: known answer, both orders, zero drift, holds on one side, an unstable
       pair and non-finite input, and the search for a bracketing pair; ``rect_ratio`` and ``model``.
   * - T11
     - Running the fade until VOUT settles takes about 42,000 cycles at ss_cold, about 380 CPU minutes.
     - medium
     - The fade ends when the shunt current falls below 1 nA (an ngspice stop on the shunt current), capped
       at 8,000 cycles, and the three step cases run as separate benches so that they run side by side.
     - CPU time per bench and corner in ``doc/design_notes.rst``.
   * - T12
     - At ss_cold a sag to 0.90 to 1.00 V escapes a re-arm placed at 0.9 V, and a bench that only checks
       PG low passes a PG that never returns.
     - medium
     - The brown-out comparator trips at about 0.98 V at ss_cold, where VREF is still within 0.4 mV of its value at 1.19 V.
       pg_sag adds sags to 0.92 and 0.97 V and ramps to 20 mV above the trip after the ready delay,
       requiring PG high; the bench fails if ready is still low when the ramp starts.
     - ``pg_sag`` at ss_cold re-arms after both sags (ready 504 to 509 us after the return) and PG/VOUT
       is at least 0.9996 after the ramp, schematic.
   * - T13
     - The drawn RF bus and node parasitics move the core's input capacitance by tens of femtofarads, and
       30 fF on a fixed inductor loses about a fifth of the received power.
     - high
     - The schematic carried a 30 fF RF bus estimate until the core was drawn; the L-match was then tuned
       once more at -14 dBm, tt, on the extracted core (119 nH). The 30 fF margin either way is not met:
       on the schematic core, 30 fF more on rf took ss_cold, -14 dBm from 1.83 to 0.74 uA and 30 fF less
       to 1.54 uA. The match has a loaded Q of about 11, so the margin needs a lower input resistance
       than this core has.
     - rect_match at every corner and the corner rows, on the extracted core.
   * - T14
     - A patch to the netlist alone would never reach the extracted core that the benches simulate.
     - medium
     - ``tests/faults/device7_gate.patch`` changes both the netlist and the layout script, and
       ``signoff/bukwell.toml`` builds it with ``make gds`` and expects the own row model_vout to fail.
     - On a scratch copy, LVS matched and ``model_output`` at tt predicted 0 V. In the ``.ci/run`` of
       revision 93e1722 signoff reported the fault caught by spec:model_vout (0 V against at least 1.25 V).
   * - Minor
     - The strong-leak enable was four 256 um NMOS gates on ilim, about 4.6 pF on a 15 nA bias node.
     - low
     - A copy of the tail mirror senses that the bias runs and drives an inverter, whose logic-level
       output switches a 2 um device; nothing but one w = 1 um gate is added to ilim.
     - Scratch DC sweep: shunt 14, 11 and 82 pA at 1.30 V (tt, ss_cold, ff_hot); ``lim_loop`` and
       ``lim_clamp`` at every corner; ``iq`` at tt, 190.0 nA; ``rect_step`` at tt and ss_cold, fade_margin
       616 and 591 mV. A scratch dead tag fed 200 uA keeps en below 0.12 V at every corner.
   * - Minor
     - limiter_fast_rise was quoted from a block bench that was not in the project.
     - low
     - Bench ``benches/lim_rise.spice``: 200 uA ramped into the limiter, divider, bias, vref and cstore in
       1 us from a held 1.50 V or 1.70 V. A tail kicked by the VOUT rise drives the gate faster on a large
       error. It still misses 1.95 V, so it runs as a make target and stays in the pending list.
     - ``make limiter-fast-rise`` (schematic): peak 1.955 V at tt (2.085 V before the kick), 2.140 V at
       ss_cold (2.321 V) and 1.892 V at ff_hot (1.983 V).
   * - Minor
     - pg_comp repeated one size comment on about 60 trim-tree lines, and netlist comments carried design
       history.
     - low
     - One group note for the trim tree with a one-word reason a line; history moved to
       ``doc/design_notes.rst``.
     - Read in ``cells/pg_comp.spice``.
   * - U1
     - No run started a dead tag at -14 dBm. A run from dead nodes at tt stalled near 0.91 V from 45 us,
       because the clamp sat at 2.43 VREF while VREF charged its 2 pF filter from 15 nA, and the shunt took
       up to 2 uA of the harvested current.
     - high
     - VREF gets a fast start: a buffer in pg_comp drives it onto an unfiltered copy (a sixth bias leg into
       a second string and diode in vref) with up to 120 nA until they agree, so the clamp rises with the
       copy instead of the filter.
     - Bench ``dead_start`` (every node at 0 V with uic, -14 dBm into 1 MOhm, cstore alone, until PG rises;
       rows dead_start_pg and dead_start_early). A run takes longer than the CI budget at every corner, so
       it runs by ``make dead-start`` from ``benches/dead_start.toml``; results in ``doc/design_notes.rst``,
       Dead start.
   * - U2
     - The dead tag at 0 dBm ended at the first 20 mV dip while the clamp still followed a charging VREF, so
       dead_peak passed on peaks of 0.90 to 1.20 V.
     - high
     - ``rect_step_dead`` now ends only once VREF is within 1 % of its value from the monitor at DC near the
       clamp and VOUT within 50 mV of the clamp that VREF sets, and fails otherwise.
     - Row dead_peak on ``rect_step_dead`` at every corner, with ``measure.settled_clamp`` and its tests.
   * - U3
     - trim_step was 28.81 mV at ss_cold and trim_span 395.4 mV at ff_hot, unseen because both rows were
       judged at tt.
     - medium
     - Each step of the trim table is chosen from its measured ratio at ss_cold and tt
       (``model/bukwell/trim.py``). The trip scale follows VREF's process spread (0.677 to 0.726 V), which
       bounds any 16-code table: with every ss_cold step at 28 mV the ff_hot span is at most 391.7 mV. The
       span at ff_hot stays listed.
     - trim_range at every corner in ``signoff/blocks.toml`` (trim_span_drawn, trim_step_drawn).
   * - U9
     - With the RF removed from a settled -14 dBm harvester, PG fell 11 us late, 210 mV below the falling
       trip: the tap lagged VOUT by about 40 mV and the 15 nA comparator took microseconds to flip.
     - high
     - A 120 fF lead from VOUT onto the selected tap, and a small pair that grows the comparator tail by up
       to 200 nA while PG is high and the tap is below VREF. iq_1v5 stays met.
     - Bench ``pg_fall`` (row pg_fall_margin at every corner); ``pg_fall_rate`` by ``make pg-fall-rate``
       for the datasheet's PG delay against the sag rate.
   * - U10
     - On the same harvested sag the brown-out detector did not fire at 0.90 V, so ready was not re-armed.
     - medium
     - The brown-out comparator compares t0 with the unfiltered copy, runs four times its former current,
       and low enters the ready logic directly. On a free harvested fall it fires 80 to 130 mV below its
       nominal trip.
     - ``pg_fall`` prints VOUT when ready falls; the recovery to -14 dBm runs outside CI
       (``make pg-rearm``, rows pg_fall_rearm and pg_fall_return).
   * - V1
     - A ready detector that compares VREF with a sub-tap passes any low VREF, and a true settling test on
       the 2 pF filter ends 100 to 160 us after the bias starts.
     - high
     - ready asserts only after VREF has agreed with its unfiltered copy for about 15 us while the bias runs
       and the brown-out is not asserted, then after about 25 us more for VREF to relax. The copy settles
       from the bias within microseconds, so a low VREF never agrees with it.
     - ``dead_start`` (PG never above 0.1 of VOUT before the trimmed rising trip), ``pg_sag`` and
       ``pg_range`` at every corner.
   * - V2
     - From dead nodes at ss_cold, 2 of 30 samples never raised PG: the fast start's behind detector
       balanced at its threshold.
     - high
     - Six behind sinks, two level sense units; XLEAK w = 0.42, l = 2 um.
     - Row dead_pg; the pg_trim ramps start dead.
   * - Minor
     - The README gave two core areas, R3 and the limiter table in the notes were stale, iq at ff_hot read
       the shunt (7.6 mA above the clamp), the block benches loaded icmp with one nfet_01v8,
       ``model/trim_code.py`` took ``--help`` as a threshold, pg_comp repeated one size comment on 60
       lines, and ``benches/run.py`` held every bench family.
     - low
     - One area from signoff; iq runs from the corner supply but at most 1.5 V; ``benches/mirror_loads.spice``
       holds the real input diodes; ``--help`` prints the usage; the trim tree's size is given once; the
       benches are split into ``rectifier.py``, ``monitor.py``, ``limiter.py`` and ``model_runs.py``.
     - Unit tests; the CI run named in the README.
