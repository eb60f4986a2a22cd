import pytest

from benchfiles import run_post

FREQUENCIES = [1.8e9, 1.9e9, 2.0e9, 2.1e9, 2.2e9]


def magnitude(loss_db):
    return 10.0 ** (-loss_db / 20.0)


def write_s2p(path, s21_db, s12_db, points=FREQUENCIES):
    """A flat two-port: S21 and S12 as losses in dB, reflections that match neither."""
    lines = ["# HZ S MA R 50"]
    for frequency in points:
        lines.append(f"{frequency:.6e} 0.2 10 {magnitude(s21_db):.8f} -30 {magnitude(s12_db):.8f} -30 0.3 15")
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, il_tx, il_rx, iso_rx, iso_tx):
    # port 1 is the antenna and port 2 the throw; the other direction carries a wrong value
    write_s2p(folder / "tx_on_tx.s2p", s21_db=il_tx + 7.0, s12_db=il_tx)
    write_s2p(folder / "rx_on_rx.s2p", s21_db=il_rx, s12_db=il_rx + 7.0)
    write_s2p(folder / "tx_on_rx.s2p", s21_db=iso_rx, s12_db=iso_rx - 9.0)
    write_s2p(folder / "rx_on_tx.s2p", s21_db=iso_tx, s12_db=iso_tx - 9.0)


def figures(folder):
    result = run_post("sparam_post.py", folder)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("il_tx, il_rx, iso_rx, iso_tx", [(1.2, 0.8, 25.0, 31.0), (0.8, 1.2, 31.0, 25.0)])
def test_figures_and_worst_in_both_orders(tmp_path, il_tx, il_rx, iso_rx, iso_tx):
    write_run(tmp_path, il_tx, il_rx, iso_rx, iso_tx)
    values = figures(tmp_path)
    assert values["il_tx_db"] == pytest.approx(il_tx, abs=1e-4)
    assert values["il_rx_db"] == pytest.approx(il_rx, abs=1e-4)
    assert values["iso_rx_db"] == pytest.approx(iso_rx, abs=1e-3)
    assert values["iso_tx_db"] == pytest.approx(iso_tx, abs=1e-3)
    assert values["il_db"] == pytest.approx(1.2, abs=1e-4)
    assert values["iso_db"] == pytest.approx(25.0, abs=1e-3)


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, 1.2, 0.8, 25.0, 31.0)
    (tmp_path / "rx_on_tx.s2p").unlink()
    result = run_post("sparam_post.py", tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("sparam_post: ")
    assert "rx_on_tx.s2p" in result.stderr


def test_short_sweep_fails(tmp_path):
    write_run(tmp_path, 1.2, 0.8, 25.0, 31.0)
    write_s2p(tmp_path / "tx_on_tx.s2p", s21_db=8.2, s12_db=1.2, points=FREQUENCIES[:4])
    result = run_post("sparam_post.py", tmp_path)
    assert result.returncode != 0
    assert "4 frequency points, 5 expected" in result.stderr
