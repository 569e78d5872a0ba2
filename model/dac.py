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


def periods_since_step(flags):
    """Periods from each cell's last step to each of its steps, over a periodic record."""
    moved = flags != np.roll(flags, 1, axis=0)
    since = np.zeros(flags.shape)
    for j in range(flags.shape[1]):
        steps = np.flatnonzero(moved[:, j])
        since[steps, j] = (steps - np.roll(steps, 1) - 1) % len(flags) + 1
    return since


def settle_fraction(time, delay, tau):
    """g(t - d) of a single pole, zero before the step and a plain step where tau is 0."""
    elapsed = np.maximum(time - delay, 0.0)
    safe = np.maximum(tau, 1e-30)
    return np.where(time >= delay, np.where(tau > 0.0, 1.0 - np.exp(-elapsed / safe), 1.0), 0.0)


def settle_integral(time, delay, tau):
    """Integral of g(s - d) from 0 to t, for d >= 0."""
    elapsed = np.maximum(time - delay, 0.0)
    safe = np.maximum(tau, 1e-30)
    return elapsed - np.where(tau > 0.0, safe * (1.0 - np.exp(-elapsed / safe)), 0.0)


def kick_integral(time, delay, tau):
    """Integral of k(s - d) = e^(-(s - d) / tau) / tau from 0 to t, a unit step where tau is 0."""
    elapsed = np.maximum(time - delay, 0.0)
    safe = np.maximum(tau, 1e-30)
    return np.where(time >= delay, np.where(tau > 0.0, 1.0 - np.exp(-elapsed / safe), 1.0), 0.0)


def mean_fraction(period, delay, tau):
    """(1/T) integral over the period of g(t - d)."""
    return settle_integral(period, delay, tau) / period


class Model:
    """Y(n) = Y(n-1) + [Y_X(n) - Y(n-1)] [1 - e_rel(X(n), X(n-1))], eq. (3.63), on each side,
    with the state-space transient, each cell's own delay and the switches' feedthrough
    inside the period (doc/model.rst).

    parameters holds the block-run figures of one range (see model.blocks).
    """

    def __init__(self, parameters, period, mismatch=True, noise=True, skew=True, dynamic=True,
                 feedthrough=True, seed=MISMATCH_SEED_MODEL):
        self.parameters = parameters
        self.period = period
        self.noise = noise
        self.dynamic = dynamic
        p = parameters
        self.deltas = unit_deltas(p["sigma_u"], seed) if mismatch else np.zeros(UNITS)
        self.i_cells = cell_currents(p["i_unit"], self.deltas)
        self.cells = [self.cell(j) for j in range(CELLS)]
        self.g_cells = np.array([CELL_UNITS[j] * statespace.unit_conductance(self.cells[j]) for j in range(CELLS)])
        self.r_load = np.array(p["r_load"], dtype=float)
        self.c_out = np.array(p["c_out"], dtype=float) if dynamic else np.zeros(2)

        # delays[direction, cell, hold], each hold the periods since the cell's last step
        self.holds = np.array(p["delay_holds"], dtype=float)
        delays = np.array([p["delay_up"], p["delay_down"]], dtype=float).reshape(2, CELLS, len(self.holds))
        self.delays = delays if skew else np.full_like(delays, delays.mean())
        self.common = float(np.mean(self.delays))
        charges = np.array([p["feedthrough_on"], p["feedthrough_off"]], dtype=float)
        self.charges = charges if feedthrough else np.zeros_like(charges)

        # departures of each side's drop Y from Y_X(n) in the state space, where Y = -v
        codes = UNITS + 1
        self.integrals = {}
        if dynamic:
            self.systems, self.offsets, output = statespace.side_systems(
                self.cells, patterns(np.arange(codes)), self.r_load, self.c_out)
            ends = statespace.transient_ends(self.systems, self.offsets, period - self.common)
            self.e_rel = statespace.step_errors(self.offsets, ends, output)
            self.start = -np.array([[self.offsets[side][code][-1] for code in range(codes)] for side in range(2)])
            self.end = -ends
        else:
            self.e_rel = np.zeros((2, codes, codes))
            self.start = self.end = np.zeros((2, codes, codes))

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
        """Each cell's share of each side's step, its delay and feedthrough term, the side's
        time constant, Y(n), and each sample's (code, previous code)."""
        codes = np.asarray(codes, dtype=int)
        flags, values, resistance = self.samples(codes, dem)
        moved = flags.astype(float) - np.roll(flags, 1, axis=0).astype(float)
        since = periods_since_step(flags)
        delay = np.zeros(moved.shape)
        for j in range(CELLS):
            for direction, sign in ((0, 1.0), (1, -1.0)):
                rows = moved[:, j] == sign
                delay[rows, j] = np.interp(since[rows, j], self.holds, self.delays[direction, j])
        shares = np.array([moved * self.i_cells * resistance[0][:, None],
                           -moved * self.i_cells * resistance[1][:, None]])
        # Q R_X against each side's step: a cell joining a side lowers its drop
        kicks = np.array([np.where(share > 0, -self.charges[0], self.charges[1]) * (share != 0)
                          * resistance[side][:, None] for side, share in enumerate(shares)])
        tau = self.c_out[:, None] * resistance
        return shares, delay, kicks, tau, values, (codes, np.roll(codes, 1))

    def waveform(self, codes, points, dem=False):
        """v(OUTN) - v(OUTP) on points grid intervals per period from each update edge,
        each value the mean over its interval."""
        shares, delay, kicks, tau, values, pair = self.steps(codes, dem)
        width = self.period / points
        edges = width * np.arange(points + 1)
        transient = np.diff(self.transient_integrals(points), axis=-1) / width
        sides = []
        for side in range(2):

            def interval(integral, delay, rate):
                return np.diff(integral(edges, delay, rate), axis=-1) / width

            # the cells that move, each through its side's pole from its own delay
            rows, cells = np.nonzero(shares[side])
            start, rate = delay[rows, cells][:, None], tau[side][rows][:, None]
            moves = shares[side][rows, cells][:, None] * interval(settle_integral, start, rate) \
                + kicks[side][rows, cells][:, None] * interval(kick_integral, start, rate)
            level = np.repeat(np.roll(values[side], 1)[:, None], points, axis=1)
            np.add.at(level, rows, moves)

            # the state space less the single pole of its own step, both from the common instant
            common = interval(settle_integral, self.common, tau[side][:, None])
            level += transient[side][pair] - self.start[side][pair][:, None] * (1.0 - common)

            rest = self.rest(side, shares, delay, kicks, tau, values, pair)
            end = settle_fraction(self.period, self.common, tau[side])
            level += (rest / np.where(end > 0, end, 1.0))[:, None] * common
            sides.append(level)
        record = sides[0] - sides[1]
        if self.noise:
            record = record + self.noise_samples(len(codes))[:, None]
        return record.reshape(-1)

    def period_means(self, codes, dem=False):
        """v(OUTN) - v(OUTP) averaged over each period, one value a sample."""
        return self.waveform(codes, 1, dem)

    def rest(self, side, shares, delay, kicks, tau, values, pair):
        """What the terms leave of Y(n) - Y(n-1) at the period's end, to be spread on the common pole."""
        rows, cells = np.nonzero(shares[side])
        rate = np.maximum(tau[side][rows], 1e-30)
        after = np.maximum(self.period - delay[rows, cells], 0.0)
        decay = np.where(tau[side][rows] > 0.0, np.exp(-after / rate) / rate, 0.0)
        moved = shares[side][rows, cells] * settle_fraction(self.period, delay[rows, cells], tau[side][rows]) \
            + kicks[side][rows, cells] * decay
        reached = np.bincount(rows, weights=moved, minlength=len(values[side])) \
            + self.end[side][pair] - self.start[side][pair] * (1.0 - settle_fraction(self.period, self.common, tau[side]))
        return (values[side] - np.roll(values[side], 1)) - reached

    def transient_integrals(self, points):
        """F of the state-space departures at the grid's edges, made once per grid."""
        if points not in self.integrals:
            if self.dynamic:
                integral = -statespace.transient_integrals(self.systems, self.offsets, self.period,
                                                           self.common, points)
            else:
                integral = np.zeros((2, UNITS + 1, UNITS + 1, points + 1))
            self.integrals[points] = integral
        return self.integrals[points]

    def noise_samples(self, count):
        """White noise of the .noise density over the first Nyquist zone, one draw a sample."""
        sigma = np.sqrt(self.parameters["noise_density"] / (2.0 * self.period))
        return sigma * np.random.default_rng(NOISE_SEED_MODEL).standard_normal(count)
