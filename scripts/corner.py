#!/usr/bin/env python3
"""Prints the ngspice lines of one corner of the specification table, for decks run outside signoff."""
import os
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "lapseflash.limits.toml"
MODELS = "{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
CELLS = "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SECTIONS = {"tt": "typ", "wcs": "wcs", "bcs": "bcs"}


def header(name):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SystemExit(f"no corner {name!r}; the table has {', '.join(corners)}")
    corner = corners[name]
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
    if len(sys.argv) != 2:
        raise SystemExit("usage: corner.py NAME")
    sys.stdout.write(header(sys.argv[1]))
