import json
from fractions import Fraction

F_REF = 400e6


class CornerParams:
    """A count table per band and a decision pattern, for unit cases of the logic."""

    def __init__(self, counts, early, start=0, band_hz=None, fine_per_unit=None):
        if len(counts) != 64:
            raise ValueError("the table needs 64 counts")
        self.counts = counts
        self.early = early
        self.start = start
        self.band_hz = band_hz or [count / 16 * F_REF for count in counts]
        self.fine_per_unit = fine_per_unit or [-0.001] * 64

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            return cls(**json.load(handle))


class Loop:
    """Pair count of exactly counts[band] per 32 cycles of cnt_en, and early from a pattern.

    cycle returns the count in single ring cycles, ten bits, as the model does."""

    def __init__(self, params, n=8, seed=1):
        self.params = params
        self.n = n
        self.pairs = Fraction(params.start)
        self.index = 0
        self.error_s = 0.0

    def cycle(self, band, fine, inj_en, div_rst, cnt_en, n_sel):
        if cnt_en:
            self.pairs += Fraction(self.params.counts[band], 32)
        pattern = self.params.early
        early = int(pattern[self.index % len(pattern)])
        self.index += 1
        return early, int(2 * self.pairs) % 1024

    def delay_reference(self, seconds):
        pass

    def scale_frequency(self, factor):
        pass

    def slip(self, ring_cycles=1):
        pass
