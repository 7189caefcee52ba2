import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = (ROOT / "spice/lpf_top.spice").read_text()
CMLOOP = (ROOT / "benches/cmloop.sp").read_text()


def instances(text):
    body = re.sub(r"(?ms)^\.control\b.*?^\.endc\b", "", text)
    return [line.split() for line in body.splitlines() if re.match(r"(?i)x\w", line)]


def same_macro(top, bench):
    """cmloop repeats lpf_top's instances with the vcp nets split for the probe, so it must follow every change."""
    top_lines = [[word if word != "vss" else "0" for word in line] for line in instances(top)]
    bench_lines = [[re.sub(r"^(vcp[xy])_load$", r"\1", word) for word in line] for line in instances(bench)]
    return bool(top_lines) and sorted(top_lines) == sorted(bench_lines)


def test_cmloop_opens_the_macro_as_it_stands():
    assert same_macro(TOP, CMLOOP)


def test_a_changed_ratio_or_a_dropped_instance_is_seen():
    assert not same_macro(TOP.replace("nref=5.5", "nref=6"), CMLOOP)
    assert not same_macro(TOP, CMLOOP.replace("xwvbb vbb 0 cparasitic c=15f\n", ""))
    assert not same_macro("", CMLOOP)
