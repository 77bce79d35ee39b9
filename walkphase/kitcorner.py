import os
import tomllib
from pathlib import Path

from walkphase.bench import Corner

ROOT = Path(__file__).resolve().parent.parent
# the kit's models need the hspice compatibility mode, which signoff sets the same way
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def drawn_cells():
    """Cells whose layout key in walkphase.toml makes every bench simulate their extraction."""
    with open(ROOT / "signoff" / "walkphase.toml", "rb") as handle:
        return [cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")]


def locked_corners():
    with open(ROOT / "signoff" / "walkphase.limits.toml", "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


class KitCorner(Corner):
    """A corner for runs outside signoff, from the kit's combined models and the built leaves."""

    def __init__(self, folder, name, process, vdd, temp, res="nom", cap="nom"):
        self.root = ROOT
        self.name = name
        self.vdd = vdd
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        # ngspice reads .spiceinit from here too, so runs in subfolders see it
        os.environ["SPICE_USERINIT_DIR"] = str(self.folder)
        kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
        parts = [
            f"continuous/parameters_fet_{process}.spice",
            f"continuous/parameters_res_{res}.spice",
            f"continuous/parameters_cap_{cap}.spice",
            *[f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")],
            f"corners/{process}.spice",
            f"corners/{process}/specialized_cells.spice",
            f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
            f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice",
        ]
        for part in parts:
            if not (kit / part).exists():
                raise SystemExit(f"kit file missing: {kit / part}")
        header = [f"* {name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
                  ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
                  *[f".include {kit / part}" for part in parts],
                  f".temp {temp}", f".param vdd={vdd}"]
        self.header = str(self.folder / "header.spice")
        Path(self.header).write_text("\n".join(header) + "\n")

        leaves = sorted((ROOT / "build" / "xschem").glob("*.spice"))
        if len(leaves) != 6:
            raise SystemExit(f"{len(leaves)} built leaves in build/xschem, six expected: run make")

        # the decoder's schematic is kit cell calls, so it runs as signoff's own extraction
        decoder = ROOT / "build" / "extracted" / "decoder.spice"
        if not decoder.exists():
            raise SystemExit(f"{decoder} missing: run make extracted")
        leaves.append(decoder)

        # drawn cells run as their merged extraction, as inside signoff
        for cell in drawn_cells():
            if cell == "decoder":
                continue
            extracted = ROOT / "build" / "merged" / f"{cell}.spice"
            if not extracted.exists():
                raise SystemExit(f"{extracted} missing: run make merged")
            leaves = [extracted if leaf.stem == cell else leaf for leaf in leaves]
        self.netlist = str(self.folder / "cells.spice")
        Path(self.netlist).write_text("".join(leaf.read_text() for leaf in leaves))

    @classmethod
    def locked(cls, folder, name):
        corner = locked_corners()[name]
        return cls(folder, name, corner["process"], corner["vdd"], corner["temp"],
                   corner.get("res", "nom"), corner.get("cap", "nom"))
