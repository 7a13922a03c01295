Sequencer flow
==============

The sequencer (``rtl/sequencer.sv``) is taken through the kit's stock OpenROAD flow on the
sky130hd platform by ``flow/run.sh WORK``, which runs the flow's own Makefile on
``flow/config.mk`` with ``flow/constraint.sdc``. Every result is written in WORK, which must lie
outside the source tree or under the ignored ``build/`` folder. Synthesis reads the SystemVerilog
through Yosys's built-in read_slang. With the fill and run-hold rules and their run counter the RTL gives 271 cells (2913 um2) after synthesis, against 175 before.

==================  ==========================  ===============================================
setting             value                       reason
==================  ==========================  ===============================================
CORNERS             slow fast                   repair and timing at both ends of the logic rail
SLOW_LIB_FILES      ss_n40C_1v60                the slowest sky130_fd_sc_hd view at or below the
                                                1.62 V rail (at 1.6 V the cold view is slower than
                                                the 100 C one)
FAST_LIB_FILES      ff_100C_1v95                the fastest view at the top of the rail (no view
                                                exists at 1.98 V)
CORE_UTILIZATION    40
PLACE_DENSITY       0.60
HOLD_SLACK_MARGIN   0.1 ns                      hold is repaired with some margin at both corners
NUM_CORES           2                           the machine is shared
OR_SEED             1                           fixed seed
TMPDIR              /tmp                        Yosys's abc hangs under a long TMPDIR
==================  ==========================  ===============================================

Constraints
-----------

zcd is the only clock and both of its edges are active. The rising-edge registers decide the
negative half and the falling-edge registers the positive half, so every path between them has
half a period.

=====================  =============================  ==========================================
constraint             value                          reason
=====================  =============================  ==========================================
clock zcd              147.49 ns, 50 % duty           6.78 MHz carrier, both edges active
clock uncertainty      0.2 ns
input delay            0 to 20 ns after either edge   the comparator levels are asynchronous and
                                                      the first stage resolves them, so the bound
                                                      only keeps the sampling path short
output delay           0 to 30 ns before either edge  the level shifters take 20 ns, and the
                                                      enables and branches must settle before the
                                                      next crossing
rst_n, por_n           max delay of half a period,    the release must reach every register, and
                       no hold check                  the test-mode decode every output, within
                                                      one half
driving cell, load     buf_2, 20 fF
derate                 0.95 early, 1.05 late          the specification's 5 % derate
=====================  =============================  ==========================================

The data ports are taken as every input but zcd and the two resets, and every output, so that
they follow the RTL's ports. The first half of a freewheel run can be shorter than half a period.
The timing below still holds for any half longer than about 33 ns, since the worst setup slack
is 40.0 ns on a 73.7 ns half. The resets are released without a synchroniser, so a release close
to a crossing is not covered by the bound and is not timed.

Figures
-------

``flow/bench.py`` runs the flow in ``$SIGNOFF_DIR/flow`` (``make flow`` uses ``build/sequencer``)
and then ``flow/report.tcl`` in three OpenROAD sessions on ``6_final.odb``. The slow and fast
sessions each load one Liberty corner, the committed SDC with its derate and the final SPEF, with
propagated clocks, and report the worst setup and hold slack over every path. The SPEF is the
flow's own extraction with the platform's nominal rules, so it serves both corners. The third
session counts the DRC markers of ``check_drc`` on the final database and the nets that break the
antenna rules. The route violations are the larger of that count and the detailed router's own
report (``5_route_drc.rpt``), plus the antenna nets. Last, the routed netlist (``6_final.v``) is
simulated in Icarus with the kit's functional cell models and a unit delay of 0.1 ns, on the
vectors and the reset test of the sequencer testbench (Sequencer testbench). A missing report, an unreadable line or a
slack that shows no constrained path stops the bench without figures.

The figures below are from this release's CI run (``signoff run signoff/rectifier.toml`` in a
clean clone); the slacks are OpenROAD's on the routed netlist with its extracted SPEF, and the
netlist checks simulate the routed gate netlist.

=======================  ========  ========
figure                   limit     value
=======================  ========  ========
setup slack, slow        0 ns      40.030
setup slack, fast        0 ns      42.493
hold slack, slow         0 ns      0.684
hold slack, fast         0 ns      0.119
route violations         0         0
cpu_s                              338.3
=======================  ========  ========
