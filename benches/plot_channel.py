#!/usr/bin/env python3
"""Generates doc/channel_loss.png, the channel's |S21| from 10 MHz to 4 GHz.

usage: plot_channel.py S21_LOG_FILE [PNG]

S21_LOG_FILE is the s21_log.txt that channel_s21.sp writes (frequency, real,
imaginary) for the bare channel between 40 ohm ports.
"""
import sys

import numpy as np
import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt


def main(arguments):
    if len(arguments) not in (1, 2):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    output = arguments[1] if len(arguments) == 2 else 'doc/channel_loss.png'
    try:
        data = np.loadtxt(arguments[0], ndmin=2)
    except (OSError, ValueError) as error:
        print('plot_channel: %s' % error, file=sys.stderr)
        return 1
    if data.shape[1] != 3 or len(data) < 10 or not np.all(np.isfinite(data)):
        print('plot_channel: expected finite (frequency, real, imaginary) rows', file=sys.stderr)
        return 1
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] > 10e6*1.001 or frequency[-1] < 4e9*0.999:
        print('plot_channel: the sweep must rise from 10 MHz to 4 GHz', file=sys.stderr)
        return 1
    loss = 20*np.log10(np.abs(data[:, 1] + 1j*data[:, 2]))
    at_1ghz = np.interp(np.log10(1e9), np.log10(frequency), loss)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(frequency, loss, color='tab:blue')
    axes.plot([1e9], [at_1ghz], 'o', color='tab:red')
    axes.annotate('%.2f dB at 1 GHz' % at_1ghz, (1e9, at_1ghz), textcoords='offset points',
                  xytext=(-110, -18))
    axes.set_xlim(10e6, 4e9)
    axes.set_xlabel('frequency (Hz)')
    axes.set_ylabel('|S21| (dB)')
    axes.set_title('DQ channel between 40 ohm ports, without end capacitors')
    axes.grid(True, which='both', alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
