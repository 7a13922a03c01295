# daedal-rectifier

daedal-rectifier is a 6.78 MHz single-stage bipolar quad-output regulating rectifier IP for a wirelessly powered neural-recording and stimulation implant SoC, on SKY130 g5v0d10v5 MOS. One receive tank feeds four outputs (+2.2, +1.1, -2.2 and -1.8 V) through four active diodes, and a fifth switch, MOX (40 mm, about 0.1 ohm), freewheels the coil in long runs when no output needs charge. Each active-diode comparator enables exactly one of four compensation branches, picked by the rectifier's state in the preceding half period, so each switch opens early by the delay that the previous half's current slope calls for. A spare half tops up an output of its polarity that is not above its high tap, and a freewheel run is entered only while no output requests and lasts until two outputs request or 8 crossings have passed.

## Block diagram

```
             TX link (bench)                       VOUTP1  VOUTP2  VOUTN1  VSTO
                  |                                  |       |       |      |
   coil + tank ---+--- VAC ---+------ pstage: MP1, MP2, MN1, MN2, MOX ------+
                              |           ^    ^     ^    ^    ^   (passive keepers of MN2, MOX)
                              |        adiode_p x2  adiode_n x2  oxdrv <-- ovp
                              |           ^ EN, BR0..3  ^            ^
                              +--> zcd ---+-------------|------------+   (blanked 39 to 53 ns)
                                    | ZS (down-shifted)   lshift x14
                                    v                     ^
   odiv x4 --> ocmp x8 --> BELOW/ABOVE --> sequencer (SystemVerilog) --> sky130_fd_sc_hd buffers
```

## Results

Figures from the last CI run (`.ci/run` in a clean clone, which runs `signoff run` on both configurations), at tt, slow_cold, slow_hot and fast_cold, with the TX drive at 2.2 V. Whole-circuit figures (steady, xreg, startup) simulate the extracted adiode_p, with its identical fingers merged, and every other block from its schematic with the floorplan's wire loads; block figures are schematic unless marked; model figures come from the behavioural model on parameters that the model bench characterises at the same corner. A figure outside its limit is marked with an asterisk.

| figure | tt | slow_cold | slow_hot | fast_cold | limit | run and netlist |
|---|---|---|---|---|---|---|
| efficiency, % | 74.35* | 78.15 | 71.51* | 71.64* | at least 75 | steady, extracted adiode_p |
| outputs regulated by active switching | 4 | 3* | 4 | 4 | 4 | steady, extracted adiode_p |
| largest ripple, mV | 58.8 | 32.5 | 55.2 | 55.8 | at most 80 | steady (VOUTP2 at tt, slow_hot, fast_cold), extracted adiode_p |
| largest regulation error, % | 1.07 | 0.56 | 1.01 | 1.28 | at most 3 | steady, extracted adiode_p |
| reverse charge, % of forward | 2.61 | 3.10 | 1.57 | 0.88 | at most 5 | steady, extracted adiode_p, from each turn-off's first current reversal |
| reverse charge with the outputs on their targets, % of forward | 2.61 | | | | at most 5 | steady_targets, 12 us, extracted adiode_p |
| controller and gate-drive power, mW | 5.24 | | | | at most 12 | steady, extracted adiode_p |
| output capacitors' energy term, % of load | 0.00 | 5.01* | 0.17 | 0.05 | at most 2 | steady, extracted adiode_p |
| MOX's loss, mW | 2.87 | 0.00 | 5.59 | 4.46 | | steady, extracted adiode_p |
| shortest half, ns | 44.8 | 65.4 | 51.5 | 39.4 | at least 35 | steady, extracted adiode_p |
| cross-regulation, mV outside the window | 0 | 0 | 10.38 | 8.50 | at most 30 | xreg, extracted adiode_p |
| model agreement, points | 1.95 | 1.40 | 0.87 | 3.82* | at most 3 | model bench: model against its own steady run |
| start-up: power-on release, us | 1.68 | 2.19 | 1.67 | 1.37 | releases | startup into 10 nF, extracted adiode_p |
| start-up: largest rail span, V | 5.22 | 5.06 | 5.22 | 5.54* | at most 5.5 | startup into 10 nF, extracted adiode_p |
| start-up: largest gate stress, V | 5.26 | 5.11 | 5.96* | 6.25* | at most 5.5 | startup into 10 nF, extracted adiode_p |
| start-up: outputs in their windows at 10 us | 0* | 1* | 0* | 0* | 4 (out of reach) | startup into 10 nF, extracted adiode_p |
| late-supply start-up: largest rail span, V | | | | 6.29* | at most 5.5 | startup_late, VDD and IBIAS 20 us after the field, extracted adiode_p |
| late-supply start-up: outputs in their windows | | | | 0* | 4 | startup_late, extracted adiode_p |
| regulation under mismatch, 3 sigma, % | -1.44 to 2.69 | | | | -3 to 3 | mismatch, 30 seeds, schematic DC benches and the regulation model |
| tester threshold error, mV | 1.81 | 1.91 | 1.89 | 1.71 | at most 10 | tester, schematic |
| adiode_p turn-on, ns | 3.32* | 3.24* | 3.86* | 2.89 | at most 3 | adiode, extracted |
| adiode_p reverse charge, % | 0.32 | 0.26 | 0.82 | 0.34 | at most 5 | adiode, extracted |
| crossing detector blanking, ns | 44.8 to 46.7 | 47.0 to 49.3 | 51.5 to 53.0 | 39.0 to 41.1 | 35 to 60 | zcd_blank, schematic |
| MOX on-resistance, ohm | 0.102 | 0.093 | 0.135 | 0.078 | at most 0.15 | mox_on, schematic |
| MP2's current with VAC 1.5 V above VOUTP1 | 19 pA | 2.6 pA | 1.2 nA | 2.8 pA | at most 5 uA | mp2_off, extracted adiode_p |
| sequencer bench failures, unknown outputs | 0, 0 | | | | 0, 0 | logic, Icarus |
| sequencer flow: setup and hold slack, ns; route violations | 40.03, 0.119; 0 | | | | at least 0; 0 | flow, stock OpenROAD flow at its slow and fast corners |

Rows still missed stand in `signoff/pending` with their best figures: efficiency at tt, slow_hot and fast_cold, VOUTP1's regulation loop and the stored-energy term at slow_cold, the model's agreement at fast_cold, the start-up into 10 nF (out of reach as written), its gate stress and rail span at the hot and fast corners, the late-supply start-up, the overvoltage level and adiode_p's turn-on. Three of them (the regulation loop and the stored-energy term at slow_cold and the model's agreement at fast_cold) were met by an earlier release. doc/longruns.rst holds long records on the model made on an earlier circuit, and doc/datasheet.rst still holds an earlier release's figures; neither was remade for this one.

## Sign-off

    make sim      # the whole rectifier at typical in ngspice, and its figures
    make check    # builds everything from source, runs the tests and signoff on every configuration

`make check` needs `signoff`, the machine's sign-off command (`signoff help`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which `make check` prints.

## Ports

| port | direction | meaning |
|---|---|---|
| VAC | inout | tank hot node |
| GND | inout | tank cold end, output mid-node, substrate |
| VOUTP1, VOUTP2, VOUTN1, VSTO | inout | outputs, each with an external 1 uF |
| VDRVP, VDRVN | supply | driver and comparator rails, tied to VOUTP1 and VOUTN1 |
| VDD | supply | logic rail, 1.62 to 1.98 V |
| VREF | input | 1.2 V reference |
| IBIAS | input | 10 uA bias current, sunk to VOUTN1 |
| ATEST | output | analog test pin |
| EN_*, BRP*, BRN*, OXP, OXN | input | sequencer outputs, on VDD |
| ZS, BELOW_*, ABOVE_* | output | zero crossing and comparator outputs to the sequencer, on VDD |
| POR_N | output | power-on reset to the sequencer, on VDD, low until VDD and the rails are valid |
| TSEL0 to TSEL7, ATDRIVE, ATLEVEL | input | test mode from the sequencer, on VDD: tap select, ATEST drive and the comparator level |

## Simulation time

Every deck prints `cpu_s`, the CPU time of its ngspice process read from /proc by `benches/cpu_time.py` (ngspice's own analysis times are wall time in this build), and every command bench prints the CPU time of the simulations it ran. The whole-circuit benches simulate adiode_p's extraction with its identical parallel fingers merged into one instance each with m (`make merged`, 230 devices into 79); `signoff/adiode_p.toml` keeps Magic's own netlist for its DRC, LVS and faults. One steady run at tt of the former circuit, merged and unmerged side by side on a loaded machine, gave the same figures within the noise (efficiency 69.657 and 69.655 %, ripples within 0.01 mV, means within 0.03 mV) in 903 and 1164 s of CPU. The decks keep ngspice's trtol at 1 and their tolerances (reltol 2e-3, vntol 10 uV, abstol 0.1 nA); looser settings changed the circuit's behaviour (Design failures, Simulation). `patience = 2` doubles signoff's 30-minute watchdog of a run.

The last CI run (`.ci/run` in a clean clone, 8 cores, an empty HOME) closed with `CI run: 9765 s of CPU (2.71 h), 1729 s of wall time`, within the 3 hours that a 2-core machine allows but over the 2.5 aimed at (open as `cpu_budget`). Each deck and command bench printed the CPU times below, in seconds. CPU time depends on the machine's load: the run before it, of the same decks, took 9181 s, and the previous release's CI run took 970 to 1460 s for each whole-circuit run of nearly the same decks and about 7.7 CPU-hours in all.

| deck | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| steady | 390 | 405 | 329 | 367 |
| steady_targets | 493 | | | |
| xreg | 351 | 408 | 335 | 342 |
| startup | 392 | 397 | 403 | 411 |
| startup_late | | | | 657 |
| model (its own steady run) | 494 (391) | 607 (504) | 438 (337) | 462 (360) |
| tester | 142 | 171 | 133 | 141 |
| testmode_driven | 121 | | | |

The mismatch bench took 123 s for its 30 seeds at tt, the logic bench 0.8 s and the flow 127 s.

## Running

`make sim` runs the steady bench at typical through `signoff sim`, prints every row's verdict, and exits 0 when the run gave its figures, whatever the verdicts. `make corners` does the same at the four corners and adds the 30-seed mismatch bench. `make check` is the gate. `make test` runs the tests of the measurement scripts, the tank calculation, the regulation and behavioural models, the tester, the sequencer's reference model and the flow's report reader. `make layout` draws adiode_p into build/gds, `make merged` extracts it and merges its identical fingers for the whole-circuit benches, and `make layout-plot` remakes its picture. `python3 -m model.amplitude --runs build/model --amplitudes 2.1 2.2 2.3` applies the amplitude rule on the model, and `python3 -m model.rulecheck` compares the spare-half rules on it. `make tables` remakes the gm/ID and delay tables under `tables/`. `make logic` runs the sequencer's testbench against its reference model, with the reset test, and `make flow` takes the sequencer through the stock OpenROAD flow and prints its slacks and route violations. `make model` runs the model bench at typical (block characterisation, the model and its own transistor run) and exits 0 when it gave its figures; `make model-corners` does so at the four corners and keeps each corner's parameters in build/model, and `make longruns` runs it, the transistors' start-up alone into 10 nF at fast_cold, and writes doc/longruns.rst and doc/efficiency_load.png from them. `make testmode TM=3` runs the tester procedure in one test mode on the whole rectifier at typical, with VAC driven from a source through 5 ohm and the coil removed. `make datasheet` runs the steady and start-up benches at typical and remakes the datasheet's waveform and layout pictures. The targets outside `make check` build the project's virtual environment in build/venv (numpy, pytest, gdstk and matplotlib) when they need it.

CI (`.ci/run`) installs what it uses (Debian's make, patch and python3-venv where missing, and numpy, pytest and gdstk from PyPI into a virtual environment), checks that the machine's ngspice, Icarus Verilog, Yosys, signoff and the sky130A kit are present, and runs `make check`.

## Documents

- doc/datasheet.rst: the reference manual: pins, operating conditions, results at the four corners, test mode and tester procedure, known limitations.
- doc/design_review.rst: the findings of the design review and the test or run that covers each.
- doc/tank_rules.rst: the phase sequencer's rules and the tank calculation that settled them.
- doc/logic.rst: the sequencer's testbench, its reference model, the reset test and the planted fault.
- doc/flow.rst: the sequencer's flow, its constraints and its timing and route figures.
- doc/failures.rst: design failures met, with cause and fix, and the efficiency attempts.
- doc/floorplan.rst: the floorplan sketch and the wire loads that the schematic carries.
- doc/model.rst: the behavioural model, where each parameter comes from, and its agreement with the transistors.
- doc/longruns.rst: efficiency against load, load steps, start-up into 1 uF and the ripple spectrum, on the model.
- tables/README.md: the gm/ID and delay tables the blocks were sized from.
