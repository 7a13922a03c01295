Sequencer testbench
===================

The phase sequencer (``rtl/sequencer.sv``) is checked in Icarus (``iverilog -g2012``) by a
self-checking testbench, ``benches/logic/sequencer_tb.sv``. It applies vectors written by a
reference model, ``benches/logic/reference.py``, and compares all 24 output bits with the
model's after every step. A step applies rst_n, por_n, below, above and tm, then zcd 20 ns later,
and compares the outputs another 20 ns later. A step that leaves zcd alone checks the
asynchronous paths (reset and the test-mode decode) between crossings.

Reference model
---------------

The model is written from the tank rules (Phase sequencer and tank rules, sections Action table,
Freewheel runs and Compensation branch) and from the plan's Test mode section. It shares no
structure with the RTL. It keeps the comparator samples taken since reset and the list of every
half decided, instead of registers, and it decides each half from these histories:

* The request word at a crossing is the previous word, set by the BELOW levels sampled two
  crossings earlier and cleared by the ABOVE levels sampled one crossing earlier. A clear wins
  over a set at the same crossing.
* The length of the freewheel run that ends the history is counted. A run of fewer than 8
  halves (MOX closed fewer than 8 crossings ago) is held unless two outputs request.
* A half with a request of its polarity charges it, by the order below when both request. A
  spare half, with none, fills an output of its polarity whose ABOVE was low at the previous
  crossing, the sample that clears the requests. With both above it starts a run only while no
  output requests, and is free otherwise.
* After a freewheel only VOUTP2 can be charged. Positive halves alternate from the last positive
  output charged, with VOUTP2 first after reset. A negative half takes VSTO after a VOUTP2 half
  and VOUTN1 otherwise. Fill uses the same order.
* The armed branch of the coming half is the action of the half that starts at the deciding
  crossing (0 for VOUTP1 or VOUTN1, 1 for VOUTP2 or VSTO, 2 for a free half, 3 for a freewheel).
* While rst_n is low and por_n is high, TM 1 to 5 force en_p1, en_p2, en_n1, en_n2, or oxp and
  oxn together, TM 8 to 15 put below[0], above[0], below[1] and so on onto atest_level with
  atest_drive high, and TM 16 to 23 raise tap_select bits 0 to 7. Every other case leaves the
  test outputs low.

Seven directed cases were worked by hand from the same rules, and the expected outputs after every
crossing are typed into the model's file (``DIRECTED``). The vectors carry these hand-worked values
rather than the model's, and the model is run through the same cases. A disagreement between the
two is printed as a reference miss and counted as a failure, so that the model and the RTL cannot
pass by sharing a mistake. Nineteen hand-worked test-mode cases are treated the same way.

==============================  ==============================================================
directed case                   what it shows
==============================  ==============================================================
every_output_requesting         the order VOUTN1, VOUTP2, VSTO, VOUTP1 and its branches
branch_after_a_cleared_request  the DR9 case: VOUTN1's branch alternates under a constant
                                word, and follows the action taken when VOUTP1's request
                                clears at a crossing
fill_positive                   a positive spare half with both above is free while the
                                negatives ask, then fills VOUTP2 alone, then both in turn
fill_negative                   a negative spare half fills VSTO alone, then both by pairing
lone_n1_during_run              a run entered on a positive half, VOUTN1 alone latched at
                                its second crossing: the run lasts 8 crossings, the positive
                                half that ends it is free, and VOUTN1 is decided 7 crossings
                                after its request; once it clears, a run starts again
two_requests_end_run            VSTO alone holds the run, VOUTP2's request ends it where it
                                is latched and takes the restart half
reentry_refused                 VOUTP1 alone through a run: the restart half cannot reach it,
                                the negative spare half with both negatives above is free,
                                not a new run, and VOUTP1 charges next
==============================  ==============================================================

The testbench also checks the spare-half rules itself, after the vectors and apart from the model,
as properties of its outputs (``directed_rules`` in ``sequencer_tb.sv``, each miss counted as a
failure): a positive spare half charges VOUTP2 and a negative one VSTO when that output is cleared
and not above; a lone request of VOUTN1 in a run entered on a positive half, of VOUTP2 or VOUTP1 in
a run entered on a negative half, and of VOUTP1 in a run entered on a positive half is decided
within 2 + 8 crossings of its BELOW sample (two to latch it, eight of run hold), and no run is
decided between the run's end and that half; a lone VSTO request holds a run and a second request
ends it at the crossing where it is latched. Four deliberately broken copies of the RTL (a hold
that never ends, re-entry with a request pending, no fill, a run that two requests do not end)
each failed these checks.

Vectors
-------

The vectors are written afresh in the run folder at every run, with the fixed seed 678.

=====================  ===========================================================================
section                contents
=====================  ===========================================================================
directed               the hand-worked cases above, each after its own reset
test-mode sweep        every TM code from 0 to 31 with (rst_n, por_n) at (0, 1), (1, 1), (0, 0)
                       and (1, 0), after a few random crossings, with zcd moving under the code
walk                   20,000 crossings in which each output wanders between below, inside and
                       above its window, with inverted windows (BELOW and ABOVE together), random
                       TM codes while running, level changes between crossings and resets in mid-run
random bits            5,000 crossings of independent random levels
=====================  ===========================================================================

The model counts the rule that decided every half, at each polarity, and every combination of
polarity and preceding action for the armed branch. The bench stops without figures if one of them
is never exercised. A negative half after an empty tank never reaches its second choice, of two
requests or of two outputs to fill, because no negative output can be charged from an empty tank,
so those cases are not required.

Reset test
----------

The reset test runs before the vectors and again after them, and counts every output bit that is
x or z. TM is held defined wherever the pin reset lets the decode see it, because the board ties
the TM pins and the tester drives them. With TM unknown in that state the forced outputs are
rightly unknown.

=========================================  ==============================================
state                                      inputs left unknown
=========================================  ==============================================
power-up, por_n low, registers unknown     rst_n, zcd, below, above, tm
power-up, zcd moving                       rst_n, below, above, tm
pin reset with por_n high, zcd moving      below, above
released, no crossing yet                  below, above, tm
pin reset in a run                         below, above
power-on reset in a run                    rst_n, below, above, tm
=========================================  ==============================================

Not checked
-----------

The sequencer has no overvoltage input, since an overvoltage closes MOX in the analog oxdrv
and ovp blocks, and it has no dwell one-shot, since it keeps whole freewheel runs. Neither is
checked here. The RTL is simulated without delays, so metastability of the first stage and a
reset released close to a crossing are not modelled. A comparator level between logic levels
reaches the sequencer as x only in the co-simulation, where the wrapper holds its last defined
level.

Planted fault
-------------

``tests/faults/branch_from_own_half.patch`` arms the positive comparators from the positive half's
own previous action instead of the negative half that precedes them. It is entered in
``signoff/rectifier.toml`` with ``fails = "spec:logic_bench"``. Applied by hand to a copy of the
project (``patch -p1``, ``make cosim``, ``python3 benches/logic/run.py --work DIR``), it gave
``failures = 12155``, with the first miss at the second crossing of every_output_requesting.

Results
-------

The figures below were made by ``signoff sim signoff/rectifier.toml logic --corner tt`` on the RTL
of this revision (fill and run hold), by hand, in Icarus on the RTL (no transistor netlist).
``python3 benches/logic/run.py`` gave the same figures with cpu_s 2.6. Steps count every compared
vector and every directed property.

=================  =======  =====
figure             limit    value
=================  =======  =====
failures           0        0
unknown_outputs    0        0
steps                       27578
cpu_s                       3
=================  =======  =====

The run took 2.7 s of wall time. ``make logic`` runs the same bench in ``build/logic``.
