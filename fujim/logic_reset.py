"""logic_reset, a command bench: benches/logic_reset_tb.sv in Icarus, output bits left unknown."""
import os
import re
import shutil
import sys

from fujim.logicbench import LogicBenchError, execute, last_lines
from fujim.model import ROOT

TOP = "logic_reset_tb"
SOURCES = ("rtl/fujim_seq.sv", "benches/logic_reset_tb.sv")
# output bits of fujim_seq (sel drv_en fast busy done go err, n1[8:0], n2[8:0]) and the instants
# at which the test looks at them
BITS = 25
CHECKPOINTS = 14
SECONDS = 120


def parse(text, checkpoints=CHECKPOINTS, bits=BITS):
    """(unknown outputs, [their names]) from the test's output; raises where a line is missing,
    repeated or garbled, or the names and the count disagree."""
    values = {}
    for name in ("checkpoints", "unknown_outputs"):
        found = re.findall(r"(?m)^%s = (.*)$" % name, text)
        if len(found) != 1:
            raise LogicBenchError("%s line %s" % (name, "missing" if not found else "repeated"))
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise LogicBenchError("%s is not a count: %r" % (name, found[0]))
        values[name] = int(found[0])
    if values["checkpoints"] != checkpoints:
        raise LogicBenchError("the test looked %d times, not %d" % (values["checkpoints"], checkpoints))
    names = re.findall(r"(?m)^unknown: (\S+)$", text)
    if values["unknown_outputs"] != len(names) or len(names) > bits:
        raise LogicBenchError("unknown_outputs = %d, with %d bits named" % (values["unknown_outputs"], len(names)))
    return values["unknown_outputs"], names


def run(workdir, root=ROOT):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicBenchError("Icarus Verilog (iverilog, vvp) is not installed")
    os.makedirs(workdir, exist_ok=True)
    out = os.path.join(workdir, TOP + ".vvp")
    if os.path.exists(out):
        os.remove(out)
    code, text = execute(["iverilog", "-g2012", "-s", TOP, "-o", out] + [os.path.join(root, s) for s in SOURCES],
                         workdir, SECONDS, "iverilog")
    if code != 0 or not os.path.isfile(out):
        raise LogicBenchError("iverilog: %s" % (last_lines(text) or "exit %d" % code))
    code, text = execute(["vvp", "-n", out], workdir, SECONDS, "the reset test")
    with open(os.path.join(workdir, "logic_reset.log"), "w") as fh:
        fh.write(text)
    if code != 0 or re.search(r"(?m)^(ERROR|FATAL|Error)", text):
        raise LogicBenchError("the reset test failed (exit %d): %s" % (code, last_lines(text)))
    return parse(text)


def main(argv=None):
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_reset")
    try:
        unknown, names = run(workdir)
    except (LogicBenchError, OSError) as exc:
        sys.stderr.write("logic_reset: %s\n" % exc)
        return 1
    for name in names:
        print("unknown after reset: %s" % name)
    print("unknown_outputs = %d" % unknown)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
