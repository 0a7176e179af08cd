#!/usr/bin/env python3
"""The Verilog-A model at one corner: against the transistors on PRBS7, or alone on PRBS15.

The model's parameters come from this corner's runs of the receivers, the bias
and the drawn core, made here and kept in this run folder only.
"""

import argparse
import os
import pathlib
import sys

# this checkout's package, not whichever one pip last installed
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bedpam.deck import SimulationError, environment_path
from bedpam.eye import plot
from bedpam.model import LONG_STEP, ROOT, characterise, model_deck, prbs_body, prbs_run, transistor_deck
from bedpam.optics import WaveformError, read_description

STEPS = ROOT / "build" / "stim" / "steps.inc"
PRBS7 = ROOT / "build" / "stim" / "prbs7_2g5.inc"
PRBS15 = ROOT / "build" / "stim" / "prbs15_2g5.inc"


def against_transistors(folder, header, netlist, parameters):
    description = read_description(PRBS7.with_suffix(".json"))
    stop = description["stop"] + 1.5e-9
    transistors, transistor_cpu = prbs_run(
        folder / "transistors",
        transistor_deck("model bench: transistors on PRBS7", header, netlist, PRBS7, prbs_body("prbs.raw", stop)),
        "prbs.raw", description)
    model, model_cpu = prbs_run(
        folder / "model",
        model_deck("model bench: Verilog-A model on PRBS7", header, parameters, PRBS7, prbs_body("prbs.raw", stop)),
        "prbs.raw", description)
    return {"rlm": model["rlm"], "rlm_transistor": transistors["rlm"],
            "rlm_error": abs(model["rlm"] - transistors["rlm"]), "symbol_errors": model["symbol_errors"],
            "cpu_ratio": transistor_cpu / model_cpu}


def long_pattern(folder, header, parameters):
    description = read_description(PRBS15.with_suffix(".json"))
    stop = description["stop"] + 1.5e-9
    model, cpu = prbs_run(
        folder / "model",
        model_deck("model15 bench: Verilog-A model on PRBS15", header, parameters, PRBS15,
                   prbs_body("prbs15.raw", stop, step=LONG_STEP), table=True),
        "prbs15.raw", description)
    plot(folder / "model" / "prbs15.raw", PRBS15.with_suffix(".json"), folder / "eye_prbs15.png",
         title=f"model, PRBS15, {os.environ.get('SIGNOFF_CORNER', '')}, parameters from the extracted core")
    return {"rlm": model["rlm"], "symbol_errors": model["symbol_errors"], "cpu_s": cpu}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--prbs15", action="store_true", help="the model alone on PRBS15, with its eye")
    args = parser.parse_args(argv)
    name = "model15" if args.prbs15 else "model"
    try:
        header = environment_path("SIGNOFF_HEADER")
        netlist = environment_path("SIGNOFF_NETLIST")
        folder = environment_path("SIGNOFF_DIR")
        parameters, _, _, residual = characterise(folder / "characterise", header, netlist, STEPS,
                                                  log=lambda text: print(text, file=sys.stderr))
        if args.prbs15:
            figures = long_pattern(folder, header, parameters)
        else:
            figures = against_transistors(folder, header, netlist, parameters)
    except (SimulationError, WaveformError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    # with no lane fitted there is no residual to print, and the model's RLM tells the rest
    if residual is None:
        print(f"{name}: no lane followed its input in the transistor run, so none was fitted", file=sys.stderr)
    else:
        figures["calibration_ps"] = residual["delay_ps"]
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
