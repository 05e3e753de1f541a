#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    Logic bench around the model front end, and its cell count
# ----------------------------------------------------------------------------

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

SOURCES = ["prbs7_pkg", "reset_sync", "bit_sync", "prbs7_tx", "rx_lane", "prbs7_check", "calibrator",
           "trainer", "code_bank", "sequencer", "reg_file", "rospam_logic"]
RTL = [ROOT / "rtl" / f"{name}.sv" for name in SOURCES]
BENCH_TOP = ROOT / "tests" / "logic" / "logic_bench.sv"
TESTS = ROOT / "tests" / "logic"
PARAMS = ROOT / "tests" / "cases" / "corner_tt.json"
LOPSIDED = ROOT / "tests" / "cases" / "lopsided_tt.json"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
WORD_NS = 8.0
FIGURES = ["failures", "cases", "wake_word_clocks", "wake_code_changes", "timeout_flagged",
           "reset_unknown_outputs", "reset_outputs_checked"]


class LogicBenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(testcase, settings, folder):
    """Builds the bench in Icarus and runs one cocotb test; returns its results file."""
    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / f"{testcase}.json"
    results.unlink(missing_ok=True)
    options = folder / f"{testcase}_options.json"
    options.write_text(json.dumps(dict(settings, results=str(results))))

    runner = get_runner("icarus")
    build = folder / "build"
    runner.build(sources=[*RTL, BENCH_TOP], hdl_toplevel="logic_bench", build_args=["-g2012"],
                 build_dir=build, timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH
    if str(TESTS) not in sys.path:
        sys.path.insert(0, str(TESTS))
    environment = {"LOGIC_OPTIONS": str(options)}
    runner.test(test_module="test_logic", hdl_toplevel="logic_bench", testcase=testcase, build_dir=build,
                test_dir=folder, extra_env=environment, log_file=folder / f"{testcase}.log",
                results_xml=str(folder / f"{testcase}.xml"))
    if not results.exists():
        raise LogicBenchError(f"the simulation left no results; see {folder / f'{testcase}.log'}")
    return json.loads(results.read_text())


def parameter_set(path):
    with open(path) as handle:
        params = json.load(handle)
    if "replica" not in params:
        raise LogicBenchError(f"{path} holds no replica tables, which the calibration cases need")
    return params


def train(params, dqs=(0,), reference_ohm=150.0, ffe_max=0, seed=1, folder=None):
    """Full bring-up in Icarus on one parameter set; the codes the logic found.

    params is a parameter set (dict or path). Without replica tables in it the logic
    skips calibration and its impedance and trim codes stay at their reset values.
    Returns zpu, zpd, trim1, trim2 (signed), ck_sel, ffe, and per trained DQ dly,
    bank_swap and thresholds {low, mid, high: [[bank 0, bank 1], ..]}, with flags.
    """
    with tempfile.TemporaryDirectory() as scratch:
        where = pathlib.Path(folder or scratch).resolve()
        where.mkdir(parents=True, exist_ok=True)
        if isinstance(params, (str, pathlib.Path)):
            path = pathlib.Path(params).resolve()
        else:
            path = where / "params.json"
            path.write_text(json.dumps(params, default=lambda value: value.tolist()))
        settings = {"params": str(path), "dqs": sorted(dqs), "reference_ohm": reference_ohm,
                    "ffe_max": ffe_max, "seed": seed}
        found = simulate("train_only", settings, where / "train")
    if len(found["dly"]) == 1:
        found["dly"], found["bank_swap"] = found["dly"][0], found["bank_swap"][0]
        found["thresholds"] = {name: values[0] for name, values in found["thresholds"].items()}
    return found


def training_loss(params, dq=2, seed=1, folder=None):
    """Smaller margin (UI) lost at the logic's trained point against the model's best code.

    Trains one inner DQ, which like the model's worst DQ has two aggressors, and reads
    both points' margins from the model with aligned aggressors at the trained FFE weight.
    """
    from rospam import model

    if str(TESTS) not in sys.path:
        sys.path.insert(0, str(TESTS))
    import driver

    params = model.load(params) if isinstance(params, (str, pathlib.Path)) else params
    found = train(params, dqs=(dq,), ffe_max=3, seed=seed, folder=folder)
    if not found["flags"]["trained"]:
        raise LogicBenchError(f"the logic did not train DQ {dq}: {found['flags']}")
    point = {"ck_sel": found["ck_sel"], "dly": found["dly"]}
    loss, margins, best = driver.margin_loss(params, point, found["ffe"])
    return {"logic": dict(point, left_ui=margins[0], right_ui=margins[1]),
            "best": {"ck_sel": best["ck_sel"], "dly": best["dly"], "left_ui": best["margins"][0],
                     "right_ui": best["margins"][1]},
            "loss_ui": loss}


def plot_trace(trace, title, path):
    """The codes of one DQ against word clocks through calibration and training."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    if not trace:
        raise LogicBenchError("the training trace is empty")
    words = [row["word"] for row in trace] + [trace[-1]["word"] + 16]
    microseconds = [word * WORD_NS * 1e-3 for word in words]

    def steps(axes, values, label):
        axes.step(microseconds, values + values[-1:], where="post", label=label, linewidth=1)

    # Calibration ends long before training, so it gets its own time axis
    calibrated = next((k for k, row in enumerate(trace) if row["dly"] != trace[0]["dly"]), len(trace))
    figure, panels = pyplot.subplots(3, 1, figsize=(6, 6), dpi=100)
    for name in ("zpu", "zpd", "trim1", "trim2"):
        steps(panels[0], [row[name] for row in trace], name)
    panels[0].set_xlim(0, 1.25 * microseconds[min(calibrated, len(trace) - 1)])
    panels[0].set_ylabel("calibration code")
    for name in ("ck_sel", "dly", "ffe"):
        steps(panels[1], [row[name] for row in trace], name)
    panels[1].set_ylabel("timing code")
    for name, label in (("thr_lo", "low"), ("thr_mid", "mid"), ("thr_hi", "high")):
        for bank in range(2):
            steps(panels[2], [row[name][bank] for row in trace], f"{label}, bank {bank}")
    panels[2].set_ylabel("threshold code")
    panels[2].sharex(panels[1])
    for axes in panels:
        axes.set_xlabel("time from reset (us, word clock 8 ns)", fontsize=8)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6, ncol=3, loc="upper left")
    panels[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Cell count
# ----------------------------------------------------------------------------

def cell_count(folder):
    """sky130hd cells of the logic after Yosys synthesis and ABC mapping."""
    liberty = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    script = (f"read_slang {' '.join(str(path) for path in RTL)}; synth -top rospam_logic -flatten; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; stat -liberty {liberty}")
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb"))
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, env=environment, cwd=folder)
    (pathlib.Path(folder) / "yosys.log").write_text(run.stdout + run.stderr)
    counts = re.findall(r"^\s+(\d+)\s+\S+\s+cells$", run.stdout, re.MULTILINE)
    if run.returncode or not counts:
        raise LogicBenchError("Yosys did not synthesise the logic; see yosys.log")
    return int(counts[-1])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench around the model front end")
    parser.add_argument("--params", default=str(PARAMS), help="corner parameter set with replica tables")
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--cases", nargs="*", help="run only these cases")
    parser.add_argument("--loss", action="store_true",
                        help="train one inner DQ on --params and print its margin loss against the model's best code")
    parser.add_argument("--dq", type=int, default=2, help="DQ trained for --loss")
    arguments = parser.parse_args(argv)
    arguments.params = str(pathlib.Path(arguments.params).resolve())
    folder = pathlib.Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)

    if arguments.loss:
        try:
            found = training_loss(arguments.params, arguments.dq, folder=folder / "loss")
        except Exception as failure:
            print(f"training loss cannot be measured: {failure}", file=sys.stderr)
            return 2
        for name in ("logic", "best"):
            for key in ("ck_sel", "dly", "left_ui", "right_ui"):
                print(f"{name}_{key} = {found[name][key]:.6g}")
        print(f"loss_ui = {found['loss_ui']:.6g}")
        return 0

    try:
        parameter_set(arguments.params)
        found = simulate("logic_cases", {"params": arguments.params, "cases": arguments.cases,
                                         "lopsided": str(LOPSIDED)}, folder)
        cells = cell_count(folder)
    except Exception as failure:
        print(f"logic bench cannot run: {failure}", file=sys.stderr)
        return 2

    for note in found["notes"]:
        print(f"# {note}")
    for name in FIGURES:
        print(f"{name} = {found['figures'][name]}")
    if "lopsided_loss_ui" in found["figures"]:
        print(f"lopsided_loss_ui = {found['figures']['lopsided_loss_ui']:.6g}")
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
