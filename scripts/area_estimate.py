import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = {"vfc_bias": 1, "vfc_gm": 1, "vfc_relax": 1, "vfc_comp": 2, "vfc_latch": 1}
DEVICE = re.compile(r"^X\S+\s.*\bsky130_fd_pr__(\w+)\s(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b(W|L|mult)\s*=\s*([0-9.]+)", re.IGNORECASE)


def device_areas(netlist):
    """Gate area of the transistors and resistor bodies, and plate area of the capacitors, um2."""
    gates = plates = 0.0
    lines = netlist.read_text().replace("\n+", " ").splitlines()
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            continue
        kind = match.group(1)
        sizes = {key.upper(): float(value) for key, value in SIZE.findall(match.group(2))}
        # poly resistors take their width from their name (res_high_po_0p35)
        if kind.startswith("res_") and "W" not in sizes:
            sizes["W"] = float(kind.rsplit("_", 1)[1].replace("p", "."))
        if "W" not in sizes or "L" not in sizes:
            raise ValueError(f"{netlist.name}: no W or L in: {line[:60]}")
        area = sizes["W"] * sizes["L"] * sizes.get("MULT", 1.0)
        if kind.startswith("cap_mim"):
            plates += area
        else:
            gates += area
    return gates, plates


def main():
    drawn_area = float(sys.argv[1])
    areas = {name: device_areas(ROOT / "build" / "xschem" / f"{name}.spice") for name in BLOCKS}

    # the drawn core sets the ratio of drawn area to gate area
    core_gates, core_plates = areas["vfc_gm"]
    ratio = (drawn_area - core_plates) / core_gates

    print(f"vfc_gm: gate {core_gates:.0f} um2, plates {core_plates:.0f} um2, drawn {drawn_area:.0f} um2, "
          f"ratio {ratio:.2f}")
    total = drawn_area
    for name, copies in BLOCKS.items():
        if name == "vfc_gm":
            continue
        gates, plates = areas[name]
        estimate = copies * (ratio * gates + plates)
        total += estimate
        print(f"{name} x{copies}: gate {copies * gates:.0f} um2, plates {copies * plates:.0f} um2, "
              f"estimate {estimate:.0f} um2")
    print(f"converter estimate {total:.0f} um2")


if __name__ == "__main__":
    main()
