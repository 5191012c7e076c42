#!/usr/bin/env python3
# ==============================================================================
# datasheet.py           writes doc/datasheet.rst from the last sign-off run
# ==============================================================================

import argparse
import csv
import datetime
import json
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNER_ORDER = ["tt", "ss_cold", "ff_hot"]

# What each bench simulates. Only the comparator is drawn, so every bench
# that holds it runs its extracted netlist and the other blocks as schematics.
BENCH_NETLIST = {
    "dc_codes": "extracted",
    "power": "extracted",
    "cal_offset": "extracted",
    "comparator_noise": "extracted",
    "comparator_energy": "extracted",
    "decision_time": "extracted",
    "hold_droop": "extracted",
    "model_sndr": "model",
    "model_check": "model and extracted",
    "logic_bench": "model",
    "logic_reset": "model",
    "flow": "extracted",
    "comparator": "drawn",
}

# Recalibration rule of the temperature drift record (make drift)
RECALIBRATION_C = 45


class DatasheetError(Exception):
    """A sign-off result that the datasheet needs is missing."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def load_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def spec_rows(config):
    """Rows of a configuration with its included limits, in file order."""
    data = load_toml(ROOT / config)
    rows = []
    if "include" in data:
        rows += load_toml(ROOT / data["include"]).get("spec", [])
    rows += data.get("spec", [])
    return rows, data


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run the sign-off first")
    values = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], []).append(entry)
    return values


def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run the sign-off first")
    return json.loads(path.read_text())


def spec_items(report):
    items = report["checks"].get("spec", {}).get("items", [])
    return {item["name"]: item for item in items}


def run_label(report_path):
    """Date of a report and the commit of the checkout that holds it."""
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=report_path.parent,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    return f"{stamp:%Y-%m-%d %H:%M} UTC, commit {commit}"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        return "reported"
    text = " and ".join(parts) + " " + row.get("unit", "")
    return text.strip() + (" (stretch)" if row.get("stretch") else "")


def stretch_status(row, value):
    """met, missed or reported, for a row that the sign-off prints without judging."""
    if "min" not in row and "max" not in row:
        return "reported"
    inside = row.get("min", value) <= value <= row.get("max", value)
    return "met" if inside else "missed"


def worst_entry(row, entries):
    """The entry that decides the row: nearest its bound, or the largest."""
    numbers = [entry for entry in entries if entry["value"] not in ("", "nan")]
    if not numbers:
        return None
    if "min" in row and "max" not in row:
        return min(numbers, key=lambda entry: float(entry["value"]))
    if "max" in row and "min" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(numbers, key=lambda entry: abs(float(entry["value"]) - middle))
    return max(numbers, key=lambda entry: abs(float(entry["value"])))


def condition(row, entry):
    where = entry["where"]
    samples = row.get("samples")
    if row.get("statistic") or not samples:
        return where
    return f"{where}, worst of {samples} samples"


def performance_rows(config, folder, label):
    rows, _ = spec_rows(config)
    values = read_values(folder)
    items = spec_items(read_report(folder))
    table = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        entries = values.get(row["name"], [])
        entry = worst_entry(row, entries)
        status = {"pass": "met", "fail": "missed"}.get(items.get(row["name"], {}).get("status"), "not run")
        if entry is None:
            figure, where = "no figure", "-"
        else:
            figure = f"{float(entry['value']):.4g} {row.get('unit', '')}".strip()
            where = condition(row, entry)
            if row.get("stretch"):
                status = stretch_status(row, float(entry["value"]))
        table.append([row.get("about", row["name"]), limit_text(row), figure, where,
                      BENCH_NETLIST.get(bench, "schematic"), f"{bench} ({label})", status])
    return table


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

PORTS = [
    ["vinp, vinn", "input", "Differential analog input, 0 to vref each, common mode vref/2"],
    ["vref", "input", "Reference, 1.0 V from a low-impedance source, supplies the DAC drivers"],
    ["clk", "input", "Bench clock, 2.6 MHz, 50 % duty"],
    ["rst_n", "input", "Asynchronous reset, active low; its rising edge starts the offset calibration"],
    ["data[9:0]", "output", "Conversion result, offset binary, valid while valid is high"],
    ["valid", "output", "High for one clock period when data[9:0] holds a new result"],
    ["cal_done", "output", "High once the offset calibration has ended"],
    ["vdd, vss", "supply", "1.08 to 1.32 V"],
]

TIMING = [
    ["Clock frequency", "2.6 MHz (385 ns period)"],
    ["Conversion", "13 clock periods, 200 kS/s"],
    ["Sampling window", "2 clock periods (770 ns), ends on the rising clock edge"],
    ["Comparisons", "10, one in the low half of each of clock periods 2 to 11"],
    ["Latency", "data[9:0] and valid rise 10 clock periods after the end of sampling"],
    ["Calibration", "cal_done rises 20 clock periods after the first rising clock edge after rst_n"],
    ["Reset", "rst_n low at any time returns the converter to calibration"],
]


def input_range_rows(values):
    rows = []
    for entry in sorted(values.get("gain_error", []), key=lambda entry: CORNER_ORDER.index(entry["where"])
                        if entry["where"] in CORNER_ORDER else 9):
        gain = float(entry["value"]) / 100
        rows.append([entry["where"], f"{100 * gain:+.2f} %", f"+-{1.0 / (1 + gain):.4f} V",
                     f"{2.0 / (1 + gain):.4f} V"])
    return rows


def pending_rows():
    rows = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append([key, reason.strip()])
    return rows


def document(sar_folder, comparator_folder):
    sar_report = read_report(sar_folder)
    comparator_report = read_report(comparator_folder)
    sar_label = run_label(sar_folder / "report.json")
    comparator_label = run_label(comparator_folder / "report.json")
    values = read_values(sar_folder)
    rows = performance_rows("signoff/sar.toml", sar_folder, "converter sign-off")
    rows += performance_rows("signoff/comparator.toml", comparator_folder, "comparator sign-off")
    area = comparator_report.get("figures", {}).get("comparator.area_um2")

    lines = [
        ".. =============================================================================",
        ".. datasheet.rst          andcal-sar datasheet, generated",
        ".. =============================================================================",
        "",
        "==========================================",
        "andcal-sar 10-bit 200 kS/s SAR ADC macro",
        "==========================================",
        "",
        "Generated by scripts/datasheet.py (`make datasheet`) from the sign-off runs",
        f"of the converter ({sar_label}, verdict {sar_report['verdict']}) and of the",
        f"comparator cell ({comparator_label}, verdict {comparator_report['verdict']}).",
        "Do not edit by hand.",
        "",
        "andcal-sar is a 10-bit, 200 kS/s differential SAR ADC macro in IHP SG13G2. The",
        "input is sampled on the top plates of two binary cap_cmim arrays by bootstrapped",
        "switches, and a cross-coupled double-tail comparator with a 6-bit switched MOS",
        "capacitor trim compares the plates. Its controller trims the comparator offset",
        "at every reset before the first conversion.",
        "",
        "1. Ports",
        "========",
        "",
        "The macro's ports are listed in the following table.",
        "",
        *list_table(["Port", "Direction", "Function"], PORTS, [14, 10, 60]),
        "2. Timing",
        "=========",
        "",
        "The conversion and calibration timing is given in the following table.",
        "",
        *list_table(["Quantity", "Value"], TIMING, [25, 60]),
        "3. Operating conditions",
        "=======================",
        "",
        "Every row is judged at the three corners of the following table.",
        "",
        *list_table(["Corner", "Process", "Supply", "Temperature", "Passives"],
                    [["tt", "typical", "1.20 V", "27 C", "typical"],
                     ["ss_cold", "slow", "1.08 V", "-40 C", "worst case"],
                     ["ff_hot", "fast", "1.32 V", "125 C", "best case"]]),
        "4. Performance",
        "==============",
        "",
        "Each figure is the one that decides its row over the corners and mismatch",
        "samples that the row names. The Netlist column says what was simulated:",
        "extracted is the drawn and extracted comparator with the other analog blocks as",
        "schematics, and model is the real-number model with parameters from block runs",
        "at the same corner and sample.",
        "The comparator noise is an estimate from .noise, because the simulator has no",
        "periodic noise analysis.",
        "",
        *list_table(["Row", "Limit", "Figure", "Condition", "Netlist", "Run", "Status"], rows,
                    [30, 12, 10, 14, 10, 14, 6]),
    ]
    if area is not None:
        lines += [f"The drawn comparator core with its trim array covers {area:.0f} um2 "
                  "(comparator sign-off).", ""]

    lines += [
        "5. Input range",
        "==============",
        "",
        "The DAC steps are scaled by the share of the arrays in the whole top-plate",
        "capacitance, and the sampled input is not, so the codes reach 0 and 1023 before",
        "the differential input reaches the reference. The range follows from the gain",
        "error of the eight-point run (dc_codes) at each corner with vref at 1.0 V, as",
        "given in the following table. Beyond it the codes saturate at 0 and 1023.",
        "",
        *list_table(["Corner", "Gain error", "Differential input at saturation", "Range (peak to peak)"],
                    input_range_rows(values)),
        "6. Calibration and temperature",
        "==============================",
        "",
        "The trim code is found after every rising edge of rst_n and then held. The",
        "offset that it cancels and the trim step both move with temperature, so rst_n",
        f"must be pulsed again once the die temperature has changed by more than {RECALIBRATION_C} C",
        "since cal_done. The figure comes from the temperature drift record (`make",
        "drift`, 20 mismatch samples at typical with the extracted comparator). Those",
        "runs were made with the comparator before its early reset and narrower input",
        "pair, and have not been repeated since.",
        "",
        "7. Curves",
        "=========",
        "",
        "The curves below are the output spectrum and the ramp linearity of the worst",
        "model_sndr run of `make sndr` (model, model SNDR and linearity record), one",
        "decision of the comparator's first stage in the decision_time bench at tt with",
        "a +1 mV input (extracted), and the drawn comparator core with its trim array.",
        "",
        ".. figure:: img/model_spectrum.png",
        "",
        "   Output spectrum of a -1 dBFS tone near Nyquist, model.",
        "",
        ".. figure:: img/model_linearity.png",
        "",
        "   DNL and INL from a ramp histogram, model.",
        "",
        ".. figure:: img/comparator_discharge.png",
        "",
        "   intP and intN over one decision, extracted comparator. The slower node stops",
        "   at its quenching point instead of discharging to ground.",
        "",
        ".. figure:: img/comparator_layout.png",
        "",
        "   Drawn comparator core with its trim array.",
        "",
        "8. Open items",
        "=============",
        "",
    ]
    pending = pending_rows()
    if pending:
        lines += ["The following items stand open in the sign-off's pending list.", "",
                  *list_table(["Item", "Reason"], pending, [30, 60])]
    else:
        lines += ["The sign-off's pending list is empty.", ""]
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the datasheet from the last sign-off run")
    parser.add_argument("--sar", default="build/signoff/sar")
    parser.add_argument("--comparator", default="build/signoff/comparator")
    parser.add_argument("--out", default="doc/datasheet.rst")
    args = parser.parse_args()
    try:
        text = document((ROOT / args.sar).resolve(), (ROOT / args.comparator).resolve())
    except (DatasheetError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (ROOT / args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
