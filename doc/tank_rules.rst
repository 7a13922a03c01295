Phase sequencer and tank rules
==============================

The phase sequencer decides the action of every half period one half ahead. At a rising
crossing of VAC it decides the coming negative half, and at a falling crossing the coming
positive half. Each half either charges one output of its polarity, resonates freely, or
freewheels with MOX closed. The rules below were settled in the tank calculation
``model/tank.py`` before the RTL (``rtl/sequencer.sv``) was frozen. The calculation holds a
behavioural twin of the sequencer (``Sequencer`` with ``Rules()``), and the RTL matches it
crossing for crossing. The spare-half rules (fill, runs only while nothing is asked, run hold)
replaced the landed table after the design review (D3, P1). The landed table is kept in the
calculation as the rule set ``landed`` (``Rules(spare="table")``), and the sections Tank
calculation, Dwell rule, Results of the landed table, Nominal TX amplitude and Start-up into
10 nF describe it.

Tank calculation
----------------

The calculation integrates the TX model and the receive tank exactly between switching
events (matrix exponential, 1024 steps per period). The TX is a 6.78 MHz sine with 2 ohm of
source resistance, a series capacitor tuning 1.137 uH (Q 100), and a coupling of 0.15 to the
166 nH receive coil (Q 30, 0.2357 ohm) with 3.32 nF between VAC and GND. The switches are
ideal in timing and carry the first-cut on-resistances (0.5 ohm PMOS, 0.4 ohm NMOS and
MOX). An armed active diode turns on when VAC passes its output and off when its current
reverses, once per half. It declines to turn on when VAC crosses the output slower than
0.07 V/ns, which stands in for the comparator's minimum overdrive. The passive paths are
always present:

================  ===========================================  ==================
path              conducts when                                into
================  ===========================================  ==================
MP1, MP2 channel  VAC > VOUTP1 + 1.0 V (gates on VOUTP1)       VOUTP1, VOUTP2
NMOS bodies       VAC < VOUTN1 - 0.6 V                         VOUTN1
MN2 channel       VAC < VSTO - 0.9 V (gate held on VSTO)       VSTO
================  ===========================================  ==================

The output comparators have taps at 1 % either side of each target in this calculation
(``Tank.tap``); the figures below were made so. The dividers on transistors were later
narrowed to 0.7 % either side to hold the ripple limit (Design failures, Output comparators).
The power into the
tank is the coil loss plus the power into VAC, corrected by the change of energy stored in
the coil and the tank capacitor, and the output power is corrected by the change of energy
in the output capacitors. The freewheel loss is the energy dissipated in MOX and in the coil
resistance while MOX is closed.

The landed table's figures in this document come from the model (the tank calculation), run in
``build/runs/sequencer`` with::

    python3 -m model.tank nominal --rules landed
    python3 -m model.tank accept --amplitude 2.11 --rules landed --gains 1.0 0.9 1.1
    python3 -m model.tank accept --amplitude 2.11 --rules freewheel free plan
    python3 -m model.tank startup --amplitude 2.11 --rules landed --gains 1.0 0.9 1.1
    python3 -m model.tank startup --unloaded --amplitude 2.11 --rules landed --gains 1.0 0.9 1.1
    python3 -m model.tank halves --amplitude 2.11 --rules landed free --gains 1.0
    python3 -m model.tank halves --amplitude 2.11 --rules landed free --gains 1.1

Each steady run settles 5 us from outputs precharged on their targets and measures over
whole periods of the following 20 us.

Action table
------------

The request word is latched at the decision. The preceding half is the half that starts at
the deciding crossing. A spare half is one with no request of its polarity.

+-------------------------------------------+-----------------------------------------------+
| requests for the coming half              | action                                        |
+===========================================+===============================================+
| the preceding half freewheels, its run    | freewheel (run hold)                          |
| has lasted fewer than 8 crossings, and    |                                               |
| fewer than two outputs request            |                                               |
+-------------------------------------------+-----------------------------------------------+
| both outputs of its polarity              | positive halves alternate, VOUTP2 first after |
|                                           | reset. On negative halves VOUTN1 follows a    |
|                                           | VOUTP1 or free half and VSTO follows a VOUTP2 |
|                                           | half.                                         |
+-------------------------------------------+-----------------------------------------------+
| one output of its polarity                | that output                                   |
+-------------------------------------------+-----------------------------------------------+
| none of its polarity (spare), an output   | fill: that output, or of two such outputs the |
| of its polarity not above its high tap    | one that two requests would take              |
+-------------------------------------------+-----------------------------------------------+
| spare, both outputs above their high      | a freewheel run                               |
| taps, no output of either polarity        |                                               |
| requesting                                |                                               |
+-------------------------------------------+-----------------------------------------------+
| spare, both above, some output requesting | free resonance, so that the next half can     |
|                                           | serve the request                             |
+-------------------------------------------+-----------------------------------------------+

"Above its high tap" is the output's ABOVE comparator as sampled at the previous crossing, the
sample from which the request latch clears a request. An output whose request has just cleared
is therefore not filled in the same half.

A half that starts from an empty tank (the first half after a freewheel) is given only to
VOUTP2. In the model such a half peaks at 2.06 to 2.44 V at tt and at 2.37 to 2.94 V at
tx_gain 1.1, so it passes a 2.2 V clamp by a few hundred millivolts at most, too slowly for a
useful charge. VOUTP2 takes up to 7.3 nC there, and the comparator declines the slow cases.
A 2.2 V or VSTO request in that half turns it into a free half.

Freewheel runs
--------------

MOX closes at the zero crossing that starts a freewheel half. While it is on, VAC is the
coil current times the MOX resistance, so the zero-crossing detector keeps toggling as the
coil current reverses. A run ends when one of the two ox outputs is dropped, so MOX opens
at the next current reversal and the tank restarts empty with no stored energy lost.

A run is entered only by a spare half whose outputs are both above their high taps while no
output of either polarity requests. Once MOX has closed, the run lasts until two outputs
request or 8 crossings have passed (8 halves), however long one output requests alone. Past 8
crossings an idle run goes on half by half, as a new entry would, and the first request ends it. A run is
not re-entered while a request is pending, so the spare halves after it fill or stay free until
the request is served. A lone request latched during a run is decided within 8 crossings of its
latch. Of the polarity other than the half that entered the run, it takes the half after the
restart half, and VOUTP2 of the entering polarity takes the restart half itself. VOUTP1, VOUTN1 or
VSTO of the entering polarity is latched one crossing later at the earliest, because its output
was above when the run was entered, and it waits for the restart half and a free half of the
other polarity, since the restart half can charge only VOUTP2. Without the rule against
re-entry the spare halves of the other polarity re-entered the run at its end and a lone request
starved (design review P1). The calculation keeps that variant as ``Rules(idle_entry=False)``, the
rule set ``reentry``.

The sequencer counts a run's halves in a 3-bit both-edge counter (the halves less one, held at 7).
It needs no other state, since the ABOVE sample is the request latch's first flip-flop.

Spare-half rules on the model
-----------------------------

The figures below come from the model (``model/stage.py``), not from transistors. Its switches,
comparator laws, output thresholds and delays are the model bench's characterisation of this
revision's blocks at each corner (``benches/model.py --no-transistors`` under ``signoff sim``,
extracted adiode_p, the rest schematic), with three changes made in the model alone: the drive
amplitude, MOX's on-resistance divided by four for the 40 mm MOX (0.075 to 0.129 ohm from the
10 mm MOX's 0.301 to 0.515 ohm), and 50 mohm of straps in series with every switch. Efficiency and
ripple are taken over a 60 us record after 5 us of settling at the default loads, and the step is
``model.longruns.load_step`` (RP1 from 1 kohm to 300 ohm at 10 us and back at 30 us), which gives
each output's largest distance outside its 3 % window from 5 us to 50 us. The drive is tx_gain 1.0,
0.9, 1.1 and 1.1 times tx_amp at tt, slow_cold, slow_hot and fast_cold. The tables were made
with::

    python3 -m model.rulecheck --runs RUNS --amplitude 2.2 --mox-scale 0.25 --strap 0.05
    python3 -m model.rulecheck --runs RUNS --amplitude 2.2 --mox-scale 1 --strap 0.05
    python3 -m model.rulecheck --runs RUNS --amplitude 2.6 --mox-scale 0.25 --strap 0.05
    python3 -m model.rulecheck --runs RUNS --amplitude 2.6 --mox-scale 1 --strap 0.05
    python3 -m model.rulecheck --runs RUNS --rules reentry --amplitude 2.2 --mox-scale 0.25 --strap 0.05

At 2.2 V with the 40 mm MOX:

====================================  ======  =========  ========  =========
figure                                tt      slow_cold  slow_hot  fast_cold
====================================  ======  =========  ========  =========
efficiency (%)                        75.0    78.1       71.3      73.9
efficiency, landed table (%)          71.2    76.1       66.7      69.5
MOX loss (mW)                         4.1     1.3        7.3       5.2
MOX loss, landed table (mW)           7.2     2.8        11.4      8.2
ripple VOUTP1 (mV)                    35.4    44.7       41.5      44.5
ripple VOUTP2 (mV)                    56.0    65.0       62.1      60.7
ripple VOUTN1 (mV)                    32.8    44.4       36.9      41.0
ripple VSTO (mV)                      20.9    32.2       13.0      27.7
ripple, landed table, largest (mV)    66.0    63.5       67.1      69.1
RP1 step, VOUTP2 outside (mV)         7.4     0.6        12.2      16.1
same, landed table (mV)               8.5     2.4        17.5      11.9
RP1 step, VOUTN1, reentry (mV)        311     346        262       295
====================================  ======  =========  ========  =========

Efficiency in the other cases, spare-half rules against the landed table:

=========================  =================  =================  =================  =================
drive, MOX                 tt                 slow_cold          slow_hot           fast_cold
=========================  =================  =================  =================  =================
2.2 V, 10 mm               73.7 / 69.6        77.1 / 75.0        68.2 / 61.5        71.7 / 65.4
2.6 V, 40 mm               71.1 / 65.2        73.8 / 70.1        65.4 / 63.2        68.8 / 67.0
2.6 V, 10 mm               67.3 / 63.6        72.2 / 66.2        60.7 / 60.1        65.5 / 65.6
2.2 V, 40 mm, no straps    75.8 / 71.8        78.7 / 77.2        71.8 / 68.5        74.9 / 71.0
=========================  =================  =================  =================  =================

In every case only VOUTP2 leaves its window in the RP1 step, by at most 16.1 mV at 2.2 V and
26.3 mV at 2.6 V. At slow_hot and fast_cold it is as far out in the 5 us before the step as after
it, so this is VOUTP2's ripple rather than cross-regulation. VOUTP2's ABOVE is read one crossing
late, behind the output comparator's delay of about 50 ns, and a VOUTP2 half carries 14 to 21 nC
(up to 35 nC), so at 2.2 V with the 40 mm MOX VOUTP2 peaks 29 to 39 mV above its high tap with
fill and 25 to 34 mV with the landed table. Fill also lifts VOUTP2's troughs at tt, slow_hot and
fast_cold, which reach 5 to 9 mV below the low tap instead of 18 to 21 mV.

Without the rule against re-entry (rule set ``reentry``) VOUTN1 starves in the step at every
corner, as the design review found, and that variant reads within half a point of the same
efficiency here. Allowing every output in the first half after a run (``after_freewheel`` of all
four) gains nothing (74.7, 77.8, 71.6 and 73.5 %), and its worst conduction returns 77 to 408 % of
its small forward charge against 4 to 87 % with the rule, so the rule is kept. The 87 % at
slow_cold is a VOUTN1 half after a VOUTP2 half that carries 0.13 nC.

Landed table
------------

Before the spare-half rules a spare half with some request of the other polarity resonated
freely after a VOUTP2 or VSTO half or a freewheel, and freewheeled otherwise. A run was held for
at least two halves and for as long as no output requested, and it ended at the first request.
A run that would restart on a half that could charge none of its requests, while the other
polarity requested nothing, was held one half longer, so that the restart half was the other
one.

A free spare half is allowed only after a VOUTP2 or VSTO half or a freewheel. A free
negative half after VOUTP2 peaks at 2.10 to 2.52 V at tt and stays clear of the passive
paths. After a VOUTP1 or VOUTN1 half a free half peaks at 3.28 to 3.50 V (positive) and 2.93
to 3.02 V (negative) and conducts up to 5.6 nC into the passive paths. A free half that
follows a free half reaches 3.11 to 3.58 V at tx_gain 1.1. The first plan also allowed a free
half after a free half. That sequence never arose at tt, so both tables give the same figures
there, and it was dropped on the tx_gain 1.1 figures. Note that at tx_gain 1.1 a free half
after VOUTP2 reaches 3.12 V and conducts up to 12.7 nC passively, so the rule is safe at tt
only.

Dwell rule
----------

The calculation also holds a dwell rule (``Rules(spare="dwell")``, the rule set ``dwell``). A
half with no request of its polarity is free, and it begins with MOX closed for 30 ns at its
crossing after a 2.2 V half or when nothing at all is requested. There are no freewheel runs,
and the half after a dwell may charge any output. Its figures, steady case, 25 us after 5 us
of settling:

=====================================  =====  ======  ======  ======  ======  ======  ======
figure                                 limit  2.11 V                  2.3 V
-------------------------------------  -----  ----------------------  ----------------------
tx_gain                                       0.9     1.0     1.1     0.9     1.0     1.1
=====================================  =====  ======  ======  ======  ======  ======  ======
efficiency, ideal switches (%)                82.0    75.5    71.4    76.6    71.9    68.6
same with freewheel runs (%)                                          73.3    68.0    63.1
longest miss (halves)                  2      46      4       3       4       1       1
VAC - VOUTN1, least (V)                -0.7   -0.665  -0.691  -0.712  -0.69   -0.725  -0.729
VAC - VOUTP1, most (V)                 1.2    0.167   1.04    1.21    1.07    1.22    1.29
body charge into VOUTN1 (nC/us)        1      0.041   0.159   0.388   0.153   0.102   0.296
dwells (per us)                               0.15    2.16    4.67    2.31    5.17    5.68
=====================================  =====  ======  ======  ======  ======  ======  ======

The longest miss at 2.11 V and tx_gain 0.9 is VSTO's. The dwell gains 3 to 5 points over the
freewheel runs in the calculation, but it misses the acceptance cases: an output waits up to
four of its halves, and at tx_gain 1.1 VAC passes both limits. On transistors it gained nothing
at tt and lost 3.6 points at slow_hot (Design failures, Dwell lost to the freewheel runs), so
the sequencer keeps the freewheel runs. The lowest drive at which the dwell rule still
regulates every output at tx_gain 0.9 with 105 % of the load power is 2.11 V in the
calculation (``python3 -m model.tank nominal --rules dwell``). The figures were made with::

    python3 -m model.tank accept --amplitude 2.11 --rules dwell --gains 0.9 1.0 1.1
    python3 -m model.tank accept --amplitude 2.3 --rules dwell landed --gains 0.9 1.0 1.1

Compensation branch
-------------------

Each half stores the action actually taken with its request word. The action code is the
request word reduced by the alternation bit and the freewheel context, so the branch armed
for the next half is that code in one-hot form.

======  ==============================================  ==================
branch  preceding half                                  action code
======  ==============================================  ==================
0       VOUTP1 or VOUTN1 charged (2.2 V clamp)          0
1       VOUTP2 or VSTO charged                          1
2       free half                                       2
3       freewheel (first half after a freewheel)        3
======  ==============================================  ==================

A half armed for an output whose comparator declines to turn on is resonant in fact, but it
is still recorded as a charging half.

Results of the landed table
---------------------------

The rule sets compared at tt (tx_gain 1.0, amplitude 2.11 V) are the landed table (then
chosen, now the rule set ``landed``), the first plan's table, a freewheel in every spare
half, and free resonance in every spare half.
The livelock case holds VOUTN1 at its high tap and VOUTP2 requesting, with VOUTP1 and VSTO
on their comparators.

====================================  ========  =========  =========  ========= ========
figure                                limit     landed     plan       freewheel free
====================================  ========  =========  =========  ========= ========
longest miss, livelock (halves)       2         2          2          3         1
least charge of a conducting half     2 nC      5.48       5.48       5.91      4.94
VAC - VOUTN1, least (V)               -0.7      -0.338     -0.338     -0.289    -0.808
VAC - VOUTP1, most (V)                1.2       0.272      0.272      0.270     1.30
body charge into VOUTN1 (nC/us)       1         0          0          0         4.03
freewheel loss (% of input)           3         10.5       10.5       11.6      6.59
freewheel entries (per us)                      1.05       1.05       1.41      0.452
efficiency, ideal switches (%)                  73.2       73.2       72.5      70.3
====================================  ========  =========  =========  ========= ========

The landed table over the drive range, steady case:

====================================  ==========  ==========  ==========
figure                                gain 0.9    gain 1.0    gain 1.1
====================================  ==========  ==========  ==========
regulation, worst output (%)          -0.18       +0.39       +1.02
longest miss P1, P2, N1, STO          2 2 2 46    2 2 5 1     2 3 4 0
least charge of a conducting half     2.56 nC     5.48 nC     1.74 nC
VAC - VOUTN1, least (V)               -0.296      -0.338      -0.905
VAC - VOUTP1, most (V)                0.214       0.272       0.757
body charge into VOUTN1 (nC/us)       0           0           0.361
freewheel loss (% of input)           0.88        10.5        17.2
efficiency, ideal switches (%)        81.8        73.2        66.7
====================================  ==========  ==========  ==========

In the livelock case every rule set except the freewheel in every spare half keeps each
output within two missed halves at every gain. Its body charge (0.8 to 3.8 nC/us) and VAC
figures are not meaningful there, because VOUTN1 is held out of regulation and drifts.

Nominal TX amplitude
--------------------

The nominal amplitude is the lowest at which tx_gain 0.9 carries 105 % of the load power
(124.2 mW, loads scaled by 1/1.05) with every output's mean inside its tap window. The search
over 2.0 to 2.4 V in five halvings gives 2.1125 V, taken as 2.11 V peak. At 2.10 V, VSTO sits
1.71 % low.

The transistor circuit needs more. At 2.11 V VOUTP1 was short of charge at tt on transistors,
and at 2.3 V the slow_cold corner delivers 130 mW, 105 % of the load (Design failures, Phase
sequencer and transmitter). The benches use 2.3 V.

Start-up into 10 nF
-------------------

The start-up case begins with every output at 0 V on 10 nF, the sequencer in reset, MP2
held off and only the passive paths conducting, until VOUTP1 - VOUTN1 reaches 3.0 V. The
means are taken over whole regulation cycles of VOUTP1 in the second half of a 60 us run.
The loaded cases keep the default resistive loads. Into the capacitors alone VOUTP1 never
falls back to its low tap, so its means are taken over the whole second half.

================  ==============  ============================  ============
case              supply-good     mean error P1, P2, N1, STO    outputs_ok
================  ==============  ============================  ============
gain 0.9, loaded  1.06 us         -8.0, +14.8, -6.1, +5.6 %     0
gain 1.0, loaded  0.92 us         -8.4, -13.0, -11.7, +17.6 %   0
gain 1.1, loaded  0.85 us         -0.1, -27.9, +0.9, +12.1 %    2
gain 1.0, alone   0.83 us         +44.9, +33.1, +28.5, +91 %    0 (no cycle)
================  ==============  ============================  ============

No case holds the 3 % windows. A half delivers 3 to 20 nC, which is 0.3 to 2 V on 10 nF,
and the request reaches the sequencer two crossings late, so the outputs swing far beyond
their taps. Into the capacitors alone the passive phase already overcharges VSTO through the
MN2 channel.

Unmet and open
--------------

The first five items are the landed table's, in the tank calculation.

* The freewheel loss is 10.5 % of the input at tt against 3 %. The entries cost about the
  energy of the trapped peak current each, and the surplus of tx_gain 1.0 over 0.9 is
  rejected almost wholly by freewheeling.
* The 10 nF start-up does not hold the 3 % windows (see above).
* VSTO misses up to 46 halves in a row at tx_gain 0.9, because its halves after VOUTP2 are
  declined as too slow. Its regulation still holds, since its load is light.
* VOUTN1 misses up to 5 halves at tt in the steady case, where halves after VOUTP2 cannot
  reach -2.2 V.
* At tx_gain 1.1 the least conducting charge is 1.74 nC, below 2 nC, VAC reaches
  VOUTN1 - 0.905 V against the 0.7 V limit, and free halves after VOUTP2 conduct into the
  passive paths.
* The MN2 channel path assumes the MN2 gate is held on VSTO when off. With the gate on
  VOUTN1 that path disappears.
* With the spare-half rules VOUTP2 peaks up to 16.1 mV outside its 3 % window at 2.2 V on the
  model (Spare-half rules on the model). The cross-regulation row allows 30 mV.
* The spare-half rules have not been run on transistors in this revision.

Sequencer RTL
-------------

``rtl/sequencer.sv`` is synthesised for sky130_fd_sc_hd. The zero-crossing signal zcd is the
only clock, and both of its edges are active.

===========  =========  ==============================================================
port         direction  meaning
===========  =========  ==============================================================
rst_n        in         asynchronous reset, active low
por_n        in         power-on reset, active low, ANDed with rst_n
zcd          in         1 while VAC > 0
below        in [3:0]   output below its low tap (0 VOUTP1, 1 VOUTP2, 2 VOUTN1, 3 VSTO)
above        in [3:0]   output above its high tap, same order
tm           in [4:0]   test mode, decoded only while rst_n is low and por_n high
en_p1        out        arm MP1 for the coming positive half
en_p2        out        arm MP2 for the coming positive half
en_n1        out        arm MN1 for the coming negative half
en_n2        out        arm MN2 for the coming negative half
brp          out [3:0]  one-hot branch for the positive comparators
brn          out [3:0]  one-hot branch for the negative comparators
oxp          out        freewheel armed for the half that starts at a rising crossing
oxn          out        freewheel armed for the half that starts at a falling crossing
tap_select   out [7:0]  test mode: one divider tap onto ATEST (TM 16 to 23)
atest_drive  out        test mode: ATEST driven with atest_level (TM 8 to 15)
atest_level  out        test mode: the selected comparator level
===========  =========  ==============================================================

In test mode (rst_n low, por_n high) TM 1 to 4 arm MP1, MP2, MN1 or MN2 and TM 5 arms MOX on
both halves. An armed active diode conducts once VAC passes its output, so the tester drives
VAC from behind the output. The atest block (cells/atest.spice) puts the tap on ATEST through a
transmission gate, or the comparator level through a tri-state driver. The datasheet lists
every code.

The analog MOX driver closes MOX = (oxp & zcd) | (oxn & !zcd).

=================  ==========  =====================================================
register           clocked on  contents
=================  ==========  =====================================================
first, second      both edges  {above, below} at each crossing, and again one later
request            both edges  request latch, set by below and cleared by above
action_negative    rising      action of the latest negative half decided
action_positive    falling     action of the latest positive half decided
alternate          falling     1 after a VOUTP2 half, 0 after a VOUTP1 half
run_halves         both edges  halves of the run that ends with the latest half
                               decided, less one, held at 7 (a don't-care outside
                               a run)
en_n*, oxn, brn    rising      decision for the coming negative half
en_p*, oxp, brp    falling     decision for the coming positive half
=================  ==========  =====================================================

A both-edge register is a rising-edge and a falling-edge flip-flop whose outputs are
combined by an exclusive-or. A BELOW present at crossing k sets the request at crossing
k + 2 and steers the half that starts at crossing k + 3; an ABOVE present at crossing k
clears it at crossing k + 1, from the first flip-flop, and the half that starts at crossing
k + 2 no longer charges that output. The first flip-flop has a whole half period to
resolve before the next crossing samples the decision, which is the resolution time that the
second flip-flop would otherwise add. The fill rule reads ABOVE from the same first flip-flop,
so it adds no sample of its own. The outputs of a half's decision stay stable from the
crossing before that half to the crossing after it.

The tables above were computed with the clear taken from the second flip-flop, as the
request's set still is; the clear one crossing earlier was added on transistors, where an
output at +10 % of 2.6 V took two halves past its high tap (Design failures, Phase sequencer
and transmitter).

Reset holds every enable and ox output low, sets all four requests, sets both stored
actions to a free half (branch 2) and clears the run counter. After reset each request is
released once its comparator reports the output above its high tap. Every output is known as
soon as reset is asserted.

Co-simulation wrapper
---------------------

``benches/sequencer_cosim.v`` wraps the sequencer in one input and one output vector for
ngspice's d_cosim with Icarus. ngspice lists the nodes of a vector from the top bit down.

=========  ========  =========  ========
din bit    signal    dout bit   signal
=========  ========  =========  ========
0          rst_n     0          en_p1
1          zcd       1          en_p2
5:2        below     2          en_n1
9:6        above     3          en_n2
14:10      tm        7:4        brp
15         por_n     11:8       brn
                     12         oxp
                     13         oxn
                     21:14      tap_select
                     22         atest_drive
                     23         atest_level
=========  ========  =========  ========

It is compiled and loaded with::

    iverilog -g2012 -o sequencer_cosim.vvp benches/sequencer_cosim.v rtl/sequencer.sv

    .model core d_cosim simulation="ivlng" sim_args=["sequencer_cosim.vvp"] delay=100p

``benches/unit/sequencer_cosim.sp`` drives it with a 6.78 MHz zcd square wave and stepped
requests and prints the enables, ox outputs and branches at every change. It must be run
from the folder that holds the compiled file.
