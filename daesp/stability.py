"""S-parameter reduction: gain, Rollett k, Edwards-Sinsky mu, mixed mode."""

import numpy as np
import skrf

from daesp.waveform import MeasurementError, read_columns


def read_sparameters(path, ports, z0=50.0):
    """Read an ngspice wrdata file of S_i_j vectors into a scikit-rf network.

    ports lists the ngspice port numbers to keep, in the order wanted.
    """
    names, data = read_columns(path)

    # Map header columns
    if names[0] != "frequency":
        raise MeasurementError(f"{path}: header does not start with frequency")
    columns = {}
    for index, name in enumerate(names[1:], start=1):
        columns.setdefault(name.upper(), []).append(index)
    for key, found in columns.items():
        if len(found) != 2:
            raise MeasurementError(f"{path}: {key} is not one real and one imaginary column")

    # Assemble the matrix
    count = len(ports)
    s = np.zeros((len(data), count, count), dtype=complex)
    for row, port_out in enumerate(ports):
        for column, port_in in enumerate(ports):
            key = f"S_{port_out}_{port_in}"
            if key not in columns:
                raise MeasurementError(f"{path}: {key} is missing")
            real, imaginary = columns[key]
            s[:, row, column] = data[:, real] + 1j * data[:, imaginary]
    frequency = skrf.Frequency.from_f(data[:, 0], unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=z0)


def rollett_k(network):
    """Rollett stability factor k of a two-port, per frequency."""
    if network.nports != 2:
        raise MeasurementError(f"k needs a two-port, not {network.nports} ports")
    return np.real(network.stability)


def edwards_sinsky_mu(network):
    """Edwards-Sinsky mu (load side) of a two-port, per frequency."""
    if network.nports != 2:
        raise MeasurementError(f"mu needs a two-port, not {network.nports} ports")
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def mixed_mode(network):
    """Differential and common-mode two-ports of a four-port.

    Port order in: input p, input n, output p, output n.
    """
    if network.nports != 4:
        raise MeasurementError(f"mixed mode needs a four-port, not {network.nports} ports")

    # Convert with ports paired (0, 1) and (2, 3)
    reordered = network.copy()
    reordered.se2gmm(p=2)
    differential = reordered.subnetwork([0, 1])
    common = reordered.subnetwork([2, 3])
    return differential, common


def band_decibels(network, low, high, row, column):
    """One S-parameter in dB at every point inside a band."""
    inside = (network.f >= low) & (network.f <= high)
    if not np.any(inside):
        raise MeasurementError(f"no frequency point between {low} and {high} Hz")
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(network.s[inside, row, column]))


def band_gain_db(network, low, high):
    """Lowest transducer gain |S21|^2 in dB inside a band."""
    return float(np.min(band_decibels(network, low, high, 1, 0)))


def band_reverse_db(network, low, high):
    """Highest reverse transmission |S12| in dB inside a band."""
    return float(np.max(band_decibels(network, low, high, 0, 1)))
