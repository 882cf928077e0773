import os
import re
import subprocess
import sys
from pathlib import Path

from model import SPICEINIT, parse_figures

ROOT = Path(__file__).resolve().parents[1]

# A device's Vth mismatch in the kit's models is AGAUSS / sqrt(l * w * mult), and mult is used
# nowhere else, so a huge mult removes that device's mismatch and leaves its draw in place.
QUIET = "1e12"


# DEVICE GROUPS
# The slow set is off in the fast range that gm_offset runs, so its devices form a group of
# their own rather than joining the fast set's.
SLOW_NETS = {"ss", "das", "dbs", "dcs", "gas", "gbs", "gcs", "tbs", "rs"}


def group(cell, model, nodes):
    drain, gate, source, _ = (node.lower() for node in nodes)
    ends = {drain, source}
    if cell == "vfc_bias":
        return "bias"
    if cell == "vfc_relax":
        return "relax"
    if cell != "vfc_gm":
        return "other"
    if gate == source and drain == source:
        return "dummy"
    if {drain, gate, source} & SLOW_NETS:
        return "slow_set"
    if model.endswith("pfet_01v8_lvt"):
        return "sources" if gate == "vbp" else "source_cascodes"
    if gate in ("vinp", "vinn"):
        return "m1ab"
    if gate == "gc" and model.endswith("nfet_01v8_lvt"):
        return "m1c"
    if gate in ("ga", "gb"):
        if ends & {"ioutp", "ioutn"}:
            return "m2"
        if "dc" in ends:
            return "m4"
        if ends & {"da", "db"}:
            return "m3"
    return "gm_other"


def devices(netlist):
    """Joined lines of the netlist, each with the group of its device or None."""
    joined = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    cell = None
    tagged = []
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower().startswith(".ends"):
            cell = None
        elif words and words[0][0] in "xX" and len(words) > 5 and re.match(r"sky130_fd_pr__[np]fet", words[5]):
            tagged.append((line, group(cell, words[5], words[1:5])))
            continue
        tagged.append((line, None))
    return tagged


def quieted(tagged, keep):
    """The netlist with every group's mismatch removed but keep's; keep None leaves all."""
    lines = []
    for line, name in tagged:
        if name is not None and keep is not None and name != keep:
            line = re.sub(r"\s+mult=\S+", "", line) + f" mult={QUIET}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# RUNS
def offset(workdir, name, netlist):
    # The kit's corner files include all.spice by a relative path, which a netlist of that
    # name in the run folder would answer, so the group netlists carry a prefix.
    (workdir / f"group_{name}.spice").write_text(netlist)
    title = (ROOT / "benches" / "gm_offset.sp").read_text().split("\n", 1)[0]
    body = (ROOT / "benches" / "gm_offset_body.inc").read_text() + ".end\n"

    # A 2 mV step in place of 0.5 mV: the null is found by linear interpolation on a
    # near-straight line, and the twelve runs of a sample take a quarter of the time.
    body, count = re.subn(r"^\.dc vd -0\.04 0\.04 0\.0005$", ".dc vd -0.04 0.04 0.002", body, flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError("benches/gm_offset_body.inc has no sweep line to coarsen")
    deck = workdir / f"offset_{name}.sp"
    deck.write_text("\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                               f".include group_{name}.spice", body]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    (workdir / f"offset_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on the run of group {name}")
    return parse_figures(result.stdout, ["offset_mv"])["offset_mv"]


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    (workdir / ".spiceinit").write_text(SPICEINIT)
    tagged = devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    groups = sorted({name for _, name in tagged if name not in (None, "dummy", "other")})
    if "m1ab" not in groups or "sources" not in groups:
        raise ValueError("the netlist holds no recognisable vfc_gm core")

    print(f"offset_all_mv = {offset(workdir, 'all', quieted(tagged, None))}")
    for name in groups:
        print(f"offset_{name}_mv = {offset(workdir, name, quieted(tagged, name))}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        sys.exit(1)
