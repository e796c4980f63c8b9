import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("channel_check", Path(__file__).parent.parent / "benches" / "channel_check.py")
channel_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel_check)

POINTS = 256
STEP = 1e9 / 32


def first_order(frequency, corner=2e9):
    return 1 / (1 + 1j * frequency / corner)


def write_case(folder, gain=1.0, conjugate=False):
    """S21 of a matched first-order low-pass and the pulse response that it
    gives, computed here by the same relation (v(load) = S21 / 2 v(source))."""
    frequency = np.arange(POINTS // 2 + 1) * STEP
    s21 = first_order(frequency)
    time = np.arange(POINTS) / (POINTS * STEP)
    source = np.where((time > 1e-9) & (time < 1.5e-9), 2.0, 0.0)
    response = np.fft.irfft(np.fft.rfft(source) * s21 / 2, n=POINTS) * gain
    if conjugate:
        s21 = np.conj(s21)
    s21_path = folder / "s21.txt"
    s21_path.write_text("\n".join(f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(frequency, s21)) + "\n")
    pulse_path = folder / "pulse.txt"
    pulse_path.write_text("\n".join(f"{t:.9e} {s:.9e} {t:.9e} {r:.9e}" for t, s, r in zip(time, source, response)) + "\n")
    return s21_path, pulse_path


def run(capsys, paths):
    status = channel_check.main([str(path) for path in paths])
    return status, capsys.readouterr().out


def error_of(output):
    return float(output.split("=")[1])


def test_matching_pulse_has_small_error(tmp_path, capsys):
    status, output = run(capsys, write_case(tmp_path))
    assert status == 0 and error_of(output) < 0.1


def test_factor_of_two_is_caught(tmp_path, capsys):
    status, output = run(capsys, write_case(tmp_path, gain=2.0))
    assert status == 0 and error_of(output) == pytest.approx(50, abs=1)


def test_flipped_sign_is_caught(tmp_path, capsys):
    status, output = run(capsys, write_case(tmp_path, gain=-1.0))
    assert status == 0 and error_of(output) == pytest.approx(200, abs=2)


def test_conjugated_s21_is_caught(tmp_path, capsys):
    status, output = run(capsys, write_case(tmp_path, conjugate=True))
    assert status == 0 and error_of(output) > 20


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    s21_path, pulse_path = write_case(tmp_path)
    assert run(capsys, [tmp_path / "none.txt", pulse_path])[0] == 1
    pulse_path.write_text("0 1 0 x\n")
    assert run(capsys, [s21_path, pulse_path])[0] == 1
