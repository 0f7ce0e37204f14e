import os
from pathlib import Path
from .errors import EfsetError


class KitError(EfsetError, RuntimeError):
    pass


LIBRARIES = {
    "sky130_fd_sc_hd": "sky130A",
}


class Kit:
    def __init__(self, library="sky130_fd_sc_hd", pdk_root=None):
        if library not in LIBRARIES:
            raise KitError(f"unknown cell library {library!r}; known: {', '.join(LIBRARIES)}")
        self.library = library
        self.pdk = LIBRARIES[library]
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set: point it at the folder that holds sky130A, as Magic's set-up needs it too")
        self.root = Path(root) / self.pdk
        if not self.root.is_dir():
            raise KitError(f"process kit {self.pdk} not found under {self.root.parent}")

    def cell(self, short):
        return f"{self.library}__{short}"

    @property
    def spice(self):
        return self._exists(self.root / "libs.ref" / self.library / "spice" / f"{self.library}.spice")

    def mag(self, short):
        return self._exists(self.root / "libs.ref" / self.library / "mag" / f"{self.cell(short)}.mag")

    @property
    def magicrc(self):
        return self._exists(self.root / "libs.tech" / "magic" / f"{self.pdk}.magicrc")

    @property
    def netgen_setup(self):
        return self._exists(self.root / "libs.tech" / "netgen" / f"{self.pdk}_setup.tcl")

    @property
    def models(self):
        # the combined models load several times faster than libs.tech/ngspice
        return self._exists(self.root / "libs.tech" / "combined" / "sky130.lib.spice")

    def fet_models(self, corner="tt"):
        """The parts of a corner's combined section that the cells' transistors need. The BJT, diode, resistor,
        capacitor and legacy models are slow to load and serve no device here; leaving them out changes no value."""
        combined = self.root / "libs.tech" / "combined"
        primitives = self.root / "libs.ref" / "sky130_fd_pr" / "spice"
        files = [combined / "continuous" / f"parameters_fet_{corner}.spice", combined / "continuous" / "parameters_res_nom.spice",
                 combined / "continuous" / "parameters_cap_nom.spice", combined / "continuous" / "models_global.spice",
                 combined / "continuous" / "models_fet.spice",
                 primitives / f"sky130_fd_pr__special_nfet_01v8__{corner}.pm3.spice",
                 primitives / "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice"]
        switches = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
                    ".param mismatch_factor=1"]
        return switches + [f".include {self._exists(path)}" for path in files]

    def liberty(self, corner="tt_025C_1v80"):
        return self._exists(self.root / "libs.ref" / self.library / "lib" / f"{self.library}__{corner}.lib")

    @staticmethod
    def _exists(path):
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path
