import pytest

from model import plot_tuning


# bands of m = 4 + band units at 50 MHz a unit at 0.85 V, 37% a volt
def curve_lines():
    lines = ["band,vctrl_v,frequency_hz"]
    for band in range(16):
        for vctrl in (0.45, 0.85, 1.25):
            lines.append(f"{band},{vctrl},{(4 + band) * 50e6 * (1 + 0.37 * (vctrl - 0.85)):.6g}")
    return lines


@pytest.fixture
def curves_csv(tmp_path):
    path = tmp_path / "curves.csv"
    path.write_text("\n".join(curve_lines()) + "\n")
    return path


def test_reads_every_band_in_order_of_vctrl(curves_csv):
    curves = plot_tuning.read_curves(curves_csv)
    assert sorted(curves) == list(range(16))
    vctrl, frequency = zip(*curves[7])
    assert vctrl == (0.45, 0.85, 1.25)
    assert frequency[1] == pytest.approx(550e6)
    assert frequency[0] < frequency[1] < frequency[2]


def test_rows_out_of_order_are_sorted(tmp_path, curves_csv):
    lines = curve_lines()
    path = tmp_path / "reversed.csv"
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    assert plot_tuning.read_curves(path) == plot_tuning.read_curves(curves_csv)


@pytest.mark.parametrize("change", ["drop_band", "garbled", "no_header", "negative"])
def test_bad_input_fails(tmp_path, change):
    lines = curve_lines()
    if change == "drop_band":
        lines = [line for line in lines if not line.startswith("15,")]
    elif change == "garbled":
        lines[5] = "4,0.85,fast"
    elif change == "no_header":
        lines = lines[1:]
    else:
        lines[5] = lines[5].rsplit(",", 1)[0] + ",-1e8"
    path = tmp_path / "bad.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        plot_tuning.read_curves(path)


def test_missing_file_fails_with_a_message(tmp_path, capsys):
    status = plot_tuning.main([str(tmp_path / "out.png"), f"typical={tmp_path / 'none.csv'}"])
    assert status == 1
    assert "model.plot_tuning" in capsys.readouterr().err


def test_plot_is_written(tmp_path, curves_csv):
    output = tmp_path / "tuning.png"
    status = plot_tuning.main([str(output), f"typical={curves_csv}", f"slow={curves_csv}"])
    assert status == 0
    assert output.stat().st_size > 1000
