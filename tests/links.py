import numpy as np

from model.prbs import PERIOD, gray_symbols


class PulseLink:
    """Link from a two-pole channel and CTLE pulse response, sampled 40 DLY codes a UI."""

    boost_codes = 8
    delay_codes = 64
    dac_codes = 128

    def __init__(self, rotation=5, level_mv=110.0, offsets=((20, -20, 14), (-17, 20, -20)), vref_mv=8.0,
                 phase_codes=0.0, step_mv=3.7, pole_ui=0.6, rise_ui=0.5, trim_mv=(0.4, -0.3)):
        reference = gray_symbols(PERIOD)
        self.rotation = rotation
        self.symbols = reference[(np.arange(2 * PERIOD) + rotation) % PERIOD].astype(int)
        self.level_mv = level_mv
        self.offset_mv = np.array(offsets, dtype=float)
        self.vref_mv = vref_mv
        self.phase_codes = phase_codes
        self.step_mv = step_mv
        self.pole_ui = pole_ui
        self.rise_ui = rise_ui
        self.trim_sample_mv = np.array(trim_mv, dtype=float)
        self.gain = np.array([[0.01, -0.02, 0.015], [-0.01, 0.02, 0.0]])

    def integral(self, time, boost):
        zero, pole, peak = 0.11 * boost, self.pole_ui, 0.2
        time = np.maximum(time, 0.0)
        return (time - (pole - zero) / (pole - peak) * pole * (1 - np.exp(-time / pole))
                - (peak - zero) / (peak - pole) * peak * (1 - np.exp(-time / peak)))

    def step_response(self, time, boost):
        return (self.integral(time, boost) - self.integral(time - self.rise_ui, boost)) / self.rise_ui

    def pulse(self, time, boost):
        return self.step_response(time, boost) - self.step_response(time - 1, boost)

    def sample(self, boost, delay):
        instant = 0.9 + (delay - 32 - self.phase_codes) / 40
        taps = np.arange(-3, 30)
        weights = self.pulse(instant + taps, boost)
        levels = (self.symbols - 1.5) * self.level_mv
        index = np.arange(2 * PERIOD)
        signal = sum(weight * levels[(index - tap) % (2 * PERIOD)] for weight, tap in zip(weights, taps))
        return signal + self.vref_mv

    def threshold_mv(self, bank, level, code):
        return (code - 64) * self.step_mv * (1 + self.gain[bank, level])


class ClosedLink(PulseLink):
    def sample(self, boost, delay):
        generator = np.random.default_rng(1000 * boost + delay)
        return generator.uniform(-150.0, 150.0, 2 * PERIOD)


class TinyLink(PulseLink):
    boost_codes = 2
    delay_codes = 3
    boosts = (5, 7)
    delays = (6, 30, 36)

    def sample(self, boost, delay):
        return super().sample(self.boosts[boost], self.delays[delay])


class KinkedLink(TinyLink):
    def threshold_mv(self, bank, level, code):
        code = {70: 71, 71: 70}.get(code, code)
        return super().threshold_mv(bank, level, code)
