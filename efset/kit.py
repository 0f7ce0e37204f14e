import os
from pathlib import Path


class KitError(RuntimeError):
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
        self.root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / self.pdk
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

    def liberty(self, corner="tt_025C_1v80"):
        return self._exists(self.root / "libs.ref" / self.library / "lib" / f"{self.library}__{corner}.lib")

    @staticmethod
    def _exists(path):
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path
