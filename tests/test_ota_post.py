# ---------------------------------------------------------------------------
# test_ota_post.py : known answers for the OTA bench figures
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from esphal.measure import RecordError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "ota_post.py"
spec = importlib.util.spec_from_file_location("ota_post", SCRIPT)
ota_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ota_post)

FREQUENCY = np.logspace(1, 10, 181)


def one_pole(dc_gain, unity):
    return dc_gain / (1 + 1j * FREQUENCY * dc_gain / unity)


def write(folder, name, values):
    rows = [f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(FREQUENCY, values)]
    (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")


def write_bench(folder, gains=None, errors=None):
    """Every record of one run, with 85 dB and 110 MHz unless given."""
    gains = gains or {}
    errors = errors or {}
    for network in ota_post.NETWORKS:
        for suffix in ("", "_low", "_high"):
            name = f"gain_{network}{suffix}"
            write(folder, name, one_pole(10 ** (gains.get(name, 85) / 20), 110e6))
        for loop in ["dm", "cm", "cmfb"] + ota_post.BOOSTERS:
            write(folder, f"loop_{loop}_{network}", one_pole(1e3, 50e6))
        (folder / f"op_{network}.txt").write_text(
            f"cm_error = {errors.get(network, 1.0):e}\nsupply = 2.800000e+02\n")
    power = [("n.xint.xm1.nsg13_lv_pmos", 3e-6), ("n.xint.xm2.nsg13_lv_pmos", 3e-6),
             ("n.xint.xm3.nsg13_lv_nmos", 3e-6), ("n.xint.xs_ug1n.nsg13_lv_nmos", 9e-6)]
    lines = []
    for path, rms in power:
        lines += [f"onoise_total_{path} = {rms:e}", f"onoise_total_{path}_idid = {rms:e}"]
    (folder / "noise_dump.txt").write_text("\n".join(lines) + "\n")


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    ota_post.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_figures_of_a_known_bench(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["dc_gain_db"] == pytest.approx(85, abs=0.01)
    assert figures["crossover_dump_mhz"] == pytest.approx(50, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(90, abs=0.5)
    assert figures["noise_factor"] == pytest.approx(1.5)
    assert figures["supply_ua"] == pytest.approx(280)


def test_gain_is_the_worst_of_networks_and_extremes(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, gains={"gain_hold_low": 79, "gain_dump_high": 81})
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["dc_gain_low_db"] == pytest.approx(79, abs=0.01)
    assert figures["dc_gain_high_db"] == pytest.approx(81, abs=0.01)
    assert figures["dc_gain_db"] == pytest.approx(79, abs=0.01)

    write_bench(tmp_path, gains={"gain_hold_low": 81, "gain_dump_high": 79, "gain_sample": 80})
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["dc_gain_db"] == pytest.approx(79, abs=0.01)
    assert figures["dc_gain_sample_db"] == pytest.approx(80, abs=0.01)


def test_common_mode_error_keeps_the_larger_magnitude_and_its_sign(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, errors={"sample": -12.0, "hold": 8.0})
    assert run_main(tmp_path, monkeypatch, capsys)["cm_error_mv"] == pytest.approx(-12.0)
    write_bench(tmp_path, errors={"sample": -8.0, "hold": 12.0})
    assert run_main(tmp_path, monkeypatch, capsys)["cm_error_mv"] == pytest.approx(12.0)


def test_missing_or_garbled_records_fail(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    (tmp_path / "gain_dump_low.txt").unlink()
    with pytest.raises(RecordError):
        run_main(tmp_path, monkeypatch, capsys)

    write_bench(tmp_path)
    (tmp_path / "op_hold.txt").write_text("cm_error = fast\n")
    with pytest.raises(RecordError):
        run_main(tmp_path, monkeypatch, capsys)

    write_bench(tmp_path)
    (tmp_path / "noise_dump.txt").write_text("")
    with pytest.raises(RecordError):
        run_main(tmp_path, monkeypatch, capsys)
