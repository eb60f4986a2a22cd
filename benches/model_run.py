import os
import subprocess
import sys
from pathlib import Path

from switching_run import SPICEINIT, deck, simulate

from trsw_measures import MeasureError, read_table, tone_amplitude, turn_on_time, worst
from trsw_measures.model import (calibrated_code, fit_capacitance, fit_conductance, fit_gate_network,
                                 fit_width_law, indexed, loss_settle_time, model_card, read_figures,
                                 write_parameters)
from trsw_measures.spectra import harmonic_dbc
from trsw_measures.switching import excess_loss_db

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "trsw_spdt.va"

F0 = 2e9
EDGE = 40.5e-9
SETTLED_SPAN = 20e-9
GATE_LEVELS = 12
OFFSETS = 7
WIDTH_CODES = 4

# the off stacks see about 1.8 V peak at 15 dBm
SIGNAL_SPAN = 2.0

# parameters that the Verilog-A module takes, in its own order
MODEL_PARAMETERS = [
    "ls_rise", "ls_fall",
    "series_k", "series_vth", "series_n", "series_theta",
    "shunt_k", "shunt_vth", "shunt_n", "shunt_theta",
    "series_c0", "series_c1", "series_c2", "ant_c0", "ant_c1", "ant_c2", "port_c0", "port_c1", "port_c2",
    "series_tau_drive", "series_tau_common", "series_tau_bypassed", "series_tau_gate",
    "shunt_tau_drive", "shunt_tau_common", "shunt_tau_bypassed", "shunt_tau_gate",
    "series_follower_vth", "shunt_follower_vth",
    "width0", "width_step", "settle",
]

# the transistors' turn-on run stops 250 ns after the edge, at the specification's limit, and the
# model's runs 2.5 us after it
CORE_STOP = "290n"


def throw_parameters(folder):
    names = [f"{prefix}_{k}" for prefix in ("gate_v", "series_g", "shunt_g") for k in range(GATE_LEVELS)]
    names += [f"{prefix}_{k}" for prefix in ("offset_v", "series_c", "ant_c", "on_c") for k in range(OFFSETS)]
    figures = read_figures(folder / "model_throw.log", names)
    gate_v = indexed(figures, "gate_v", GATE_LEVELS)
    series = fit_conductance(gate_v, indexed(figures, "series_g", GATE_LEVELS))
    shunt = fit_conductance(gate_v, indexed(figures, "shunt_g", GATE_LEVELS))

    # an on throw's capacitance to ground, less the antenna side of an off throw, is its port side
    offset = indexed(figures, "offset_v", OFFSETS)
    ant = indexed(figures, "ant_c", OFFSETS)
    series_c = fit_capacitance(offset, indexed(figures, "series_c", OFFSETS), SIGNAL_SPAN)
    ant_c = fit_capacitance(offset, ant, SIGNAL_SPAN)
    port_c = fit_capacitance(offset, indexed(figures, "on_c", OFFSETS) - ant, SIGNAL_SPAN)

    parameters = {}
    for branch, fit in (("series", series), ("shunt", shunt)):
        for key in ("k", "vth", "n", "theta"):
            parameters[f"{branch}_{key}"] = fit[key]
    for name, coefficients in (("series", series_c), ("ant", ant_c), ("port", port_c)):
        for order, value in enumerate(coefficients):
            parameters[f"{name}_c{order}"] = value
    parameters["ron_series_ohm"] = 1.0 / float(indexed(figures, "series_g", GATE_LEVELS)[-1])
    return parameters


def gate_parameters(folder):
    names = ["vddh_v", "drive_edge_ns", "ls_rise_ns", "ls_fall_ns", "series_fall_ns", "shunt_fall_ns",
             "series_held_v", "shunt_held_v", "series_gate_ns", "shunt_gate_ns", "series_common_ns",
             "shunt_common_ns"]
    figures = read_figures(folder / "model_gates.log", names)
    vddh = figures["vddh_v"]
    parameters = {"ls_rise": 1e-9 * figures["ls_rise_ns"], "ls_fall": 1e-9 * figures["ls_fall_ns"]}

    # the level shifter's output over the bypassed falls, timed from its edge
    drive = read_table(folder / "model_gates_drive.txt", ["xcore.ctrl_hb"], min_rows=100)
    drive_time = drive["time"] - 1e-9 * figures["drive_edge_ns"]

    for branch in ("series", "shunt"):
        fit = fit_gate_network(vddh, 1e-9 * figures[f"{branch}_gate_ns"], 1e-9 * figures[f"{branch}_common_ns"],
                               1e-9 * figures[f"{branch}_fall_ns"], figures[f"{branch}_held_v"], drive_time,
                               drive["xcore.ctrl_hb"])
        parameters[f"{branch}_tau_drive"] = fit["tau_drive"]
        parameters[f"{branch}_tau_common"] = fit["tau_common"]
        parameters[f"{branch}_tau_bypassed"] = fit["tau_bypassed"]
        parameters[f"{branch}_tau_gate"] = fit["tau_gate"]
        parameters[f"{branch}_follower_vth"] = fit["follower_vth"]
    return parameters


def calibration_parameters(folder):
    names = [f"{prefix}_{k}" for prefix in ("code", "width_ns") for k in range(WIDTH_CODES)]
    figures = read_figures(folder / "model_oneshot.log", names)
    width0, step = fit_width_law(indexed(figures, "code", WIDTH_CODES),
                                 1e-9 * indexed(figures, "width_ns", WIDTH_CODES))
    settle = 1e-9 * read_figures(folder / "model_replica.log", ["replica_settle_ns"])["replica_settle_ns"]
    return {"width0": width0, "width_step": step, "settle": settle}


def final_amplitude(path, column):
    table = read_table(path, [column], min_rows=100)
    time = table["time"]
    return tone_amplitude(time, table[column], F0, time[-1] - SETTLED_SPAN, time[-1])


def turn_on(path, column, final, level, edge, after=None):
    """Turn-on time and the excess loss 100 ns after the edge, from a run's table."""
    table = read_table(path, ["ctrl", column], min_rows=1000)
    time, ctrl, rf = table["time"], table["ctrl"], table[column]
    ton = turn_on_time(time, ctrl, rf, F0, level, final, edge, 1e-9)
    return ton, excess_loss_db(time, rf, F0, final, EDGE + 100e-9), table


def compile_model(folder):
    target = folder / "trsw_spdt.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed on {MODEL_SOURCE.name}: {result.stderr.strip()[-400:]}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2

    # block runs
    for name in ("model_throw", "model_gates", "model_oneshot", "model_replica"):
        simulate(deck(f"{name}.sp", folder, f"{name}.sp"))

    # fits
    parameters = {}
    parameters.update(throw_parameters(folder))
    parameters.update(gate_parameters(folder))
    parameters.update(calibration_parameters(folder))
    code = calibrated_code(parameters["width0"], parameters["width_step"], parameters["settle"])
    parameters["code"] = code
    write_parameters(folder / "model_params.json", parameters)
    (folder / "model_card.spice").write_text(model_card("trsw_spdt_fit", parameters, MODEL_PARAMETERS))

    # the transistors: the core and the one-shot at the calibrated code, receive on from a settled
    # transmit state
    simulate(deck("model_settled.sp", folder, "model_settled.sp"))
    simulate(deck("switching_edges.sp", folder, "core_receive.sp",
                  {"code": code, "second": "1", "stop": CORE_STOP, "initial": 1, "rf_tx": 0}))
    os.replace(folder / "edges.txt", folder / "core_receive.txt")

    # the model
    compile_model(folder)
    simulate(deck("model_switch.sp", folder, "model_switch.sp"))
    report(folder, parameters, level)


def report(folder, parameters, level):
    """Print the fit, then the model's figures, then its agreement with the transistors.

    A transistor edge that does not turn on within its run leaves the agreement unprinted, so
    that its row fails as unmeasured while the fitted figures still show.
    """
    code = parameters["code"]
    model_code = read_figures(folder / "model_switch.log", ["model_code"])["model_code"]
    if model_code != code:
        raise MeasureError(f"the model calibrates to code {model_code:g}, the fit to {code}")

    for name in MODEL_PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")
    print(f"code = {code}")
    print(f"bypassed_tau_ns = {1e9 * parameters['series_tau_bypassed']:.3f}")
    print(f"shunt_bypassed_tau_ns = {1e9 * parameters['shunt_tau_bypassed']:.3f}")
    print(f"drive_tau_ns = {1e9 * parameters['series_tau_drive']:.3f}")
    print(f"shunt_drive_tau_ns = {1e9 * parameters['shunt_tau_drive']:.3f}")
    print(f"width_ns = {1e9 * (parameters['width0'] + code * parameters['width_step']):.3f}")
    print(f"settle_ns = {1e9 * parameters['settle']:.3f}")

    # the model
    final_rx = final_amplitude(folder / "model_settled_rx.txt", "rx")
    final_tx = final_amplitude(folder / "model_settled_tx.txt", "ant")
    model_rx, loss_rx, edge_rx = turn_on(folder / "model_edge_rx.txt", "rx", final_rx, level, "fall")
    model_tx, loss_tx, edge_tx = turn_on(folder / "model_edge_tx.txt", "ant", final_tx, level, "rise")
    settle_rx = loss_settle_time(edge_rx["time"], edge_rx["rx"], F0, final_rx, EDGE)
    settle_tx = loss_settle_time(edge_tx["time"], edge_tx["ant"], F0, final_tx, EDGE)
    hd2 = read_table(folder / "model_hd2.txt", ["ant"], min_rows=1000)
    hd2_dbc = harmonic_dbc(hd2["time"], hd2["ant"], F0, 2, hd2["time"][-1] - SETTLED_SPAN, hd2["time"][-1])
    print(f"ton_rx_ns = {1e9 * model_rx:.3f}")
    print(f"ton_tx_ns = {1e9 * model_tx:.3f}")
    print(f"ton_ns = {1e9 * worst([model_rx, model_tx], 'max'):.3f}")
    print(f"excess_loss_100ns_db = {worst([loss_rx, loss_tx], 'max'):.4f}")
    print(f"loss_settle_ns = {1e9 * worst([settle_rx, settle_tx], 'max'):.2f}")
    print(f"hd2_dbc = {hd2_dbc:.2f}")
    sys.stdout.flush()

    # the transistors, receive on
    try:
        final = final_amplitude(folder / "settled_rx.txt", "rx")
        core_rx, core_loss, _ = turn_on(folder / "core_receive.txt", "rx", final, level, "fall")
    except MeasureError as error:
        print(f"model_run: the transistors' turn-on: {error}; no agreement figure", file=sys.stderr)
        return
    print(f"transistor_ton_ns = {1e9 * core_rx:.3f}")
    print(f"transistor_excess_loss_100ns_db = {core_loss:.4f}")
    print(f"ton_error_pct = {100 * abs(model_rx - core_rx) / core_rx:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"model_run: {error}")
