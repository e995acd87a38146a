import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The locked corners, as the sign-off configuration names them
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, vcc=2.5, temp=25, res="typ", cap="typ", hbt="typ", wire_corner=0),
    "ss_cold": dict(process="ss", vdd=1.08, vcc=2.375, temp=-40, res="wcs", cap="wcs", hbt="wcs", wire_corner=1),
    "ss_hot": dict(process="ss", vdd=1.08, vcc=2.375, temp=105, res="wcs", cap="wcs", hbt="wcs", wire_corner=1),
    "ff_cold": dict(process="ff", vdd=1.32, vcc=2.625, temp=-40, res="bcs", cap="bcs", hbt="bcs", wire_corner=-1),
}


def header(corner, cap=None):
    """Model cards, temperature and supplies; cap overrides the corner's MIM section."""
    values = CORNERS[corner]
    folder = MODELS / "models"
    sections = [("MOSlv", f"mos_{values['process']}"), ("MOShv", f"mos_{values['process']}"),
                ("RES", f"res_{values['res']}"), ("CAP", f"cap_{cap or values['cap']}"),
                ("HBT", f"hbt_{values['hbt']}"),
                ("DIO", f"dio_{values['process'] if values['process'] in ('ss', 'ff') else 'tt'}")]
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections]
    lines += [f".temp {values['temp']}",
              f".param vdd={values['vdd']} vcc={values['vcc']} wire_corner={values['wire_corner']}"]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="run"):
    """Write the deck into folder, run it in batch mode there, and return stdout. Errors raise."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck}: {bad[:3] or done.returncode}")
    return done.stdout


def bench_deck(bench, corner, netlists, table=None, core=None):
    """A bench deck made runnable here: kit models, the leaf netlists, and its includes by absolute path.

    With core, the drawn core's extraction stands in for the schematic core. It is included first,
    because ngspice keeps the first definition of a subcircuit."""
    path = ROOT / "benches" / bench
    deck = path.read_text()
    if table:
        deck = deck.replace(".include ../spice/beam_table.spice", f".include {table}")
    deck = re.sub(r"(?m)^\.include (\S+)", lambda m: f".include {(path.parent / m[1]).resolve()}", deck)
    title, body = deck.split("\n", 1)
    leaves = ("lna", "lna_bias") if core else ("crossover_switch", "capacitor_bank", "lna", "lna_bias")
    cells = f".include {core}\n" if core else ""
    cells += "".join(f".include {Path(netlists) / name}.spice\n" for name in leaves)
    return f"{title}\n{header(corner)}.include {STDCELLS}\n{cells}{body}"
