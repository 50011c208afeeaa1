"""Draws the datasheet's curves from the runs that `make plots` keeps under build/plots."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from terpico.model import model_deck  # noqa: E402
from terpico.spice import Session  # noqa: E402

RUNS = Path("build/plots")
OUT = Path("doc/plots")
CORNERS = ["ss_cold", "tt", "ff_hot"]
COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}


def run_folder(bench, corner):
    # the corner's own run, without mismatch samples or rows run at other codes
    folders = [folder for folder in sorted((RUNS / bench / "spec" / bench).glob(f"{corner}*"))
               if folder.name == corner or folder.name.startswith((f"{corner}_vdd_", f"{corner}_temp_"))]
    if len(folders) != 1:
        raise SystemExit(f"expected one {bench} run at {corner} under {RUNS / bench}, found {len(folders)}")
    return folders[0]


def columns(path):
    """x and y of a two-column wrdata file."""
    xs, ys = [], []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 2:
            raise SystemExit(f"{path}: unreadable line {line!r}")
        xs.append(float(words[0]))
        ys.append(float(words[1]))
    return xs, ys


def covering(rows, what):
    """Rows of a curve file that reach both ends of 0 to 70 C."""
    temperatures = [float(row["temperature_c"]) for row in rows]
    if not temperatures or min(temperatures) > 0.0 or max(temperatures) < 70.0:
        raise SystemExit(f"{what}: the curve does not span 0 to 70 C")
    return rows


def save(figure, name, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=110, metadata={"Software": "doc/plots/datasheet.py"})
    plt.close(figure)


def trimmed_vref():
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        rows = covering(list(csv.DictReader(open(run_folder("trim", corner) / "vref_curve.csv"))), f"trim at {corner}")
        axes.plot([float(row["temperature_c"]) for row in rows], [float(row["vref_mv"]) for row in rows],
                  marker="o", markersize=3, color=COLOURS[corner], label=corner)
    axes.axhspan(240, 260, color="grey", alpha=0.12, label="250 mV ± 10 mV")
    axes.set(xlabel="temperature (C)", ylabel="vref (mV)", title="Trimmed vref, nominal parts, 0.6 V")
    axes.set_ylim(238, 262)
    axes.legend(fontsize=7)
    save(figure, "vref_trimmed.png", "schematic blocks, extracted string; make plots, build/plots/trim")


def core_against_temperature():
    figure, panels = plt.subplots(1, 3, figsize=(9, 3.2), sharey=False)
    for axes, corner in zip(panels, CORNERS):
        rows = list(csv.DictReader(open(run_folder("core", corner) / "core_curve.csv")))
        for code in (0, 8, 16, 24, 31):
            chosen = covering([row for row in rows if int(row["ctrl"]) == code], f"core at {corner}, CTRL {code}")
            points = sorted((float(row["temperature_c"]), float(row["vcore_mv"])) for row in chosen)
            axes.plot(*zip(*points), marker="o", markersize=3, label=f"CTRL {code}")
        axes.set(xlabel="temperature (C)", title=corner)
    panels[0].set_ylabel("core voltage (mV)")
    panels[-1].legend(fontsize=7)
    save(figure, "core_ctrl.png", "schematic blocks; make plots, build/plots/core")


def vref_against_sel():
    folder = run_folder("model", "tt")
    card = (folder / "terpico_fit.model").read_text()
    deck = model_deck(card, "terpico_fit", 12, 0, 0, 0, 0.6, 1.8)
    session = Session(deck, RUNS / "model_sel", "sel", init=[f"osdi {(folder / 'terpico.osdi').resolve()}"])
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for celsius in (0.0, 25.0, 70.0):
        session.temperature(celsius)
        sweep = session.sweep_table("vsel_code", 0, 63, 1, {"vref": "v(vref)"})
        axes.plot(range(64), [value * 1e3 for value in sweep["vref"]], label=f"{celsius:g} C")
    session.close()
    axes.axhline(250, color="grey", linewidth=0.6)
    axes.set(xlabel="SEL code", ylabel="vref (mV)", title="vref against SEL, tt, CTRL 12, 0.6 V")
    axes.legend(fontsize=7)
    save(figure, "vref_sel.png", "model fitted at tt; make plots, build/plots/model")


def corner_curves(bench, file, draw, scale, labels, name, source):
    """One curve a corner from a two-column wrdata file of each corner's run."""
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        xs, ys = columns(run_folder(bench, corner) / file)
        getattr(axes, draw)(xs, [value * scale for value in ys], color=COLOURS[corner], label=corner)
    axes.set(**labels)
    axes.legend(fontsize=7)
    return figure, axes, name, source


def rejection():
    figure, axes, name, source = corner_curves(
        "psrr", "psrr_ctrl16_sel32.txt", "semilogx", 1.0,
        {"xlabel": "frequency (Hz)", "ylabel": "PSRR (dB)", "title": "PSRR at vref, CTRL 16, SEL 32"},
        "psrr.png", "schematic blocks, extracted string; make plots, build/plots/psrr")
    axes.axhline(30, color="grey", linewidth=0.6)
    save(figure, name, source)


def noise_density():
    figure, _, name, source = corner_curves(
        "noise", "noise_ctrl16_sel32.txt", "loglog", 1e6,
        {"xlabel": "frequency (Hz)", "ylabel": "output noise (uV/rtHz)",
         "title": "Noise density at vref, CTRL 16, SEL 32"},
        "noise.png", "schematic blocks, extracted string, .noise; make plots, build/plots/noise")
    save(figure, name, source)


def start_up():
    xs, ys = columns(run_folder("startup", "ss_cold") / "startup_vref.txt")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(xs, [value * 1e3 for value in ys], color=COLOURS["ss_cold"])
    axes.set(xlabel="time (s)", ylabel="vref (mV)", title="Start-up, ss, 0 C, 1 ms ramp to 0.6 V, 1 pF, SEL 0")
    save(figure, "startup.png", "schematic blocks, extracted string; make plots, build/plots/startup")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    trimmed_vref()
    core_against_temperature()
    vref_against_sel()
    rejection()
    noise_density()
    start_up()


if __name__ == "__main__":
    main()
