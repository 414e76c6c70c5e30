import argparse
import csv
import math
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp

from model.doubler import Doubler
from model.mems import Drive, Resonator, check_positive


# HARVEST SWITCH
SWITCH_GATE_DRIVE = 3.0  # V, VSG of the on-resistance figure
SWITCH_SMALL_DRAIN = 0.1  # V, VSD of the on-resistance figure


@dataclass(frozen=True)
class HarvestSwitch:
    """Long-L hv PMOS with its gate at VSS, I = beta (Vov VSD - VSD^2 / 2) and Vov = VSG - Vth."""
    resistance: float = 3.17e6  # Ohm at VSG 3 V and VSD 0.1 V
    threshold: float = 1.2  # V

    def __post_init__(self):
        check_positive(self, ("resistance", "threshold"))
        if self.threshold >= SWITCH_GATE_DRIVE - SWITCH_SMALL_DRAIN / 2:
            raise ValueError("HarvestSwitch.threshold leaves no gate drive at 3 V")

    @property
    def gain(self):
        return 1.0 / (self.resistance * (SWITCH_GATE_DRIVE - self.threshold - SWITCH_SMALL_DRAIN / 2))

    def current(self, vmems, vstore):
        """From VMEMS into VSTORE, either way, saturating at VSD = Vov."""
        high, low = max(vmems, vstore), min(vmems, vstore)
        overdrive = high - self.threshold
        if overdrive <= 0:
            return 0.0
        drain = min(high - low, overdrive)
        current = self.gain * (overdrive * drain - drain ** 2 / 2)
        return current if vmems >= vstore else -current

    def discharge(self, reservoir=1e-9, storage=33e-9, start=3.0, store=2.0, first=0.1e-3, last=1.1e-3):
        """VMEMS drop in V/s between `first` and `last` after closing, as the switch bench measures it."""
        def equations(time, voltages):
            current = self.current(*voltages)
            return (-current / reservoir, current / storage)
        solution = solve_ivp(equations, (0.0, last), (start, store), t_eval=(first, last), rtol=1e-9, atol=1e-12)
        return (solution.y[0][0] - solution.y[0][1]) / (last - first)

    @classmethod
    def from_bench(cls, resistance, discharge):
        """The threshold that gives the bench's discharge rate (V/s) for its on resistance."""
        if not (math.isfinite(resistance) and resistance > 0 and math.isfinite(discharge) and discharge > 0):
            raise ValueError("the switch needs a positive on resistance and discharge rate")
        ohmic = cls(resistance, threshold=1e-6).discharge()
        if discharge >= ohmic:
            raise ValueError(f"a discharge of {discharge:g} V/s needs less than {resistance:g} Ohm")
        low, high = 1e-6, SWITCH_GATE_DRIVE - SWITCH_SMALL_DRAIN
        for _ in range(50):
            middle = (low + high) / 2
            if cls(resistance, middle).discharge() > discharge:
                low = middle
            else:
                high = middle
        return cls(resistance, (low + high) / 2)


STEP_OVERDRIVE = 10e-3  # V, the delay row's step


@dataclass(frozen=True)
class Controller:
    divider_ratio: float = 3.75  # D
    reference: float = 0.8  # V, VREF
    hysteresis: float = 26.5e-3  # V at the comparator input
    delay: float = 145e-6  # s, either decision to the harvest switch
    switch: HarvestSwitch = field(default_factory=lambda: HarvestSwitch.from_bench(3.17e6, 196.0))
    draw: float = 6.88e-9  # W, quiescent
    edge_charge: float = 1.38e-12  # C from VMEMS at each HGATE edge
    refresh_period: float = 0.1  # s
    refresh_blank: float = 2 / 32768  # s, CLEAR and RELEASE

    def __post_init__(self):
        check_positive(self, ("divider_ratio", "reference", "hysteresis", "delay", "refresh_period",
                              "refresh_blank"))
        if not isinstance(self.switch, HarvestSwitch):
            raise ValueError("Controller.switch must be a HarvestSwitch")
        for name in ("draw", "edge_charge"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ValueError(f"Controller.{name} must be zero or positive, not {value!r}")
        if self.hysteresis >= self.reference:
            raise ValueError("Controller.hysteresis must be smaller than the reference")
        if self.refresh_blank >= self.refresh_period:
            raise ValueError("Controller.refresh_blank must be shorter than the refresh period")

    @classmethod
    def from_fit(cls, parameters, code):
        """Thresholds and delay from the comparator's fitted block runs, the rest at their typical figures."""
        rise = parameters.rise_delay.step(STEP_OVERDRIVE) + parameters.shifter_rise
        fall = parameters.fall_delay.step(STEP_OVERDRIVE) + parameters.shifter_fall
        return cls(divider_ratio=parameters.trim.at(code).ratio, reference=parameters.rising,
                   hysteresis=parameters.hysteresis, delay=(rise + fall) / 2)

    @property
    def rising_threshold(self):
        return self.divider_ratio * self.reference

    @property
    def falling_threshold(self):
        return self.divider_ratio * (self.reference - self.hysteresis)


@dataclass(frozen=True)
class Storage:
    capacitance: float = 33e-9  # F
    load: float = 100e6  # Ohm
    start: float = 2.0  # V
    held: bool = False  # the load holds VSTORE at its start

    def __post_init__(self):
        check_positive(self, ("capacitance", "load"))
        if not math.isfinite(self.start):
            raise ValueError("Storage.start must be finite")


@dataclass(frozen=True)
class Start:
    vmems: float = 2.9  # V
    p2: float = 2.9  # V
    p1: float = 0.0  # V
    position: float = -44e-6  # m, 1 um short of the stop
    velocity: float = 0.0  # m/s

    def __post_init__(self):
        for name in ("vmems", "p2", "p1", "position", "velocity"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"Start.{name} must be finite")


@dataclass(frozen=True)
class Harvester:
    resonator: Resonator = field(default_factory=Resonator)
    drive: Drive = field(default_factory=Drive)
    doubler: Doubler = field(default_factory=Doubler)
    controller: Controller = field(default_factory=Controller)
    storage: Storage = field(default_factory=Storage)
    start: Start = field(default_factory=Start)


class ModelFailure(RuntimeError):
    pass


# STATE
# position, velocity, then the charges held by VMEMS, P1, P2 and VSTORE (each node's own plates), then
# the charge and the energy that the harvest switch has moved into VSTORE.
POSITION, VELOCITY, Q_VMEMS, Q_P1, Q_P2, Q_STORE, CHARGE, ENERGY = range(8)


def node_voltages(harvester, state):
    """The three doubler nodes from their charges, a tridiagonal capacitance matrix solved in place."""
    doubler = harvester.doubler
    mems = harvester.resonator.capacitance(state[POSITION])
    transfer = doubler.transfer
    vmems_diagonal = doubler.reservoir + mems
    p1_diagonal = doubler.p1_pin + mems + transfer - mems ** 2 / vmems_diagonal
    p1_charge = state[Q_P1] + mems * state[Q_VMEMS] / vmems_diagonal
    p2_diagonal = doubler.p2_pin + transfer - transfer ** 2 / p1_diagonal
    p2 = (state[Q_P2] + transfer * p1_charge / p1_diagonal) / p2_diagonal
    p1 = (p1_charge + transfer * p2) / p1_diagonal
    vmems = (state[Q_VMEMS] + mems * p1) / vmems_diagonal
    vstore = state[Q_STORE] / harvester.storage.capacitance
    return vmems, p1, p2, vstore


def initial_state(harvester):
    start, doubler = harvester.start, harvester.doubler
    mems = harvester.resonator.capacitance(start.position)
    state = np.zeros(8)
    state[POSITION] = start.position
    state[VELOCITY] = start.velocity
    state[Q_VMEMS] = doubler.reservoir * start.vmems + mems * (start.vmems - start.p1)
    state[Q_P1] = doubler.p1_pin * start.p1 + mems * (start.p1 - start.vmems) + doubler.transfer * (start.p1 - start.p2)
    state[Q_P2] = doubler.p2_pin * start.p2 + doubler.transfer * (start.p2 - start.p1)
    state[Q_STORE] = harvester.storage.capacitance * harvester.storage.start
    return state


def derivatives(harvester, closed):
    resonator, drive, diode = harvester.resonator, harvester.drive, harvester.doubler.diode
    switch_current = harvester.controller.switch.current
    load = 1.0 / harvester.storage.load
    held = harvester.storage.held

    def equations(time, state):
        vmems, p1, p2, vstore = node_voltages(harvester, state)
        into_p2 = diode.current(-p2)  # D1
        out_of_p1 = diode.current(p1)  # D2
        into_vmems = diode.current(p2 - vmems)  # D3
        switch = switch_current(vmems, vstore) if closed else 0.0
        return (
            state[VELOCITY],
            resonator.acceleration(time, state[POSITION], state[VELOCITY], vmems - p1, drive),
            into_vmems - switch,
            -out_of_p1,
            into_p2 - into_vmems,
            0.0 if held else switch - load * vstore,
            switch,
            switch * vstore,
        )

    return equations


# RECORD
@dataclass
class Record:
    seconds: float
    settle: float
    cycles: int = 0
    closings: list = field(default_factory=list)
    openings: list = field(default_factory=list)
    vmems_peak: float = -math.inf
    vmems_low: float = math.inf
    p1_range: tuple = (math.inf, -math.inf)
    p2_range: tuple = (math.inf, -math.inf)
    stroke: float = 0.0
    vstore_start: float = math.nan
    vstore_end: float = math.nan
    charge: float = 0.0  # C into VSTORE after the settling time
    energy: float = 0.0  # J into VSTORE after the settling time
    draw: float = 0.0  # W
    trace: list = field(default_factory=list)

    @property
    def delivered_power(self):
        return self.energy / (self.seconds - self.settle)

    @property
    def net_power(self):
        return self.delivered_power - self.draw

    @property
    def vstore_gain(self):
        return self.vstore_end - self.vstore_start


def run_record(harvester, seconds, settle=0.0, max_step=None, trace=False):
    """Harvest record of `seconds`, the power averaged from `settle` to the end."""
    if not (math.isfinite(seconds) and seconds > 0):
        raise ValueError(f"the record needs a positive length, not {seconds!r}")
    if not (math.isfinite(settle) and 0 <= settle < seconds):
        raise ValueError(f"the settling time must lie inside the record, not {settle!r}")
    controller = harvester.controller
    if max_step is None:
        max_step = 0.05 / harvester.drive.frequency

    record = Record(seconds=seconds, settle=settle, draw=controller.draw)
    state = initial_state(harvester)
    record.vstore_start = node_voltages(harvester, state)[3]
    time = 0.0
    closed = False
    decision = False
    pending = math.inf
    refreshes = 1
    blank_end = math.inf
    charge_at_settle = energy_at_settle = 0.0 if settle == 0 else None

    def reached(mark):
        return time >= mark - TIME_RESOLUTION

    def follow(new_decision):
        nonlocal decision, pending
        decision = new_decision
        pending = time + controller.delay

    def move_switch(close):
        nonlocal closed
        if close == closed:
            return
        closed = close
        state[Q_VMEMS] -= controller.edge_charge
        (record.closings if close else record.openings).append(time)
        if close:
            record.cycles += 1

    def crossing(t, y):
        vmems = node_voltages(harvester, y)[0]
        return vmems - (controller.falling_threshold if decision else controller.rising_threshold)

    if node_voltages(harvester, state)[0] > controller.rising_threshold:
        follow(True)

    while not reached(seconds):
        refresh = refreshes * controller.refresh_period
        marks = [seconds, pending, refresh, blank_end]
        if charge_at_settle is None:
            marks.append(settle)
        stop = min(mark for mark in marks if not reached(mark))
        blanked = blank_end < math.inf
        crossing.terminal = True
        crossing.direction = -1 if decision else 1

        solution = solve_ivp(derivatives(harvester, closed), (time, stop), state, method="LSODA",
                             events=None if blanked else crossing, max_step=max_step, rtol=1e-6, atol=ATOL)
        if solution.status < 0:
            raise ModelFailure(f"integration stopped at {time:.6f} s: {solution.message}")
        observe(harvester, record, solution.y, solution.t, trace)
        state = solution.y[:, -1].copy()
        time = solution.t[-1]

        if solution.status == 1:
            follow(not decision)
            continue
        if charge_at_settle is None and reached(settle):
            charge_at_settle, energy_at_settle = state[CHARGE], state[ENERGY]
        if reached(pending):
            pending = math.inf
            move_switch(decision)
        if reached(refresh):
            # CLEAR grounds VDIV, so the decision falls and the switch opens for the blank.
            refreshes += 1
            blank_end = time + controller.refresh_blank
            decision = False
            pending = math.inf
            move_switch(False)
        elif reached(blank_end):
            blank_end = math.inf
            if node_voltages(harvester, state)[0] > controller.rising_threshold:
                follow(True)

    record.vstore_end = node_voltages(harvester, state)[3]
    record.charge = state[CHARGE] - charge_at_settle
    record.energy = state[ENERGY] - energy_at_settle
    return record


TIME_RESOLUTION = 1e-9  # s, marks closer than this count as reached

# Absolute tolerances: position, velocity, the four charges, then the harvested charge and energy.
ATOL = np.array([1e-10, 1e-7, 1e-16, 1e-16, 1e-16, 1e-16, 1e-16, 1e-16])


def observe(harvester, record, states, times, trace):
    if not np.all(np.isfinite(states)):
        raise ModelFailure("the record holds a value that is not finite")
    vmems, p1, p2, vstore = np.array([node_voltages(harvester, state) for state in states.T]).T
    record.vmems_peak = max(record.vmems_peak, float(vmems.max()))
    record.vmems_low = min(record.vmems_low, float(vmems.min()))
    record.p1_range = (min(record.p1_range[0], float(p1.min())), max(record.p1_range[1], float(p1.max())))
    record.p2_range = (min(record.p2_range[0], float(p2.min())), max(record.p2_range[1], float(p2.max())))
    record.stroke = max(record.stroke, float(np.abs(states[POSITION]).max()))
    if trace:
        record.trace.append(np.vstack([times, vmems, p1, p2, vstore, states[POSITION]]))


# CONDITIONS
def harvester_at(divider_ratio=3.75, acceleration=0.35, frequency=56.0, held=False):
    """The harvest bench's harvester and storage, with its resonance and drive at `frequency`.

    VMEMS and P2 start 0.1 V below the set point, as they do in the bench at D = 3.75.
    """
    controller = Controller(divider_ratio=divider_ratio)
    precharge = controller.rising_threshold - 0.1
    return Harvester(resonator=Resonator(resonance=frequency), drive=Drive(acceleration, frequency),
                     controller=controller, storage=Storage(held=held), start=Start(vmems=precharge, p2=precharge))


def figures(record):
    return {
        "cycles": record.cycles,
        "net_power_nw": float(1e9 * record.net_power),
        "delivered_power_nw": float(1e9 * record.delivered_power),
        "harvested_charge_nc": float(1e9 * record.charge),
        "vstore_gain_mv": float(1e3 * record.vstore_gain),
        "vmems_peak_v": record.vmems_peak,
        "vmems_low_v": record.vmems_low,
    }


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


# BENCH COMPARISON
BENCH_PERIODS = 20


def compare_bench(transistor_cycles, transistor_gain_mv, cycle_bound, gain_bound):
    """The harvest bench's 20 periods at 56 Hz against the transistors' cycle count and VSTORE gain."""
    for name, value in (("transistor cycles", transistor_cycles), ("transistor VSTORE gain", transistor_gain_mv),
                        ("cycle bound", cycle_bound), ("gain bound", gain_bound)):
        if value is None or not math.isfinite(value):
            raise ValueError(f"the comparison needs the {name}")
    if transistor_cycles <= 0 or transistor_gain_mv == 0 or cycle_bound <= 0 or gain_bound <= 0:
        raise ValueError("the transistor figures and the bounds must be nonzero")
    harvester = Harvester()
    record = run_record(harvester, BENCH_PERIODS / harvester.drive.frequency)
    model = figures(record)
    cycle_error = model["cycles"] / transistor_cycles - 1
    gain_error = model["vstore_gain_mv"] / transistor_gain_mv - 1
    return model, {
        "cycles_error_pct": 100 * cycle_error,
        "vstore_gain_error_pct": 100 * gain_error,
        "within_bound": int(abs(cycle_error) <= cycle_bound and abs(gain_error) <= gain_bound),
    }


# SWEEP
SWEEP_RATIOS = (3.0, 3.15, 3.3, 3.45, 3.6, 3.75)
SWEEP_ACCELERATIONS = (0.3, 0.35)
SWEEP_FREQUENCIES = (52.0, 56.0, 60.5)
SWEEP_COLUMNS = ("frequency_hz", "acceleration", "divider_ratio", "rising_v", "falling_v", "cycles",
                 "net_power_nw", "delivered_power_nw", "vmems_peak_v", "vmems_low_v", "status")


def sweep_row(frequency, acceleration, divider_ratio, seconds, settle):
    harvester = harvester_at(divider_ratio, acceleration, frequency, held=True)
    controller = harvester.controller
    row = {"frequency_hz": frequency, "acceleration": acceleration, "divider_ratio": divider_ratio,
           "rising_v": controller.rising_threshold, "falling_v": controller.falling_threshold}
    try:
        record = run_record(harvester, seconds, settle)
    except ModelFailure as failure:
        return {**row, "status": f"failed: {failure}"}
    values = figures(record)
    return {**row, **{name: values[name] for name in SWEEP_COLUMNS if name in values}, "status": "ok"}


def write_sweep(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=SWEEP_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow(row)


def read_sweep(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != SWEEP_COLUMNS:
            raise ValueError(f"{path}: not a sweep table (columns {reader.fieldnames})")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path}: the sweep table has no rows")
    for row in rows:
        for name in ("frequency_hz", "acceleration", "divider_ratio"):
            row[name] = float(row[name])
        if row["status"] == "ok":
            row["net_power_nw"] = float(row["net_power_nw"])
            row["cycles"] = int(row["cycles"])
        elif not row["status"].startswith("failed"):
            raise ValueError(f"{path}: unknown status {row['status']!r}")
    return rows


# COMMAND LINE
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.harvest")
    commands = parser.add_subparsers(dest="command", required=True)

    record = commands.add_parser("record", help="one harvest record with the bench's storage and load")
    record.add_argument("--seconds", type=float, default=1.0)
    record.add_argument("--divider-ratio", type=float, default=3.75)
    record.add_argument("--acceleration", type=float, default=0.35)
    record.add_argument("--frequency", type=float, default=56.0)

    bench = commands.add_parser("bench", help="the harvest bench's record against the transistors")
    bench.add_argument("--transistor-cycles", type=float, required=True)
    bench.add_argument("--transistor-gain-mv", type=float, required=True)
    bench.add_argument("--cycle-bound", type=float, required=True, help="relative, 0.1 for 10 percent")
    bench.add_argument("--gain-bound", type=float, required=True, help="relative")

    sweep = commands.add_parser("sweep", help="net power against D, VSTORE held at 2.0 V")
    sweep.add_argument("--output", required=True)
    sweep.add_argument("--seconds", type=float, default=10.0)
    sweep.add_argument("--settle", type=float, default=1.0)
    sweep.add_argument("--frequency", type=float, action="append", help="default 52, 56 and 60.5 Hz")
    options = parser.parse_args(arguments)

    if options.command == "record":
        harvester = harvester_at(options.divider_ratio, options.acceleration, options.frequency)
        print_figures(figures(run_record(harvester, options.seconds)))
        return 0

    if options.command == "bench":
        model, comparison = compare_bench(options.transistor_cycles, options.transistor_gain_mv,
                                          options.cycle_bound, options.gain_bound)
        print_figures(model)
        print(f"transistor cycles = {options.transistor_cycles:g}, VSTORE gain = {options.transistor_gain_mv:g} mV")
        print(f"bound: cycles within {100 * options.cycle_bound:g} percent, "
              f"VSTORE gain within {100 * options.gain_bound:g} percent")
        print_figures(comparison)
        return 0 if comparison["within_bound"] else 1

    rows = []
    for frequency in options.frequency or SWEEP_FREQUENCIES:
        for acceleration in SWEEP_ACCELERATIONS:
            for divider_ratio in SWEEP_RATIOS:
                row = sweep_row(frequency, acceleration, divider_ratio, options.seconds, options.settle)
                print(", ".join(f"{name} {row.get(name, '')}" for name in SWEEP_COLUMNS), flush=True)
                rows.append(row)
    write_sweep(options.output, rows)
    return 0 if all(row["status"] == "ok" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
