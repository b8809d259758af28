"""make sim and make sweep: the benches at one corner, outside signoff."""

import argparse
import runpy
import sys

from limqa import bench, measure
from limqa.spice import ROOT, Setup, SimError

VIEW = "schematic"


def run_deck(setup, name):
    """A plain bench deck with this corner's header in front of it."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    path = setup.rundir / f"{name}.sp"
    path.write_text(f"{lines[0]}\n{setup.header}{body}\n")
    figures = setup.run_file(path)
    for figure, value in figures.items():
        print(f"{name}.{figure} = {value:g}")


def sweep(setup):
    cap, _ = bench.choose_cap(setup, "start")
    resonances = bench.tail_sweep(setup, "sweep", cap)
    print(f"tail sweep at {setup.corner} with capacitor code {cap} ({VIEW} core, AC poles)")
    print(f"{'code':>4} {'f0 MHz':>9} {'Q':>9} {'gnet uS':>9}")
    for code, r in resonances.items():
        print(f"{code:4d} {r.f0 / 1e6:9.2f} {r.q:9.1f} {r.gnet() * 1e6:9.1f}")
    onset = measure.onset_code(resonances)
    print(f"onset_code = {onset}")
    if onset is not None:
        print(f"held_code = {max(onset - 2, 0)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--mode", default="narrow", choices=["narrow", "wide"])
    parser.add_argument("--code", default="auto")
    parser.add_argument("--sweep", action="store_true")
    args = parser.parse_args()
    if args.code != "auto" and not (args.code.isdigit() and 0 <= int(args.code) <= 31):
        parser.error("--code is auto or 0 to 31")

    setup = Setup(args.corner, ROOT / "build" / "sim" / args.corner)
    print(f"LIMQA at {setup.corner}: {setup.vdd} V, {setup.temp} C, {VIEW} core")
    if args.sweep:
        sweep(setup)
    elif args.mode == "wide":
        run_deck(setup, "wide")
        run_deck(setup, "noise")
    else:
        sys.argv = ["narrow.py", "--corner", args.corner, "--code", args.code]
        runpy.run_path(str(ROOT / "benches" / "narrow.py"), run_name="__main__")


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError) as failure:
        sys.exit(f"sim: {failure}")
