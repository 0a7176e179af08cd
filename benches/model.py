#!/usr/bin/env python3
"""The Verilog-A model against the transistors on the same PRBS7 stream, at one corner.

The model's parameters come from this corner's runs of the receivers, the bias
and the drawn core, made here and kept in this run folder only.
"""

import pathlib
import sys

# this checkout's package, not whichever one pip last installed
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bedpam.deck import SimulationError, environment_path
from bedpam.model import ROOT, characterise, model_deck, prbs_body, prbs_run, transistor_deck
from bedpam.optics import WaveformError, read_description

STEPS = ROOT / "build" / "stim" / "steps.inc"
STREAM = ROOT / "build" / "stim" / "prbs7_2g5.inc"


def main():
    try:
        header = environment_path("SIGNOFF_HEADER")
        netlist = environment_path("SIGNOFF_NETLIST")
        folder = environment_path("SIGNOFF_DIR")
        parameters, _, _, residual = characterise(folder / "characterise", header, netlist, STEPS,
                                           log=lambda text: print(text, file=sys.stderr))
        description = read_description(STREAM.with_suffix(".json"))
        stop = description["stop"] + 1.5e-9
        transistors, transistor_cpu = prbs_run(
            folder / "transistors",
            transistor_deck("model bench: transistors on PRBS7", header, netlist, STREAM,
                            prbs_body("prbs.raw", stop)),
            "prbs.raw", description)
        model, model_cpu = prbs_run(
            folder / "model",
            model_deck("model bench: Verilog-A model on PRBS7", header, parameters, STREAM,
                       prbs_body("prbs.raw", stop)),
            "prbs.raw", description)
    except (SimulationError, WaveformError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"rlm = {model['rlm']:.6g}")
    print(f"calibration_ps = {residual['delay_ps']:.4g}")
    print(f"rlm_transistor = {transistors['rlm']:.6g}")
    print(f"rlm_error = {abs(model['rlm'] - transistors['rlm']):.6g}")
    print(f"symbol_errors = {model['symbol_errors']}")
    print(f"cpu_ratio = {transistor_cpu / model_cpu:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
