# Coupled channel model

import numpy as np
from scipy.optimize import nnls

LENGTH = 30e-3
PAD = 120e-15
TERM = 70.0

# 2x2 stacked stripline bundle (lossless t0 impedance, delay per metre)
KL_ADJACENT = 0.45
KL_DIAGONAL = 0.30
Z_EVEN = 150.0
DELAY_PER_METRE = 6.2e-9

# Modal capacitance of the mixed stackup relative to a homogeneous one (t0, t1, t2, t3).
# The skin effect's internal inductance delays the low-impedance modes by up to 7 ps over 30 mm, so the
# build-up between the signal layers is taken a few percent lower in permittivity to line the modes up again.
MODE_PERMITTIVITY = (1.0, 0.983, 0.958, 0.983)

# Neighbours and clock, distances in line pitches
DECAY_PITCH = 0.48
BUNDLE_GAP = 3.5
CLOCK_IMPEDANCE = 68.2  # lossless, 70 ohm at 8 GHz

# Conductor and dielectric loss (ohm/m, ohm/(m sqrt(Hz)))
R_DC = 190.0
R_SKIN = 0.01226
TAN_DELTA = 0.015
F_REFERENCE = 8e9
SKEW_LINE = 2
SKEW = 12e-12
STUB_ENDS = ("rx", "tx")

# Causal fits shared with the ladder
DEBYE_POLES = (0.5e9, 5e9, 50e9)
DEBYE_BAND = (0.5e9, 30e9)
SKIN_CORNERS = tuple(np.logspace(np.log10(0.05e9), np.log10(100e9), 7))
SKIN_BAND = (0.1e9, 40e9)

BUNDLE = slice(0, 4)
CLOCK = 4
AGGRESSORS = (5, 6, 7, 8)
MODES = ("t0", "t1", "t2", "t3")
T = np.array([[1, 1, 1, 1],
              [1, 1, -1, -1],
              [1, -1, 1, -1],
              [1, -1, -1, 1]], dtype=float).T


def positions(gap=BUNDLE_GAP):
    """Conductor centres in line pitches: x across the escape, y the layer."""
    bundle = [(0, 0), (1, 0), (1, 1), (0, 1)]
    clock = [(2 + 2 * gap, 0)]
    aggressors = [(-gap, 0), (-gap, 1), (1 + gap, 0), (1 + gap, 1)]
    return np.array(bundle + clock + aggressors, dtype=float)


def inductive_coupling(gap=BUNDLE_GAP):
    """kL between all nine lines: the bundle square explicit, others decaying with distance."""
    place = positions(gap)
    count = len(place)
    k_l = np.zeros((count, count))
    for i in range(count):
        for j in range(count):
            if i != j:
                distance = np.hypot(*(place[i] - place[j]))
                k_l[i, j] = KL_ADJACENT * np.exp(-(distance - 1.0) / DECAY_PITCH)
    for i in range(4):
        for j in range(4):
            if i != j:
                k_l[i, j] = KL_DIAGONAL if (i - j) % 4 == 2 else KL_ADJACENT
    return k_l


def matrices(gap=BUNDLE_GAP):
    """Per-metre L (H/m) and Maxwell C (F/m) of the nine lines."""
    k_l = inductive_coupling(gap)
    self_l = np.full(9, Z_EVEN * DELAY_PER_METRE / (1 + 2 * KL_ADJACENT + KL_DIAGONAL))
    self_l[CLOCK] = CLOCK_IMPEDANCE * DELAY_PER_METRE
    inductance = k_l * np.sqrt(np.outer(self_l, self_l)) + np.diag(self_l)

    # start from a homogeneous dielectric, then let the stackup shift each bundle mode
    capacitance = np.linalg.inv(inductance) * DELAY_PER_METRE ** 2
    basis = T / 2
    modal_c = np.diag(basis.T @ capacitance[BUNDLE, BUNDLE] @ basis)
    shift = modal_c * (np.array(MODE_PERMITTIVITY) - 1)
    capacitance[BUNDLE, BUNDLE] += basis @ np.diag(shift) @ basis.T
    return inductance, capacitance


def coupling(gap=BUNDLE_GAP):
    """Inductive and capacitive coupling coefficients (C as a positive fraction of the self term)."""
    inductance, capacitance = matrices(gap)
    l_diag = np.sqrt(np.diag(inductance))
    c_diag = np.sqrt(np.diag(capacitance))
    k_l = inductance / np.outer(l_diag, l_diag) - np.eye(9)
    k_c = -capacitance / np.outer(c_diag, c_diag) + np.eye(9)
    return k_l, k_c


def debye_weights():
    """Debye amplitudes giving a loss tangent near TAN_DELTA over the fit band, unit permittivity at F_REFERENCE."""
    freqs = np.logspace(np.log10(DEBYE_BAND[0]), np.log10(DEBYE_BAND[1]), 200)
    omega = 2 * np.pi * freqs
    tau = 1 / (2 * np.pi * np.array(DEBYE_POLES))
    loss = np.array([omega * t / (1 + (omega * t) ** 2) for t in tau]).T
    weights, _ = nnls(loss, TAN_DELTA * np.ones_like(freqs))
    omega_ref = 2 * np.pi * F_REFERENCE
    stored = np.sum(weights / (1 + (omega_ref * tau) ** 2))
    return 1.0 - stored, weights, tau


def permittivity(freqs):
    """Relative complex permittivity normalised to 1 at F_REFERENCE."""
    freqs = np.asarray(freqs, dtype=float)
    infinite, weights, tau = debye_weights()
    omega = 2 * np.pi * freqs[..., None]
    return infinite + np.sum(weights / (1 + 1j * omega * tau), axis=-1)


def skin_weights():
    """Branch resistances of the R-L skin ladder for unit R_SKIN."""
    freqs = np.logspace(np.log10(SKIN_BAND[0]), np.log10(SKIN_BAND[1]), 300)
    omega = 2 * np.pi * freqs
    target = np.sqrt(2j * freqs)
    corners = 2 * np.pi * np.array(SKIN_CORNERS)
    branch = np.array([(1j * omega / c) / (1 + 1j * omega / c) for c in corners]).T
    scale = np.abs(target)[:, None]
    system = np.vstack([branch.real / scale, branch.imag / scale])
    wanted = np.concatenate([target.real, target.imag]) / np.concatenate([scale[:, 0], scale[:, 0]])
    weights, _ = nnls(system, wanted)
    return weights, corners


def skin(freqs):
    """Skin impedance per unit R_SKIN: sqrt(2jf), real part sqrt(f), with its internal inductance."""
    return np.sqrt(2j * np.asarray(freqs, dtype=float))


def per_unit(freqs, gap=BUNDLE_GAP, conductor=True, dielectric=True):
    """Z and Y per metre at each frequency, arrays [f, n, n]."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    inductance, capacitance = matrices(gap)
    omega = 2 * np.pi * freqs[:, None, None]
    eye = np.eye(len(inductance))
    series = 1j * omega * inductance
    if conductor:
        series = series + (R_DC + R_SKIN * skin(freqs)[:, None, None]) * eye
    if dielectric:
        shunt = 1j * omega * capacitance * permittivity(freqs)[:, None, None]
    else:
        shunt = 1j * omega * capacitance + 0j
    return series, shunt


def modal(freqs=F_REFERENCE, conductor=True, dielectric=True, gap=BUNDLE_GAP):
    """Characteristic impedance, propagation constant per metre of each Hadamard mode."""
    series, shunt = per_unit(freqs, gap, conductor, dielectric)
    basis = T / 2
    z_mode = np.einsum("ik,fij,jk->fk", basis, series[:, BUNDLE, BUNDLE], basis)
    y_mode = np.einsum("ik,fij,jk->fk", basis, shunt[:, BUNDLE, BUNDLE], basis)
    gamma = np.sqrt(z_mode * y_mode)
    gamma = np.where(gamma.real < 0, -gamma, gamma)
    return z_mode / gamma, gamma


def mode_table(freq=F_REFERENCE):
    """Impedance, group and phase delay, loss (total, conductor, dielectric) of each mode over LENGTH."""
    impedance, gamma = modal(freq)
    _, gamma_c = modal(freq, dielectric=False)
    _, gamma_d = modal(freq, conductor=False)
    omega = 2 * np.pi * freq
    nudge = 1e-4 * freq
    _, below = modal(freq - nudge)
    _, above = modal(freq + nudge)
    group = (above - below).imag / (4 * np.pi * nudge) * LENGTH
    db = 20 / np.log(10) * LENGTH
    rows = []
    for k, name in enumerate(MODES):
        rows.append(dict(mode=name,
                         impedance=float(impedance[0, k].real),
                         delay=float(group[0, k]),
                         phase_delay=float(gamma[0, k].imag / omega * LENGTH),
                         loss=float(gamma[0, k].real * db),
                         conductor=float(gamma_c[0, k].real * db),
                         dielectric=float(gamma_d[0, k].real * db)))
    return rows


def modal_impedances(freq=F_REFERENCE):
    return np.array([row["impedance"] for row in mode_table(freq)])


def delay_spread(freq=F_REFERENCE):
    """Spread of the modal group delays at one frequency."""
    delays = [row["delay"] for row in mode_table(freq)]
    return max(delays) - min(delays)


def pulse_delays(width=62.5e-12, fmax=100e9, step=0.1e-12):
    """Peak time of each mode's 62.5 ps pulse over the matched line, less half the pulse width."""
    df = 25e6
    freqs = np.arange(0, fmax + df / 2, df)
    _, gamma = modal(np.where(freqs == 0, 1e3, freqs))
    spectrum = np.exp(-gamma * LENGTH) * (width * np.sinc(freqs * width) * np.exp(-1j * np.pi * freqs * width))[:, None]
    count = int(round(1 / (df * step)))
    pulses = np.fft.irfft(spectrum, n=count, axis=0)
    return np.argmax(pulses, axis=0) * step - width / 2


def pulse_spread():
    """Spread of the modal pulse peaks, which is what one sampling clock has to cover."""
    delays = pulse_delays()
    return delays.max() - delays.min()


def clock_line(freq=F_REFERENCE):
    """Impedance, delay and loss of the clock line alone."""
    series, shunt = per_unit(freq)
    z = series[0, CLOCK, CLOCK]
    y = shunt[0, CLOCK, CLOCK]
    gamma = np.sqrt(z * y)
    return dict(impedance=float(np.sqrt(z / y).real),
                delay=float(gamma.imag / (2 * np.pi * freq) * LENGTH),
                loss=float(gamma.real * 20 / np.log(10) * LENGTH))


def zy_eigen(freq=F_REFERENCE):
    """Eigenvalues and unit eigenvectors of the bundle's ZY."""
    series, shunt = per_unit(freq)
    return np.linalg.eig(series[0, BUNDLE, BUNDLE] @ shunt[0, BUNDLE, BUNDLE])


def eigen_angle(series=None, shunt=None, freq=F_REFERENCE):
    """Largest angle (degrees) between the eigenvector spaces of the bundle's ZY and the matching columns of T."""
    if series is None:
        values, vectors = zy_eigen(freq)
    else:
        values, vectors = np.linalg.eig(series @ shunt)
    basis = T / 2

    # t1 and t3 are degenerate, so they are compared as one plane
    owner = np.argmax(np.abs(basis.T @ vectors), axis=0)
    groups = {(0,): [], (1, 3): [], (2,): []}
    for column, mode in enumerate(owner):
        for group in groups:
            if mode in group:
                groups[group].append(column)
    worst = 0.0
    for group, columns in groups.items():
        if len(columns) != len(group):
            return 90.0
        space, _ = np.linalg.qr(vectors[:, columns])
        reference = basis[:, list(group)]
        residual = reference - space @ (space.conj().T @ reference)
        sine = min(1.0, np.linalg.norm(residual, 2))
        worst = max(worst, np.degrees(np.arcsin(sine)))
    return worst


def line_admittance(series, shunt, length):
    """Y-parameter blocks (Y11, Y12) of a coupled line of the given length."""
    values, vectors = np.linalg.eig(series @ shunt)
    gamma = np.sqrt(values)
    gamma = np.where(gamma.real < 0, -gamma, gamma)
    inverse = np.linalg.inv(vectors)
    characteristic = np.linalg.solve(series, vectors * gamma) @ inverse
    product = gamma * length
    near = characteristic @ (vectors / np.tanh(product)) @ inverse
    far = -characteristic @ (vectors / np.sinh(product)) @ inverse
    return near, far


def skew_length():
    """Length of the uncoupled section that adds SKEW to line 3."""
    inductance, capacitance = matrices()
    line = SKEW_LINE
    return SKEW / np.sqrt(inductance[line, line] * capacitance[line, line])


def termination_values(rscale=1.0, impedances=None):
    """Resistors of the modal RX network: to vss per line, between adjacent lines, diagonal (None if omitted)."""
    if impedances is None:
        impedances = modal_impedances()
    y0, y1, y2, _ = 1 / np.asarray(impedances)
    ground = 1 / y0
    adjacent = 4 / (y2 - y0)
    diagonal_conductance = (y1 - (y0 + y2) / 2) / 2
    diagonal = None
    if abs(diagonal_conductance) > 0.02 * y1:
        diagonal = 1 / diagonal_conductance
    return dict(ground=round(float(ground) * rscale, 1), adjacent=round(float(adjacent) * rscale, 1),
                diagonal=None if diagonal is None else round(float(diagonal) * rscale, 1))


def network_admittance(values):
    """4x4 admittance matrix of a cyclic RX network given its resistors."""
    matrix = np.eye(4) / values["ground"]
    links = [(0, 1, "adjacent"), (1, 2, "adjacent"), (2, 3, "adjacent"), (3, 0, "adjacent")]
    if values.get("diagonal"):
        links += [(0, 2, "diagonal"), (1, 3, "diagonal")]
    for i, j, kind in links:
        g = 1 / values[kind]
        matrix[i, i] += g
        matrix[j, j] += g
        matrix[i, j] -= g
        matrix[j, i] -= g
    return matrix


def realised_impedances(values):
    """Modal impedances seen into a termination network."""
    basis = T / 2
    return 1 / np.diag(basis.T @ network_admittance(values) @ basis)


def stub_end(stub):
    """Check the end of line 3's extra length: "rx" or "tx"."""
    if stub not in STUB_ENDS:
        raise ValueError(f"unknown stub end {stub!r}, expected one of {STUB_ENDS}")
    return stub


def bare_admittance(freqs, gap=BUNDLE_GAP, stub="rx"):
    """Nodal admittance [f, 19, 19] of the bare channel: TX pads 0-8, RX pads 9-17, line 3 skew node 18.

    stub places line 3's extra length at the RX end (in its breakout to the receiver's bumps, where
    the RX deskew takes it out) or at the TX end (between its pad and the bundle, where a launch
    delay on the other lines takes it out). Node 18 joins the extra length to the bundle.
    """
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    stub_end(stub)

    # evaluate DC at 1 kHz, where the line equations are still regular
    freqs = np.where(freqs < 1e3, 1e3, freqs)
    series, shunt = per_unit(freqs, gap)
    extra = skew_length()
    nodes = 19
    result = np.zeros((len(freqs), nodes, nodes), dtype=complex)
    near_end = list(range(9))
    far_end = list(range(9, 18))
    pad = SKEW_LINE if stub == "tx" else 9 + SKEW_LINE

    # Tie node 18 to ground when there is no extra length, so the matrix stays regular.
    if extra == 0:
        result[:, 18, 18] = 1.0
    elif stub == "tx":
        near_end[SKEW_LINE] = 18
    else:
        far_end[SKEW_LINE] = 18

    for n in range(len(freqs)):
        near, far = line_admittance(series[n], shunt[n], LENGTH)
        result[n][np.ix_(near_end, near_end)] += near
        result[n][np.ix_(near_end, far_end)] += far
        result[n][np.ix_(far_end, near_end)] += far
        result[n][np.ix_(far_end, far_end)] += near
        if extra != 0:
            z = series[n, SKEW_LINE, SKEW_LINE]
            y = shunt[n, SKEW_LINE, SKEW_LINE]
            near1, far1 = line_admittance(np.array([[z]]), np.array([[y]]), extra)
            ports = [18, pad]
            result[n][np.ix_(ports, ports)] += np.array([[near1[0, 0], far1[0, 0]], [far1[0, 0], near1[0, 0]]])
    return result


def loaded_admittance(freqs, rscale=1.0, cscale=1.0, rx="modal", gap=BUNDLE_GAP, stub="rx"):
    """Channel with pads at both ends, 70 ohm TX terminations and the chosen RX termination."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    result = bare_admittance(freqs, gap, stub)
    omega = 2 * np.pi * freqs
    for node in range(18):
        result[:, node, node] += 1j * omega * PAD * cscale
    for node in range(9):
        result[:, node, node] += 1 / (TERM * rscale)
    for line in range(4, 9):
        result[:, 9 + line, 9 + line] += 1 / (TERM * rscale)
    if rx == "modal":
        block = network_admittance(termination_values(rscale))
    elif rx == "diagonal70":
        block = np.eye(4) / (TERM * rscale)
    else:
        raise ValueError(f"unknown rx termination {rx!r}")
    result[:, 9:13, 9:13] += block
    return result


def impedance_matrix(freqs, rscale=1.0, cscale=1.0, rx="modal", gap=BUNDLE_GAP, stub="rx"):
    return np.linalg.inv(loaded_admittance(freqs, rscale, cscale, rx, gap, stub))


def transfer(freqs, rscale=1.0, rx="modal", cscale=1.0, gap=BUNDLE_GAP, stub="rx"):
    """H[f, j, i]: volts at RX pad j per ampere injected at TX pad i."""
    return impedance_matrix(freqs, rscale, cscale, rx, gap, stub)[:, 9:18, 0:9]


def network(freqs, z0=50.0, gap=BUNDLE_GAP, stub="rx"):
    """Bare channel as an 18-port scikit-rf Network (TX ports 0-8, RX ports 9-17)."""
    import skrf

    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    admittance = bare_admittance(freqs, gap, stub)
    inner, outer = admittance[:, :18, :18], admittance[:, :18, 18:]
    middle = admittance[:, 18:, 18:]
    reduced = inner - outer @ np.linalg.inv(middle) @ np.swapaxes(outer, 1, 2)
    frequency = skrf.Frequency.from_f(freqs, unit="Hz")
    return skrf.Network(frequency=frequency, y=reduced, z0=z0, name="channel")


def mode_transfer(freqs, rscale=1.0, rx="modal", cscale=1.0, stub="rx"):
    """S.H.T of the bundle (S = T'/4): decoded bit k per ampere of mode l's line currents."""
    h = transfer(freqs, rscale, rx, cscale, stub=stub)[:, BUNDLE, BUNDLE]
    return np.einsum("jk,fji,il->fkl", T, h, T) / 4


def pulse_response(h, freqs, width=62.5e-12):
    """Time response of a transfer sampled on a uniform grid from 0 Hz to a 62.5 ps pulse of unit height."""
    freqs = np.asarray(freqs, dtype=float)
    df = freqs[1] - freqs[0]
    count = 2 * (len(freqs) - 1)
    dt = 1 / (count * df)
    shape = (1 - np.exp(-2j * np.pi * freqs * width)) / (2j * np.pi * np.where(freqs == 0, 1, freqs))
    shape = np.where(freqs == 0, width, shape)
    spectrum = h * shape.reshape(-1, *([1] * (np.ndim(h) - 1)))
    response = np.fft.irfft(spectrum, n=count, axis=0) / dt
    return np.arange(count) * dt, response


def echo_share(rscale=1.0, rx="modal", impedances=None):
    """Echo after one round trip as a share of each decoded bit's DC level: G(1 - G), G = Gamma_tx * Gamma_rx."""
    if impedances is None:
        impedances = modal_impedances()
    tx = TERM * rscale
    if rx == "modal":
        rx_impedances = realised_impedances(termination_values(rscale))
    else:
        rx_impedances = np.full(4, TERM * rscale)
    gamma_tx = (tx - impedances) / (tx + impedances)
    gamma_rx = (rx_impedances - impedances) / (rx_impedances + impedances)
    product = gamma_tx * gamma_rx
    return product * (1 - product)


def peak_distortion(pulses, samples_per_ui):
    """Worst sum of |pulse| over one sample per UI, at the worst phase, along axis 0."""
    count = pulses.shape[0] // samples_per_ui * samples_per_ui
    folded = np.abs(pulses[:count]).reshape(count // samples_per_ui, samples_per_ui, *pulses.shape[1:])
    return folded.sum(axis=0).max(axis=0)


def aggressor_crosstalk(rscale=0.8, cscale=1.2, gap=BUNDLE_GAP, swing=0.055, gain=3.0):
    """Peak-distortion crosstalk (V) of the four aggressors on each decoded bit, referred to the slicer by gain."""
    df = 50e6
    freqs = np.arange(0, 64e9 + df / 2, df)
    z = impedance_matrix(np.where(freqs == 0, 1e3, freqs), rscale, cscale, "modal", gap)
    current = swing / (TERM * rscale / 2)
    result = {}
    for name, columns in (("far", list(AGGRESSORS)), ("near", [9 + a for a in AGGRESSORS])):
        decoded = np.einsum("jk,fja->fka", T, z[:, 9:13, :][:, :, columns])
        _, pulses = pulse_response(decoded, freqs)
        result[name] = gain * current * peak_distortion(pulses, 8).sum(axis=-1)
    return result


def main():
    print("modes at 8 GHz over 30 mm")
    print(f"{'mode':>5} {'Z ohm':>7} {'group ps':>9} {'phase ps':>9} {'pulse ps':>9} {'loss dB':>8}"
          f" {'conductor':>10} {'dielectric':>11}")
    rows = mode_table()
    pulses = pulse_delays()
    for row, pulse in zip(rows, pulses):
        print(f"{row['mode']:>5} {row['impedance']:7.1f} {row['delay'] * 1e12:9.2f} {row['phase_delay'] * 1e12:9.2f}"
              f" {pulse * 1e12:9.2f} {row['loss']:8.2f} {row['conductor']:10.2f} {row['dielectric']:11.2f}")
    print(f"mean modal loss = {np.mean([row['loss'] for row in rows]):.2f} dB")
    print(f"pulse peak spread = {pulse_spread() * 1e12:.2f} ps")
    for freq in (4e9, 8e9, 16e9):
        print(f"group delay spread at {freq / 1e9:g} GHz = {delay_spread(freq) * 1e12:.2f} ps")
    print(f"eigenvector angle to T = {eigen_angle():.2e} deg")
    k_l, k_c = coupling()
    print(f"bundle kL {k_l[0, 1]:.3f} adjacent, {k_l[0, 2]:.3f} diagonal;"
          f" kC {k_c[0, 1]:.3f} adjacent, {k_c[0, 2]:.3f} diagonal")

    # clock line and neighbours
    clock = clock_line()
    print(f"clock line: {clock['impedance']:.1f} ohm, {clock['delay'] * 1e12:.1f} ps, {clock['loss']:.2f} dB,"
          f" largest kL to the bundle {np.abs(k_l[CLOCK, BUNDLE]).max():.1e}")
    print(f"bundle gap {BUNDLE_GAP:g} pitches (bundle pitch {BUNDLE_GAP + 1:g}):"
          f" kL {k_l[0, 5]:.4f}, kC {k_c[0, 5]:.4f} to the nearest line")
    crosstalk = aggressor_crosstalk()
    for name in ("far", "near"):
        print(f"aggressor {name}-end crosstalk at the slicer (ss): "
              + " ".join(f"{m} {v * 1e3:.2f} mV" for m, v in zip(MODES, crosstalk[name])))

    # terminations and echoes
    values = termination_values()
    print(f"rx_termnet: {values['ground']:.1f} ohm to vss, {values['adjacent']:.1f} ohm adjacent,"
          f" diagonal {'omitted' if values['diagonal'] is None else values['diagonal']}")
    realised = realised_impedances(values)
    print("rx_termnet against Zk: " + " ".join(
        f"{m} {r:.1f}/{z:.1f} ohm ({100 * (r / z - 1):+.1f} %)" for m, r, z in zip(MODES, realised, modal_impedances())))
    print("echo share of each decoded bit")
    for rx in ("modal", "diagonal70"):
        for rscale in (0.8, 1.0, 1.2):
            share = echo_share(rscale, rx)
            print(f"{rx:>10} rscale {rscale:.1f}: " + " ".join(f"{m} {100 * v:+6.2f} %" for m, v in zip(MODES, share)))


if __name__ == "__main__":
    main()
