#!/usr/bin/env python3
"""Ahuja zeros in the three-node loop model"""

import numpy as np

# budget values of the plan, one half circuit
GM1 = 1.2e-3
C_A = 1.15e-12
C_B = 0.3e-12
C_L = 1.6e-12
G_C = 1 / 2e6
G_L = 1 / 20e3

# Feedback factor at crossover, where C2 against the input capacitance sets it.
BETA = 0.85

FREQUENCY = np.logspace(0, 11, 400000)


def loop_gain(gm_mx, gm_out, c_p, numerator=True):
    """Loop gain from a nodal solve of nodes A, B and C, pair current into node B."""
    s = 2j * np.pi * FREQUENCY
    admittance = np.zeros((len(s), 3, 3), dtype=complex)
    admittance[:, 0, 0] = s * (C_L + C_A) + G_L
    admittance[:, 0, 1] = -s * C_A
    admittance[:, 0, 2] = gm_out
    admittance[:, 1, 0] = -s * C_A
    admittance[:, 1, 1] = s * (C_A + C_B) + gm_mx
    admittance[:, 2, 1] = -gm_mx
    admittance[:, 2, 2] = s * c_p + G_C
    current = np.zeros((len(s), 3, 1), dtype=complex)
    current[:, 1, 0] = 1
    gain = -BETA * GM1 * np.linalg.solve(admittance, current)[:, 0, 0]

    # the plan's model has the same poles and no zeros
    if not numerator:
        zeros = 1 - s * C_A * G_C / (gm_mx * gm_out) - s**2 * C_A * c_p / (gm_mx * gm_out)
        gain = gain / zeros
    return gain


def margins(gain):
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    cross = np.argmax(magnitude < 1)
    turn = np.argmax(phase < -np.pi)
    if cross == 0 or turn == 0:
        raise RuntimeError("the loop gain never crosses unity or -180 degrees on the grid")
    return FREQUENCY[cross], 180 + np.degrees(phase[cross]), -20 * np.log10(magnitude[turn])


def main():
    print(f"{'gm_MX/gm1':>9} {'C_P pF':>7} {'gm_OUT mS':>9} {'fc MHz':>7} {'PM deg':>7} {'GM dB':>6} {'GM no zeros':>11} {'gm_MX/(2pi fc (C_A+C_B))':>25}")
    for ratio in (2.6, 4.0):
        for c_p in (C_A / 1.5, C_A / 3):
            for gm_out in (6e-3, 15e-3):
                gm_mx = ratio * GM1
                fc, pm, gm = margins(loop_gain(gm_mx, gm_out, c_p))
                _, _, gm_plain = margins(loop_gain(gm_mx, gm_out, c_p, numerator=False))
                estimate = 20 * np.log10(gm_mx / (2 * np.pi * fc * (C_A + C_B)))
                print(f"{ratio:9.1f} {c_p * 1e12:7.2f} {gm_out * 1e3:9.0f} {fc / 1e6:7.0f} {pm:7.1f} {gm:6.1f} {gm_plain:11.1f} {estimate:25.1f}")


if __name__ == "__main__":
    main()
