# Datasheet plots, written to doc/plots/*.png

import argparse
import glob
import os
import re
import subprocess
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BUILD = os.path.join(ROOT, "build", "plots")
OUTPUT = os.path.join(ROOT, "doc", "plots")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STANDARD_CELLS = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")

MODEL_CORNERS = [("tt", ("tt",)), ("ss_cold", ("ss_cold", "ss")), ("ff_hot", ("ff_hot", "ff"))]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:red", "ff_hot": "tab:green"}

# settings of the loop bench (benches/loop.sp) and of the ripple bench's first phase at tt
LOCK = {"code": 8, "cycles": 110, "enable_at": "800n", "first": 5, "quiet": 20}
RIPPLE = {"code": 8, "cycles": 27, "enable_at": "0.1n", "first": 1, "quiet": 10, "preset": 0.178,
          "noise_at": 0.41e-6, "noise_logic": 0.050, "noise_analog": 0.020, "window": (3.01e-6, 5.41e-6)}
DRIVER_WELLS = (0.05, 0.40)


def say(text):
    print(f"make_plots: {text}", flush=True)


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


# Write the typical corner's header from the kit, with sign-off's seed and solver options.
def write_header():
    combined = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")
    continuous = os.path.join(combined, "continuous")
    rescap = os.path.join(combined, "rescap", "res_typical__cap_typical")
    includes = [os.path.join(continuous, name + ".spice") for name in
                ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    includes += [os.path.join(combined, "corners", "tt.spice"),
                 os.path.join(combined, "corners", "tt", "specialized_cells.spice"),
                 rescap + ".spice", rescap + "__lin.spice"]
    for path in includes:
        if not os.path.exists(path):
            raise SystemExit(f"make_plots: the kit has no {path}")
    lines = [f"* corner tt from {PDK_ROOT}, 27 C, VDDA 1.8 V, VDDL 0.55 V, res_typical__cap_typical",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in includes]
    lines += [".option seed=1 method=gear chgtol=1e-15", ".temp 27", ".param vdd=1.8", ".param vddl=0.55"]
    path = os.path.join(BUILD, "header_tt.spice")
    write(path, "\n".join(lines) + "\n")
    return path


# Assemble the cells as sign-off does, with the extracted replica and shifter pair.
def write_netlist():
    built = [os.path.join(ROOT, "build", "extracted", "replica_merged.spice"),
             os.path.join(ROOT, "build", "extracted", "shifter_pair.spice"),
             os.path.join(ROOT, "build", "control", "control.spice")]
    for path in built:
        if not os.path.exists(path):
            raise SystemExit(f"make_plots: no {os.path.relpath(path, ROOT)}; run make all first")
    drawn = {"replica", "shifter_pair", "globodybias"}
    schematics = [path for path in sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")))
                  if os.path.splitext(os.path.basename(path))[0] not in drawn]
    lines = ["* globodybias cells for the datasheet plots, extracted replica and shifter pair",
             f".include \"{STANDARD_CELLS}\""]
    lines += [f".include \"{path}\"" for path in built + schematics]
    path = os.path.join(BUILD, "cells.spice")
    write(path, "\n".join(lines) + "\n")
    return path


def remove(path):
    if os.path.exists(path):
        os.remove(path)


def tcl_list(items):
    return " ".join("{" + str(item) + "}" for item in items)


# Write decks with the loop benches' own writer.
def write_decks(runs, netlist):
    script = [f"source {{{os.path.join(ROOT, 'scripts', 'loop_run.tcl')}}}"]
    for name, options in runs:
        pairs = []
        for key, value in options.items():
            pairs += [key, tcl_list(value) if isinstance(value, list) else value]
        script.append(f"looprun::write_deck {{{BUILD}}} {name} [looprun::options {tcl_list(pairs)}]")
    path = os.path.join(BUILD, "decks.tcl")
    write(path, "\n".join(script) + "\n")
    environment = dict(os.environ, SIGNOFF_NETLIST=netlist)
    subprocess.run(["tclsh", path], cwd=BUILD, env=environment, check=True)
    return [os.path.join(BUILD, name + ".sp") for name, _ in runs]


# Run the decks side by side, one ngspice each, and return the problems in their logs.
def simulate(decks):
    running = []
    for deck in decks:
        log = open(os.path.splitext(deck)[0] + ".log", "w")
        running.append((deck, log, subprocess.Popen(["ngspice", "-b", deck], cwd=BUILD, stdout=log,
                                                    stderr=subprocess.STDOUT)))
    problems = []
    for deck, log, process in running:
        if process.wait() != 0:
            problems.append(f"ngspice stopped on {os.path.basename(deck)} with status {process.returncode}")
        log.close()
    return problems


# Take the errors of a run's log. A completion missing from a killed cycle is expected, as in the loop
# benches.
def log_errors(path):
    if not os.path.exists(path):
        return [f"no log {os.path.relpath(path, ROOT)}"]
    expected = re.compile(r"error: measure\s+(completion|feedback)\s+when\(WHEN\)\s*:\s*out of interval", re.I)
    with open(path, errors="replace") as handle:
        return [f"{os.path.basename(path)}: {line.strip()}" for line in handle
                if re.match(r"^\s*(Error|ERROR|Fatal)\b", line) and not expected.search(line)]


# Write the per-cycle delay and well from a plot of their own, since wrdata runs a short vector along the
# transient's time scale and prints past its end.
def lock_options(header):
    data = os.path.join(BUILD, "lock_tt.dat")
    extra = [
        "let plot_well = vector(cycles + 1)",
        "let k = 1",
        "while k <= cycles",
        "  let plot_from = launches[k]",
        "  let plot_to = launches[k] + 199n",
        "  meas tran plot_level avg v(WELL) from=$&plot_from to=$&plot_to",
        "  let plot_well[k] = plot_level",
        "  let k = k + 1",
        "end",
        "set run_plot = $curplot",
        "setplot new",
        "let delay_ns = {$run_plot}.delay * 1e9",
        "let well_mv = {$run_plot}.plot_well * 1000",
        f"wrdata {data} delay_ns well_mv",
    ]
    options = dict(LOCK, header=header, extra=extra)
    return data, options


def ripple_options(header):
    data = os.path.join(BUILD, "ripple_tt.dat")
    start, stop = RIPPLE["window"]
    extra = [
        f"meas tran ripple_v pp v(WELL) from={start} to={stop}",
        "let ripple_mv = 1000 * ripple_v",
        "echo \"ripple_mv = $&ripple_mv\"",
        "linearize v(WELL) v(VDDL) v(VDDA)",
        f"wrdata {data} v(WELL) v(VDDL) v(VDDA)",
    ]
    options = {key: value for key, value in RIPPLE.items() if key != "window"}
    options.update(header=header, extra=extra)
    return data, options


# Copy the well driver's bench at one well level, with its loop written out.
def driver_deck(header, well):
    name = f"driver_{well:.2f}"
    data = os.path.join(BUILD, name + ".dat")
    with open(os.path.join(ROOT, "benches", "well_driver.sp")) as handle:
        bench = handle.read()
    deck, count = re.subn(r"(?m)^\.lib .*$", f".include \"{header}\"", bench)
    deck = deck.replace("../cells/", os.path.join(ROOT, "cells") + "/")
    deck, wells = re.subn(r"vwell=[0-9.]+", f"vwell={well}", deck)
    deck, ends = re.subn(r"(?m)^\.endc", f"wrdata {data} loop_db loop_phase\n.endc", deck)
    if (count, wells, ends) != (1, 1, 1):
        raise SystemExit("make_plots: benches/well_driver.sp no longer has one .lib, vwell and .endc")
    path = os.path.join(BUILD, name + ".sp")
    write(path, deck)
    return name, data, path


def columns(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields:
                rows.append([float(field) for field in fields])
    return [list(column) for column in zip(*rows)]


def log_values(path):
    found = {}
    if os.path.exists(path):
        with open(path) as handle:
            for line in handle:
                match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
                if match:
                    try:
                        found[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return found


def figure(rows=1):
    return plt.subplots(rows, 1, figsize=(6.4, 4.0 if rows == 1 else 4.4), dpi=100, sharex=True)


def shown(path):
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


# Name the run in small print under the plot.
def note(chart, text):
    chart.text(0.99, 0.005, text, ha="right", va="bottom", fontsize=7, color="0.4")


def save(chart, name):
    for axes in chart.axes:
        axes.grid(True, color="0.88", linewidth=0.6)
    chart.tight_layout(rect=(0, 0.03, 1, 1))
    path = os.path.join(OUTPUT, name)
    chart.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(chart)
    say(f"wrote {os.path.relpath(path, ROOT)}, {os.path.getsize(path) // 1024} kB")


def plot_lock():
    delay, well = columns(os.path.join(BUILD, "lock_tt.dat"))[1::2]
    values = log_values(os.path.join(BUILD, "lock_tt.log"))
    cycles = range(1, len(delay))
    steps = [k - LOCK["first"] + 1 for k in cycles]
    completed = [(step, delay[k]) for step, k in zip(steps, cycles) if delay[k] < 199.9]
    killed = [step for step, k in zip(steps, cycles) if delay[k] >= 199.9]
    chart, (top, bottom) = figure(2)
    top.plot(*zip(*completed), ".-", color="tab:blue", markersize=3, linewidth=0.8, label="completion")
    if killed:
        top.plot(killed, [200] * len(killed), "x", color="tab:red", markersize=4, label="no completion")
    top.axhline(100, color="0.3", linestyle="--", linewidth=0.8)
    top.set_ylabel("replica delay (ns)")
    bottom.plot(steps, [well[k] for k in cycles], color="tab:purple", linewidth=1.2)
    bottom.set_ylabel("well (mV)")
    bottom.set_xlabel("beat cycles from EN")
    if values.get("lock_rise_cycles", 1000) < 1000:
        for axes in (top, bottom):
            axes.axvline(values["lock_rise_cycles"], color="tab:green", linestyle=":", linewidth=1.0)
        top.text(values["lock_rise_cycles"], top.get_ylim()[1], " LOCK", color="tab:green", va="top", fontsize=8)
    if killed:
        top.legend(fontsize=8, loc="upper right")
    note(chart, "ngspice, build/plots/lock_tt.sp, tt 27 C, code 8, well from 0 V")
    save(chart, "lock_tt.png")


def plot_ripple():
    time_s, well, _, vddl, _, vdda = columns(os.path.join(BUILD, "ripple_tt.dat"))
    start, stop = RIPPLE["window"]
    inside = [i for i, t in enumerate(time_s) if start <= t <= stop]
    times = [time_s[i] * 1e6 for i in inside]
    chart, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True,
                                        gridspec_kw={"height_ratios": (3, 1)})
    top.plot(times, [well[i] * 1000 for i in inside], color="tab:purple", linewidth=1.0)
    top.set_ylabel("well (mV)")
    bottom.plot(times, [(vddl[i] - 0.55) * 1000 for i in inside], color="tab:blue", linewidth=1.0, label="VDDL")
    bottom.plot(times, [(vdda[i] - 1.8) * 1000 for i in inside], color="tab:orange", linewidth=1.0, label="VDDA")
    bottom.set_ylabel("supply step (mV)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(start * 1e6, stop * 1e6)
    bottom.set_ylim(-40, 55)
    bottom.legend(fontsize=7, loc="upper right", ncol=2, framealpha=1)
    note(chart, f"ngspice, build/plots/ripple_tt.sp, tt 27 C, code 8, preset {RIPPLE['preset']} V")
    save(chart, "ripple_tt.png")


def plot_driver():
    chart, (gain, phase) = figure(2)
    for well, colour in zip(DRIVER_WELLS, ("tab:blue", "tab:orange")):
        frequency, loop_db, _, loop_phase = columns(os.path.join(BUILD, f"driver_{well:.2f}.dat"))
        gain.semilogx(frequency, loop_db, color=colour, linewidth=1.2, label=f"well {well:.2f} V")
        phase.semilogx(frequency, loop_phase, color=colour, linewidth=1.2)
    gain.axhline(0, color="0.3", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=8)
    note(chart, "ngspice, build/plots/driver_*.sp from benches/well_driver.sp, tt 27 C")
    save(chart, "driver_loop.png")


# Find each corner's model log under a folder, in a folder named by its corner.
def model_logs(folder):
    found = {}
    for path in glob.glob(os.path.join(folder, "**", "*.log"), recursive=True):
        with open(path, errors="replace") as handle:
            if "ramp_at_" not in handle.read():
                continue
        parts = os.path.relpath(os.path.dirname(path), folder).split(os.sep)
        for corner, names in MODEL_CORNERS:
            if any(part in names for part in reversed(parts)):
                if corner not in found or os.path.getmtime(path) > os.path.getmtime(found[corner]):
                    found[corner] = path
                break
    return found


def read_model(path):
    codes = []
    ramp = {}
    with open(path, errors="replace") as handle:
        text = handle.read()
    for code, cycles, well in re.findall(r"(?m)^model_code_(\d+): lock (\d+) cycles, well (\S+) mV", text):
        codes.append((int(code), float(well), int(cycles)))
    for temp, kind, value in re.findall(r"(?m)^ramp_at_(-?\d+)c_(well_mv|delay_ns) = (\S+)", text):
        ramp.setdefault(kind, {})[int(temp)] = float(value)
    values = log_values(path)
    readings = sorted((int(name[12:-3]), value) for name, value in values.items()
                      if re.fullmatch(r"reading_code\d+_mv", name))
    return {"codes": sorted(codes), "ramp": ramp, "readings": readings}


def plot_well_vs_code(logs):
    if "tt" not in logs:
        raise RuntimeError("no tt model log")
    model = read_model(logs["tt"])
    if not model["codes"]:
        raise RuntimeError(f"{logs['tt']} has no model_code lines")
    chart, axes = figure()
    axes.plot([code for code, _, _ in model["codes"]], [well for _, well, _ in model["codes"]], "-",
              color="tab:blue", linewidth=1.0)
    locked = [(code, well) for code, well, cycles in model["codes"] if cycles < 1000]
    unlocked = [(code, well) for code, well, cycles in model["codes"] if cycles >= 1000]
    if locked:
        axes.plot(*zip(*locked), ".", color="tab:blue", markersize=7, label="model, locked")
    if unlocked:
        axes.plot(*zip(*unlocked), "x", color="tab:blue", markersize=6, label="model, no lock in 250 cycles")
    if model["readings"]:
        axes.plot(*zip(*model["readings"]), "o", color="tab:red", markerfacecolor="none", label="transistor reading")
    axes.set_xlabel("code")
    axes.set_ylabel("well (mV)")
    axes.set_xticks(range(0, 16))
    axes.legend(fontsize=8)
    note(chart, f"model bench log at tt, {shown(logs['tt'])}")
    save(chart, "well_vs_code.png")


def plot_ramp(logs):
    chart, (well, delay) = figure(2)
    drawn = []
    for corner, _ in MODEL_CORNERS:
        if corner not in logs:
            continue
        ramp = read_model(logs[corner])["ramp"]
        if "well_mv" not in ramp or "delay_ns" not in ramp:
            continue
        temps = sorted(ramp["well_mv"])
        well.plot(temps, [ramp["well_mv"][t] for t in temps], ".-", color=COLOURS[corner], label=corner)
        delay.plot(temps, [ramp["delay_ns"][t] for t in temps], ".-", color=COLOURS[corner])
        drawn.append(corner)
    if not drawn:
        plt.close(chart)
        raise RuntimeError("no model log has the ramp")
    delay.axhline(100, color="0.3", linestyle="--", linewidth=0.8)
    well.set_ylabel("locked well (mV)")
    delay.set_ylabel("locked delay (ns)")
    delay.set_xlabel("temperature (C)")
    well.legend(fontsize=8)
    note(chart, f"model bench logs in {shown(os.path.commonpath([logs[corner] for corner in drawn]))}, at each corner's supplies")
    save(chart, "ramp.png")
    return drawn


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's plots to doc/plots.")
    parser.add_argument("--rerun", action="store_true", help="run the simulations again even if their data exist")
    parser.add_argument("--models", default=os.path.join(ROOT, "build", "signoff", "globodybias", "spec", "model"),
                        help="folder holding the model bench's logs, one folder per corner")
    arguments = parser.parse_args()
    os.makedirs(BUILD, exist_ok=True)
    os.makedirs(OUTPUT, exist_ok=True)
    write(os.path.join(BUILD, ".spiceinit"),
          "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    header = write_header()
    netlist = write_netlist()
    failed = []

    # lock and ripple runs, side by side
    start = time.time()
    lock_data, lock = lock_options(header)
    ripple_data, ripple = ripple_options(header)
    runs = [(name, options) for name, data, options in (("lock_tt", lock_data, lock), ("ripple_tt", ripple_data, ripple))
            if arguments.rerun or not os.path.exists(data)]
    if runs:
        say(f"running {', '.join(name for name, _ in runs)}")
        for name, _ in runs:
            remove(os.path.join(BUILD, name + ".dat"))
        failed += simulate(write_decks(runs, netlist))
        say(f"the transient runs took {time.time() - start:.0f} s")

    # driver loop at both well levels
    decks = [driver_deck(header, well) for well in DRIVER_WELLS]
    waiting = [path for name, data, path in decks if arguments.rerun or not os.path.exists(data)]
    if waiting:
        for path in waiting:
            remove(os.path.splitext(path)[0] + ".dat")
        failed += simulate(waiting)

    # A run's errors fail the generator each time its data are used, so that a plot from a faulty run
    # is never taken for a clean one.
    for name in ["lock_tt", "ripple_tt"] + [name for name, _, _ in decks]:
        failed += log_errors(os.path.join(BUILD, name + ".log"))

    # plots
    logs = model_logs(arguments.models)
    say(f"model logs: {', '.join(f'{corner} {path}' for corner, path in sorted(logs.items())) or 'none'}")
    plots = [("lock_tt.png", plot_lock), ("well_vs_code.png", lambda: plot_well_vs_code(logs)),
             ("ramp.png", lambda: plot_ramp(logs)), ("ripple_tt.png", plot_ripple), ("driver_loop.png", plot_driver)]
    for name, draw in plots:
        try:
            result = draw()
            if name == "ramp.png" and len(result) < len(MODEL_CORNERS):
                say(f"ramp.png has only {', '.join(result)}")
                failed.append("ramp.png at every corner")
        except (OSError, ValueError, RuntimeError) as problem:
            say(f"{name} not drawn: {problem}")
            failed.append(name)
    if failed:
        for problem in dict.fromkeys(failed):
            say(f"failed: {problem}")
        sys.exit(1)


if __name__ == "__main__":
    main()
