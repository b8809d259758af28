"""Kit header for benches run outside signoff: the same corners as the locked limits."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# name: (process, vdd, temp, passive corner)
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom"),
    "ss": ("ss", 1.62, -40, "high"),
    "ff": ("ff", 1.98, 85, "low"),
}

# crossings the specification's ranges allow, run outside CI
CROSSINGS = {
    "ss_1v98": ("ss", 1.98, -40, "high"),
    "ff_1v62": ("ff", 1.62, 85, "low"),
    "ss_plow": ("ss", 1.62, -40, "low"),
    "ff_phigh": ("ff", 1.98, 85, "high"),
    "tt_phigh": ("tt", 1.8, 27, "high"),
    "tt_plow": ("tt", 1.8, 27, "low"),
}


def corner(name):
    known = {**CORNERS, **CROSSINGS}
    if name not in known:
        raise SystemExit(f"unknown corner '{name}' ({', '.join(known)})")
    return known[name]


def header(name, temp=None, vdd=None):
    """The kit's process section with its res and cap corners swapped in, .temp and vdd."""
    process, corner_vdd, corner_temp, passive = corner(name)
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    text = (lib / "sky130.lib.spice").read_text().splitlines()
    start = text.index(f".lib {process}") + 1
    body = []
    for line in text[start:]:
        if line.split()[:1] == [".endl"]:
            break
        line = re.sub(r"^\.(lib|include) (\S+)", lambda m: f".{m[1]} {lib}/{m[2]}", line)
        # the kit's process sections carry nominal passives, so the res/cap corner is swapped in
        typical = "typical" if passive == "nom" else passive
        line = line.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        line = line.replace("res_typical__cap_typical", f"res_{typical}__cap_{typical}")
        body.append(line)
    body.append(f".temp {corner_temp if temp is None else temp}")
    body.append(f".param vdd={corner_vdd if vdd is None else vdd}")
    return "\n".join(body) + "\n"


if __name__ == "__main__":
    sys.stdout.write(header(*sys.argv[1:2]))
