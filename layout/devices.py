# ==============================================================================
# devices.py
# Kit device cells from Magic's generators
# ==============================================================================

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import gdstk

MAGIC_RC = "libs.tech/magic/sky130A.magicrc"
MAGIC_MINUTES = 5


class LayoutError(RuntimeError):
    """A device or a drawing step that could not be made."""


@dataclass(frozen=True)
class Device:
    name: str        # cell name in the core's GDS
    kind: str        # generator, such as sky130_fd_pr__nfet_01v8
    parameters: str  # generator parameters, such as "w 5 l 0.15 nf 4"


def magic_script(devices):
    lines = []
    for device in devices:
        lines += [
            f"load {device.name} -silent",
            "box 0 0 0 0",
            f"magic::gencell sky130::{device.kind} {device.name}_device {device.parameters}",
            "select top cell",
            f"save {device.name}",
            f"gds write {device.name}.gds",
        ]
    return "\n".join(lines + ["quit -noprompt"]) + "\n"


def generate(devices, folder):
    """{name: flattened gdstk.Cell} for each Device, drawn by Magic in folder."""
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise LayoutError(f"a device name is given twice: {names}")
    pdk_root = os.environ.get("PDK_ROOT", "")
    rc_file = Path(pdk_root) / "sky130A" / MAGIC_RC
    if not rc_file.is_file():
        raise LayoutError(f"no Magic start-up file at {rc_file}; is PDK_ROOT set?")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        for suffix in (".gds", ".mag"):
            (folder / f"{name}{suffix}").unlink(missing_ok=True)
    (folder / "devices.tcl").write_text(magic_script(devices))
    try:
        with open(folder / "magic.log", "w") as log:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file), "devices.tcl"],
                           cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                           timeout=MAGIC_MINUTES * 60, check=True)
    except FileNotFoundError:
        raise LayoutError("magic is not on the PATH") from None
    except (subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        raise LayoutError(f"Magic failed ({error}), see {folder / 'magic.log'}") from None

    # Each generated cell is flattened into one cell of the device's own name
    cells = {}
    for name in names:
        path = folder / f"{name}.gds"
        if not path.is_file():
            raise LayoutError(f"Magic wrote no {path}, see {folder / 'magic.log'}")
        library = gdstk.read_gds(str(path))
        top = [cell for cell in library.top_level() if cell.name == name]
        if len(top) != 1:
            raise LayoutError(f"{path} has no top cell {name}")
        cells[name] = top[0].copy(name).flatten()
    return cells
