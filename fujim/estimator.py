"""FUJIM estimator: VA and VX from the window counts.

    VA = N (VR+ - VR-) / (2 (N - N1 - N2))
    VX = VR- + (N/2 - N2) (VR+ - VR-) / (N - N1 - N2)

N1 counts samples above VR+, N2 samples below VR-.  Only a waveform that crosses both edges
(N1 > 0 and N2 > 0, with samples inside the window) gives VA and VX; otherwise one equation is
left for two unknowns and no estimate is made.

A count file holds one line of five fields, names optional:  n n1 n2 vrp vrn
(e.g. "n=256 n1=51 n2=51 vrp=0.65 vrn=0.35" or "256 51 51 0.65 0.35"), ended by a newline.
'#' starts a comment.  The window must lie inside the monitor's supply (0 to 1.89 V).

    python3 -m fujim.estimator COUNTFILE      prints "va = ..." and "vx = ..."
"""
import sys

FIELDS = ("n", "n1", "n2", "vrp", "vrn")
VDD_MAX = 1.89


class CountError(ValueError):
    """The counts or window give no estimate."""


def estimate(n, n1, n2, vrp, vrn):
    """Return (VA, VX) in volts, or raise CountError."""
    for name, v in (("n", n), ("n1", n1), ("n2", n2)):
        if int(v) != v or v < 0:
            raise CountError("%s = %r is not a count" % (name, v))
    if n <= 0:
        raise CountError("n = %d: no samples" % n)
    if vrp <= vrn:
        raise CountError("VR+ = %g V is not above VR- = %g V: window edges swapped or shut" % (vrp, vrn))
    inside = n - n1 - n2
    if inside < 0:
        raise CountError("counts do not add up: n1 + n2 = %d exceeds n = %d" % (n1 + n2, n))
    if n1 == 0:
        raise CountError("PL3 = 0: no sample above VR+ (case 1), the upper edge is not crossed")
    if n2 == 0:
        raise CountError("PL1 = 0: no sample below VR- (case 3), the lower edge is not crossed")
    if inside == 0:
        raise CountError("PL2 = 0: no sample inside the window")
    width = vrp - vrn
    va = n * width / (2.0 * inside)
    vx = vrn + (0.5 * n - n2) * width / inside
    return va, vx


def parse_counts(text):
    """Read the five fields from a count file's text; raise CountError if any is missing or garbled."""
    lines = [ln.split("#", 1)[0].strip() for ln in text.splitlines()]
    lines = [ln for ln in lines if ln]
    if len(lines) != 1:
        raise CountError("a count file holds one line of five fields, found %d lines" % len(lines))

    tokens = lines[0].replace(",", " ").split()
    if len(tokens) != len(FIELDS):
        raise CountError("expected %d fields (%s), found %d" % (len(FIELDS), " ".join(FIELDS), len(tokens)))
    values = {}
    for pos, tok in enumerate(tokens):
        if "=" in tok:
            key, _, val = tok.partition("=")
            key = key.strip().lower()
            if key not in FIELDS:
                raise CountError("unknown field %r" % key)
        else:
            key, val = FIELDS[pos], tok
        if key in values:
            raise CountError("field %r given twice" % key)
        try:
            num = float(val)
        except ValueError:
            raise CountError("field %s = %r is not a number" % (key, val)) from None
        if num != num or num in (float("inf"), float("-inf")):
            raise CountError("field %s = %r is not a finite number" % (key, val))
        values[key] = num
    for key in ("n", "n1", "n2"):
        if values[key] != int(values[key]):
            raise CountError("field %s = %r is not a whole count" % (key, values[key]))
        values[key] = int(values[key])

    # A file cut inside its last number still parses, so the count line must end with its newline
    tail = text.rsplit("\n", 1)[-1]
    if tail.split("#", 1)[0].strip():
        raise CountError("the count line has no newline at its end: the file may be cut short")
    return values


def check_window(vrp, vrn):
    """Refuse window edges that the monitor's ladder can't produce (outside 0 to VDD_MAX)."""
    for name, v in (("vrp", vrp), ("vrn", vrn)):
        if not 0.0 <= v <= VDD_MAX:
            raise CountError("%s = %g V lies outside the supply (0 to %g V): not a window in volts"
                             % (name, v, VDD_MAX))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] in ("-h", "--help"):
        sys.stderr.write("usage: python3 -m fujim.estimator COUNTFILE\n")
        return 2
    try:
        with open(argv[0], encoding="ascii") as fh:
            text = fh.read()
    except OSError as exc:
        sys.stderr.write("estimator: cannot read %s: %s\n" % (argv[0], exc.strerror))
        return 1
    except UnicodeDecodeError:
        sys.stderr.write("estimator: %s: not a text count file\n" % argv[0])
        return 1
    try:
        c = parse_counts(text)
        check_window(c["vrp"], c["vrn"])
        va, vx = estimate(c["n"], c["n1"], c["n2"], c["vrp"], c["vrn"])
    except CountError as exc:
        sys.stderr.write("estimator: %s: %s\n" % (argv[0], exc))
        return 1
    sys.stdout.write("va = %.6f\nvx = %.6f\n" % (va, vx))
    return 0


if __name__ == "__main__":
    sys.exit(main())
