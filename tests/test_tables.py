import numpy as np
import pytest

from model import training
from model.prbs import PERIOD, gray_symbols
from model.tables import TableError, TableLink


def small_link(rotation=3):
    symbols = gray_symbols(PERIOD)[(np.arange(2 * PERIOD) + rotation) % PERIOD]
    levels = (symbols - 1.5) * 1000
    samples = np.tile(np.rint(levels).astype(np.int32), (8, 64, 1))
    samples[:, 20:40, :] += np.where(np.arange(2 * PERIOD) % 3 == 0, 250, -250)
    thresholds = np.tile((np.arange(128) - 64) * 37, (2, 3, 1)).astype(np.int32)
    offsets = np.array([[100, -50, 20], [0, 30, -40]], dtype=np.int32)
    return TableLink(samples, thresholds, offsets, np.array([5, -7], dtype=np.int32), rotation, 161.0)


def test_tables_keep_their_values_through_a_file(tmp_path):
    link = small_link()
    link.save(tmp_path / "link.npz")
    again = TableLink.load(tmp_path / "link.npz")
    assert (again.samples == link.samples).all() and (again.thresholds == link.thresholds).all()
    assert (again.offsets == link.offsets).all() and (again.trim == link.trim).all()
    assert again.rotation == 3 and again.settle_ns == 161.0
    assert training.exhaustive(again) == training.exhaustive(link)


def test_hex_words_are_sixteen_bit_twos_complement(tmp_path):
    link = small_link()
    link.write_hex(tmp_path)
    offsets = (tmp_path / "offsets.hex").read_text().split()
    assert offsets == ["0064", "ffce", "0014", "0000", "001e", "ffd8"]
    samples = (tmp_path / "samples.hex").read_text().split()
    assert len(samples) == 8 * 64 * 2 * PERIOD
    # boost 0, delay 0, UI 0 carries symbol 3 with rotation 3 (gray_symbols)
    first = int(samples[0], 16)
    assert first - (1 << 16 if first >= 1 << 15 else 0) == link.samples[0, 0, 0]
    assert len((tmp_path / "thresholds.hex").read_text().split()) == 768


def test_a_symbol_shift_keeps_the_eye_and_moves_the_rotation():
    link = small_link()
    shifted = link.varied(symbol_shift=10)
    assert shifted.rotation == (3 + 20) % PERIOD
    assert training.exhaustive(shifted) == training.exhaustive(link)
    closer = link.varied(delay_shift=5)
    assert (closer.samples[:, 15] == link.samples[:, 20]).all()
    assert (closer.samples[:, 63] == link.samples[:, 63]).all()


def test_gain_and_shift_scale_about_zero():
    link = small_link()
    louder = link.varied(gain=2.0, shift_mv=1.0)
    assert (louder.samples == 2 * link.samples + 10).all()


def test_garbled_tables_raise(tmp_path):
    link = small_link()
    with pytest.raises(TableError):
        TableLink(link.samples[:, :63], link.thresholds, link.offsets, link.trim, 3)
    with pytest.raises(TableError):
        TableLink(link.samples.astype(float), link.thresholds, link.offsets, link.trim, 3)
    with pytest.raises(TableError):
        TableLink(link.samples * 100, link.thresholds, link.offsets, link.trim, 3)
    with pytest.raises(TableError):
        TableLink(link.samples, link.thresholds, link.offsets, link.trim, 127)
    with pytest.raises(TableError):
        TableLink.load(tmp_path / "missing.npz")
    (tmp_path / "garbled.npz").write_bytes(b"not an archive")
    with pytest.raises(TableError):
        TableLink.load(tmp_path / "garbled.npz")


RESULTS = """phase 0 word_clocks 46580 delay 39
bit 0 boost 2 status 0 evaluations 44 codes 22 65 107 22 65 107 zeros 64 64 64 64 64 64 margins 18 19 19 density -41 1 43 -40 1 43
bit 1 boost 3 status 6 evaluations 293 codes 17 60 111 18 60 112 zeros 58 60 70 59 59 70 margins -5 16 16 density -38 0 39 -40 2 40
"""


def test_results_read_back_field_by_field(tmp_path):
    from model.tables import read_results
    path = tmp_path / "results.txt"
    path.write_text(RESULTS)
    phases = read_results(path)
    assert len(phases) == 1 and phases[0]["word_clocks"] == 46580 and phases[0]["delay"] == 39
    first, second = phases[0]["bits"]
    assert first["boost"] == 2 and second["boost"] == 3 and second["status"] == 6
    assert first["codes"][1, 2] == 107 and second["zeros"][0, 0] == 58
    assert list(second["margins"]) == [-5, 16, 16] and second["density"][1, 0] == -40


@pytest.mark.parametrize("text", [
    "",
    RESULTS.replace("margins 18 19 19", "margins 18 19"),
    RESULTS.replace("bit 1", "bit 2"),
    RESULTS.replace("evaluations 44", "evaluations x"),
    RESULTS + "bit 2 boost 1\n",
    "phase 0 word_clocks 5 delay 3\n",
])
def test_garbled_results_raise(tmp_path, text):
    from model.tables import read_results
    path = tmp_path / "results.txt"
    path.write_text(text)
    with pytest.raises(TableError):
        read_results(path)
    with pytest.raises(TableError):
        read_results(tmp_path / "missing.txt")
