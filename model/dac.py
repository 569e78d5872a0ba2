# ------------------------------------------------------------------------------
# dac.py  low-complexity dynamic-error model of the copsteer cells
# ------------------------------------------------------------------------------

import numpy as np

from model import prdem, statespace

MISMATCH_SEED_MODEL = 20261222
NOISE_SEED_MODEL = 20261223

UNARY = 15
CELL_UNITS = [16] * UNARY + [1, 2, 4, 8]
CELLS = len(CELL_UNITS)
UNITS = sum(CELL_UNITS)


def patterns(codes, dem=False):
    """Flags of the 19 cells on OUTP for each code: 15 unary cells, then 1, 2, 4, 8."""
    codes = np.asarray(codes, dtype=int)
    if np.any((codes < 0) | (codes > UNITS)):
        raise ValueError("code outside 0 to 255")
    unary = prdem.unary_patterns(codes >> 4, dem)
    binary = (codes[:, None] >> np.arange(4)) & 1
    return np.hstack([unary, binary]).astype(bool)


def unit_deltas(sigma_u, seed=MISMATCH_SEED_MODEL):
    """Relative error delta of each of the 255 units, I_unit (1 + delta)."""
    return sigma_u * np.random.default_rng(seed).standard_normal(UNITS)


def cell_currents(i_unit, deltas):
    edges = np.cumsum([0] + CELL_UNITS)
    return np.array([i_unit * np.sum(1.0 + deltas[edges[j]:edges[j + 1]]) for j in range(CELLS)])


def settle_fraction(time, delay, tau):
    """h(t - d) of a single pole, zero before the step and a plain step where tau is 0."""
    elapsed = np.maximum(time - delay, 0.0)
    safe = np.maximum(tau, 1e-30)
    return np.where(time >= delay, np.where(tau > 0.0, 1.0 - np.exp(-elapsed / safe), 1.0), 0.0)


def mean_fraction(period, delay, tau):
    """(1/T) integral over the period of h(t - d)."""
    left = np.maximum(period - delay, 0.0)
    safe = np.maximum(tau, 1e-30)
    return (left - np.where(tau > 0.0, safe * (1.0 - np.exp(-left / safe)), 0.0)) / period


class Model:
    """Y(n) = Y(n-1) + [Y_X(n) - Y(n-1)] [1 - e_rel(X(n), X(n-1))], eq. (3.63), on each side.

    parameters holds the block-run figures of one range (see model.blocks).
    """

    def __init__(self, parameters, period, mismatch=True, noise=True, skew=True, dynamic=True,
                 seed=MISMATCH_SEED_MODEL):
        self.parameters = parameters
        self.period = period
        self.noise = noise
        p = parameters
        self.deltas = unit_deltas(p["sigma_u"], seed) if mismatch else np.zeros(UNITS)
        self.i_cells = cell_currents(p["i_unit"], self.deltas)
        self.cells = [self.cell(j) for j in range(CELLS)]
        self.g_cells = np.array([CELL_UNITS[j] * statespace.unit_conductance(self.cells[j]) for j in range(CELLS)])
        self.r_load = np.array(p["r_load"], dtype=float)
        self.c_out = np.array(p["c_out"], dtype=float) if dynamic else np.zeros(2)

        delays = np.array([p["delay_up"], p["delay_down"]], dtype=float)
        self.delays = delays if skew else np.full_like(delays, delays.mean())

        if dynamic:
            tables, _ = statespace.relative_step_errors(self.cells, patterns(np.arange(UNITS + 1)),
                                                        self.r_load, self.c_out, period)
            self.e_rel = tables
        else:
            self.e_rel = np.zeros((2, UNITS + 1, UNITS + 1))

    def cell(self, j):
        p, units = self.parameters, CELL_UNITS[j]
        switch = p["switch_unary"] if j < UNARY else p["switch_binary"]
        return {
            "units": units, "i_unit": p["i_unit"],
            "gm_cas": p["gm_cas"], "gmb_cas": p["gmb_cas"], "gds_cas": p["gds_cas"], "gds_src": p["gds_src"],
            "gm_sw": switch["gm"], "gmb_sw": switch["gmb"], "gds_sw": switch["gds"],
            "c_mid": units * p["c_mid"], "c_tail": p["c_tail"][j],
        }

    def static(self, flags):
        """Y_X of each side: R_L I_X / (1 + R_L G_X), the static transfer of (3.41)."""
        sides = [flags, ~flags]
        drops, resistances = [], []
        for side, on in enumerate(sides):
            current = on @ self.i_cells
            resistance = self.r_load[side] / (1.0 + self.r_load[side] * (on @ self.g_cells))
            drops.append(resistance * current)
            resistances.append(resistance)
        return np.array(drops), np.array(resistances)

    def samples(self, codes, dem=False):
        """Y(n) of both sides over a periodic record, with the states it needs."""
        codes = np.asarray(codes, dtype=int)
        flags = patterns(codes, dem)
        target, resistance = self.static(flags)
        previous_codes = np.roll(codes, 1)
        error = np.array([self.e_rel[side][codes, previous_codes] for side in range(2)])

        # two passes, so that the record starts from its own periodic state
        values = np.zeros_like(target)
        for side in range(2):
            goal, kept = target[side].tolist(), (1.0 - error[side]).tolist()
            last, out = goal[-1], values[side]
            for _ in range(2):
                for n, (y_x, gain) in enumerate(zip(goal, kept)):
                    last = last + (y_x - last) * gain
                    out[n] = last
        return flags, values, resistance

    def steps(self, codes, dem=False):
        """Each cell's share of each side's step, its delay, the side's time constant, and Y(n)."""
        flags, values, resistance = self.samples(codes, dem)
        moved = flags.astype(float) - np.roll(flags, 1, axis=0).astype(float)
        delay = np.where(moved > 0, self.delays[0], self.delays[1])
        shares = np.array([moved * self.i_cells * resistance[0][:, None],
                           -moved * self.i_cells * resistance[1][:, None]])
        tau = self.c_out[:, None] * resistance
        return shares, delay, tau, values

    def residual(self, shares, delay, tau, values):
        """What the cells' shares leave of Y(n) - Y(n-1) at the period's end."""
        reached = np.array([np.sum(shares[side] * settle_fraction(self.period, delay, tau[side][:, None]), axis=1)
                            for side in range(2)])
        return (values - np.roll(values, 1, axis=1)) - reached

    def waveform(self, codes, points, dem=False):
        """v(OUTN) - v(OUTP) on points grid points per period from each update edge."""
        shares, delay, tau, values = self.steps(codes, dem)
        rest = self.residual(shares, delay, tau, values)
        common = float(np.mean(self.delays))
        time = self.period * np.arange(points) / points
        sides = []
        for side in range(2):
            shape = settle_fraction(time[None, None, :], delay[:, :, None], tau[side][:, None, None])
            level = np.roll(values[side], 1)[:, None] + np.einsum("nj,njk->nk", shares[side], shape)
            end = settle_fraction(self.period, common, tau[side])
            level += (rest[side] / np.where(end > 0, end, 1.0))[:, None] * settle_fraction(time[None, :], common, tau[side][:, None])
            sides.append(level)
        record = sides[0] - sides[1]
        if self.noise:
            record = record + self.noise_samples(len(codes))[:, None]
        return record.reshape(-1)

    def period_means(self, codes, dem=False):
        """v(OUTN) - v(OUTP) averaged over each period, one value a sample."""
        shares, delay, tau, values = self.steps(codes, dem)
        rest = self.residual(shares, delay, tau, values)
        common = float(np.mean(self.delays))
        sides = []
        for side in range(2):
            level = np.roll(values[side], 1) + np.sum(shares[side] * mean_fraction(self.period, delay, tau[side][:, None]), axis=1)
            end = settle_fraction(self.period, common, tau[side])
            level += rest[side] / np.where(end > 0, end, 1.0) * mean_fraction(self.period, common, tau[side])
            sides.append(level)
        record = sides[0] - sides[1]
        if self.noise:
            record = record + self.noise_samples(len(codes))
        return record

    def noise_samples(self, count):
        """White noise of the .noise density over the first Nyquist zone, one draw a sample."""
        sigma = np.sqrt(self.parameters["noise_density"] / (2.0 * self.period))
        return sigma * np.random.default_rng(NOISE_SEED_MODEL).standard_normal(count)
