"""Cycle-by-cycle model of the ostium loop, with its parameters measured by the block benches."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from ostium import noise, reconstruct

ROOT = Path(__file__).resolve().parent.parent
CLOCK_PERIOD = 4e-6
CONVERSION = 2048
LIMIT = 4095
SENSOR = 5e-9
IREF = reconstruct.IREF
VINT = 1.5

# SWEEPS
INL_INPUTS = numpy.linspace(-100e-9, 100e-9, 101)
INL_CONVERSIONS = 16
SPREAD_INPUTS = numpy.linspace(-80e-9, 80e-9, 5)
SPREAD_CONVERSIONS = 4
OVER_RANGE_INPUTS = (-200e-9, -150e-9, -130e-9, 130e-9, 150e-9, 200e-9)

PULSE_CYCLES = (1, 2, 5, 8)  # pulse lengths of the pulse bench
EVEN_STEP = 2.5e-3  # SUM either side of balance in the passives bench (V)

# BLOCK BENCHES
# Each deck runs as signoff would run it. Its block includes give way to the netlist and the header
# brings the models and the corner. The corner's parameters are repeated at the end, because ngspice
# keeps the last definition and the deck's own defaults would win otherwise.
BENCHES = {
    "iref": ("benches/iref.sp", ("iplus_na", "iminus_na")),
    "trip": ("benches/trip.sp", ("delta_mv", "offset_mv")),
    "ota": ("benches/ota.sp", ("offset_mv", "gain_db", "gm_us")),
    "passives": ("benches/model/passives.sp", ("r_iso_kohm", "c_out_pf", "ota_even_na", "out_low_v", "out_high_v",
                                               "ramp_delay_fall_ns", "ramp_delay_rise_ns", "steer_delay_fall_ns",
                                               "steer_delay_rise_ns")),
    "capacitances": ("benches/model/capacitances.sp", ("c_int_pf", "c_sum_pf")),
    "noise": ("benches/noise.sp", ()),
    "pulse": ("benches/pulse.sp", tuple(f"charge_err_fc_{kind}_{cycles}" for kind in ("sink", "source")
                                        for cycles in PULSE_CYCLES)),
}
KIT_CELLS = ("sg13g2_stdcell.spice",)
FAILURE = re.compile(r"Timestep too small|simulation\(s\) aborted|^Error|^ERROR|Fatal", re.M)
MISSING_NODE = re.compile(r"(IC|NODESET) on non-existent node", re.I)  # ngspice runs on with that node unset
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.I)


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Parameters:
    i_plus: float  # source into SUM while D is low (A)
    i_minus: float  # sink out of SUM while D is high (A)
    delta: float  # hysteresis, half the distance of the trip points (V)
    offset: float  # comparator offset in VINT - OUT (V)
    gain: float  # OTA DC gain (V/V)
    gm: float  # OTA transconductance (S)
    r_iso: float
    c_int: float
    c_sum: float  # SUM to every node but OUT
    c_out: float  # OUT to every node but SUM
    ota_offset: float  # SUM - VINT at balance (V)
    ota_even: float  # OTA output current's even part with SUM EVEN_STEP either side of balance (A)
    noise_density: float  # input current, one-sided (A/sqrt(Hz))
    delay: float  # comparator input to CMP on OUT's ramp, so the decision is taken this long before the CLK edge (s)
    sink_charge: tuple = (0.0,) * len(PULSE_CYCLES)  # net charge error of a high pulse of PULSE_CYCLES (C)
    source_charge: tuple = (0.0,) * len(PULSE_CYCLES)  # the same for a low pulse (C)
    c_sensor: float = SENSOR
    steer_delay: float = 0.0  # rising CLK edge to the steered current's change (s)
    out_low: float = -math.inf  # lowest OUT with SUM overdriven (V)
    out_high: float = math.inf  # highest OUT (V)
    vint: float = VINT  # electrode potential of the swing limits (V)

    @classmethod
    def ideal(cls):
        return cls(i_plus=IREF, i_minus=IREF, delta=0.1, offset=0.0, gain=1e9, gm=1.0, r_iso=100e3,
                   c_int=2.5e-12, c_sum=2e-12, c_out=0.0, ota_offset=0.0, ota_even=0.0, noise_density=0.0, delay=0.0)


@dataclass
class State:
    u: object  # OUT - VINT (V)
    electrode: object  # WE - VINT (V)
    d: object  # previous decision, 0 or 1
    held: object = PULSE_CYCLES[-1]  # cycles that d has held


# LOOP EQUATIONS
# Nodes WE, SUM and OUT, all against VINT:
#   c_sensor e' = iin - (e - s)/r_iso
#   c_sum s' + c_int (s' - u') = (e - s)/r_iso + i_switch
#   c_int (u' - s') + c_out u' = -gm (s - working_offset) - gm u / gain
# The OTA charges OUT's own load as well as Cint, so SUM moves further at each step of the steered
# current and more of the step goes through R_ISO. The equations are linear
# with constant inputs over each part of a cycle, so every part is one exact step
# x -> step x + drive w, with w = (iin, i_switch, 1). A charge q into SUM at an edge of D moves the
# state at once by q times mass^-1 (0, 1, 0).
#
# OUT AT A SWING LIMIT
# Beyond the references' current OUT runs into a limit of its swing, where the OTA's output no
# longer moves it. The third equation then becomes
#   u' = 0
# and SUM runs away from VINT until R_ISO carries the steered current, after which the electrode
# drifts at (iin + i_switch)/c_sensor. OUT stays at the limit while the current that the OTA and
# Cint would put into OUT's capacitors,
#   push = -gm (s - working_offset) - gm u / gain + c_int s'
# points beyond it, and the free equations take over once it turns.

BISECTIONS = 32  # halvings of a part to find the instant OUT reaches or leaves a limit


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = numpy.abs(matrix).sum(axis=0).max()
    squarings = max(0, math.ceil(math.log2(norm / 0.5))) if norm > 0.5 else 0
    scaled = matrix / 2.0 ** squarings
    result = term = numpy.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def mass(parameters, held=False):
    p = parameters
    if held:
        return numpy.diag([p.c_sensor, p.c_sum + p.c_int, 1.0])
    return numpy.array([[p.c_sensor, 0, 0], [0, p.c_sum + p.c_int, -p.c_int], [0, -p.c_int, p.c_int + p.c_out]])


def working_offset(parameters):
    """OTA offset in the loop. SUM sits one step of the steered current either side of balance nearly
    all the time, where the even part of the OTA's transfer adds the same current in both states."""
    p = parameters
    swing = (p.i_plus + p.i_minus) / 2 / (p.gm + 1 / p.r_iso)
    return p.ota_offset + p.ota_even * (swing / EVEN_STEP) ** 2 / p.gm


def system(parameters, held=False):
    p = parameters
    conductance = numpy.array([[-1 / p.r_iso, 1 / p.r_iso, 0], [1 / p.r_iso, -1 / p.r_iso, 0],
                               [0, -p.gm, -p.gm / p.gain]])
    sources = numpy.array([[1.0, 0, 0], [0, 1.0, 0], [0, 0, p.gm * working_offset(p)]])
    if held:
        conductance[2], sources[2] = 0.0, 0.0
    return numpy.linalg.solve(mass(p, held), conductance), numpy.linalg.solve(mass(p, held), sources)


def step(parameters, seconds, held=False):
    """State and drive matrices over `seconds` at constant inputs."""
    dynamics, drive = system(parameters, held)
    augmented = numpy.zeros((6, 6))
    augmented[:3, :3], augmented[:3, 3:] = dynamics, drive
    exponential = expm(augmented * seconds)
    return exponential[:3, :3], exponential[:3, 3:]


def limits(parameters):
    """OUT's swing limits against VINT."""
    return parameters.out_low - parameters.vint, parameters.out_high - parameters.vint


class Loop:
    """The parts of a cycle for states x (3, inputs), each input with OUT free (side 0) or held at
    its low (-1) or high (+1) limit."""

    def __init__(self, parameters):
        p = self.parameters = parameters
        self.low, self.high = limits(p)
        self.steps = {}
        dynamics, drive = system(p, held=True)
        self.summing_rate = dynamics[1], drive[1]
        self.kicks = numpy.linalg.solve(mass(p), [0.0, 1.0, 0.0]), numpy.linalg.solve(mass(p, True), [0.0, 1.0, 0.0])

    def step(self, seconds, held):
        if (seconds, held) not in self.steps:
            self.steps[seconds, held] = step(self.parameters, seconds, held)
        return self.steps[seconds, held]

    def push(self, x, w):
        p = self.parameters
        rate = self.summing_rate[0] @ x + self.summing_rate[1] @ w
        return -p.gm * (x[1] - working_offset(p)) - p.gm * x[2] / p.gain + p.c_int * rate

    def kick(self, x, side, charge):
        """A charge into SUM at an edge of D."""
        return x + numpy.where(side != 0, numpy.outer(self.kicks[1], charge), numpy.outer(self.kicks[0], charge))

    def advance(self, x, side, seconds, w):
        """States and sides after `seconds` at the constant drives w (3, inputs)."""
        state, drive = self.step(seconds, False)
        after = state @ x + drive @ w
        changed = (after[2] < self.low) | (after[2] > self.high)
        held = side != 0
        if held.any():
            state, drive = self.step(seconds, True)
            after[:, held] = state @ x[:, held] + drive @ w[:, held]
            changed = numpy.where(held, side * self.push(after, w) <= 0, changed)
        if changed.any():
            side = side.copy()
            for index in numpy.nonzero(changed)[0]:
                after[:, index], side[index] = self.switch(x[:, index], side[index], seconds, w[:, index])
        return after, side

    def switch(self, x, side, seconds, w):
        """One input over a part in which OUT reaches a limit or leaves it. The instant comes from
        bisection on the exact solution, and the rest of the part runs in the other mode. A second
        change within the same part is not looked for."""
        def moved(state, seconds, held):
            matrices = step(self.parameters, seconds, held)
            return matrices[0] @ state + matrices[1] @ w

        def changed(seconds):
            if side:
                return side * self.push(moved(x, seconds, True), w) <= 0
            u = moved(x, seconds, False)[2]
            return u < self.low or u > self.high

        early, late = 0.0, seconds
        for _ in range(BISECTIONS):
            middle = (early + late) / 2
            early, late = (early, middle) if changed(middle) else (middle, late)
        there = moved(x, late, side != 0)
        if side:
            return moved(there, seconds - late, False), 0
        side = -1 if there[2] < self.low else 1
        there[2] = self.low if side < 0 else self.high
        return moved(there, seconds - late, True), side


def steered(d, parameters):
    """Current into SUM from the reference sources for decision d."""
    return numpy.where(d, -parameters.i_minus, parameters.i_plus)


# PULSE CHARGE
# The pulse bench gives the net charge of a whole pulse, both edges of D together, in a long
# background. In the loop every run of D is a pulse, so every edge closes one. Each edge therefore
# carries its run's pulse charge less half the charge of a long pulse of the same level, which the
# pulse's other edge carries. A long pulse in a long background gets the mean of the bench's long
# sink and source pulses back, and a short one its own charge less half their difference.
def edge_charge(parameters, high, held):
    """Charge into SUM, beyond Iref times the pulse, at the edge that ends `held` cycles of D at `high`."""
    p = parameters
    sink = numpy.interp(held, PULSE_CYCLES, p.sink_charge) - p.sink_charge[-1] / 2
    source = numpy.interp(held, PULSE_CYCLES, p.source_charge) - p.source_charge[-1] / 2
    return numpy.where(high, sink, source)


def decide(u, previous, parameters):
    """Comparator with hysteresis. D rises once VINT - OUT passes offset + delta and falls once it
    drops below offset - delta."""
    return (-u + numpy.where(previous, parameters.delta, -parameters.delta) - parameters.offset) > 0


def summing_node(parameters, u, electrode, d):
    """SUM - VINT settled after the OTA's fast response, for the given integrator and electrode."""
    p = parameters
    return (electrode / p.r_iso + steered(d, p) + p.gm * working_offset(p) - p.gm * u / p.gain) / (p.gm + 1 / p.r_iso)


def settled(parameters, iin):
    """Start with the electrode charged to carry iin and the integrator at VINT."""
    return State(u=0.0, electrode=working_offset(parameters) + numpy.asarray(iin) * parameters.r_iso, d=1)


@dataclass
class Record:
    bits: numpy.ndarray  # D, (inputs, cycles)
    last: numpy.ndarray  # WE, SUM and OUT against VINT at the end, (3, inputs)
    states: numpy.ndarray = None  # the same after each part of every cycle, (cycles, 2, 3, inputs), when kept
    sides: numpy.ndarray = None  # OUT's side of its limits with each of those states, (cycles, 2, inputs)


def run(parameters, currents, state=None, seed=0, keep=False):
    """The loop over as many cycles as `currents` (inputs, cycles) has columns, each the input
    current of one cycle."""
    p = parameters
    currents = numpy.asarray(currents, dtype=float)
    inputs, cycles = currents.shape
    state = state or settled(p, currents[:, 0])
    loop = Loop(p)
    early = p.delay + p.steer_delay
    late = CLOCK_PERIOD - early
    d = numpy.broadcast_to(numpy.asarray(state.d, dtype=bool), (inputs,)).copy()
    held = numpy.broadcast_to(numpy.asarray(state.held, dtype=float), (inputs,)).copy()
    u = numpy.broadcast_to(numpy.asarray(state.u, dtype=float), (inputs,))
    side = numpy.where(u <= loop.low, -1, numpy.where(u >= loop.high, 1, 0))
    u = numpy.clip(u, loop.low, loop.high)
    electrode = numpy.broadcast_to(numpy.asarray(state.electrode, dtype=float), (inputs,))
    x = numpy.vstack([electrode, summing_node(p, u, electrode, d), u])
    generator = numpy.random.default_rng(seed)
    sigma = p.noise_density / math.sqrt(2 * CLOCK_PERIOD)
    ones = numpy.ones(inputs)
    bits = numpy.empty((inputs, cycles), dtype=numpy.int8)
    states = numpy.empty((cycles, 2, 3, inputs)) if keep else None
    sides = numpy.empty((cycles, 2, inputs), dtype=numpy.int8) if keep else None
    for cycle in range(cycles):
        current = currents[:, cycle] + sigma * generator.standard_normal(inputs) if sigma else currents[:, cycle]

        # DECISION, THEN THE CURRENT SWITCHES AFTER BOTH DELAYS
        # The pulse's charge goes in at the edge that closes it, as the current switches, because
        # the bench finds it to depend on the pulse's length and that is known only at this edge.
        new = decide(x[2], d, p)
        x, side = loop.advance(x, side, early, numpy.vstack([current, steered(d, p), ones]))
        if keep:
            states[cycle, 0], sides[cycle, 0] = x, side
        edge = new != d
        if edge.any():
            x = loop.kick(x, side, numpy.where(edge, edge_charge(p, d, held), 0.0))
        held = numpy.where(edge, 1.0, held + 1)
        x, side = loop.advance(x, side, late, numpy.vstack([current, steered(new, p), ones]))
        if keep:
            states[cycle, 1], sides[cycle, 1] = x, side
        bits[:, cycle] = new
        d = new
    return Record(bits, x, states, sides)


def trajectory(parameters, iin, cycles, state=None, seed=0):
    """Decisions (inputs, cycles) and the last state (WE, SUM, OUT against VINT, each per input) for
    a constant current per input."""
    iin = numpy.atleast_1d(numpy.asarray(iin, dtype=float))
    record = run(parameters, numpy.repeat(iin[:, None], cycles, axis=1), state or settled(parameters, iin), seed)
    return record.bits, record.last


def decisions(parameters, iin, cycles, state=None, seed=0):
    """D in each cycle, 0 or 1, for a constant input current (one row per input for an array)."""
    bits, _ = trajectory(parameters, iin, cycles, state, seed)
    return bits[0] if numpy.ndim(iin) == 0 else bits


# CONVERSIONS
def rebuilt(parameters, iin, conversions, seed=0):
    """Mean current of the first `conversions` windows that the counter reports, for each input."""
    iin = numpy.atleast_1d(numpy.asarray(iin, dtype=float))
    cycles = conversions * (CONVERSION + 64) + 64  # room for each window to wait for its closing edge
    means = []
    for applied, bits in zip(iin, decisions(parameters, iin, cycles, seed=seed)):
        found = reconstruct.reports(bits.tolist(), CONVERSION, LIMIT)
        if any(isinstance(item, reconstruct.OverRange) for item in found):
            raise ModelError(f"over-range at {applied * 1e9:.2f} nA")
        windows = [item for item in found if isinstance(item, reconstruct.Window)]
        if len(windows) < conversions:
            raise ModelError(f"{len(windows)} of {conversions} conversions closed at {applied * 1e9:.2f} nA")
        means.append(numpy.mean([window.current() for window in windows[:conversions]]))
    return numpy.array(means)


def toggles(bits, window):
    """Changes of D from one cycle to the next within a window."""
    inside = numpy.asarray(bits[window.start:window.start + window.cycles])
    if window.cycles < 2 or inside.size < window.cycles:
        raise ModelError(f"window of {window.cycles} cycles from cycle {window.start} in a record of {len(bits)}")
    return int(numpy.count_nonzero(inside[1:] != inside[:-1]))


def line(applied, means):
    """Slope and intercept of the least-squares line through the means, and the largest deviation from it."""
    slope, intercept = numpy.polyfit(applied, means, 1)
    return slope, intercept, numpy.max(numpy.abs(means - (slope * applied + intercept)))


def over_range(parameters, iin, seed=0):
    """What the counter reports beyond full scale, over two over-range periods."""
    return reconstruct.reports(decisions(parameters, iin, 2 * LIMIT + 16, seed=seed).tolist(), CONVERSION, LIMIT)


def over_range_faults(parameters, inputs=OVER_RANGE_INPUTS):
    faults = []
    for iin in inputs:
        found = over_range(parameters, iin)
        if not found or any(not isinstance(item, reconstruct.OverRange) for item in found):
            faults.append(f"{iin * 1e9:.0f} nA reports {found[:3]}")
        elif any(item.high != (iin > 0) for item in found):
            faults.append(f"{iin * 1e9:.0f} nA reports over-range of the wrong sign")
    return faults


# OVERLOAD BEYOND THE REFERENCES
OVERLOAD_CYCLES = 1000  # at the level in the long overload
RECOVERY_CYCLES = 8192  # room after the return for D to resume and the next window to close
SETTLING_WAITS = (0, 1, 2, 3, 4, 5)  # R_ISO·C_sensor from the first change of D to a conversion's opening

# SUM joins the drains of the NMOS output cascodes, n+ in the substrate at VSS, and of the PMOS
# output cascodes, p+ in an n-well at VDDA. 0.5 V of forward bias is taken as the onset of their
# conduction, because a silicon junction's forward voltage falls by about 2 mV/K towards 85 C.
JUNCTION_ONSET = 0.5


@dataclass
class Overload:
    held_cycles: int  # cycles at the level with OUT at a limit
    drift: float  # WE's slope over the later half of those cycles (V/s)
    expected: float  # (iin - Iref)/c_sensor with the Iref of the level's sign (V/s)
    sum_low: float  # SUM - VINT, lowest from the step to the window's close (V)
    sum_high: float
    we_from_vint: float  # largest |WE - VINT| over the same cycles (V)
    first_change: int  # cycles from the return to the first change of D
    window: reconstruct.Window  # the first window after D has resumed
    base: float
    conversions: tuple = ()  # (wait in R_ISO·C_sensor, 2048-cycle conversion opening after it)


def interval_means(points, edges):
    """The mean of the piecewise linear input through the (time, current) points between each pair
    of consecutive `edges` (s)."""
    times = numpy.array([time for time, _ in points], dtype=float)
    values = numpy.array([value for _, value in points], dtype=float)
    edges = numpy.asarray(edges, dtype=float)
    grid = numpy.union1d(times, edges)
    level = numpy.interp(grid, times, values)
    charge = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(grid) * (level[1:] + level[:-1]) / 2)])
    return numpy.diff(numpy.interp(edges, grid, charge)) / numpy.diff(edges)


def cycle_currents(points, cycles, start):
    """The mean input over each of `cycles` model cycles, the first of which begins at `start`."""
    return interval_means(points, start + numpy.arange(cycles + 1) * CLOCK_PERIOD)


def drift_rate(record, cycles):
    """Least-squares slope of WE (V/s) at the ends of the given model cycles of the first input."""
    cycles = numpy.asarray(cycles)
    if cycles.size < 2:
        raise ModelError(f"a drift rate needs two cycles or more, not {cycles.size}")
    return numpy.polyfit(cycles * CLOCK_PERIOD, record.states[cycles, 1, 0, 0], 1)[0]


def overload_long(parameters, level, overload_cycles=OVERLOAD_CYCLES):
    """The loop through overload.steps(level, overload_cycles) from a settled start at the base
    current, until the first window after D has resumed has closed. The record of D leads with the
    start's decision, so its cycles count as the transistor loop's: model cycle n makes the decision
    that rising CLK edge n latches and begins the comparator's delay before that edge."""
    from ostium import overload, transient  # overload imports transient, which imports this module

    p = parameters
    try:
        base = overload.base_current(level)
        points = overload.steps(level, overload_cycles)
    except overload.OverloadError as error:
        raise ModelError(str(error))
    start = settled(p, base)
    return_cycle = overload.LEAD_IN + overload_cycles + 1
    currents = cycle_currents(points, return_cycle + RECOVERY_CYCLES, transient.CLOCK_RISE - p.delay)
    record = run(p, currents[None, :], start, keep=True)
    bits = [int(start.d)] + record.bits[0].tolist()

    # RECOVERY
    resumed = [cycle for cycle in range(return_cycle + 1, len(bits)) if bits[cycle] != bits[cycle - 1]]
    if not resumed:
        raise ModelError(f"D never changed in the {RECOVERY_CYCLES} cycles after the return")
    try:
        found = reconstruct.window(bits, return_cycle + 1, overload.WINDOW)
    except reconstruct.RecordError as error:
        raise ModelError(str(error))

    # SWINGS FROM THE STEP TO THE WINDOW'S CLOSE
    end = found.start + found.cycles
    states = record.states[overload.LEAD_IN:end, :, :, 0]

    # ELECTRODE DRIFT WITH OUT HELD
    at_level = numpy.isclose(currents[:end], level, rtol=1e-9, atol=0)
    held = numpy.nonzero(at_level & numpy.all(record.sides[:end, :, 0] != 0, axis=1))[0]
    if not held.size:
        raise ModelError(f"OUT never reached a swing limit at {level * 1e9:.1f} nA")
    iref = p.i_minus if level > 0 else p.i_plus

    # FIRST RIGHT READING
    # The electrode still holds charge when D resumes, and it leaves through R_ISO with R_ISO·C_sensor,
    # so a whole conversion opens on the first rising edge that many time constants after that change.
    conversions = []
    for wait in SETTLING_WAITS:
        opening = resumed[0] + math.ceil(wait * p.r_iso * p.c_sensor / CLOCK_PERIOD)
        try:
            conversions.append((wait, reconstruct.window(bits, opening, CONVERSION)))
        except reconstruct.RecordError as error:
            raise ModelError(f"no whole conversion {wait} time constants after D resumed: {error}")
    return Overload(held_cycles=int(held.size), drift=drift_rate(record, held[held.size // 2:]),
                    expected=math.copysign(abs(level) - iref, level) / p.c_sensor,
                    sum_low=float(states[:, :, 1].min()), sum_high=float(states[:, :, 1].max()),
                    we_from_vint=float(numpy.abs(states[:, :, 0]).max()), first_change=resumed[0] - return_cycle,
                    window=found, base=base, conversions=tuple(conversions))


def over_range_swing(parameters, level, cycles=LIMIT + 1):
    """SUM's lowest and highest and WE at the end, against VINT, with `level` held for `cycles`
    from a settled start at zero input."""
    record = run(parameters, numpy.full((1, cycles), float(level)), settled(parameters, 0.0), keep=True)
    summing = record.states[:, :, 1, 0]
    return float(summing.min()), float(summing.max()), float(record.last[0, 0])


def report_overload(parameters, level):
    result = overload_long(parameters, level)
    vint = parameters.vint
    print(f"overload_na = {level * 1e9:.1f}")
    print(f"base_na = {result.base * 1e9:.1f}")
    print(f"held_cycles = {result.held_cycles}")
    print(f"we_drift_mv_per_ms = {result.drift:.4f}")  # 1 V/s is 1 mV/ms
    print(f"we_drift_expected_mv_per_ms = {result.expected:.4f}")
    print(f"sum_low_v = {vint + result.sum_low:.4f}")
    print(f"sum_high_v = {vint + result.sum_high:.4f}")
    print(f"we_from_vint_mv = {result.we_from_vint * 1e3:.3f}")
    print(f"first_change_cycles = {result.first_change}")
    print(f"window_start = {result.window.start}")
    print(f"window_cycles = {result.window.cycles}")
    print(f"iin_rebuilt_na = {result.window.current() * 1e9:.4f}")
    print(f"window_error_na = {abs(result.window.current() - result.base) * 1e9:.4f}")
    for wait, found in result.conversions:
        print(f"conversion_{wait}_tau_start = {found.start}")
        print(f"conversion_{wait}_tau_error_na = {abs(found.current() - result.base) * 1e9:.4f}")


def report_over_range(parameters, level, vdda):
    low, high, electrode = over_range_swing(parameters, level)
    vint = parameters.vint
    print(f"iin_na = {level * 1e9:.1f}")
    print(f"cycles = {LIMIT + 1}")
    print(f"sum_low_v = {vint + low:.4f}")
    print(f"sum_high_v = {vint + high:.4f}")
    print(f"we_from_vint_mv = {electrode * 1e3:.3f}")
    margin = min(vint + low - (0 - JUNCTION_ONSET), vdda + JUNCTION_ONSET - (vint + high))
    print(f"junction_margin_v = {margin:.4f}")


# MEASUREMENT
def read_figures(text, names, source="bench log"):
    """The named figures of a bench log, each printed exactly once as 'name = number'."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise ModelError(f"{source}: {match[1]} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise ModelError(f"{source}: {match[1]} is not a number: {match[2]!r}")
        if not math.isfinite(value):
            raise ModelError(f"{source}: {match[1]} = {match[2]}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source}: no {', '.join(missing)}")
    return found


def adapted_deck(deck, header, netlist):
    """A bench deck with the header and netlist in place of its own models and block includes."""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    lines = Path(deck).read_text().split("\n")
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        include = INCLUDE.match(line)
        if include:
            path = (Path(deck).parent / include[1]).resolve()
            if path.stem in defined or include[1] in KIT_CELLS:
                continue
            if not path.exists():
                raise ModelError(f"{deck}: included {include[1]} not found")
            line = f'.include "{path}"'
        if re.match(r"^\s*\.lib\s", line, re.I):
            continue
        if re.match(r"^\s*\.end\s*$", line, re.I):
            break
        body.append(line)
    corner = [line for line in Path(header).read_text().split("\n") if re.match(r"^\s*\.param\s", line, re.I)]
    return "\n".join(body + corner + [".end"]) + "\n"


def run_bench(folder, name, header, netlist):
    deck, names = BENCHES[name]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(adapted_deck(ROOT / deck, header, netlist))
    with open(folder / "run.log", "w") as stream:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or FAILURE.search(text) or MISSING_NODE.search(text):
        raise ModelError(f"{name} bench failed; see {folder / 'run.log'}")
    return read_figures(text, names, folder / "run.log")


def ramp_delay(fall, rise):
    """Comparator delay on OUT's ramp at zero input, the mean of its falling and rising decisions."""
    if not all(0 < delay < CLOCK_PERIOD / 2 for delay in (fall, rise)):
        raise ModelError(f"comparator delays on the ramp of {fall * 1e9:.0f} and {rise * 1e9:.0f} ns")
    return (fall + rise) / 2


def window_noise(folder):
    """rms input current in the bandwidth of one conversion, as the noise bench reports it."""
    try:
        states = [noise.read_spectrum(folder / f"noise_d{level}.txt") for level in (0, 1)]
    except (OSError, noise.SpectrumError) as error:
        raise ModelError(f"noise bench: {error}")
    if [f for f, _ in states[0]] != [f for f, _ in states[1]]:
        raise ModelError("noise bench: the spectra of the switch states have different frequencies")
    mean = [(f, math.sqrt((a * a + b * b) / 2)) for (f, a), (_, b) in zip(*states)]
    return noise.window_noise(mean, CONVERSION * CLOCK_PERIOD)


def potential():
    """The electrode potential of the run, VINT, in V."""
    text = os.environ.get("SIGNOFF_VINT", str(VINT))
    try:
        return reconstruct.spice_number(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_VINT is not a number: {text!r}")


def steering_delay(fall, rise):
    """Steering delay from the CLK edge, the mean of both edges of D."""
    if not all(0 < delay < CLOCK_PERIOD / 4 for delay in (fall, rise)):
        raise ModelError(f"steering delays of {fall * 1e9:.1f} and {rise * 1e9:.1f} ns")
    return (fall + rise) / 2


def measure(folder, pulse_charge=True):
    """Parameters of the model from the block benches at the corner in the environment. Without
    `pulse_charge` the pulse bench is not run and the pulse charges stay zero."""
    folder = Path(folder)
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set")
    names = [name for name in BENCHES if pulse_charge or name != "pulse"]
    figures = {name: run_bench(folder / name, name, header, netlist) for name in names}
    zero = {f"charge_err_fc_{kind}_{cycles}": 0.0 for kind in ("sink", "source") for cycles in PULSE_CYCLES}
    bandwidth = 1 / (2 * CONVERSION * CLOCK_PERIOD)

    # WHITE DENSITY OF THE SAME rms
    # The noise bench integrates from 0.1 Hz, so a white density gives its rms over the conversion's
    # bandwidth less that lowest frequency.
    density = window_noise(folder / "noise") / math.sqrt(bandwidth - noise.LOWEST_HZ)
    iref, trip, ota, passives, capacitances = (figures[name]
                                               for name in ("iref", "trip", "ota", "passives", "capacitances"))
    pulse = figures.get("pulse", zero)
    return Parameters(
        i_plus=iref["iplus_na"] * 1e-9, i_minus=iref["iminus_na"] * 1e-9,
        delta=trip["delta_mv"] * 1e-3, offset=trip["offset_mv"] * 1e-3,
        delay=ramp_delay(passives["ramp_delay_fall_ns"] * 1e-9, passives["ramp_delay_rise_ns"] * 1e-9),
        steer_delay=steering_delay(passives["steer_delay_fall_ns"] * 1e-9, passives["steer_delay_rise_ns"] * 1e-9),
        gain=10 ** (ota["gain_db"] / 20), gm=ota["gm_us"] * 1e-6, ota_offset=ota["offset_mv"] * 1e-3,
        ota_even=passives["ota_even_na"] * 1e-9,
        r_iso=passives["r_iso_kohm"] * 1e3, c_int=capacitances["c_int_pf"] * 1e-12,
        c_sum=capacitances["c_sum_pf"] * 1e-12, c_out=passives["c_out_pf"] * 1e-12, noise_density=density,
        sink_charge=tuple(pulse[f"charge_err_fc_sink_{cycles}"] * 1e-15 for cycles in PULSE_CYCLES),
        source_charge=tuple(pulse[f"charge_err_fc_source_{cycles}"] * 1e-15 for cycles in PULSE_CYCLES),
        out_low=passives["out_low_v"], out_high=passives["out_high_v"], vint=potential())


def printed(parameters):
    p = parameters
    return {"i_plus_na": p.i_plus * 1e9, "i_minus_na": p.i_minus * 1e9, "delta_mv": p.delta * 1e3,
            "offset_mv": p.offset * 1e3, "gain_db": 20 * math.log10(p.gain), "gm_us": p.gm * 1e6,
            "ota_offset_mv": p.ota_offset * 1e3, "ota_even_na": p.ota_even * 1e9, "r_iso_kohm": p.r_iso * 1e-3,
            "c_int_pf": p.c_int * 1e12, "c_sum_pf": p.c_sum * 1e12, "c_out_pf": p.c_out * 1e12,
            "noise_density_fa": p.noise_density * 1e15, "delay_ns": p.delay * 1e9, "steer_delay_ns": p.steer_delay * 1e9,
            "out_low_v": p.out_low, "out_high_v": p.out_high, "vint_v": p.vint,
            **{f"sink_charge_{cycles}_fc": charge * 1e15 for cycles, charge in zip(PULSE_CYCLES, p.sink_charge)},
            **{f"source_charge_{cycles}_fc": charge * 1e15 for cycles, charge in zip(PULSE_CYCLES, p.source_charge)}}


def from_printed(figures):
    """Parameters from the figures that printed() gives, as the model bench prints them."""
    f = figures
    return Parameters(
        i_plus=f["i_plus_na"] * 1e-9, i_minus=f["i_minus_na"] * 1e-9, delta=f["delta_mv"] * 1e-3,
        offset=f["offset_mv"] * 1e-3, gain=10 ** (f["gain_db"] / 20), gm=f["gm_us"] * 1e-6,
        ota_offset=f["ota_offset_mv"] * 1e-3, ota_even=f["ota_even_na"] * 1e-9, r_iso=f["r_iso_kohm"] * 1e3,
        c_int=f["c_int_pf"] * 1e-12, c_sum=f["c_sum_pf"] * 1e-12, c_out=f["c_out_pf"] * 1e-12,
        noise_density=f["noise_density_fa"] * 1e-15, delay=f["delay_ns"] * 1e-9, steer_delay=f["steer_delay_ns"] * 1e-9,
        sink_charge=tuple(f[f"sink_charge_{cycles}_fc"] * 1e-15 for cycles in PULSE_CYCLES),
        source_charge=tuple(f[f"source_charge_{cycles}_fc"] * 1e-15 for cycles in PULSE_CYCLES),
        out_low=f["out_low_v"], out_high=f["out_high_v"], vint=f["vint_v"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    case = parser.add_mutually_exclusive_group()
    case.add_argument("--spread", action="store_true", help="only offset and gain error, from a short sweep")
    case.add_argument("--overload-long", action="store_true",
                      help=f"$SIGNOFF_IIN for {OVERLOAD_CYCLES} cycles from the overload bench's base and back")
    case.add_argument("--over-range", action="store_true",
                      help="$SIGNOFF_IIN held from a settled start at zero for the counter's over-range time")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if args.overload_long or args.over_range:
            try:
                level = reconstruct.spice_number(os.environ["SIGNOFF_IIN"])
                vdda = float(os.environ["SIGNOFF_VDD"]) if args.over_range else None
            except KeyError as error:
                raise ModelError(f"{error.args[0]} is not set")
            except ValueError as error:
                raise ModelError(f"not a number: {error}")
            parameters = measure(folder)
            for name, value in printed(parameters).items():
                print(f"{name} = {value:.17g}")
            if args.overload_long:
                report_overload(parameters, level)
            else:
                report_over_range(parameters, level, vdda)
            return 0

        # The pulse charge moves the offset by 2 to 15 pA and the gain far below this sweep's resolution, so no pulse bench
        parameters = measure(folder, pulse_charge=not args.spread)
        if args.spread:
            slope, intercept, _ = line(SPREAD_INPUTS, rebuilt(parameters, SPREAD_INPUTS, SPREAD_CONVERSIONS))
            print(f"offset_na = {intercept * 1e9:.4f}")
            print(f"gain_error_pct = {(slope - 1) * 100:.4f}")
            return 0
        # Every parameter goes out to full precision. The window quantisation makes the INL chaotic in
        # the parameters, and a plot rebuilt from this log must repeat these conversions exactly.
        for name, value in printed(parameters).items():
            print(f"{name} = {value:.17g}")

        # INL OVER FULL SCALE
        means = rebuilt(parameters, INL_INPUTS, INL_CONVERSIONS)
        slope, intercept, deviation = line(INL_INPUTS, means)
        print(f"inl_na = {deviation * 1e9:.4f}")
        print(f"gain_error_pct = {(slope - 1) * 100:.4f}")
        print(f"offset_na = {intercept * 1e9:.4f}")

        # OVER-RANGE
        faults = over_range_faults(parameters)
        print(f"over_range_cases = {len(OVER_RANGE_INPUTS) - len(faults)}")
        if faults:
            raise ModelError("over-range: " + "; ".join(faults))
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
