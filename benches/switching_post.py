import os
import sys

from trsw_measures import (MeasureError, held_copy, read_edges, read_held, read_settled, read_switching,
                           retrigger_turn_on, settled_amplitude, switching_figures, worst)

F0 = 2e9
CLOCK_PERIOD = 100e-9


def named(name, measure, *args):
    """A measure whose errors name the file it read."""
    try:
        return measure(*args)
    except MeasureError as error:
        message = str(error)
        raise MeasureError(message if name in message else f"{name}: {message}") from None


def settled(folder, name, column):
    table = read_settled(os.path.join(folder, name), column)
    return named(name, settled_amplitude, table, column, F0)


def held(folder, name, column, level, edge, throw):
    gates = [f"xcore.{throw}.xdrawn.gs{index}" for index in range(1, 5)]
    table = read_held(os.path.join(folder, name), column, gates)
    return named(name, held_copy, table, column, level, edge, gates)


def retrigger(folder, name, column, final, level, first_edge):
    table = read_edges(os.path.join(folder, name))
    return named(name, retrigger_turn_on, table, column, final, F0, level, first_edge)


def reference(folder, level):
    """Settled amplitudes and held-bypass copies from the core's own runs."""
    return {
        "final_tx": settled(folder, "settled_tx.txt", "ant"),
        "final_rx": settled(folder, "settled_rx.txt", "rx"),
        "held_tx": held(folder, "held_tx.txt", "xcore.gsc_tx", level, "rise", "xthtx"),
        "held_rx": held(folder, "held_rx.txt", "xcore.gsc_rx", level, "fall", "xthrx"),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_switching(os.path.join(folder, "switching.txt"))
    level = float(table["level18"][-1]) / 2
    finals = reference(folder, level)
    receive = read_edges(os.path.join(folder, "receive.txt"))
    figures = named("switching.txt and receive.txt", switching_figures, table, receive, finals, F0, CLOCK_PERIOD)

    # a second control edge at 80% of the pulse, into each throw
    delay_rx, retrigger_rx = retrigger(folder, "retrigger_rx.txt", "rx", finals["final_rx"], level, "rise")
    delay_tx, retrigger_tx = retrigger(folder, "retrigger_tx.txt", "ant", finals["final_tx"], level, "fall")

    print(f"cycles = {figures['cycles']}")
    print(f"code = {figures['code']}")
    print(f"cal_err = {figures['cal_err']}")
    print(f"width_ns = {figures['width'] * 1e9:.3f}")
    print(f"ton_tx_ns = {figures['ton_tx'] * 1e9:.3f}")
    print(f"ton_rx_ns = {figures['ton_rx'] * 1e9:.3f}")
    print(f"ton_ns = {figures['ton'] * 1e9:.3f}")
    print(f"gate_at_pulse_end_v = {figures['gate_at_pulse_end']:.4f}")
    print(f"gate_ratio = {figures['gate_ratio']:.4f}")
    print(f"width_over_rise_min = {figures['width_over_rise_min']:.4f}")
    print(f"width_over_rise_max = {figures['width_over_rise_max']:.4f}")
    print(f"width_spare_ns = {figures['width_spare'] * 1e9:.3f}")
    print(f"offgoing_gate_at_90_v = {figures['offgoing_gate_at_90']:.4f}")
    print(f"excess_loss_100ns_db = {figures['excess_loss'][0]:.4f}")
    print(f"excess_loss_400ns_db = {figures['excess_loss'][1]:.4f}")
    print(f"retrigger_delay_ns = {worst([delay_rx, delay_tx], 'min') * 1e9:.3f}")
    print(f"ton_retrigger_rx_ns = {retrigger_rx * 1e9:.3f}")
    print(f"ton_retrigger_tx_ns = {retrigger_tx * 1e9:.3f}")
    print(f"ton_retrigger_ns = {worst([retrigger_rx, retrigger_tx], 'max') * 1e9:.3f}")
    print(f"receive_switched = {figures['receive_switched']}")
    print(f"works = {figures['works']}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"switching: {error}", file=sys.stderr)
        sys.exit(1)
