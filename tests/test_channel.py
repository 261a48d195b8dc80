import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import channel

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = {name: ROOT / "spice" / f"{name}.spice" for name in channel.CHANNELS}

# simulated pulse against the inverse FFT, relative to the reference peak
PEAK_TOLERANCE = 0.005
RMS_TOLERANCE = 0.005

LOSS_TOLERANCE_DB = 0.1


def abcd_s21(f, length):
    gamma = channel.propagation_constant(f)
    zc = channel.characteristic_impedance(f)
    a = np.cosh(gamma * length)
    b = zc * np.sinh(gamma * length)
    c = np.sinh(gamma * length) / zc
    z = channel.Z_PORT
    return 2 / (a + b / z + c * z + a)


@pytest.fixture(scope="module")
def lengths():
    return {name: channel.solve_length(db) for name, db in channel.CHANNELS.items()}


@pytest.fixture(scope="module")
def pulses(tmp_path_factory, lengths):
    responses = {}
    for name, path in NETLISTS.items():
        folder = tmp_path_factory.mktemp(name)
        stop = channel.PULSE_START + channel.phase_delay(lengths[name]) + 5e-9
        t, v = channel.simulate_pulse({name: path}, folder, t_stop=stop, step=channel.MAX_STEP)
        responses[name] = (t, v[name])
    return responses


def test_material_at_reference_frequency():
    eps = channel.permittivity(channel.F_MATERIAL)
    assert eps.real == pytest.approx(4.0, rel=1e-9)
    assert -eps.imag / eps.real == pytest.approx(0.02, rel=1e-9)


def test_skin_and_dielectric_scaling():
    r, l, g, c = channel.rlgc(np.array([1e9, 4e9]))
    assert r[1] / r[0] == pytest.approx(2.0, rel=0.02)
    assert g[1] / g[0] == pytest.approx(4.0, rel=0.1)
    r_low, l_low, _, _ = channel.rlgc(np.array([1e3]))
    assert r_low[0] == pytest.approx(channel.dc_resistance(), rel=1e-3)
    assert l_low[0] > l[0] > l[1] > channel.external_inductance()


def test_skrf_line_matches_abcd(lengths):
    f = np.array([10e6, 800e6, 3e9])
    for length in lengths.values():
        assert np.allclose(channel.s21(f, length), abcd_s21(f, length), rtol=1e-9)


@pytest.mark.parametrize("name", list(channel.CHANNELS))
def test_loss_at_800mhz(name, lengths):
    target = channel.CHANNELS[name]
    loss = -20 * math.log10(abs(abcd_s21(np.array([channel.F_LOSS]), lengths[name])[0]))
    assert loss == pytest.approx(target, abs=LOSS_TOLERANCE_DB)


def test_fitted_networks_follow_the_model(lengths):
    f = np.linspace(10e6, 5e9, 200)
    for length in lengths.values():
        exact = channel.s21(f, length)
        fitted = channel.s21(f, length, channel.ladder_series_impedance, channel.ladder_shunt_admittance)
        loss = -20 * np.log10(np.abs(exact))
        assert np.all(np.abs(20 * np.log10(np.abs(fitted / exact))) < 0.01 * loss + 0.02)
        assert np.max(np.abs(np.angle(fitted / exact, deg=True))) < 1.0


def same_netlist(a, b):
    tokens_a, tokens_b = a.split(), b.split()
    if len(tokens_a) != len(tokens_b):
        return False
    for x, y in zip(tokens_a, tokens_b):
        try:
            if not math.isclose(float(x), float(y), rel_tol=1e-4):
                return False
        except ValueError:
            if x != y:
                return False
    return True


def test_netlists_are_current(lengths):
    for name, path in NETLISTS.items():
        assert same_netlist(path.read_text(), channel.netlist(name, lengths[name]))
    assert not same_netlist(NETLISTS["channel_8db"].read_text(), channel.netlist("channel_8db", lengths["channel_8db"] * 1.01))


def test_netlist_is_a_lossless_line_with_lumped_loss(lengths):
    text = NETLISTS["channel_8db"].read_text()
    lines = re.findall(r"^t\d+ .*$", text, re.M)
    assert len(lines) == channel.SECTIONS + 1
    assert all("rel=10" in line for line in lines)
    delays = [float(re.search(r"td=(\S+)", line).group(1)) for line in lines]
    assert sum(delays) == pytest.approx(channel.line_delay(lengths["channel_8db"]), rel=1e-4)
    assert len(re.findall(r"^xl\d+ ", text, re.M)) == channel.SECTIONS


def test_netlist_loss_in_ngspice(tmp_path):
    loss = channel.simulate_loss(NETLISTS, tmp_path)
    for name, target in channel.CHANNELS.items():
        assert loss[name] == pytest.approx(target, abs=LOSS_TOLERANCE_DB)


@pytest.mark.parametrize("name", list(channel.CHANNELS))
def test_pulse_matches_inverse_fft(name, pulses, lengths):
    t, v = pulses[name]
    error = channel.compare_pulse(t, v, lengths[name])
    assert abs(error["peak"]) < PEAK_TOLERANCE
    assert error["rms"] < RMS_TOLERANCE


def test_pulse_catches_wrong_channel(pulses, lengths):
    t, v = pulses["channel_10db"]
    error = channel.compare_pulse(t, v, lengths["channel_8db"])
    assert abs(error["peak"]) > PEAK_TOLERANCE and error["rms"] > RMS_TOLERANCE
    t, v = pulses["channel_8db"]
    error = channel.compare_pulse(t, v, lengths["channel_10db"])
    assert abs(error["peak"]) > PEAK_TOLERANCE and error["rms"] > RMS_TOLERANCE


@pytest.mark.parametrize("scale", [0.98, 1.02])
def test_pulse_catches_two_percent_length_error(scale, pulses, lengths):
    t, v = pulses["channel_8db"]
    error = channel.compare_pulse(t, v, lengths["channel_8db"] * scale)
    assert error["rms"] > RMS_TOLERANCE


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.simulate_pulse({"channel_8db": tmp_path / "none.spice"}, tmp_path, t_stop=1e-9)


def test_netlist_without_subckt_raises(tmp_path):
    path = tmp_path / "wrong.spice"
    path.write_text(".subckt channel_10db in out\nr1 in out 50\n.ends\n")
    with pytest.raises(ValueError):
        channel.simulate_pulse({"channel_8db": path}, tmp_path, t_stop=1e-9)


@pytest.mark.parametrize("garble", ["truncate", "value"])
def test_garbled_netlist_raises(garble, tmp_path):
    path = tmp_path / "garbled.spice"
    text = NETLISTS["channel_8db"].read_text()
    if garble == "truncate":
        text = text[: len(text) // 2]
    else:
        text = re.sub(r"^(rs0 \S+ \S+) ", r"\1 oops ", text, count=1, flags=re.M)
    path.write_text(text)
    with pytest.raises(RuntimeError):
        channel.simulate_pulse({"channel_8db": path}, tmp_path, t_stop=1e-9)


def test_compare_rejects_bad_waveforms(lengths):
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(ValueError):
        channel.compare_pulse(t, np.full(999, 0.1), lengths["channel_8db"])
    with pytest.raises(ValueError):
        channel.compare_pulse(t, np.where(t > 5e-9, np.nan, 0.0), lengths["channel_8db"])
    with pytest.raises(ValueError):
        channel.compare_pulse(t[::-1], np.zeros(1000), lengths["channel_8db"])


DRAM = ROOT / "spice" / "dram.spice"


def run_dram_deck(folder, body, probes, t_stop=10e-9):
    text = "\n".join([
        "dram end check",
        f".include {DRAM}",
        *body,
        ".control",
        "set num_threads=1",
        f"tran 5p {t_stop:g}",
        "set wr_singlescale",
        "linearize",
        "wrdata dram.txt " + " ".join(probes),
        "quit",
        ".endc",
        ".end",
        "",
    ])
    data = channel.run_ngspice(folder, "dram", text, len(probes) + 1)
    return lambda column, time: float(np.interp(time, data[:, 0], data[:, column + 1]))


EN_WINDOW = "pwl(0 0 2n 0 2.25n 1.8 6n 1.8 6.25n 0)"


def test_dram_odt(tmp_path):
    body = [
        "vvtt vtt 0 0.9",
        f"ven en 0 {EN_WINDOW}",
        "vsrc src 0 1.8",
        "rsrc src pin 60",
        "xodt pin 0 0 en vtt vtt dram_dq",
        "ipin 0 open pwl(0 0 7n 0 7.01n 1m)",
        "xcap open 0 0 en vtt vtt dram_dq",
    ]
    sample = run_dram_deck(tmp_path, body, ["v(pin)", "v(open)"])
    assert sample(0, 1.9e-9) == pytest.approx(1.8, abs=1e-3)
    assert sample(0, 5e-9) == pytest.approx(1.35, abs=1e-3)
    assert sample(0, 9e-9) == pytest.approx(1.8, abs=1e-3)
    # 1 mA into the undriven pin slews it at 1 V/ns
    assert sample(1, 9.5e-9) - sample(1, 8.5e-9) == pytest.approx(1.0, rel=0.01)


def test_dram_dq_and_dqs(tmp_path):
    body = [
        "vvddq vddq 0 1.8",
        "vvtt vtt 0 0.9",
        f"ven en 0 {EN_WINDOW}",
        "vdrive drive 0 pwl(0 0 3.875n 0 4.125n 1.8)",
        "vdriveb driveb 0 pwl(0 1.8 3.875n 1.8 4.125n 0)",
        "xdq dq drive en 0 vtt vddq dram_dq",
        "rdq dq vtt 34",
        "xdqs dqs dqsb drive driveb en 0 vtt vddq dram_dqs",
        "rdqs dqs vtt 34",
        "rdqsb dqsb vtt 34",
    ]
    sample = run_dram_deck(tmp_path, body, ["v(dq)", "v(dqs)", "v(dqsb)", "i(vdrive)", "i(vvddq)"])
    assert sample(0, 1.9e-9) == pytest.approx(0.9, abs=1e-3)
    assert sample(0, 3.5e-9) == pytest.approx(0.45, abs=1e-3)
    assert sample(0, 5.5e-9) == pytest.approx(1.35, abs=1e-3)
    assert sample(0, 9e-9) == pytest.approx(0.9, abs=1e-3)
    assert sample(1, 3.5e-9) == pytest.approx(0.45, abs=1e-3)
    assert sample(2, 3.5e-9) == pytest.approx(1.35, abs=1e-3)
    assert sample(1, 5.5e-9) == pytest.approx(1.35, abs=1e-3)
    assert sample(2, 5.5e-9) == pytest.approx(0.45, abs=1e-3)
    assert abs(sample(3, 5.5e-9)) < 1e-9
    # dq and dqs high, so two pull-ups each source 0.45 V / 34 Ohm from vddq
    assert -sample(4, 5.5e-9) == pytest.approx(0.45 / 34 * 2, rel=1e-3)
