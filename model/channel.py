import argparse
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, nnls

C0 = 299792458.0
MU0 = 4e-7 * math.pi
RHO_COPPER = 1.72e-8

Z_LINE = 50.0
Z_PORT = 50.0
ER = 4.0
TAN_DELTA = 0.02
F_MATERIAL = 1e9
F_LOSS = 800e6

WIDTH = 125e-6
THICKNESS = 17.5e-6

# wideband debye (djordjevic-sarkar) relaxation band, in decades of hertz
DEBYE_LOW = 4.0
DEBYE_HIGH = 12.0

FIT_BAND = (1e6, 20e9)
SKIN_POLES = 10 ** np.arange(7.0, 10.51, 2 / 3)
DIELECTRIC_POLES = 10 ** np.arange(6.0, 11.01, 2 / 3)

SECTIONS = 32
T_REL = 10
MAX_STEP = 25e-12

PULSE_WIDTH = 625e-12
PULSE_EDGE = 80e-12
PULSE_START = 0.5e-9
PULSE_STOP = 20e-9
PULSE_STEP = 5e-12

CHANNELS = {"channel_8db": 8.0, "channel_10db": 10.0}


def plane_spacing(z0=Z_LINE, width=WIDTH, thickness=THICKNESS, er=ER):
    """Ground plane spacing b of a centred stripline (Cohn, narrow strip)."""
    return math.exp(z0 * math.sqrt(er) / 60) * 0.67 * math.pi * (0.8 * width + thickness) / 4


def surface_resistance(f):
    return np.sqrt(math.pi * np.asarray(f) * MU0 * RHO_COPPER)


def skin_coefficient(width=WIDTH, thickness=THICKNESS):
    """R_ac / sqrt(f) per metre, from Wheeler's incremental inductance rule on Cohn's formula."""
    b = plane_spacing(width=width, thickness=thickness)
    return surface_resistance(1.0) / (2 * math.pi) * (2 / b + 3.6 / (0.8 * width + thickness))


def dc_resistance(width=WIDTH, thickness=THICKNESS):
    return RHO_COPPER / (width * thickness)


def external_inductance():
    return Z_LINE * math.sqrt(ER) / C0


def reference_capacitance():
    return math.sqrt(ER) / (Z_LINE * C0)


def internal_impedance(f):
    """R_dc * sqrt(1 + j w / w_s), which tends to (1 + j) k sqrt(f) well above w_s."""
    w = 2 * math.pi * np.asarray(f, dtype=float)
    r_dc = dc_resistance()
    w_s = math.pi * r_dc ** 2 / skin_coefficient() ** 2
    return r_dc * np.sqrt(1 + 1j * w / w_s)


def _debye_shape(f):
    w = 2 * math.pi * np.asarray(f, dtype=float)
    w1 = 2 * math.pi * 10 ** DEBYE_LOW
    w2 = 2 * math.pi * 10 ** DEBYE_HIGH
    return np.log10((w2 + 1j * w) / (w1 + 1j * w)) / (DEBYE_HIGH - DEBYE_LOW)


def permittivity(f):
    """Complex relative permittivity, equal to ER (1 - j TAN_DELTA) at F_MATERIAL."""
    shape = _debye_shape(F_MATERIAL)
    spread = TAN_DELTA * ER / -shape.imag
    eps_inf = ER - spread * shape.real
    return eps_inf + spread * _debye_shape(f)


def series_impedance(f):
    w = 2 * math.pi * np.asarray(f, dtype=float)
    return 1j * w * external_inductance() + internal_impedance(f)


def shunt_admittance(f):
    w = 2 * math.pi * np.asarray(f, dtype=float)
    return 1j * w * reference_capacitance() * permittivity(f) / ER


def rlgc(f):
    z = series_impedance(f)
    y = shunt_admittance(f)
    w = 2 * math.pi * np.asarray(f, dtype=float)
    return z.real, z.imag / w, y.real, y.imag / w


def propagation_constant(f, series=series_impedance, shunt=shunt_admittance):
    return np.sqrt(series(f) * shunt(f))


def characteristic_impedance(f, series=series_impedance, shunt=shunt_admittance):
    return np.sqrt(series(f) / shunt(f))


def line(f, length, series=series_impedance, shunt=shunt_admittance):
    """Two-port skrf Network of the line, referred to Z_PORT at both ports."""
    f = np.asarray(f, dtype=float)
    frequency = skrf.Frequency.from_f(f, unit="hz")
    media = skrf.media.DefinedGammaZ0(
        frequency,
        z0_port=Z_PORT,
        z0=characteristic_impedance(f, series, shunt),
        gamma=propagation_constant(f, series, shunt),
    )
    return media.line(length, unit="m")


def s21(f, length, series=series_impedance, shunt=shunt_admittance):
    # skrf can't take f = 0, where the line is its dc resistance in series
    f = np.atleast_1d(np.asarray(f, dtype=float))
    out = np.empty(f.shape, dtype=complex)
    dc = f <= 0
    if dc.any():
        r = series(np.array([0.0]))[0].real * length
        out[dc] = 2 * Z_PORT / (2 * Z_PORT + r)
    if (~dc).any():
        out[~dc] = line(f[~dc], length, series, shunt).s[:, 1, 0]
    return out


def loss_db(length, f=F_LOSS):
    return -20 * math.log10(abs(s21([f], length)[0]))


def solve_length(target_db, f=F_LOSS):
    return brentq(lambda length: loss_db(length, f) - target_db, 0.01, 10.0, xtol=1e-7)


def phase_delay(length, f=F_LOSS):
    return length * propagation_constant(np.array([f]))[0].imag / (2 * math.pi * f)


def _fit(columns, target, weight):
    a = np.array(columns).T * weight[:, None]
    b = target * weight
    values, _ = nnls(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]))
    return values


def _fit_frequencies():
    return np.logspace(math.log10(FIT_BAND[0]), math.log10(FIT_BAND[1]), 300)


def skin_network():
    """Series R || L pairs that follow internal_impedance above R_dc.

    Returns (R_dc, [(R_k, L_k)], L_0) per metre, with L_0 a plain series inductance.
    """
    f = _fit_frequencies()
    w = 2 * math.pi * f
    r_dc = dc_resistance()
    poles = 2 * math.pi * SKIN_POLES
    columns = [(1j * w / p) / (1 + 1j * w / p) for p in poles]
    columns.append(1j * w * 1e-9)
    exact = internal_impedance(f)
    values = _fit(columns, exact - r_dc, 1 / np.abs(exact))
    pairs = [(r, r / p) for r, p in zip(values[:-1], poles) if r > 0]
    return r_dc, pairs, values[-1] * 1e-9


def dielectric_network():
    """Shunt C_inf plus series R-C branches that follow shunt_admittance.

    Returns (C_inf, [(R_k, C_k)]) per metre.
    """
    f = _fit_frequencies()
    w = 2 * math.pi * f
    poles = 2 * math.pi * DIELECTRIC_POLES
    columns = [np.ones_like(w, dtype=complex)] + [1 / (1 + 1j * w / p) for p in poles]
    exact = shunt_admittance(f) / (1j * w)
    values = _fit(columns, exact, 1 / np.abs(exact))
    branches = [(1 / (c * p), c) for c, p in zip(values[1:], poles) if c > 0]
    return values[0], branches


def ladder_series_impedance(f):
    w = 2 * math.pi * np.asarray(f, dtype=float)
    r_dc, pairs, l_0 = skin_network()
    z = r_dc + 1j * w * (external_inductance() + l_0)
    for r, l in pairs:
        z = z + r * 1j * w * l / (r + 1j * w * l)
    return z


def ladder_shunt_admittance(f):
    w = 2 * math.pi * np.asarray(f, dtype=float)
    c_inf, branches = dielectric_network()
    y = 1j * w * c_inf
    for r, c in branches:
        y = y + 1j * w * c / (1 + 1j * w * r * c)
    return y


def line_inductance():
    """Inductance per metre of the lossless line, the high-frequency limit of the ladder."""
    _, _, l_0 = skin_network()
    return external_inductance() + l_0


def line_capacitance():
    c_inf, _ = dielectric_network()
    return c_inf


def line_impedance():
    return math.sqrt(line_inductance() / line_capacitance())


def line_delay(length):
    return length * math.sqrt(line_inductance() * line_capacitance())


def _value(x):
    return f"{x:.6e}"


def netlist(name, length, sections=SECTIONS):
    """ngspice subcircuit NAME (in out) of the line.

    A lossless T line carries the delay and the high-frequency L and C, and the
    rest of the series and shunt networks is lumped at the middle of each of
    SECTIONS equal sections.
    """
    dx = length / sections
    r_dc, pairs, _ = skin_network()
    _, branches = dielectric_network()
    delay = line_delay(dx)
    lines = [
        "* generated by python3 -m model.channel --write spice, do not edit",
        f"* fr-4 stripline, length {length * 1e3:.3f} mm, {sections} loss sections on a lossless line "
        f"of {line_impedance():.2f} Ohm, |S21| {loss_db(length):.3f} dB at {F_LOSS / 1e6:.0f} MHz in {Z_PORT:.0f} Ohm",
        "",
        f".subckt {name}_loss a b",
        f"rdc a s0 {_value(r_dc * dx)}",
    ]
    nodes = ["s0"] + [f"s{k + 1}" for k in range(len(pairs))]
    nodes[-1] = "b"
    for k, (r, l) in enumerate(pairs):
        lines.append(f"rs{k} {nodes[k]} {nodes[k + 1]} {_value(r * dx)}")
        lines.append(f"ls{k} {nodes[k]} {nodes[k + 1]} {_value(l * dx)}")
    for k, (r, c) in enumerate(branches):
        lines.append(f"rd{k} b d{k} {_value(r / dx)}")
        lines.append(f"cd{k} d{k} 0 {_value(c * dx)}")
    lines.append(".ends")

    # rel raises the line's breakpoint threshold, so the step is not cut at every reflection
    def tline(index, a, b, td):
        return f"t{index} {a} 0 {b} 0 z0={line_impedance():.6f} td={_value(td)} rel={T_REL:g}"

    lines += ["", f".subckt {name} in out", tline(0, "in", "h0", delay / 2)]
    for k in range(sections):
        lines.append(f"xl{k} h{k} m{k} {name}_loss")
        b = "out" if k == sections - 1 else f"h{k + 1}"
        lines.append(tline(k + 1, f"m{k}", b, delay if k < sections - 1 else delay / 2))
    lines += [".ends", ""]
    return "\n".join(lines)


def pulse_points(width=PULSE_WIDTH, edge=PULSE_EDGE, start=PULSE_START, amplitude=1.0):
    """Corners of a trapezoid pulse whose 50 % points are WIDTH apart, EDGE being 20-80 %."""
    ramp = edge / 0.6
    times = [0.0, start, start + ramp, start + width, start + width + ramp]
    return list(zip(times, [0.0, 0.0, amplitude, amplitude, 0.0]))


def pulse_response(length, t, series=series_impedance, shunt=shunt_admittance):
    """Load voltage for the pulse from a 50 Ohm source into a 50 Ohm load, by inverse FFT.

    T must be a uniform grid from zero. The FFT record is four times longer than T,
    so the tail that wraps around is negligible.
    """
    t = np.asarray(t, dtype=float)
    dt = t[1] - t[0]
    if t[0] != 0 or not np.allclose(np.diff(t), dt):
        raise ValueError("the time grid must be uniform and start at zero")
    n = 4 * len(t)
    grid = np.arange(n) * dt
    points = np.array(pulse_points())
    source = np.interp(grid, points[:, 0], points[:, 1], right=0.0)
    f = np.fft.rfftfreq(n, dt)
    # a matched source launches half its open-circuit voltage
    h = s21(f, length, series, shunt) / 2
    return np.fft.irfft(np.fft.rfft(source) * h, n)[: len(t)]


def _check_netlists(netlists):
    for name, path in netlists.items():
        text = Path(path).read_text()
        if not re.search(rf"^\.subckt\s+{re.escape(name)}\s+in\s+out\s*$", text, re.M | re.I):
            raise ValueError(f"{path} holds no .subckt {name} in out")


def _deck(netlists, title, source, analysis, probes, output):
    lines = [title]
    for path in netlists.values():
        lines.append(f".include {Path(path).resolve()}")
    for k, name in enumerate(netlists):
        lines += [
            f"vsrc{k} src{k} 0 {source}",
            f"rsrc{k} src{k} in{k} {Z_PORT:g}",
            f"x{k} in{k} out{k} {name}",
            f"rload{k} out{k} 0 {Z_PORT:g}",
        ]
    outputs = " ".join(f"out{k}" for k in range(len(netlists)))
    lines += [
        ".control",
        "set num_threads=1",
        f"save {outputs}",
        analysis,
        *probes,
        f"wrdata {output} " + " ".join(f"p{k}" for k in range(len(netlists))),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_ngspice(folder, stem, text, columns, timeout=120):
    """Run deck TEXT as STEM.sp in FOLDER and return the wrdata table in STEM.txt."""
    folder = Path(folder)
    deck = folder / f"{stem}.sp"
    output = folder / f"{stem}.txt"
    output.unlink(missing_ok=True)
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I) or not output.exists():
        raise RuntimeError(f"ngspice failed on {deck}:\n{log[-2000:]}")
    data = np.loadtxt(output, ndmin=2)
    if data.shape[1] != columns or not np.isfinite(data).all():
        raise RuntimeError(f"unexpected ngspice output in {output}")
    return data


def simulate_pulse(netlists, folder, t_stop=PULSE_STOP, step=PULSE_STEP, timeout=600):
    """Pulse response of every channel in NETLISTS ({subckt: path}), run in FOLDER.

    Returns (t, {subckt: v(out)}) with a 50 Ohm source and load on each channel.
    """
    _check_netlists(netlists)
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in pulse_points())
    probes = [f"let p{k} = v(out{k})" for k in range(len(netlists))]
    text = _deck(netlists, "channel pulse response", f"pwl({pwl})", f"tran {step:g} {t_stop:g} 0 {step:g}",
                 ["set wr_singlescale"] + probes, "pulse.txt")
    data = run_ngspice(folder, "pulse", text, len(netlists) + 1, timeout)
    if data[-1, 0] < 0.999 * t_stop:
        raise RuntimeError("transient stopped early")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(netlists)}


def simulate_loss(netlists, folder, f=F_LOSS, timeout=120):
    """|S21| in dB of every channel in NETLISTS at F, from an ngspice ac run."""
    _check_netlists(netlists)
    probes = [f"let p{k} = db(2 * v(out{k}))" for k in range(len(netlists))]
    text = _deck(netlists, "channel loss", "dc 0 ac 1", f"ac lin 1 {f:g} {f:g}",
                 ["set wr_singlescale"] + probes, "loss.txt")
    data = run_ngspice(folder, "loss", text, len(netlists) + 1, timeout)
    return {name: -data[0, k + 1] for k, name in enumerate(netlists)}


def compare_pulse(t, v, length, dt=2e-12):
    """Peak and rms error of a simulated pulse response against the inverse FFT of S21.

    Both errors are relative to the peak of the reference.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 100 or not np.isfinite(v).all():
        raise ValueError("pulse response must be two equal finite vectors of 100 points or more")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    grid = np.arange(0.0, t[-1], dt)
    reference = pulse_response(length, grid)
    simulated = np.interp(grid, t, v)
    peak = reference.max()
    return {
        "peak": (simulated.max() - peak) / peak,
        "peak_time": grid[simulated.argmax()] - grid[reference.argmax()],
        "rms": math.sqrt(np.mean((simulated - reference) ** 2)) / peak,
    }


def write_netlists(folder, lengths=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lengths = lengths or {name: solve_length(db) for name, db in CHANNELS.items()}
    paths = []
    for name, length in lengths.items():
        path = folder / f"{name}.spice"
        path.write_text(netlist(name, length))
        paths.append(path)
    return paths


def plot(path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(10e6, 6e9, 600)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for (name, target), offset in zip(CHANNELS.items(), [(8, 4), (8, -10)]):
        length = solve_length(target)
        db = 20 * np.log10(np.abs(s21(f, length)))
        ax.plot(f / 1e9, db, label=f"{name} ({length * 1e3:.0f} mm)")
        mark = 20 * math.log10(abs(s21([F_LOSS], length)[0]))
        ax.plot([F_LOSS / 1e9], [mark], "ko", ms=4)
        ax.annotate(f"{mark:.2f} dB at 800 MHz", (F_LOSS / 1e9, mark), xytext=offset,
                    textcoords="offset points", fontsize=8)
    ax.axvline(F_LOSS / 1e9, color="0.6", lw=0.8, ls="--")
    ax.set_xlim(0, 6)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| (dB)")
    ax.set_title("Channel |S21| in 50 Ohm from the RLGC model (FR-4 stripline)", fontsize=10)
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=8)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.channel")
    parser.add_argument("--write", metavar="FOLDER", help="write channel_8db.spice and channel_10db.spice here")
    parser.add_argument("--plot", nargs="?", const="doc/plots/channel_loss.png", metavar="PNG")
    args = parser.parse_args(argv)
    if not args.write and not args.plot:
        parser.error("nothing to do, give --write and/or --plot")

    for name, target in CHANNELS.items():
        length = solve_length(target)
        print(
            f"{name}: {length * 1e3:.2f} mm, |S21| {loss_db(length):.3f} dB at {F_LOSS / 1e6:.0f} MHz, "
            f"delay {phase_delay(length) * 1e9:.3f} ns, {SECTIONS} sections"
        )
    if args.write:
        for path in write_netlists(args.write):
            print(f"wrote {path}")
    if args.plot:
        plot(args.plot)
        print(f"wrote {args.plot}")


if __name__ == "__main__":
    main()
