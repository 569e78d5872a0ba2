# ------------------------------------------------------------------------------
# statespace.py  linearized cells and output nodes of the two DAC sides
# ------------------------------------------------------------------------------

import numpy as np
from scipy.linalg import expm

# State-space model of one output during an update period, after the thesis's
# section 3.4.1, with a cascoded source and a saturated switch in place of its
# resistive switch. Each cell j on a side has two states, the node M between
# source and cascode and the tail T, and the side has its output node v
# (V_out - VDD). With W_j the cell's units and each conductance per unit:
#
#   C_M dm/dt = W [ -(g_m,c + g_mb,c + g_ds,c + g_ds,s) m + g_ds,c t ]
#   C_T dt/dt = W [ (g_m,c + g_mb,c + g_ds,c) m - (g_m,sw + g_mb,sw + g_ds,sw + g_ds,c) t + g_ds,sw v ]
#   C_out dv/dt = -v / R_L - sum_j [ I_j + W_j ( g_ds,sw v - (g_m,sw + g_mb,sw + g_ds,sw) t_j ) ]
#
# Every cell sits on exactly one side, so its settled (m, t) after sample n-1
# is the initial state on whichever side it serves at sample n.


def unit_conductance(cell):
    """Output conductance of one unit seen at the switch drain, 1 / R_unit of (3.41)."""
    cascode = cell["gds_cas"] * cell["gds_src"] / (cell["gm_cas"] + cell["gmb_cas"] + cell["gds_cas"] + cell["gds_src"])
    return cell["gds_sw"] * cascode / (cell["gm_sw"] + cell["gmb_sw"] + cell["gds_sw"] + cascode)


def side_system(cells, on, r_load, c_out):
    """Members, conductance matrix G and capacitances C of one side: C dx/dt = G x + b."""
    members = [index for index, flag in enumerate(on) if flag]
    size = 2 * len(members) + 1
    conductance = np.zeros((size, size))
    capacitance = np.empty(size)
    conductance[-1, -1] = -1.0 / r_load
    capacitance[-1] = c_out
    for slot, index in enumerate(members):
        cell, units = cells[index], cells[index]["units"]
        cascode = cell["gm_cas"] + cell["gmb_cas"] + cell["gds_cas"]
        switch = cell["gm_sw"] + cell["gmb_sw"] + cell["gds_sw"]
        m, t = 2 * slot, 2 * slot + 1
        conductance[m, m] = -units * (cascode + cell["gds_src"])
        conductance[m, t] = units * cell["gds_cas"]
        conductance[t, m] = units * cascode
        conductance[t, t] = -units * (switch + cell["gds_cas"])
        conductance[t, -1] = units * cell["gds_sw"]
        conductance[-1, t] = units * switch
        conductance[-1, -1] -= units * cell["gds_sw"]
        capacitance[m] = cell["c_mid"]
        capacitance[t] = cell["c_tail"]
    return members, conductance, capacitance


def settled(conductance, current):
    """Steady state for a total cell current drawn from the output node."""
    drive = np.zeros(len(conductance))
    drive[-1] = -current
    return np.linalg.solve(conductance, -drive)


def propagator(conductance, capacitance, period):
    """exp(A T) with A = C^-1 G."""
    return expm(conductance / capacitance[:, None] * period)


def side_systems(cells, patterns, r_loads, c_outs):
    """Each side's system at every code and the settled state it leaves behind.

    Returns systems[side][code] = (members, G, C, settled x) and the initial
    offsets x_0 - x_f of every side, code and previous code, one column per
    previous code.
    """
    codes, count = len(patterns), len(cells)
    nominal = np.array([cell["units"] * cell["i_unit"] for cell in cells])
    sides = [np.asarray(patterns, dtype=bool), ~np.asarray(patterns, dtype=bool)]

    # settled state of every cell and output after each code
    cell_state = np.zeros((codes, count, 2))
    output = np.zeros((2, codes))
    systems = [[None] * codes for _ in range(2)]
    for side, flags in enumerate(sides):
        for code in range(codes):
            members, conductance, capacitance = side_system(cells, flags[code], r_loads[side], c_outs[side])
            state = settled(conductance, nominal[flags[code]].sum())
            for slot, index in enumerate(members):
                cell_state[code, index] = state[2 * slot:2 * slot + 2]
            output[side, code] = state[-1]
            systems[side][code] = (members, conductance, capacitance, state)

    offsets = [[None] * codes for _ in range(2)]
    for side in range(2):
        for code in range(codes):
            members, _, _, final = systems[side][code]
            initial = np.empty((len(final), codes))
            for slot, index in enumerate(members):
                initial[2 * slot:2 * slot + 2] = cell_state[:, index].T
            initial[-1] = output[side]
            offsets[side][code] = initial - final[:, None]
    return systems, offsets, output


def relative_step_errors(cells, patterns, r_loads, c_outs, period):
    """e_rel[side][X(n), X(n-1)] for side 0 (OUTP, cells flagged on) and side 1 (OUTN).

    patterns[X] flags the cells on OUTP at code X. Also returns the settled
    drop R_L I of each side, Y_X, for every code.
    """
    systems, offsets, output = side_systems(cells, patterns, r_loads, c_outs)
    return step_errors(offsets, transient_ends(systems, offsets, period), output), -output


def step_errors(offsets, ends, output):
    """e_rel = (v_f - v(T)) / (v_f - v_0) from the departures left at the period's end."""
    codes = len(offsets[0])
    tables = np.zeros((2, codes, codes))
    for side in range(2):
        for code in range(codes):
            step = -offsets[side][code][-1]
            moved = np.abs(step) > 1e-12 * np.max(np.abs(output[side]))
            tables[side, code, moved] = ends[side, code, moved] / offsets[side][code][-1][moved]
    return tables


# ------------------------------------------------------------------------------
# Transient inside the period
# ------------------------------------------------------------------------------

# From the common switching instant d the output of a side follows
#
#   v(t) = v_f + c^T e^(A (t - d)) (x_0 - x_f),   c^T picking the output,
#
# and before d it holds v_0. Its departure from v_f integrates to
#
#   F(t) = min(t, d) (x_0 - x_f)_out + c^T A^-1 (e^(A (t - d)) - I) (x_0 - x_f),   t > d,
#
# so the mean over the period is F(T) / T, and over a grid interval the
# difference of F at its two ends over the interval.


def transient_ends(systems, offsets, elapsed):
    """end[side, code, previous] of the output's departure from v_f after elapsed."""
    codes = len(systems[0])
    ends = np.zeros((2, codes, codes))
    for side in range(2):
        for code in range(codes):
            _, conductance, capacitance, _ = systems[side][code]
            ends[side, code] = propagator(conductance, capacitance, elapsed)[-1] @ offsets[side][code]
    return ends


def transient_integrals(systems, offsets, period, delay, points):
    """F[side, code, previous, k] at t = k T / points, k = 0 to points."""
    codes = len(systems[0])
    times = period * np.arange(points + 1) / points
    held = np.minimum(times, delay)
    after = np.flatnonzero(times > delay)
    integrals = np.zeros((2, codes, codes, points + 1))
    for side in range(2):
        for code in range(codes):
            _, conductance, capacitance, _ = systems[side][code]
            offset = offsets[side][code]
            matrix = conductance / capacitance[:, None]
            first = np.linalg.solve(matrix.T, np.eye(len(matrix))[-1])
            rows = np.zeros((points + 1, len(matrix)))
            if after.size:
                # c^T A^-1 e^(A (t - d)) from the first point after d, then one grid step at a time
                row = first @ expm(matrix * (times[after[0]] - delay))
                step = expm(matrix * period / points)
                for k in after:
                    rows[k] = row - first
                    row = row @ step
            integrals[side, code] = (rows @ offset).T + held * offset[-1][:, None]
    return integrals
