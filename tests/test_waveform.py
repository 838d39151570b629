import numpy as np
import pytest

from model.waveform import read_wrdata

HEADER = " time              v(a)              v(b)              i(vdd)           \n"
ROWS = (
    " 0.0000000000e+00  0.0000000000e+00  0.0000000000e+00 -1.0000000000e-03 \n"
    " 1.0000000000e-12  1.2000000000e+00  2.5000000000e-03 -1.0000000000e-03 \n"
    " 2.0000000000e-12  1.2000000000e+00  4.9000000000e-03 -1.5000000000e-03 \n"
)


def write(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    return path


def test_ngspice_format(tmp_path):
    data = read_wrdata(write(tmp_path, HEADER + ROWS))
    assert list(data) == ["time", "v(a)", "v(b)", "i(vdd)"]
    assert np.array_equal(data["time"], [0.0, 1e-12, 2e-12])
    assert np.array_equal(data["v(b)"], [0.0, 2.5e-3, 4.9e-3])
    assert np.array_equal(data["i(vdd)"], [-1e-3, -1e-3, -1.5e-3])


def test_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n\n",
        HEADER,
        HEADER + ROWS.replace("4.9000000000e-03", "4.9e-03x"),
        HEADER + ROWS + " 3.0e-12  1.2  5.0e-3\n",
        HEADER + ROWS + " 3.0e-12  1.2  5.0e-3 -1.0e-3  0.0\n",
        HEADER + ROWS.replace("4.9000000000e-03", "nan"),
        HEADER + ROWS.replace("2.0000000000e-12", "1.0000000000e-12"),
        HEADER + ROWS.replace("2.0000000000e-12", "0.5000000000e-12"),
        HEADER.replace("time", "v(x)") + ROWS,
    ],
    ids=["empty", "blank", "header only", "non-numeric", "short row", "long row", "nan",
         "time repeated", "time falling", "no time column"],
)
def test_garbled_file(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text))
