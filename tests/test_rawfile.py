import numpy as np
import pytest

from gosmet.rawfile import RawFileError, read_plot, read_raw


def test_binary_and_ascii_agree(cases):
    binary = read_plot(cases / "square_2us.raw")
    ascii_ = read_plot(cases / "square_2us_ascii.raw")
    assert binary.variables == ["time", "v(out)"]
    assert np.allclose(binary["time"], ascii_["time"])
    assert np.allclose(binary["v(out)"], ascii_["v(out)"])


def test_truncated_file_fails(cases):
    with pytest.raises(RawFileError, match="cut off"):
        read_raw(cases / "truncated.raw")


def test_garbled_header_fails(cases):
    with pytest.raises(RawFileError):
        read_raw(cases / "garbled.raw")


def test_garbled_value_fails(cases):
    with pytest.raises(RawFileError, match="bad value"):
        read_raw(cases / "garbled_ascii.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def test_missing_vector_fails(cases):
    with pytest.raises(RawFileError, match="no vector"):
        read_plot(cases / "square_2us.raw")["v(vcap)"]
