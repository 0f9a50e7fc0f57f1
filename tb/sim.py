"""Build and run the byte testbench in Icarus through the cocotb runner."""

import json
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
RTL = ROOT / "rtl"
TOP = "zss_tb"


class SimulationError(RuntimeError):
    pass


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise SimulationError("no RTL in %s" % RTL)
    return files + [TB / "zss_tb.sv"]


def build(build_dir):
    """Compile the RTL and the testbench top; raises on a compile error."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ps", "1ps"),
                     build_args=["-g2012"], always=True, log_file=Path(build_dir) / "build.log")
    except SystemExit as error:
        raise SimulationError("Icarus build failed, see %s" % (Path(build_dir) / "build.log")) from error
    return runner


def run(runner, module, build_dir, testcases=None, environment=None, name="results", paths=()):
    """Run cocotb tests of one module; returns {test name: passed} from the results file."""
    build_dir = Path(build_dir)
    results = build_dir / ("%s.xml" % name)
    if results.exists():
        results.unlink()
    # The runner passes this process's sys.path to the simulator as PYTHONPATH
    for entry in [str(Path(entry).resolve()) for entry in paths] + [str(TB), str(ROOT)]:
        if entry not in sys.path:
            sys.path.insert(0, entry)
    extra = dict(environment or {})
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=build_dir,
                    testcase=testcases, results_xml=results.name, extra_env=extra,
                    timescale=("1ps", "1ps"))
    except SystemExit:
        pass
    if not results.exists():
        raise SimulationError("no results from %s (the simulator did not finish)" % module)
    outcome = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = not failed
    if not outcome:
        raise SimulationError("no test ran in %s" % module)
    return outcome



def run_for_result(module, build_dir, environment, result_key, name, prefix):
    """Build the byte, run one module whose tests write a JSON result to the file named in environment
    variable result_key, and return that result. build_dir None builds in a temporary folder, which is
    removed afterwards. Raises SimulationError where a test fails or writes no result."""
    folder = Path(build_dir) if build_dir else Path(tempfile.mkdtemp(prefix=prefix))
    folder.mkdir(parents=True, exist_ok=True)
    print("building the byte in %s" % folder, flush=True)
    runner = build(folder)
    folder = folder.resolve()
    result_file = folder / ("%s.json" % name)
    if result_file.exists():
        result_file.unlink()
    outcome = run(runner, module, folder, environment=dict(environment, **{result_key: str(result_file)}),
                  name=name)
    if not all(outcome.values()) or not result_file.exists():
        raise SimulationError("the %s simulation failed, see %s" % (name, folder))
    result = json.loads(result_file.read_text())
    if not build_dir:
        shutil.rmtree(folder, ignore_errors=True)
    return result
