"""Logic bench runner"""

import argparse
import ast
import glob
import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

from cocotb_tools.runner import get_runner

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
BUILD = os.path.join(ROOT, "build", "logic")
DEFAULT_PARAMS = os.path.join(ROOT, "tests", "cases", "model_tt.json")


def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def case_names(module):
    """Names of the cocotb tests in a case module, in file order."""
    with open(os.path.join(HERE, module + ".py")) as source:
        tree = ast.parse(source.read())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                call = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(call) == "cocotb.test":
                    names.append(node.name)
    return names


def build_driver():
    progress("building the C driver")
    build = os.path.join(BUILD, "sw")
    subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "sw"), f"BUILD={build}",
                    os.path.join(build, "libdll.so")], check=True)
    return os.path.join(build, "libdll.so")


def run_cases(module, params_path, only=None):
    """Build the RTL, run one case module and return {case: passed} and the recorded figures."""
    driver = build_driver()
    work = os.path.join(BUILD, module)
    os.makedirs(work, exist_ok=True)
    figures_path = os.path.join(work, "figures.jsonl")
    results_path = os.path.join(work, "results.xml")
    log_path = os.path.join(work, "sim.log")
    for stale in (figures_path, results_path, log_path):
        if os.path.exists(stale):
            os.remove(stale)

    runner = get_runner("icarus")
    progress("building the RTL with Icarus")
    runner.build(sources=sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))),
                 hdl_toplevel="dll_ctrl", build_dir=os.path.join(BUILD, "sim"),
                 timescale=("1ns", "1fs"), always=True)

    progress(f"running {module} around {os.path.relpath(params_path, ROOT)}")
    environment = {
        "LOGIC_FIGURES": figures_path,
        "LOGIC_PARAMS": params_path,
        "LOGIC_DRIVER": driver,
        "PYTHONPATH": os.pathsep.join(filter(None, [HERE, os.environ.get("PYTHONPATH")])),
    }
    try:
        runner.test(hdl_toplevel="dll_ctrl", test_module=module,
                    build_dir=os.path.join(BUILD, "sim"), test_dir=work,
                    results_xml=results_path, extra_env=environment, seed=1,
                    testcase=only, log_file=log_path)
    except Exception as error:  # noqa: BLE001
        progress(f"simulation ended with {error!r}")

    progress(f"simulator log in {os.path.relpath(log_path, ROOT)}")
    expected = case_names(module) if only is None else [only]
    return read_results(results_path, expected), read_figures(figures_path)


def read_results(results_path, expected):
    """Pass or fail of every expected case, from cocotb's results file."""
    if not os.path.exists(results_path):
        raise RuntimeError("the simulation wrote no results")
    try:
        root = ElementTree.parse(results_path).getroot()
    except ElementTree.ParseError as error:
        raise RuntimeError(f"unreadable results: {error}") from error
    passed = {}
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        passed[case.get("name")] = not failed
    missing = [name for name in expected if name not in passed]
    if missing:
        raise RuntimeError(f"no result for {', '.join(missing)}")
    return passed


def read_figures(figures_path):
    figures = {}
    if os.path.exists(figures_path):
        with open(figures_path) as lines:
            for line in lines:
                try:
                    entry = json.loads(line)
                    figures[entry.pop("case")] = entry
                except (ValueError, KeyError) as error:
                    raise RuntimeError(f"unreadable figure line {line!r}") from error
    return figures


def print_figure(name, value):
    if isinstance(value, float):
        print(f"{name} = {value:.6g}")
    else:
        print(f"{name} = {int(value)}")


def range_reported(passed, figures):
    """1 for each side of the range whose case passed and recorded its failure report."""
    def reported(case):
        return int(passed.get(case, False) and figures.get(case, {}).get("reported", 0) == 1)

    return {"below_range_reported": reported("below_range_550"),
            "above_range_reported": reported("above_range_850")}


def logic_bench(params_path, only=None):
    passed, figures = run_cases("cases", params_path, only)
    failures = [name for name, ok in passed.items() if not ok]
    for name in failures:
        progress(f"case {name} failed")

    print_figure("cases", len(passed))
    print_figure("failures", len(failures))
    print_figure("bringup_locked", all(passed.get(f"bringup_{mhz}", False)
                                       for mhz in (600, 700, 800)))
    for name, value in range_reported(passed, figures).items():
        print_figure(name, value)
    for name, ok in passed.items():
        print_figure(f"{name}_passed", ok)
        for key, value in figures.get(name, {}).items() if ok else ():
            print_figure(f"{name}_{key}", value)
    return 0


def model_figures(figures):
    """The model bench's figures: worst lock times, total false locks, least preset locks."""
    frequencies = (600, 700, 800)
    missing = [f"presets_{mhz}" for mhz in frequencies if f"presets_{mhz}" not in figures]
    if "drift" not in figures:
        missing.append("drift")
    if missing:
        raise RuntimeError(f"no figures from {', '.join(missing)}")

    presets = [figures[f"presets_{mhz}"] for mhz in frequencies]
    lowest = max(entry["lock_time_lowest_pclk_us"] for entry in presets)
    highest = max(entry["lock_time_highest_pclk_us"] for entry in presets)
    result = {
        "lock_time_us": max(lowest, highest),
        "lock_time_lowest_pclk_us": lowest,
        "lock_time_highest_pclk_us": highest,
        "loop_lock_time_us": max(entry["loop_lock_time_us"] for entry in presets),
        "false_locks": sum(entry["false_locks"] for entry in presets),
        "preset_locks": min(entry["preset_locks"] for entry in presets),
        "drift_cases_held": figures["drift"]["cases_held"],
        "drift_cases": figures["drift"]["cases"],
    }
    for mhz, entry in zip(frequencies, presets):
        result[f"lock_time_{mhz}_us"] = max(entry["lock_time_lowest_pclk_us"],
                                            entry["lock_time_highest_pclk_us"])
    result["lowest_pclk_mhz"] = presets[0]["lowest_pclk_mhz"]
    result["highest_pclk_mhz"] = presets[0]["highest_pclk_mhz"]
    result["drift_worst_error_ps"] = figures["drift"]["worst_error_ps"]
    return result


def model_bench(params_path):
    passed, figures = run_cases("model_cases", params_path)
    for name, value in model_figures(figures).items():
        print_figure(name, value)
    for name, ok in passed.items():
        print_figure(f"{name}_passed", ok)
    return 0


def main():
    parser = argparse.ArgumentParser(description="Run the logic's cocotb cases around the model.")
    parser.add_argument("mode", choices=("logic", "model"))
    parser.add_argument("--params", default=None, help="model parameter file (JSON)")
    parser.add_argument("--case", default=None, help="run this logic case alone")
    parser.add_argument("--build", default=None, help="folder of this run's builds and logs")
    arguments = parser.parse_args()

    # Runs side by side must not share a build folder.
    global BUILD
    if arguments.build is not None:
        BUILD = os.path.abspath(arguments.build)

    if arguments.mode == "model" and arguments.params is None:
        parser.error("model needs --params")
    params_path = os.path.abspath(arguments.params or DEFAULT_PARAMS)
    if not os.path.isfile(params_path):
        progress(f"no parameter file {params_path}")
        return 1
    try:
        if arguments.mode == "logic":
            return logic_bench(params_path, arguments.case)
        return model_bench(params_path)
    except (RuntimeError, subprocess.CalledProcessError) as error:
        progress(f"failed: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
