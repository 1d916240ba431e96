"""CLARE channel model: trip points at the amplifier output and in the tissue, and the chance of a wrong code."""

import math
import random
from dataclasses import dataclass

# measurement
STIMULUS_A = 1e-6
STROBE_S = 10e-6
ELECTRODE_F = 100e-9
IDEAL_GAIN = 8.0
BOUNDARIES_OHM = (10e3, 25e3, 40e3, 55e3, 70e3, 85e3, 100e3)
CODE_CENTRES_OHM = (5e3, 17.5e3, 32.5e3, 47.5e3, 62.5e3, 77.5e3, 92.5e3, 120e3)
TAPS = range(7)

# both electrodes charge their double layer for 10 us before the strobe; the 1 MOhm
# leakage (0.1 s) is left out
DOUBLE_LAYERS_V = 2 * STIMULUS_A * STROBE_S / ELECTRODE_F

MODES = ("normal", "test")


@dataclass
class Blocks:
    """Nominal parameters from the block simulations at one corner."""

    # reference and ladder
    vref_source_v: float
    vref_resistance_ohm: float
    ladder_resistance_ohm: float
    tap_ratio: tuple

    # amplifier, amp = v(vref) + ia_offset_v - ia_gain * vin
    ia_gain: float
    ia_offset_v: float
    ia_vref_current_a: float
    ia_vref_slope_a_per_v: float
    ia_output_resistance_ohm: float

    # comparator k against a stiff bus, and the residue that the bus source leaves
    comp_offset_v: tuple
    residue_v: dict

    # bus source in each mode, carried for the record
    bus_source_ohm: dict

    # rms at the amplifier output and at the comparator input
    ia_noise_v: float = 0.0
    comp_noise_v: float = 0.0


@dataclass
class Sigmas:
    """Offset sigmas from the mismatch records at one corner, in volts."""

    ia_offset_v: float
    comp_offset_t1_v: float
    comp_offset_t4_v: float
    comp_offset_t7_v: float

    def comp_offset_v(self, k):
        # linear in the tap between the three measured common modes
        if k <= 3:
            return self.comp_offset_t1_v + (self.comp_offset_t4_v - self.comp_offset_t1_v) * k / 3
        return self.comp_offset_t4_v + (self.comp_offset_t7_v - self.comp_offset_t4_v) * (k - 3) / 3


class Channel:
    def __init__(self, blocks):
        self.b = blocks

    # reference node, loaded by the ladder and the amplifier through 500 Ohm
    def vref_node(self, vin):
        b = self.b
        ia_current = b.ia_vref_current_a + b.ia_vref_slope_a_per_v * vin
        return (b.vref_source_v - b.vref_resistance_ohm * ia_current) / (
            1 + b.vref_resistance_ohm / b.ladder_resistance_ohm)

    def tap(self, k, vin=0.0):
        return self.b.tap_ratio[k] * self.vref_node(vin)

    def amp(self, vin):
        return self.vref_node(vin) + self.b.ia_offset_v - self.b.ia_gain * vin

    # comparator k trips when the bus falls below this level
    def trip_at_output(self, k, mode, vin=0.0):
        b = self.b
        return self.tap(k, vin) + b.comp_offset_v[k] + b.residue_v[mode][k]

    def trip_test(self, k):
        return self.trip_at_output(k, "test", 0.0)

    # input at which amp meets the trip level; both sides are linear in vin
    def trip_input(self, k):
        at_zero = self.amp(0.0) - self.trip_at_output(k, "normal", 0.0)
        at_unit = self.amp(1.0) - self.trip_at_output(k, "normal", 1.0)
        return at_zero / (at_zero - at_unit)

    def trip_tissue(self, k):
        return (self.trip_input(k) - DOUBLE_LAYERS_V) / STIMULUS_A

    def amp_for_tissue(self, tissue_ohm):
        return self.amp(STIMULUS_A * tissue_ohm + DOUBLE_LAYERS_V)

    def trip_points(self):
        return {
            "test": [self.trip_test(k) for k in TAPS],
            "normal": [self.trip_input(k) for k in TAPS],
            "tissue": [self.trip_tissue(k) for k in TAPS],
        }

    def boundary_error_v(self):
        """Largest distance of a trip point from its code boundary, at the output at the ideal gain."""
        return max(abs(IDEAL_GAIN * STIMULUS_A * (self.trip_tissue(k) - BOUNDARIES_OHM[k]))
                   for k in TAPS)

    def decisions(self, tissue_ohm, amp_shift=0.0, comp_shifts=None):
        vin = STIMULUS_A * tissue_ohm + DOUBLE_LAYERS_V
        amp = self.amp(vin) + amp_shift
        shifts = comp_shifts or [0.0] * 7
        return [int(amp < self.trip_at_output(k, "normal", vin) + shifts[k]) for k in TAPS]

    def spreads(self, sigmas):
        """Sigma common to the bank (the amplifier's offset and noise), and each comparator's own."""
        common = math.hypot(sigmas.ia_offset_v, self.b.ia_noise_v)
        return common, [math.hypot(sigmas.comp_offset_v(k), self.b.comp_noise_v) for k in TAPS]

    def code(self, tissue_ohm, amp_shift=0.0, comp_shifts=None):
        return encode(self.decisions(tissue_ohm, amp_shift, comp_shifts))

    def wrong_code_probability(self, tissue_ohm, sigmas, grid=801, span=10.0):
        """Chance that any decision differs from the ideal thermometer at this tissue.

        The amplifier's offset and noise are common to the seven comparators, so we
        integrate over them and take the comparators as independent given the bus.
        The bubble vote can only mend a wrong decision, so this bounds the chance of a
        wrong code from above."""
        ideal = ideal_code(tissue_ohm)
        vin = STIMULUS_A * tissue_ohm + DOUBLE_LAYERS_V
        mean = self.amp(vin)
        common, spreads = self.spreads(sigmas)
        margins = [self.trip_at_output(k, "normal", vin) - mean for k in TAPS]

        # The wrong side is summed directly, so that small chances keep their digits. The
        # amplifier's term is cut at 10 sigma, so chances under about 1e-23 are not resolved.
        step = 2 * span / (grid - 1)
        wrong = 0.0
        total = 0.0
        for i in range(grid):
            z = -span + i * step
            x = z * common
            weight = math.exp(-z * z / 2)
            log_right = 0.0
            for k in TAPS:
                margin = (margins[k] - x) / spreads[k]
                miss = normal_cdf(-margin) if k < ideal else normal_cdf(margin)
                log_right += math.log1p(-miss) if miss < 1 else -math.inf
            wrong += weight * -math.expm1(log_right)
            total += weight
        return min(1.0, max(0.0, wrong / total))

    def exact_code_yield(self, tissue_ohm, sigmas, draws=1000, seed="clare-yield"):
        """Fraction of mismatch draws that read the ideal code, offsets and noise drawn alike."""
        rng = random.Random(seed)
        common, spreads = self.spreads(sigmas)
        ideal = ideal_code(tissue_ohm)
        good = 0
        for _ in range(draws):
            amp_shift = rng.gauss(0.0, common)
            comp_shifts = [rng.gauss(0.0, s) for s in spreads]
            good += self.code(tissue_ohm, amp_shift, comp_shifts) == ideal
        return good / draws


def normal_cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def ideal_code(tissue_ohm):
    return sum(tissue_ohm > boundary for boundary in BOUNDARIES_OHM)


def encode(thermometer):
    """The encoder: majority of each bit and its neighbours, then Gray and binary."""
    padded = [1] + list(thermometer) + [0]
    c = [int(padded[k] + padded[k + 1] + padded[k + 2] >= 2) for k in TAPS]
    gray2 = c[3]
    gray1 = c[1] & (1 - c[5])
    gray0 = (c[0] & (1 - c[2])) | (c[4] & (1 - c[6]))
    bit2 = gray2
    bit1 = bit2 ^ gray1
    bit0 = bit1 ^ gray0
    return 4 * bit2 + 2 * bit1 + bit0
