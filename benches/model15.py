#!/usr/bin/env python3
"""The Verilog-A model alone on PRBS15, with its long-pattern optical eye.

The model's parameters come from this corner's runs of the receivers, the bias
and the drawn core, made here and kept in this run folder only.
"""

import os
import pathlib
import sys

# this checkout's package, not whichever one pip last installed
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bedpam.deck import SimulationError, environment_path
from bedpam.eye import plot
from bedpam.model import LONG_STEP, ROOT, characterise, model_deck, prbs_body, prbs_run
from bedpam.optics import WaveformError, read_description

STEPS = ROOT / "build" / "stim" / "steps.inc"
STREAM = ROOT / "build" / "stim" / "prbs15_2g5.inc"


def main():
    try:
        header = environment_path("SIGNOFF_HEADER")
        netlist = environment_path("SIGNOFF_NETLIST")
        folder = environment_path("SIGNOFF_DIR")
        parameters, _, _, residual = characterise(folder / "characterise", header, netlist, STEPS,
                                           log=lambda text: print(text, file=sys.stderr))
        description = read_description(STREAM.with_suffix(".json"))
        stop = description["stop"] + 1.5e-9
        model, cpu = prbs_run(
            folder / "model",
            model_deck("model15 bench: Verilog-A model on PRBS15", header, parameters, STREAM,
                       prbs_body("prbs15.raw", stop, step=LONG_STEP), table=True),
            "prbs15.raw", description)
        plot(folder / "model" / "prbs15.raw", STREAM.with_suffix(".json"), folder / "eye_prbs15.png",
             title=f"model, PRBS15, {os.environ.get('SIGNOFF_CORNER', '')}")
    except (SimulationError, WaveformError, OSError) as error:
        print(f"model15: {error}", file=sys.stderr)
        return 1

    print(f"rlm = {model['rlm']:.6g}")
    print(f"calibration_ps = {residual['delay_ps']:.4g}")
    print(f"symbol_errors = {model['symbol_errors']}")
    print(f"cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
