"""ngspice runs"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "typical", "cap": "typical"},
    "ss_hot": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"},
    "ff_cold": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low"},
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.89, "temp": 125, "res": "low", "cap": "low"},
}

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


def kit_path(part):
    """A path inside the sky130A kit under $PDK_ROOT; an unset root or a missing path raises."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    path = Path(root) / "sky130A" / part
    if not path.exists():
        raise SimulationError(f"{path} does not exist; PDK_ROOT must hold sky130A")
    return path


def corner():
    """The corner that signoff names in the environment, else tt."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    if "SIGNOFF_VDD" in os.environ:
        return name, {"process": os.environ["SIGNOFF_PROCESS"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                      "temp": float(os.environ["SIGNOFF_TEMP"]), "res": os.environ.get("SIGNOFF_RES", "typical"),
                      "cap": os.environ.get("SIGNOFF_CAP", "typical")}
    return name, CORNERS[name]


def kit_header(name):
    """Model cards for one corner, for runs made outside signoff (sizing sweeps)."""
    c = CORNERS[name]
    res = {"typical": "nom"}.get(c["res"], c["res"])
    cap = {"typical": "nom"}.get(c["cap"], c["cap"])
    rescap = f"res_{c['res']}__cap_{c['cap']}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{c['process']}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{c['process']}.spice", f"corners/{c['process']}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    kit = kit_path("libs.tech/combined")
    lines += [f'.include "{kit / f}"' for f in files]
    lines += [f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def signoff_inputs():
    """The header and netlist that signoff hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run this bench through signoff") from None


def run(deck, folder, name, timeout=3600):
    """Run one deck in batch mode and return its standard output; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    # give runs made outside signoff the same start-up settings
    if "SPICE_USERINIT_DIR" not in env:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=env)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                        r"could not find a valid modelname|no such vector|Unable to open", line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {path}: {(bad or ['exit %d' % done.returncode])[0]}")
    return text


def values(text):
    """Every 'name = number' line of a run."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def read_columns(path):
    """A wrdata file as columns: time first, then one column for each vector."""
    import numpy as np
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 2:
        raise SimulationError(f"{path} holds no waveform")
    # wrdata repeats the time column before each vector
    return data[:, 0], [data[:, k] for k in range(1, data.shape[1], 2)]
