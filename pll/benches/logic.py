"""Logic bench: pll_ctrl around the time-domain loop model, and the reset test"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "benches" / "logic" / "test_pll_ctrl.py"
RESET_TB = ROOT / "tests" / "cases" / "pll_ctrl_reset_tb.sv"
TOP = "pll_ctrl"
NAME = re.compile(r"^[A-Za-z_]\w*$")


class BenchError(RuntimeError):
    pass


def sources():
    found = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in found):
        raise BenchError(f"{RTL} holds no {TOP}.sv")
    return found


def case_names():
    """Every case the testbench defines, in its order."""
    names = re.findall(r"(?m)^async def (test_\w+)\(", CASES.read_text())
    if not names:
        raise BenchError(f"{CASES} defines no case")
    return names


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_cases(folder, only=None):
    """Build pll_ctrl in Icarus and run the cocotb cases, returning their records and the simulator's verdicts."""
    from cocotb_tools.runner import get_runner

    build = folder / "sim_build"
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"),
                 always=True, log_file=folder / "build.log")
    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)
    # the runner hands the simulator this process's sys.path as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    env = {"LOGIC_RESULTS": str(results), "COCOTB_RANDOM_SEED": "1"}
    runner.test(test_module="benches.logic.test_pll_ctrl", hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                extra_env=env, results_xml=xml, testcase=only, log_file=folder / "cases.log")

    records = {}
    if results.is_file():
        for line in results.read_text().splitlines():
            record = json.loads(line)
            records[record["case"]] = record
    verdicts = {}
    if xml.is_file():
        for test in ElementTree.parse(xml).getroot().iter("testcase"):
            verdicts[test.get("name")] = test.find("failure") is None and test.find("error") is None
    return records, verdicts


def run_reset_test(folder, design=None):
    """Compile and run the reset testbench; return the count of unknown outputs it saw."""
    image = folder / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "pll_ctrl_reset_tb", "-o", str(image), str(RESET_TB)]
    command += [str(path) for path in (design or sources())]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"reset testbench does not build:\n{built.stderr}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "reset_tb.log").write_text(done.stdout + done.stderr)
    found = dict(re.findall(r"(?m)^(reset_unknowns|reset_checks) = (\d+)$", done.stdout))
    if done.returncode != 0 or set(found) != {"reset_unknowns", "reset_checks"}:
        raise BenchError(f"reset testbench did not finish:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    if int(found["reset_checks"]) == 0:
        raise BenchError("reset testbench checked nothing")
    print(f"logic: reset test made {found['reset_checks']} output checks", file=sys.stderr)
    return int(found["reset_unknowns"])


def tally(names, records, verdicts):
    """Cases completed and failures: failed checks plus every case that did not complete."""
    failures = 0
    completed = 0
    for name in names:
        record = records.get(name)
        if record is None or not verdicts.get(name, False):
            failures += 1
            failed = record["failed"] if record else []
            print(f"logic: case {name} did not complete" + (f" ({'; '.join(failed)})" if failed else ""),
                  file=sys.stderr)
            failures += len(failed)
            continue
        completed += 1
        failures += len(record["failed"])
        for what in record["failed"]:
            print(f"logic: case {name} failed: {what}", file=sys.stderr)
        print(f"logic: case {name}: {record['checks']} checks, {len(record['failed'])} failed", file=sys.stderr)
    return failures, completed


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pll.benches.logic", description="Logic bench")
    parser.add_argument("--cases", metavar="NAMES", help="run only these cases, with commas between them")
    parser.add_argument("--strict", action="store_true", help="exit 1 when any check fails")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    only = options.cases or os.environ.get("LOGIC_CASES")
    try:
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise BenchError("iverilog and vvp must be on PATH")
        names = case_names()
        if only:
            unknown = set(only.split(",")) - set(names)
            if unknown:
                raise BenchError(f"no case named {', '.join(sorted(unknown))}")
            names = [name for name in names if name in only.split(",")]
        print(f"logic: {len(names)} cases on {', '.join(p.name for p in sources())}", file=sys.stderr)
        records, verdicts = run_cases(folder, only.split(",") if only else None)
        if not verdicts and not records:
            raise BenchError("the cocotb run left no results")
        failures, completed = tally(names, records, verdicts)
        cases_cpu = cpu_seconds()
        unknowns = run_reset_test(folder)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"failures = {failures}")
    print(f"cases = {completed}")
    print(f"reset_unknowns = {unknowns}")
    for name in names:
        for key, value in records.get(name, {}).get("figures", {}).items():
            label = f"{name.removeprefix('test_')}_{key}"
            if NAME.match(label) and isinstance(value, (int, float)):
                print(f"{label} = {value:.6g}")
    print(f"cases_cpu_s = {cases_cpu:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if options.strict and (failures or unknowns):
        print(f"logic: {failures} failures and {unknowns} unknown outputs after reset", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
