"""logic, a command bench: benches/logic_tb.sv in Verilator and in Icarus, failures summed."""
import os
import re
import shutil
import subprocess
import sys

from fujim.model import MODEL_SOURCES, ROOT, plusargs

TOP = "logic_tb"
TESTBENCH = "benches/logic_tb.sv"
TOOLS = ("verilator", "icarus")
# every check of the bench, watches included, in one run
CHECKS = 101
BUILD_SECONDS = 900
RUN_SECONDS = 300

# The model at tt from the block decks' recorded figures, rounded; decision delays as cmp_tdec
# measures them.  The bench's counts rest on levels far from the window and on the triangle's
# counts lying within a wide band, so these need not follow the circuit.
PARAMETERS = {
    "tri_slope_sum": 0.0040927, "tri_delay_rise": 10.09, "tri_delay_fall": 9.93, "tri_mid": 0.5074,
    "tri_jump_peak": 0.0052, "tri_jump_trough": 0.0083, "tri_jump_tau": 4.0, "mux_tau": 0.12,
    "buf_offset": -0.0006, "buf_tau": 1.80, "clk_delay": 0.38, "ramp_tau": 1.09, "ramp_offset": 0.0001,
    "buf_slew_rise": 0.046, "buf_slew_fall": 0.076, "vrp_tap": 0.6495, "vrn_tap": 0.3497,
    "cmp_hi_offset": 0.0002, "cmp_lo_offset": 0.0002, "cmp_hi_lag": 3.31, "cmp_lo_lag": 3.13,
    "cmp_hi_tdec": 1.93, "cmp_lo_tdec": 1.92,
}

SUMMARY = re.compile(r"^logic_tb: (\d+) checks, (\d+) failed$", re.M)
FAILED = re.compile(r"^FAIL: (.+)$", re.M)


class LogicBenchError(RuntimeError):
    """A tool is missing, a build or run failed, or an output can't be read."""


def parse(text, checks=CHECKS):
    """(failures, [failed cases]) from one run's output.  The summary must be there once, with
    every check run, and as many FAIL lines as it counts."""
    found = SUMMARY.findall(text)
    if not found:
        raise LogicBenchError("no summary line (logic_tb: N checks, M failed)")
    if len(found) > 1:
        raise LogicBenchError("%d summary lines" % len(found))
    ran, failed = int(found[0][0]), int(found[0][1])
    if ran != checks:
        raise LogicBenchError("%d checks ran, not %d" % (ran, checks))
    cases = FAILED.findall(text)
    if len(cases) != failed or failed > ran:
        raise LogicBenchError("the summary counts %d failed, the output shows %d" % (failed, len(cases)))
    return failed, cases


def sources(root):
    return [os.path.join(root, s) for s in MODEL_SOURCES + (TESTBENCH,)]


def execute(cmd, cwd, seconds, what):
    try:
        done = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise LogicBenchError("%s ran past %d s" % (what, seconds)) from None
    except OSError as exc:
        raise LogicBenchError("%s: %s" % (what, exc.strerror)) from None
    return done.returncode, done.stdout + done.stderr


def last_lines(text, count=3):
    lines = [ln.strip() for ln in text.split("\n") if ln.strip()]
    return " / ".join(lines[-count:])


def build(tool, workdir, root=ROOT):
    """The bench's executable command for one tool, built in workdir/tool."""
    folder = os.path.join(workdir, tool)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    if tool == "verilator":
        if shutil.which("verilator") is None:
            raise LogicBenchError("verilator is not installed")
        cmd = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-I" + os.path.join(root, "model"), "--top-module", TOP, "-Mdir", "obj", "-o", TOP,
               "--build-jobs", "1"] + sources(root)
        code, text = execute(cmd, folder, BUILD_SECONDS, "verilator's build")
        binary = os.path.join(folder, "obj", TOP)
        if code != 0 or not os.path.isfile(binary):
            errors = [ln.strip() for ln in text.split("\n") if "%Error" in ln]
            raise LogicBenchError("verilator: %s" % (" / ".join(errors[:3]) or "exit %d" % code))
        return [binary]
    if tool == "icarus":
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise LogicBenchError("Icarus Verilog (iverilog, vvp) is not installed")
        out = os.path.join(folder, TOP + ".vvp")
        code, text = execute(["iverilog", "-g2012", "-I", os.path.join(root, "model"), "-s", TOP, "-o", out]
                             + sources(root), folder, BUILD_SECONDS, "iverilog")
        if code != 0 or not os.path.isfile(out):
            raise LogicBenchError("iverilog: %s" % (last_lines(text) or "exit %d" % code))
        return ["vvp", "-n", out]
    raise LogicBenchError("no tool %s" % tool)


def run(tool, workdir, root=ROOT):
    """(failures, failed cases) of one tool's run; its output is kept in workdir/tool/run.log."""
    cmd = build(tool, workdir, root) + plusargs(PARAMETERS)
    folder = os.path.join(workdir, tool)
    os.makedirs(folder, exist_ok=True)
    code, text = execute(cmd, folder, RUN_SECONDS, "%s's run" % tool)
    with open(os.path.join(folder, "run.log"), "w") as fh:
        fh.write(text)
    if code != 0 or re.search(r"(?m)^(%Error|ERROR|FATAL|Error)|\$fatal|fujim_model\w*: ", text):
        raise LogicBenchError("%s's run failed (exit %d): %s" % (tool, code, last_lines(text)))
    return parse(text)


def main(argv=None):
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(workdir, exist_ok=True)
    total, errors, lines = 0, [], []
    for tool in TOOLS:
        try:
            failed, cases = run(tool, workdir)
        except (LogicBenchError, OSError) as exc:
            errors.append("%s: %s" % (tool, exc))
            continue
        total += failed
        lines += ["failed: %s: %s" % (tool, case) for case in cases]
    for line in lines:
        print(line)
    if errors:
        for line in errors:
            sys.stderr.write("logic: %s\n" % line)
        return 1
    print("checks = %d" % (CHECKS * len(TOOLS)))
    print("failures = %d" % total)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
