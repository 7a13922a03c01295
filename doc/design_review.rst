Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Their twelve findings (DR1 to DR12) are carried into the plan. A second reading of the
plan and the specification raised six more cases (R1 to R6), taken into the first circuit.
This table names the test or run that covers each, and says plainly where nothing covers it
yet. Runs named here are schematic simulations in ngspice unless a row says otherwise.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - id
     - failing case
     - severity
     - fix in the design
     - test or run that covers it
   * - DR1
     - Gates near GND at start-up let MP1 and MN1 conduct both ways and crowbar the rails.
     - blocks start-up
     - Long off-level holders in ``pstage`` pull every gate to its off rail as soon as the rails
       part, so each switch is a diode until its driver has a supply.
     - ``startup`` at every corner prints ``rail_span_max_v`` and when the power-on reset
       releases (``release_us``, ``release_span_v``). Not covered: a separate run at slow_cold
       with the default loads held to the rail level.
   * - DR2
     - VOUTP2 rides VOUTP1 in the passive phase and the loads stall the rails.
     - blocks start-up
     - MP2's gate holder pulls to MP1's well, max(VAC, VOUTP1), and MP2 sits in that well.
       Requests are all set at reset and each clears when its comparator reports the output
       above its high tap.
     - ``startup`` (default loads and 10 nF) in CI, and ``startup_alone`` (10 nF without loads)
       at fast_cold in ``make longruns`` (Long records on the model). Not met there: without loads VOUTP2
       rises to 2.64 V in the 5 to 10 us window and nothing drains it (open as ``ovp_voutp2``).
   * - DR3
     - With VDD or IBIAS late, nothing arms MOX and the rails reach 7.8 V.
     - device rating
     - ``ovp`` (three PMOS thresholds and one NMOS threshold, powered from the rails alone)
       closes MOX at the next zero crossing through ``oxdrv``, whose latched overvoltage also
       disarms the active diodes of that half; an overvoltage that ends clears the latches.
     - ``benches/ovp_dc.sp`` (rows ``ovp_above_regulation`` and ``ovp_level``) and
       ``benches/oxdrv_ov.sp``, which closes MOX at the crossing with IBIAS and without IBIAS and
       VDD, at four corners. ``startup_late`` runs with VDD and IBIAS 20 us after the field, 1 kohm
       loads on 10 nF, at fast_cold, and prints the largest rail span.
   * - DR4
     - A ZCD on VDD stops at slow_cold, and MOX closes 25 ns late.
     - blocks function
     - ``zcd`` runs in the driver domain and fires ``oxdrv`` directly. A 5 V inverter on VDD
       gives the sequencer its clock.
     - ``benches/unit/zcd_ramp.sp`` (2.5 to 2.9 ns at four corners); ``steady`` prints
       ``fw_vac_mv``, VAC when MOX closes.
   * - DR5
     - A freewheel in every spare half livelocks VOUTP2 and costs 8 to 22 mW.
     - blocks efficiency
     - Spare halves resonate freely after a VOUTP2, VSTO or freewheel half, otherwise a
       freewheel run of at least one period starts. The rules were settled in the tank
       calculation (Phase sequencer and tank rules).
     - Tank calculation with VOUTN1 at its high tap and VOUTP2 requesting (longest miss 2);
       ``steady`` prints ``fw_entries``, ``fw_per_us``, ``fw_energy_nj`` and
       ``zcd_gap_max_ns``.
   * - DR6
     - The efficiency budget ignored 20 mW of coil loss and the gate charge of large switches.
     - blocks efficiency
     - Switches near 0.5 and 0.4 ohm, comparators biased only while armed, drivers tapered.
     - ``steady`` prints ``loss_coil_mw``, ``loss_sw_*_mw``, ``loss_drive_mw``,
       ``loss_control_mw`` and ``loss_rest_mw`` at every corner.
   * - DR7
     - A 6 ns turn-on overshoots the clamp by 0.6 to 0.8 V and forward-biases the NMOS drains.
     - efficiency, ratings
     - Turn-on within 3 ns in ``adiode_p`` and ``adiode_n``; the benches add the kit's
       npn_05v5 at the VAC n+ diffusions.
     - ``benches/unit/adiode_*_ramp.sp`` on a 0.14 V/ns ramp (1.9 to 2.9 ns at four corners);
       ``steady`` prints ``overshoot_p1_mv`` and ``vac_minus_n1_min_mv``. The deep n-well
       current is inside ``loss_drive_mw`` and is not printed apart.
   * - DR8
     - A half barely reaching its clamp delivers a tiny charge with a steep turn-off.
     - blocks reverse charge
     - 40 mV minimum overdrive, and MN1's branch 1 opens early after VOUTP2.
     - ``steady`` and ``steady_targets`` ``revq_pct``, from the first reversal
   * - DR9
     - With a constant request word the branch for MN1 is wrong every other half.
     - minor
     - The sequencer stores the action taken in each half and arms the branch from it.
     - ``logic`` bench (Sequencer testbench): every armed branch against the preceding half's
       action at every crossing, and the directed case ``branch_after_a_cleared_request``, in
       which VOUTP1's request clears at a crossing.
   * - DR10
     - Efficiency measured at the TX swings by 1.1 to 1.4 points with stored energy.
     - efficiency, model agreement
     - Efficiency on the receive side, corrected for stored energy, over whole periods.
     - ``tests/test_post.py`` (known real power with a reactive part five times larger, windows
       of 203.0 and 203.4 periods, three start phases, within 0.1 %). ``model`` bench (row
       ``model_agreement``): the model and the bench's own transistor run are both taken with
       the steady bench's functions on the same window; the model's 60 us average is printed
       beside it and reads 7.4 points lower at tt (Behavioural model, Comparison with the
       transistors).
   * - DR11
     - The steady deck needs 10 to 22 CPU-minutes a corner.
     - CI time
     - A 2 us slice at tt took 132 s of CPU in the first circuit, so a 30 us deck would take
       about 33 minutes. The solver is KLU, the tolerances are relaxed (reltol 2e-3), the
       largest step is 2 ns, steady runs 12 us and xreg and startup 10 us.
     - Every whole-circuit bench prints ``cpu_s`` (README, Simulation time). Steady has taken up
       to 756 s at slow_cold; on the present circuit it took 459 to 956 s over three CI runs, so
       the 10-minute budget is not held reliably.
   * - DR12
     - TM=3 with the tank driven collapses VOUTN1; on-resistance read with the coil in place.
     - minor, damaging
     - Test mode is taken only while RST_N is low, and the tester runs without the coil.
     - ``logic`` bench (Sequencer testbench): every TM code leaves the outputs alone while RST_N
       is high or POR_N is low. ``testmode_driven`` (transistors, tt): TM=3 on the pins while the
       tank is driven and RST_N is high; 15 of 15 negative halves leave MN1 unarmed, and with
       the decode's RST_N term removed (fault ``test_mode_while_running``) none does (project
       row ``test_mode_ignored``). ``tester``: on-resistance
       from bench sources with the coil removed (Datasheet, Tester procedure).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - failing case
     - fix in the design
     - test or run that covers it
   * - R1
     - MP2 is not held off at start-up and nothing limits VOUTP2.
     - MP2's holder pulls its gate to max(VAC, VOUTP1) and MP2 sits in that well. The unpowered
       MP2 driver still clamps the gate to one junction above VOUTP1, and ``ovp`` does not
       watch VOUTP2.
     - Still open: ``startup`` shows VOUTP2 in the passive phase, and no bench holds it to a limit.
   * - R2
     - Supply-good can release the gates while VDD is absent, and shifters have no defined
       state.
     - Each level shifter has a long device that tips its latch to the off state when VDD is
       absent.
     - ``por`` holds every level shifter (HOLD) until the rails span 2.06 to 2.38 V and keeps the
       sequencer in reset (POR_N) until VDD passes 1.31 to 1.43 V (``benches/por_trip.sp``, rows
       ``por_span_release`` and ``por_vdd_release``); ``startup_late`` runs with VDD 20 us late.
   * - R3
     - One half's charge on 10 nF is larger than the 3 % windows.
     - ``startup`` judges each output on its mean over whole regulation cycles.
     - Still open: the tank calculation's 10 nF case misses the windows (Phase sequencer and
       tank rules), and ``startup`` prints the transistor figure.
   * - R4
     - The request word and alternation bit do not tell a half after a freewheel from a
       steady one.
     - The sequencer stores the action taken (2.2 V output, VOUTP2 or VSTO, free, freewheel)
       and arms the branch from it. A half whose comparator declined to turn on is still
       stored as a charging half.
     - The RTL matched its tank-calculation twin over 4000 random crossings, and again after the
       freewheel restart rule was added to both (hand runs in Icarus; 259 of the 4000 halves are
       decided differently with the rule off). The ``logic`` bench checks it at every crossing
       against its own reference model (Sequencer testbench).
   * - R5
     - MN2 conducts in free negative halves with its gate at VSTO.
     - Every off gate, MN2 and MOX included, is driven and held at VOUTN1.
     - ``steady`` prints ``pulses_sto`` and ``requests_sto``.
   * - R6
     - VSTO rows can pass with VSTO never regulated.
     - ``steady`` precharges VSTO just under its low tap and counts an output only if, after
       0.2 us, its request is set, its switch charges it and the request clears, and its mean
       over the window is within 3 %; ``xreg`` starts VSTO near the edge of its window.
     - ``steady.outputs_ok``, ``xreg.excursion_mv``; ``tests/test_post.py`` (a request that
       never clears, a mean outside the window, request edges without a charge by the switch).

Findings on the first circuit
-----------------------------

The first circuit was reviewed from its netlists, decks and CI waveforms. Its eight findings
(C1 to C8) and what covers each:

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - fix in the design
     - test or run that covers it
   * - C1
     - Reverse charge counted the junction current after body conduction in free halves.
     - ``benches/post.py`` keys each turn-off to its switch's gate-off edge, from the switch
       current in its output strap, and reports conduction through the NMOS bodies apart.
     - ``tests/test_post.py``: a passive pulse with the gate off is no turn-off, a driven pulse
       of 0.05 nC counts, both orders of unequal reverse shares, gate charge at turn-on and a
       junction current 40 ns after turn-off left out. ``steady`` prints ``revq_pct`` by the
       preceding half and ``body_charge_nc_per_us`` (project row ``body_charge``, 1 nC/us). Last
       CI run, extracted adiode_p: 0.07 to 0.22 % and 0.07 to 0.22 nC/us at the four corners.
   * - C2
     - The steady window measured a recovery at 132 to 141 mW of output power.
     - Outputs start inside their windows (VSTO, whose cycle is longer than the run, just under
       its low tap). The window starts at a whole period between 3 and 4 us and ends at least
       4.5 us later, where the output capacitors' stored energy returns nearest its start.
     - ``steady`` prints ``cap_term_pct`` and ``p_load_mw``; the project row ``cap_term`` holds
       the term within 2 % and the post script warns above it. ``tests/test_post.py``: a known
       charging ramp (22 mW on 124 mW) and a window that ends where the energy returns. Last CI
       run: 0.18 to 1.32 % at the four corners (2.73 % at fast_cold before the window's start
       moved, Design failures, Measurement).
   * - C3
     - Freewheel runs cap efficiency near 72 % at tx_gain 1.0 with ideal switches.
     - A 30 ns dwell was built in the sequencer, its model and oxdrv, and measured. It lost to
       the freewheel runs on transistors at slow_hot, so the freewheel runs stay.
     - Tank calculation with the dwell rule (Phase sequencer and tank rules, Dwell rule);
       ``steady`` at tt and slow_hot with both rules (Design failures, Efficiency); ``steady``
       prints ``fw_per_us`` and ``fw_energy_nj``.
   * - C4
     - MP2 at 8 mm lost 8.8 to 10.5 mW.
     - MP2 is 24 mm.
     - ``steady`` loss split at slow_hot: ``loss_sw_p2_mw`` 5.2 mW at 2.3 V (schematic
       comparator, freewheel runs), 9.3 mW at 2.6 V, where each half carries more charge, and
       3.8 mW once the request cleared one crossing earlier (extracted adiode_p, last CI run).
   * - C5
     - No wire loads on any schematic.
     - Every net between blocks, the gate buses, the comparators' sense lines, VAC and the divider
       taps carry metal capacitance from the floorplan sketch, and VAC, every output strap, the
       MOX source and the p-well tie their resistance (Floorplan sketch). adiode_p's own wiring
       comes from its extraction.
     - Every whole-circuit deck includes them through ``cells/rectifier.spice``.
   * - C6
     - ctrl_mw left out the comparators' VOUT currents, and loss_rest was unexplained.
     - ``ctrl_mw`` adds the comparators' sense-line currents and the dividers' feeds to VDD,
       IBIAS, VREF and the driver rails. The loss split names MOX, the NMOS bodies, the
       parasitic NPN (collector and base), the comparators and the dividers.
     - ``steady`` prints ``loss_*_mw`` and ``loss_rest_abs_mw``; the project row
       ``loss_balance`` holds the unexplained rest under 3 mW. ``tests/test_post.py``: known MOX
       and NPN losses, and known sense currents in ``ctrl_mw``.
   * - C7
     - The overvoltage detector trips up to 5.54 V and the 10 nF rails reach 5.55 V; gate stress
       is not printed.
     - The zero-crossing detector keeps running on resistor loads without IBIAS, so an
       overvoltage closes MOX at a crossing without VDD and IBIAS. A detector with a PTAT
       reference that tripped at 4.75 to 4.87 V over the four corners and watched VOUTP2 collapsed
       the 10 nF start-up at fast_cold and was not taken (Design failures, Freewheel path); the
       level and VOUTP2 stay open.
     - ``benches/ovp_dc.sp`` (project rows ``ovp_above_regulation`` and ``ovp_level``) and
       ``benches/oxdrv_ov.sp`` with and without IBIAS at four corners; ``steady``, ``startup`` and
       ``startup_late`` print ``rail_span_max_v`` and every switch's gate-source and gate-drain
       stress (project rows ``gate_stress``, ``rail_span``, ``startup_gate_stress``,
       ``startup_rail_span``, ``late_supply_rail_span``). Not met: the detector trips at 4.84 to
       5.45 V (ovp bench), and the 10 nF rails reach 5.40 to 5.73 V and the gates 5.45 to
       6.29 V (startup, extracted adiode_p, last CI run). The steady gates stay within 4.81 to
       5.42 V.
   * - C8
     - Steady took 617 to 760 s of CPU, and a longer window would pass the 30-minute limit.
     - Steady runs 9 us and xreg 8 us; the window is placed by the stored energy, not by its
       length; signoff's watchdog is doubled. trtol and looser tolerances were tried and
       changed the results (Design failures, Simulation).
     - Every whole-circuit deck prints ``cpu_s``; CI wall time in the README. Not met: in the
       last CI run steady took 644 to 855 s, startup 769 to 824 s and startup_late 1153 s
       (xreg 602 to 722 s, at 12 minutes), the model bench 1097 to 1317 s, and the run
       took 57 minutes (``cpu_budget`` is open).

Findings on the second circuit
------------------------------

The release with every part of the specification built was reviewed from its netlists, decks
and CI waveforms, with the efficiency levers worked out on the behavioural model. Its nine
findings (D1 to D9), and what covers each in this release:

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - fix in the design
     - test or run that covers it
   * - D1
     - MOX at 10 mm measured 0.30 to 0.51 ohm and lost 32 mW at slow_hot in freewheel runs.
     - MOX is 40 mm, oxdrv's last two stages are four times wider, and the tank capacitor is
       retuned for the added drain capacitance.
     - ``mox_on`` at the four corners (project row ``mox_on_resistance``, 0.15 ohm),
       ``zcdmox`` (``crossing_to_mox``, 5 ns), and ``steady``'s loss split (``loss_mox_mw``)
       at the four corners.
   * - D2
     - The amplitude rule was judged on runs too short for every request to set and clear.
     - The rule is judged on the model over 60 us at slow_cold with 105 % of the load
       (``python3 -m model.amplitude``), then on one transistor run at slow_cold.
     - The amplitude run in Design failures, Efficiency.
   * - D3
     - A spare half freewheeled while an output of its polarity sat between its taps, and a run
       ended at the first request.
     - Fill, runs only while nothing is requested, and an 8-crossing run hold in the sequencer,
       its reference model and the behavioural model.
     - The logic bench's directed cases (a fill half of each polarity, a lone request during a
       run, two requests that end a run, re-entry refused), ``tests/test_tank.py``,
       ``python3 -m model.rulecheck``; ``steady`` and ``xreg`` at the four corners.
   * - D4
     - The crossing detector fired twice inside freewheel runs, giving halves of 12 to 29 ns.
     - zcd's first stage is shut for 39 to 53 ns after every edge.
     - ``zcd_blank`` at the four corners (rows ``zcd_blanking``, ``zcd_blanking_short`` and
       ``zcd_blanking_edges``); ``steady`` prints ``shortest_half_ns`` (row ``shortest_half``,
       35 ns), with tests of the measurement in ``tests/test_post.py``.
   * - D5
     - MP2's driver held its gate at VOUTP1, so MP2 conducted whenever VAC rose a threshold
       above VOUTP1.
     - adiode_p's last pull-up sits on its own rail (VGH), tied to MP1's well in MP2's driver,
       with a MIM reservoir on the well.
     - ``mp2_off`` at the four corners (row ``mp2_off_above_p1``, 5 uA; 313 to 500 mA before);
       adiode_p's ``mp2_well_droop`` and ``mp2_well_margin`` rows. Not covered yet: VOUTP2's
       peak in ``startup_late``.
   * - D6
     - Start-up forward-biased the junctions of MP2's source in MP1's well and MN2's source in
       the p-well.
     - Not fixed in this release. MN2 is now held off in the passive phase, which keeps VSTO
       from being pulled below VOUTN1 there.
     - ``passive_hold`` (row ``passive_mn2_current``). Not covered: the parasitic bipolars and
       the printed differences in ``startup``.
   * - D7
     - atest's 1.8 V tap switches exceed their rating with VREF absent or with the negative taps
       below GND, and the start-up's drop was recorded against them without support.
     - Not fixed in this release. The start-up record in Design failures is corrected.
     - Not covered yet.
   * - D8
     - A mean within 3 % into 10 nF cannot be held by whole-half charges.
     - The start-up row is recorded out of reach with its attempts; the start-up must still
       release, switch actively and keep every rating.
     - ``startup`` at the four corners prints the release, the rail span and the gate stress.
   * - D9
     - A whole-circuit run took 600 to 1150 s of CPU, and the decks printed wall time as CPU.
     - The extracted adiode_p's identical parallel fingers are merged with m for the
       whole-circuit benches (``layout/merge_fingers.py``, ``make merged``), and every deck
       prints its ngspice process's CPU time (``benches/cpu_time.py``).
     - ``tests/test_merge_fingers.py`` and ``tests/test_cpu_time.py``; one steady run at tt
       merged and unmerged (Simulation time in the README); CI's whole CPU and wall time in the
       README.

Findings on the changed plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - fix in the design
     - test or run that covers it
   * - P1
     - With run hold alone a lone request starved while spare halves of the other polarity
       re-entered the run.
     - A run is entered, or re-entered, only while no output of either polarity requests.
     - The logic bench's ``lone_n1_during_run`` and ``reentry_refused`` cases;
       ``python3 -m model.rulecheck`` (the RP1 step on the model); ``xreg`` at the four
       corners.
   * - P2
     - The passive plateau falls with the drive, and at 2.2 V it stopped under the power-on
       release at every corner.
     - MOX and MN2 are held off in the passive phase (P5), and the drive is set with the start-up.
     - ``startup`` at the four corners (row ``startup_release``), ``por`` bench.
   * - P3
     - The bench allowances summed over the CPU budget of a 2-core machine.
     - The merge (D9) and the CPU figure of every deck.
     - CI's whole CPU and wall time in the README.
   * - P4
     - A VOUTP2 half into 10 nF can take VOUTP2 to VOUTP1 within the half.
     - Not built in this release.
     - Not covered yet.
   * - P5
     - MOX's channel conducted from GND in every negative half of the passive phase, 55 mA on
       average at 40 mm.
     - Keepers in their own p-well take MOX's and MN2's gates down with VAC below VOUTN1, and
       the pull-downs of oxdrv and MN2's driver are opened while the power-on reset holds.
     - ``passive_hold`` at the four corners (rows ``passive_mox_current``, 1 mA, and
       ``passive_mn2_current``); ``startup`` prints MOX's passive current and charge
       (``passive_mox_ma``, ``passive_mox_nc``).

Changes after the review
------------------------

The circuit departs from the reviewed plan in the places below. None of them has had a review
of its own yet.

.. list-table::
   :header-rows: 1

   * - change
     - reason
     - run that showed the need
   * - The deep n-well under the NMOS is tied to GND, not to VOUTP1.
     - The parasitic NPN of the VAC drains drained VOUTP1 below GND while the NMOS bodies
       charged VOUTN1 at start-up.
     - ``startup`` at tt (Design failures, Power stage)
   * - MP2 sits in MP1's well, max(VAC, VOUTP1), instead of its own dynamic well.
     - Its own well floated through every MP2 turn-on and stalled the simulator.
     - ``steady`` at tt
   * - An overvoltage closes MOX at the next zero crossing, and the same latched signal disarms
       the active diodes of the half in which MOX closes (oxdrv gains the outputs QP and QN).
     - Closing MOX at once shorted the tank capacitor from 2.8 V; disarming the diodes at once
       turned off a conducting MN1 and stalled the simulator.
     - ``startup`` at tt and slow_hot, ``oxdrv_ov``
   * - The output dividers' windows are 0.7 % either side of each target, not the tank
       calculation's 1 %.
     - The outputs pass their taps by one or two conducting halves, and VOUTN1's ripple reached
       83 mV at fast_cold.
     - ``steady`` at fast_cold, ``odiv_dc``
   * - A freewheel run that would restart on a half that can charge none of its requests, while
       the other polarity requests nothing, is held one half longer.
     - The restart half was free and the following spare half went back into a freewheel, so a
       lone VOUTN1 request waited four periods.
     - ``steady`` at fast_cold, ``tests/test_tank.py``
   * - The nominal TX amplitude is 2.3 V, not the tank calculation's 2.11 V.
     - VOUTP1 was short of charge at tt on transistors.
     - ``steady`` at tt and slow_cold
   * - The dwell of the plan's surplus rejection was built and measured, and the freewheel runs
       stay.
     - It lost 3.6 points to them at slow_hot on transistors.
     - ``steady`` at tt and slow_hot (Design failures, Dwell lost to the freewheel runs)
   * - The nominal TX amplitude is 2.6 V.
     - At 2.3, 2.45 and 2.52 V some output's request did not clear at slow_cold with 105 % of
       the load; at 2.6 V all four did.
     - ``steady`` at slow_cold with the loads scaled by 1.05 (hand runs of the signoff deck)
   * - The sequencer's reset is the AND of RST_N and the power-on reset's POR_N, and every level
       shifter has a HOLD input beside OFF.
     - The plan's por block holds every enable and the sequencer.
     - ``startup``, ``startup_late``, ``benches/por_trip.sp``
   * - A request clears from the first of the two flip-flops, one crossing after ABOVE, and
       still sets from the second.
     - At +10 % of 2.6 V VOUTP2 and VSTO took two halves past their high taps: VOUTP2's ripple
       reached 83.5 mV, VSTO's mean 3.55 % off, and the gates 5.53 V.
     - ``steady`` at the four corners, extracted adiode_p (Design failures, Outputs overcharged
       at +10 % of 2.6 V);
       the RTL against its twin over 4000 random crossings (hand run in Icarus)
   * - In TM 1 to 4 the selected switch's active diode is armed, with the free branch, instead
       of its gate being driven on; TM 5 drives MOX on.
     - The comparators and drivers have no forcing input, and the drawn adiode_p would need one.
       An armed switch conducts only forward, so a code taken by mistake cannot short an output.
       The tester arms it from 2.4 V behind the output and reads it on a falling current.
     - ``tester`` at tt (Design failures, Production test)
   * - ATEST is driven through 1.8 V transmission gates on VDD for the taps and a tri-state
       driver for the comparator levels, selected by the sequencer without level shifters.
     - The taps lie within 0 to 1.3 V and the selects come from the sequencer on VDD, so eight
       level shifters for g5v0d10v5 pass devices were not needed.
     - ``tester`` at tt: ATEST within 3 mV of each tap. The 10 nF start-up's drop once put
       down to them is not supported by the record (Design failures, Test-mode tap switches in
       the start-up); they exceed their rating with VREF absent (open as ``atest_taps``).
   * - The nominal TX amplitude is 2.2 V, from the amplitude rule on the model over 60 us.
     - On the model every output regulates at slow_cold with 105 % of the load from 2.10 V up,
       and the start-up releases at 2.2 V.
     - ``python3 -m model.amplitude``; ``startup`` at slow_cold and fast_cold (Design failures,
       Amplitude rule on long records). Not run: the transistor confirmation at slow_cold.
   * - MOX's and MN2's passive keepers sit in the switches' own p-well, and the pull-downs of
       oxdrv and MN2's driver are opened while the power-on reset holds.
     - The drivers, powered at the passive plateau, overpowered the keepers; a switched p-well
       for the keepers more than doubled the simulator's time points.
     - ``passive_hold`` at the four corners; ``startup`` at slow_cold (Design failures, Passive
       keepers overpowered by the drivers; Keepers in a switched p-well doubled the simulation).
   * - MP1's well carries a 300 pF MIM reservoir.
     - MP2's turn-off charge now comes from the well while the well switch has little drive.
     - adiode_p's ``mp2_well_droop`` and ``mp2_well_margin`` rows (Design failures, MP2's well
       drooped at its turn-off).
   * - The steady deck counts an output as regulated once its switch charges it and it reaches
       its high tap, and precharges the outputs where the fill rule holds them.
     - Under fill an output may never fall to its low tap within the run, and a precharge under
       the targets measured a recovery.
     - ``tests/test_post.py``; ``steady`` at tt (Design failures, Steady window under the fill
       rule).
