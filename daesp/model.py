"""Behavioural AM-AM and AM-PM model of the amplifier."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from daesp.sweep import compression_point, dbm
from daesp.waveform import MeasurementError

SOURCE_OHM = 50.0
LOAD_OHM = 50.0
HIGHEST_ORDER = 12
FIT_TOLERANCE_DB = 0.05
FIT_TOLERANCE_DEGREES = 0.5
TWO_TONE_SAMPLES = 512
MODEL_POINTS = 2000


@dataclass
class BlockCurve:
    """One block's measured response at the carrier.

    amplitude is the input peak of each level, gain the complex output over
    input, and supply_w the DC power that the model charges to the block.
    """

    name: str
    amplitude: np.ndarray
    gain: np.ndarray
    supply_w: np.ndarray

    def __post_init__(self):
        self.amplitude = np.asarray(self.amplitude, dtype=float)
        self.gain = np.asarray(self.gain, dtype=complex)
        self.supply_w = np.asarray(self.supply_w, dtype=float)
        count = len(self.amplitude)
        if count < 4 or len(self.gain) != count or len(self.supply_w) != count:
            raise MeasurementError(f"{self.name}: a block curve needs four or more equal-length levels")
        if not (np.all(np.isfinite(self.amplitude)) and np.all(np.isfinite(self.gain))
                and np.all(np.isfinite(self.supply_w))):
            raise MeasurementError(f"{self.name}: the block curve holds non-finite values")
        if np.any(self.amplitude <= 0) or np.any(np.diff(self.amplitude) <= 0):
            raise MeasurementError(f"{self.name}: input amplitudes must be positive and rise")
        if np.any(self.gain == 0):
            raise MeasurementError(f"{self.name}: the block curve has a level with no output")


class Block:
    """A block's complex gain fitted as a memoryless polynomial.

    G(r) = sum over k of c_k (r / r_max)^k, with r the input peak, so the
    output is r G(r) at the input's phase. The supply power is fitted the
    same way with real coefficients.
    """

    def __init__(self, curve, order=None):
        self.name = curve.name
        self.scale = float(curve.amplitude[-1])
        self.lowest = float(curve.amplitude[0])
        self.curve = curve

        # Fit lowest order within tolerance
        orders = [order] if order else range(2, HIGHEST_ORDER + 1)
        best = None
        for trial in orders:
            gain_terms, supply_terms = self._fit(curve, trial)
            error_db, error_degrees = self._errors(curve, gain_terms)
            if best is None or error_db + error_degrees / 10 < best[2] + best[3] / 10:
                best = (gain_terms, supply_terms, error_db, error_degrees, trial)
            if error_db <= FIT_TOLERANCE_DB and error_degrees <= FIT_TOLERANCE_DEGREES:
                best = (gain_terms, supply_terms, error_db, error_degrees, trial)
                break
        self.gain_terms, self.supply_terms, self.error_db, self.error_degrees, self.order = best

    def _fit(self, curve, order):
        """Least squares on the relative error of the complex gain."""
        powers = np.vander(curve.amplitude / self.scale, order + 1, increasing=True)
        weight = 1.0 / np.abs(curve.gain)
        gain_terms = np.linalg.lstsq(powers * weight[:, None], curve.gain * weight, rcond=None)[0]
        supply_terms = np.linalg.lstsq(powers, curve.supply_w, rcond=None)[0]
        return gain_terms, supply_terms

    def _errors(self, curve, gain_terms):
        """Worst fit error in dB and degrees over the levels."""
        fitted = np.polyval(gain_terms[::-1], curve.amplitude / self.scale)
        ratio = fitted / curve.gain
        return (float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
                float(np.max(np.abs(np.degrees(np.angle(ratio))))))

    def _check(self, amplitude):
        amplitude = np.abs(np.asarray(amplitude, dtype=float))
        if np.any(amplitude > self.scale * (1 + 1e-9)):
            raise MeasurementError(
                f"{self.name}: input {float(np.max(amplitude)):.4g} V lies beyond the "
                f"block run's highest level {self.scale:.4g} V")
        return amplitude

    def gain(self, amplitude):
        """Complex gain at an input peak."""
        return np.polyval(self.gain_terms[::-1], self._check(amplitude) / self.scale)

    def supply_w(self, amplitude):
        """DC power drawn at an input peak."""
        return np.polyval(self.supply_terms[::-1], self._check(amplitude) / self.scale)

    def output(self, signal):
        """Complex output of a complex input envelope."""
        signal = np.asarray(signal, dtype=complex)
        return signal * self.gain(np.abs(signal))


class Amplifier:
    """The blocks in cascade, the first driven from a generator behind SOURCE_OHM.

    Each block's input peak is the peak that the block before it delivers,
    so the interstage is the block runs' own: the driver loaded by the
    stage's input, and the stage driven at that node.
    """

    def __init__(self, blocks, source_ohm=SOURCE_OHM, load_ohm=LOAD_OHM):
        if not blocks:
            raise MeasurementError("the model has no block")
        self.blocks = list(blocks)
        self.source_ohm = source_ohm
        self.load_ohm = load_ohm

    def output(self, generator):
        """Complex output voltage for a complex generator envelope."""
        signal = np.asarray(generator, dtype=complex)
        for block in self.blocks:
            signal = block.output(signal)
        return signal

    def supply_w(self, generator):
        """DC power of every block at a single-tone generator peak."""
        signal = np.asarray(generator, dtype=complex)
        total = np.zeros(signal.shape)
        for block in self.blocks:
            total = total + block.supply_w(np.abs(signal))
            signal = block.output(signal)
        return total

    def highest_generator(self):
        """Largest generator peak that keeps every block inside its run."""
        def inside(peak):
            try:
                self.output(peak)
            except MeasurementError:
                return False
            return True

        top = self.blocks[0].scale
        if inside(top):
            return top
        low = self.blocks[0].lowest
        if not inside(low):
            raise MeasurementError("the first level already drives a block beyond its run")

        # Bisect, keeping the end that stays inside
        # A root finder on this step may return a point just beyond the edge.
        high = top
        while high - low > 1e-6 * top:
            middle = 0.5 * (low + high)
            if inside(middle):
                low = middle
            else:
                high = middle
        return low

    def sweep(self, points=MODEL_POINTS):
        """Single-tone sweep from the first block's lowest level.

        Returns available input power and output power in dBm, the output
        phase in degrees and the DC power in W.
        """
        generator = np.geomspace(self.blocks[0].lowest, self.highest_generator(), points)
        output = self.output(generator)
        input_dbm = 10 * np.log10(generator ** 2 / (8 * self.source_ohm) / 1e-3)
        output_dbm = 10 * np.log10(np.abs(output) ** 2 / (2 * self.load_ohm) / 1e-3)
        phase = np.degrees(np.unwrap(np.angle(output)))
        return input_dbm, output_dbm, phase, self.supply_w(generator)

    def p1db(self):
        """Output P1dB and its input, from the model's own sweep."""
        input_dbm, output_dbm, _, _ = self.sweep()
        output_point, input_point, _ = compression_point(input_dbm, output_dbm)
        return output_point, input_point

    def two_tone(self, tone_peak, samples=TWO_TONE_SAMPLES):
        """Output power of one tone and the larger IMD3 relative to it, in dBm and dBc.

        Two equal tones of generator peak tone_peak make the envelope
        2 tone_peak cos(theta), taken at samples points of one period. The
        tones sit in FFT bins 1 and -1 and the third-order products in bins 3
        and -3.
        """
        theta = 2 * math.pi * np.arange(samples) / samples
        envelope = 2.0 * tone_peak * np.cos(theta)
        spectrum = np.fft.fft(self.output(envelope)) / samples
        tone = max(abs(spectrum[1]), abs(spectrum[-1]))
        product = max(abs(spectrum[3]), abs(spectrum[-3]))
        if tone == 0:
            raise MeasurementError("the two-tone output has no tone")
        tone_dbm = dbm(tone ** 2 / (2 * self.load_ohm))
        return tone_dbm, 20 * math.log10(max(product, 1e-30) / tone)

    def tone_peak_for(self, total_dbm):
        """Generator peak of each tone whose two tones give total_dbm at the output."""
        top = self.highest_generator() / 2
        low = self.blocks[0].lowest / 2

        def excess(peak):
            return self.two_tone(peak)[0] + 10 * math.log10(2) - total_dbm

        if excess(low) > 0 or excess(top) < 0:
            raise MeasurementError(f"{total_dbm:.2f} dBm of two-tone output lies outside the model's range")
        return brentq(excess, low, top, xtol=1e-9 * top)

    def imd3_at_backoff(self, backoff_db=6.0):
        """IMD3 in dBc for two tones whose total output is backoff_db below P1dB."""
        p1db, _ = self.p1db()
        return self.two_tone(self.tone_peak_for(p1db - backoff_db))[1]
