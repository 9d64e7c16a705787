import numpy as np
import pytest

from kerf.waveform import WaveformError, crossings, first_crossing, read_wrdata


def write(path, text):
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    table = read_wrdata(write(tmp_path / "t.txt", " time v(a) v(B)\n 0 0 1\n 1e-9 1.8 0\n"))
    assert list(table["v(b)"]) == [1.0, 0.0]
    assert table["time"][1] == pytest.approx(1e-9)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 0\n",
    " time v(a)\n 0 0\n 1e-9\n",
    " time v(a)\n 0 0\n 1e-9 garbage\n",
    " time v(a)\n 1e-9 0\n 0 1\n",
])
def test_bad_tables_fail(tmp_path, text):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path / "t.txt", text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "none.txt")


def test_crossing_times_and_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert crossings(time, signal, 1.0, "rise") == pytest.approx([0.5])
    assert crossings(time, signal, 1.0, "fall") == pytest.approx([2.5])
    assert crossings(time, signal, 1.0) == pytest.approx([0.5, 2.5])
    assert crossings(time, signal, 1.0, after=1.0) == pytest.approx([2.5])
    assert crossings(time, signal, 0.5, "rise") == pytest.approx([0.25])


def test_truncated_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    ramp = np.linspace(0, 0.8, 11)
    with pytest.raises(WaveformError):
        first_crossing(time, ramp, 0.9, "rise")
    assert first_crossing(time, ramp, 0.4, "rise") == pytest.approx(0.5e-9)
