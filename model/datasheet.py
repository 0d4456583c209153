import argparse
import csv
import json
import re
import shutil
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import measure, plots, supply, wireload  # noqa: E402
from model.loop import TWO_RUN_CORNERS  # noqa: E402

SOURCE = "python3 -m model.datasheet"
CORNERS = ("tt", "ss", "ff")
CONFIGS = ("signoff/pangolin.limits.toml", "signoff/pangolin.toml")
WIRE_CORNERS = ("ss", "ff")

# PINS
PLL_PINS = {
    "ref": "reference clock, 250 MHz",
    "biasen": "bias enable",
    "pumpen": "charge pump enable",
    "b0": "band select, bit 0", "b1": "band select, bit 1", "b2": "band select, bit 2", "b3": "band select, bit 3",
    "nsel0": "ratio select, bit 0 (N = 16, 18, 20)", "nsel1": "ratio select, bit 1",
    "rstb": "divider reset, active low",
    **{f"icp{bit}": f"pump current code, bit {bit}" for bit in range(8)},
    "pre": "preset enable, holds vctrl and the zero node at a tap",
    "sel0": "preset tap select, bit 0", "sel1": "preset tap select, bit 1",
    "clk0": "sampling clock, 0 degrees", "clk90": "sampling clock, 90 degrees",
    "clk180": "sampling clock, 180 degrees", "clk270": "sampling clock, 270 degrees",
    "div": "divider output to the detector and the logic",
    "vctrl": "filter node (test access)", "vtune": "ring tuning voltage behind the third pole (test access)",
    "wide": "wide phase error flag, set-only",
    "wide_clear": "clear of the wide flag, from the logic",
    "vlow": "vctrl below the low tap", "vhigh": "vctrl above the high tap",
    "capture": "strobe of the divider state capture",
    "ds0": "captured divider state, bit 0", "ds1": "captured divider state, bit 1",
    "ds2": "captured divider state, bit 2", "ds3": "captured divider state, bit 3",
    "vdd": "supply, 0.7 V", "vss": "ground",
}

LOGIC_PORTS = {
    "refclk": "reference clock", "rst_n": "reset, active low", "divclk": "divider output",
    "div_capture": "state capture strobe", "div_state": "captured divider state",
    "wide": "wide flag from the detector", "vlow": "window comparator, low", "vhigh": "window comparator, high",
    "psel": "APB select", "penable": "APB enable", "pwrite": "APB write", "paddr": "APB address",
    "pwdata": "APB write data", "prdata": "APB read data", "pready": "APB ready, always 1",
    "bias_en": "bias enable", "pump_en": "pump enable", "div_rstb": "divider reset, active low",
    "band": "band select", "icp": "pump current code", "nsel": "ratio select",
    "preset_en": "preset enable", "preset_sel": "preset tap select", "wide_clear": "wide flag clear",
    "locked": "lock indicator", "lost": "sticky loss-of-lock indicator",
}

# REGISTERS
FIELDS = {
    "ID": {"ID_VALUE": "constant 0x50510001"},
    "CTRL": {"enable": "enable the sequencer", "nsel": "ratio: 0 for N = 16, 1 for 18, 2 for 20",
             "relock": "search again on loss of lock", "band_override": "use BAND's override value",
             "icp_override": "use ICP's override value"},
    "STATUS": {"locked": "loop locked", "lost": "lock was lost (sticky, write 1 to clear)",
               "search_done": "band search finished", "search_failed": "no band holds the target",
               "fail_high": "search failed above the top band", "state": "sequencer state"},
    "BAND": {"band_value": "override value", "band": "band in use"},
    "ICP": {"icp_value": "override value", "icp": "pump code in use"},
    "COUNT": {"difference": "edge difference of the last window", "window_count": "divider count of the last window"},
    "TRIM": {"trim_code": "trimmed pump code", "slope": "gain of the chosen band at the lock point, twice the counts over a half window"},
}
WRITE_ONLY = {("CTRL", 1): ("start", "write 1 to start the search; reads 0")}


def register_map(path="rtl/regs.sv"):
    """Each register's fields from the read multiplexer of the register block, with bit ranges
    counted from the concatenation's widths."""
    text = Path(path).read_text()
    offsets = dict(re.findall(r"localparam logic \[7:0\] (\w+)\s*=\s*8'h([0-9A-Fa-f]+);", text))
    widths = {name: (int(high) - int(low) + 1 if high else 1)
              for high, low, name in re.findall(r"logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*[,;)]", text)}
    widths["ID_VALUE"] = 32
    registers = []
    for name, body in re.findall(r"^\s*(\w+):\s*prdata = (.+?);", text, re.MULTILINE):
        if name == "default":
            continue
        if name not in offsets:
            raise ValueError(f"{path}: register {name} has no offset")
        items = [item.strip() for item in body.strip("{}").split(",")]
        fields, bit = [], 0
        for item in reversed(items):
            constant = re.fullmatch(r"(\d+)'b[01]+", item)
            width = int(constant.group(1)) if constant else widths.get(item)
            if width is None:
                raise ValueError(f"{path}: no width for {item} in {name}")
            if constant:
                if (name, bit) in WRITE_ONLY:
                    fields.append((bit, bit) + WRITE_ONLY[(name, bit)])
            else:
                description = FIELDS.get(name, {}).get(item)
                if description is None:
                    raise ValueError(f"field {item} of {name} has no description")
                fields.append((bit + width - 1, bit, item, description))
            bit += width
        if bit != 32:
            raise ValueError(f"{path}: {name} reads {bit} bits, not 32")
        registers.append((int(offsets[name], 16), name, sorted(fields, reverse=True)))
    if {name for _, name, _ in registers} != set(FIELDS):
        raise ValueError(f"{path}: registers {sorted(name for _, name, _ in registers)} against {sorted(FIELDS)}")
    return sorted(registers)


def pll_pins(path="ip/pll.sp"):
    text = Path(path).read_text()
    header = re.search(r"^\.subckt pll (.+?)\n(?!\+)", text, re.MULTILINE | re.DOTALL)
    if header is None:
        raise ValueError(f"{path}: no .subckt pll")
    pins = header.group(1).replace("\n+", " ").split()
    described = [pin for pin in pins if pin in PLL_PINS]
    if described != pins or len(pins) != len(PLL_PINS):
        raise ValueError(f"{path}: pins {sorted(set(pins) ^ set(PLL_PINS))} differ from the datasheet's")
    return [(pin, PLL_PINS[pin]) for pin in pins]


def logic_ports(path="rtl/pll_ctrl.sv"):
    text = Path(path).read_text()
    ports = re.findall(r"^\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", text, re.MULTILINE)
    names = [name for _, _, name in ports]
    if set(names) != set(LOGIC_PORTS):
        raise ValueError(f"{path}: ports {sorted(set(names) ^ set(LOGIC_PORTS))} differ from the datasheet's")
    return [(name, direction, int(width[1:].split(":")[0]) + 1 if width else 1, LOGIC_PORTS[name])
            for direction, width, name in ports]


# RESULTS

def read_config(root=Path(".")):
    rows, corners = [], []
    for name in CONFIGS:
        with open(root / name, "rb") as handle:
            config = tomllib.load(handle)
        rows += config.get("spec", [])
        corners += config.get("corner", [])
    return rows, corners


def read_run(folder):
    """Verdict, each row's status and each corner's figure from a signoff run's folder."""
    folder = Path(folder)
    report = json.loads((folder / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    values = {}
    with open(folder / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = (float(record["value"]), record["netlist"])
    if not values:
        raise ValueError(f"{folder}: no figures")
    return report, items, values


def source(bench, corner):
    if bench == "model":
        return "model from the corner's block benches"
    if bench == "bandwidth":
        return "model from the block benches at that temperature"
    if bench == "loop":
        if corner in TWO_RUN_CORNERS:
            return "settling run (behavioural ring and dividers) and ten transistor cycles"
        return "whole transistor loop"
    if bench == "logic":
        return "RTL in Icarus around the model"
    if bench == "flow":
        return "routed logic, slow and fast corners"
    return "transistors"


STATUS = {"pass": "met", "fail": "missed", "n/a": "nothing to judge"}


def stretch_status(row, figures):
    """A stretch row gates nothing, so signoff lists it only in a note; its status is read
    from its figures against its limit."""
    if not figures:
        return "not run (stretch)"
    bench = row["figure"].split(".")[0]
    limits = wireload.Row(row["name"], bench, "", row.get("min"), row.get("max"), True)
    return "met (stretch)" if all(limits.margin(value)[0] >= 0 for value in figures) else "missed (stretch)"


def figure_text(value, unit):
    return "" if value is None else f"{value:.4g} {unit}".strip()


def corner_cell(row, values, corner):
    """A row's figures at a corner, each run at a moved point (a row's own temperature or
    supply) named after it."""
    texts = []
    for (name, where), (value, _) in sorted(values.items()):
        place, _, moved = where.partition(" ")
        if name == row["name"] and place == corner:
            texts.append(figure_text(value, row.get("unit", "")) + (f" ({moved})" if moved else ""))
    return "; ".join(texts)


def results_table(rows, items, values):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 22 14 11 11 11 22 9", "",
             "   * - row", "     - limit", "     - tt", "     - ss", "     - ff", "     - source", "     - status"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        limit = wireload.limit_text(wireload.Row(row["name"], bench, "", row.get("min"), row.get("max"), False))
        cells = [corner_cell(row, values, corner) for corner in CORNERS]
        sources = {corner: source(bench, corner) for corner in CORNERS if corner_cell(row, values, corner)}
        if len(set(sources.values())) > 1:
            sources = [f"{corner}: {text}" for corner, text in sources.items()]
        else:
            sources = sorted(set(sources.values()))
        if row.get("stretch"):
            status = stretch_status(row, [values[(row["name"], corner)][0] for corner in CORNERS
                                          if (row["name"], corner) in values])
        else:
            status = STATUS.get(items.get(row["name"], {}).get("status"), "not run")
        lines += [f"   * - {row['name']}", f"     - {limit} {row.get('unit', '')}".rstrip()]
        lines += [f"     - {cell or '-'}" for cell in cells]
        lines += [f"     - {'; '.join(sources) or '-'}", f"     - {status}"]
    return lines


def wire_table(path, corner):
    with open(path, newline="") as handle:
        header = handle.readline()
        records = list(csv.DictReader(handle))
    made = re.fullmatch(r"# generated by .+? from (make wireload .+)\n", header)
    if made is None or not records:
        raise ValueError(f"{path}: empty, or no run named in its first line")
    lines = [f".. list-table:: {corner}, from {made.group(1)}", "   :header-rows: 1", "   :widths: 24 20 12 12 12 12 8", "",
             "   * - row", "     - limit", "     - wire = 1", "     - margin", "     - wire = 2", "     - margin",
             "     - thin"]
    def number(text):
        return float(text) if text else None

    for record in records:
        unit = record["unit"]
        shares = [wireload.share_text(number(record[f"{key}_share"]), number(record[f"{key}_margin"]), unit)
                  for key in ("low", "high")]
        figures = [wireload.figure_text(number(record[key]), ".4g") for key in ("low", "high")]
        lines += [f"   * - {record['row']}", f"     - {record['limit']} {unit}".rstrip(),
                  f"     - {figures[0]}", f"     - {shares[0]}", f"     - {figures[1]}", f"     - {shares[1]}",
                  f"     - {'yes' if record['thin'] == 'True' else ''}"]
    return lines


# PLOTS

def supply_jitter_plot(folder, corners, vdd, output, run):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.0), dpi=100, sharey=True)
    for side, (label, target) in zip(axes, supply.TARGETS_HZ.items()):
        for corner in corners:
            path = Path(folder) / "supply" / corner / f"supply_{label}_{supply.MAX_STEP_S * 1e12:g}ps" / "supply.txt"
            data = measure.read_wrdata(path, ["v(clk0)"])
            edges = measure.window(measure.crossings(data["time"], data["v(clk0)"], vdd[corner] / 2, "rise"),
                                   supply.SETTLE_S, supply.RECORD_STOP_S)
            fit = measure.fit_ripple(edges, measure.time_interval_error(edges), supply.RIPPLE_HZ)
            error = (measure.time_interval_error(edges) - fit.trend(edges)) * 1e12
            side.plot((edges - edges[0]) * 1e9, error, linewidth=0.8,
                      label=f"{corner}, {fit.peak_to_peak * 1e12:.2f} ps pp")
        side.set_title(f"clk0 at {target / 1e9:.1f} GHz", fontsize=9)
        side.set_xlabel("time (ns)")
        side.legend(fontsize=7)
    axes[0].set_ylabel("edge error less its trend (ps)")
    figure.suptitle("10 mV pp supply ripple at 100 MHz, transistors", fontsize=9)
    plots.save(figure, run, output, SOURCE)


def quadrature_seeds(folder, corner):
    path = Path(folder) / "quadrature" / corner / "command.log"
    found = dict(re.findall(r"^seed(\d+)_error_deg = ([-\d.eE+]+)$", path.read_text(), re.MULTILINE))
    if not found:
        raise ValueError(f"{path}: no seed figures")
    return {int(seed): float(value) for seed, value in found.items()}


def quadrature_plot(folder, corners, output, run):
    figure, axes = plt.subplots(figsize=(6, 3.0), dpi=100)
    for shift, corner in zip((-0.2, 0, 0.2), corners):
        seeds = quadrature_seeds(folder, corner)
        axes.plot(np.array(list(seeds)) + shift, list(seeds.values()), "o", markersize=4,
                  label=f"{corner}, worst {max(seeds.values()):.2f} deg")
    axes.axhline(3, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("mismatch seed")
    axes.set_ylabel("worst spacing error (deg)")
    axes.set_xticks(range(1, 11))
    axes.set_title("Quadrature spacing over the fixed-seed mismatch run, 4.0 and 5.0 GHz, transistors", fontsize=8)
    axes.legend(fontsize=7)
    plots.save(figure, run, output, SOURCE)


def make_plots(folder, run, vdd, output):
    spec = Path(folder) / "spec"
    for corner in CORNERS:
        plots.tuning_curves(spec / "vco" / corner, corner, output / f"tuning_{corner}.png", run)
        plots.lock_transient(spec / "loop" / corner, corner, output / f"lock_transient_{corner}.png", run)
        noise = spec / "model" / corner / "phase_noise_n18.png"
        if not noise.is_file():
            raise ValueError(f"{noise}: no such file")
        shutil.copyfile(noise, output / f"phase_noise_{corner}.png")
    supply_jitter_plot(spec, CORNERS, vdd, output / "supply_jitter.png", run)
    quadrature_plot(spec, CORNERS, output / "quadrature_seeds.png", run)


# TECHNIQUE

RINGS = {"design": "pseudo two-stage (half, full, half, full), the design",
         "equal": "four equal full cells, loads on cells 2 and 4",
         "dummy": "four full cells, dummy loads on cells 1 and 3"}


def technique_table(paths):
    """The three rings of each make technique run, with the design's speed and GHz per mW
    over each of them."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 8 36 10 10 10 13 13", "",
             "   * - corner", "     - ring", "     - clk0 (GHz)", "     - power (mW)", "     - GHz per mW",
             "     - design's speed over it", "     - design's GHz per mW over it"]
    runs = []
    loaded = [json.loads(Path(path).read_text()) for path in paths]
    for data in sorted(loaded, key=lambda data: CORNERS.index(data["corner"])):
        figures = data["figures"]
        for ring, name in RINGS.items():
            speed = figures.get(f"design_over_{ring}_speed", 1.0)
            efficiency = figures.get(f"design_over_{ring}_ghz_per_mw", 1.0)
            lines += [f"   * - {data['corner']}", f"     - {name}", f"     - {figures[f'{ring}_clk0_ghz']:.3f}",
                      f"     - {figures[f'{ring}_power_mw']:.2f}", f"     - {figures[f'{ring}_ghz_per_mw']:.3f}",
                      f"     - {speed:.2f}", f"     - {efficiency:.2f}"]
        runs.append(f"{data['run']} on commit {data['commit']}")
    return lines, data["supply"], runs


# DOCUMENT

def write(arguments):
    rows, corners = read_config()
    report, items, values = read_run(arguments.folder)
    vdd = {corner["name"]: corner["vdd"] for corner in corners}
    make_plots(arguments.folder, arguments.run, vdd, Path(arguments.output).parent)
    text = [f".. Generated by {SOURCE} from {arguments.run}. Edit the generator, not this file.", "",
            "pangolin-quad datasheet", "=======================", ""]
    text += DESCRIPTION
    text += ["Block diagram", "-------------", "", "::", ""] + ["   " + line for line in DIAGRAM] + [""]

    text += ["Pins", "----", "", "The analog macro ``pll``:", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 20 80", "", "   * - pin", "     - function"]
    for pin, description in pll_pins():
        text += [f"   * - ``{pin}``", f"     - {description}"]
    text += ["", "The logic ``pll_ctrl``:", "", ".. list-table::", "   :header-rows: 1", "   :widths: 20 12 10 58", "",
             "   * - port", "     - direction", "     - width", "     - function"]
    for name, direction, width, description in logic_ports():
        text += [f"   * - ``{name}``", f"     - {direction}", f"     - {width}", f"     - {description}"]

    text += ["", "Registers", "---------", "",
             "The register block is APB on refclk, with 32-bit registers and no wait states.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 10 12 12 22 44", "",
             "   * - offset", "     - register", "     - bits", "     - field", "     - function"]
    for offset, name, fields in register_map():
        for index, (high, low, field, description) in enumerate(fields):
            bits = f"{high}" if high == low else f"{high}:{low}"
            text += [f"   * - {f'0x{offset:02X}' if index == 0 else ''}".rstrip(),
                     f"     - {name if index == 0 else ''}".rstrip(), f"     - {bits}", f"     - ``{field}``",
                     f"     - {description}"]

    text += ["", "Operating conditions", "--------------------", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 40 60", "",
             "   * - quantity", "     - range",
             "   * - supply", "     - 0.665 to 0.735 V (0.7 V, 5% either way)",
             "   * - temperature", "     - -40 to 125 C",
             "   * - reference", "     - 250 MHz",
             "   * - output", "     - 4.0, 4.5 or 5.0 GHz (N = 16, 18 or 20)",
             "   * - sampling switch on each phase", "     - 32-fin nmos_lvt, 50 fF hold capacitor", "",
             "Every figure below comes from one of these corners. Resistors and capacitors are ideal",
             "and scaled by rscale and cscale. Every local net carries 0.15 fF times wire, and wire = 2",
             "stands in for layout.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 12 12 12 12 12 12 12", "",
             "   * - corner", "     - process", "     - vdd (V)", "     - temperature (C)", "     - rscale",
             "     - cscale", "     - wire"]
    for corner in corners:
        params = corner["params"]
        text += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['vdd']}",
                 f"     - {corner['temp']}", f"     - {params['rscale']}", f"     - {params['cscale']}",
                 f"     - {params['wire']}"]

    text += ["", "Temperature", "~~~~~~~~~~~", "",
             "One band calibration does not hold lock over the whole temperature range. The ring's",
             "centre-tap frequency moves by +0.026 to +0.053 %/K at tt (``make temperature``, run before",
             "the bias core was resized), so over the 165 K of the range it moves by 4 to 9%, about as",
             "much as one band reaches. A loop calibrated at one end of the",
             "range must be searched again at the other. With relock on loss set in CTRL the logic",
             "does this itself, and lock is dropped while it searches.", ""]

    verdict = report["verdict"]
    text += ["", "Results", "-------", "",
             f"Every figure comes from {arguments.run}, whose verdict was {verdict}.",
             "The lock rows at tt and ss come from the whole transistor loop. At ff they come from the",
             "settling run of the loop bench's two-run form, because the whole loop at ff takes too long",
             "for CI. Rows read once, such as the logic's, stand under tt.", ""]
    text += results_table(rows, items, values)
    missed = [(name, item) for name, item in items.items() if item["status"] not in ("pass", "n/a")]
    if missed:
        text += ["", "These rows are not met in that run:", ""]
        for name, item in missed:
            text += [f"- ``{name}``: {item['text']}."]

    text += ["", "Wire loads", "----------", "",
             "We have no layout of the analog blocks, so the benches were run with the wire-load",
             "estimate at once and twice its value (``make wireload SCALE=2 CORNER=...``). A margin",
             "is the distance to the limit as a share of the limit, or in the row's unit where the",
             "limit is zero. Rows marked thin have less than 10% at either load.", ""]
    for corner in WIRE_CORNERS:
        path = Path(arguments.wireload) / f"{corner}_scale2.csv"
        if not path.is_file():
            raise ValueError(f"{path}: no such file; run make wireload CORNER={corner}")
        text += wire_table(path, corner) + [""]

    text += ["Plots", "-----", ""]
    for caption, names in PLOTS:
        text += [caption, ""]
        for name in names:
            text += [f".. image:: {name}", "   :width: 90%", ""]

    technique, supplied, runs = technique_table(arguments.technique)
    text += ["The pseudo two-stage ring", "-------------------------", "",
             "Half cells 1 and 3 carry no load, and full cells 2 and 4 carry the four converters and",
             "the divider input. The table sets the design against four equal full cells with the same",
             "loads on the even cells, and against four full cells with dummy loads on the odd cells,",
             "as a ring that loads every cell alike would have. Each ring runs in band 9 at",
             f"vtune 0.35 V with the loads of the vco bench ({', '.join(runs)}). Power is vdd times the {supplied}.", ""]
    text += technique + [""]
    Path(arguments.output).write_text("\n".join(text) + "\n")


DESCRIPTION = [
    "pangolin-quad is an integer-N charge-pump PLL on ASAP7 that makes the sampling clock of a",
    "four-way time-interleaved ADC. It locks a pseudo two-stage ring to 16, 18 or 20 times a",
    "250 MHz reference and gives four quadrature phases at 4.0, 4.5 or 5.0 GHz, each through a",
    "CML-to-CMOS converter that drives one sampling switch. It is a pre-layout design on",
    "predictive models.", "",
    "Features", "--------", "",
    "- 4.0, 4.5 and 5.0 GHz from 250 MHz, with a loop bandwidth near 12.5 MHz.",
    "- Four phases from a pseudo two-stage ring of 16 bands, with converters on the full cells only.",
    "- Tri-state detector, current-steering pump with an eight-bit trim, second-order filter with a",
    "  third pole.",
    "- Band search, pump trim, lock and loss-of-lock detection and an APB register block in",
    "  synthesised logic on refclk.",
    "- Preset of the filter at one of three taps for a fast start.", "",
]

DIAGRAM = [
    "           +-----+    +------+    +--------+  vtune   +------------------+   clk0, clk90,",
    "  ref ---->| PFD |--->| pump |--->| filter |--------->| pseudo two-stage |-> clk180, clk270",
    "           +-----+    +------+    +--------+ 3rd pole | ring, 16 bands   |   (converters)",
    "              ^          ^ icp       ^ preset         +------------------+",
    "              | div      |           | window            | cell 4    ^ band",
    "              |     +--------------------------+         |           |",
    "              +-----| TSPC /8, 9, 10 <-- CML /2 |<--------+           |",
    "                    +--------------------------+                     |",
    "                               | state capture                       |",
    "                               v                                     |",
    "              pll_ctrl: sequencer, band search, pump trim, lock detect, registers",
]

PLOTS = [
    ("Tuning curves of the 16 bands at tt, ss and ff, transistors.",
     ["tuning_tt.png", "tuning_ss.png", "tuning_ff.png"]),
    ("Lock from a 200 ps reference lead at N = 18, with the model beside each run.",
     ["lock_transient_tt.png", "lock_transient_ss.png", "lock_transient_ff.png"]),
    ("Phase noise by source at N = 18, estimated from .noise and the ring's impulse sensitivity.",
     ["phase_noise_tt.png", "phase_noise_ss.png", "phase_noise_ff.png"]),
    ("Edge error of clk0 under 10 mV pp supply ripple at 100 MHz.", ["supply_jitter.png"]),
    ("Quadrature spacing error over the fixed mismatch seeds, without trim.", ["quadrature_seeds.png"]),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=SOURCE)
    parser.add_argument("--folder", default="build/signoff/pangolin", help="the last signoff run's folder")
    parser.add_argument("--wireload", default="build/wireload")
    parser.add_argument("--technique", nargs="+", required=True, help="the JSON of each make technique run")
    parser.add_argument("--run", required=True, help="the run that made the folder")
    parser.add_argument("--output", default="doc/datasheet.rst")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.run.strip():
            raise ValueError("name the run that made the folder (RUN=...)")
        write(arguments)
    except (OSError, ValueError, KeyError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
