import os
import sys

from trsw_measures import MeasureError, loss_db, read_touchstone, worst

F0 = 2e9
POINTS = 5
ANTENNA = 1
THROW = 2


def loss(folder, name, to_port, from_port):
    network = read_touchstone(os.path.join(folder, name), POINTS)
    return loss_db(network, F0, to_port, from_port)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # on throw from its port to the antenna, and from the antenna to the off throw
    il_tx = loss(folder, "tx_on_tx.s2p", ANTENNA, THROW)
    il_rx = loss(folder, "rx_on_rx.s2p", THROW, ANTENNA)
    iso_rx = loss(folder, "tx_on_rx.s2p", THROW, ANTENNA)
    iso_tx = loss(folder, "rx_on_tx.s2p", THROW, ANTENNA)

    print(f"il_tx_db = {il_tx:.4f}")
    print(f"il_rx_db = {il_rx:.4f}")
    print(f"iso_rx_db = {iso_rx:.3f}")
    print(f"iso_tx_db = {iso_tx:.3f}")
    print(f"il_db = {worst([il_tx, il_rx], 'max'):.4f}")
    print(f"iso_db = {worst([iso_rx, iso_tx], 'min'):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"sparam_post: {error}")
