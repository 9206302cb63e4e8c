#!/usr/bin/env python3
"""Model bench: fit the Verilog-A model from block runs, then compare its bandwidth with the transistors'."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, bandwidth, gain_at, load_plot, slew_rate
from measure.post import run_folder
from model.records import CIRCUIT_MARK, RecordError, model_circuit, simulate, with_channel
from model.fit import (
    band_pass_parameters,
    biquad_parameters,
    capacitance,
    ota_parameters,
    second_order_parameters,
    value_at,
)

BLOCK_DECKS = ("ota", "feedback", "buffer")
RANGES = ("100k", "10k")
RATIO_FREQUENCY = 1e3

# bench surroundings, as in bench/channel.inc and the block decks
IREF = 10e-6
LOAD_CAPACITANCE = 5e-12 + 30e-15

# SENSE levels of the buffer's supply runs: VREF, and mid-scale as bench/model/buffer.sp sets
# them; full scale follows the corner's resistors
VREF = 0.3
MID_SCALE = 0.425
FULL_SCALE_CURRENT = {"100k": 2.5e-6, "10k": 25e-6}

# fit bands
OTA_FIT_HIGH = 50e6
SUPPLY_FIT_LOW = 1e3
SUPPLY_FIT_HIGH = 10e6
BUFFER_FIT_HIGH = 50e6
BOOST_FIT_LOW = 300e3
BOOST_FIT_HIGH = 30e6
NODE_FREQUENCY = 10e6
INPUT_FREQUENCY = 1e6
SENSE_LOAD = 1e-12


def operating_point(folder, name):
    plot = load_plot(folder / name)
    return {key.lower(): float(plot.real(key)[0]) for key in plot.data}


def supply_path(frequency, gain, prefix, kind):
    fitted = biquad_parameters(frequency, gain, SUPPLY_FIT_LOW, SUPPLY_FIT_HIGH, kind)
    return {prefix + name: value for name, value in fitted.items()}


def fit_ota(folder):
    gain_plot = load_plot(folder / "ota_gain.raw", "AC Analysis")
    frequency = gain_plot.scale
    gain = gain_plot.complex("v(ota_out)") / (gain_plot.complex("v(inp)") - gain_plot.complex("v(inn)"))
    parameters = ota_parameters(frequency, gain, OTA_FIT_HIGH)
    parameters["ota_error"] = parameters.pop("error")

    # supply gain referred to the input, so the loop acts on it as on the OTA's own
    supply_plot = load_plot(folder / "ota_supply.raw", "AC Analysis")
    supply_frequency = supply_plot.scale
    gain_there = np.array([value_at(frequency, gain, at, "OTA gain") for at in supply_frequency])
    input_referred = supply_plot.complex("v(ota_out)") / supply_plot.complex("v(vdd)") / gain_there
    parameters.update(supply_path(supply_frequency, input_referred, "s", "OTA supply gain"))

    # inverting input, driven alone at one frequency
    input_plot = load_plot(folder / "ota_input.raw", "AC Analysis")
    admittance = -input_plot.complex("i(vinn)")[0] / input_plot.complex("v(inn)")[0]
    parameters["cin_ota"] = admittance.imag / (2.0 * np.pi * input_plot.scale[0])
    if not parameters["cin_ota"] > 0.0:
        raise MeasureError(f"OTA input admittance {admittance:.4g} S is not capacitive")

    point = operating_point(folder, "ota_op.raw")
    parameters["isource"] = point["i(vsource)"]
    parameters["isink"] = -point["i(vsink)"]
    if not (parameters["isource"] > 0.0 and parameters["isink"] > 0.0):
        raise MeasureError(f"OTA output limits have the wrong sign: {point}")
    parameters["viref"] = point["v(iref)"]
    parameters["ota_supply_current"] = point["i(vbias_supply)"] + point["i(vota_supply)"]
    return parameters


def fit_feedback(folder):
    parameters = {}
    admittances = {}
    for name, node in (("100k", "v(xfb.f100)"), ("10k", "v(xfb.f10)")):
        plot = load_plot(folder / f"feedback_force_{name}.raw", "AC Analysis")
        frequency = plot.scale
        resistor_node = plot.complex(node)
        into_in = plot.complex("i(vin)")
        resistance = (resistor_node[0] / into_in[0]).real
        gate = ((plot.complex("v(ota_out)")[0] - resistor_node[0]) / into_in[0]).real
        capacitor = capacitance(frequency, into_in / resistor_node, NODE_FREQUENCY, f"C{name}")
        if not (resistance > 0.0 and gate > 0.0):
            raise MeasureError(f"R{name} or its force gate is not positive: {resistance:.4g}, {gate:.4g}")
        parameters.update(
            {f"r{name[:-1]}": resistance, f"c{name[:-1]}": capacitor, f"rg{name[:-1]}": gate}
        )

        # the sense gate into its 1 pF load
        sense_ratio = value_at(frequency, resistor_node / plot.complex("v(sense)"), NODE_FREQUENCY, "sense") - 1.0
        sense_gate = sense_ratio.imag / (2.0 * np.pi * NODE_FREQUENCY * SENSE_LOAD)
        if not sense_gate > 0.0:
            raise MeasureError(f"the {name} sense gate reads {sense_gate:.4g} Ohm")
        parameters[f"rs{name[:-1]}"] = sense_gate

        # IN's own capacitance: what the IN drive draws beyond both resistor branches
        drive = load_plot(folder / f"feedback_in_{name}.raw", "AC Analysis")
        admittances[name] = (drive.scale, -drive.complex("i(vin)") / drive.complex("v(in)"))

    for name, (frequency, admittance) in admittances.items():
        omega = 2.0 * np.pi * frequency
        selected = name[:-1]
        feedback = 1.0 / parameters[f"r{selected}"] + 1j * omega * parameters[f"c{selected}"]
        branch = 1.0 / (1.0 / feedback + parameters[f"rg{selected}"])
        parameters[f"cin_feedback_{name}"] = capacitance(
            frequency, admittance - branch, INPUT_FREQUENCY, f"IN, {name} range"
        )
    return parameters


def fit_buffer(folder):
    point = operating_point(folder, "buffer_op.raw")
    gain_plot = load_plot(folder / "buffer_gain.raw", "AC Analysis")
    frequency = gain_plot.scale
    sense = gain_plot.complex("v(sense)")
    buffer_gain = gain_plot.complex("v(out)") / sense
    parameters = second_order_parameters(frequency, buffer_gain, BUFFER_FIT_HIGH)
    parameters["buffer_error"] = parameters.pop("error")
    parameters["vshift"] = point["v(out)"] - parameters["gbuf"] * point["v(sense)"]
    parameters["buffer_supply_current"] = point["i(vbufsupply)"]
    parameters["cbuf"] = capacitance(frequency, -gain_plot.complex("i(vbase)") / sense, NODE_FREQUENCY, "buffer input")

    # the rise boost's path from FORCE, with the buffer's own response divided out
    force_plot = load_plot(folder / "buffer_force.raw", "AC Analysis")
    if len(force_plot.scale) != len(frequency) or not np.allclose(force_plot.scale, frequency):
        raise MeasureError("buffer_force.raw and buffer_gain.raw have other frequencies")
    shape = buffer_gain / parameters["gbuf"]
    boost = force_plot.complex("v(out)") / force_plot.complex("v(force)") / shape
    fitted = band_pass_parameters(frequency, boost, BOOST_FIT_LOW, BOOST_FIT_HIGH, "boost path")
    parameters.update(
        {"kboost": fitted["k"], "fboost": fitted["fh"], "fboost_pole": fitted["fp"], "boost_error": fitted["error"]}
    )

    # supply gain at three SENSE levels, a biquad each
    parameters["berror"] = 0.0
    for level in ("dark", "mid", "full"):
        plot = load_plot(folder / f"buffer_supply_{level}.raw", "AC Analysis")
        fitted = biquad_parameters(
            plot.scale, plot.complex("v(out)") / plot.complex("v(vdd)"), SUPPLY_FIT_LOW, SUPPLY_FIT_HIGH,
            f"buffer supply gain, {level}",
        )
        parameters.update({f"b{name}_{level}": fitted[name] for name in ("h0", "h1", "h2", "d1", "d2")})
        parameters["berror"] = max(parameters["berror"], fitted["error"])

    # output resistance, with the 10 kOhm load taken out
    loaded = load_plot(folder / "buffer_output.raw", "AC Analysis").complex("v(out)")[0].real
    parameters["rout"] = loaded * 10e3 / (10e3 - loaded)

    # slew currents into the load, from the 20-80% edges
    step = load_plot(folder / "buffer_step.raw", "Transient Analysis")
    time, out = step.scale, step.real("v(out)")
    parameters["irise"] = LOAD_CAPACITANCE * slew_rate(time, out, 0.5e-6, 1.5e-6, "rise") * 1e6
    parameters["ifall"] = LOAD_CAPACITANCE * slew_rate(time, out, 1.5e-6, 2.5e-6, "fall") * 1e6
    return parameters


MODEL_PARAMETERS = (
    "iref_nominal viref iquiescent a0 fp1 fp2 q2 fz cin isource isink vnominal sh0 sh1 sh2 sd1 sd2 "
    "r100 c100 rg100 rs100 r10 c10 rg10 rs10 gbuf vshift fbuf qbuf cbuf kboost fboost fboost_pole rout irise ifall "
    "sense_dark sense_mid sense_full" + "".join(
        f" bh0_{level} bh1_{level} bh2_{level} bd1_{level} bd2_{level}" for level in ("dark", "mid", "full")
    )
).split()


def model_card(parameters):
    lines = [
        ".subckt risefalltia VDD VSS IN VREF IREF RANGE OUT",
        "Nchannel VDD VSS IN VREF IREF RANGE OUT risefalltia_fitted",
        ".model risefalltia_fitted risefalltia",
    ]
    lines += [f"+ {name}={parameters[name]:.8g}" for name in MODEL_PARAMETERS]
    lines.append(".ends risefalltia")
    return "\n".join(lines) + "\n"


def bandwidths(folder):
    figures = {}
    for name in RANGES:
        plot = load_plot(folder / f"ac_{name}.raw", "AC Analysis")
        response = plot.complex("v(out)")
        figures[name] = bandwidth(plot.scale, response)
        figures[name + "_gain"] = gain_at(plot.scale, response, RATIO_FREQUENCY)
    return figures


def main():
    folder = run_folder()
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # block runs on the corner's netlist
    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    (blocks / "setup.inc").write_text(
        f".include {header}\n.include {netlist}\n.include {ROOT / 'circuit/risefalltia.spice'}\n"
    )
    expected = {
        "ota": ["ota_op.raw", "ota_gain.raw", "ota_supply.raw", "ota_input.raw"],
        "feedback": [f"feedback_{kind}_{name}.raw" for kind in ("force", "in") for name in RANGES],
        "buffer": ["buffer_op.raw", "buffer_gain.raw", "buffer_force.raw", "buffer_output.raw", "buffer_step.raw"]
        + [f"buffer_supply_{level}.raw" for level in ("dark", "mid", "full")],
    }
    parameters = {"iref_nominal": IREF, "vnominal": vdd}
    for name in BLOCK_DECKS:
        simulate((ROOT / f"bench/model/{name}.sp").read_text(), blocks, name, expected[name])
        if name == "feedback":
            parameters.update(fit_feedback(blocks))

            # the buffer's supply runs reach the highest full-scale SENSE level of the two ranges
            full = VREF + max(FULL_SCALE_CURRENT[key] * parameters[f"r{key[:-1]}"] for key in RANGES)
            parameters.update({"sense_dark": VREF, "sense_mid": MID_SCALE, "sense_full": full})
            (blocks / "levels.inc").write_text(f".csparam full_level={full:.6g}\n")
    parameters.update(fit_ota(blocks))
    parameters.update(fit_buffer(blocks))
    parameters["iquiescent"] = parameters["ota_supply_current"] + parameters["buffer_supply_current"]
    parameters["cin"] = parameters["cin_ota"] + 0.5 * (parameters["cin_feedback_100k"] + parameters["cin_feedback_10k"])

    # the model, compiled from source, on the channel's own AC bench
    model = folder / "model"
    model.mkdir(parents=True, exist_ok=True)
    compiled = model / "risefalltia.osdi"
    compiled.unlink(missing_ok=True)
    result = subprocess.run(
        ["openvaf", str(ROOT / "model/risefalltia.va"), "-o", str(compiled)], capture_output=True, text=True
    )
    if result.returncode != 0 or not compiled.is_file():
        raise RecordError(f"openvaf failed: {result.stdout}{result.stderr}")
    card = model / "model.inc"
    card.write_text(model_card(parameters))
    deck = model_circuit(vdd, temperature, card, compiled, with_channel("bench/ac.sp", CIRCUIT_MARK))
    simulate(deck, model, "ac", [f"ac_{name}.raw" for name in RANGES])

    # the transistors at the same corner
    transistors = folder / "transistors"
    deck = with_channel("bench/ac.sp", f".include {blocks / 'setup.inc'}")
    simulate(deck, transistors, "ac", [f"ac_{name}.raw" for name in RANGES])

    model_figures = bandwidths(model)
    transistor_figures = bandwidths(transistors)
    for name in RANGES:
        error = 100.0 * (model_figures[name] / transistor_figures[name] - 1.0)
        print(f"bw_error_{name}_pct = {abs(error):.4g}")
        print(f"bw_offset_{name}_pct = {error:.4g}")
        print(f"model_bw_{name}_mhz = {model_figures[name] * 1e-6:.4g}")
        print(f"transistor_bw_{name}_mhz = {transistor_figures[name] * 1e-6:.4g}")
    print(f"model_gain_ratio = {model_figures['100k_gain'] / model_figures['10k_gain']:.5g}")
    for figure, name, scale in REPORTED:
        print(f"fit_{figure} = {parameters[name] * scale:.5g}")
    return 0


REPORTED = (
    ("ota_gain_v_per_v", "a0", 1.0),
    ("ota_pole1_khz", "fp1", 1e-3),
    ("ota_pole2_mhz", "fp2", 1e-6),
    ("ota_pole2_q", "q2", 1.0),
    ("ota_zero_mhz", "fz", 1e-6),
    ("ota_fit_error_pct", "ota_error", 100.0),
    ("ota_supply_dc_mv_per_v", "sh0", 1e3),
    ("ota_supply_fit_error_pct", "serror", 100.0),
    ("ota_source_limit_ua", "isource", 1e6),
    ("in_capacitance_ff", "cin", 1e15),
    ("r100_kohm", "r100", 1e-3),
    ("c100_pf", "c100", 1e12),
    ("force_gate_100k_kohm", "rg100", 1e-3),
    ("r10_kohm", "r10", 1e-3),
    ("c10_pf", "c10", 1e12),
    ("force_gate_10k_kohm", "rg10", 1e-3),
    ("sense_gate_10k_kohm", "rs10", 1e-3),
    ("buffer_input_ff", "cbuf", 1e15),
    ("buffer_gain_v_per_v", "gbuf", 1.0),
    ("buffer_shift_v", "vshift", 1.0),
    ("buffer_pole_mhz", "fbuf", 1e-6),
    ("buffer_q", "qbuf", 1.0),
    ("buffer_fit_error_pct", "buffer_error", 100.0),
    ("boost_gain_v_per_v", "kboost", 1.0),
    ("boost_corner_mhz", "fboost", 1e-6),
    ("boost_pole_mhz", "fboost_pole", 1e-6),
    ("boost_fit_error_pct", "boost_error", 100.0),
    ("buffer_rout_ohm", "rout", 1.0),
    ("buffer_rise_limit_ua", "irise", 1e6),
    ("buffer_fall_limit_ua", "ifall", 1e6),
    ("buffer_supply_dark_mv_per_v", "bh0_dark", 1e3),
    ("buffer_supply_mid_mv_per_v", "bh0_mid", 1e3),
    ("buffer_supply_full_mv_per_v", "bh0_full", 1e3),
    ("buffer_supply_fit_error_pct", "berror", 100.0),
    ("quiescent_ua", "iquiescent", 1e6),
)


def run():
    try:
        return main()
    except (RecordError, MeasureError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run())
