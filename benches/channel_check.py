#!/usr/bin/env python3
"""Compare the channel's simulated pulse response with an inverse FFT of its S21.

usage: channel_check.py S21_FILE PULSE_FILE

S21_FILE holds ngspice wrdata columns (frequency, real, imaginary) for each S21
vector on the grid k*df, k = 0..N/2. PULSE_FILE holds (time, value) columns: the
open-circuit source voltage first, then one response for each S21 vector, all
between the same 40 ohm ports (the bare channel, then optionally the channel
with its end capacitors). Prints one error figure for each response and exits
non-zero when the data is missing, garbled or off the grid.
"""
import sys

import numpy as np


class DataError(Exception):
    pass


def read_columns(path, group):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError('cannot read %s: %s' % (path, error))
    if not rows:
        raise DataError('%s is empty' % path)
    width = len(rows[0])
    if width == 0 or width % group:
        raise DataError('%s has %d columns, not a multiple of %d' % (path, width, group))
    if any(len(row) != width for row in rows):
        raise DataError('%s has rows of unequal length' % path)
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise DataError('%s holds a value that is not a number' % path)
    if not np.all(np.isfinite(data)):
        raise DataError('%s holds a value that is not finite' % path)
    return data


def read_s21(path):
    data = read_columns(path, 3)
    frequency = data[:, 0]
    for column in range(3, data.shape[1], 3):
        if not np.array_equal(data[:, column], frequency):
            raise DataError('%s: S21 vectors are on different frequencies' % path)
    if len(frequency) < 3 or frequency[0] != 0.0:
        raise DataError('%s: the grid must start at 0 Hz and hold at least 3 points' % path)
    step = frequency[-1]/(len(frequency) - 1)
    # wrdata keeps 9 digits, so allow a little rounding
    if step <= 0 or np.max(np.abs(frequency - step*np.arange(len(frequency)))) > 1e-5*step:
        raise DataError('%s: the frequency grid is not uniform' % path)
    vectors = [data[:, column + 1] + 1j*data[:, column + 2] for column in range(0, data.shape[1], 3)]
    return step, vectors


def read_pulse(path):
    data = read_columns(path, 2)
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise DataError('%s: waveforms are on different time points' % path)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise DataError('%s: time is not increasing' % path)
    return time, [data[:, column + 1] for column in range(0, data.shape[1], 2)]


def predicted_response(step, s21, time, source):
    points = 2*(len(s21) - 1)
    interval = 1.0/(points*step)
    grid = np.arange(points)*interval
    if time[0] > 0 or time[-1] < grid[-1]*(1 - 1e-6):
        raise DataError('the pulse run covers %.4g s, the FFT window needs %.4g s' % (time[-1], grid[-1]))
    spectrum = np.fft.rfft(np.interp(grid, time, source))
    # S21 = 2 v(load)/v(source) between matched ports
    return grid, np.fft.irfft(spectrum*s21/2, n=points)


def error_pct(step, s21, time, source, response):
    grid, predicted = predicted_response(step, s21, time, source)
    simulated = np.interp(grid, time, response)
    peak = np.max(np.abs(simulated))
    if peak <= 0:
        raise DataError('the simulated pulse response is zero')
    return 100*np.max(np.abs(predicted - simulated))/peak


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        step, vectors = read_s21(arguments[0])
        time, waveforms = read_pulse(arguments[1])
        if len(waveforms) != len(vectors) + 1:
            raise DataError('%d responses for %d S21 vectors' % (len(waveforms) - 1, len(vectors)))
        names = ['pulse_fft_error_pct', 'pulse_pads_fft_error_pct'][:len(vectors)]
        if len(vectors) > len(names):
            raise DataError('%d S21 vectors, at most %d are known' % (len(vectors), len(names)))
        results = [error_pct(step, s21, time, waveforms[0], response)
                   for s21, response in zip(vectors, waveforms[1:])]
    except DataError as error:
        print('channel_check: %s' % error, file=sys.stderr)
        return 1
    for name, value in zip(names, results):
        print('%s = %.4f' % (name, value))
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
