import math
from dataclasses import dataclass, field, replace

import numpy as np

OUTPUTS = ("p1", "p2", "n1", "sto")
POSITIVE, NEGATIVE = 0, 1
HIGH, LOW, FREE, FREEWHEEL = 0, 1, 2, 3
# under the dwell rule the fourth action is a free half that begins with MOX closed for a fixed time
DWELL = FREEWHEEL
ACTION_NAMES = ("high", "low", "free", "freewheel")

# state vector
I_TX, V_SERIES, I_RX, V_AC = 0, 1, 2, 3
V_OUT = 4
SINE, COSINE, ONE = 8, 9, 10
STATES = 11


@dataclass(frozen=True)
class Tank:
    frequency: float = 6.78e6
    amplitude: float = 2.0
    tx_gain: float = 1.0
    source_resistance: float = 2.0
    tx_inductance: float = 1.137e-6
    tx_q: float = 100.0
    coupling: float = 0.15
    rx_inductance: float = 166e-9
    rx_q: float = 30.0
    rx_capacitance: float = 0.0
    targets: tuple = (2.2, 1.1, -2.2, -1.8)
    loads: tuple = (100.0, 50.0, 100.0, 1000.0)
    output_capacitance: float = 1e-6
    tap: float = 0.01
    p_switch: float = 0.5
    n_switch: float = 0.4
    freewheel_switch: float = 0.4
    p_clamp: float = 1.0
    n_clamp: float = 0.6
    channel_clamp: float = 0.9
    clamp_resistance: float = 2.0
    min_slope: float = 0.07e9
    dwell: float = 30e-9
    steps_per_period: int = 1024

    def __post_init__(self):
        for name in ("frequency", "amplitude", "tx_gain", "tx_inductance", "rx_inductance",
                     "tx_q", "rx_q", "output_capacitance", "p_switch", "n_switch",
                     "freewheel_switch", "clamp_resistance"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        if not 0 < self.coupling < 1:
            raise ValueError(f"coupling must lie in (0, 1), got {self.coupling!r}")
        if len(self.targets) != 4 or len(self.loads) != 4:
            raise ValueError("targets and loads need one entry per output")
        if not (self.targets[0] > 0 and self.targets[1] > 0 and self.targets[2] < 0 and self.targets[3] < 0):
            raise ValueError("targets must be two positive then two negative voltages")
        if any(not load > 0 for load in self.loads):
            raise ValueError("every load must be a positive resistance")
        if self.steps_per_period < 64:
            raise ValueError("steps_per_period below 64 cannot resolve a half period")
        if self.rx_capacitance == 0.0:
            object.__setattr__(self, "rx_capacitance", 1.0 / (self.omega ** 2 * self.rx_inductance))

    @property
    def omega(self):
        return 2 * math.pi * self.frequency

    @property
    def period(self):
        return 1.0 / self.frequency

    @property
    def mutual(self):
        return self.coupling * math.sqrt(self.tx_inductance * self.rx_inductance)

    @property
    def series_capacitance(self):
        return 1.0 / (self.omega ** 2 * self.tx_inductance)

    @property
    def tx_resistance(self):
        return self.omega * self.tx_inductance / self.tx_q

    @property
    def rx_resistance(self):
        return self.omega * self.rx_inductance / self.rx_q

    @property
    def load_power(self):
        return sum(v * v / r for v, r in zip(self.targets, self.loads))

    def low_tap(self, k):
        return self.targets[k] * (1 - self.tap)

    def high_tap(self, k):
        return self.targets[k] * (1 + self.tap)


@dataclass(frozen=True)
class Element:
    name: str
    node: int
    direction: int
    offset: float
    resistance: float
    active: bool
    sense: int = None


def elements(tank):
    # node -1 is GND; direction +1 conducts for VAC above the node, -1 below, 0 both ways.
    # MP2 has its gate on VOUTP1, so its passive channel opens on VOUTP1 but feeds VOUTP2.
    return (
        Element("mp1", 0, +1, 0.0, tank.p_switch, True),
        Element("mp2", 1, +1, 0.0, tank.p_switch, True),
        Element("mn1", 2, -1, 0.0, tank.n_switch, True),
        Element("mn2", 3, -1, 0.0, tank.n_switch, True),
        Element("mox", -1, 0, 0.0, tank.freewheel_switch, True),
        Element("mp1_passive", 0, +1, tank.p_clamp, tank.clamp_resistance, False),
        Element("mp2_passive", 1, +1, tank.p_clamp, tank.clamp_resistance, False, sense=0),
        Element("body_n1", 2, -1, tank.n_clamp, tank.clamp_resistance / 2, False),
        Element("mn2_passive", 3, -1, tank.channel_clamp, tank.clamp_resistance, False),
    )


MP1, MP2, MN1, MN2, MOX, MP1_PASSIVE, MP2_PASSIVE, BODY_N1, MN2_PASSIVE = range(9)


def expm(matrix):
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0)
    scaled = matrix / 2.0 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 14):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class Circuit:
    def __init__(self, tank):
        self.tank = tank
        self.elements = elements(tank)
        self.dt = tank.period / tank.steps_per_period
        self.cache = {}
        inverse = np.linalg.inv(np.array([[tank.tx_inductance, -tank.mutual],
                                          [-tank.mutual, tank.rx_inductance]]))
        base = np.zeros((STATES, STATES))
        tx_drive = np.zeros(STATES)
        tx_drive[SINE] = tank.amplitude * tank.tx_gain
        tx_drive[I_TX] = -(tank.source_resistance + tank.tx_resistance)
        tx_drive[V_SERIES] = -1.0
        rx_drive = np.zeros(STATES)
        rx_drive[V_AC] = -1.0
        rx_drive[I_RX] = -tank.rx_resistance
        base[I_TX] = inverse[0, 0] * tx_drive + inverse[0, 1] * rx_drive
        base[I_RX] = inverse[1, 0] * tx_drive + inverse[1, 1] * rx_drive
        base[V_SERIES, I_TX] = 1.0 / tank.series_capacitance
        base[V_AC, I_RX] = 1.0 / tank.rx_capacitance
        for k in range(4):
            base[V_OUT + k, V_OUT + k] = -1.0 / (tank.loads[k] * tank.output_capacitance)
        base[SINE, COSINE] = tank.omega
        base[COSINE, SINE] = -tank.omega
        self.base = base

    def current_row(self, index):
        element = self.elements[index]
        row = np.zeros(STATES)
        row[V_AC] = 1.0 / element.resistance
        reference = element.node if element.sense is None else element.sense
        if reference >= 0:
            row[V_OUT + reference] = -1.0 / element.resistance
        row[ONE] = -element.direction * element.offset / element.resistance
        return row

    def system(self, configuration):
        system = self.base.copy()
        for index in range(len(self.elements)):
            if configuration >> index & 1:
                row = self.current_row(index)
                system[V_AC] -= row / self.tank.rx_capacitance
                node = self.elements[index].node
                if node >= 0:
                    system[V_OUT + node] += row / self.tank.output_capacitance
        return system

    def transition(self, configuration):
        matrix = self.cache.get(configuration)
        if matrix is None:
            matrix = expm(self.system(configuration) * self.dt)
            self.cache[configuration] = matrix
        return matrix

    def initial_state(self, outputs):
        state = np.zeros(STATES)
        state[V_OUT:V_OUT + 4] = outputs
        state[COSINE] = 1.0
        state[ONE] = 1.0
        return state


@dataclass(frozen=True)
class Rules:
    """The spare-half rules of the sequencer.

    spare="fill" is the sequencer's (rtl/sequencer.sv): a spare half charges an output of its polarity that is
    not above its high tap; when both are above it enters a freewheel run only while no output requests, and is
    free otherwise; a run lasts until two outputs request or run_hold crossings have passed. spare="table" is
    the landed rule before it (a spare half freewheels, or resonates after the actions in free_after, and a run
    ends at the first request); "freewheel", "free" and "dwell" are that table's variants.
    """
    spare: str = "fill"
    # fill: crossings that a run lasts once MOX has closed, unless two outputs request
    run_hold: int = 8
    # fill: a spare half whose outputs are both above enters a run only while no output requests; False enters
    # it whatever the other polarity asks, the variant that starves a lone request (design review P1)
    idle_entry: bool = True
    # table: a run lasts at least min_run halves
    min_run: int = 2
    # table: free resonance allowed for a spare half of each polarity after the listed previous actions
    free_after: tuple = ((LOW, FREEWHEEL), (LOW, FREEWHEEL))
    # outputs that the first half after a freewheel may charge
    after_freewheel: tuple = ("p2",)
    # table: a run that would restart on a half that can charge none of its requests, while the other
    # polarity requests nothing, is held one half longer, so the restart half is the other one
    restart_opposite: bool = True

    def __post_init__(self):
        if self.spare not in ("fill", "table", "freewheel", "free", "dwell"):
            raise ValueError(f"unknown spare rule {self.spare!r}")
        if self.min_run < 1:
            raise ValueError("a freewheel run lasts at least one half")
        if not isinstance(self.run_hold, int) or not 1 <= self.run_hold <= 8:
            raise ValueError(f"run_hold must be 1 to 8 crossings (a 3-bit counter), got {self.run_hold!r}")
        if any(name not in OUTPUTS for name in self.after_freewheel):
            raise ValueError(f"unknown output in {self.after_freewheel!r}")


class Sequencer:
    """Behavioural twin of rtl/sequencer.sv, stepped at every zero crossing."""

    def __init__(self, rules=Rules()):
        self.rules = rules
        self.reset()

    def reset(self):
        self.request = 0b1111
        self.sample_first = (0, 0)
        self.sample_second = (0, 0)
        self.action = [FREE, FREE]
        self.alternate = 0
        self.branch = [FREE, FREE]
        self.decided = [0b1111, 0b1111]
        # halves in the freewheel run that ends with the latest half decided, up to run_hold
        self.run = 0

    def crossing(self, rising, below, above):
        # a request sets two crossings after BELOW and clears one crossing after ABOVE; the fill rule reads
        # the same ABOVE sample
        below_synced = self.sample_second[0]
        above_synced = self.sample_first[1]
        self.sample_second = self.sample_first
        self.sample_first = (below, above)
        self.request = (self.request | below_synced) & ~above_synced & 0xF

        polarity = NEGATIVE if rising else POSITIVE
        previous = self.action[1 - polarity]
        last = self.action[polarity]
        action = self.decide(polarity, previous, last, self.request, above_synced)
        if polarity == POSITIVE and action in (HIGH, LOW):
            self.alternate = 1 if action == LOW else 0
        self.run = min(self.run + 1, self.rules.run_hold) if action == FREEWHEEL else 0
        self.action[polarity] = action
        self.branch[polarity] = previous
        self.decided[polarity] = self.request
        return polarity, action

    @property
    def dwells(self):
        return self.rules.spare == "dwell"

    def reachable(self, polarity, action, previous):
        if previous != FREEWHEEL or self.dwells:
            return True
        name = OUTPUTS[2 * polarity + action]
        return name in self.rules.after_freewheel

    def charge(self, polarity, previous, high, low):
        """One of the wanted outputs of the coming half: alternating on positive halves, paired with the
        preceding half on negative ones, and reachable from the preceding half; a free half if none is."""
        if high and low:
            if polarity == POSITIVE:
                choice = HIGH if self.alternate else LOW
            elif self.dwells:
                choice = LOW if previous == LOW else HIGH
            else:
                choice = HIGH if previous in (HIGH, FREE) else LOW
            if self.reachable(polarity, choice, previous):
                return choice
            other = LOW if choice == HIGH else HIGH
            if self.reachable(polarity, other, previous):
                return other
            return FREE
        choice = HIGH if high else LOW
        if self.reachable(polarity, choice, previous):
            return choice
        return FREE

    def spare(self, polarity, previous, request):
        if self.dwells:
            return DWELL if previous == HIGH or request == 0 else FREE
        if request == 0:
            return FREEWHEEL
        if self.rules.spare == "freewheel":
            return FREEWHEEL
        if self.rules.spare == "free" or previous in self.rules.free_after[polarity]:
            return FREE
        return FREEWHEEL

    def decide(self, polarity, previous, last, request, above=0):
        if self.rules.spare == "fill":
            return self.decide_fill(polarity, previous, request, above)
        high = request >> (2 * polarity) & 1
        low = request >> (2 * polarity + 1) & 1

        if previous == FREEWHEEL and not self.dwells:
            run_short = self.rules.min_run >= 2 and last != FREEWHEEL
            if request == 0 or run_short:
                return FREEWHEEL
            other = request >> (2 * (1 - polarity)) & 0b11
            chargeable = ((high and self.reachable(polarity, HIGH, previous))
                          or (low and self.reachable(polarity, LOW, previous)))
            if self.rules.restart_opposite and (high or low) and not chargeable and not other:
                return FREEWHEEL

        if high or low:
            return self.charge(polarity, previous, high, low)
        if previous == FREEWHEEL and not self.dwells:
            return FREE
        return self.spare(polarity, previous, request)

    def decide_fill(self, polarity, previous, request, above):
        # run hold: once MOX has closed, the run lasts until two outputs request or run_hold crossings have
        # passed (self.run counts the run's halves decided so far, the preceding one included)
        if previous == FREEWHEEL and self.run < self.rules.run_hold and bin(request).count("1") < 2:
            return FREEWHEEL
        high = request >> (2 * polarity) & 1
        low = request >> (2 * polarity + 1) & 1
        if high or low:
            return self.charge(polarity, previous, high, low)
        # fill: a spare half charges an output of its polarity that is not above its high tap
        fill_high = not above >> (2 * polarity) & 1
        fill_low = not above >> (2 * polarity + 1) & 1
        if fill_high or fill_low:
            return self.charge(polarity, previous, fill_high, fill_low)
        # both above: a run only while nothing requests, otherwise a free half for the next half to serve
        if request == 0 or not self.rules.idle_entry:
            return FREEWHEEL
        return FREE


@dataclass
class HalfRecord:
    start: float
    polarity: int
    action: int
    branch: int
    charge: list = field(default_factory=lambda: [0.0] * 4)
    passive: list = field(default_factory=lambda: [0.0] * 4)
    peak: float = 0.0
    conducted: bool = False
    declined: bool = False
    request: int = 0
    slope: float = 0.0
    low_margin: float = math.inf
    high_margin: float = -math.inf


@dataclass
class Result:
    tank: Tank
    time: np.ndarray
    outputs: np.ndarray
    vac: np.ndarray
    halves: list
    energy: dict
    window: tuple
    supply_good: float

    def mean_outputs(self):
        start, stop = self.window
        mask = (self.time >= start) & (self.time < stop)
        return self.outputs[mask].mean(axis=0)

    def regulation_pct(self):
        means = self.mean_outputs()
        return [100.0 * (abs(m) - abs(t)) / abs(t) for m, t in zip(means, self.tank.targets)]

    def efficiency_pct(self):
        return 100.0 * self.energy["output"] / self.energy["input"]

    def power_mw(self, key):
        start, stop = self.window
        return 1e3 * self.energy[key] / (stop - start)


def simulate(tank, rules=Rules(), duration=30e-6, settle=5e-6, outputs=None,
             supply_good=None, requests=None, record_every=8):
    """Run the tank with ideal switches for a fixed number of steps.

    outputs gives the initial output voltages (default: targets). supply_good, when set,
    keeps the sequencer in reset until VOUTP1 - VOUTN1 exceeds it, with MP2 held off and
    only the passive paths conducting. requests, when set, overrides the comparators with
    a function of (time, outputs) returning (below, above) bit words.
    """
    circuit = Circuit(tank)
    sequencer = Sequencer(rules)
    state = circuit.initial_state(tank.targets if outputs is None else outputs)
    steps = int(round(duration / circuit.dt))
    settle_steps = int(round(settle / circuit.dt))
    period_steps = tank.steps_per_period
    window_steps = (steps - settle_steps) // period_steps * period_steps
    if window_steps <= 0:
        raise ValueError("duration must exceed settle by at least one period")
    window_start = settle_steps
    window_stop = settle_steps + window_steps

    in_reset = supply_good is not None
    good_time = 0.0 if not in_reset else math.nan
    passive_mask = (1 << MP1_PASSIVE) | (1 << BODY_N1) | (1 << MN2_PASSIVE)
    if not in_reset:
        passive_mask |= 1 << MP2_PASSIVE
    rows = [circuit.current_row(i) for i in range(len(circuit.elements))]
    items = circuit.elements
    dt = circuit.dt

    configuration = 0
    dwell_end = -1.0
    zcd = 1 if state[V_AC] > 0 else 0
    armed = [0, 0]
    ox = [0, 0]
    used = [False] * 4
    half = HalfRecord(0.0, POSITIVE if zcd else NEGATIVE, FREE, FREE)
    halves = []
    energy = dict(input=0.0, output=0.0, coil=0.0, switches=0.0, passive=0.0,
                  freewheel=0.0, freewheel_coil=0.0, body_charge=0.0, tank_storage=0.0)
    stored_start = stored_stop = None
    times, samples, vacs = [], [], []
    target_high = [tank.high_tap(k) for k in range(4)]
    target_low = [tank.low_tap(k) for k in range(4)]
    sign = [1, 1, -1, -1]

    for step in range(steps):
        if step == window_start:
            stored_start = stored_energy(tank, state)
        previous_vac = state[V_AC]
        start_state = state
        state = circuit.transition(configuration) @ state
        time = (step + 1) * dt
        vac = state[V_AC]
        vout = state[V_OUT:V_OUT + 4]
        in_window = window_start <= step < window_stop

        # element currents and losses, trapezoidal over the step
        currents = {}
        switch_power = 0.0
        for index in range(len(items)):
            if configuration >> index & 1:
                element = items[index]
                current = rows[index] @ state
                start_current = rows[index] @ start_state
                currents[index] = current
                node = element.node
                drop = vac - (vout[node] if node >= 0 else 0.0)
                start_drop = start_state[V_AC] - (start_state[V_OUT + node] if node >= 0 else 0.0)
                switch_power += 0.5 * (current * vac + start_current * start_state[V_AC])
                if in_window:
                    loss = 0.5 * (current * drop + start_current * start_drop) * dt
                    if index == MOX:
                        energy["freewheel"] += loss
                    elif element.active:
                        energy["switches"] += loss
                    else:
                        energy["passive"] += loss
                    if index == BODY_N1:
                        energy["body_charge"] += -0.5 * (current + start_current) * dt
                if node >= 0:
                    charge = 0.5 * (current + start_current) * dt
                    if element.active:
                        half.charge[node] += charge
                    else:
                        half.passive[node] += charge
                    if current * element.direction > 0:
                        half.conducted = half.conducted or element.active
        if in_window:
            coil = 0.5 * tank.rx_resistance * (state[I_RX] ** 2 + start_state[I_RX] ** 2) * dt
            energy["coil"] += coil
            energy["input"] += coil + switch_power * dt
            load = sum(v * v / r for v, r in zip(vout, tank.loads))
            start_load = sum(v * v / r for v, r in zip(start_state[V_OUT:V_OUT + 4], tank.loads))
            energy["output"] += 0.5 * (load + start_load) * dt
            if configuration >> MOX & 1:
                energy["freewheel_coil"] += coil
        half.peak = max(half.peak, abs(vac))
        half.low_margin = min(half.low_margin, vac - vout[2])
        half.high_margin = max(half.high_margin, vac - vout[0])

        # turn-off at current reversal
        new_configuration = configuration
        for index, current in currents.items():
            if index == MOX:
                continue
            if current * items[index].direction <= 0:
                new_configuration &= ~(1 << index)

        # passive turn-on
        for index in (MP1_PASSIVE, MP2_PASSIVE, BODY_N1, MN2_PASSIVE):
            if passive_mask >> index & 1 and not new_configuration >> index & 1:
                if rows[index] @ state * items[index].direction > 0:
                    new_configuration |= 1 << index

        # active turn-on, once per half
        for index in (MP1, MP2, MN1, MN2):
            if not armed_for(index, armed) or used[index] or new_configuration >> index & 1:
                continue
            if rows[index] @ state * items[index].direction > 0:
                slope = abs(vac - previous_vac) / dt
                half.slope = slope
                used[index] = True
                if slope < tank.min_slope:
                    half.declined = True
                    continue
                new_configuration |= 1 << index

        # supply-good releases the reset
        if in_reset and vout[0] - vout[2] > supply_good:
            in_reset = False
            good_time = time
            passive_mask |= 1 << MP2_PASSIVE

        # zero crossing
        new_zcd = 1 if vac > 0 else 0
        if new_zcd != zcd:
            zcd = new_zcd
            halves.append(half)
            if requests is None:
                below = sum(1 << k for k in range(4) if sign[k] * vout[k] < sign[k] * target_low[k])
                above = sum(1 << k for k in range(4) if sign[k] * vout[k] > sign[k] * target_high[k])
            else:
                below, above = requests(time, vout)
            if in_reset:
                sequencer.reset()
                polarity, action = (NEGATIVE if zcd else POSITIVE), FREE
                armed = [0, 0]
                ox = [0, 0]
            else:
                polarity, action = sequencer.crossing(zcd == 1, below, above)
                armed[polarity] = action if action in (HIGH, LOW) else -1
                ox[polarity] = 1 if action == FREEWHEEL else 0
            starting = POSITIVE if zcd else NEGATIVE
            half = HalfRecord(time, starting, sequencer.action[starting] if not in_reset else FREE,
                              sequencer.branch[starting] if not in_reset else FREE,
                              request=sequencer.decided[starting] if not in_reset else 0)
            used = [False] * 4
            if sequencer.dwells and ox[starting]:
                dwell_end = time + tank.dwell

        if sequencer.dwells:
            mox = time < dwell_end - 0.5 * dt
        else:
            mox = (ox[POSITIVE] and zcd) or (ox[NEGATIVE] and not zcd)
        if mox:
            new_configuration |= 1 << MOX
        else:
            new_configuration &= ~(1 << MOX)
        configuration = new_configuration

        if step == window_stop - 1:
            stored_stop = stored_energy(tank, state)
        if step % record_every == 0:
            times.append(time)
            samples.append(vout.copy())
            vacs.append(vac)

    halves.append(half)
    if stored_start is not None and stored_stop is not None:
        energy["tank_storage"] = stored_stop["tank"] - stored_start["tank"]
        energy["input"] += energy["tank_storage"]
        energy["output"] += stored_stop["outputs"] - stored_start["outputs"]
    window = (window_start * dt, window_stop * dt)
    return Result(tank, np.array(times), np.array(samples), np.array(vacs), halves, energy,
                  window, good_time)


def armed_for(index, armed):
    if index in (MP1, MP2):
        return armed[POSITIVE] == (HIGH if index == MP1 else LOW)
    return armed[NEGATIVE] == (HIGH if index == MN1 else LOW)


def stored_energy(tank, state):
    coil = 0.5 * tank.rx_inductance * state[I_RX] ** 2 + 0.5 * tank.rx_capacitance * state[V_AC] ** 2
    outputs = 0.5 * tank.output_capacitance * float(np.sum(state[V_OUT:V_OUT + 4] ** 2))
    return dict(tank=coil, outputs=outputs)


def longest_miss(result, threshold=1e-12):
    """Longest run of halves of an output's polarity in which it requested and got no charge."""
    start, stop = result.window
    longest = [0] * 4
    for k in range(4):
        polarity = POSITIVE if k < 2 else NEGATIVE
        run = 0
        for half in result.halves:
            if half.polarity != polarity or not start <= half.start < stop:
                continue
            if abs(half.charge[k]) > threshold:
                run = 0
            elif half.request >> k & 1:
                run += 1
                longest[k] = max(longest[k], run)
            else:
                run = 0
    return longest


def figures(result):
    start, stop = result.window
    inside = [h for h in result.halves if start <= h.start < stop]
    delivered = [sum(abs(q) for q in h.charge) for h in inside if h.conducted]
    energy = result.energy
    freewheel = energy["freewheel"] + energy["freewheel_coil"]
    return dict(
        efficiency_pct=result.efficiency_pct(),
        input_mw=result.power_mw("input"),
        output_mw=result.power_mw("output"),
        regulation_pct=result.regulation_pct(),
        longest_miss=longest_miss(result),
        min_charge_nc=1e9 * min(delivered) if delivered else math.nan,
        vac_below_n1=min(h.low_margin for h in inside),
        vac_above_p1=max(h.high_margin for h in inside),
        body_nc_per_us=1e9 * energy["body_charge"] / ((stop - start) * 1e6),
        freewheel_pct=100.0 * freewheel / energy["input"],
        freewheel_entries_per_us=sum(1 for a, b in zip(inside, inside[1:])
                                     if b.action == FREEWHEEL and a.action != FREEWHEEL) / ((stop - start) * 1e6),
        declined=sum(1 for h in inside if h.declined),
        fourth_action_halves_per_us=sum(1 for h in inside if h.action == FREEWHEEL) / ((stop - start) * 1e6),
    )


def livelock_requests(tank):
    """VOUTN1 held at its high tap, VOUTP2 requesting, VOUTP1 and VSTO on their comparators."""
    def requests(time, vout):
        below, above = 0b0010, 0b0100
        if vout[0] < tank.low_tap(0):
            below |= 0b0001
        if vout[0] > tank.high_tap(0):
            above |= 0b0001
        if vout[3] > tank.low_tap(3):
            below |= 0b1000
        if vout[3] < tank.high_tap(3):
            above |= 0b1000
        return below, above
    return requests


def holds(result, window_pct=1.0):
    return all(abs(error) <= window_pct for error in result.regulation_pct())


def nominal_amplitude(rules=Rules(), low=2.0, high=2.4, iterations=5, margin=1.05, gain=0.9,
                      duration=30e-6, settle=10e-6):
    """Lowest drive amplitude at which the weak TX corner still carries margin times the loads."""
    base = Tank()
    loads = tuple(r / margin for r in base.loads)
    trace = []
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        tank = replace(base, amplitude=middle, tx_gain=gain, loads=loads)
        result = simulate(tank, rules, duration=duration, settle=settle)
        ok = holds(result)
        trace.append((middle, ok, result.regulation_pct()))
        if ok:
            high = middle
        else:
            low = middle
    return high, trace


def startup(tank, rules=Rules(), duration=60e-6, supply_good=3.0, capacitance=10e-9, loads=None):
    tank = replace(tank, output_capacitance=capacitance, loads=tank.loads if loads is None else loads)
    return simulate(tank, rules, duration=duration, settle=duration / 2, outputs=(0.0, 0.0, 0.0, 0.0),
                    supply_good=supply_good)


def cycle_means(result):
    """Output means over whole regulation cycles of VOUTP1 (low-tap crossing to low-tap crossing)."""
    start, stop = result.window
    mask = (result.time >= start) & (result.time < stop)
    time = result.time[mask]
    values = result.outputs[mask]
    low = result.tank.low_tap(0)
    falling = np.flatnonzero((values[:-1, 0] >= low) & (values[1:, 0] < low))
    if len(falling) < 2:
        return values.mean(axis=0), 0
    first, last = falling[0] + 1, falling[-1] + 1
    return values[first:last].mean(axis=0), len(falling) - 1


RULE_SETS = {
    "chosen": Rules(),
    "reentry": Rules(idle_entry=False),
    "landed": Rules(spare="table"),
    "plan": Rules(spare="table", free_after=((LOW, FREE, FREEWHEEL), (LOW, FREE, FREEWHEEL))),
    "freewheel": Rules(spare="freewheel"),
    "dwell": Rules(spare="dwell"),
    "free": Rules(spare="free"),
    "restart_same": Rules(spare="table", restart_opposite=False),
}


def report_acceptance(amplitude, names, gains=(1.0,), duration=25e-6, settle=5e-6):
    for name in names:
        rules = RULE_SETS[name]
        for gain in gains:
            tank = Tank(amplitude=amplitude, tx_gain=gain)
            for case, requests in (("steady", None), ("livelock", livelock_requests(tank))):
                result = simulate(tank, rules, duration=duration, settle=settle, requests=requests)
                values = figures(result)
                text = " ".join(f"{key}={format_value(value)}" for key, value in values.items())
                print(f"{name} gain={gain} {case} {text}", flush=True)


def half_statistics(result):
    """Peak |VAC| and delivered charge of each half, grouped by the preceding action."""
    start, stop = result.window
    inside = [h for h in result.halves if start <= h.start < stop]
    groups = {}
    for previous, half in zip(inside, inside[1:]):
        key = f"{'+-'[half.polarity]} {ACTION_NAMES[half.action]} after {ACTION_NAMES[previous.action]}"
        groups.setdefault(key, []).append((half.peak, 1e9 * sum(abs(q) for q in half.charge),
                                           1e9 * sum(abs(q) for q in half.passive)))
    table = {}
    for key in sorted(groups):
        values = np.array(groups[key])
        table[key] = dict(count=len(values), peak_min=values[:, 0].min(), peak_max=values[:, 0].max(),
                          charge_min_nc=values[:, 1].min(), charge_max_nc=values[:, 1].max(),
                          passive_max_nc=values[:, 2].max())
    return table


def format_value(value):
    if isinstance(value, (list, tuple)):
        return "[" + ",".join(format_value(item) for item in value) + "]"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.3g}"


def main(arguments=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m model.tank")
    parser.add_argument("command", choices=("nominal", "accept", "startup", "halves"))
    parser.add_argument("--amplitude", type=float, default=2.11)
    parser.add_argument("--rules", nargs="+", default=["chosen"], choices=sorted(RULE_SETS))
    parser.add_argument("--gains", nargs="+", type=float, default=[1.0])
    parser.add_argument("--unloaded", action="store_true", help="start-up into the capacitors alone")
    options = parser.parse_args(arguments)

    if options.command == "nominal":
        amplitude, trace = nominal_amplitude(RULE_SETS[options.rules[0]])
        for middle, ok, errors in trace:
            print(f"amplitude={middle:.4f} holds={ok} regulation_pct={format_value(errors)}")
        print(f"nominal_amplitude={amplitude:.4f}")
    elif options.command == "halves":
        for gain in options.gains:
            for name in options.rules:
                tank = Tank(amplitude=options.amplitude, tx_gain=gain)
                result = simulate(tank, RULE_SETS[name], duration=25e-6, settle=5e-6)
                for key, row in half_statistics(result).items():
                    print(f"{name} gain={gain} {key} " + " ".join(f"{k}={format_value(v)}" for k, v in row.items()))
    elif options.command == "accept":
        report_acceptance(options.amplitude, options.rules, options.gains)
    else:
        for gain in options.gains:
            tank = Tank(amplitude=options.amplitude, tx_gain=gain)
            loads = (1e9,) * 4 if options.unloaded else None
            result = startup(tank, RULE_SETS[options.rules[0]], loads=loads)
            means, cycles = cycle_means(result)
            errors = [100.0 * (abs(m) - abs(t)) / abs(t) for m, t in zip(means, tank.targets)]
            print(f"gain={gain} supply_good_us={result.supply_good * 1e6:.2f} cycles={cycles} "
                  f"mean_error_pct={format_value(errors)} "
                  f"outputs_ok={sum(abs(e) <= 3.0 for e in errors)}")


if __name__ == "__main__":
    main()
