#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane, logic, measure, model_bench, reset_state, sources, waves  # noqa: E402
from model.plant import BURST, FIRST_EDGE_UI, GATE_SETUP_PS, NOMINAL, PREAMBLE_UI, UI_PS, Plant  # noqa: E402
from model.prbs import prbs7  # noqa: E402

UI = lane.UI
BURSTS = 6
ENDS = (0, lane.DQS_CODES - 1)

BenchError = lane.BenchError


# gate placement

def gate_ui_for(estimate, code):
    """Gate bit that opens the strobe buffer midway in the preamble's driven time before the first rise.

    The strobe and gate delays are estimates from the plant file, so the gate is
    placed where it has most room on both sides.
    """
    plant = Plant(estimate)
    strobe = plant.strobe_ps(code)
    earliest = PREAMBLE_UI * UI_PS + strobe
    latest = FIRST_EDGE_UI * UI_PS + strobe - GATE_SETUP_PS
    return int(round(((earliest + latest) / 2 - estimate["gate_ps"]) / UI_PS))


def estimate_for(corner):
    """The plant file's parameters of the locked corner with this corner's process."""
    short = corner[:2]
    if short not in ("tt", "ss", "ff"):
        raise BenchError(f"corner {corner} names no process of the plant file")
    return NOMINAL[short]


# Sampling delay: each sampler decides on the level that its input has some time after its clock
# crosses VDD/2. Copies of the sampler are clocked together by the strobe's own rise, as recorded
# in the read at code 0, and each takes dqd's own recorded edge of one sense at an offset of its own.
SWEEP_PS = np.arange(-20.0, 125.0, 5.0)
CLOCK_AT = 0.3e-9
SWEEP_STOP = 0.9e-9
DECIDED_AFTER = 0.5e-9
SHAPE_SPAN = 0.2e-9
SHAPE_TOLERANCE = 1e-3


def edge_shape(t, v, crossing, level, sense):
    """Points of one recorded edge about its crossing of `level`, on the crossing's own time, thinned."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    keep = (t >= crossing - SHAPE_SPAN) & (t <= crossing + SHAPE_SPAN)
    if np.count_nonzero(keep) < 3 or t[0] > crossing - SHAPE_SPAN or t[-1] < crossing + SHAPE_SPAN:
        raise BenchError(f"the record holds no whole edge about {crossing * 1e9:.3f} ns")
    before, after = v[keep][0], v[keep][-1]
    rising = sense == "rise"
    if (before < level < after) != rising or (before > level > after) == rising:
        raise BenchError(f"the edge at {crossing * 1e9:.3f} ns does not {sense} through {level:g} V")
    return sources.thinned(list(zip(t[keep] - crossing, v[keep])), SHAPE_TOLERANCE)


def placed(shape, at):
    """A PWL that holds the shape's first level, runs the shape with its crossing at `at`, and holds its last."""
    return sources.pwl([(0.0, shape[0][1])] + [(at + dt, v) for dt, v in shape])


def delay_deck(env, offsets, shapes):
    """Samplers clocked together, each with a data edge of either sense at its own offset from the clock."""
    lines = model_bench.header(env, "read ends: sampling delay of the sampler") + [
        "vvdd vdd 0 {vdd}", "vvref vref 0 {vddq/2}", f"vck ck 0 {placed(shapes['clock'], CLOCK_AT)}"]
    names = []
    for sense in ("rise", "fall"):
        for index, offset in enumerate(offsets):
            name = f"{sense}{index}"
            lines += [f"vd_{name} d_{name} 0 {placed(shapes[sense], CLOCK_AT + offset * 1e-12)}",
                      f"xs_{name} vdd 0 d_{name} vref ck q_{name} qb_{name} sampler",
                      f"cq_{name} q_{name} 0 5f"]
            names.append(name)
    vectors = ["v(ck)"] + [f"v({kind}_{name})" for name in names for kind in ("d", "q")]
    steps = [f"tran 2p {SWEEP_STOP:g} 0 5p", "set wr_singlescale", f"wrdata delay.txt {' '.join(vectors)}"]
    return "\n".join(lines + model_bench.control(*steps)), names


def recorded_shapes(t, data, vdd):
    """The first st rise and dqd's first rise and fall after it, from a read record."""
    clock = measure.next_crossing(t, data["st"], vdd / 2, "rise")
    return {"clock": edge_shape(t, data["st"], clock, vdd / 2, "rise"),
            **{sense: edge_shape(t, data["dqd"], measure.next_crossing(t, data["dqd"], vdd / 2, sense, clock),
                                 vdd / 2, sense) for sense in ("rise", "fall")}}


def flip(offsets, took_new):
    """Offsets (data edge less clock edge) at which a sampler last took the new level and first kept the old.

    The decisions must change once over the sweep, from the new level to the old.
    """
    offsets, took_new = np.asarray(offsets, dtype=float), np.asarray(took_new, dtype=bool)
    if offsets.size != took_new.size or offsets.size < 2:
        raise BenchError("the sampling delay sweep needs a decision for each offset")
    order = np.argsort(offsets)
    offsets, took_new = offsets[order], took_new[order]
    changes = np.flatnonzero(took_new[1:] != took_new[:-1])
    if changes.size != 1 or not took_new[0] or took_new[-1]:
        raise BenchError("the samplers' decisions do not change once, from the new level to the old, over the sweep")
    return float(offsets[changes[0]]), float(offsets[changes[0] + 1])


def sampling_delay(t, record, names, vdd):
    """Midpoint of each sense's flip, from the swept samplers' records, in s."""
    found = {}
    for sense in ("rise", "fall"):
        offsets, took_new = [], []
        clock = measure.next_crossing(t, record["ck"], vdd / 2, "rise")
        for name in (name for name in names if name.startswith(sense)):
            data = measure.next_crossing(t, record[f"d_{name}"], vdd / 2, sense)
            level = record[f"q_{name}"][np.searchsorted(t, clock + DECIDED_AFTER)] > vdd / 2
            offsets.append(data - clock)
            took_new.append(bool(level) == (sense == "rise"))
        last_new, first_old = flip(offsets, took_new)
        found[sense] = (last_new + first_old) / 2
    return found


# measurements

def strobe_edges(t, st, stb, start, stop, level):
    """The eight sampler clock edges of one burst between start and stop, st rises on even bits, stb rises on odd."""
    rises = {}
    for name, wave in (("st", st), ("stb", stb)):
        found = measure.crossings(t, wave, level, "rise")
        rises[name] = found[(found >= start) & (found < stop)]
        if rises[name].size != BURST // 2:
            raise BenchError(f"{rises[name].size} rises of {name} in one burst, not {BURST // 2}")
    edges = np.empty(BURST)
    edges[0::2], edges[1::2] = rises["st"], rises["stb"]
    if np.any(np.diff(edges) <= 0):
        raise BenchError("st and stb rises do not alternate through the burst")
    return edges


def data_delay(t, dqd, drives, bits, channel_delay, level):
    """Delay from the dram's drive to dqd, at the burst's first rise out of the low preamble."""
    bits = measure.check_bits(bits)
    ones = np.flatnonzero(bits == 1)
    if ones.size == 0:
        raise BenchError("the burst holds no one")
    drive = drives[ones[0]]
    return measure.next_crossing(t, dqd, level, "rise", drive + channel_delay - UI / 2) - drive


def data_edges(t, dqd, drives, bits, delay, level):
    """dqd's crossing for each bit that differs from the one before (the preamble is low), else nan."""
    bits = measure.check_bits(bits)
    found = {sense: measure.crossings(t, dqd, level, sense) for sense in ("rise", "fall")}
    edges = np.full(bits.size, np.nan)
    before = 0
    for k, bit in enumerate(bits):
        if bit != before:
            candidates = found["rise" if bit else "fall"]
            near = candidates[np.abs(candidates - (drives[k] + delay)) < UI / 2]
            if near.size != 1:
                raise BenchError(f"{near.size} crossings of dqd for the edge into bit {k}")
            edges[k] = near[0]
        before = bit
    return edges


def eye_edges(strobes, edges, bursts, delay):
    """Latest start and earliest end of a bit at dqd, each against the instant at which its sampler takes it.

    strobes, edges and bursts hold one row a burst. A sampler takes its input's
    level delay[sense] after its clock edge, the sense being that of the data
    edge. A start counts where the bit differs from the one before, an end where
    the next bit of the burst differs from it.
    """
    strobes, edges, bursts = np.atleast_2d(strobes), np.atleast_2d(edges), np.atleast_2d(bursts)
    if not strobes.shape == edges.shape == bursts.shape or strobes.shape[1] != BURST:
        raise BenchError(f"strobe edges, data edges and bits of shapes {strobes.shape}, {edges.shape} and {bursts.shape}")
    taken = strobes + np.where(bursts == 1, delay["rise"], delay["fall"])
    starts = edges - taken
    ends = edges[:, 1:] - (strobes[:, :-1] + np.where(bursts[:, 1:] == 1, delay["rise"], delay["fall"]))
    starts, ends = starts[np.isfinite(starts)], ends[np.isfinite(ends)]
    if starts.size == 0 or ends.size == 0:
        raise BenchError("no bit both starts and ends on a data edge")
    return float(starts.max()), float(ends.min())


def burst_timing(t, data, commands, bursts, vdd, delay):
    """Strobe delay, and the eye's edges against the sampling instants, over the deck's bursts."""
    strobes, edges, drives = [], [], []
    slot = lane.BURST_SLOT_UI * UI
    for command, bits in zip(commands, bursts):
        start = command + PREAMBLE_UI * UI + lane.CHANNEL_DELAY
        strobes.append(strobe_edges(data["time"], data["st"], data["stb"], start, start + slot, vdd / 2))
        drives.append(command + (FIRST_EDGE_UI + np.arange(BURST)) * UI)
    data_ps = float(np.median([data_delay(data["time"], data["dqd"], drive, bits, lane.CHANNEL_DELAY, vdd / 2)
                               for drive, bits in zip(drives, bursts)]))
    for drive, bits in zip(drives, bursts):
        edges.append(data_edges(data["time"], data["dqd"], drive, bits, data_ps, vdd / 2))
    strobes, edges, drives = np.array(strobes), np.array(edges), np.array(drives)
    opens, closes = eye_edges(strobes, edges, np.array(bursts), delay)
    at_clock = eye_edges(strobes, edges, np.array(bursts), {"rise": 0.0, "fall": 0.0})
    return {"strobe": float(np.mean(strobes - drives)), "opens": opens, "closes": closes, "data": data_ps,
            "opens_at_clock": at_clock[0], "closes_at_clock": at_clock[1]}


def gate_delay(t, gate, commands, gate_ui, vdd):
    """Delay from the first command's gate bit to the strobe buffer's gate input rising."""
    bit = commands[0] + gate_ui * UI
    return measure.next_crossing(t, gate, vdd / 2, "rise", bit) - bit


def read_plant(estimate, counts, timing, dq_code):
    """Plant parameters whose read window is the transistor read's.

    The eye runs from the latest start to the earliest end of a bit against the
    instant at which its sampler takes it at DQS code 0, so the first strobe
    edge's and bit 0's lateness are in it already. The transistor decks carry
    no mismatch, so the plant takes no receiver offset.
    """
    low, high = timing[ENDS[0]], timing[ENDS[1]]
    strobe0 = low["strobe"] * 1e12
    opens, closes = low["opens"] * 1e12, low["closes"] * 1e12
    return dict(estimate, count_pu=counts["pu"], count_pd=counts["pd"], dq_code=dq_code,
                strobe_code0_ps=strobe0, strobe_code31_ps=high["strobe"] * 1e12,
                strobe_first_ps=0.0, dq_first_ps=0.0, dq_first_end_ps=0.0,
                dq_ps=strobe0 + (opens + closes) / 2 - UI_PS / 2, read_eye_ui=(closes - opens) / UI_PS,
                gate_ps=low["gate"] * 1e12, rx_offset_mv=0.0)


def passing_codes(params):
    """First and last DQS code inside the plant's eye for every strobe edge, or None."""
    plant = Plant(params)
    eye = plant.params["read_eye_ui"] * UI_PS
    opens = plant.params["dq_ps"] + UI_PS / 2 - eye / 2
    inside = [code for code in range(lane.DQS_CODES) if opens < plant.strobe_ps(code) < opens + eye]
    return (inside[0], inside[-1]) if inside else None


# decks

def end_deck(env, codes, code, gate_ui, bits, estimate):
    deck = lane.Deck(env, f"read ends: dram pin to the captured words at dqs code {code}")
    lane.read_path(deck)
    lane.read_controls(deck, codes, code, codes["dq_code"])
    commands = lane.burst_commands(len(bits) // BURST, gate_ui)
    lane.dram_bursts(deck, commands, bits)
    stop = lane.read_stop(commands, estimate, code)
    deck.words("g", lane.gate_words(commands, gate_ui, stop), deck.vdd)
    deck.clocks(stop)
    return deck, stop, commands


def run(env, started):
    vddq, vdd = float(env["SIGNOFF_VDDQ"]), float(env["SIGNOFF_VDD"])
    estimate = estimate_for(env["SIGNOFF_CORNER"])
    counts = model_bench.calibrate(env)
    _, odt = model_bench.train_codes({"count_pu": counts["pu"], "count_pd": counts["pd"]})
    codes = dict(odt, dq_code=model_bench.DQ_CODE)
    bits = prbs7(BURSTS * BURST).tolist()
    bursts = [bits[k:k + BURST] for k in range(0, len(bits), BURST)]

    # each end from the operating point of its own dc run, one deck at a time, since a read deck
    # holds about 1.8 GB, and the sampling delay on the code 0 read's edges
    timing, errors, simulations = {}, {}, []
    for code in ENDS:
        gate_ui = gate_ui_for(estimate, code)
        deck, stop, commands = end_deck(env, codes, code, gate_ui, bits, estimate)
        point = lane.OperatingPoint(env, f"code{code}_op", deck.operating_point_text(f"code{code}_op"))
        started.append(point)
        include = Path(env["SIGNOFF_DIR"]) / f"code{code}_nodeset.spice"
        include.write_text("\n".join(lane.nodesets(point.result(), lane.driven_nodes(deck.lines))) + "\n")
        simulation = lane.Simulation(env, f"code{code}", deck.text(f"code{code}", stop, lane.READ_VECTORS, include),
                                     stop, lane.READ_NAMES, point)
        started.append(simulation)
        simulations.append(simulation)
        data = simulation.finish()

        if code == ENDS[0]:
            text, names = delay_deck(env, SWEEP_PS, recorded_shapes(data["time"], data, vdd))
            (Path(env["SIGNOFF_DIR"]) / "delay.txt").unlink(missing_ok=True)
            sweep = lane.Run(env, "delay", text)
            started.append(sweep)
            sweep.checked()
            vectors = ["ck"] + [f"{kind}_{name}" for name in names for kind in ("d", "q")]
            swept = waves.read_wrdata(Path(env["SIGNOFF_DIR"]) / "delay.txt", vectors)
            delay = sampling_delay(swept["time"], swept, names, vdd)

        lane.check_vref(data["vref"], vddq, simulation.name)
        start, stop = lane.reset_window(commands)
        try:
            reset_state.check_reset(data["time"], data, lane.RESET_LEVELS, start, stop, vdd, f"{simulation.name}.sp")
        except ValueError as error:
            raise BenchError(str(error)) from None
        captured, _, _ = lane.captured(data["time"], data, vdd, len(commands))
        received = [bit if bit is not None else 1 - sent for bit, sent in zip(captured, bits)]
        errors[code] = measure.compare_bits(bits, received)
        timing[code] = burst_timing(data["time"], data, commands, bursts, vdd, delay)
        timing[code]["gate"] = gate_delay(data["time"], data["gate"], commands, gate_ui, vdd)
        timing[code]["gate_ui"] = gate_ui

    params = read_plant(dict(estimate, corner=env["SIGNOFF_CORNER"]), counts, timing, codes["dq_code"])
    window = passing_codes(params)
    outcome = logic.train_traffic(params, Path(env["SIGNOFF_DIR"]) / "logic")

    print(f"dq_code = {codes['dq_code']}")
    print(f"pu_odt = {codes['pu_odt']}")
    print(f"pd_odt = {codes['pd_odt']}")
    for code in ENDS:
        found = timing[code]
        print(f"code{code}_gate_ui = {found['gate_ui']}")
        print(f"code{code}_errors = {errors[code][0]}")
        print(f"code{code}_bits = {errors[code][1]}")
        print(f"code{code}_strobe_ps = {found['strobe'] * 1e12:.1f}")
        print(f"code{code}_data_ps = {found['data'] * 1e12:.1f}")
        print(f"code{code}_eye_opens_ps = {found['opens'] * 1e12:.1f}")
        print(f"code{code}_eye_closes_ps = {found['closes'] * 1e12:.1f}")
        print(f"code{code}_gate_ps = {found['gate'] * 1e12:.1f}")
    for sense in ("rise", "fall"):
        print(f"sampling_delay_{sense}_ps = {delay[sense] * 1e12:.1f}")
    print(f"code0_lead_at_clock_ps = {timing[ENDS[0]]['opens_at_clock'] * 1e12:.1f}")
    print(f"code31_lag_at_clock_ps = {-timing[ENDS[1]]['closes_at_clock'] * 1e12:.1f}")
    print(f"code0_lead_ps = {timing[ENDS[0]]['opens'] * 1e12:.1f}")
    print(f"code31_lag_ps = {-timing[ENDS[1]]['closes'] * 1e12:.1f}")
    print(f"read_eye_ps = {params['read_eye_ui'] * UI_PS:.1f}")
    print(f"window_first_code = {window[0] if window else -1}")
    print(f"window_last_code = {window[1] if window else -1}")
    for failure in outcome["failures"]:
        print(f"logic: {failure}")
    print("training passes: " + "".join("P" if passed else "." for passed in outcome["passes"]))
    for name in ("trained", "state", "centre_flag", "cut_run", "dqs_code", "gate_ui", "traffic_bits",
                 "traffic_errors", "word_mismatches"):
        print(f"{name} = {outcome[name]}")
    print(f"delay_cpu_s = {sweep.cpu_s:.1f}")
    for simulation in simulations:
        print(f"{simulation.before.name}_cpu_s = {simulation.before.cpu_s:.1f}")
        print(f"{simulation.name}_cpu_s_per_ns = {simulation.cpu_per_ns():.2f}")


def main():
    return lane.run_bench("read_ends", run, lane.environment)


if __name__ == "__main__":
    sys.exit(main())
