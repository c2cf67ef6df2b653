"""Kit facts that the sizing runs need: model libraries, device names, supply and the bench's fixed loads.

The corners and the binding rows are read from the locked limits file of the kit's sign-off configuration, so the
sizing runs and signoff see the same five corners and judge by the same limits.
"""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the specification's binding rows that the sizing judges, and the figure of each
ROWS = {"dc_gain": "gain_db", "gbw": "ugf_mhz", "phase_margin": "pm_deg", "slew_fall": "sr_fall", "cmrr": "cmrr_db",
        "saturation": "sat_margin_mv", "power": "power_mw"}


class SizingError(Exception):
    """A run or an input that the sizing cannot use; the message says which and why."""


def read_toml(path, what):
    """The table of the TOML file PATH; a missing or garbled file raises SizingError naming it as WHAT."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Kit:
    name: str
    vdd: float
    nmos: str
    pmos: str
    cap: str
    res: str
    vdsat: str
    mos_param: str
    aliases: tuple
    cap_value: str
    res_value: tuple
    spiceinit: tuple
    limits_file: str

    def _limits(self, root):
        path = Path(root, self.limits_file)
        return path, read_toml(path, f"kit {self.name}: limits file")

    def bounds(self, root=ROOT):
        """{figure: (sense, limit)} of the rows in ROWS."""
        path, table = self._limits(root)
        specs = {entry.get("name"): entry for entry in table.get("spec", [])}
        found = {}
        for row, figure in ROWS.items():
            entry = specs.get(row, {})
            limits = [(sense, entry[sense]) for sense in ("min", "max") if sense in entry]
            if len(limits) != 1:
                raise SizingError(f"{path}: row {row} needs exactly one of min and max")
            found[figure] = (limits[0][0], float(limits[0][1]))
        return found

    def corners(self, root=ROOT):
        path, table = self._limits(root)
        corners = []
        for entry in table.get("corner", []):
            try:
                corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      entry.get("res", "typ"), entry.get("cap", "typ")))
            except KeyError as missing:
                raise SizingError(f"{path}: a corner has no {missing}") from None
        if not corners or corners[0].name != "tt":
            raise SizingError(f"{path}: the corners must start with tt")
        return corners

    def models(self, corner, mismatch=False):
        """The model lines of one corner, passives included."""
        root = pdk_root()
        if self.name == "sky130":
            return _sky130_models(root, corner, mismatch)
        folder = Path(root, "ihp-sg13g2/libs.tech/ngspice/models")
        end = "_mismatch" if mismatch else ""
        sections = {"MOSlv": f"mos_{corner.process}{end}", "RES": f"res_{corner.res}{end}",
                    "CAP": f"cap_{corner.cap}{end}"}
        for file in sections:
            if not Path(folder, f"corner{file}.lib").is_file():
                raise SizingError(f"kit {self.name}: model library {folder}/corner{file}.lib does not exist")
        return [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]

    def param(self, path, model, name):
        """The ngspice vector of one operating-point parameter of the kit transistor at instance PATH (xl.xm1)."""
        return self.mos_param.format(path=path, model=model, param=dict(self.aliases).get(name, name))


KITS = {
    "sky130": Kit(
        name="sky130", vdd=1.8,
        nmos="sky130_fd_pr__nfet_01v8", pmos="sky130_fd_pr__pfet_01v8",
        cap="sky130_fd_pr__cap_mim_m3_1", res="sky130_fd_pr__res_high_po",
        vdsat="vdsat", mos_param="@m.{path}.m{model}[{param}]", aliases=(("gmb", "gmbs"),),
        cap_value="@c.{path}.c1[capacitance]", res_value=("@r.{path}.rbody[resistance]", "@r.{path}.rhead[resistance]"),
        spiceinit=("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"),
        limits_file="signoff/opamp_sky130.limits.toml"),
    "sg13g2": Kit(
        name="sg13g2", vdd=1.2,
        nmos="sg13_lv_nmos", pmos="sg13_lv_pmos",
        cap="cap_cmim", res="rppd",
        vdsat="vdss", mos_param="@n.{path}.n{model}[{param}]", aliases=(("id", "ids"),),
        cap_value="@c.{path}.c1[capacitance]", res_value=("@n.{path}.nr1[r_ac]",),
        spiceinit=("set num_threads=1", "set ng_nomodcheck",
                   "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'",
                   "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'",
                   "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'"),
        limits_file="signoff/opamp_sg13g2.limits.toml"),
}


def kit(name):
    if name not in KITS:
        raise SizingError(f"unknown kit '{name}': the sizing knows {', '.join(sorted(KITS))}")
    return KITS[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root or not Path(root).is_dir():
        raise SizingError("PDK_ROOT is not set to the folder of the kits")
    return root


def _sky130_models(root, corner, mismatch):
    # The kit pairs its res and cap corners with typical transistors only, so the section of the transistor corner
    # is written out here with its passive files swapped.
    library = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise SizingError(f"kit sky130: model library {library} does not exist")
    section = corner.process + ("_mm" if mismatch else "")
    found = re.search(rf"^\.lib {section}[ \t]*\n(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise SizingError(f"kit sky130: {library} has no section {section}")
    lines = []
    for line in found[1].splitlines():
        if line.startswith(".include "):
            name = line.split()[1].strip("\"'")
            if corner.res != "typ":
                name = name.replace("res_nom", f"res_{corner.res}")
            if corner.cap != "typ":
                name = name.replace("cap_nom", f"cap_{corner.cap}")
            if (corner.res, corner.cap) != ("typ", "typ"):
                name = name.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
            lines.append(f".include {library.parent / name}")
        elif line.startswith(".param"):
            lines.append(line)
    return lines
