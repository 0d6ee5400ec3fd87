import argparse
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import converter, model, stagemodel
from .simulate import ROOT, SimulationError

CONFIG = "signoff/arnstage.toml"
FOLDER = Path("build/linearity")
RESULTS = Path("doc/linearity.rst")
SPECTRUM_PLOT = Path("doc/linearity_spectrum.png")
DNL_PLOT = Path("doc/linearity_dnl.png")
GENERATOR = "arnstage/linearity.py"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]

SPECTRUM_POINTS = 8192
SPECTRUM_CYCLES = 1021
RAMP_POINTS = 65536
RAMP_SPAN = 0.802

FIGURE_LINE = re.compile(r"^model (?P<corner>\S+): (?P<figures>[\w.]+=\S+(?:, [\w.]+=\S+)*)$")

# Printed figure, model parameter and scale from the printed unit to the model's
PARAMETERS = [
    ("gain_error_pct", "GAIN_ERROR", 1e-2),
    ("dac_error_pct", "DAC_ERROR", 1e-2),
    ("offset_mv", "OFFSET", 1e-3),
    ("cubic_mv", "CUBIC", 1e-3),
    ("feedback_factor", "FEEDBACK", 1.0),
    ("kick_v_per_v", "KICK", 1.0),
    ("landing_ns", "LANDING", 1.0),
    ("dead_time_ns", "DEAD_TIME", 1.0),
    ("dwell_ns_per_v", "DWELL", 1.0),
    ("short_gain", "SHORT_GAIN", 1.0),
    ("slew_v_per_ns", "SLEW", 1.0),
    ("tau_ns", "TAU", 1.0),
    ("doublet_pct", "DOUBLET", 1e-2),
    ("doublet_tau_ns", "DOUBLET_TAU", 1.0),
    ("doublet_input_pct", "DOUBLET_INPUT", 1e-2),
]


class LinearityError(Exception):
    pass


# BENCH RUNS
def bench(corner):
    out = FOLDER / corner
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "-j", "1", "--out", str(out)]
    print(f"== {' '.join(command)}", flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="", flush=True)
    return {"corner": corner, "command": " ".join(command), "exit": result.returncode,
            "seconds": time.monotonic() - start, "output": result.stdout + result.stderr}


def printed_figures(run):
    """The figures of the model bench's own line in what signoff printed."""
    for line in run["output"].splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match["corner"] == run["corner"]:
            figures = {}
            for pair in match["figures"].split(", "):
                name, value = pair.split("=", 1)
                try:
                    figures[name] = float(value)
                except ValueError:
                    figures[name] = np.nan
                if not np.isfinite(figures[name]):
                    raise LinearityError(f"{run['corner']}: figure {name} reads '{value}'")
            return figures
    raise LinearityError(f"{run['corner']}: signoff printed no figures of the model bench")


def fitted(figures):
    missing = [name for name, _, _ in PARAMETERS + [("comp_offset_mv", None, None)] if name not in figures]
    if missing:
        raise LinearityError(f"the bench printed no {', '.join(missing)}")
    parameters = stagemodel.Parameters(**{key: figures[name] * scale for name, key, scale in PARAMETERS})
    return model.sv_parameters(parameters, 1e-3 * figures["comp_offset_mv"])


# LONG RECORDS
def long_records(parameters):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        wave = model.sine(SPECTRUM_POINTS, SPECTRUM_CYCLES, model.SINE_AMPLITUDE)
        spectrum_words = model.words(*model.model_record(folder, parameters, wave, "sine"))
        ramp = np.linspace(-RAMP_SPAN, RAMP_SPAN, RAMP_POINTS)
        ramp_words = model.words(*model.model_record(folder, parameters, ramp, "ramp"))
    dnl, inl = converter.linearity(ramp_words)
    return {
        "sndr_db": converter.sndr_db(spectrum_words, SPECTRUM_CYCLES),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "missing": int(np.sum(dnl <= -1.0)),
        "spectrum": spectrum_words,
        "dnl": dnl,
        "inl": inl,
    }


MISSED_ROW = re.compile(r"^row (?P<name>\S+), missed\b", re.MULTILINE)


def missed_rows(run):
    """Rows that the run missed. signoff sim exits with 1 for these, and for a bench that failed."""
    missed = MISSED_ROW.findall(run["output"])
    if run["exit"] == 0 or (run["exit"] == 1 and missed):
        return missed
    raise LinearityError(f"signoff sim exited with {run['exit']}")


def measure_corner(run):
    result = dict(run)
    try:
        result["missed"] = missed_rows(run)
        result["figures"] = printed_figures(run)
        result.update(long_records(fitted(result["figures"])))
    except (LinearityError, SimulationError, converter.ConverterError) as error:
        result["error"] = str(error)
    return result


# PLOTS
def spectrum_db(words):
    volts = converter.output_volts(words)
    window = np.fft.rfft(volts - np.mean(volts)) / (len(volts) / 2)
    power = np.abs(window) ** 2
    return 10.0 * np.log10(np.maximum(power / np.max(power), 1e-20))


def plots(results):
    done = [result for result in results if "error" not in result]
    if not done:
        return
    first = done[0]

    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    frequency = np.arange(SPECTRUM_POINTS // 2 + 1) / SPECTRUM_POINTS * 20.0
    axis.plot(frequency, spectrum_db(first["spectrum"]), linewidth=0.5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB below the signal)")
    axis.set_ylim(-140, 5)
    axis.set_title(f"Model at {first['corner']}, {SPECTRUM_POINTS} points: SNDR {first['sndr_db']:.2f} dB",
                   fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(SPECTRUM_PLOT, dpi=70)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    codes = np.arange(1, 1023)
    for result in done:
        top.plot(codes, result["dnl"], linewidth=0.5, label=result["corner"])
        bottom.plot(codes, result["inl"], linewidth=0.5, label=result["corner"])
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("output code")
    top.legend(fontsize=7, ncol=len(done))
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DNL_PLOT, dpi=70)


# DOCUMENT
def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise LinearityError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def document(results, commit):
    done = [result for result in results if "error" not in result]
    failed = [result for result in results if "error" in result]
    lines = [
        ".. Generated by arnstage/linearity.py (make linearity). Do not edit by hand.",
        "",
        "Linearity of the stage model",
        "============================",
        "",
        "The real-number model of the stage (``model/arnstage_model.sv``) takes the parameters that the",
        "``model`` bench fitted to the transistors at each corner, and runs two records that are too long",
        "for CI behind an ideal 8-bit back end. One is a coherent full-scale sine of",
        f"{SPECTRUM_POINTS} points ({SPECTRUM_CYCLES} cycles, {model.SINE_AMPLITUDE:g} V), the other a slow ramp of "
        f"{RAMP_POINTS} points over ±{RAMP_SPAN:g} V",
        "for code density at 10 bits.",
        "The output word is (code − 3)·VREF/4 plus a quarter of the quantised residue.",
        "The DNL and INL leave out the two end codes, and the INL is taken against the line through its ends.",
        "",
        "The agreement is the model's largest error against the transistors 20 ns into the amplify phase,",
        "over the bench's held-out steps and over its fitted steps.",
        "",
        f"Every figure below comes from the run of commit {commit}, made by ``make linearity``. Each corner's",
        "parameters are the figures printed by ``signoff sim signoff/arnstage.toml model --corner CORNER``,",
        f"whose run folders are ``{FOLDER}/CORNER``.",
        "",
        "Results",
        "-------",
        "",
    ]
    if done:
        lines.append(table(
            ["Corner", "Held-out 20 ns (mV)", "Fitted 20 ns (mV)", "SNDR 1024 (dB)", f"SNDR {SPECTRUM_POINTS} (dB)",
             "DNL (LSB)", "INL (LSB)", "Missing codes"],
            [[r["corner"], f"{r['figures']['agreement_mv']:.3f}", f"{r['figures']['fit_agreement_mv']:.3f}",
              f"{r['figures']['sndr_db']:.2f}",
              f"{r['sndr_db']:.2f}", f"{r['dnl_lsb']:.3f}", f"{r['inl_lsb']:.3f}", r["missing"]] for r in done]))
        missed = [f"{r['corner']} ({', '.join(r['missed'])})" for r in done if r["missed"]]
        if missed:
            lines += ["", "The runs missed these rows, which ``signoff/pending`` lists: " + "; ".join(missed) + "."]
        lines += ["", "The fitted parameters, as the bench printed them:", ""]
        lines.append(table(
            ["Corner"] + [name for name, _, _ in PARAMETERS] + ["comp_offset_mv"],
            [[r["corner"]] + [f"{r['figures'][name]:.4g}" for name, _, _ in PARAMETERS]
             + [f"{r['figures']['comp_offset_mv']:.4g}"] for r in done]))
        lines += [
            "",
            f".. figure:: {SPECTRUM_PLOT.name}",
            "",
            f"   Output spectrum of the model at {done[0]['corner']}, {SPECTRUM_POINTS} points.",
            "",
            f".. figure:: {DNL_PLOT.name}",
            "",
            "   DNL and INL from the ramp's code density, every corner that ran.",
            "",
        ]
    if failed:
        lines += ["Failed runs", "-----------", ""]
        lines += [f"- {r['corner']}: {r['error']} (``{r['command']}``)" for r in failed]
        lines.append("")
    RESULTS.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Long model records at each corner, written to doc/linearity.rst")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()
    corners = [corner for corner in arguments.corners.split(",") if corner]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        print(f"error: unknown corners {', '.join(unknown) or '(none)'}", file=sys.stderr)
        return 1

    try:
        commit = git("describe", "--always", "--dirty")
    except LinearityError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    FOLDER.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = list(pool.map(bench, corners))
    results = [measure_corner(run) for run in runs]
    plots(results)
    document(results, commit)
    for result in results:
        if "error" in result:
            print(f"error: {result['corner']}: {result['error']}", file=sys.stderr)
        else:
            print(f"{result['corner']}: sndr {result['sndr_db']:.2f} dB, dnl {result['dnl_lsb']:.3f} LSB, "
                  f"inl {result['inl_lsb']:.3f} LSB, {result['missing']} missing codes")
    return 1 if any("error" in result for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
