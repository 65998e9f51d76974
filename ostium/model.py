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
    "cmp": ("benches/cmp.sp", ("delta_mv", "offset_mv")),
    "ota": ("benches/ota.sp", ("offset_mv", "gain_db", "gm_us")),
    "passives": ("benches/model/passives.sp", ("r_iso_kohm", "c_int_pf", "c_sum_pf", "c_out_pf", "ota_even_na",
                                               "ramp_delay_fall_ns", "ramp_delay_rise_ns")),
    "noise": ("benches/noise.sp", ()),
    "pulse": ("benches/pulse.sp", tuple(f"charge_err_fc_{kind}_{cycles}" for kind in ("sink", "source")
                                        for cycles in PULSE_CYCLES)),
}
KIT_CELLS = ("sg13g2_stdcell.spice",)
FAILURE = re.compile(r"Timestep too small|simulation\(s\) aborted|^Error|^ERROR|Fatal", re.M)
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
    delay: float  # comparator input to switched current (s)
    sink_charge: tuple = (0.0,) * len(PULSE_CYCLES)  # net charge error of a high pulse of PULSE_CYCLES (C)
    source_charge: tuple = (0.0,) * len(PULSE_CYCLES)  # the same for a low pulse (C)
    c_sensor: float = SENSOR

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


def mass(parameters):
    p = parameters
    return numpy.array([[p.c_sensor, 0, 0], [0, p.c_sum + p.c_int, -p.c_int], [0, -p.c_int, p.c_int + p.c_out]])


def working_offset(parameters):
    """OTA offset in the loop. SUM sits one step of the steered current either side of balance nearly
    all the time, where the even part of the OTA's transfer adds the same current in both states."""
    p = parameters
    swing = (p.i_plus + p.i_minus) / 2 / (p.gm + 1 / p.r_iso)
    return p.ota_offset + p.ota_even * (swing / EVEN_STEP) ** 2 / p.gm


def system(parameters):
    p = parameters
    conductance = numpy.array([[-1 / p.r_iso, 1 / p.r_iso, 0], [1 / p.r_iso, -1 / p.r_iso, 0],
                               [0, -p.gm, -p.gm / p.gain]])
    sources = numpy.array([[1.0, 0, 0], [0, 1.0, 0], [0, 0, p.gm * working_offset(p)]])
    return numpy.linalg.solve(mass(p), conductance), numpy.linalg.solve(mass(p), sources)


def step(parameters, seconds):
    """State and drive matrices over `seconds` at constant inputs."""
    dynamics, drive = system(parameters)
    augmented = numpy.zeros((6, 6))
    augmented[:3, :3], augmented[:3, 3:] = dynamics, drive
    exponential = expm(augmented * seconds)
    return exponential[:3, :3], exponential[:3, 3:]


def steered(d, parameters):
    """Current into SUM from the reference sources for decision d."""
    return numpy.where(d, -parameters.i_minus, parameters.i_plus)


# PULSE CHARGE
# The pulse bench gives the net charge of a whole pulse, both edges of D together, in a long
# background. In the loop every run of D is a pulse, so every edge closes one. Each edge therefore
# carries its run's pulse charge less half the charge of a long pulse, which the pulse's other edge
# carries, and a long pulse in a long background gets the bench's charge back.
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


def trajectory(parameters, iin, cycles, state=None, seed=0):
    """Decisions (inputs, cycles) and the last state (WE, SUM, OUT against VINT, each per input)."""
    p = parameters
    iin = numpy.atleast_1d(numpy.asarray(iin, dtype=float))
    state = state or settled(p, iin)
    early, late = step(p, p.delay), step(p, CLOCK_PERIOD - p.delay)
    d = numpy.broadcast_to(numpy.asarray(state.d, dtype=bool), iin.shape).copy()
    held = numpy.broadcast_to(numpy.asarray(state.held, dtype=float), iin.shape).copy()
    kick = numpy.linalg.solve(mass(p), [0.0, 1.0, 0.0])
    u = numpy.broadcast_to(numpy.asarray(state.u, dtype=float), iin.shape)
    electrode = numpy.broadcast_to(numpy.asarray(state.electrode, dtype=float), iin.shape)
    x = numpy.vstack([electrode, summing_node(p, u, electrode, d), u])
    generator = numpy.random.default_rng(seed)
    sigma = p.noise_density / math.sqrt(2 * CLOCK_PERIOD)
    ones = numpy.ones_like(iin)
    bits = numpy.empty((iin.size, cycles), dtype=numpy.int8)
    for cycle in range(cycles):
        current = iin + sigma * generator.standard_normal(iin.size) if sigma else iin

        # DECISION, THEN THE CURRENT SWITCHES AFTER THE DELAY
        # The pulse's charge goes in at the edge that closes it, as the current switches, because
        # the bench finds it to depend on the pulse's length and that is known only at this edge.
        new = decide(x[2], d, p)
        x = early[0] @ x + early[1] @ numpy.vstack([current, steered(d, p), ones])
        edge = new != d
        if edge.any():
            x = x + numpy.outer(kick, numpy.where(edge, edge_charge(p, d, held), 0.0))
        held = numpy.where(edge, 1.0, held + 1)
        x = late[0] @ x + late[1] @ numpy.vstack([current, steered(new, p), ones])
        bits[:, cycle] = new
        d = new
    return bits, x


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
    if done.returncode != 0 or FAILURE.search(text):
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
    iref, cmp, ota, passives = (figures[name] for name in ("iref", "cmp", "ota", "passives"))
    pulse = figures.get("pulse", zero)
    return Parameters(
        i_plus=iref["iplus_na"] * 1e-9, i_minus=iref["iminus_na"] * 1e-9,
        delta=cmp["delta_mv"] * 1e-3, offset=cmp["offset_mv"] * 1e-3,
        delay=ramp_delay(passives["ramp_delay_fall_ns"] * 1e-9, passives["ramp_delay_rise_ns"] * 1e-9),
        gain=10 ** (ota["gain_db"] / 20), gm=ota["gm_us"] * 1e-6, ota_offset=ota["offset_mv"] * 1e-3,
        ota_even=passives["ota_even_na"] * 1e-9,
        r_iso=passives["r_iso_kohm"] * 1e3, c_int=passives["c_int_pf"] * 1e-12, c_sum=passives["c_sum_pf"] * 1e-12,
        c_out=passives["c_out_pf"] * 1e-12, noise_density=density,
        sink_charge=tuple(pulse[f"charge_err_fc_sink_{cycles}"] * 1e-15 for cycles in PULSE_CYCLES),
        source_charge=tuple(pulse[f"charge_err_fc_source_{cycles}"] * 1e-15 for cycles in PULSE_CYCLES))


def printed(parameters):
    p = parameters
    return {"i_plus_na": p.i_plus * 1e9, "i_minus_na": p.i_minus * 1e9, "delta_mv": p.delta * 1e3,
            "offset_mv": p.offset * 1e3, "gain_db": 20 * math.log10(p.gain), "gm_us": p.gm * 1e6,
            "ota_offset_mv": p.ota_offset * 1e3, "ota_even_na": p.ota_even * 1e9, "r_iso_kohm": p.r_iso * 1e-3,
            "c_int_pf": p.c_int * 1e12, "c_sum_pf": p.c_sum * 1e12, "c_out_pf": p.c_out * 1e12,
            "noise_density_fa": p.noise_density * 1e15, "delay_ns": p.delay * 1e9,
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
        noise_density=f["noise_density_fa"] * 1e-15, delay=f["delay_ns"] * 1e-9,
        sink_charge=tuple(f[f"sink_charge_{cycles}_fc"] * 1e-15 for cycles in PULSE_CYCLES),
        source_charge=tuple(f[f"source_charge_{cycles}_fc"] * 1e-15 for cycles in PULSE_CYCLES))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spread", action="store_true", help="only offset and gain error, from a short sweep")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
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
