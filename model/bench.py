"""Filter model bench at one corner"""

import dataclasses
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.device_range import RangeError, value as spice_value  # noqa: E402
from analysis.step_fit import check_response, cutoff as step_cutoff  # noqa: E402
from analysis.waveform import MeasurementError, read_columns  # noqa: E402
from model import nonius_pole_model as model  # noqa: E402

# Acceptance conditions and the slow mode
ACCEPTANCE = {"duty": 0.1, "fclk": 10e3}
SLOW = {"duty": 1 / 10000, "fclk": 10e6 / 10000}
# The step at 0.5 ms; both the transistors' record and the model's are fitted from 1 ms after it over 3 ms
STEP_TIME, FIT_DELAY, STEP_SPAN = 0.5e-3, 1e-3, 3e-3
# Both fits hold the final value at the source's and fit swing and time constant alone, which stays well
# conditioned over a record short against the loop's time constant, from 0.15 us to 15 s
FIT_SPREAD = 1e4
# The 10 mHz mode's fit span: the step bench's 20 ms, a thousand times longer
SLOW_SPAN = 20.0
DISTORTION_FREQUENCY = 1.0
NOISE_BAND = (0.1, 10.0)

# ngspice output that makes a run worthless
NGSPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                           r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                           r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                           r"^Too (few|many) parameters for subcircuit|^\s*\.?meas\w*\s.*failed", re.M | re.I)
FIGURE = re.compile(r"^([a-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    """A simulation failed or a figure is missing."""


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def figures(text, names, deck):
    """The named 'name = number' lines of a log, as floats; each must be there once or more, the last one counts."""
    found = {}
    for name, word in FIGURE.findall(text):
        found[name.lower()] = word
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{deck} printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{deck} printed {name} = {found[name]!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{deck} printed {name} = {values[name]}")
    return values


def simulate(name, body, folder, header, netlist, title):
    """Run one deck in its own folder under the run's; return the log's text."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    deck = place / f"{name}.sp"
    deck.write_text(f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n")
    log = place / f"{name}.log"
    print(f"running {name} in {place}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}; see {log}")
    if match := NGSPICE_ERROR.search(text):
        raise BenchError(f"ngspice on {name}: {match.group(0).strip()}; see {log}")
    if "Transient op finished" in text:
        raise BenchError(f"{name}'s operating point converged only by ngspice's transient fallback; see {log}")
    return text


def block_deck(name):
    """A bench deck less its title line, and its title, with $ROOT filled in."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    title, _, body = text.partition("\n")
    return title, body.replace("$ROOT", str(ROOT))


def step_deck(folder):
    """benches/model_step.sp with $ROOT filled in, and the generator's image linked into the run's folder, which the
    deck's d_cosim model names as ./np_dutygen.vvp."""
    title, body = block_deck("model_step")
    (folder / "model_step").mkdir(parents=True, exist_ok=True)
    image = folder / "model_step" / "np_dutygen.vvp"
    image.unlink(missing_ok=True)
    image.symlink_to(ROOT / "build" / "rtl" / "np_dutygen.vvp")
    if not image.exists():
        raise BenchError(f"no generator image {ROOT / 'build' / 'rtl' / 'np_dutygen.vvp'}: run make rtl")
    if '"./np_dutygen.vvp"' not in body:
        raise BenchError("benches/model_step.sp does not name the generator as ./np_dutygen.vvp")
    return title, body.replace("$ROOT", str(ROOT))


def read_table(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by name; every value must be a finite number."""
    try:
        return read_columns(path, names, scale=None)
    except MeasurementError as error:
        raise BenchError(str(error)) from None


def grid(path):
    """The transconductor's current grid from a model_gm record."""
    columns = read_table(path, ["v(inp)", "v(vo)", "iout"])
    return model.Transconductor.from_samples(columns["v(inp)"] - columns["v(vo)"], columns["v(vo)"], columns["iout"])


def follower(path):
    """B1's transfer from a model_noise record."""
    transfer = read_table(path, ["v-sweep", "v(out)"])
    return model.Follower(transfer["v-sweep"], transfer["v(out)"])


def noise_record(folder, data):
    columns = read_table(folder / "model_noise" / data, ["frequency", "density"])
    return columns["frequency"], columns["density"]


def extracted_capacitance(netlist, cell, node):
    """Sum of the capacitors on node in the netlist's cell."""
    text = pathlib.Path(netlist).read_text(errors="replace")
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not body:
        raise BenchError(f"the netlist has no cell {cell}")
    total = 0.0
    for first, second, value in re.findall(r"(?im)^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", body.group(0)):
        if node in (first.lower(), second.lower()):
            total += model.finite(f"a capacitor on {node}", spice_number(value))
    return total


def wire_load(node):
    """The estimated wire load on node in the IP's netlist."""
    text = (ROOT / "netlist" / "nonius_pole.spice").read_text()
    found = re.search(rf"(?im)^c\S*\s+{node}\s+vss\s+(\S+)", text)
    if not found:
        raise BenchError(f"netlist/nonius_pole.spice has no wire load on {node}")
    return spice_number(found.group(1))


def spice_number(word):
    try:
        return spice_value(word)
    except RangeError:
        raise BenchError(f"{word!r} is not a SPICE number") from None


def show(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def write_model(folder, corner, parameters):
    """The corner's model, for the datasheet's plots: its parameters and the block records it rests on."""
    record = {"corner": corner, "parameters": dataclasses.asdict(parameters),
              "transconductor": "model_gm/gm_fine.dat", "transconductor_wide": "model_gm/gm_coarse.dat",
              "follower": "model_noise/b1_transfer.dat"}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")


def load_filter(folder, wide=False):
    """The model of one corner from a model bench's run folder (model.json and the block records beside it)."""
    folder = pathlib.Path(folder)
    path = folder / "model.json"
    if not path.is_file():
        raise BenchError(f"no model record {path}")
    try:
        record = json.loads(path.read_text())
        parameters = model.Parameters(**record["parameters"])
        grid_file = record["transconductor_wide" if wide else "transconductor"]
        follower_file = record["follower"]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path} is not a model record: {error}") from None
    return model.Filter(grid(folder / grid_file), follower(folder / follower_file), parameters)


def run():
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    folder = pathlib.Path(setting("SIGNOFF_DIR"))
    corner, temperature = setting("SIGNOFF_CORNER"), model.finite("SIGNOFF_TEMP", setting("SIGNOFF_TEMP"))
    # the switch drivers sit on the analog supply
    vdd = model.finite("SIGNOFF_VDD", setting("SIGNOFF_VDD"), 0.5, 2.0)
    print(f"model bench at {corner}: block decks, then the whole filter's step, then the model", flush=True)

    # Transconductor: current grids and output conductance
    title, body = block_deck("model_gm")
    gm_log = figures(simulate("model_gm", body, folder, header, netlist, title), ["iref_na", "go_ns"], "model_gm")
    fine, coarse = grid(folder / "model_gm" / "gm_fine.dat"), grid(folder / "model_gm" / "gm_coarse.dat")

    # Noise of the transconductor and of B1, and B1's transfer
    title, body = block_deck("model_noise")
    noise_log = figures(simulate("model_noise", body, folder, header, netlist, title), ["iref_na", "b1_offset_mv"], "model_noise")
    b1 = follower(folder / "model_noise" / "b1_transfer.dat")
    gm_frequency, gm_density = noise_record(folder, "noise_gm.dat")
    b1_frequency, b1_density = noise_record(folder, "noise_b1.dat")

    # Clocked terms of the drawn core
    title, body = block_deck("model_core")
    core_names = ["iref_gm_na", "iref_out_na", "iref_hold_na", "hold_phi", "hold_phib", "open_phi", "open_phib",
                  "track_phi", "track_phib", "i_leak_fa", "r_s2_kohm", "vos_b2_mv", "z_hold_mohm", "c_ota_ff", "c_main_pf",
                  "dv_floated_mv", "dv_closed_mv", "q_s2_off_fc", "q_s1_on_fc", "q_window_fc", "q_s1_off_fc", "q_s2_on_fc",
                  "i_gm_fa", "r_s1_kohm"]
    core = figures(simulate("model_core", body, folder, header, netlist, title), core_names, "model_core")

    # Each small-signal figure rests on the reference's design state and on the switch states asked for
    for name, value in [("model_gm iref_na", gm_log["iref_na"]), ("model_noise iref_na", noise_log["iref_na"]),
                        *((f"model_core {name}", core[name]) for name in ("iref_gm_na", "iref_out_na", "iref_hold_na"))]:
        if not 0.5 <= value <= 5:
            raise BenchError(f"{name} = {value:g} nA: the reference is not in its design state")
    states = {"hold_phi": 0, "hold_phib": 1, "open_phi": 0, "open_phib": 0, "track_phi": 1, "track_phib": 0}
    for name, high in states.items():
        if abs(core[name] - high * vdd) > 0.1 * vdd:
            raise BenchError(f"model_core {name} = {core[name]:g} V, not {'high' if high else 'low'}")

    # Whole filter on transistors: the step bench's circuit at this corner, short record
    title, body = step_deck(folder)
    step_log = simulate("model_step", body, folder, header, netlist, title)
    figures(step_log, ["op_phi", "op_phib", "timepoints"], "model_step")
    try:
        record = read_columns(folder / "model_step" / "model_step.dat", ["v(out)", "v(src)"])
        step_fc, step_tau, step_final, step_swing = step_cutoff(record["time"], record["v(out)"], STEP_TIME + FIT_DELAY,
                                                                1 / ACCEPTANCE["fclk"], STEP_SPAN,
                                                                final=float(record["v(src)"][-1]), spread=FIT_SPREAD)
        check_response(record["time"], record["v(src)"], STEP_TIME + FIT_DELAY, 1 / ACCEPTANCE["fclk"], step_final,
                       step_swing, step_tau)
    except MeasurementError as error:
        raise BenchError(f"the step record gives no cut-off: {error}") from None

    # Model parameters
    c_ota = core["c_ota_ff"] * 1e-15
    cap_node = extracted_capacitance(netlist, "np_core", "cap") + wire_load("cap")
    period_charge = sum(core[name] for name in ("q_s2_off_fc", "q_s1_on_fc", "q_window_fc", "q_s1_off_fc", "q_s2_on_fc")) * 1e-15
    # The core deck's window is 10 us; its transconductor current and B2's offset on C_ota are the model's own terms
    injection = period_charge - core["i_gm_fa"] * 1e-15 * 10e-6 - c_ota * core["vos_b2_mv"] * 1e-3
    parameters = model.Parameters(
        capacitance=core["c_main_pf"] * 1e-12 + cap_node, c_ota=c_ota,
        z_b2=core["z_hold_mohm"] * 1e6 - core["r_s2_kohm"] * 1e3, r_s1=core["r_s1_kohm"] * 1e3, r_s2=core["r_s2_kohm"] * 1e3,
        vos_b2=core["vos_b2_mv"] * 1e-3, q_injection=injection, i_leak=core["i_leak_fa"] * 1e-15, temperature=temperature)
    near = model.Filter(fine, b1, parameters)
    wide = model.Filter(coarse, b1, parameters)

    write_model(folder, corner, parameters)

    # Cut-off: the model's step fit against the transistors', over the same window
    try:
        fc_model = near.step_cutoff(span=STEP_SPAN, delay=FIT_DELAY, pinned=True, spread=FIT_SPREAD, **ACCEPTANCE)
        fc_small = near.small_signal_cutoff(**ACCEPTANCE)
        fc_track = near.small_signal_cutoff(duty=1.0, fclk=ACCEPTANCE["fclk"])
        vos = near.offset(**ACCEPTANCE)
        vc = near.balance(0.6, **ACCEPTANCE)
        vout = float(b1(vc))
        gm0 = fine.gm(0.6 - vout, vout)
        output_slope = fine.output_slope(0.6 - vout, vout)
    except model.ParameterError as error:
        raise BenchError(f"the model at {corner}: {error}") from None

    # The 10 mHz mode: the model's step fitted as the step bench fits the transistors' at 10 Hz (three parameters
    # from the step), a thousand times slower, since its offset here is too large to hold the final value. Where the duty-cycled transconductor
    # cannot carry the capacitor node's leakage and the pumped charge, the loop has no balance and the mode gives no
    # cut-off: that is printed as such, with the current the mode would need.
    slow_failure = None
    try:
        fc_slow = near.step_cutoff(span=SLOW_SPAN, samples=2, **SLOW)
        fc_slow_small = near.small_signal_cutoff(**SLOW)
        vos_slow = near.offset(**SLOW)
    except model.ParameterError as error:
        slow_failure = str(error)

    # Noise: white part folded by 1/d while the filter runs, B1 through 1 - H
    try:
        white, flicker, exponent = model.split_noise(gm_frequency, gm_density)
    except model.ParameterError as error:
        raise BenchError(f"the transconductor's noise at {corner}: {error}") from None
    frequency = np.logspace(math.log10(NOISE_BAND[0]), math.log10(NOISE_BAND[1]), 401)
    gm_closed = np.exp(np.interp(np.log(frequency), np.log(gm_frequency), np.log(gm_density ** 2)))
    b1_power = np.exp(np.interp(np.log(frequency), np.log(b1_frequency), np.log(b1_density ** 2)))
    source_power = model.resistor_power(parameters.source_resistance, temperature)
    gm_running = model.running_density(frequency, white, flicker, exponent, ACCEPTANCE["duty"])
    noise_closed = model.switch_closed_estimate(frequency, gm_closed, b1_power, source_power, fc_track)
    noise_running = model.output_noise(frequency, gm_running, b1_power, source_power, fc_small)
    noise_b1 = model.output_noise(frequency, 0 * frequency, b1_power, 0.0, fc_small)

    # Dynamic range: amplitude at 1% THD against the running filter's noise
    try:
        amplitude, at_edge = wide.amplitude_at_distortion(DISTORTION_FREQUENCY, **ACCEPTANCE)
    except model.ParameterError as error:
        raise BenchError(f"the dynamic range at {corner}: {error}") from None
    dr = model.dynamic_range_db(amplitude, noise_running)

    print("Figures named step_* are the transistors': the whole filter with the extracted core, the step bench's "
          "circuit, its step at 0.5 ms, fitted from 1 ms after the step over 3 ms with the final value held at the "
          "source's. iref_*, gm0_ns to i_leak_fa come from "
          "the block decks model_gm, model_noise and model_core on the same netlists. model_* and fc_slow_mhz are "
          "the model's on those block figures; fc_err_pct is the model's cut-off against the transistors' over the "
          "same window, and dr_db the model's amplitude at 1% THD against its running-filter noise.")
    show("step_fc_hz", step_fc)
    show("step_tau_ms", step_tau * 1e3)
    show("step_swing_mv", step_swing * 1e3)
    show("iref_na", gm_log["iref_na"])
    show("gm0_ns", gm0 * 1e9)
    show("go_ns", gm_log["go_ns"])
    show("output_slope_ns", output_slope * 1e9)
    show("c_pf", parameters.capacitance * 1e12)
    show("c_ota_ff", c_ota * 1e15)
    show("z_b2_mohm", parameters.z_b2 / 1e6)
    show("r_s1_kohm", parameters.r_s1 / 1e3)
    show("r_s2_kohm", parameters.r_s2 / 1e3)
    show("vos_b2_mv", parameters.vos_b2 * 1e3)
    for name in ("q_s2_off_fc", "q_s1_on_fc", "q_s1_off_fc", "q_s2_on_fc"):
        show(name, core[name])
    show("q_injection_fc", injection * 1e15)
    show("i_leak_fa", core["i_leak_fa"])
    show("b1_offset_mv", noise_log["b1_offset_mv"])
    show("model_hold_term_pct", 100 * model.clocked_term(ACCEPTANCE["fclk"], c_ota, parameters.z_b2, parameters.r_s2,
                                                         parameters.r_s1) / ACCEPTANCE["duty"])
    show("model_hold_term_slow_pct", 100 * model.clocked_term(SLOW["fclk"], c_ota, parameters.z_b2, parameters.r_s2,
                                                              parameters.r_s1) / SLOW["duty"])
    show("model_fc_small_hz", fc_small)
    show("model_fc_hz", fc_model)
    show("model_step_over_small_pct", 100 * (fc_model / fc_small - 1))
    show("model_output_term_pct", -100 * output_slope / gm0)
    show("model_fc_track_hz", fc_track)
    show("model_vos_mv", vos * 1e3)
    show("model_vn_white_nv", math.sqrt(white) * 1e9)
    show("model_vn_flicker_1hz_nv", math.sqrt(flicker) * 1e9)
    show("model_flicker_exponent", exponent, 3)
    show("model_vn_closed_uvrms", noise_closed * 1e6)
    show("model_vn_running_uvrms", noise_running * 1e6)
    show("model_vn_b1_running_uvrms", noise_b1 * 1e6)
    show("model_amplitude_mv", amplitude * 1e3)
    if at_edge:
        print(f"dr_db is a lower bound: THD stays below 1% at {DISTORTION_FREQUENCY:g} Hz up to {amplitude * 1e3:.0f} mV, "
              f"the largest amplitude whose trajectory stays on the simulated grid (outputs of "
              f"{wide.transconductor.output[0]:.2f} to {wide.transconductor.output[-1]:.2f} V)")
    show("fc_err_pct", 100 * abs(fc_model - step_fc) / step_fc)
    show("model_fc_diff_pct", 100 * (fc_model - step_fc) / step_fc)
    show("model_pumped_slow_fa", near.pumped_current(SLOW["fclk"]) * 1e15)
    if slow_failure is None:
        show("model_vos_slow_mv", vos_slow * 1e3)
        show("model_fc_slow_small_mhz", fc_slow_small * 1e3)
        show("fc_slow_mhz", fc_slow * 1e3)
    else:
        reach = near.effective_duty(**SLOW) * float(np.max(np.abs(fine.current[:, np.argmin(np.abs(fine.output - 0.6))])))
        print(f"The 10 mHz mode at {corner} has no cut-off in the model, so fc_slow_mhz is not printed: {slow_failure}. "
              f"The capacitor node takes {core['i_leak_fa']:.4g} fA of leakage ({near.pumped_current(SLOW['fclk']) * 1e15:.4g} fA "
              f"with the pumped charge), and at 0.01% duty the transconductor carries at most {reach * 1e15:.3g} fA "
              f"over the simulated errors of +/-{fine.error[-1] * 1e3:.0f} mV.")
    show("dr_db", dr)


def main():
    try:
        run()
    except (BenchError, model.ParameterError, MeasurementError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
