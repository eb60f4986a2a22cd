import os
import sys

from trsw_measures import MeasureError, compression_figures, read_compression

F0 = 2e9
STEP = 20e-9
SETTLE = 10e-9
LEVELS = 13


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_compression(os.path.join(folder, "compression.txt"))
    figures = compression_figures(table, F0, STEP, SETTLE, LEVELS)

    print(f"gain_small_db = {figures['gain_small']:.4f}")
    print(f"gain_20dbm_db = {figures['gain_20dbm']:.4f}")
    print(f"bypass_junction_fwd_v = {figures['junction_forward']:.4f}")
    print(f"bypass_junction_ua = {1e6 * figures['junction_current']:.4g}")
    print(f"bypass_well_fwd_v = {figures['well_forward']:.4f}")
    print(f"bypass_vds_max_v = {figures['vds_max']:.3f}")
    print(f"bypass_vg_max_v = {figures['vg_max']:.3f}")
    print(f"hd2_15dbm_dbc = {figures['hd2_15dbm']:.2f}")
    print(f"ip1db_dbm = {figures['ip1db']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"compression_post: {error}")
