"""Charge model of one Ancad die, with its parameters taken from the block benches."""

import dataclasses

import numpy as np

from ancad.mismatch import CHANNEL, LSB_ARRAY, MOVES, NOMINAL

BITS = 10
CODES = 2**BITS
CHANNELS = 4

# Unit counts of each bottom, from the nominal weights (a channel unit is 32 LSB)
CHANNEL_UNITS = np.array([NOMINAL[name] / 32 for name in CHANNEL])
LSB_UNITS = np.array([NOMINAL[name] for name in LSB_ARRAY], dtype=float)

# Bottoms after the range shift: U and U' at VREF, D and D' at VSS
CHANNEL_REST = np.array([1] * 5 + [0] * 5)
LSB_REST = np.array([1] * 5 + [0] * 5)

# Offset at each common-mode level of the comparator bench, low to high
LEVELS = ("low", "mid", "high")


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Array:
    """A channel array: its ten bottom capacitors and the unswitched capacitance on T and P, in C0."""

    caps: np.ndarray
    top: float

    @property
    def gain(self):
        return self.caps.sum() / (self.caps.sum() + self.top)


@dataclasses.dataclass
class Sampling:
    """Lag of the sampled level behind the input, at a few input levels.

    The top plate keeps the charge of the bottoms at the hold, and the bottoms follow the input
    through the source and the STG with a time constant that moves with the level. The sample is
    vin - tau(vin) * slope, with tau interpolated between the levels."""

    levels: np.ndarray
    tau: np.ndarray

    def sample(self, vin, slope=0.0):
        vin = np.asarray(vin, dtype=float)
        return vin - np.interp(vin, self.levels, self.tau) * np.asarray(slope, dtype=float)


class Die:
    """One die: four channel arrays on P, the LSB array behind Catt on N, and the comparator.

    Capacitances are in units of C0, the mean unit of the array they belong to. Voltages follow
    from charge conservation on P, and on X and N, from the hold on. The comparator decides 1 when
    P - N lies above its switching point, which moves with N's level, plus noise.

    `from_figures` takes the block benches' figures:

    | key | unit | meaning |
    |---|---|---|
    | `chan{c}_{k}` | V/V | P - N per volt on bottom k of channel c (c 0..3, k in port order) |
    | `lsb_n{k}` | V/V | N per volt on LSB bottom k |
    | `lsb_x{k}` | V/V | X per volt on LSB bottom k |
    | `catt_units` | C0 | units of Catt between N' and X in the netlist |
    | `offset_{low,mid,high}` | V | P - N at which the comparator switches, at each level of N |
    | `cm_{low,mid,high}` | V | N against VREF at those levels |
    | `hold_offset` | V | P - N that the hold and select leave, before any bottom moves |
    | `noise_v` | V rms | comparator noise at P, a .noise estimate |
    | `sample_level{i}` | V | input levels of the sampling bench, rising |
    | `sample_tau{i}` | s | lag of the sampled charge behind the input at that level |
    | `vref` | V | reference |
    """

    def __init__(self, arrays, lsb_caps, catt, x_parasitic, n_load, offsets, hold_offset, noise, sampling, vref,
                 seed=0):
        if len(arrays) != CHANNELS:
            raise ModelError(f"a die has {CHANNELS} channel arrays, not {len(arrays)}")
        self.arrays = arrays
        self.lsb_caps = np.asarray(lsb_caps, dtype=float)
        self.catt = float(catt)
        self.x_parasitic = float(x_parasitic)
        self.n_load = float(n_load)
        self.offsets = offsets
        self.hold_offset = float(hold_offset)
        self.noise = float(noise)
        self.sampling = sampling
        self.vref = float(vref)
        self.rng = np.random.default_rng(seed)

    # Construction

    @classmethod
    def ideal(cls, seed=0, vref=1.0):
        """Exact binary weights, no parasitic on P, equal capacitance on N, no offset, noise or
        sampling lag."""
        arrays = [Array(CHANNEL_UNITS.copy(), 0.0) for _ in range(CHANNELS)]
        catt = 2.0

        # C_N chosen so that a unit on X moves N by exactly one LSB at P
        network = LSB_UNITS.sum() + catt
        n_load = (32 * 32 * catt + catt**2) / network - catt

        offsets = (np.array([-0.03, 0.0, 0.03]), np.zeros(3))
        sampling = Sampling(np.array([0.0, vref]), np.zeros(2))
        return cls(arrays, LSB_UNITS.copy(), catt, 0.0, n_load, offsets, 0.0, 0.0, sampling, vref, seed)

    @classmethod
    def from_figures(cls, figures, seed):
        """A die from the figures of the block benches (keys in the class docstring)."""

        def need(name):
            if name not in figures:
                raise ModelError(f"figure {name} is missing")
            value = float(figures[name])
            if not np.isfinite(value):
                raise ModelError(f"figure {name} is not a finite number")
            return value

        def series(prefix, count):
            return np.array([need(f"{prefix}{k}") for k in range(count)])

        # channel arrays: the weights are C_k / C_P, and the ten bottoms hold 32 C0
        arrays = []
        for channel in range(CHANNELS):
            weights = series(f"chan{channel}_", 10)
            if np.any(weights <= 0):
                raise ModelError(f"a bottom of channel {channel} does not raise P - N")
            gain = weights.sum()
            if not 0.5 < gain < 1:
                raise ModelError(f"channel {channel} has g = {gain:.4f}, outside 0.5 to 1")
            caps = CHANNEL_UNITS.sum() * weights / gain
            arrays.append(Array(caps, caps.sum() * (1 / gain - 1)))

        # LSB side: N follows X through Catt in series with C_N, in the ratio catt / (catt + n_load)
        on_n = series("lsb_n", 10)
        on_x = series("lsb_x", 10)
        if np.any(on_n <= 0) or np.any(on_x <= 0):
            raise ModelError("an LSB bottom does not raise X and N")
        ratio = on_n.sum() / on_x.sum()
        if not 0 < ratio < 1:
            raise ModelError(f"N moves {ratio:.3f} times as far as X")
        catt = need("catt_units")
        if catt <= 0:
            raise ModelError("Catt has no units")
        total = LSB_UNITS.sum()
        lsb_caps = total * on_n / on_n.sum()
        n_load = catt * (1 / ratio - 1)
        x_parasitic = total / on_x.sum() - total - catt * (1 - ratio)

        levels = np.array([need(f"cm_{name}") for name in LEVELS])
        switching = np.array([need(f"offset_{name}") for name in LEVELS])
        if np.any(np.diff(levels) <= 0):
            raise ModelError("the comparator's common-mode levels do not rise")

        noise = need("noise_v")
        if noise < 0:
            raise ModelError("the comparator noise is negative")

        count = sum(1 for name in figures if name.startswith("sample_level"))
        if count < 2:
            raise ModelError("the sampling lag needs at least two input levels")
        sampling = Sampling(series("sample_level", count), series("sample_tau", count))
        if np.any(np.diff(sampling.levels) <= 0):
            raise ModelError("the sampling bench's levels do not rise")
        if np.any(sampling.tau < 0):
            raise ModelError("the sampled charge leads the input")

        return cls(arrays, lsb_caps, catt, x_parasitic, n_load, (levels, switching), need("hold_offset"), noise,
                   sampling, need("vref"), seed)

    # Charge equations

    def p_level(self, channel, sampled, channel_bottoms):
        """P after the hold: every parasitic on T and P was precharged to VREF with the top, and
        each bottom has moved from the sampled level to its driver's."""
        array = self.arrays[channel]
        bottoms = np.asarray(channel_bottoms, dtype=float) * self.vref
        moved = (bottoms - np.asarray(sampled, dtype=float)[..., None]) @ array.caps
        return self.vref + moved / (array.caps.sum() + array.top)

    def n_level(self, lsb_bottoms):
        """N after the hold, from the charge on X and on N, which Catt joins."""
        steps = (np.asarray(lsb_bottoms, dtype=float) - LSB_REST) * self.vref @ self.lsb_caps
        on_x = self.lsb_caps.sum() + self.x_parasitic + self.catt
        on_n = self.n_load + self.catt
        determinant = on_x * on_n - self.catt**2
        return self.vref + steps * self.catt / determinant

    def switching_point(self, n):
        """P - N at which the comparator switches, against N's level."""
        levels, switching = self.offsets
        return np.interp(np.asarray(n) - self.vref, levels, switching,
                         left=None, right=None) + self._beyond(np.asarray(n) - self.vref)

    def _beyond(self, common):
        """Straight-line extension of the offset outside the bench's levels."""
        levels, switching = self.offsets
        low = (switching[1] - switching[0]) / (levels[1] - levels[0]) * np.minimum(common - levels[0], 0)
        high = (switching[-1] - switching[-2]) / (levels[-1] - levels[-2]) * np.maximum(common - levels[-1], 0)
        return low + high

    def _decide(self, channel, vin, channel_bottoms, lsb_bottoms, slope, noisy):
        sampled = self.sampling.sample(vin, slope)
        p = self.p_level(channel, sampled, channel_bottoms)
        n = self.n_level(lsb_bottoms)
        margin = p - n + self.hold_offset - self.switching_point(n)
        if noisy and self.noise > 0:
            margin = margin + self.rng.normal(0.0, self.noise, np.shape(margin))
        return (margin > 0).astype(int)

    # Interface of the logic benches

    def decide(self, channel, vin, channel_bottoms, lsb_bottoms, slope=0.0):
        """Comparator output, 1 when P > N (the input lies below the threshold). Bottoms are 0 (VSS)
        or 1 (VREF) in port order, B0..B9 and XB0..XB9."""
        self._check_channel(channel)
        if len(channel_bottoms) != 10 or len(lsb_bottoms) != 10:
            raise ModelError("each array has ten bottoms")
        return int(self._decide(channel, float(vin), np.asarray(channel_bottoms)[None, :],
                                np.asarray(lsb_bottoms)[None, :], slope, True)[0])

    def convert(self, channel, vin, slope=0.0):
        """One conversion through decide."""
        self._check_channel(channel)
        channel_bottoms = list(CHANNEL_REST)
        lsb_bottoms = list(LSB_REST)
        code = 0
        for step in range(BITS):
            bit = 1 - self.decide(channel, vin, channel_bottoms, lsb_bottoms, slope)
            code = code << 1 | bit
            if step < len(MOVES):
                self._move(MOVES[step][1 - bit], channel_bottoms, lsb_bottoms)
        return code

    def convert_many(self, channel, vin, slope=0.0, noisy=True):
        """Conversions of an array of inputs at once, as convert gives them one by one."""
        self._check_channel(channel)
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        slope = np.broadcast_to(np.asarray(slope, dtype=float), vin.shape)
        channel_bottoms = np.tile(CHANNEL_REST, (vin.size, 1))
        lsb_bottoms = np.tile(LSB_REST, (vin.size, 1))
        codes = np.zeros(vin.size, dtype=int)
        for step in range(BITS):
            bits = 1 - self._decide(channel, vin, channel_bottoms, lsb_bottoms, slope, noisy)
            codes = codes << 1 | bits
            if step < len(MOVES):
                above, below = MOVES[step]
                for name, moved in ((above, bits == 1), (below, bits == 0)):
                    bottoms, index = self._bottom(name, channel_bottoms, lsb_bottoms)
                    bottoms[moved, index] = 1 - bottoms[moved, index]
        return codes

    def transitions(self, channel):
        """Input levels T(1) .. T(1023) in volts, without noise."""
        self._check_channel(channel)
        channel_bottoms, lsb_bottoms = self.threshold_states()

        # The margin falls straight with the sampled level, so two levels give it exactly
        probes = np.zeros((2, len(channel_bottoms)))
        probes[1] = self.vref
        margins = []
        for sampled in probes:
            p = self.p_level(channel, sampled, channel_bottoms)
            n = self.n_level(lsb_bottoms)
            margins.append(p - n + self.hold_offset - self.switching_point(n))
        sampled = margins[0] / (margins[0] - margins[1]) * self.vref
        return self._input_for(sampled)

    # Helpers

    @staticmethod
    def threshold_states():
        """Bottoms of the channel and LSB arrays at the decision that sets each T(k)."""
        channel_bottoms = np.tile(CHANNEL_REST, (CODES - 1, 1))
        lsb_bottoms = np.tile(LSB_REST, (CODES - 1, 1))
        for row, k in enumerate(range(1, CODES)):
            lowest = (k & -k).bit_length() - 1
            for step in range(BITS - 1 - lowest):
                bit = (k >> (BITS - 1 - step)) & 1
                name = MOVES[step][1 - bit]
                bottoms, index = Die._bottom(name, channel_bottoms, lsb_bottoms)
                bottoms[row, index] = 1 - bottoms[row, index]
        return channel_bottoms, lsb_bottoms

    def _input_for(self, sampled):
        """Input levels whose sample, with no slope, is the given one."""
        grid = np.linspace(-0.1 * self.vref, 1.1 * self.vref, 4097)
        return np.interp(sampled, self.sampling.sample(grid), grid)

    @staticmethod
    def _bottom(name, channel_bottoms, lsb_bottoms):
        if name in CHANNEL:
            return channel_bottoms, CHANNEL.index(name)
        return lsb_bottoms, LSB_ARRAY.index(name)

    @staticmethod
    def _move(name, channel_bottoms, lsb_bottoms):
        # every capacitor moves once, so a toggle takes D to VREF, U' to VSS, U to VSS or D' to VREF
        bottoms, index = Die._bottom(name, channel_bottoms, lsb_bottoms)
        bottoms[index] = 1 - bottoms[index]

    @staticmethod
    def _check_channel(channel):
        if channel not in range(CHANNELS):
            raise ModelError(f"channel {channel} is not 0 to {CHANNELS - 1}")
