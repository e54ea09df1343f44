#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py  noise estimate of a dim conversion
# ------------------------------------------------------------------------------
"""ngspice's devices are silent in a transient, so the noise of a conversion is
an estimate from two .noise runs and the reset's kT/C:

- the rise copy's current noise at 20 pA (input stage and copy), weighted by
  the integration window, plus the shot noise of the photocurrent itself,
  which the bench's current source does not make;
- the noise at RES in HOLD (integrator and residue buffer), weighted by the
  difference of the reference and hold reads, 102 us apart;
- kT/C of the integration capacitor at the reset, taken in full. The
  reference is read after the reset opens, so most of it cancels in the
  residue, and the estimate errs high by that much.
"""

import math
import os

import extract

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
INTEGRATION = 100.0e-6
READ_SPACING = 102.0e-6


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Spectra and weights
# ------------------------------------------------------------------------------
def read_spectrum(path):
    """wrdata columns: frequency, noise density (per root hertz)."""
    points = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) < 2:
                    raise NoiseError(f"{path} line {number} has no density")
                try:
                    frequency, density = float(fields[0]), float(fields[1])
                except ValueError:
                    raise NoiseError(f"{path} line {number} is not numeric")
                if not (math.isfinite(frequency) and math.isfinite(density)) or frequency <= 0.0:
                    raise NoiseError(f"{path} line {number} is not a finite positive frequency")
                points.append((frequency, density))
    except OSError as problem:
        raise NoiseError(f"cannot read {path}: {problem}")
    if len(points) < 10:
        raise NoiseError(f"{path} holds {len(points)} points")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise NoiseError(f"{path} is not in rising frequency")
    return points


def window_weight(frequency, window=INTEGRATION):
    """|H|^2 of a charge integrated over the window. Past the first half lobe
    the sine is averaged, because the grid cannot follow it."""
    x = math.pi * frequency * window
    if frequency * window < 0.5:
        return (window * math.sin(x) / x) ** 2
    return 1.0 / (2.0 * (math.pi * frequency) ** 2)


def difference_weight(frequency, spacing=READ_SPACING):
    """|H|^2 of the difference of two samples, averaged past the first half lobe."""
    if frequency * spacing < 0.5:
        return 4.0 * math.sin(math.pi * frequency * spacing) ** 2
    return 2.0


def integrate(points, weight):
    """Integral of density^2 x weight over frequency, trapezoidal in log f."""
    total = 0.0
    for (f0, d0), (f1, d1) in zip(points, points[1:]):
        g0 = d0 * d0 * weight(f0) * f0
        g1 = d1 * d1 * weight(f1) * f1
        total += 0.5 * (g0 + g1) * math.log(f1 / f0)
    return total


# ------------------------------------------------------------------------------
# Terms, as an input current in A rms
# ------------------------------------------------------------------------------
def input_sigma(points, ratio, photocurrent):
    charge = integrate(points, window_weight) / (ratio * ratio)
    shot = CHARGE * photocurrent * INTEGRATION
    return math.sqrt(charge) / INTEGRATION, math.sqrt(shot) / INTEGRATION


def read_sigma(points, capacitance):
    return capacitance * math.sqrt(integrate(points, difference_weight)) / INTEGRATION


def ktc_sigma(capacitance, temp_c):
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) * capacitance) / INTEGRATION


def estimate(header, netlist, folder, values, photocurrent, temp_c):
    """Total noise as an input current, and its terms in pA as figures. The
    diode model makes the shot noise of its own dark current."""
    for name in ("noise_input", "noise_read"):
        deck = extract.write_deck(f"benches/model/{name}.sp", header, netlist, folder, name)
        extract.run_deck(deck, folder, name)
    copy, shot = input_sigma(read_spectrum(os.path.join(folder, "noise_input.data")),
                             values["a_rise"], photocurrent)
    read = read_sigma(read_spectrum(os.path.join(folder, "noise_read.data")), values["c_int"])
    ktc = ktc_sigma(values["c_int"], temp_c)
    total = math.sqrt(copy ** 2 + shot ** 2 + read ** 2 + ktc ** 2)
    terms = {"noise_copy_pa": copy * 1e12, "noise_shot_pa": shot * 1e12,
             "noise_read_pa": read * 1e12, "noise_ktc_pa": ktc * 1e12,
             "noise_total_pa": total * 1e12}
    return total, terms
