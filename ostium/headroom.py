import argparse
import math
import re
import sys
from pathlib import Path

from ostium import model

BENCH = "headroom"
REPORTED = (1.1, 1.5, 2.0)
NODE_VINT = 1.5
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")

# DEVICES AND NODES OF THE BENCH
MARGINS = {
    "cascr_margin_v": "integrator xmcascr, OUT = VINT - 0.6 V",
    "sink_cascode_margin_v": "switch_pair xsinkcascode, D high",
    "cmp_tail_margin_v": "comparator xmtail, INN = VINT + 0.5 V",
    "cmp_tail_balance_margin_v": "comparator xmtail, at balance",
    "source_cascode_margin_v": "switch_pair xsourcecascode, D low",
    "ota_tail_margin_v": "integrator xmtail",
    "sink1_margin_v": "iref_n xsink1",
    "source1_margin_v": "iref_p xsource1",
}
NODES = {
    "vcn_v": "VCN (IBIAS)",
    "vcp_v": "VCP",
    "sink_v": "SINK, D high",
    "source_v": "SOURCE, D low",
    "foldr_v": "integrator FOLDR, OUT = VINT - 0.6 V",
    "ota_vcn_v": "integrator VCN",
    "ota_tail_v": "integrator TAIL",
    "cmp_tail_v": "comparator TAIL at balance",
}

RUN = re.compile(r"^(\w+?)_vint_([0-9.eE+-]+)$")
TRANSIENT_OP = re.compile(r"Transient op started", re.I)


class HeadroomError(RuntimeError):
    pass


def read_log(path):
    """Every margin and node of one run log, each printed exactly once."""
    names = {**MARGINS, **NODES}
    text = path.read_text(errors="replace")

    # A starting guess on a node that the netlist lacks is dropped with a warning only, and the
    # operating point can then land in another state.
    if model.MISSING_NODE.search(text):
        raise HeadroomError(f"{path}: a .nodeset names a node that the netlist lacks")

    # Where every gmin and source step fails, ngspice takes a transient op instead, which can
    # leave the copies in another state.
    if TRANSIENT_OP.search(text):
        raise HeadroomError(f"{path}: the operating point failed and fell back to a transient op")

    try:
        return model.read_figures(text, names, path)
    except model.ModelError as error:
        raise HeadroomError(str(error))


def read_runs(folder):
    """{corner: {vint: figures}} from the bench's run folders, named CORNER_vint_VALUE by signoff."""
    bench = folder / "spec" / BENCH
    if not bench.is_dir():
        raise HeadroomError(f"{bench} does not exist")
    runs = {}
    for run in sorted(path for path in bench.iterdir() if path.is_dir()):
        match = RUN.match(run.name)
        if not match:
            raise HeadroomError(f"{run}: not a run of one corner at one VINT")
        corner = match[1]
        try:
            vint = float(match[2])
        except ValueError:
            raise HeadroomError(f"{run}: VINT {match[2]!r} is not a number")
        log = run / "run.log"
        if not log.is_file():
            raise HeadroomError(f"{log} does not exist")
        runs.setdefault(corner, {})[vint] = read_log(log)
    if not runs:
        raise HeadroomError(f"{bench} holds no runs")
    for corner, sweep in runs.items():
        absent = [vint for vint in REPORTED if not any(math.isclose(vint, swept) for swept in sweep)]
        if absent:
            raise HeadroomError(f"{corner}: no run at VINT = {', '.join(f'{vint:g}' for vint in absent)} V")
    return runs


def at(sweep, vint):
    return next(figures for swept, figures in sweep.items() if math.isclose(swept, vint))


def crossings(points):
    """VINT values where a margin crosses zero, interpolated linearly between swept points."""
    points = sorted(points)
    found = []
    for (low, low_margin), (high, high_margin) in zip(points, points[1:]):
        if low_margin == 0:
            found.append(low)
        elif low_margin * high_margin < 0:
            found.append(low + (high - low) * low_margin / (low_margin - high_margin))
    if points and points[-1][1] == 0:
        found.append(points[-1][0])
    return found


def ordered(corners):
    return sorted(corners, key=lambda corner: (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner))


def margin_table(runs):
    width = max(len(label) for label in MARGINS.values())
    heading = "".join(f"{f'{vint:.1f} V':>9}" for vint in REPORTED)
    lines = [f"{'corner':<8}  {'device':<{width}}{heading}  zero at VINT (V)"]
    for corner in ordered(runs):
        sweep = runs[corner]
        for name, label in MARGINS.items():
            values = "".join(f"{at(sweep, vint)[name]:>+9.3f}" for vint in REPORTED)
            zeros = crossings((vint, figures[name]) for vint, figures in sweep.items())
            zero_text = " / ".join(f"{vint:.2f}" for vint in zeros) if zeros else "none"
            lines.append(f"{corner:<8}  {label:<{width}}{values}  {zero_text}")
    return lines


def node_table(runs):
    corners = ordered(runs)
    width = max(len(label) for label in NODES.values())
    lines = [f"{'node':<{width}}" + "".join(f"{corner:>9}" for corner in corners)]
    for name, label in NODES.items():
        lines.append(f"{label:<{width}}" + "".join(f"{at(runs[corner], NODE_VINT)[name]:>9.3f}" for corner in corners))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="vds - vdsat of the headroom bench's devices across a VINT sweep")
    parser.add_argument("runs", type=Path, help="the --out folder of the headroom sweep, such as build/sim/headroom")
    args = parser.parse_args(argv)
    try:
        runs = read_runs(args.runs)
        print("vds - vdsat (V)")
        print("\n".join(margin_table(runs)))
        print()
        print(f"nodes at VINT = {NODE_VINT:g} V (V)")
        print("\n".join(node_table(runs)))
    except (OSError, HeadroomError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
