import json
import os
import resource
import subprocess
import sys
from pathlib import Path

# one thread for every library below, since the benches of all corners run side by side
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))

import numpy as np  # noqa: E402

import lane_measure as measure  # noqa: E402
from channel import generate  # noqa: E402
from channel.line import LOSSES_DB  # noqa: E402
from channel.source import BIT_RATE, prbs7, source_lines  # noqa: E402
from logic_power import PowerError, recorded_power  # noqa: E402
from parallel_fets import NetlistError, write_reduced  # noqa: E402
from sim.spice import SimulationError, environment, header_lines, read_wrdata, run_ngspice  # noqa: E402

UI = 1 / BIT_RATE
PERIOD = 2 * UI
LANE_CHANNEL = 16
LANE_BITS = 220
SETTLE_BITS = 40
# the source rests at zero differential for two clock periods, so the clock phase is unchanged
LEAD = 2 * PERIOD
CLOCK_EDGE = 50e-12
REFERENCE_CURRENT = 50e-6
PRBS_SEED = 1

# probes of the transistor lane
SIGNALS = [
    "v(xlane.ck_e)", "v(xlane.ck_o)",
    "v(d_e)", "v(db_e)", "v(d_o)", "v(db_o)",
    "v(e_e)", "v(eb_e)", "v(e_o)", "v(eb_o)",
    "v(xlane.xeven.outp)", "v(xlane.xeven.outn)", "v(xlane.xodd.outp)", "v(xlane.xodd.outn)",
    "i(vsupply)",
]


def train(params_path, channel_db, folder):
    """Codes that the real logic finds on the model, through the cocotb bench in Icarus."""
    out = Path(folder) / f"codes_{channel_db:02d}db.json"
    command = [sys.executable, str(ROOT / "tb" / "train.py"), "--params", str(params_path),
               "--channel", str(channel_db), "--out", str(out)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1200)
    (Path(folder) / f"train_{channel_db:02d}db.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not out.is_file():
        raise SimulationError(f"training on the {channel_db} dB channel failed; see train_{channel_db:02d}db.log")
    codes = json.loads(out.read_text())
    for key in ("ctle", "tap", "tap2", "dlev", "trim", "thr_hi", "thr_lo", "pd", "det_pd", "words"):
        if key not in codes:
            raise SimulationError(f"training result {out} has no {key}")
    return codes


def characterise(folder, noise=False):
    from model import characterise as characterisation
    from model.params import load_params

    path = Path(characterisation.run(folder, noise))
    return path, load_params(path)


def bits_of(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def code_sources(vdd, codes):
    """Static logic levels of the data state, with the codes and power-downs that the logic left there."""
    levels = {f"ct{k}": int(int(codes["ctle"]) >= k) for k in range(1, 16)}
    for name, value, width in (("tp", codes["tap"], 5), ("dl", codes["dlev"], 6),
                               ("t", codes["trim"], 4), ("h", codes["thr_hi"], 8), ("l", codes["thr_lo"], 8)):
        for index, bit in enumerate(bits_of(int(value), width)):
            levels[f"{name}{index}"] = bit
    # the second tap's sign is high for a negative value
    tap2 = int(codes["tap2"])
    if not -31 <= tap2 <= 31:
        raise ValueError(f"tap2 code {tap2} outside -31..31")
    for index, bit in enumerate(bits_of(abs(tap2), 5)):
        levels[f"tq{index}"] = bit
    levels["tqs"] = int(tap2 < 0)
    levels.update(cm_fast=0, pd=int(codes["pd"]), det_pd=int(codes["det_pd"]), tsel=0, lfsel=0, wck=0)
    return [f"v{net} {net} 0 {vdd if bit else 0}" for net, bit in levels.items()]


def lane_deck(folder, vdd, codes, phase_ps, bits, cells=None, channel_db=LANE_CHANNEL):
    """The corner's whole transistor deck; cells replaces the kit and the cells with another netlist."""
    channel_path = Path(folder) / "channel"
    generate.write(channel_path)
    label = generate.name(channel_db)
    # both clock delays go out at full precision, so every clk180 edge falls on a clk0 edge breakpoint; rounded
    # to six digits they lay 3e-16 s apart, and each pair cost about 17 time steps below 0.1 ps
    delay = (phase_ps * 1e-12 - CLOCK_EDGE / 2) % PERIOD
    stop = LEAD + (len(bits) + 4) * UI
    ports = ("pad_p pad_n clk0 clk180 iref cm_fast pd ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 "
             "tp0 tp1 tp2 tp3 tp4 tq0 tq1 tq2 tq3 tq4 tqs dl0 dl1 dl2 dl3 dl4 dl5 "
             "t0 t1 t2 t3 tsel lfsel h0 h1 h2 h3 h4 h5 h6 h7 l0 l1 l2 l3 l4 l5 l6 l7 "
             "wck d_e db_e e_e eb_e d_o db_o e_o eb_o det_hi det_lo ckd ckdb det_pd VDD VSS")
    lines = [
        f"* jolt-board-rx lane, {channel_db} dB channel, ctle {codes['ctle']} tap {codes['tap']} "
        f"tap2 {codes['tap2']}",
        *([*cell_lines(folder), f".include {ROOT}/analog/detector.sp"] if cells is None else [f".include {cells}"]),
        f".include {ROOT}/analog/lane.sp",
        f".include {channel_path}/ch{label}.sp",
        f"vsupply VDD 0 {vdd}",
        "vground VSS 0 0",
        *source_lines(bits, "txp", "txn", start=LEAD, rest=True),
        f"xchannel txp txn pad_p pad_n channel_{label}",
        f"vclk0 clk0_source 0 pulse(0 {vdd} {delay!r} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {UI - CLOCK_EDGE:.6g} {PERIOD:.6g})",
        f"vclk180 clk180_source 0 pulse(0 {vdd} {delay + UI!r} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
        f"{UI - CLOCK_EDGE:.6g} {PERIOD:.6g})",
        "rclk0 clk0_source clk0 50",
        "rclk180 clk180_source clk180 50",
        f"iref VDD iref {REFERENCE_CURRENT:g}",
        *code_sources(vdd, codes),
        f"xlane {ports} lane",
        # with the default 1 pA current tolerance the tt deck stopped on a 1e-23 s time step at the end of a
        # clock edge; 10 pA lies far below every current that the figures read
        ".option abstol=1e-11",
        # klu factors this matrix in a third of sparse's time; device bypass is not used, because at ff_cold it
        # moved the summer's waveform by some 200 ps against the clock
        ".option klu",
        # a 10 ps ceiling on the step keeps the deck inside its CPU budget; edges still force finer steps
        f".tran 10p {stop:.6g} 0 10p",
        ".control",
        "set num_threads=1",
        f"save {' '.join(SIGNALS)}",
        "run",
        "rusage totaltime traniter tranpoints",
        f"wrdata lane.txt {' '.join(SIGNALS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def cell_lines(folder):
    """The corner's models and cells, with the extracted fingers of each transistor merged into one instance."""
    header_lines()
    reduced = Path(folder) / "cells_merged.spice"
    write_reduced(environment("SIGNOFF_NETLIST"), reduced)
    return [f".include {environment('SIGNOFF_HEADER')}", f".include {reduced}"]


def measure_lane(folder, vdd, bits):
    """Figures of the lane run, with each compared bit's sent index, path and decisions in time order."""
    data = read_wrdata(Path(folder) / "lane.txt", columns=2 * len(SIGNALS))
    t = data[:, 0]
    wave = {name: data[:, 2 * k + 1] for k, name in enumerate(SIGNALS)}
    half = vdd / 2
    settle = LEAD + SETTLE_BITS * UI
    hold = PERIOD * 0.8

    paths = {}
    for side, suffix, summer in (("even", "e", "xeven"), ("odd", "o", "xodd")):
        edges = measure.slicer_edges(t, wave[f"v(xlane.ck_{suffix})"], half, settle, hold)
        paths[side] = dict(
            edges=edges,
            decided=measure.decisions_at(t, wave[f"v(d_{suffix})"], wave[f"v(db_{suffix})"], edges + hold),
            # an error slicer near its threshold may still be regenerating when the logic samples it
            errors=measure.decisions_at(t, wave[f"v(e_{suffix})"], wave[f"v(eb_{suffix})"], edges + hold,
                                        unresolved=True),
            summer=wave[f"v(xlane.{summer}.outp)"] - wave[f"v(xlane.{summer}.outn)"])
    if len(paths["even"]["edges"]) < 8 or len(paths["odd"]["edges"]) < 8:
        raise SimulationError("too few slicer clock edges in the lane run")

    # merge both paths in time order and find the bit sent for each decision
    edges = np.concatenate([paths["even"]["edges"], paths["odd"]["edges"]])
    decided = np.concatenate([paths["even"]["decided"], paths["odd"]["decided"]])
    errors = np.concatenate([paths["even"]["errors"], paths["odd"]["errors"]])
    odd = np.repeat([0, 1], [len(paths["even"]["edges"]), len(paths["odd"]["edges"])])
    order = np.argsort(edges)
    edges, decided, errors, odd = edges[order], decided[order], errors[order], odd[order]
    if np.any(odd[1:] == odd[:-1]):
        raise SimulationError("the two paths' clock edges do not alternate")
    sent = np.asarray(bits, dtype=int)
    last = int((edges[0] - LEAD) / UI)
    bit_errors, compared, offset = measure.align(decided, sent, min(last, len(sent) - 1))
    index = offset + np.arange(len(edges))
    valid = index < len(sent)
    # the source launches bit 0 at a clk0 edge, so the even path holds the even bits
    if np.any(index % 2 != odd):
        raise SimulationError(f"at offset {offset} the even path's decisions fall on odd bits")
    heights, widths, margins = [], [], []
    for side, path in (("even", 0), ("odd", 1)):
        mask = (odd == path) & valid
        side_edges = edges[mask]
        side_bits = sent[index[mask]]
        height, width, _ = measure.eye_opening(t, paths[side]["summer"], side_edges, side_bits, UI)
        heights.append(height)
        widths.append(width)
        margins.append(measure.sampling_margin(t, paths[side]["summer"], side_edges, side_bits))

    energy = measure.energy_per_bit(t, -wave["i(vsupply)"], vdd, BIT_RATE, edges[0], edges[-1])
    figures = dict(errors=bit_errors, bits=compared, latency_ui=(edges[0] - LEAD) / UI - offset,
                   eye_height_mv=min(heights) * 1e3, eye_width_ui=min(widths), margin_mv=min(margins) * 1e3,
                   energy_pj_per_bit=energy * 1e12)
    record = dict(index=index[valid], odd=odd[valid], data=decided[valid], error=errors[valid])
    return figures, record


MODEL_FIGURES = ("ctle_code_error", "tap_code_error", "adapt_words", "ctle_code_error_one_tap", "tap_code_error_one_tap",
                 "adapt_words_one_tap", "resume_words", "resume_errors", "resume_bits", "resume_words_zero",
                 "resume_errors_zero", "resume_bits_zero", "data_level_min_mv", "data_level_max_mv",
                 "compression_ratio", "dlev_headroom", "tap_spare_codes", "tap2_spare_codes", "thr_headroom_pct",
                 "tone_reading_error_codes")


# estimates from the model's noise and jitter, which no row judges
BATHTUB_FIGURES = ("ber_log10_centre", "noise_rms_mv", "jitter_rms_ps", "bathtub_width_ui")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def model_stage(folder):
    from model.bathtub import lane_bathtub
    from model.bench import TrainingError, bathtub_lines, bathtub_record, model_rows, report_lines, train_mode

    params_path, params = characterise(folder, noise=True)
    trained, one_tap = {}, {}
    try:
        for channel_db in LOSSES_DB:
            trained[channel_db] = train_mode(params_path, channel_db, folder, two_taps=True)
            one_tap[channel_db] = train_mode(params_path, channel_db, folder, two_taps=False)
    except TrainingError as error:
        raise SimulationError(str(error)) from None
    figures, channels, one_tap_results = model_rows(params, trained, one_tap)
    tub = lane_bathtub(params, LANE_CHANNEL, trained[LANE_CHANNEL])
    (Path(folder) / "bathtub.json").write_text(json.dumps(bathtub_record(params, tub), indent=1) + "\n")
    lines = report_lines(params, channels, one_tap_results) + bathtub_lines(params, tub)
    (Path(folder) / "model_log.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(f"# {line}")
    for name in MODEL_FIGURES:
        print(measure.figure_line(name, figures[name]))
    print(measure.figure_line("eye_state_shift_pct", figures["eye_state_shift_pct"]))
    for name in ("threshold_residual_codes", "threshold_tau_ns", "tone_switch_codes"):
        print(measure.figure_line(name, params["detector"][name]))
    for name in BATHTUB_FIGURES:
        print(measure.figure_line(name, tub[name]))
    print(f"model_cpu_s = {cpu_seconds():.1f}")


def lane_stage(folder, channel_db=LANE_CHANNEL):
    from model.link import Link
    from model.params import DATA

    vdd = float(os.environ["SIGNOFF_VDD"])
    params_path, params = characterise(folder)
    codes = train(params_path, channel_db, folder)
    for flag in ("fail_cal", "fail_signal", "timeout_ctle", "timeout_tap"):
        if codes.get(flag):
            raise SimulationError(f"training on the model ended with {flag}")
    if int(codes["pd"]) != 0 or int(codes["det_pd"]) != 1:
        raise SimulationError(f"the logic left pd {codes['pd']} and det_pd {codes['det_pd']} after training, "
                              "not the data state's 0 and 1")
    if codes.get("tap2_off"):
        raise SimulationError("training ran in the one-tap mode, not the default two-tap mode")
    ctle, tap, tap2, dlev = (int(codes[key]) for key in ("ctle", "tap", "tap2", "dlev"))
    # the transistor deck runs with det_pd high, so the model side takes the data state
    link = Link(params, channel_db=channel_db, seed=PRBS_SEED, state=DATA)
    model_eye = link.eye(ctle, tap, dlev, state=DATA, tap2=tap2)
    phase_ps = link.clock_phase_ps(ctle, tap, state=DATA, tap2=tap2)
    if "clock_phase_ps" not in codes:
        raise SimulationError("the trained codes hold no clock phase")
    # the model's data after training ran at the same phase as this deck
    period_ps = PERIOD * 1e12
    apart = (float(codes["clock_phase_ps"]) - phase_ps + period_ps / 2) % period_ps - period_ps / 2
    if abs(apart) > 0.5:
        raise SimulationError(f"the trained data ran at {codes['clock_phase_ps']} ps, {apart:+.1f} ps from the "
                              f"centre of the trained codes' eye at {phase_ps:.1f} ps")
    print(f"clock_phase_ps = {phase_ps:.1f}")

    bits = prbs7(LANE_BITS, 0x7F)
    deck, _ = lane_deck(folder, vdd, codes, phase_ps, bits, channel_db=channel_db)
    _, cpu = timed_ngspice(deck, folder, "lane")
    figures, decisions = measure_lane(folder, vdd, bits)
    record = link.error_record(bits, ctle, tap, tap2, dlev, phase_ps, state=DATA)
    slicers = measure.error_slicer_comparison(decisions, record)

    print(f"errors = {figures['errors']}")
    print(f"bits = {figures['bits']}")
    print(f"eye_height_mv = {figures['eye_height_mv']:.2f}")
    print(f"eye_width_ui = {figures['eye_width_ui']:.3f}")
    print(f"margin_mv = {figures['margin_mv']:.2f}")
    print(f"model_eye_height_mv = {model_eye['height_mv']:.2f}")
    print(f"model_margin_mv = {model_eye['margin_mv']:.2f}")
    print(f"model_eye_error_pct = {measure.relative_error_pct(model_eye['height_mv'], figures['eye_height_mv']):.2f}")
    print(f"model_margin_error_pct = {measure.relative_error_pct(model_eye['margin_mv'], figures['margin_mv']):.2f}")
    for name, value in slicers.items():
        print(measure.figure_line(name, value))
    # rx_logic at the typical Liberty corner whatever the analog corner, as the flow bench recorded it
    logic_mw, logic_commit = recorded_power()
    print(f"# rx_logic from the routed netlist of commit {logic_commit}, recorded by flow/run.py --record")
    logic_pj = logic_mw * 1e-3 / BIT_RATE * 1e12
    print(f"analog_energy_pj_per_bit = {figures['energy_pj_per_bit']:.2f}")
    print(f"logic_power_mw = {logic_mw:.3f}")
    print(f"energy_pj_per_bit = {figures['energy_pj_per_bit'] + logic_pj:.2f}")
    print(f"lane_cpu_s = {cpu:.1f}")


def timed_ngspice(deck, folder, name):
    """Runs a deck and returns its log with the CPU seconds that ngspice used."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run_ngspice(deck, folder, name, timeout=3000)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def dev_stage(folder):
    """The lane deck on behavioural stand-ins, to close the bench before the cells exist."""
    vdd = 1.8
    codes = dict(ctle=12, tap=10, tap2=0, dlev=20, trim=8, thr_hi=0, thr_lo=0, pd=0, det_pd=1)
    bits = prbs7(LANE_BITS, 0x7F)
    phase_ps = float(os.environ.get("LANE_PHASE_PS", "900"))
    deck, _ = lane_deck(folder, vdd, codes, phase_ps, bits, cells=ROOT / "benches" / "dev" / "stand_ins.sp")
    _, cpu = timed_ngspice(deck, folder, "lane_dev")
    figures, _ = measure_lane(folder, vdd, bits)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"lane_cpu_s = {cpu:.1f}")


def main(arguments):
    stages = {"model": model_stage, "lane": lane_stage, "dev": dev_stage}
    options = {}
    if arguments[:1] == ["lane"] and len(arguments) == 3 and arguments[1] == "--channel":
        if arguments[2] not in [str(loss) for loss in LOSSES_DB]:
            print(f"lane.py: no {arguments[2]} dB channel; the channels are {LOSSES_DB}", file=sys.stderr)
            return 2
        options["channel_db"] = int(arguments[2])
        arguments = arguments[:1]
    if len(arguments) != 1 or arguments[0] not in stages:
        print("usage: lane.py model|lane [--channel DB]|dev", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        print("lane.py: SIGNOFF_DIR is not set; run it through signoff", file=sys.stderr)
        return 2
    try:
        stages[arguments[0]](folder, **options)
    except (SimulationError, measure.MeasureError, PowerError, NetlistError, OSError, ValueError, KeyError) as error:
        print(f"lane.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
