"""Mismatch statistics of the kit"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


class KitError(Exception):
    pass


def read_param(text, name, source):
    match = re.search(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise KitError(f"{source} defines no {name}")
    return float(match.group(1))


def read_gauss(text, name, source):
    """Relative sigma of a parameter drawn as gauss(nominal, sigma, ...) or agauss(1, sigma, ...)."""
    match = re.search(rf"{re.escape(name)}\s*=\s*'a?gauss\(\s*[\w.]+\s*,\s*([-+0-9.eE]+)\s*,", text, re.IGNORECASE)
    if not match:
        raise KitError(f"{source} draws no {name}")
    return float(match.group(1))


@dataclass
class Statistics:
    """Per-device mismatch of sg13_hv MOS, npn13G2 and rppd, and the global npn13G2 saturation-current spread."""
    nmos_vt: float
    nmos_beta: float
    pmos_vt: float
    pmos_beta: float
    width_sigma: float
    length_sigma: float
    npn_area_sigma: float
    npn_is_global_sigma: float
    rppd_sigma: float = 0.0
    rppd_size: tuple = (0.0, 0.0)
    hbt_library: str = "hbt_typ"

    def mos_area_um2(self, group):
        return group.multiplier * group.width * group.length * 1e12

    def mos_vt_sigma(self, group):
        coefficient = self.nmos_vt if group.model.endswith("nmos") else self.pmos_vt
        return coefficient / math.sqrt(self.mos_area_um2(group))

    def mos_beta_sigma(self, group):
        """Current factor together with width and length, which the kit draws per device too."""
        coefficient = self.nmos_beta if group.model.endswith("nmos") else self.pmos_beta
        factor = coefficient / math.sqrt(self.mos_area_um2(group))
        return math.sqrt(factor ** 2 + (self.width_sigma / group.width) ** 2 + (self.length_sigma / group.length) ** 2)

    def resistor_sigma(self, group):
        if (group.width, group.length) != self.rppd_size:
            return self.rppd_sigma * math.sqrt(self.rppd_size[0] * self.rppd_size[1] / (group.width * group.length))
        return self.rppd_sigma


def read_statistics(models=MODELS):
    mos_path = models / "sg13g2_moshv_mismatch.lib"
    hbt_path = models / "sg13g2_hbt_mod_mismatch.lib"
    stat_path = models / "sg13g2_hbt_stat.lib"
    for path in (mos_path, hbt_path, stat_path):
        if not path.is_file():
            raise KitError(f"no kit file at {path}")
    mos = mos_path.read_text(errors="replace")
    hbt = hbt_path.read_text(errors="replace")
    stat = stat_path.read_text(errors="replace")
    return Statistics(
        nmos_vt=read_param(mos, "sg13g2_hv_nmos_delvto_mm", mos_path),
        nmos_beta=read_param(mos, "sg13g2_hv_nmos_factuo_mm", mos_path),
        pmos_vt=read_param(mos, "sg13g2_hv_pmos_delvto_mm", mos_path),
        pmos_beta=read_param(mos, "sg13g2_hv_pmos_factuo_mm", mos_path),
        width_sigma=max(read_param(mos, f"sg13g2_hv_{kind}_dw_mm", mos_path) for kind in ("nmos", "pmos")),
        length_sigma=max(read_param(mos, f"sg13g2_hv_{kind}_dl_mm", mos_path) for kind in ("nmos", "pmos")),
        npn_area_sigma=read_gauss(hbt, "qarea", hbt_path),
        npn_is_global_sigma=read_gauss(stat, "mc_vbic_is", stat_path),
    )


def capacitor_density(library_path, section):
    """Area and perimeter capacitance of cap_cmim (F/um2, F/um) in one section of the corner file."""
    text = Path(library_path).read_text(errors="replace")
    match = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise KitError(f"{library_path} has no section {section}")
    area = re.search(r"\.param\s+cap_carea\s*=\s*([-+0-9.eE*]+)", match.group(1))
    if not area:
        raise KitError(f"{section} sets no cap_carea")
    density = 1.0
    for factor in area.group(1).split("*"):
        density *= float(factor)
    model = (Path(library_path).parent / "capacitors_mod.lib").read_text(errors="replace")
    sidewall = re.search(r"model\s+cmim_core\s+C\s*\(.*?CJSW=([-+0-9.eE]+)", model, re.IGNORECASE)
    if not sidewall:
        raise KitError("capacitors_mod.lib gives cmim_core no CJSW")
    return density, float(sidewall.group(1))


def cmim_capacitance(width, length, density):
    """cap_cmim from its drawn width and length in metres."""
    area, sidewall = density
    width_um, length_um = width * 1e6, length * 1e6
    return area * width_um * length_um + sidewall * 2 * (width_um + length_um)
