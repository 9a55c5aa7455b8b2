import pytest

from cocshaper.plot_figures import FigureError, read_columns, read_figure, read_pulses

PULSES = "pulse 5 99.78 4.06 1.056\nnoise\npulse 100 99.78 81.85 1.012\npulse 500 99.78 401.5 0.943\n"


def test_pulses():
    pulses = read_pulses(PULSES)
    assert pulses[100] == (99.78, 81.85, 1.012)
    assert pulses[500][1] > pulses[5][1]


@pytest.mark.parametrize("text", [
    PULSES.replace("pulse 100", "pulse 200"),
    PULSES + "pulse 100 99.78 81.85 1.012\n",
    PULSES.replace("81.85", "81,85"),
    PULSES.replace("81.85 ", ""),
    PULSES.replace("81.85", "nan"),
    "",
])
def test_bad_pulses_fail(text):
    with pytest.raises(FigureError):
        read_pulses(text)


def test_columns(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("".join(f" {index}e-9 {index * 2}e-3 \n" for index in range(5)) + " 4e-9 8e-3\n")
    time, value = read_columns(path, 5)
    assert len(time) == 6
    assert value[3] == pytest.approx(6e-3)


@pytest.mark.parametrize("text", [
    " 1e3 1e-6\n 2e3 1e-6\n",
    " 1e3 1e-6\n 2e3 1e-6\n 1.5e3 1e-6\n",
    " 1e3 1e-6\n 2e3 x\n 3e3 1e-6\n",
    " 1e3\n 2e3\n 3e3\n",
])
def test_bad_columns_fail(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    with pytest.raises(FigureError):
        read_columns(path, 3)


def test_missing_columns_fail(tmp_path):
    with pytest.raises(FigureError):
        read_columns(tmp_path / "absent.dat", 3)


def test_figure():
    assert read_figure("noise_rms_mv = 1.70552\n", "noise_rms_mv") == pytest.approx(1.70552)
    for text in ("", "noise_rms_mv = 1\nnoise_rms_mv = 2\n", "noise_rms_mv = nan\n"):
        with pytest.raises(FigureError):
            read_figure(text, "noise_rms_mv")


# Peaking time against the code

def codes_table(tmp_path, rows=None):
    rows = rows if rows is not None else [
        (corner, code, 1.0 + 0.01 * (16 - code)) for corner in ("tt", "ss_cold", "ff_hot")
        for code in range(32)]
    path = tmp_path / "codes.csv"
    path.write_text("corner,code,peaking_us\n" + "".join(f"{c},{k},{v}\n" for c, k, v in rows))
    return path


def test_codes_by_corner_and_code(tmp_path):
    from cocshaper.plot_figures import read_codes
    times = read_codes(codes_table(tmp_path))
    assert times["ss_cold"][0] == pytest.approx(1.16)
    assert times["ff_hot"][31] == pytest.approx(0.85)
    assert len(times["tt"]) == 32


def test_codes_with_a_missing_code_or_garbled_value_fail(tmp_path):
    from cocshaper.plot_figures import read_codes
    rows = [(corner, code, 1.0) for corner in ("tt", "ss_cold", "ff_hot") for code in range(32)]
    with pytest.raises(FigureError):
        read_codes(codes_table(tmp_path, rows[:-1]))
    with pytest.raises(FigureError):
        read_codes(codes_table(tmp_path, rows[:5] + [("tt", 5, "1,0")] + rows[6:]))
    with pytest.raises(FigureError):
        read_codes(tmp_path / "absent.csv")
