#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# calibration_mismatch.py    Calibration codes over cal_cmp mismatch samples
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from rospam import replica, spice  # noqa: E402

CELLS   = ["zq_rep", "lvl_rep", "cal_cmp", "predrv", "drv_out", "pad_esd"]
SAMPLES = 20
SEED    = 1
NAMES   = ["zpu", "zpd", "trim1", "trim2"]

# corner: fet models, resistor and capacitor parameters, rescap file, temperature, supply
CORNERS = {
    "tt": ("tt", "nom", "typical", 25, 1.80),
    "ss": ("ss", "high", "high", 105, 1.71),
    "ff": ("ff", "low", "low", -40, 1.89),
}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def header(corner, mismatch, seed):
    """The corner's kit header, with the kit's mismatch switch on or off."""
    fet, spread, rescap, temp, vdd = CORNERS[corner]
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = [f"* {corner}", f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit}/continuous/parameters_fet_{fet}.spice",
              f".include {kit}/continuous/parameters_res_{spread}.spice",
              f".include {kit}/continuous/parameters_cap_{spread}.spice"]
    lines += [f".include {kit}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{fet}.spice", f".include {kit}/corners/{fet}/specialized_cells.spice",
              f".include {kit}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {kit}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n", vdd, temp


def prepare(corner, folder, seed):
    """The corner's decks from the kit and build/cells, or from signoff when it runs the bench."""
    if "SIGNOFF_CORNER" in os.environ:
        where = spice.corner()
        for key in ("header", "netlist", "folder"):
            where[key] = where[key].resolve()
        text = where["header"].read_text()
        if not re.search(r"(?m)^\.param MC_MM_SWITCH=0\s*$", text):
            raise spice.SimulationError(f"{where['header']} does not set the kit's mismatch switch to 0")
        mismatch = re.sub(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text)
        mismatch = re.sub(r"(?m)^\.option seed=\S+", f".option seed={seed}", mismatch)
        where["folder"].mkdir(parents=True, exist_ok=True)
        (where["folder"] / "mismatch.spice").write_text(mismatch)
        return where
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((spice.ROOT / "build" / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    text, vdd, temp = header(corner, False, seed)
    (folder / "nominal.spice").write_text(text)
    (folder / "mismatch.spice").write_text(header(corner, True, seed)[0])
    return {"name": corner, "vdd": vdd, "temp": temp, "header": folder / "nominal.spice",
            "netlist": netlist, "folder": folder}


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(corner, samples, seed, folder):
    where = prepare(corner, folder, seed)
    folder = where["folder"]
    tables = replica.tables(where)
    nominal, _ = replica.calibrate(tables)

    # One cal_cmp a sample in one deck; each copy draws its own mismatch.
    tags = [f"m{index}" for index in range(samples)]
    offsets = {}
    if tags:
        mismatch = f'.include "{folder / "mismatch.spice"}"\n.include "{where["netlist"]}"'
        volts = replica.node_volts(tables, **nominal)
        offsets = replica.comparator_offsets(where, volts, folder, tags, mismatch, "mismatch")

    impedance = replica.driver_impedances(where)
    measured = {}

    def figures(codes):
        key = tuple(codes[name] for name in NAMES)
        if key not in measured:
            measured[key] = replica.driver(where, codes)
        return dict(measured[key], zpu_ohm=impedance["zpu"][codes["zpu"]], zpd_ohm=impedance["zpd"][codes["zpd"]])

    # With no sample, the one row is the nominal comparator with its own offsets.
    if not tags:
        swapped, found = replica.calibrate(tables, tables["offset_sel_v"], swap_average=True)
        return tables, nominal, [{"tag": "n", "offsets": numpy.array(tables["offset_sel_v"]), "swapped": swapped,
                                  "found": found, "swapped_figures": figures(swapped)}], figures(nominal)

    rows = []
    for tag in tags:
        swapped, found = replica.calibrate(tables, offsets[tag], swap_average=True)
        plain, plain_found = replica.calibrate(tables, offsets[tag], swap_average=False)
        rows.append({"tag": tag, "offsets": numpy.array(offsets[tag]), "swapped": swapped, "plain": plain,
                     "found": found and plain_found, "swapped_figures": figures(swapped),
                     "plain_figures": figures(plain)})
    return tables, nominal, rows, figures(nominal)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report_nominal(corner, tables, nominal, row, reference):
    swapped, figures = row["swapped"], row["swapped_figures"]
    offset = row["offsets"].mean(axis=1) * 1e3
    print(f"calibration run: {corner}, nominal cal_cmp")
    print("cal_cmp offset (mV) by cal_sel, mean of the two swaps: " + " ".join(f"{value:+.3f}" for value in offset))
    print(f"codes with its offsets (zpu zpd t1 t2): {' '.join(f'{swapped[name]:d}' for name in NAMES)}"
          + ("" if row["found"] else ", out of range"))
    result = {f"nominal_{name}": nominal[name] for name in NAMES}
    result["nominal_rlm"] = reference["rlm"]
    result.update({name: swapped[name] for name in NAMES})
    result.update({"zpu_ohm": figures["zpu_ohm"], "zpd_ohm": figures["zpd_ohm"], "rlm": figures["rlm"],
                   "rlm_untrimmed": figures["rlm_untrimmed"], "codes_in_range": int(row["found"]),
                   "offset_nominal_mv": tables["offset_v"] * 1e3})
    for sel in range(4):
        result[f"offset_sel{sel}_mv"] = float(offset[sel])
    result["cpu_s"] = replica.spice_cpu()
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def report(corner, samples, seed, tables, nominal, rows, reference):
    print(f"calibration mismatch run: {corner}, {samples} samples of cal_cmp, seed {seed}")
    print("cal_cmp offset (mV) by cal_sel, mean of the two swaps; half their difference does not cancel")
    print("sample   sel0    sel1    sel2    sel3   | codes with swap (zpu zpd t1 t2) | without swap | "
          "Zpu/Zpd with swap | RLM with, without")
    for row in rows:
        offset = row["offsets"].mean(axis=1) * 1e3
        swapped, plain = row["swapped"], row["plain"]
        with_figures, plain_figures = row["swapped_figures"], row["plain_figures"]
        print(f"{row['tag']:<6} " + " ".join(f"{value:+7.3f}" for value in offset)
              + f"  | {' '.join(f'{swapped[name]:3d}' for name in NAMES)}"
              + f"  | {' '.join(f'{plain[name]:3d}' for name in NAMES)}"
              + f"  | {with_figures['zpu_ohm']:5.2f} {with_figures['zpd_ohm']:5.2f}"
              + f"  | {with_figures['rlm']:.4f} {plain_figures['rlm']:.4f}"
              + ("" if row["found"] else "  out of range"))

    offsets = numpy.array([row["offsets"] for row in rows])
    comparator = offsets.mean(axis=2)
    uncancelled = (offsets[:, :, 0] - offsets[:, :, 1]) / 2
    result = {
        "nominal_zpu": nominal["zpu"], "nominal_zpd": nominal["zpd"],
        "nominal_trim1": nominal["trim1"], "nominal_trim2": nominal["trim2"],
        "nominal_rlm": reference["rlm"], "offset_nominal_mv": tables["offset_v"] * 1e3,
    }
    for sel in range(4):
        result[f"offset_sigma_sel{sel}_mv"] = float(comparator[:, sel].std(ddof=1)) * 1e3
        result[f"offset_worst_sel{sel}_mv"] = float(numpy.abs(comparator[:, sel]).max()) * 1e3
        result[f"uncancelled_worst_sel{sel}_mv"] = float(numpy.abs(uncancelled[:, sel]).max()) * 1e3
    for mode in ("swapped", "plain"):
        for name in NAMES:
            moved = [abs(row[mode][name] - nominal[name]) for row in rows]
            result[f"{mode}_{name}_worst_step"] = max(moved)
            result[f"{mode}_{name}_samples_moved"] = sum(1 for value in moved if value)
        figures = [row[f"{mode}_figures"] for row in rows]
        result[f"{mode}_rlm_min"] = min(figure["rlm"] for figure in figures)
        result[f"{mode}_zpu_worst_ohm"] = max(abs(figure["zpu_ohm"] - 50) for figure in figures)
        result[f"{mode}_zpd_worst_ohm"] = max(abs(figure["zpd_ohm"] - 50) for figure in figures)
    result["samples_out_of_range"] = sum(1 for row in rows if not row["found"])
    result["cpu_s"] = replica.spice_cpu()
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration codes over cal_cmp mismatch samples")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS), help="ignored when signoff runs the bench")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--folder", help="run folder, build/calibration_mismatch/CORNER by default")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder or spice.ROOT / "build" / "calibration_mismatch" / arguments.corner)
    try:
        tables, nominal, rows, reference = run(arguments.corner, arguments.samples, arguments.seed, folder.resolve())
    except (spice.SimulationError, replica.ReplicaError, OSError) as failure:
        print(f"calibration_mismatch failed: {failure}", file=sys.stderr)
        return 1
    if arguments.samples:
        report(tables["corner"], arguments.samples, arguments.seed, tables, nominal, rows, reference)
    else:
        report_nominal(tables["corner"], tables, nominal, rows[0], reference)
    return 0


if __name__ == "__main__":
    sys.exit(main())
