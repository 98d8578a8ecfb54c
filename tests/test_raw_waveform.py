# ==============================================================================
# test_raw_waveform.py  Tests of the raw reader and edge finder
# ==============================================================================
import numpy as np
import pytest

from measure import raw, waveform


def write_raw(path, names, rows, binary=True, declared=None):
    rows = np.asarray(rows, dtype=float)
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {declared or len(names)}", f"No. Points: {rows.shape[0]}",
             "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(rows.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for point, row in enumerate(rows):
                handle.write(f" {point}\t{row[0]:.12e}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{value:.12e}\n".encode())


@pytest.mark.parametrize("binary", [True, False])
def test_reads_both_formats(tmp_path, binary):
    path = tmp_path / "run.raw"
    # more points than vectors, so that a transposed read shows
    rows = [[0, 0.1, -1], [1e-9, 0.2, -2], [2e-9, 0.3, -3], [3e-9, 0.4, -4]]
    write_raw(path, ["time", "v(xp)", "v(OUTP)"], rows, binary=binary)
    data = raw.read(path)
    assert list(data["time"]) == pytest.approx([0, 1e-9, 2e-9, 3e-9])
    assert list(data["v(xp)"]) == pytest.approx([0.1, 0.2, 0.3, 0.4])
    assert raw.vector(data, "v(outp)")[2] == pytest.approx(-3)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1], [1, 2]])
    with pytest.raises(raw.RawError):
        raw.vector(raw.read(path), "v(b)")


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1], [1, 2], [2, 3]])
    data = path.read_bytes()
    path.write_bytes(data[:-20])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1], [1, 2]], declared=3)
    with pytest.raises(raw.RawError):
        raw.read(path)
    # values enough for the three declared vectors, so only the listing is short
    write_raw(path, ["time", "v(a)"], [[0, 1, 5], [1, 2, 6]], declared=3)
    with pytest.raises(raw.RawError):
        raw.read(path)
    path.write_bytes(b"not a raw file\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_crossings_find_edges_and_direction():
    time = np.array([0, 1, 2, 3, 4], dtype=float)
    value = np.array([0, 1, 0, 1, 0], dtype=float)
    assert list(waveform.crossings(time, value, 0.25, "rise")) == pytest.approx([0.25, 2.25])
    assert list(waveform.crossings(time, value, 0.25, "fall")) == pytest.approx([1.75, 3.75])
    with pytest.raises(ValueError):
        waveform.crossings(time, value, 0.5, "up")


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 2.0])
    value = np.array([0.0, 4.0])
    assert waveform.sample(time, value, [0.5, 1.5]) == pytest.approx([1.0, 3.0])
    with pytest.raises(ValueError):
        waveform.sample(time, value, [3.0])
    with pytest.raises(ValueError):
        waveform.sample(time, value, [-0.5, 1.0])


def test_logic_uses_half_supply():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.5, 0.7])
    assert list(waveform.logic(time, value, [1.0, 2.0], 1.2)) == [0, 1]
