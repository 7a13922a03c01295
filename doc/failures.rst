Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the
bench and corner that showed them; all are schematic simulations unless stated.

Power stage
-----------

MP2 well stalled the simulator
  The first power stage gave MP2 its own well at max(VAC, VOUTP2) through cross-coupled
  PMOS. Between VOUTP2 less and VOUTP2 plus one threshold neither body device conducts, so the well
  floated through every MP2 turn-on and the whole-rectifier run stopped with a timestep too
  small on MP2's body node (steady, tt, 0.6 us). MP2 now shares MP1's well, max(VAC, VOUTP1),
  which never forward-biases MP2's junctions. The body effect costs MP2 about 15 % of its
  on-resistance at 3.3 V of drive.

Floating well before the junction capacitance was drawn
  The dynamic well node had no capacitance to the substrate and stalled the first run at
  0.9 us. The n-well to substrate junction (kit diode ps2dn, 42000 um2) is now in the power
  stage, as it is in silicon.

Parasitic NPN pulled VOUTP1 below GND at start-up
  With the deep n-well of the NMOS on VOUTP1, the NMOS bodies that charge VOUTN1 in the
  passive phase are the base-emitter junction of the kit's npn_05v5 (beta about 39, 6080 um2
  of VAC drains). The collector current drained VOUTP1 to -0.7 V in the first microsecond and
  the rails never parted (startup, tt). The deep n-well is now tied to GND, which keeps it
  reverse-biased against the p-wells on VOUTN1, so the collector current comes from GND. The
  rails then pass 3 V at 2.2 us.

Substrate diode model stalled the start-up run
  The kit's ps2dn model on MP1's well (warning: IKR too small) stopped the start-up run with
  a timestep too small on the well at 0.24 and 1.59 us. The kit's pw2nd junction stands for
  the n-well junction instead, and the run completes.

MP2 turned off early once widened
  MP2 went from 8 to 24 mm to cut its conduction loss (steady, slow_hot: 5.2 mW against 8.8 to
  10.5 mW at 8 mm). On the comparator bench it then turned off 3 to 7 ns early (adiode, tt and
  slow_hot, extracted), because each branch is a fixed voltage offset across the switch and a
  switch three times wider carries three times the current at that offset. The early turn-off
  returns the rest of the half's current to the tank, so it costs no reverse charge. MP2's
  turn-on, 3.3 to 3.9 ns, hardly depends on its width (3.71 ns at 12 mm, 3.76 ns at 16 mm,
  3.85 ns at 24 mm; adiode, slow_hot, extracted): it is set by the comparator, not the driver.

Active diodes
-------------

Sense node swinging rail to rail
  The first comparator let its sense node swing fully, which gave 8 to 9 ns of turn-off delay
  at low overdrive (adiode_p_ramp, tt). A diode clamp on the sense node and a 2x mirror into a
  current-comparison node fixed it.

Branch offsets too coarse
  Offsets made of 10 uA bias units were worth about 3 ns each at 14 mA/ns. The branches are
  now 5 uA copies of the reference current on the second node, worth 2.5 uA at the sense node.

Turn-on slowed by the turn-off offset
  The early turn-off offset also raised the turn-on threshold, so turn-on took 2.7 to 2.9 ns.
  The offsets are switched in only while the switch is on, and a separate threshold current
  (XKON) acts while it is off.

Gate fired when armed
  The one-turn-on-a-half latch armed before the comparator settled, so the gate fired on the
  rising EN with VAC at the other polarity. The latch now arms only with VAC at the other
  polarity and the comparator output low, and clears on EN low or at turn-off.

Leakage through the shared footer
  With EN low, 5.4 uA leaked through the shared footer into the polarity node. The polarity
  sink was moved to VDRVN and its clamp removed, leaving 0.7 nA.

Marginal halves conducted
  A half peaking 22 mV past the clamp conducted on MP1, and 31 mV on MN1. The threshold
  current was raised to 40 uA (adiode_p) and 60 uA (adiode_n). MN1 still conducts at 35 mV
  at ff -20 C.

Late turn-off in a VOUTN1 half that barely passed its clamp
  After a VOUTP2 half the negative half starts from about 1.1 V with the coil nearly empty.
  With the outputs precharged on their targets such a half passed VOUTN1 by about 70 mV at
  tt, MN1 turned on near the half's peak, and the current, mostly the tank capacitor's
  discharge, reversed 1.5 ns before the gate fell: 0.20 nC forward and 39 pC back, 19.2 %
  (``steady_targets``, tt, 12 us, signoff sim). Over 30 us at tt the worst such half read
  24.4 % (hand run). Both runs simulate the extracted adiode_p and the rest from its schematic. The bad halves crossed VOUTN1 at 38 to 40 mV/ns and turned on 4.5 to
  5.4 ns after the crossing, where halves after VOUTP2 that crossed at 59 mV/ns or faster
  returned 2.3 % at most.

  Three mends were tried. A sequencer rule that never charged VOUTN1 after VOUTP2 met the
  reverse charge at every corner but left every negative half after VOUTP2 free. The strong
  ones swung up to 0.75 V past VOUTN1, where MOX, its gate held at VOUTN1, conducts up to
  0.33 A from GND. Over 25 us the efficiency fell by 2.0 points at tt and 1.6 at slow_hot, the
  start-up into 10 nF reached 6.08 V of gate stress at tt against 5.20 V, and the model agreed
  within 4.22 and 3.36 points at tt and slow_hot (CI run of that revision and hand runs, extracted adiode_p). A slope
  sensor in adiode_n (a MIM capacitor from VAC into a diode, mirrored against a threshold),
  meant to decline the slow halves, was tried on tank-shaped ramps in a schematic unit deck at tt. Holding
  the decision node while the slope was low, it responded only after the half's peak; raising
  the threshold with the slope, it only delayed the turn-on of slow halves, which then returned
  10 to 27 %. Neither was kept.

  The mend kept is branch 1 of adiode_n, selected after a VOUTP2 half, raised from 10 to
  25 uA, so MN1 opens soon after a turn-on near a half's peak and a strong half opens early
  and returns the rest of its current to the tank. On the ramp bench branch 1 now turns off
  0.8 to 1.7 ns before the current's zero at 17 mA/ns (adiode_n bench, schematic, MN1 and MN2, four corners).
  The worst turn-off reads 2.61 % on the targets at tt, 0.88 to 3.10 % in the steady deck at
  the four corners (MP1 after a VSTO half), and 2.70 % over 30 us at tt, where the worst half
  after VOUTP2 carries 0.065 nC and returns 2.7 pC of junction current (4.21 %). The action
  sequence is unchanged, and so is the efficiency over 25 us: 73.89 % at tt and 69.70 % at
  slow_hot (CI run and hand runs, extracted adiode_p).

Output comparators
------------------

Latch load too slow
  A cross-coupled latch load gave 2 us of delay and 8 mV of hysteresis, because the off node
  swung to VDD across about 0.75 pF. The latch was removed.

Mirror-load amplifier kicked its input
  A mirror-load first stage with a second stage took 0.6 to 1.1 us. Its high-impedance node
  swung to the tail, the input pair entered triode, and its gate-drain capacitance kicked the
  100 kohm tap by about 10 mV. Diode loads with a current comparison at a node referred to GND
  replaced it.

One-sided hysteresis moved the threshold
  Hysteresis injected from one side gave 7.6 mV of hysteresis and moved the mean by 5 mV,
  since each comparator uses only one edge. It was removed; the divider taps set the window.

Comparator too slow for VSTO
  With 1 uA and an input pair of 400 um2 the comparator took 0.4 to 0.65 us for 10 mV of
  overdrive. In steady at tt the VSTO request stayed set for about six more VSTO halves after
  the output passed its high tap, and VSTO overshot by 47 mV. A 2 uA tail, a 20 um2 input pair
  and shorter loads bring the delay to 58 ns (ocmp_dc, tt, 3.1 uA from VDD).

Ripple of VOUTN1 past its limit at fast_cold
  With the taps 1 % either side of each target (a 44 mV window at 2.2 V), each output passed
  its taps by one or two more conducting halves, about 20 nC or 20 mV each at fast_cold,
  because the sequencer acts two crossings after a comparator changes. VOUTN1's ripple was
  78.7 mV, then 83.0 mV after an unrelated change in the overvoltage path (steady, fast_cold,
  signoff run), and 81.3 mV with the freewheel restart rule below (signoff sim). The dividers'
  windows are now 0.7 % either side (odiv_dc, tt: 2.1846 to 2.2154 V, 1.0923 to 1.1077 V,
  -2.1846 to -2.2154 V and -1.7874 to -1.8126 V), with the trims recomputed to keep each
  window centred. In the last three CI runs the largest ripple is 71.7 mV (VOUTP2, fast_cold) and
  VOUTN1's is 53.2 to 68.2 mV over the corners.

Power-on reset
--------------

Span detector's load drew more than the detector
  The first load of the span detector, a long PMOS with its gate on VDRVN, drew 3.7 uA at 4.4 V
  against the 1.2 uA of the detector's string. A copy of the string's current now loads it, and
  the block draws 2.3 to 2.7 uA from the rails (por, four corners).

Logic-rail detector released at half a volt
  The first VDD detector pulled its node down with a 2 um NMOS against a 20 um long PMOS load,
  so it released the sequencer with VDD between 0.50 and 0.83 V (hand runs, seven corners). A
  divider now sets the NMOS gate at 0.74 of VDD, and its load is a copy of the span string's
  current from VDRVP, so the load does not move with VDD itself.

Logic-rail level above the lowest rail
  With the divider at 0.65 of VDD the detector released at 1.45 to 1.70 V, above the 1.62 V
  lowest logic rail at ss -20 C and at fs, where the sequencer would never have left reset. At
  0.74 it releases at 1.28 to 1.49 V over the four corners and the crossings (por bench).

Span level above the slow_cold plateau
  The first span detector released between 2.2 and 2.7 V over the four corners (por bench). In
  the 10 nF start-up at slow_cold and 2.6 V the passive phase stopped at a span of 2.65 V, so
  the detector never released and no output was regulated (startup, slow_cold, extracted
  adiode_p, signoff run in a clean clone). A longer upper resistor (6 Mohm) moves the release
  to 1.91 to 2.38 V at the crossings and 2.06 to 2.38 V at the four corners, and every start-up
  now releases, 1.5 to 2.6 us after the field (startup, extracted adiode_p, signoff sim at each
  corner).

Phase sequencer and transmitter
-------------------------------

Nominal TX amplitude too low for the transistors
  The tank calculation (ideal switches) set the nominal TX amplitude at 2.11 V. On transistors
  at tt, VOUTP1 hovered inside its window with its request never cleared, since each VOUTP1
  half delivered only about 3.3 nC (steady, tt, 2.11 V). At 2.3 V the slow_cold corner
  delivers 130 mW, 105 % of the 124.2 mW load (steady, slow_cold, 2.3 V), and that amplitude
  is now nominal.

Freewheel livelock in the first rules
  A freewheel in every spare half starved VOUTP2 for three halves in a row (tank calculation,
  the case of VOUTN1 at its high tap with VOUTP2 requesting). Spare halves now resonate freely
  after a VOUTP2, VSTO or freewheel half.

Reset never reached the Icarus bench
  Declaring rst_n as 0 at time zero gives no negative edge, so the asynchronous reset never
  fired and the outputs read X. The bench now pulses reset after time zero.

Freewheel re-entered after its restart half
  When VOUTN1 alone requested after a freewheel run, the restart half (negative, which may
  charge only VOUTP2) was free, the following positive spare half went back into a freewheel
  because it followed a free half, and the run then lasted another whole period. VOUTN1 waited
  four periods after its request (steady, fast_cold, signoff run). A run that would restart on
  a half that can charge none of its requests, while the other polarity requests nothing, is
  now held one half longer, so the restart half is the other one (Tank rules, Freewheel runs;
  the sequencer model's tests step through both rules).

Request lost to an unknown level in the co-simulation
  With the narrower windows, ABOVE_P2 was still between the bridge's thresholds at the crossing
  at 4.13 us (steady, tt, signoff run). Icarus took it as x, and in the both-edge flip-flops
  x stays x until reset, so VOUTP2's request never set again: the sequencer armed VOUTP1 in
  every positive half, VOUTP2 fell to 0.96 V, and steady counted 3 outputs at tt (ripple
  159 mV, regulation 4.76 %). The RTL alone, fed the run's comparator levels crossing by
  crossing, alternated VOUTP1 and VOUTP2 as it should; a hand test with x on one input at one
  crossing reproduced the stuck request. A flip-flop resolves a level between its thresholds
  to 0 or 1, so the bench's wrapper now keeps each input bit's last defined value; the RTL is
  unchanged.

Dwell lost to the freewheel runs
  A dwell (MOX closed for 30 ns at the crossing that starts a spare half, which then resonates
  freely) replaced the freewheel runs in the sequencer, its model and oxdrv. In the tank
  calculation at 2.3 V it raised efficiency from 73.3, 68.0 and 63.1 % to 76.6, 71.9 and 68.6 %
  at tx_gain 0.9, 1.0 and 1.1. On transistors it gave 68.6 % at tt against 68.5 % with freewheel
  runs, and 62.7 % at slow_hot against 66.3 % (steady, schematic comparator, 12 us): the tank
  kept its energy, the coil loss rose from 22.3 to 28.9 mW at slow_hot, and with 4.4 dwells a
  microsecond MOX still lost 23.3 mW. The freewheel runs are kept (Efficiency, attempt 6).

Dwell one-shot spread over corners
  The dwell's one-shot charges 1.1 pF of PMOS gate through a poly resistor from the crossing
  and ends the dwell when the ramp passes GND, the middle of the regulated rails, so neither a
  threshold nor the rail enters its length. With a 1.41 um res_high_po the ramp still spread by
  1.39 over the corners, because that width's sheet resistance spreads more (1.317 for 0.35 um,
  1.387 for 1.41 um, 1.404 for 5.73 um, from -20 C ff to 85 C ss). With the 0.35 um body the
  dwell was 25.9 to 34.4 ns over the four corners and 26.5 to 33.9 ns at the crossings
  (oxdrv bench, schematic), inside 30 ns +-15 %. The one-shot left the design with the dwell.

Outputs overcharged at +10 % of 2.6 V
  At 2.6 V and tx_gain 1.1 every half carries more charge, and the request cleared two
  crossings after ABOVE rose (the plan's two flip-flops), so an output took two more halves
  after it passed its high tap. At slow_hot VOUTP2 took four halves in a row of 12 to 24 mV
  each, ending at 1.160 V, and VSTO five of 12 to 19 mV, ending at -1.869 V; VSTO's 1.8 mA
  load brings it back by only 1.8 mV a microsecond, so its mean stayed 3.55 % high through the
  whole window (steady, slow_hot, extracted adiode_p, CI run; VOUTP2 ripple 83.5 mV, and
  81.5 mV and 3.08 % at fast_cold). In free positive halves VAC also passed VOUTP1 by up to
  1.12 V, so the off NMOS gates saw 5.53 V gate to drain at tt. The request now clears from the
  first flip-flop, one crossing after ABOVE, while it still sets from the second; the first
  flip-flop has a whole half to resolve before the next crossing samples the decision. The
  RTL and its twin in the tank calculation agree over 4000 random crossings (hand run in
  Icarus; the former RTL disagrees with the new twin on 2037 of them). At the four corners
  the ripple is now at most 73.4 mV, the regulation error at most 1.80 % and the gate stress
  at most 5.42 V (steady, extracted adiode_p, signoff sim at each corner); efficiency moved
  from 68.6, 67.4, 61.8 and 61.0 % to 69.7, 66.7, 60.0 and 61.6 % (Efficiency, attempt 10).

Freewheel path
--------------

Zero-crossing detector too slow on its rising edge
  The first zcd (20 um input pair at L = 1 um, 40 uA tail, 10 um mirror at L = 1 um) took
  4.1 to 4.5 ns from a rising VAC crossing to ZP (zcd_ramp, ss -20 C to ss 85 C), because
  the mirror pole slowed the first stage. With 80 uA, L = 0.5 um inputs and a 6 um mirror it
  takes 2.5 to 2.9 ns.

Overvoltage dumped the tank capacitor into MOX
  The first oxdrv closed MOX the moment the overvoltage detector tripped. In the 10 nF
  start-up at tt the rails passed 5.17 V while VAC sat at -2.78 V in a VOUTN1 half, so MOX
  shorted the tank capacitor from 2.8 V (several amperes through 0.6 ohm) and the run stalled
  at 2.76 us. The overvoltage now passes through two latches clocked by the zero-crossing
  detector, so MOX closes at the next crossing (0.7 ns after it, oxdrv_ov) and opens at one.
  An overvoltage also disarms the active diodes through the level shifters' OFF input (since
  then through the latched overvoltage of each half, below). The
  zero-crossing detector needs IBIAS, so with IBIAS absent the overvoltage no longer closes
  MOX; that case is open.

Start-up at slow_hot stopped at 7 us
  In the 10 nF start-up at slow_hot the overvoltage came while MN1 carried about 0.5 A. The
  level shifters' OFF input took the raw overvoltage, so MN1's enable fell at once, its gate
  stalled half-way with both devices of the last driver stage conducting (0.33 A from the
  driver rails), and the run stopped with a timestep too small at 7.05 us after 14 minutes
  (startup, slow_hot, signoff run; the stall itself was traced in a hand run). Without the
  disarm the tt run stopped at 6.3 us, because MOX then closed at the next crossing beside an
  active diode that was turning on. The enables of the positive diodes are now disarmed by
  the latched overvoltage of the positive half (QP of oxdrv) and those of the negative diodes
  by QN, the same signals that close MOX: a diode is disarmed only before the half in which
  MOX closes, never while it conducts (oxdrv_ov: QN 0.56 ns after an overvoltage in a positive
  half, QP 0.27 ns after the following crossing, tt). Both start-up runs then complete
  (signoff sim, slow_hot 335 s and tt 414 s of CPU); fast_cold then stopped on the stale
  latch below. With that fixed too, all four start-up runs complete (last three CI runs, 368 to 563 s
  of CPU). The half in which the overvoltage trips now charges to its end, and the 10 nF rails
  reach 5.33 to 5.55 V, over the 5.5 V rating at fast_cold (listed with the detector's level).

Overvoltage latch kept a stale state
  In the 10 nF start-up at fast_cold the overvoltage fell and returned within one negative
  half. The negative half's latch still held the overvoltage it had taken in the positive
  half before, and its output was gated only by the present overvoltage, so MOX closed and
  MN1 was disarmed in the middle of a conducting half. The run stopped with a timestep too
  small at 2.80 us (hand run of the signoff deck); signoff's run had not finished after 30
  minutes. Each latch now holds through its gated output (QP, QN), so it clears when the
  overvoltage ends. oxdrv_ov now returns the overvoltage later in the half in which it fell:
  MOX closes 1.0 ns after the next crossing, where the former latch closed it 10.9 ns before
  that crossing (tt).

Reference-free detector collapsed the start-up
  A detector built on a PTAT current and a threshold, whose temperature coefficients cancel,
  tripped at 4.75 to 4.87 V over the four corners and watched VOUTP2 at 1.45 to 1.53 V (ramps
  after settling, schematic). At the crossings the resistor corners moved it to 4.57 and
  5.18 V, because the trip depends on absolute resistance. In the 10 nF start-up at fast_cold
  its reference was valid only after 3.5 to 4 us, so the first heavy halves passed unchecked
  (span 5.77 V, VOUTP2 2.67 V), and once valid its reference was still about 0.7 V low, so it
  tripped falsely and held MOX closed while the rails fell to about 1 V. Its DC sweeps had also
  hidden a second state of the reference, 0.4 V apart, and its divider lagged span ramps by
  0.66 V until its capacitors were put in the resistors' ratio. It was not taken; the former
  detector stays, with the level and VOUTP2 open.

Zero-crossing detector idle without IBIAS
  With IBIAS absent the zero-crossing detector had no tail current, so an overvoltage could not
  close MOX at a crossing. Resistor loads, switched in when NB is absent, keep it running from
  the rails: MOX closes 2.2 to 3.1 ns after the crossing without IBIAS and VDD over the four
  corners (oxdrv_ov), at a cost of 0.3 uA and 0.18 ns with IBIAS present.

Overvoltage detector at the wrong level
  Four diode-connected PMOS at w = 1, l = 2 never tripped below 6.2 V. Three at w = 4, l = 1
  tripped at 4.38 V at ss 85 C, under the 4.44 V that the rails reach at their high taps, so
  MOX would have closed in normal operation. Three at w = 1, l = 1 trip between 4.94 and
  5.54 V over the four corners (ovp_dc).

Blanking that depended on the previous half
  The first blanking delayed ZN through 200 kohm of poly and a MIM capacitor and opened the
  stage while ZN and its delayed copy agreed. Two faults showed on the blanking bench at tt.
  The mux that formed the agreement took H, which only the keeper holds while the stage is
  shut, so the charge of the enable node pulled H through the threshold and the detector
  toggled by itself. With ZP in its place the time still depended on the previous half: the
  RC node had not settled within one half, so the blanking read 66 ns after one edge and 6 ns
  after the next. The capacitor is now filled to the rail at every edge and emptied by one bias
  unit, so each blanking starts from the same state.

Blanking spread over the corners
  With the capacitor charged through poly the blanking spread from 32 ns at fast_cold to 68 ns
  at slow_hot (zcd_blank), more than the 35 to 60 ns that a blanked detector must hold, because
  the poly resistance, its temperature coefficient and the sense inverter's threshold add up.
  Emptying the capacitor with a bias unit from IBIAS, and sensing it with an inverter whose
  threshold sits near an NMOS threshold, gives 39 to 53 ns (zcd_blank, four corners). The two
  fill paths first lasted one and two inverter delays, so the capacitor was not full after one
  edge of the two, and the edges differed by 10 ns; each path now waits two inverter delays.

Passive keepers overpowered by the drivers
  Keepers that take MOX's and MN2's gates down with VAC below VOUTN1 did not release the
  start-up on their own (slow_cold, 2.6 V: the span stopped at 1.95 V and MOX still took
  about 115 mA from GND). At that span the rails already power oxdrv and MN2's driver, whose
  pull-downs held the gates at VDRVN against the keepers. Their pull-downs now reach VDRVN
  through a series device that the power-on reset's HOLD turns off, and the start-up releases
  at 2.6 and 2.2 V (signoff sim at slow_cold; MOX's mean current before release 0.04 to
  0.51 mA).

Keepers in a switched p-well doubled the simulation
  The keepers first sat in a p-well of their own, switched to min(VAC, VOUTN1) by a
  cross-coupled pair, so that a gate below VOUTN1 would forward-bias no junction. That well
  floated at every crossing: the steady deck's first 2.5 us took 28,062 time points and 918 s
  of CPU, against 18,945 without keepers and 12,039 with the keepers in the switches' own
  p-well (signoff sim at tt, cut to 2.5 us), and the 10 nF start-up took 2,368 to 2,500 s at
  slow_cold. In the shared p-well the keepers' gate-side junctions clamp a gate about as far
  below VOUTN1 as the drains clamp VAC, which keeps MOX and MN2 off: 0.07 to 0.99 mA of MOX
  current and 0.01 to 0.21 mA of MN2 current in the passive-phase deck (passive_hold, four
  corners), against 52 to 53 and 4.5 to 4.6 mA with the gates held at VOUTN1. The start-up at
  slow_cold then took 1,219 s.

MP2's well drooped at its turn-off
  With MP2's last pull-up on MP1's well, the charge that turns MP2 off (about 130 pC) comes
  from the well at a moment when VAC sits near VOUTP2, so the well switch from VOUTP1 has only
  about 1.1 V of gate drive. A tenfold well switch (1000 um) did no better in a schematic
  study, and WP1 fell to VOUTP2; a 4 mm PMOS gated by MP2's gate left 0.38 V of droop. A
  300 pF MIM reservoir on the well holds the droop to 0.23 to 0.34 V (adiode, four corners,
  extracted).

Steady window under the fill rule
  With the fill rule the outputs ride near their high taps, 0.2 to 0.9 % over their targets on
  the model, while the steady deck still precharged them 0.3 to 0.8 % under. The window then
  measured the outputs charging up: the output capacitors' energy term was 11.6 % of the load
  power at tt (limit 2 %), with 77.7 % of efficiency. The deck now precharges each output where
  the model holds it at tt. An output that fill keeps topped up may never fall to its low tap
  within the run, so the post script counts an output as regulated once its switch charges it
  and it reaches its high tap, with its mean in its window; a request set by the low tap is
  still counted and printed but no longer needed. The precharge is tt's, and at slow_cold the term still
  read 5.01 % in the CI run, because VSTO went 7 us without a charge and took it inside the window.

Unit decks refused for a missing logic rail
  The passive-phase, MOX on-resistance and MP2 decks never used ``{vdd}``, which signoff refuses
  for a bench whose rows run at corners that set it, so their rows gave no figure (the CI run of
  this release reached none of the three before the fix). Each deck now carries the corner's
  logic rail through 1 Mohm, for the record only.

Cross-regulation at slow_hot did not converge
  In an earlier CI run xreg at slow_hot stopped with too many iterations without convergence
  after 2105 s of CPU and wrote no data, while steady at slow_hot converged on the same circuit,
  and with the sequencer rule that was later reverted it stopped again after 740 s. With
  branch 1 of adiode_n at 25 uA the run converged and read 10.38 mV (CI run), though ngspice
  noted that an operating point converged only by its transient fallback. The cause of the
  stops is not traced.

Model agreement at fast_cold
  Since the release with the 40 mm MOX and the fill rule the model reads 75.46 % on the steady
  window at fast_cold against the transistors' 71.64 %, 3.82 points apart in the last CI run,
  where an earlier release agreed within 3 points. The transistors' loss split leaves 2.3 mW
  unexplained there, and the model has no passive keepers, blanking or well reservoir. Not
  traced; the row stands open.

Late-supply start-up too long for CI
  With the 40 mm MOX the late-supply start-up needed about an hour of CPU for its 30 us on a
  loaded machine and started after the locked rows' benches, which put the CI run at about 116
  of its 120 minutes. Its watchdog cuts it at 30 minutes. In the last CI run, on a less loaded
  machine, it finished in 657 s of CPU and read 6.29 V of rail span and 0 outputs in their
  windows at fast_cold; both rows stay open. The watchdog is a stopgap at the configuration; the
  fix is a shorter deck.

Production test
---------------

Active diodes stayed off under a slow VAC ramp
  The first tester program held VAC at each switch's output and ramped it forward slowly in
  TM 1 to 4. No active diode turned on, and the current flowed through the PMOS channels with
  their gates on the output, or through the NMOS bodies, at 0.6 to 1 V (tester, tt). Two
  properties of the comparator cause it. It arms only while VAC is about 2 V behind its output,
  as in the half before it conducts, and it turns on once a half and off below its branch's
  threshold, about 46 mV across MP1 and 80 mV across MP2 in the free branch that reset selects.
  A slow ramp turns it on at a few milliamperes, under that threshold, so it turned off at once
  and stayed off for the half. The tester now holds VAC 2.4 V behind the output while the mode
  is entered, steps it to 0.5 A forward and ramps it back, and reads the on-resistance between
  0.42 and 0.28 A, where every switch is well above its threshold. A reading above 0.4 V is
  reported as a switch that has turned off.

Measurement
-----------

Junction current read as reverse charge
  The first post script counted any pin current above 5 mA as a conduction and integrated the
  reverse current for half a period after it. Junction displacement currents of a few pC then
  gave reverse charge of 1330 % (steady, tt, 2.11 V). A pulse now needs 0.1 nC of forward
  charge, and the reverse charge is taken over the 20 ns after the turn-off.

Reverse charge taken after the reversal
  The reverse charge of a turn-off was integrated from the last instant at which the strap
  current was still forward before the gate's off edge. As MN1's gate falls, its gate-source
  capacitance discharges through the source strap and drives the strap current forward for a
  fraction of a nanosecond, so the integral started after the reversal and read only its
  tail. One weak half read 1.44 % where 24.37 % flowed back (30 us at tt, hand run), and the
  steady deck read 0.24 % at tt where its worst turn-off returns 2.46 % (signoff sim), both with
  the extracted adiode_p. The
  reverse charge now runs from the current's first reversal after its peak, and a test holds
  a pulse whose reversal is followed by such a bump.

Regulation judged on too short a window
  With the outputs precharged on their targets and a 10 us run, VOUTP1 at tt never fell back
  to its low tap after its reset request cleared, so it was not counted as regulated (steady,
  tt, 10 us). Starting every output just short of its low tap instead made the VOUTP1 ripple
  read 85.7 mV at tt, because the window from 2 us still held the recovery. The run is 12 us,
  the outputs start at their low taps and the window starts at 3 us.

Start-up measure voided the run
  The start-up deck measured the time to supply-good with a meas that a later line used. In a
  hand run at tt whose rails never reached 3 V the measure failed and the later line warned of
  a missing vector, which voids a run under signoff. The post script now finds the crossing in
  the waveforms and prints supply_good_reached = 0 when there is none.

Steady window held a recovery, then missed VSTO
  With every output precharged on its target, VSTO's regulation cycle at 1 kohm and 1 uF
  (about 14 us) was longer than the run, so its request never set and steady counted 3
  outputs at tt. VOUTP1, VOUTP2 and VOUTN1 now start inside their windows and VSTO just under its
  low tap, and the window ends where the output capacitors' stored energy returns nearest its
  start: the energy term is 0.05 to 0.9 % of the load power in the runs of this circuit.

Overvoltage sweep ended under the trip
  The ovp bench raised VOUTP1 to 2.9 V against VOUTN1 at -2.2 V, a span of 5.1 V, so the
  detector's 5.45 V trip at slow_cold lay beyond the sweep. The sweep now ends at a span of
  6.0 V (ovp bench, four corners: 4.84 to 5.45 V).

Window placed on VSTO's recovery
  With the request cleared one crossing earlier, VSTO's one charge after reset ended by 2.9 us
  at slow_hot, and its next request is about 14 us later, beyond the 9 us run: no VSTO charge
  fell in the window that starts at 3 us, so VSTO did not count, and at 3 us VOUTP2 had just
  been charged, so the capacitors' energy term was 4.6 to 13.9 % at three corners. Before, the
  window had caught the last halves of the same post-reset charge. The window now starts at
  the whole period between 3 and 4 us, and ends at the whole period at least 4.5 us later,
  whose stored energy comes back nearest as a power (0.18 to 1.32 % at the four corners), and
  an output's charge by its switch counts from 0.2 us, as its request edges already did, with
  its mean and ripple still taken in the window (steady, extracted adiode_p, signoff sim at
  each corner, post script rerun on the same data).

Model compared on a different span than the transistors
  The model bench first compared the model's 60 us average with the transistors' steady
  window of about 4.6 us. The agreement row missed at tt (6.69 points) and fast_cold (3.80),
  and met at slow_cold (0.73) and slow_hot (0.37), because a window that short holds one or two
  regulation cycles of each output and, at tt, fewer freewheel runs than a long record (model
  bench at the four corners, ``make model-corners``). The model is now run on the steady deck's
  precharge, length and window rule and compared there (0.75, 2.54, 1.79 and 1.97 points on the
  same run), and its 60 us average is printed beside it.

Model's steady deck lost the sequencer
  The model bench inlines the includes of the whole-circuit bench file into its own steady
  deck and dropped every include it did not name. Once the sequencer and the TM pins moved
  into their own include, the deck would have run without a sequencer, and the idle deck still
  instanced the rectifier without its test-mode ports. Found on reading the bench before its
  first run on this circuit; the bench now inlines the sequencer's include, fails on any other
  include it does not know, and the idle deck ties the test-mode ports low.

Datasheet target stopped on a missed row
  ``make datasheet`` ran the steady and start-up benches through ``signoff sim``, which exits
  non-zero when a row is missed, so the first run from a clean clone stopped before the plots
  although both runs had written their data. The target now ignores that exit status and
  fails only when a run wrote no data file; the plots of that run were made by hand from the
  same data.

Long-run report read the ngspice log
  The first ``make longruns`` read the start-up-alone figures from the run's ``run.log``,
  which is ngspice's own log, and stopped on its first line. The post script's figures are in
  ``post.log``; the target reads that, and the generator was rerun by hand on the same
  parameters and data.

Start-up on the model judged on single samples
  The first long-run report took an output as settled after its last sample outside the 3 %
  window. VOUTP2's ripple (76 mV at tt on the model) is wider than its window (66 mV), so every
  corner read VOUTP2 settled at 145 to 149 us of a 150 us run. Settling is now taken on each
  output's 10 us mean, which holds two to four ripple cycles (54 to 72 us for VOUTP2).

Simulation
----------

SPARSE solver doubled the run time
  A 2 us slice of steady took 126 s with ngspice's default SPARSE solver, 26 s of it in
  factorisation. With KLU (``.options klu``) the same slice took 53 s.

Time reversal in the Icarus shim
  In the start-up run at slow_cold the Icarus shim of d_cosim printed "time reversal"
  (ngspice stepped back 10 ps after a digital event), and any error line voids a run. The
  step back comes from rejected analog timepoints. A coarser Verilog time step of 1 ns hid
  the message but the start-up run then stopped advancing at 2.76 us; that stall was the
  overvoltage crowbar above. The time step is 1 ns.

Co-simulation module not found
  A hand run of the deck loaded no Icarus module (mismatched input counts 15/0) because
  ngspice lowers the case of a ``sim_args`` path and cannot open an absolute one here. The
  compiled module is linked into the run folder and named relative to it.

Runs cut by the watchdog
  With eight decks in parallel the CPU time of one deck varies by up to a factor of two with
  the machine's load. In a clean-clone run steady at slow_cold took 760 s and the stalled
  start-up at slow_hot 864 s, against a watchdog of 15 minutes a run, and a CI run then
  failed (its log showed only the last lines; the cause is taken from those times). The
  watchdog is now 30 minutes, the most signoff allows, and the CPU budget stays a separate,
  open figure; a later CI run of the present circuit took 956 s for steady at slow_cold.

Looser tolerances changed the circuit's behaviour
  To bring a whole-circuit run under its CPU budget, trtol was raised from 1 to 3 and to 7, and
  abstol and vntol were loosened to 1 nA and 0.1 mV. Each saved 30 to 60 % of the CPU time and
  each changed the result: at tt efficiency went from 68.6 to 66.1 % (trtol 3) and 61.6 %
  (trtol 7), reverse charge from 0.25 to 1.6 and 21 %, and at fast_cold the loose tolerances
  gave 51.0 % against 65.5 %. The decks keep trtol 1 and their tolerances, the steady run is
  9 us and xreg 8 us, and signoff's watchdog is doubled (patience 2); the CPU budget stays open.

Runs cut at 30 minutes with the extracted comparator
  With adiode_p extracted (finger by finger) and the wire loads in place, steady at 12 us took
  1366 s at slow_hot and 1599 s at fast_cold, and at tt and slow_cold signoff stopped it at 30
  minutes (hand runs of the signoff decks, five in parallel).

Hand runs without the kit's binning
  ngspice stopped on "could not find a valid modelname" for every switch of more than one
  finger in a hand run, because the kit's g5v0d10v5 bins are chosen per finger only under
  ngbehavior=hsa, which signoff's start-up file sets. Hand runs use that start-up file.

Efficiency
----------

The efficiency row (75 % at every corner) is not met. Each attempt below is a schematic run of
steady at the TX amplitude and circuit named; efficiency is the receive-side figure of the post
script.

.. list-table::
   :header-rows: 1

   * - attempt
     - circuit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - 1
     - 2.11 V, first output comparator, 12 us
     - 76.0 %
     - not run
     - not run
     - not run
   * - 2
     - 2.3 V, first output comparator, 12 us
     - 73.6 %
     - 75.2 %
     - not run
     - not run
   * - 3
     - 2.3 V, 58 ns output comparator, 12 us
     - 66.4 %
     - 76.8 %
     - 69.2 %
     - 65.3 %
   * - 4
     - as 3, overvoltage taken at a crossing, 10 us
     - 71.0 %
     - 76.9 %
     - 68.5 %
     - 68.6 %
   * - 5
     - as 4 at 12 us, with the windows at 0.7 % and the freewheel restart rule; not aimed at
       efficiency (last three CI runs)
     - 71.1 %
     - 77.3 %
     - 62.2 %
     - 66.6 %
   * - 6
     - dwell of 30 ns in place of the freewheel runs, wire loads, MP2 at 24 mm, power-on reset,
       2.3 V, schematic comparator, 12 us
     - 68.6 %
     - not run
     - 62.7 %
     - not run
   * - 7
     - freewheel runs, otherwise as 6, with the window placed by the stored energy (the same
       circuit with freewheel runs gave 68.5 % at tt)
     - 68.5 %
     - not run
     - 66.3 %
     - not run
   * - 8
     - as 7 with the extracted comparator, 2.3 V, 12 us
     - cut at 30 min
     - cut at 30 min
     - 69.2 %
     - 65.5 %
   * - 9
     - as 8 at 2.6 V, the amplitude rule applied, 9 us (CI run in a clean clone)
     - 68.6 %
     - 67.4 %
     - 61.8 %
     - 61.0 %
   * - 10
     - as 9 with the request cleared one crossing after ABOVE, and the window's start placed
       between 3 and 4 us (signoff sim at each corner)
     - 69.7 %
     - 66.7 %
     - 60.0 %
     - 61.6 %
   * - 11
     - 40 mm MOX, fill and run hold, blanked crossing detector, MP2's pull-up on MP1's well,
       passive keepers, 2.2 V, outputs precharged where fill holds them (CI run in a clean
       clone)
     - 74.4 %
     - 78.1 %
     - 71.5 %
     - 71.7 %

Attempt 1 met 75 % at tt only because VOUTP1 took every half it was offered and the surplus was
small. From attempt 2 on, the surplus at tt and at the +10 % drive corners is rejected by
freewheel runs. Each entry traps the coil's peak current, about 0.5 A, and dissipates its
21 nJ in the coil and MOX. In attempt 3 at tt there were 1.67 entries per microsecond, worth
about 35 mW, against a budget of 3 mW. MP2 is the largest switch loss (9.0 mW at tt), since its
halves end with VAC clamped at 1.1 V and carry the most charge. The next steps are fewer and
cheaper freewheel entries (more free halves where the swing allows, and entries placed where
the coil current is small) and a larger MP2.

Attempts 6 to 8, at 2.3 V, cut MP2's loss from 8.8 to 10.5 mW to 4.1 to 5.2 mW; at 2.6 V
(attempt 9) each half carries more charge and MP2 loses 3.5 to 9.3 mW. The rest of the gap
is the surplus that the tank takes at tt and at +10 % drive. At 2.6 V, which the amplitude rule
asks for because slow_cold did not regulate with 105 % of the load at 2.3, 2.45 or 2.52 V, the
freewheel runs cost 13.2 mW in MOX at tt and 26 to 28 mW at slow_hot and fast_cold, and the coil
28.7 to 32.4 mW there (attempt 9). The dwell, which keeps the tank's energy, raised the coil
loss instead (attempt 6). What is left is a sequencer that refuses the surplus before the tank
takes it in, for example by steering fewer halves into the 2.2 V outputs at high drive.
Attempt 10 took fewer halves past the high taps and cut MP2's loss to 2.8 to 3.8 mW, but the
surplus then went to MOX, 14.1 mW at tt and 27.0 to 32.2 mW at slow_hot and fast_cold, and
efficiency moved by less than 2 points either way.

Amplitude rule on long records
  The rule is now judged on the behavioural model over 60 us (``python3 -m model.amplitude``,
  slow_cold, loads taking 105 % of their power, the fill and run-hold rules, MOX's resistance
  divided by four and 50 mohm straps, on parameters characterised from the former circuit).
  VOUTP1 ends 3.19 % low at 2.05 V, and every output regulates from 2.10 V up (2.10, 2.15,
  2.20, 2.25 and 2.30 V, worst errors -1.77, -0.15, +0.87, +0.84 and +0.96 %). The nominal is
  2.2 V, which leaves 0.1 V for the model's error. At 2.2 V the start-up into the default
  loads releases at slow_cold at 2.19 us with a span of 2.49 V, and at fast_cold at 1.40 us
  with 2.29 V (signoff sim of startup); the span was still rising at release, so no plateau
  stands under the release level. Not run: the transistor run of steady at slow_cold with
  load_scale 1.05 long enough to cover each output's cycle, which the rule asks for as its
  confirmation.

Attempt 11 cut MOX's loss from 14 to 32 mW to 2.9 to 5.6 mW and the coil's from 22 to 29 mW
to 20 to 26 mW, and met the row at slow_cold. Against the 75 % line the input (tank and
controller) must stay under 4/3 of the output power. At tt it is 1.3 mW over (output 125.3 mW,
input 168.4 mW), at slow_hot 8.1 mW over (125.6 and 175.6 mW: coil 24.0, switches 15.5, MOX 5.6,
drivers 4.3 and comparators 0.4 mW) and at fast_cold 7.7 mW over (126.0 and 175.8 mW: coil 25.7,
switches 11.9, MOX 4.5, drivers 4.8 mW, 2.3 mW unexplained). At slow_hot the switches' conduction
is three and a half times their drive, so wider MP1 and MN1 should lower the sum, and MOX is
0.135 ohm there against the 0.1 ohm aimed at. On the review's model work ideal switches give
83.5 % at slow_hot with these rules, so what is left is the switches and the drive, not the
rules. Attempt 12 (MP1 at 18 mm and MN1 at 7.5 mm, steady at slow_hot) was started and stopped
unfinished when the session's CI run needed the machine, and attempt 13 was not run; both stay
open with the efficiency row.

Start-up into 10 nF
-------------------

The start-up row (every output's mean within 3 % into 10 nF) is not met, and the rails pass
the 5.5 V rating. Each attempt is the start-up bench at the four corners (tt, slow_cold,
slow_hot, fast_cold).

.. list-table::
   :header-rows: 1

   * - attempt
     - circuit
     - outputs in their windows
     - largest rail span, V
     - largest gate stress, V
   * - 1
     - schematic, 2.3 V, reset released at 2 us by the bench (CI runs before the power-on reset)
     - 0, 1, 0, 0
     - 5.43, 5.33, 5.40, 5.55
     - not printed
   * - 2
     - power-on reset at 2.2 to 2.7 V, wire loads, extracted adiode_p, 2.6 V (signoff run in a
       clean clone)
     - 0, 0 (never released), 0, 2
     - 5.48, 2.65, 5.43, 5.81
     - 6.07, 3.78, 6.15, 5.99
   * - 3
     - as 2 with the reset's span level at 1.9 to 2.4 V (signoff sim at each corner)
     - 0, 0, 0, 2
     - 5.57, 5.81, 5.78, 5.77
     - 5.61, 5.84, 5.98, 6.29
   * - 4
     - as 3 with the request cleared one crossing after ABOVE (signoff sim at each corner)
     - 0, 0, 2, 2
     - 5.72, 5.40, 5.67, 5.85
     - 6.23, 5.45, 5.89, 5.89
   * - 5
     - as 4 with atest's 1.8 V tap switches, not an attempt at the row (CI run of that release)
     - 0, 0, 0, 0
     - 5.55, 5.40, 5.53, 5.73
     - 6.23, 5.45, 5.58, 6.29
   * - 6
     - 40 mm MOX with passive keepers, fill and run hold, 2.2 V; not an attempt at the row
       (CI run of this release; the reset releases at 1.68, 2.19, 1.67 and 1.37 us)
     - 0, 0, 0, 0
     - 5.17, 5.06, 5.22, 5.54
     - 5.20, 5.10, 5.93, 6.25

A half carries 0.3 to 2 V on 10 nF and the request sets two crossings late and clears one
late, so the outputs swing far past their taps (VOUTP2 reaches 2.34 to 2.76 V in attempt 3 and
2.44 to 2.90 V in attempt 4). The overvoltage
detector trips at 4.84 to 5.45 V and the half in which it trips charges to its end, so the
span passes 5.5 V at every corner in attempt 3, and at all but slow_cold in attempt 4. The next steps are a detector level near 4.8 V that does not collapse the start-up, a
VOUTP2 watch, and fewer halves into an output in the first microseconds.

Test-mode tap switches in the start-up
  Once atest's tap switches became 1.8 V transmission gates with their wells on VDD and GND,
  no output held its window by 10 us at any corner (startup, CI run of that release; before,
  2 of 4 at slow_hot and fast_cold), and a hand run at fast_cold with the switches deleted from
  a copy of atest held 2 of 4 again. That drop was first put down to the switches' junctions
  loading the taps. The record does not support it: DC sweeps of the switches move a tap by at
  most 11 mV, and with 10 nF outputs the start-up's regulation figures flip on numerical noise
  alone (a change of print step moved ``outputs_ok`` from 0 to 1 at tt). The drop is read as
  marginal, not as caused by the switches. The switches still exceed their rating with VREF
  absent or with the negative taps below GND, which stays open (``atest_taps``).

With VDD and IBIAS 20 us after the field (startup_late, fast_cold, extracted adiode_p, signoff
sim), the reset
holds every switch off and the overvoltage closes MOX through the zero-crossing detector's
resistor loads, but the span still ranges from 5.03 to 5.57 V between 3 and 20 us, and
VOUTP2, which the detector does not watch, reaches 4.15 V, above VOUTP1. Once
VDD is up the regulated halves carry the span to 6.53 V at 27.8 us (6.30 V at 24.2 us with
the request cleared one crossing after ABOVE), and by 30 us no output but VSTO is within its
window.
