"""The readout bench rebuilds the row top with the mux and the buffer on supplies
of their own; these tests hold its instances equal to the row top's."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def instances(path):
    """Instance lines (continuations joined), keyed by name, nets in lower case."""
    text = re.sub(r"\n\+", " ", path.read_text())
    out = {}
    for line in text.splitlines():
        if line[:1].upper() == "X":
            parts = line.lower().split()
            out[parts[0]] = parts[1:]
    return out


def test_readout_bench_holds_the_row_top():
    top = instances(ROOT / "cells" / "ebetrace_row.spice")
    bench = instances(ROOT / "benches" / "readout.sp")
    bench.update(instances(ROOT / "benches" / "frontend.inc"))
    # the row top's port names are the bench's nets, VSSA being ground
    rename = {"vssa": "0"}
    supply = {"xmux": "vddm", "xbuf": "vddo"}
    for name in top:
        want = [rename.get(n, n) for n in top[name]]
        if name in supply:
            want[0] = supply[name]
        assert bench.get(name) == want, f"{name} differs from the row top's"


def test_readout_bench_has_every_cell():
    bench = instances(ROOT / "benches" / "readout.sp")
    assert sorted(n for n in bench if re.fullmatch(r"xc\d", n)) == [f"xc{k}" for k in range(8)]
