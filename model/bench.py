# ----------------------------------------------------------------------------
# bench.py  model bench: block runs, model figures, transistor THD
# ----------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import amplifier
from model import parameters as parameter_file
from model import spectrum

ROOT = parameter_file.ROOT
THD_DECK = ROOT / "bench" / "thd.sp"
THD_CYCLES = 8


# ----------------------------------------------------------------------------
# Transistor THD
# ----------------------------------------------------------------------------

def transistor_thd(folder):
    """THD of the thd bench's own record at 2 MHz and 0.85 V input CM."""
    lines = THD_DECK.read_text().splitlines()
    deck = folder / "tone.sp"
    deck.write_text("\n".join(
        ["* kahconveyamp model: transistor THD, the thd bench at 2 MHz and 0.85 V",
         f".include {os.environ['SIGNOFF_HEADER']}",
         f".include {os.environ['SIGNOFF_NETLIST']}"] + lines[1:]) + "\n")
    parameter_file.run_ngspice(deck, ("thd.txt", "thd_x.txt"))
    values = []
    for name in ("thd.txt", "thd_x.txt"):
        time, value = spectrum.read_record(folder / name)
        amplitudes = spectrum.harmonics(time, value, amplifier.TONE,
                                        amplifier.HARMONIC_COUNT, THD_CYCLES)
        values.append(spectrum.thd_db(amplitudes))
    return values


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def fitted_figures(parameters):
    loop = {f"loop_gain_{mhz}mhz": float(abs(amplifier.loop_gain(parameters, mhz * 1e6)))
            for mhz in (2, 4, 6)}
    return {
        "gain_error_db": 20 * np.log10(parameters["gain_1mhz"] / parameter_file.NOMINAL_GAIN),
        "pole_mhz": parameters["pole_frequency"] / 1e6,
        "pole_q": parameters["pole_q"],
        **loop,
        "loop_phase_6mhz_deg": float(np.degrees(np.angle(amplifier.loop_gain(parameters, 6e6)))),
        "noise_nv": parameters["noise_density"] * 1e9,
        "output_offset_mv": parameters["output_offset"] * 1e3,
        "supply_current_ma": parameters["supply_current"] * 1e3,
        "static_drive_hd3_dbc": parameter_file.static_hd3_db(parameters["static_drive"]),
        "static_copy_hd3_dbc": parameter_file.static_hd3_db(parameters["static_copy"]),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bench: SIGNOFF_DIR is not set (run through signoff sim)", file=sys.stderr)
        return 1
    folder = pathlib.Path(folder)
    try:
        parameters = parameter_file.extract(folder)
        parameter_file.save(parameters, folder / "parameters.json",
                             f"by model/bench.py from the block runs at {parameters['corner']} "
                             "(make model-parameters copies the tt file); do not edit")
        model = amplifier.figures(parameters)
        static_thd, _ = amplifier.thd(parameter_file.with_static_slopes(parameters))
        output_thd, node_thd = transistor_thd(folder)
        values = {
            "thd_error_db": abs(model["thd_model_dbc"] - output_thd),
            "thd_model_dbc": model["thd_model_dbc"],
            "thd_transistor_dbc": output_thd,
            "thd_x_model_dbc": model["thd_x_model_dbc"],
            "thd_x_transistor_dbc": node_thd,
            "thd_static_model_dbc": static_thd,
            "im3_dbc": model["im3_dbc"],
            "dynamic_range_db": model["dynamic_range_db"],
            **fitted_figures(parameters),
        }
        amplifier.print_figures(values)
    except (parameter_file.ParameterError, spectrum.SpectrumError, amplifier.ModelError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
