import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/nesbit.toml"

# name: (MOS process, passives' side, temperature, supply, words)
SKEWS = {
    "ssbcs": dict(process="ss", passives="bcs", hbt="wcs", temp=-20, vdd=1.14,
                  words="ss MOS with bcs passives, -20 C, 1.14 V"),
    "ffwcs": dict(process="ff", passives="wcs", hbt="bcs", temp=85, vdd=1.32,
                  words="ff MOS with wcs passives, 85 C, 1.32 V"),
}

# ngspice lines that make a run's results worthless (as benches/circuit.py reads them)
_ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"interrupted due to error|Timestep too small|no such command|"
                     r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                     r"^Too (few|many) parameters for subcircuit", re.M)
_FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$", re.M)


class SkewError(RuntimeError):
    pass


def config():
    with open(CONFIG, "rb") as fh:
        return tomllib.load(fh)


def header_text(name, seed=1):
    """The model header of skew `name`, as text."""
    s = SKEWS[name]
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    if not (folder / "cornerMOSlv.lib").exists():
        raise SkewError(f"no IHP SG13G2 models in {folder} (PDK_ROOT)")
    dio = s["process"] if s["process"] in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{s['process']}"), ("MOShv", f"mos_{s['process']}"),
                ("RES", f"res_{s['passives']}"), ("CAP", f"cap_{s['passives']}"),
                ("HBT", f"hbt_{s['hbt']}"), ("DIO", f"dio_{dio}")]
    options = config().get("spice", {}).get("options", "")
    lines = [f"* skew {name}: {s['words']} (benches/skews.py)"]
    lines += [f".lib {folder}/corner{lib}.lib {section}" for lib, section in sections]
    lines += [f".include {folder}/sg13g2_bondpad.lib",
              f".option seed={seed} {options}".rstrip(),
              f".temp {s['temp']}",
              f".param vdd={s['vdd']}"]
    return "\n".join(lines) + "\n"


def write_header(name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{name}.spice"
    path.write_text(header_text(name))
    return path


def bench_entry(name):
    for entry in config().get("bench", []):
        if entry.get("name") == name:
            return entry
    raise SkewError(f"there is no bench {name} in {CONFIG.relative_to(ROOT)}")


def drawn_cells():
    """The cells that have a layout key in the configuration (signoff then
    simulates their extracted netlists)."""
    cfg = config()
    lib = cfg.get("library", {})
    found = [c for c in lib.get("cells", []) if lib.get("layout")]
    for cell in cfg.get("cell", []):
        if cell.get("layout"):
            found.append(cell["name"])
        elif "layout" in cell and cell.get("name") in found:
            found.remove(cell["name"])
    return sorted(set(found))


def figures(text):
    """{name: [values]} of the lines 'name = number' in a log or a command's
    output, read as signoff reads them."""
    found = {}
    for m in _VALUE.finditer(text):
        real = re.fullmatch(rf"({_NUMBER})(,-?0\.0*e\+00)?", m.group(2))
        if m.group(3).strip() == "bytes." or not real:
            continue
        found.setdefault(m.group(1).lower(), []).append(float(real.group(1)))
    return found


def _check_log(text, where, temp):
    bad = _ERRORS.search(text)
    if bad:
        line = text[text.rfind("\n", 0, bad.start()) + 1:].split("\n")[0].strip()
        raise SkewError(f"ngspice failed in {where}: {line[:200]}")
    failed = [a or b for a, b in _FAILED_MEASURE.findall(text)]
    if failed:
        raise SkewError(f"{where}: the measure {', '.join(failed)} found nothing")
    temps = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if temps and any(abs(t - temp) > 0.01 for t in temps):
        raise SkewError(f"{where}: ngspice ran at {sorted(temps)} C, not the skew's {temp} C")
    return temps


def environment(name, header, netlist, folder):
    """The environment of a run at skew `name`: signoff's own settings where
    this runs under signoff (SPICE_USERINIT_DIR, PDK), the skew's SIGNOFF_*."""
    s = SKEWS[name]
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        raise SkewError("SPICE_USERINIT_DIR is not set: the kit's start-up file (signoff's .spiceinit) is needed")
    env.update(PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1",
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
               SIGNOFF_CORNER=name, SIGNOFF_PROCESS=s["process"], SIGNOFF_VDD=str(s["vdd"]),
               SIGNOFF_TEMP=str(s["temp"]), SIGNOFF_RES=s["passives"], SIGNOFF_CAP=s["passives"],
               SIGNOFF_HBT=s["hbt"], SIGNOFF_SEED="")
    return env


def deck_text(path, header, netlist):
    """A plain deck under the skew's header: its title line dropped, $ROOT
    filled in, after the header and the cells."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), Path(path).read_text())
    lines = text.split("\n")
    title, body = lines[0], lines[1:]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body])


def run_bench(bench, name, folder, netlist, schematic=False):
    """Run `bench` at skew `name` in `folder` with the leaf cells `netlist`
    (schematic: that netlist holds every block's schematic, as signoff sim
    --schematic writes it). Returns {figure: [values]}; raises SkewError
    when any simulation fails."""
    s = SKEWS[name]
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)          # no log of an earlier run may count
    header = write_header(name, folder)
    env = environment(name, header, netlist, folder)
    entry = bench_entry(bench)
    if "command" in entry:
        run = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", entry["command"]], cwd=ROOT, env=env,
                             capture_output=True, text=True)
        (folder / "command.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            last = (run.stderr.strip() or run.stdout.strip() or "no output").split("\n")[-1]
            raise SkewError(f"{bench} at {name} exited {run.returncode}: {last}")
        bad = _ERRORS.search(run.stdout)
        if bad:
            line = run.stdout[run.stdout.rfind("\n", 0, bad.start()) + 1:].split("\n")[0].strip()
            raise SkewError(f"{bench} at {name} printed: {line[:200]}")
        temps = set()
        for log in sorted(folder.glob("*.log")):
            if log.name != "command.log":
                temps |= _check_log(log.read_text(errors="replace"), f"{bench} at {name} ({log.name})", s["temp"])
        if not temps:
            raise SkewError(f"{bench} at {name}: no ngspice log in {folder} shows an analysis")
        found = figures(run.stdout)
    elif "deck" in entry:
        text = deck_text(ROOT / entry["deck"], header, netlist)
        # the deck's own cards and the project files it includes, not the
        # cells' netlist, which holds every cell of the bench (a deck that
        # never names a drawn cell, as gm_cell, simulates no drawn node)
        included = "\n".join(Path(p).read_text() for p in re.findall(rf"^\.include\s+({re.escape(str(ROOT))}/\S+)",
                                                                     text, re.M | re.I)
                              if Path(p).resolve() != Path(netlist).resolve())
        cards = re.sub(r"(?m)^\s*\*.*$", "", text + "\n" + included)
        drawn = [] if schematic else [c for c in drawn_cells() if re.search(rf"\b{c}\b", cards, re.I)]
        if drawn:
            raise SkewError(f"{bench} is a deck and {', '.join(drawn)} in it has a layout: the extracted nodes are "
                            "flat, and this runner does not rename a deck's probes as signoff does")
        deck = folder / f"{bench}.sp"
        deck.write_text(text)
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (folder / f"{bench}.log").write_text(log)
        if run.returncode != 0:
            raise SkewError(f"{bench} at {name}: ngspice exited {run.returncode}")
        if not _check_log(log, f"{bench} at {name}", s["temp"]):
            raise SkewError(f"{bench} at {name}: the deck ran no analysis")
        found = figures(run.stdout)
    else:
        raise SkewError(f"bench {bench} has neither a deck nor a command")
    if not found:
        raise SkewError(f"{bench} at {name} printed no line 'name = number'")
    bad = [k for k, v in found.items() if not all(math.isfinite(x) for x in v)]
    if bad:
        raise SkewError(f"{bench} at {name}: {', '.join(bad)} not finite")
    return found
