"""Model against transistors: code transitions of the typical ramp in one range.

Run as `python3 -m lapseflash.agreement` from the project root by signoff, with
SIGNOFF_NARROW and the command bench's environment set.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, model, parameters, post, spice, transfer
from .record import RecordError

ROOT = Path(__file__).resolve().parent.parent
PER_LSB, SAMPLES = 8, 124
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def ramp_deck(narrow):
    """The ramp bench's deck at 8 samples per LSB, with the blocks that signoff does not supply.

    The encoder's cells come from the kit's library, whose cells of the clock
    buffer signoff also supplies, so ngspice warns of them and keeps the first.
    """
    text = (ROOT / "benches/ramp.sp").read_text()
    body = text.split("\n", 1)[1]
    replaced = {
        ".param per_lsb = 4": f".param per_lsb = {PER_LSB}",
        ".param samples = 62": f".param samples = {SAMPLES}",
        ".include harness.inc": f".include {ROOT / 'benches/harness.inc'}",
    }
    blocks = [Path(os.environ.get("PDK_ROOT", "/nonexistent"), STDCELLS), ROOT / "build/encoder.sp",
              ROOT / "circuits/lapseflash.sp"]
    replaced[".include blocks.inc"] = "\n".join(f".include {path}" for path in blocks)
    for old, new in replaced.items():
        if old not in body:
            raise RecordError(f"benches/ramp.sp has no line '{old}'")
        body = body.replace(old, new)
    for path in blocks:
        if not path.is_file():
            raise RecordError(f"{path}: missing")
    return f".param narrow={narrow}\n.param fclk_mhz=250\n" + re.sub(r"(?m)^\.end\s*$", "", body)


def main():
    setting = spice.environment()
    narrow = post.environment("SIGNOFF_NARROW", int)
    folder, vdd = setting["folder"], setting["vdd"]

    converter = parameters.converter(setting, narrow, noise=False)

    spice.run(folder, "ramp", ramp_deck(narrow), setting["header"], setting["netlist"])
    data, (times, vin, codes) = post.converted(folder, "ramp.dat", vdd, narrow)
    vin, times, codes = measure.rising_part(vin, times, codes)
    modelled = converter.convert(data["time"], data["v(vin_source)"], times)

    step = transfer.lsb(narrow)
    ideal = transfer.ideal_transitions(narrow)
    transistor_points = measure.ramp_figures(vin, codes, narrow)["transitions"]
    model_points = measure.ramp_figures(vin, modelled, narrow)["transitions"]
    print("transistor transition errors (LSB): " + " ".join(f"{x:+.3f}" for x in (transistor_points - ideal) / step))
    print("model transition errors (LSB):      " + " ".join(f"{x:+.3f}" for x in (model_points - ideal) / step))
    print(f"resolution_lsb = {1 / PER_LSB:.6g}")
    print(f"unit_ohm = {converter.ladder.unit_ohm:.6g}")
    print(f"ladder_error_lsb = {model.ladder_error_lsb(folder / 'parameters.json', narrow):.6g}")
    print(f"column_tau_ns = {1e9 * converter.column_tau_s:.6g}")
    print(f"max_transition_error_lsb = {float(np.max(np.abs(model_points - transistor_points)) / step):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.command("agreement", main))
