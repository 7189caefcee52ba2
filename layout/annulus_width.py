"""Equivalent width W = G L of a square annular gate, G from Laplace's equation on a uniform channel sheet."""
import argparse
import sys

import numpy as np


def equivalent_width(inner, outer, step):
    """W (in the unit of the sizes) of a square ring whose inner and outer sides are given."""
    if not 0 < inner < outer:
        raise ValueError(f"need 0 < inner < outer, got {inner} and {outer}")
    cells = outer / step
    gate = (outer - inner) / 2 / step
    if abs(cells - round(cells)) > 1e-6 or abs(gate - round(gate)) > 1e-6:
        raise ValueError(f"sizes {inner} and {outer} are not on the {step} grid")
    n, a = int(round(cells)), int(round(gate))

    fixed = np.zeros((n + 1, n + 1), bool)
    fixed[0, :] = fixed[-1, :] = fixed[:, 0] = fixed[:, -1] = True
    drain = np.zeros_like(fixed)
    drain[a:n - a + 1, a:n - a + 1] = True
    fixed |= drain
    free = ~fixed
    potential = drain.astype(float)

    def laplacian(u):
        result = np.zeros_like(u)
        result[1:-1, 1:-1] = (4 * u[1:-1, 1:-1] - u[:-2, 1:-1] - u[2:, 1:-1]
                              - u[1:-1, :-2] - u[1:-1, 2:])
        return result

    def apply(x):
        u = np.zeros_like(potential)
        u[free] = x
        return laplacian(u)[free]

    # CONJUGATE GRADIENTS ON THE FREE NODES
    rhs = -laplacian(potential)[free]
    x = np.zeros(rhs.size)
    residual = rhs.copy()
    direction = residual.copy()
    norm = residual @ residual
    for _ in range(50 * n):
        product = apply(direction)
        alpha = norm / (direction @ product)
        x += alpha * direction
        residual -= alpha * product
        new_norm = residual @ residual
        if np.sqrt(new_norm) < 1e-10 * np.sqrt(rhs @ rhs):
            break
        direction = residual + new_norm / norm * direction
        norm = new_norm
    else:
        raise RuntimeError("field solution did not converge")
    potential[free] = x

    # CURRENT OUT OF THE DRAIN
    current = 0.0
    for shift, axis in ((1, 0), (-1, 0), (1, 1), (-1, 1)):
        beside_drain = np.roll(drain, shift, axis) & free
        current += np.sum(1.0 - potential[beside_drain])
    length = (outer - inner) / 2
    return current * length


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("inner", type=float, help="drain side, um")
    parser.add_argument("outer", type=float, help="outer side of the gate, um")
    parser.add_argument("--step", type=float, default=0.005, help="grid step, um")
    args = parser.parse_args(argv)
    width = equivalent_width(args.inner, args.outer, args.step)
    length = (args.outer - args.inner) / 2
    print(f"w_eff_um = {width:.4f}")
    print(f"w_mean_um = {2 * (args.inner + args.outer):.4f}")
    print(f"w_corner_um = {4 * (args.inner + np.sqrt(2) * 2 * length / 4):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
