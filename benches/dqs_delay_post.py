"""Strobe path delays, steps and pulse widths from the dqs_delay deck's waveforms."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import crossings, delay_steps  # noqa: E402
from reset_state import check_reset  # noqa: E402
from waves import read_wrdata, signoff_folder  # noqa: E402

DECK = ROOT / "benches" / "dqs_delay.sp"
NAMES = ("padp", "padn", "pad_dq", "vref", "gate", "rxo", "dqsd", "st", "rxd", "dqd",
         "stb", "op", "en", "qa", "qb", "ck4r", "ck4f", "dr_a", "dr_b", "df_a", "df_b")
# the strobe gate, its counter and des4 in reset over the ns that ends a quarter UI before the
# first preamble, 2 ui before the first rise at the pads
RESET_LEVELS = {"gate": 0, "op": 0, "en": 0, "qa": 0, "qb": 0, "st": 0, "stb": 0,
                "ck4r": 1, "ck4f": 1, "dr_a": 0, "dr_b": 0, "df_a": 0, "df_b": 0}
RESET_CHECK = 1e-9
TIMING = ("ui", "slot", "tfirst", "lead")
CODES = 32
PULSE_CODE = 31
# VREF is a divider of VDDQ on a board capacitor, so a run that starts further off than this
# did not find its operating point
VREF_TOLERANCE = 1e-3


def deck_timing(path=DECK, names=TIMING):
    """The named times from the deck's .param line, in seconds."""
    text = Path(path).read_text()
    found = re.search(r"^\.param\s+(.*)$", text, re.M)
    if not found:
        raise ValueError(f"no .param line in {path}")
    scale = {"p": 1e-12, "n": 1e-9}
    values = {}
    for name, number, unit in re.findall(r"(\w+)=([\d.]+)([pn]?)", found.group(1)):
        values[name] = float(number) * scale.get(unit, 1.0)
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the deck's .param line lacks {', '.join(missing)}")
    return values


def slot_edges(t, v, level, start, stop, count):
    """The rising and falling crossings inside [start, stop); raises unless there are exactly `count` of each."""
    edges = {}
    for direction in ("rise", "fall"):
        times = crossings(t, v, level, direction)
        times = times[(times >= start) & (times < stop)]
        if times.size != count:
            raise ValueError(f"{times.size} {direction} crossings in {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
                             f"not {count}")
        edges[direction] = times
    return edges["rise"], edges["fall"]


def figures(waves, timing, vdd, vddq):
    """Every figure of the bench, by name, from waveforms in volts and seconds."""
    t = waves["time"]
    ui, slot, tfirst = timing["ui"], timing["slot"], timing["tfirst"]
    half, half_q = vdd / 2, vddq / 2
    dqs = waves["padp"] - waves["padn"]
    vref = float(np.median(waves["vref"]))
    if abs(waves["vref"][0] - vddq / 2) > VREF_TOLERANCE:
        raise ValueError(f"VREF starts at {waves['vref'][0]:.4f} V, not {vddq / 2:.4f} V")

    stop = tfirst + timing["lead"] - 2.25 * ui
    check_reset(t, waves, RESET_LEVELS, stop - RESET_CHECK, stop, vdd)
    # the first rise reaches the strobe buffer at least a ns after the pads
    gate = waves["gate"][t >= tfirst + timing["lead"]]
    if gate.size == 0 or gate.min() < half:
        raise ValueError("the gate is not open through every slot")

    rise, fall = np.zeros(CODES), np.zeros(CODES)
    dq_rise, dq_fall = [], []
    slots = []
    for code in range(CODES):
        start = tfirst + code * slot
        stop = start + slot
        pad_r, pad_f = slot_edges(t, dqs, 0.0, start, stop, 2)
        # st trails the line by the buffer's delay, so at code 31 at ss its last edge can fall past the
        # slot's end; the next slot's first st edge comes after its own lead
        st_r, st_f = slot_edges(t, waves["st"], half, start + timing["lead"], stop + timing["lead"], 2)
        rx_r, rx_f = slot_edges(t, waves["rxo"], half_q, start, stop, 2)
        line_r, line_f = slot_edges(t, waves["dqsd"], half, start, stop, 2)
        rise[code] = st_r[1] - pad_r[1]
        fall[code] = st_f[1] - pad_f[1]
        slots.append(dict(pad=(pad_r, pad_f), st=(st_r, st_f), rx=(rx_r, rx_f), line=(line_r, line_f)))

        dq_r, dq_f = slot_edges(t, waves["pad_dq"], vref, start, stop, 2)
        out_r, out_f = slot_edges(t, waves["dqd"], half, start, stop, 2)
        dq_rise.append(out_r[1] - dq_r[1])
        dq_fall.append(out_f[1] - dq_f[1])

    rise_steps = delay_steps(rise)
    fall_steps = delay_steps(fall)
    result = {}
    for code in range(CODES):
        result[f"code{code}_rise_ps"] = rise[code] * 1e12
        result[f"code{code}_fall_ps"] = fall[code] * 1e12
    result["max_step_ps"] = max(rise_steps.max_step, fall_steps.max_step) * 1e12
    result["min_step_ps"] = min(rise_steps.min_step, fall_steps.min_step) * 1e12
    result["range_ps"] = min(rise_steps.range, fall_steps.range) * 1e12
    result["rise_fall_code0_ps"] = abs(rise[0] - fall[0]) * 1e12
    result["rise_fall_code31_ps"] = abs(rise[31] - fall[31]) * 1e12
    result["window_ui"] = result["range_ps"] * 1e-12 / ui
    result["code0_ps"] = (rise[0] + fall[0]) / 2 * 1e12
    dq = (np.mean(dq_rise) + np.mean(dq_fall)) / 2
    result["dq_path_ps"] = dq * 1e12
    result["dq_rise_less_fall_ps"] = (np.mean(dq_rise) - np.mean(dq_fall)) * 1e12
    for code in (0, 15, 16, 31):
        result[f"rel_code{code}_ps"] = ((rise[code] + fall[code]) / 2 - dq) * 1e12

    # rise less fall of each part of the strobe path, from the second pulse of a slot
    first = slots[0]
    rx_rise = first["rx"][0][1] - first["pad"][0][1]
    rx_fall = first["rx"][1][1] - first["pad"][1][1]
    result["rx_dcd_ps"] = (rx_fall - rx_rise) * 1e12
    result["rise_less_fall_code0_ps"] = (rise[0] - fall[0]) * 1e12
    result["rise_less_fall_code31_ps"] = (rise[31] - fall[31]) * 1e12
    result["rx_rise_less_fall_ps"] = (rx_rise - rx_fall) * 1e12
    for code in (0, 31):
        edges = slots[code]
        line = (edges["line"][0][1] - edges["rx"][0][1]) - (edges["line"][1][1] - edges["rx"][1][1])
        buffer = (edges["st"][0][1] - edges["line"][0][1]) - (edges["st"][1][1] - edges["line"][1][1])
        result[f"dly_rise_less_fall_code{code}_ps"] = line * 1e12
        result[f"stbuf_rise_less_fall_code{code}_ps"] = buffer * 1e12

    # first pulse after the preamble at the last code, at the pads and on st
    edges = slots[PULSE_CODE]
    width_in = edges["pad"][1][0] - edges["pad"][0][0]
    width_out = edges["st"][1][0] - edges["st"][0][0]
    result["pulse_in_ps"] = width_in * 1e12
    result["pulse_out_ps"] = width_out * 1e12
    result["pulse_error_pct"] = (width_out - width_in) / width_in * 100

    return result


def transient_cpu(log):
    """CPU seconds of the transient, from the line that ngspice's `rusage trantime` writes to the log."""
    found = re.findall(r"^Transient analysis time = (\S+)$", Path(log).read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"{log} holds {len(found)} transient times, not one")
    seconds = float(found[0])
    if not seconds > 0:
        raise ValueError(f"{log} gives {found[0]} s for the transient")
    return seconds


def cost(log, t):
    """CPU seconds of the transient and per simulated ns."""
    seconds = transient_cpu(log)
    return {"tran_cpu_s": seconds, "cpu_s_per_ns": seconds / (t[-1] * 1e9)}


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddq = float(os.environ.get("SIGNOFF_VDDQ", vdd))
    waves = read_wrdata(Path(folder) / "dqs_delay.txt", NAMES)
    result = figures(waves, deck_timing(), vdd, vddq)
    result.update(cost(Path(folder) / "run.log", waves["time"]))
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(signoff_folder())
