daedal-rectifier
================

daedal-rectifier is a 6.78 MHz single-stage regulating rectifier for a wirelessly powered
implant SoC. One receive tank charges four outputs, +2.2 V (VOUTP1), +1.1 V (VOUTP2), -2.2 V
(VOUTN1) and -1.8 V (VSTO), through four active diodes, and a fifth switch (MOX) shorts the coil
when no output needs charge. Each half period of the tank charges at most one output, chosen one
half ahead by a phase sequencer from the eight output comparators. Each active-diode comparator
enables one of four compensation branches, picked by the action of the preceding half, so that
its switch opens early by the delay that the current slope of that state calls for.

The power stage and its drivers are SKY130 g5v0d10v5 MOS. The sequencer is SystemVerilog on
sky130_fd_sc_hd. The NMOS switches sit in a deep n-well whose p-wells are tied to VOUTN1, and
the substrate stays at GND.

Features
--------

* Four regulated outputs from one tank, each within 3 % of its target, untrimmed.
* State-based delay compensation in every active diode: four branches, selected from the
  preceding half's action.
* Freewheel switch that refuses surplus energy, and an overvoltage path powered from the
  outputs alone that closes it at the next zero crossing.
* Power-on reset that holds the gate drivers until the rails span enough for them, and the
  sequencer until VDD is valid.
* Production test mode: one switch forced on, or one comparator level or divider tap on ATEST,
  taken only while RST_N is low.

Block diagram
-------------

::

             TX link                                VOUTP1  VOUTP2  VOUTN1  VSTO
                |                                     |       |       |      |
   coil + tank -+- VAC ---+------ pstage: MP1, MP2, MN1, MN2, MOX --------+
                          |          ^    ^     ^    ^    ^
                          |       adiode_p x2  adiode_n x2  oxdrv <-- ovp
                          |          ^ EN, BR0..3  ^           ^
                          +--> zcd --+-------------|-----------+
                                | ZS                lshift x14 <-- por (HOLD)
                                v                     ^
   odiv x4 --> ocmp x8 --> BELOW/ABOVE --> sequencer --> sky130_fd_sc_hd buffers
       |                                       |   TM[4:0], RST_N, POR_N
       +--> taps ----------> atest <-----------+-----> ATEST

Pins
----

=============================  =========  ==================================================
pin                            type       function
=============================  =========  ==================================================
VAC                            inout      tank hot node, to the receive coil and its capacitor
GND                            ground     tank cold end, output mid-point, substrate
VOUTP1, VOUTP2                 output     +2.2 and +1.1 V, each on an external 1 uF
VOUTN1, VSTO                   output     -2.2 and -1.8 V, each on an external 1 uF
VDD                            supply     logic rail, 1.62 to 1.98 V
VREF                           input      1.2 V reference
IBIAS                          input      10 uA bias current, sunk to VOUTN1
RST_N                          input      sequencer reset, active low, on VDD
TM[4:0]                        input      test-mode code, taken only while RST_N is low
ATEST                          output     analog test pin, high impedance outside test mode
=============================  =========  ==================================================

The driver rails VDRVP and VDRVN of the analog top level (``cells/rectifier.spice``) are tied to
VOUTP1 and VOUTN1. The sequencer's ports and the co-simulation wrapper are listed in Phase
sequencer and tank rules.

Operating conditions
--------------------

=====================================  ===============================================
condition                              value
=====================================  ===============================================
frequency                              6.78 MHz
receive coil                           166 nH, Q 30, tuned by 3.32 nF to GND
TX model                               1.137 uH, Q 100, k 0.15, 2 ohm source, 2.2 V peak
TX drive                               2.2 V nominal, -10 % to +10 %
logic rail VDD                         1.62 to 1.98 V
temperature                            -20 to 85 C
reference VREF, bias IBIAS             1.2 V, 10 uA
output capacitors                      1 uF each
default loads                          RP1 100 ohm, RP2 50 ohm, RN1 100 ohm, RSTO 1 kohm
=====================================  ===============================================

The corners of every result are tt (tt, 1.8 V, 27 C, nominal drive), slow_cold (ss, 1.62 V,
-20 C, drive -10 %), slow_hot (ss, 1.62 V, 85 C, drive +10 %) and fast_cold (ff, 1.98 V, -20 C,
drive +10 %). The nominal TX amplitude is the lowest at which slow_cold regulates every output
with 105 % of the load power over 60 us on the behavioural model (2.10 V), with margin, and at
which the start-up into the default loads releases at every corner.

Functional description
----------------------

Active diodes
~~~~~~~~~~~~~

Each switch has its own common-gate comparator, sensing across the switch on its own sense
lines. A comparator is armed for a half by its enable from the sequencer, turns its switch on
once VAC passes the output by its minimum overdrive (about 40 mV), and turns it off where the
current has fallen to the threshold of the enabled branch. The four branches (0 after a VOUTP1
or VOUTN1 half, 1 after a VOUTP2 or VSTO half, 2 after a free half, 3 after a freewheel) set
that threshold to the current slope that the preceding half leaves in the tank. After a VOUTP2
half a negative half may barely pass VOUTN1, so the negative comparators' branch 1 opens the
switch earlier than the slope alone calls for, and a strong half returns the rest of its current
to the tank. Each comparator turns its switch on once a half.

Phase sequencer
~~~~~~~~~~~~~~~

The sequencer samples the eight comparator levels at every zero crossing and keeps a request
for each output: set once BELOW has been seen at two crossings in a row, cleared one crossing
after ABOVE. One half ahead it decides what the coming half does: charge the high or the low
output of its polarity, stay free, or freewheel with MOX closed. Its rules are written in Phase
sequencer and tank rules.

Protection and reset
~~~~~~~~~~~~~~~~~~~~

The overvoltage detector (ovp) watches the span VOUTP1 - VOUTN1 from the outputs alone. Over its
trip it closes MOX at the next zero crossing, through oxdrv, and disarms the active diodes of
that half. The power-on reset (por) holds every level shifter off until the rails span enough
for the drivers, and holds the sequencer in reset until VDD is valid too.

Results
-------

The figures in this section are from the previous release's CI run, at 2.6 V of drive with a
10 mm MOX and the former spare-half rules, and were not rerun for this release; this release's
figures are in the README's results table. Every figure in this section is from that CI run (``.ci/run`` in a clean clone, which
runs ``signoff run`` on ``signoff/rectifier.toml`` and ``signoff/adiode_p.toml``), unless a
figure names another run. The whole-circuit benches simulate the extracted adiode_p (both
positive active-diode comparators from the drawn layout) with every other block from its
schematic and the wire loads of the floorplan sketch; the block benches simulate schematics,
except adiode_p's, which simulates its extraction. The TX amplitude is 2.6 V peak at
tx_gain 1.0 (0.9 at slow_cold, 1.1 at slow_hot and fast_cold). Steady runs 9 us and is
measured over whole periods from a start between 3 and 4 us to where the output capacitors'
stored energy returns nearest its start, at least 4.5 us later. A figure outside its limit is
marked with an asterisk.

Whole rectifier
~~~~~~~~~~~~~~~

=================================================  ========  ======  =========  ========  =========
figure (limit)                                     bench     tt      slow_cold  slow_hot  fast_cold
=================================================  ========  ======  =========  ========  =========
outputs regulated (4)                              steady    4       4          4         4
efficiency, % (75 min)                             steady    69.7*   66.7*      60.0*     61.6*
ripple VOUTP1, mV (80 max)                         steady    52.2    50.8       55.2      58.5
ripple VOUTP2, mV (80 max)                         steady    64.1    50.4       65.9      73.4
ripple VOUTN1, mV (80 max)                         steady    49.0    61.0       68.0      66.4
ripple VSTO, mV (80 max)                           steady    9.1     49.0       8.9       5.5
regulation VOUTP1, % (3 max)                       steady    0.12    0.27       0.10      0.10
regulation VOUTP2, % (3 max)                       steady    1.02    0.13       0.96      1.53
regulation VOUTN1, % (3 max)                       steady    0.28    0.10       0.01      0.11
regulation VSTO, % (3 max)                         steady    0.80    1.80       0.99      1.27
reverse charge at driven turn-offs, % (5 max)      steady    0.15    0.31       0.08      0.14
conduction through the NMOS bodies, nC/us (1 max)  steady    0.07    0.12       0.22      0.16
controller and gate-drive power, mW (12 max)       steady    3.39    (tt only)
capacitors' energy term, % of load power (2 max)   steady    1.32    0.18       0.38      0.93
unexplained loss, mW (3 max)                       steady    1.37    0.22       1.15      1.13
gate stress in steady state, V (5.5 max)           steady    4.81    5.01       5.13      5.42
rail span in steady state, V (5.5 max)             steady    4.44    4.43       4.46      4.46
cross-regulation excursion, mV (30 max)            xreg      13.4    11.3       19.7      11.7
start-up into 10 nF, outputs in window (4)         startup   0*      0*         0*        0*
start-up, power-on reset released                  startup   yes     yes        yes       yes
start-up, rail span, V (5.5 max)                   startup   5.55*   5.40       5.53*     5.73*
start-up, gate stress, V (5.5 max)                 startup   6.23*   5.45       5.58*     6.29*
VDD 20 us late, rail span, V (5.5 max)             late      --      --         --        6.95*
VDD 20 us late, outputs in window (4)              late      --      --         --        0*
=================================================  ========  ======  =========  ========  =========

The bench ``late`` is ``startup_late``, which runs at fast_cold only, where the plan's review
found the rails highest without VDD. VSTO's regulation cycle (about 14 us at 1.8 mA) is longer
than the 9 us run, so VSTO is judged on its one charge after reset and on its mean and ripple
in the window. Losses at tt (steady, same run): coil 22.4 mW, MP1 6.4, MP2 2.8, MN1 4.4, MN2
0.0 (no VSTO charge in the window), MOX 14.1, gate drive 3.0, comparators 0.4; MOX closes
0.20 times a microsecond and traps 9.8 nJ each time. On the model a long record at tt reads
lower than the steady window: 63.0 % over 60 us against 70.4 % on the same window (model
bench, below).

Blocks
~~~~~~

=================================================  ===========  ===========  ===========  ===========  ===========
figure (limit)                                     bench        tt           slow_cold    slow_hot     fast_cold
=================================================  ===========  ===========  ===========  ===========  ===========
adiode_p turn-on after the clamp, ns (3 max)       adiode_p     3.32*        3.24*        3.85*        2.88
adiode_p reverse charge, % (5 max)                 adiode_p     0.28         0.25         0.79         0.32
adiode_n turn-on, ns (3 max)                       adiode_n     2.25         2.16         2.61         1.94
level-shifter delay, ns (20 max)                   lshift       1.55         1.69         2.14         1.17
output comparator delay, ns (74 max)               ocmp         51.6         50.4         54.7         48.6
zero crossing to MOX on, ns (5 max)                zcdmox       3.46         3.38         3.81         3.18
overvoltage to MOX, ns, with IBIAS / without       oxdrv_ov     2.11 / 2.61  2.06 / 2.70  2.40 / 3.07  1.87 / 2.21
power-on reset, span at release, V (2.5 max)       por          2.16         2.38         2.06         2.22
power-on reset, VDD at release, V (1.55 max)       por          1.34         1.43         1.31         1.35
overvoltage trip, rail span, V (4.65 to 4.9)       ovp          5.02*        5.45*        4.84         5.13*
=================================================  ===========  ===========  ===========  ===========  ===========

The adiode_p bench simulates the extracted layout (``signoff/adiode_p.toml``); MP2's comparator
(24 mm switch) is the slowest.

Regulation under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The mismatch bench (``benches/mismatch.py``) holds every output comparator and divider of the
rectifier as its own instance, with the bias block, the test switches on the taps and a
sky130_fd_sc_hd buffer on each comparator. Each output ramps slowly from 5 % under its target
to 5 % over it and back, and the bench takes the output voltage at which ABOVE rises on the
way up and BELOW on the way down, the two edges that clear and set the request. The model
(``model/regulation.py``) places the output's mean midway between them, or on the ABOVE
threshold where the window is inverted. The CI run's worst mean plus or minus three sigma of
30 seeds is -0.88 % for VOUTP1, 1.46 % for VOUTP2, 1.16 % for VOUTN1 and 1.34 % for VSTO,
against 3 % (schematic). The table below is from ``signoff sim signoff/rectifier.toml mismatch
--corner tt --samples 30`` by hand, which gave the same worst figures.

======  ===============  ===============  ========  ==============  ==============  ==============
output  nominal error %  mean of 30, %    sigma, %  mean - 3 sigma  mean + 3 sigma  window sigma mV
======  ===============  ===============  ========  ==============  ==============  ==============
VOUTP1  -0.011           -0.071           0.270     -0.88           0.74            10.5
VOUTP2  -0.013           0.037            0.473     -1.38           1.46            9.9
VOUTN1  -0.014           0.004            0.385     -1.15           1.16            17.4
VSTO    -0.013           0.040            0.433     -1.26           1.34            13.7
======  ===============  ===============  ========  ==============  ==============  ==============

The comparators dominate: with their mismatch switched off in a copy of the cells (hand runs,
30 seeds) the sigma is 0.04 to 0.09 %. Five of the 120 windows are inverted (three of VOUTP2,
two of VSTO), from the output comparator's offset of 4.6 mV sigma.

Model agreement
~~~~~~~~~~~~~~~

The model bench (``model``; Behavioural model) characterises the blocks at the corner, runs the
model on the steady deck's precharge, length and window, and runs the steady deck on
transistors itself (extracted adiode_p).

=========  ===========  ==============  ===============  ===================  ==========
corner     model, %     transistors, %  error, pts (3)   model over 60 us, %  CPU, s
=========  ===========  ==============  ===============  ===================  ==========
tt         70.40        69.65           0.75             62.96                1103
slow_cold  69.27        66.73           2.54             67.46                1317
slow_hot   61.81        60.03           1.79             60.39                1097
fast_cold  63.54        61.57           1.97             65.38                1098
=========  ===========  ==============  ===============  ===================  ==========

Logic, flow and test mode
~~~~~~~~~~~~~~~~~~~~~~~~~

===========================================================  ===============  ================
figure (limit)                                               bench            value
===========================================================  ===============  ================
sequencer testbench mismatches against its reference (0)     logic            0
outputs x or z after reset (0)                               logic            0
setup slack at 6.78 MHz, both edges, 5 % derate, ns (0 min)  flow             40.87
hold slack, ns (0 min)                                       flow             0.115
route violations (0)                                         flow             0
negative halves with MN1 unarmed while TM=3 is on the pins   testmode_driven  15 of 15
worst threshold error against the schematic, mV (10 max)     tester           1.91 (slow_cold)
===========================================================  ===============  ================

The flow's figures come from OpenROAD's sky130hd flow on its slow and fast Liberty corners
(Sequencer flow); the logic bench runs in Icarus and has no analog corner; testmode_driven runs
at tt only.

Typical curves
--------------

.. image:: steady_tt.png

Steady operation at tt with the default loads (steady bench, extracted adiode_p). The upper
panel shows each output's error from its target over the whole run, the lower panel VAC and the
switches that are on over the last three periods.

.. image:: startup_tt.png

Start-up at tt from 0 V into 10 nF with the default loads (startup bench, extracted adiode_p).

.. image:: efficiency_load.png

Efficiency against load on the model at the four corners, RP1 (left) or RP2 (right) swept from
1 kohm to 50 ohm with the other loads at their defaults; each point is a 20 us average after
5 us of settling, which holds few regulation cycles, so the curves scatter by 2 to 3 points (``make longruns``, Long records on the model, made by ``model/plots.py``). The crosses
are the transistors at the default loads, from the model bench's own steady run on the steady
deck's window of about 4.6 us (extracted adiode_p). At tt that window holds fewer freewheel
runs than a long record, so the cross sits about 7 points above the model's curve, while the
model on the same window agrees within 0.8 points (Behavioural model, Comparison with the
transistors).

.. image:: adiode_p_layout.png

Layout of adiode_p, the drawn comparator of MP1 and MP2 with its four branches and its gate
driver (``layout/adiode_p.py``). DRC and LVS are clean, and every whole-circuit bench simulates
its extraction.

The waveform plots are made by ``benches/figures.py`` from the runs that ``make datasheet`` starts,
and the layout picture by ``layout/plot.py``.

Test mode
---------

The sequencer decodes TM[4:0] only while RST_N is low and its power-on reset is released. While
RST_N is high the code on the pins is ignored, so a code left on them cannot force a switch
while the tank is driven (testmode_driven bench).

=========  ===========================================================================
TM         function
=========  ===========================================================================
0          normal, every switch off while RST_N is low
1 to 4     MP1, MP2, MN1 or MN2 armed, every other switch off
5          MOX on, every other switch off
8 to 15    comparator level on ATEST: BELOW_P1, ABOVE_P1, BELOW_P2, ABOVE_P2,
           BELOW_N1, ABOVE_N1, BELOW_STO, ABOVE_STO
16 to 23   divider tap on ATEST: low then high tap of VOUTP1, VOUTP2, VOUTN1, VSTO
6, 7, 24   no test function
to 31
=========  ===========================================================================

In TM 1 to 4 the switch's active diode is armed continuously with the free branch selected. It
conducts once VAC passes its output and stays on while the current is above that branch's
threshold. A comparator level is driven onto ATEST by a tri-state buffer on VDD, and a tap
through a transmission gate, so the tester reads ATEST with a high-impedance input.

Tester procedure
~~~~~~~~~~~~~~~~

The procedure (``benches/tester.py``) runs as a production tester does. The coil is removed and
the TX is off. VAC is forced from a source through 5 ohm, each output from a source through
0.1 ohm, VDD, VREF and IBIAS are applied, RST_N is held low and TM is stepped.

1. On-resistance (TM 1 to 5). VAC is held 2.4 V behind the switch's output while the mode is
   entered, so that the active diode arms, then stepped to 0.5 A forward and ramped back to
   0.2 A over 25 us. The on-resistance is the change of the pin-to-pin voltage between 0.42
   and 0.28 A over the change of current. A drop above 0.4 V means that the switch turned off.
2. Thresholds (TM 8 to 15). The selected output ramps from 2.5 % inside its target to 2.5 %
   beyond it and back, at under 5 mV/us. The threshold of an ABOVE comparator is the output
   voltage at which ATEST rises on the outward ramp, and of a BELOW comparator the voltage at
   which it rises on the return.
3. Taps (TM 16 to 23). Each tap is read on ATEST with the outputs at their targets.

The tester bench (``signoff sim signoff/rectifier.toml tester``, whole rectifier with the extracted
adiode_p) gave the figures below in hand runs at each corner; the CI run printed the same
on-resistances and threshold errors, and the last row is its CPU time. The schematic's own thresholds come from a separate ramp of
each divider and comparator pair alone (the mismatch deck at its nominal seed), and the worst
difference is the specification's threshold row (10 mV at most).

====================================  =======  =========  ========  =========
figure                                tt       slow_cold  slow_hot  fast_cold
====================================  =======  =========  ========  =========
MP1 on-resistance, mohm               503      463        588       433
MP2 on-resistance, mohm               350      326        411       300
MN1 on-resistance, mohm               431      388        513       372
MN2 on-resistance, mohm               566      508        683       482
MOX on-resistance, mohm               573      532        823       424
VOUTP1 thresholds, V                  2.1835   2.1840     2.1837    2.1834
                                      2.2168   2.2163     2.2166    2.2171
VOUTP2 thresholds, V                  1.0918   1.0924     1.0921    1.0916
                                      1.1086   1.1079     1.1082    1.1089
VOUTN1 thresholds, V                  -2.1833  -2.1841    -2.1836   -2.1830
                                      -2.2171  -2.2162    -2.2167   -2.2174
VSTO thresholds, V                    -1.7864  -1.7871    -1.7867   -1.7861
                                      -1.8140  -1.8132    -1.8137   -1.8143
worst threshold error, mV (10 max)    1.81     1.91       1.89      1.71
worst ATEST tap error, mV             2.95     10.53      4.17      1.72
CPU, s                                424      410        408       470
====================================  =======  =========  ========  =========

Each output's first threshold is its BELOW (low) threshold and the second its ABOVE (high)
threshold. The on-resistance is read pin to pin, so it includes the straps and the VAC strap
(0.05 ohm in all). The tap error is ATEST against the tap node, read with a 10 Mohm and 10 pF
meter over the second half of a 10 us slot. It is largest at slow_cold and was not traced
further, because the thresholds are taken from the comparator levels and not from the taps.

Known limitations
-----------------

The limits below are missed in the present release. Each stays open, with its best figure, in
the list of open items (``signoff/pending``), and the attempts made so far are in Design
failures.

* Efficiency is under the specification's 75 % at every corner (69.7 % at tt, 66.7 % at
  slow_cold, 60.0 % at slow_hot and 61.6 % at fast_cold, steady). At 2.6 V of TX
  amplitude the surplus at tt and at +10 % of drive is refused by freewheel runs, whose loss in
  MOX is most of the gap, and the coil loses more than the plan's budget.
* Start-up into 10 nF holds no output in its window by 10 us at any corner, and the rails
  (5.53 to 5.73 V) and gates (5.58 to 6.29 V) pass the 5.5 V rating at all corners but
  slow_cold (startup). With VDD and IBIAS 20 us late at fast_cold the rails reach 6.95 V
  (startup_late).
* The overvoltage detector trips at 4.84 to 5.45 V of rail span, over the 4.9 V that one more
  half into 10 nF allows, and it does not watch VOUTP2, which can rise above its target without
  loads or without VDD.
* adiode_p turns on 2.88 to 3.85 ns after the clamp crossing (extracted), against 3 ns.
* The output comparator's offset sigma is 4.6 mV at tt, over the plan's 2 mV; under mismatch a
  few windows invert, and such an output regulates on its ABOVE threshold.
* Simulation time: in the last CI run, xreg took 10 to 12 CPU-minutes a corner, at the
  plan's 12, and steady took 11 to 14, startup 13 to 14 and startup_late 19, and the model
  bench 18 to 22 against its 14.
* The test-mode tap switches are 1.8 V devices with their wells on VDD and GND. In the 10 nF
  start-up at fast_cold, a copy without them holds two outputs in their windows where this
  release holds none (Design failures, Start-up into 10 nF).
* The coil-reused DC-DC mode is not part of this release.
