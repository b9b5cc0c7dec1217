"""Channel model: fit from the transistors, then compare."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import fit, measure

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "hesmar_channel.osdi"
FIT_BODY = ROOT / "benches" / "model_fit.spice"
RUN_BODY = ROOT / "benches" / "model_run.spice"
PSEUDO_BODY = ROOT / "benches" / "model_pseudo.spice"
MODEL_NAME = "hesmar_channel_fit"

# bench constants, as in benches/fixture.spice
ELECTRODE_OHMS = 10e6
ELECTRODE_FARADS = 4.7e-9
LOAD_FARADS = 10e-12

# differential sine peak of the swing run, as in benches/model_fit.spice
SWING_DRIVE_V = 0.06


def run_ngspice(deck, log):
    """Run one deck in its folder; any failure or error line stops the bench."""
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    text = Path(log).read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise fit.FitError(f"ngspice failed on {deck.name} ({detail}); see {log}")


def write_fit_deck(folder, header, netlist):
    deck = folder / "fit.sp"
    deck.write_text(f"* Hesmar model fit\n.include {header}\n.include {netlist}\n.include {FIT_BODY}\n.end\n")
    return deck


def write_pseudo_deck(folder, header, netlist, return_dc):
    deck = folder / "pseudo.sp"
    deck.write_text(f"* Hesmar pseudo-resistor I-V\n.include {header}\n.include {netlist}\n"
                    f".param return_dc={return_dc:.6f}\n.include {PSEUDO_BODY}\n.end\n")
    return deck


def fit_corner(folder):
    """Model parameters and the transistors' figures from the fit deck's output."""
    op = measure.read_settings(folder / "op.txt", ["temp_c", "v_return", "v_out", "v_out_cm", "idd"])
    ota = measure.read_settings(folder / "ota.txt", ["cg"])

    ac_path = folder / "ac.txt"
    ac = measure.read_wrdata(ac_path)
    frequency = measure.frequency_scale(measure.vector(ac, "frequency", ac_path), ac_path)
    gain = measure.vector(ac, "gain", ac_path, "complex")
    ota_gain = measure.vector(ac, "ota_gain", ac_path, "complex")
    follower = measure.vector(ac, "follower", ac_path, "complex")
    transistors = measure.measure_ac(frequency, gain)

    gate_path = folder / "gate.txt"
    gate = measure.read_wrdata(gate_path)
    gate_frequency = measure.frequency_scale(measure.vector(gate, "frequency", gate_path), gate_path)
    g_gate = measure.vector(gate, "g_gate", gate_path)
    cin = float(np.median(np.abs(measure.vector(gate, "cin_f", gate_path, "any"))))
    cf_probe = float(np.median(np.abs(measure.vector(gate, "cf_f", gate_path, "any"))))

    noise_path = folder / "noise.txt"
    noise = measure.read_wrdata(noise_path)
    noise_frequency = measure.frequency_scale(measure.vector(noise, "frequency", noise_path), noise_path)
    density = np.abs(measure.vector(noise, "inoise", noise_path, "any"))
    vn = measure.measure_noise(noise_frequency, density, gate_frequency, g_gate, cin, op["temp_c"])

    iv_off = measure.read_wrdata(folder / "iv_off.txt")
    iv_on = measure.read_wrdata(folder / "iv_on.txt")
    swing_data = measure.read_wrdata(folder / "swing.txt")

    # input network
    at_reference = int(np.argmin(np.abs(np.log(frequency / measure.REFERENCE_HZ))))
    cf = fit.feedback_capacitance(cin, ota["cg"], gain[at_reference], ota_gain[at_reference])
    follower_gain = float(follower[at_reference].real)
    if not 0.5 < follower_gain < 1.5:
        raise fit.FitError(f"return follower gain {follower_gain:.3g} at {measure.REFERENCE_HZ:g} Hz is not near 1")

    # pseudo-resistor
    pseudo = fit.fit_pseudo_off(measure.vector(iv_off, "v-sweep", "iv_off.txt"),
                                measure.vector(iv_off, "current", "iv_off.txt"))
    gon = fit.fit_pseudo_on(measure.vector(iv_on, "v-sweep", "iv_on.txt"),
                            measure.vector(iv_on, "current", "iv_on.txt"))

    # amplifier and swing
    loop = fit.open_loop(frequency, ota_gain)
    drive = fit.amplifier(loop["a0"], loop["gbw_hz"], LOAD_FARADS + cf, temp_c=op["temp_c"])
    levels = fit.swing([measure.vector(swing_data, "v(outp)", "swing.txt"),
                        measure.vector(swing_data, "v(outn)", "swing.txt")],
                       abs(gain[at_reference]) * SWING_DRIVE_V / 2)
    returns = fit.swing([measure.vector(swing_data, "v(xdut.lsp)", "swing.txt"),
                         measure.vector(swing_data, "v(xdut.lsn)", "swing.txt")],
                        follower_gain * abs(gain[at_reference]) * SWING_DRIVE_V / 2)

    # noise: amplifier part after the electrodes, then the gate junctions
    electrodes = fit.electrode_density(noise_frequency, ELECTRODE_OHMS, ELECTRODE_FARADS, op["temp_c"])
    spectrum = fit.fit_noise(noise_frequency, density ** 2 - electrodes, measure.NOISE_BAND_HZ)
    inside = (gate_frequency >= measure.NOISE_BAND_HZ[0]) & (gate_frequency <= measure.NOISE_BAND_HZ[1])
    g_junction = float(np.median(g_gate[inside]))

    parameters = {
        "cin": cin, "cf": cf, "cg": ota["cg"],
        "follower": follower_gain, "v_shift": follower_gain * op["v_out"] - op["v_return"],
        "v_return_high": returns["v_high"], "v_return_low": returns["v_low"], "is": pseudo["is"], "nvt": pseudo["nvt"], "gleak": pseudo["gleak"], "gon": gon,
        "gm": drive["gm"], "ro": drive["ro"], "imax": drive["imax"], "gcm": drive["gm"],
        "v_out_cm": op["v_out_cm"],
        "v_high": levels["v_high"], "v_low": levels["v_low"],
        "s_white": spectrum["s_white"], "k_flicker": spectrum["k_flicker"], "g_junction": g_junction,
        "idd": op["idd"],
    }
    figures = {
        "gain_transistor_db": transistors["gain_db"],
        "f_low_transistor_hz": transistors["f_low_hz"],
        "f_high_transistor_hz": transistors["f_high_hz"],
        "vn_transistor_uvrms": vn["vn_uvrms"],
        "cf_probe_ff": cf_probe * 1e15,
        "cf_fit_ff": cf * 1e15,
    }
    return parameters, figures, op["temp_c"]


def model_card(parameters):
    fields = " ".join(f"{name}={value:.6e}" for name, value in parameters.items())
    return f"* Hesmar channel model card, written by hesmar/model.py from the transistor fit\n" \
           f".model {MODEL_NAME} hesmar_channel {fields}\n"


def write_run_deck(folder, card, vdd, temp_c, body=RUN_BODY):
    deck = folder / "model.sp"
    deck.write_text(
        "* Hesmar model run\n"
        ".control\npre_osdi " + str(OSDI) + "\n.endc\n"
        f".param vdd={vdd}\n.temp {temp_c}\n.option gmin=1e-15\n"
        f".include {card}\n.include {body}\n.end\n")
    return deck


def compare(folder, transistor_figures):
    """Gain, corners and integrated noise of the model run against the transistors."""
    ac_path = folder / "model_ac.txt"
    ac = measure.read_wrdata(ac_path)
    frequency = measure.frequency_scale(measure.vector(ac, "frequency", ac_path), ac_path)
    model = measure.measure_ac(frequency, measure.vector(ac, "gain", ac_path, "complex"))
    noise_path = folder / "model_noise.txt"
    noise = measure.read_wrdata(noise_path)
    noise_frequency = measure.frequency_scale(measure.vector(noise, "frequency", noise_path), noise_path)
    density = np.abs(measure.vector(noise, "inoise", noise_path, "any"))
    vn_model = math.sqrt(measure.band_power(noise_frequency, density, measure.NOISE_BAND_HZ)) * 1e6
    figures = {
        "noise_error_pct": fit.noise_error_pct(vn_model, transistor_figures["vn_transistor_uvrms"]),
        "vn_model_uvrms": vn_model,
        "gain_db": model["gain_db"],
        "f_low_hz": model["f_low_hz"],
        "f_high_hz": model["f_high_hz"],
    }
    return figures | transistor_figures


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m hesmar.model", description=__doc__).parse_args(argv)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "corner")
    except (KeyError, ValueError) as error:
        print(f"model: error: signoff environment incomplete ({error})", file=sys.stderr)
        return 1
    try:
        if not OSDI.is_file():
            raise fit.FitError(f"{OSDI} is missing: run make model")
        print(f"model {corner}: transistor runs")
        run_ngspice(write_fit_deck(folder, header, netlist), folder / "fit.log")
        return_dc = measure.read_settings(folder / "op.txt", ["v_return"])["v_return"]
        run_ngspice(write_pseudo_deck(folder, header, netlist, return_dc), folder / "pseudo.log")
        parameters, transistor_figures, temp_c = fit_corner(folder)
        card = folder / "model_card.spice"
        card.write_text(model_card(parameters))
        print(f"model {corner}: model card written, model runs")
        run_ngspice(write_run_deck(folder, card, vdd, temp_c), folder / "model.log")
        figures = measure.finite(compare(folder, transistor_figures))
    except (measure.MeasureError, OSError) as error:
        print(f"model {corner}: error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
