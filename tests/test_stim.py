"""The top bench's generated stimulus: the deck holds what its generator writes, and the
limit pins' bits decode to the limits of each phase."""
import importlib.util
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_gen():
    spec = importlib.util.spec_from_file_location("gen_top_stim", os.path.join(ROOT, "benches", "gen_top_stim.py"))
    g = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(g)
    return g


def test_deck_block_is_the_generators():
    g = load_gen()
    g.check_settle(__import__("pathlib").Path(ROOT))
    deck = open(os.path.join(ROOT, "benches", "top.sp")).read()
    m = re.search(r"\* >>> stimulus\n(.*?)\n\* <<< stimulus\n", deck, re.S)
    assert m and m.group(1) == g.stimulus()


def level_at(pwl_line, t_us):
    """Value (0/1) of a generated bit source at t_us."""
    pts = re.search(r"pwl\((.*)\)", pwl_line).group(1).split()
    val = 0
    for tt, v in zip(pts[0::2], pts[1::2]):
        tt = 0.0 if tt == "0" else float(tt.rstrip("u"))
        if tt <= t_us:
            val = 1 if v == "{vdd}" else 0
    return val


def test_limit_bits_decode_to_each_phase():
    g = load_gen()
    lines = {ln.split()[0][1:]: ln for ln in g.stimulus().splitlines() if ln.startswith("Vn")}
    for t0, lim in g.phases():
        for name, want in lim.items():
            got = sum(level_at(lines["%s_%d" % (name, b)], t0 + 0.1) << b for b in range(9))
            assert got == want, (name, t0, got, want)


def test_timeline_order():
    g = load_gen()
    assert g.T_RST < g.T_START1 < g.T_SETTLE_END < g.T_DONE1 < g.T_START2 < g.T_DONE2 < g.T_NARROW < g.T_STOP
