import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{ROOT}' )
"""

BLOCK_FIGURES = ["id_0", "id_m200", "id_p200", "isum_0", "ichg_0", "ichg_m200", "ichg_p200", "c_vc1"]
RESISTOR_FIGURES = ["vrd"]
COMPARATOR_FIGURES = ["vth", "td"]
LEVELS = ["f_m200", "f_0", "f_p200"]
CONVERTER_FIGURES = {"f_m200": "fm200", "f_0": "f0_mhz", "f_p200": "fp200"}  # MHz
SWING = 0.4  # -200 mV to +200 mV


def parse_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError("missing or unreadable figures: " + " ".join(missing))
    return {name: figures[name] for name in names}


# PARAMETERS
def transconductor(blocks):
    gm = (blocks["id_p200"] - blocks["id_m200"]) / SWING
    if gm <= 0.0:
        raise ValueError(f"transconductance {gm:g} A/V is not positive")
    if blocks["isum_0"] <= 0.0:
        raise ValueError(f"IP + IN {blocks['isum_0']:g} A is not positive")
    return {"GM": gm, "VOS": -blocks["id_0"] / gm, "IS2": blocks["isum_0"]}


def charge_path(blocks):
    gain = (blocks["ichg_p200"] - blocks["ichg_m200"]) / (blocks["id_p200"] - blocks["id_m200"])
    if gain <= 0.0:
        raise ValueError(f"charge path gain {gain:g} is not positive")
    if blocks["c_vc1"] <= 0.0:
        raise ValueError(f"capacitance {blocks['c_vc1']:g} F is not positive")
    # I0 is the charge current at IP - IN = 0
    return {"I0": blocks["ichg_0"] - gain * blocks["id_0"], "GAIN": gain, "C": blocks["c_vc1"]}


def delay_resistor(blocks, figures):
    if blocks["ichg_0"] <= 0.0:
        raise ValueError(f"charge current {blocks['ichg_0']:g} A is not positive")
    resistance = figures["vrd"] / blocks["ichg_0"]
    if resistance <= 0.0:
        raise ValueError(f"delay resistor {resistance:g} Ohm is not positive")
    return {"RD": resistance}


def comparator(figures):
    if not 0.0 < figures["td"] < 100e-9:
        raise ValueError(f"delay {figures['td']:g} s is out of range")
    return {"VTH": figures["vth"], "TD": figures["td"]}


def worst_error_pct(model, transistors):
    if sorted(model) != sorted(transistors):
        raise ValueError("model and transistor levels differ")
    worst = 0.0
    for level, frequency in transistors.items():
        if frequency <= 0.0 or model[level] <= 0.0:
            raise ValueError(f"no oscillation at {level}")
        worst = max(worst, 100.0 * abs(model[level] - frequency) / frequency)
    return worst


# RUNS
def write_deck(source, workdir, lines):
    title, body = source.read_text().split("\n", 1)
    deck = workdir / source.name
    deck.write_text("\n".join([title, *lines, body]))
    return deck


def start_ngspice(deck, workdir):
    log = open(workdir / (deck.stem + ".log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, stdout=log,
                            stderr=subprocess.STDOUT, text=True)


def finish(process, deck, workdir, names):
    if process.wait() != 0:
        raise RuntimeError(f"ngspice failed on {deck.name}")
    return parse_figures((workdir / (deck.stem + ".log")).read_text(), names)


def run_model(parameters, workdir):
    image = workdir / "vfc_model_tb.vvp"
    overrides = [f"-Pvfc_model_tb.{name}={value:.9e}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(image),
                    str(DECKS / "vfc_model_tb.sv"), str(ROOT / "model" / "vfc_model.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    (workdir / "model.log").write_text(result.stdout + result.stderr)
    names = ["model_" + level for level in LEVELS] + ["model_f_m600", "model_f_p600"]
    return parse_figures(result.stdout, names)


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    includes = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    (workdir / ".spiceinit").write_text(SPICEINIT)

    # the transistors at the model's inputs: the converter bench, which also runs +-100 mV
    converter = write_deck(ROOT / "benches" / "vfc.sp", workdir, includes)
    converter_run = start_ngspice(converter, workdir)

    try:
        blocks = write_deck(DECKS / "blocks.sp", workdir, includes)
        block_figures = finish(start_ngspice(blocks, workdir), blocks, workdir, BLOCK_FIGURES)
        parameters = {**transconductor(block_figures), **charge_path(block_figures)}

        resistor = write_deck(DECKS / "rd.sp", workdir, includes)
        resistor_figures = finish(start_ngspice(resistor, workdir), resistor, workdir,
                                  RESISTOR_FIGURES)
        parameters.update(delay_resistor(block_figures, resistor_figures))

        # the fast ramp at VC1 takes the zero-input slope
        slope = block_figures["ichg_0"] / block_figures["c_vc1"]
        comp = write_deck(DECKS / "comp.sp", workdir, includes + [f".param slope={slope:.6e}"])
        comp_figures = finish(start_ngspice(comp, workdir), comp, workdir, COMPARATOR_FIGURES)
        parameters.update(comparator(comp_figures))
    except BaseException:
        converter_run.kill()
        raise

    printed = finish(converter_run, converter, workdir, list(CONVERTER_FIGURES.values()))
    transistors = {level: printed[name] * 1e6 for level, name in CONVERTER_FIGURES.items()}
    model = run_model(parameters, workdir)

    print(f"gm_ua_per_v = {parameters['GM'] * 1e6:.4f}")
    print(f"vos_mv = {parameters['VOS'] * 1e3:.4f}")
    print(f"is2_ua = {parameters['IS2'] * 1e6:.4f}")
    print(f"i0_ua = {parameters['I0'] * 1e6:.4f}")
    print(f"charge_gain = {parameters['GAIN']:.5f}")
    print(f"c_pf = {parameters['C'] * 1e12:.5f}")
    print(f"vth_v = {parameters['VTH']:.5f}")
    print(f"td_ns = {parameters['TD'] * 1e9:.4f}")
    print(f"rd_ohm = {parameters['RD']:.1f}")
    for level in LEVELS:
        print(f"{level}_mhz = {transistors[level] / 1e6:.5f}")
        print(f"model_{level}_mhz = {model['model_' + level] / 1e6:.5f}")
    print(f"model_f_m600_mhz = {model['model_f_m600'] / 1e6:.5f}")
    print(f"model_f_p600_mhz = {model['model_f_p600'] / 1e6:.5f}")
    model_levels = {level: model["model_" + level] for level in LEVELS}
    print(f"error_pct = {worst_error_pct(model_levels, transistors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.CalledProcessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
