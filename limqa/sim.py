"""make sim and make sweep: the benches at one corner, outside signoff."""

import argparse
import re
import runpy
import sys

from limqa import bench, kit, measure
from limqa.spice import ROOT, LEAF_CELLS, Setup, SimError, cell_file

INCLUDE = re.compile(r"^\.include \$ROOT/(\S+)\.spice$", re.MULTILINE)


def expand(text):
    """Inline the bench library and point cell includes at the view in use (extracted once drawn)."""
    def replace(match):
        name = match[1]
        if name.startswith("cells/") and name[6:] in LEAF_CELLS:
            return f".include {cell_file(name[6:])}"
        if name.startswith("benches/lib/"):
            return expand((ROOT / f"{name}.spice").read_text())
        return match[0]
    return INCLUDE.sub(replace, text)


def step(text):
    print(f"sim: {text}", flush=True)


def run_deck(setup, name):
    """A plain bench deck with this corner's header in front of it."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    body = expand("\n".join(lines[1:])).replace("$ROOT", str(ROOT))
    path = setup.rundir / f"{name}.sp"
    path.write_text(f"{lines[0]}\n{setup.header}{body}\n")
    figures = setup.run_file(path)
    # f_low and f_high are left from the capacitor search's last code
    for figure, value in figures.items():
        if figure not in ("f_low", "f_high"):
            print(f"{name}.{figure} = {value:g}")


def sweep(setup):
    cap, _ = bench.choose_cap(setup, "start")
    resonances = bench.tail_sweep(setup, "sweep", cap)
    print(f"tail sweep at {setup.corner} with capacitor code {cap} ({setup.view}, AC poles)")
    print(f"{'code':>4} {'f0 MHz':>9} {'Q':>9} {'gnet uS':>9}")
    for code, r in resonances.items():
        print(f"{code:4d} {r.f0 / 1e6:9.2f} {r.q:9.1f} {r.gnet() * 1e6:9.1f}")
    onset = measure.onset_code(resonances)
    print(f"onset_code = {onset}")
    if onset is not None:
        print(f"held_code = {max(onset - 2, 0)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=[*kit.CORNERS, *kit.CROSSINGS])
    parser.add_argument("--mode", default="narrow", choices=["narrow", "wide"])
    parser.add_argument("--code", default="auto")
    parser.add_argument("--sweep", action="store_true")
    args = parser.parse_args()
    if args.code != "auto" and not (args.code.isdigit() and 0 <= int(args.code) <= 31):
        parser.error("--code is auto or 0 to 31")

    setup = Setup(args.corner, ROOT / "build" / "sim" / args.corner)
    print(f"LIMQA at {setup.corner}: {setup.vdd} V, {setup.temp} C, {setup.view}")
    if args.sweep:
        step("AC over capacitor and tail codes, then the pole fit")
        sweep(setup)
    else:
        if args.mode == "narrow":
            step("NARROW benches: AC sweeps, calibration transient, AC, .noise and kick at the held code")
            sys.argv = ["narrow.py", "--corner", args.corner, "--code", args.code]
            try:
                runpy.run_path(str(ROOT / "benches" / "narrow.py"), run_name="__main__")
            except SystemExit as stop:
                if stop.code:
                    raise SimError("the NARROW bench failed")
        step("WIDE AC at the capacitor code nearest 915 MHz")
        run_deck(setup, "wide")
        step("WIDE .noise at the tank centre")
        run_deck(setup, "noise")
    step(f"decks, logs and waveform tables are in {setup.rundir}")


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError) as failure:
        sys.exit(f"sim: {failure}")
