"""gm/ID tables of the kit's sg13_hv devices, swept with ngspice."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

LENGTHS = ["0.45u", "0.6u", "1u", "2u", "4u", "8u"]
CORNERS = {"tt": 27, "ss": -40, "ff": 85}
WIDTH = "10u"

DECK = """gm/ID sweep of sg13_hv_{kind} at {process}, {temp} C
.lib cornerMOShv.lib mos_{process}
.temp {temp}
.param lg=1u
vg g 0 0
vd d 0 {vds}
xm d g 0 0 sg13_hv_{kind} w={width} l={{lg}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6
{runs}
.endc
.end
"""

RUN = """alterparam lg={length}
reset
save all @n.xm.nsg13_hv_{kind}[gm] @n.xm.nsg13_hv_{kind}[gds] @n.xm.nsg13_hv_{kind}[cgg]
dc vg 0 {vmax} {step}
let id = abs(i(vd))
let gm = abs(@n.xm.nsg13_hv_{kind}[gm])
let gds = @n.xm.nsg13_hv_{kind}[gds]
let cgg = @n.xm.nsg13_hv_{kind}[cgg]
let vgs = abs(v(g))
wrdata {out} vgs id gm gds cgg
"""


def sweep(kind, process, temp, folder):
    sign = 1 if kind == "nmos" else -1
    runs, outputs = [], []
    for index, length in enumerate(LENGTHS):
        out = folder / f"raw_{kind}_{process}_{index}.txt"
        outputs.append((length, out))
        runs.append(RUN.format(length=length, vmax=sign * 3.3, step=sign * 0.025, kind=kind, out=out.name))
    deck = folder / f"sweep_{kind}_{process}.sp"
    deck.write_text(DECK.format(kind=kind, process=process, temp=temp, vds=sign * 1.0, width=WIDTH, runs="".join(runs)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "rror" in done.stdout:
        sys.exit(f"ngspice failed on {deck}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return outputs


def table(kind, process, temp, outputs):
    width_um = float(WIDTH.rstrip("u"))
    lines = [f"# sg13_hv_{kind}, {process}, {temp} C, |VDS| = 1 V, VSB = 0, W = {WIDTH}; written by ostium/gmid.py",
             "# l_um vgs_v id_per_w_a_um gm_id_per_v gm_gds ft_hz"]
    for length, path in outputs:
        rows = path.read_text().split("\n")[1:]
        for row in filter(None, rows):
            vgs, current, gm, gds, cgg = (float(word) for word in row.split()[1:6])
            if current < 1e-12 or gm <= 0:
                continue
            ft = gm / (2 * 3.141592653589793 * cgg) if cgg > 0 else 0.0
            lines.append(f"{length.rstrip('u')} {vgs:.3f} {current / width_um:.4e} {gm / current:.3f} "
                         f"{gm / gds if gds > 0 else 0:.1f} {ft:.4e}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    folder = Path(parser.parse_args().out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copy(init, folder / ".spiceinit")
    os.environ.setdefault("PDK", "ihp-sg13g2")
    os.environ["PDK"] = "ihp-sg13g2"
    for process, temp in CORNERS.items():
        for kind in ("nmos", "pmos"):
            outputs = sweep(kind, process, temp, folder)
            (folder / f"{kind}_{process}.txt").write_text(table(kind, process, temp, outputs))
            for _, path in outputs:
                path.unlink()
    print(f"gm/ID tables in {folder}")


if __name__ == "__main__":
    main()
