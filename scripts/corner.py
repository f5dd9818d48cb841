#!/usr/bin/env python3
"""Prints the ngspice lines of one corner of the specification table or of one crossing, for decks run outside signoff."""
import os
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "lapseflash.limits.toml"
MODELS = "{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
CELLS = "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SECTIONS = {"tt": "typ", "wcs": "wcs", "bcs": "bcs"}
FIELDS = ("process", "vdd", "temp", "res", "cap")

# CROSSINGS
# Run once outside CI by `make crossings`. Each stays inside 1.08 to 1.32 V and -20 to 100 C.
# A crossing that shares its name with a corner of the limits file must match it exactly.
CROSSINGS = {
    "ss_cold": {
        "process": "ss", "vdd": 1.08, "temp": -20, "res": "wcs", "cap": "wcs",
        "reason": "highest thresholds at the low supply leave the input pairs and mirrors the least headroom",
    },
    "ff_hot_low": {
        "process": "ff", "vdd": 1.08, "temp": 100, "res": "bcs", "cap": "bcs",
        "reason": "lowest thresholds and most leakage, with the least supply above the preamplifier loads",
    },
    "ff_wcs": {
        "process": "ff", "vdd": 1.08, "temp": 100, "res": "wcs", "cap": "wcs",
        "reason": "high rppd, raised further by heat, carries the fast tails' current, so the loads drop most under the low supply",
    },
    "ss_bcs": {
        "process": "ss", "vdd": 1.08, "temp": 100, "res": "bcs", "cap": "bcs",
        "reason": "the weakest range switches and the least preamplifier gm meet the lowest rppd, so switch error is largest and gain least",
    },
}


def limits_corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def lookup(name):
    corners = limits_corners()
    if name in corners:
        corner = corners[name]
        if name in CROSSINGS:
            crossing = CROSSINGS[name]
            mismatched = [field for field in FIELDS if corner.get(field, "tt") != crossing[field]]
            if mismatched:
                raise SystemExit(f"crossing {name!r} differs from the limits corner in {', '.join(mismatched)}")
        return corner
    if name in CROSSINGS:
        return CROSSINGS[name]
    raise SystemExit(f"no corner {name!r}; the table has {', '.join(corners)} and the crossings "
                     f"{', '.join(CROSSINGS)}")


def header(name):
    corner = lookup(name)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = MODELS.format(pdk=pdk)
    passive = SECTIONS[corner.get("res", "tt")]
    capacitor = SECTIONS[corner.get("cap", "tt")]
    return "\n".join([
        f"* corner {name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{capacitor}",
        f".temp {corner['temp']}",
        f".param vdd = {corner['vdd']}",
        f".include {CELLS.format(pdk=pdk)}",
        "",
    ])


if __name__ == "__main__":
    if sys.argv[1:] == ["--crossings"]:
        for name in CROSSINGS:
            lookup(name)
            print(name)
    elif len(sys.argv) == 2 and not sys.argv[1].startswith("-"):
        sys.stdout.write(header(sys.argv[1]))
    else:
        raise SystemExit("usage: corner.py NAME | corner.py --crossings")
