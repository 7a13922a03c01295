import json
import math
from collections import deque
from dataclasses import astuple, dataclass, field, replace

import numpy as np

from model import fits
from model.regulation import TARGETS, regulation
from model.tank import (BODY_N1, FREE, FREEWHEEL, HIGH, I_RX, LOW, MN1, MN2, MN2_PASSIVE, MOX, MP1, MP1_PASSIVE,
                        MP2, MP2_PASSIVE, NEGATIVE, POSITIVE, V_AC, V_OUT, Circuit, Element, Rules, Sequencer, Tank,
                        stored_energy)

SWITCHES = ("mp1", "mp2", "mn1", "mn2", "mox")
ACTIVE = {"mp1": MP1, "mp2": MP2, "mn1": MN1, "mn2": MN2}
OUTPUT_OF = {"mp1": 0, "mp2": 1, "mn1": 2, "mn2": 3}
SENSE = {"mp1": +1, "mp2": +1, "mn1": -1, "mn2": -1}
AMPLITUDE = 2.6


def gate_drives(targets):
    """Gate-source drive of each switch when on: every driver swings between VOUTN1 and VOUTP1."""
    p1, p2, n1, sto = targets
    return {"mp1": p1 - n1, "mp2": p2 - n1, "mn1": p1 - n1, "mn2": p1 - sto, "mox": p1}


def gate_swings(targets):
    """Gate drive from the off level to the on level, the span over which each gate's charge is taken."""
    p1, p2, n1, sto = targets
    drive = gate_drives(targets)
    return {name: (drive[name] - (p1 - n1), drive[name]) for name in SWITCHES}


@dataclass(frozen=True)
class Comparator:
    """An active diode's comparator: one law to turn its switch on, and one to turn it off for each branch."""
    turn_on: fits.DelayLaw
    turn_off: tuple


@dataclass(frozen=True)
class Parameters:
    resistance: dict
    comparators: dict
    gate_charge: dict
    noise: dict
    thresholds: dict
    standing_w: float
    switching: dict = None
    amplitude: float = AMPLITUDE
    # MOX closes this long after the crossing, through the zero-crossing detector and oxdrv
    crossing_delay: float = 0.0
    # output comparator delay, by which the sequencer sees each output late
    sense_delay: float = 0.0
    # kept for the tank calculation's dwell rule, which the circuit does not have: unused
    dwell: float = 30e-9

    @classmethod
    def from_characterisation(cls, switches, comparators, noise, thresholds, standing_w, switching=None,
                              amplitude=AMPLITUDE, sense_delay=0.0, crossing_delay=0.0):
        targets = tuple(TARGETS.values())
        drive = gate_drives(targets)
        swing = gate_swings(targets)
        resistance, charge = {}, {}
        for name in SWITCHES:
            sweep = switches[name]
            resistance[name] = fits.resistance_at(sweep["drive"], sweep["resistance"], drive[name])
            low, high = swing[name]
            charge[name] = abs(fits.gate_charge(sweep["drive"], sweep["time"], sweep["gate_current"], low, high))
        return cls(resistance=resistance, comparators=comparators, gate_charge=charge, noise=noise,
                   thresholds=thresholds, standing_w=standing_w, switching=switching,
                   amplitude=amplitude, sense_delay=sense_delay, crossing_delay=crossing_delay)

    def means(self):
        return tuple(regulation(*self.thresholds[name], target)[0] for name, target in TARGETS.items())

    def jitter(self, name, slope):
        """rms turn-off jitter from the comparator's input noise at an input slope in V/s, an estimate."""
        return self.noise["p" if SENSE[name] > 0 else "n"] / slope

    def figures(self):
        found = []
        for name in SWITCHES:
            found.append((f"ron_{name}_ohm", self.resistance[name]))
            found.append((f"qg_{name}_nc", self.gate_charge[name] * 1e9))
        for name, comparator in self.comparators.items():
            law = comparator.turn_on
            found += [(f"on_{name}_fixed_ns", law.fixed * 1e9), (f"on_{name}_threshold_mv", law.threshold * 1e3),
                      (f"on_{name}_charge_vps", law.charge * 1e12)]
            for branch, law in enumerate(comparator.turn_off):
                found += [(f"off_{name}_br{branch}_fixed_ns", law.fixed * 1e9),
                          (f"off_{name}_br{branch}_threshold_mv", law.threshold * 1e3),
                          (f"off_{name}_br{branch}_charge_vps", law.charge * 1e12)]
        for kind, value in self.noise.items():
            found.append((f"noise_{kind}_uv", value * 1e6))
        for name, (below, above) in self.thresholds.items():
            found += [(f"below_{name}_v", below), (f"above_{name}_v", above)]
        found += [("standing_mw", self.standing_w * 1e3), ("sense_delay_ns", self.sense_delay * 1e9),
                  ("crossing_delay_ns", self.crossing_delay * 1e9)]
        if self.switching:
            found += [(f"cycle_{name}_nj", value * 1e9) for name, value in self.switching.items()]
        return found

    def describe(self):
        return "\n".join(f"{name} = {value:.6g}" for name, value in self.figures()) + "\n"

    def to_json(self):
        laws = {name: {"turn_on": list(astuple(comparator.turn_on)),
                       "turn_off": [list(astuple(law)) for law in comparator.turn_off]}
                for name, comparator in self.comparators.items()}
        return json.dumps({"resistance": self.resistance, "comparators": laws, "gate_charge": self.gate_charge,
                           "noise": self.noise, "thresholds": self.thresholds, "standing_w": self.standing_w,
                           "switching": self.switching, "amplitude": self.amplitude,
                           "sense_delay": self.sense_delay, "crossing_delay": self.crossing_delay}, indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        comparators = {name: Comparator(fits.DelayLaw(*laws["turn_on"]),
                                        tuple(fits.DelayLaw(*law) for law in laws["turn_off"]))
                       for name, laws in data["comparators"].items()}
        thresholds = {name: tuple(pair) for name, pair in data["thresholds"].items()}
        return cls(resistance=data["resistance"], comparators=comparators, gate_charge=data["gate_charge"],
                   noise=data["noise"], thresholds=thresholds, standing_w=data["standing_w"],
                   switching=data["switching"], amplitude=data["amplitude"], sense_delay=data["sense_delay"],
                   crossing_delay=data["crossing_delay"])


def elements(parameters, tank):
    """The tank calculation's elements, with the characterised switches conducting both ways while on."""
    r = parameters.resistance
    return (
        Element("mp1", 0, 0, 0.0, r["mp1"], True),
        Element("mp2", 1, 0, 0.0, r["mp2"], True),
        Element("mn1", 2, 0, 0.0, r["mn1"], True),
        Element("mn2", 3, 0, 0.0, r["mn2"], True),
        Element("mox", -1, 0, 0.0, r["mox"], True),
        Element("mp1_passive", 0, +1, tank.p_clamp, tank.clamp_resistance, False),
        Element("mp2_passive", 1, +1, tank.p_clamp, tank.clamp_resistance, False, sense=0),
        Element("body_n1", 2, -1, tank.n_clamp, tank.clamp_resistance / 2, False),
        Element("mn2_passive", 3, -1, tank.channel_clamp, tank.clamp_resistance, False),
    )


class Decision:
    """One edge of a comparator: it integrates the input past its threshold and acts a fixed time after the
    integral reaches the law's charge."""

    def __init__(self, law):
        self.law = law
        self.integral = 0.0
        self.fires = math.inf

    def step(self, overdrive, time, dt):
        if self.fires < math.inf:
            return
        excess = overdrive - self.law.threshold
        if excess > 0:
            self.integral += excess * dt
            if self.integral >= self.law.charge:
                self.fires = time + self.law.fixed
        else:
            self.integral = 0.0


@dataclass
class Conduction:
    name: str
    branch: int
    start: float
    forward: float = 0.0
    reverse: float = 0.0
    stop: float = math.nan


@dataclass
class StageResult:
    time: np.ndarray
    outputs: np.ndarray
    vac: np.ndarray
    window: tuple
    energy: dict
    conductions: list
    turn_ons: dict
    armed_halves: int
    control_w: float
    supply_good: float = 0.0
    halves: list = field(default_factory=list)
    ledger: dict = field(default_factory=dict)
    events: dict = field(default_factory=dict)

    @property
    def span(self):
        return self.window[1] - self.window[0]

    def efficiency_pct(self):
        return 100.0 * self.energy["output"] / (self.energy["input"] + self.control_w * self.span)

    def power_mw(self, key):
        return 1e3 * self.energy[key] / self.span

    def revq_pct(self):
        start, stop = self.window
        worst = 0.0
        for event in self.conductions:
            if start <= event.start < stop and event.forward > 0:
                worst = max(worst, 100.0 * event.reverse / event.forward)
        return worst

    def ripple_mv(self):
        start, stop = self.window
        inside = (self.time >= start) & (self.time < stop)
        return [1e3 * float(np.ptp(self.outputs[inside, k])) for k in range(4)]

    def mean_outputs(self):
        start, stop = self.window
        inside = (self.time >= start) & (self.time < stop)
        return self.outputs[inside].mean(axis=0)


def control_power(parameters, turn_ons, span, targets):
    """Standing power and the energy of every switching cycle.

    A switch with a characterised comparator costs that comparator's measured cycle energy (driver, gate charge
    and shoot-through). Without one, as for MOX, the gate charge is taken across the driver rails.
    """
    rails = targets[0] - targets[2]
    cycles = parameters.switching or {}
    gates = sum(turn_ons[name] * (cycles[name] if name in cycles else parameters.gate_charge[name] * rails)
                for name in SWITCHES)
    return parameters.standing_w + gates / span


def simulate(parameters, tx_gain=1.0, rules=Rules(), duration=35e-6, settle=5e-6, outputs=None, loads=None,
             load_changes=(), capacitance=1e-6, supply_good=None, record_every=8, steps_per_period=1024):
    """The power stage over duration, with the window from settle to the last whole period.

    load_changes is a sequence of (time, loads) that replace the loads from that time on. supply_good, when set,
    holds the sequencer in reset, with only the passive paths, until VOUTP1 - VOUTN1 exceeds it.
    """
    means = parameters.means()
    base = Tank(amplitude=parameters.amplitude, tx_gain=tx_gain, loads=loads or Tank().loads,
                output_capacitance=capacitance, steps_per_period=steps_per_period)
    circuits = {}

    def circuit_for(load_set):
        if load_set not in circuits:
            circuit = Circuit(replace(base, loads=tuple(load_set)))
            circuit.elements = elements(parameters, base)
            circuits[load_set] = circuit
        return circuits[load_set]

    schedule = sorted((time, tuple(value)) for time, value in load_changes)
    circuit = circuit_for(tuple(base.loads))
    tank = circuit.tank
    dt = circuit.dt
    rows = [circuit.current_row(i) for i in range(len(circuit.elements))]
    items = circuit.elements

    state = circuit.initial_state(means if outputs is None else outputs)
    steps = int(round(duration / dt))
    window_start = int(round(settle / dt))
    window_stop = window_start + (steps - window_start) // steps_per_period * steps_per_period
    if window_stop <= window_start:
        raise ValueError("duration must exceed settle by at least one period")

    sign = (1, 1, -1, -1)
    below_at = [parameters.thresholds[name][0] for name in TARGETS]
    above_at = [parameters.thresholds[name][1] for name in TARGETS]
    sequencer = Sequencer(rules)
    history = deque(maxlen=max(1, int(round(parameters.sense_delay / dt)) + 1))
    in_reset = supply_good is not None
    good_time = 0.0 if not in_reset else math.nan
    # MP2's gate is pulled up to MP1's well, so MP2 never conducts with VAC above VOUTP1
    passive_mask = (1 << MP1_PASSIVE) | (1 << BODY_N1) | (1 << MN2_PASSIVE)

    configuration = 0
    zcd = 1 if state[V_AC] > 0 else 0
    armed = {name: None for name in ACTIVE}
    gate_on = {name: False for name in ACTIVE}
    releases = {name: None for name in ACTIVE}
    events = {name: None for name in ACTIVE}
    ox = [0, 0]
    mox_at = math.inf
    conductions = []
    turn_ons = {name: 0 for name in SWITCHES}
    armed_halves = 0
    moments = {name: [] for name in (*SWITCHES, "armed")}
    taken = delivered = 0.0
    ledger = {key: [] for key in ("input", "load", "tank", "outputs")}
    energy = dict(input=0.0, output=0.0, coil=0.0, conduction=0.0, reverse=0.0, passive=0.0, freewheel=0.0,
                  freewheel_coil=0.0, tank_storage=0.0)
    stored_start = stored_stop = None
    times, samples, vacs = [], [], []

    for step in range(steps):
        time = (step + 1) * dt
        while schedule and schedule[0][0] <= time - dt:
            circuit = circuit_for(schedule.pop(0)[1])
            tank = circuit.tank
        if step == window_start:
            stored_start = stored_energy(tank, state)
        start_state = state
        state = circuit.transition(configuration) @ state
        vac = state[V_AC]
        vout = state[V_OUT:V_OUT + 4]
        history.append(vout.copy())
        inside = window_start <= step < window_stop

        # currents and losses over the step
        power_in = 0.0
        for index in range(len(items)):
            if not configuration >> index & 1:
                continue
            element = items[index]
            current = rows[index] @ state
            start_current = rows[index] @ start_state
            node = element.node
            power_in += 0.5 * (current * vac + start_current * start_state[V_AC])
            if inside:
                drop = vac - (vout[node] if node >= 0 else 0.0)
                start_drop = start_state[V_AC] - (start_state[V_OUT + node] if node >= 0 else 0.0)
                loss = 0.5 * (current * drop + start_current * start_drop) * dt
                if index == MOX:
                    energy["freewheel"] += loss
                elif element.active:
                    forward = current * SENSE[element.name] > 0
                    energy["conduction" if forward else "reverse"] += loss
                else:
                    energy["passive"] += loss
            if element.active and index != MOX:
                event = events[element.name]
                if event is not None:
                    charge = 0.5 * (current + start_current) * dt * SENSE[element.name]
                    if charge >= 0:
                        event.forward += charge
                    else:
                        event.reverse -= charge
        coil = 0.5 * tank.rx_resistance * (state[I_RX] ** 2 + start_state[I_RX] ** 2) * dt
        load = sum(v * v / r for v, r in zip(vout, tank.loads))
        start_load = sum(v * v / r for v, r in zip(start_state[V_OUT:V_OUT + 4], tank.loads))
        taken += coil + power_in * dt
        delivered += 0.5 * (load + start_load) * dt
        if inside:
            energy["coil"] += coil
            energy["input"] += coil + power_in * dt
            energy["output"] += 0.5 * (load + start_load) * dt
            if configuration >> MOX & 1:
                energy["freewheel_coil"] += coil

        new_configuration = configuration

        # passive paths open at current reversal and close past their clamp
        for index in (MP1_PASSIVE, MP2_PASSIVE, BODY_N1, MN2_PASSIVE):
            flowing = rows[index] @ state * items[index].direction > 0
            if configuration >> index & 1 and not flowing:
                new_configuration &= ~(1 << index)
            elif passive_mask >> index & 1 and not configuration >> index & 1 and flowing:
                new_configuration |= 1 << index

        # comparators
        for name, index in ACTIVE.items():
            decision = armed[name]
            if decision is None:
                continue
            across = SENSE[name] * (vac - vout[OUTPUT_OF[name]])
            if not gate_on[name]:
                decision.step(across, time, dt)
                if time >= decision.fires:
                    gate_on[name] = True
                    new_configuration |= 1 << index
                    turn_ons[name] += inside
                    moments[name].append(time)
                    releases[name] = Decision(parameters.comparators[name].turn_off[branches[name]])
                    events[name] = Conduction(name, branches[name], time)
                    conductions.append(events[name])
            else:
                release = releases[name]
                release.step(-across, time, dt)
                if time >= release.fires:
                    gate_on[name] = False
                    armed[name] = None
                    new_configuration &= ~(1 << index)
                    events[name].stop = time
                    events[name] = None

        if in_reset and vout[0] - vout[2] > supply_good:
            in_reset = False
            good_time = time

        # zero crossing: the sequencer decides the coming half
        new_zcd = 1 if vac > 0 else 0
        if new_zcd != zcd:
            zcd = new_zcd
            sensed = history[0] if len(history) == history.maxlen else history[-1]
            below = sum(1 << k for k in range(4) if sign[k] * sensed[k] < sign[k] * below_at[k])
            above = sum(1 << k for k in range(4) if sign[k] * sensed[k] > sign[k] * above_at[k])
            starting = POSITIVE if zcd else NEGATIVE
            if in_reset:
                sequencer.reset()
                ox = [0, 0]
                action = FREE
            else:
                polarity, action = sequencer.crossing(zcd == 1, below, above)
                ox[polarity] = 1 if action == FREEWHEEL else 0
                action = sequencer.action[starting]
            # comparators of the starting half arm, those of the other half that never fired disarm
            branches = {}
            for name in ACTIVE:
                polarity = POSITIVE if SENSE[name] > 0 else NEGATIVE
                if polarity != starting:
                    if not gate_on[name]:
                        armed[name] = None
                    continue
                wanted = (name in ("mp1", "mn1") and action == HIGH) or (name in ("mp2", "mn2") and action == LOW)
                if wanted and not gate_on[name] and not in_reset:
                    armed[name] = Decision(parameters.comparators[name].turn_on)
                    armed_halves += inside
                    moments["armed"].append(time)
                branches[name] = sequencer.branch[starting]
            for name in ACTIVE:
                branches.setdefault(name, sequencer.branch[POSITIVE if SENSE[name] > 0 else NEGATIVE])
            closing = (ox[POSITIVE] and zcd) or (ox[NEGATIVE] and not zcd)
            mox_at = time + parameters.crossing_delay if closing else math.inf
            if not closing:
                new_configuration &= ~(1 << MOX)
        elif step == 0:
            branches = {name: FREE for name in ACTIVE}

        if time >= mox_at:
            if not configuration >> MOX & 1:
                turn_ons["mox"] += inside
                moments["mox"].append(time)
            new_configuration |= 1 << MOX
        configuration = new_configuration

        if step == window_stop - 1:
            stored_stop = stored_energy(tank, state)
        if step % record_every == 0:
            times.append(time)
            samples.append(vout.copy())
            vacs.append(vac)
            stored = stored_energy(tank, state)
            ledger["input"].append(taken)
            ledger["load"].append(delivered)
            ledger["tank"].append(stored["tank"])
            ledger["outputs"].append(stored["outputs"])

    if stored_start is not None and stored_stop is not None:
        energy["tank_storage"] = stored_stop["tank"] - stored_start["tank"]
        energy["input"] += energy["tank_storage"]
        energy["output"] += stored_stop["outputs"] - stored_start["outputs"]
    window = (window_start * dt, window_stop * dt)
    control = control_power(parameters, turn_ons, window[1] - window[0], tank.targets)
    return StageResult(np.array(times), np.array(samples), np.array(vacs), window, energy, conductions, turn_ons,
                       armed_halves, control, good_time,
                       ledger={key: np.array(values) for key, values in ledger.items()}, events=moments)


def window_efficiency(parameters, result, begin, end):
    """Efficiency over [begin, end] from the recorded ledger, as the steady bench takes it."""
    time = result.time
    if not time[0] <= begin < end <= time[-1]:
        raise ValueError(f"the window {begin:g} to {end:g} s is not inside the run")

    def at(key, instant):
        return float(np.interp(instant, time, result.ledger[key]))

    span = end - begin
    taken = at("input", end) - at("input", begin) + at("tank", end) - at("tank", begin)
    delivered = at("load", end) - at("load", begin) + at("outputs", end) - at("outputs", begin)
    counts = {name: sum(begin <= moment < end for moment in moments) for name, moments in result.events.items()}
    counts.pop("armed")
    control = control_power(parameters, counts, span, tuple(TARGETS.values()))
    return 100.0 * delivered / (taken + control * span), control


def efficiency_run(parameters, tx_gain, duration=35e-6, settle=5e-6, rules=Rules()):
    """The model's figures at the default loads."""
    result = simulate(parameters, tx_gain, rules=rules, duration=duration, settle=settle)
    found = {"eff_pct": result.efficiency_pct(), "p_in_mw": result.power_mw("input"),
             "p_out_mw": result.power_mw("output"), "ctrl_mw": result.control_w * 1e3,
             "loss_coil_mw": result.power_mw("coil"), "loss_conduction_mw": result.power_mw("conduction"),
             "loss_reverse_mw": result.power_mw("reverse"), "loss_passive_mw": result.power_mw("passive"),
             "loss_mox_mw": result.power_mw("freewheel"), "revq_pct": result.revq_pct()}
    for name, value in zip(TARGETS, result.ripple_mv()):
        found[f"ripple_{name}_mv"] = value
    return found


def steady_run(parameters, tx_gain, initial, stop, choose_window):
    """The steady bench's conditions on the model: its precharge, its length, and the window that
    choose_window(columns) picks from the output waveforms, named as in the bench's data."""
    result = simulate(parameters, tx_gain, duration=stop, settle=0.0, outputs=initial, record_every=4)
    columns = {"time": result.time}
    for k, node in enumerate(("v(voutp1)", "v(voutp2)", "v(voutn1)", "v(vsto)")):
        columns[node] = result.outputs[:, k]
    begin, end = choose_window(columns)
    efficiency, control = window_efficiency(parameters, result, begin, end)
    return {"eff_pct": efficiency, "window_start_us": begin * 1e6, "window_us": (end - begin) * 1e6,
            "ctrl_mw": control * 1e3}
