# ------------------------------------------------------------------------------
# statespace.py  linearized cells and output nodes of the two DAC sides
# ------------------------------------------------------------------------------

import numpy as np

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
    values, vectors = np.linalg.eig(conductance / capacitance[:, None])
    return np.real(vectors @ np.diag(np.exp(values * period)) @ np.linalg.inv(vectors))


def relative_step_errors(cells, patterns, r_loads, c_outs, period):
    """e_rel[side][X(n), X(n-1)] for side 0 (OUTP, cells flagged on) and side 1 (OUTN).

    patterns[X] flags the cells on OUTP at code X. Also returns the settled
    drop R_L I of each side, Y_X, for every code.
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

    tables = np.zeros((2, codes, codes))
    for side in range(2):
        for code in range(codes):
            members, conductance, capacitance, final = systems[side][code]
            initial = np.empty((len(final), codes))
            for slot, index in enumerate(members):
                initial[2 * slot:2 * slot + 2] = cell_state[:, index].T
            initial[-1] = output[side]
            reached = final[:, None] + propagator(conductance, capacitance, period) @ (initial - final[:, None])
            step = final[-1] - initial[-1]
            moved = np.abs(step) > 1e-12 * np.max(np.abs(output[side]))
            tables[side, code, moved] = (final[-1] - reached[-1, moved]) / step[moved]
    return tables, -output
