"""Bank from the block benches' parameters"""

import os
import re
from pathlib import Path

import numpy as np

from .search import Bank

PERIMETER_FF_PER_UM = 0.040
AREA_FF_PER_UM2 = 1.5
CAP_LINE = r"^\s*{name}\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u"

# Photodiode of the bench: 0.5 pF with 1 nA of dark current through the 400 ns INT window
PHOTODIODE_FF = 500.0
DARK_FC = 1e-9 * 400e-9 * 1e15


class ParameterError(Exception):
    pass


def need(params, key):
    if key not in params:
        raise ParameterError(f"the block benches gave no {key}")
    return params[key]


def bank_from(params):
    """The model's bank with every measured imperfection."""
    kickback = need(params, "kickback_mv")
    charge = need(params, "bit_charge_ac")
    offset = need(params, "bit_offset_mv")
    return Bank(
        unit_ff=need(params, "unit_ff"),
        plate_ff=need(params, "plate_ff"),
        cf_ff=need(params, "cf_ff"),
        sum_ff=need(params, "sum_ff"),
        vref2_v=need(params, "vref2_v"),
        vrefp_v=need(params, "vrefp_v"),
        vrefn_v=need(params, "vrefn_v"),
        offset_mv=need(params, "residual_offset_mv"),
        gain_table=[list(pair) for pair in need(params, "gain_db")],
        bit_charge_ac=(charge["constant"], charge["decision"]),
        kickback_mv=(kickback["high"], kickback["low"]),
        bit_offset_mv=(offset["high"], offset["low"]),
    )


def only(bank, term):
    """A copy of the bank that keeps one imperfection and makes the rest ideal."""
    mean_unit = np.full(6, bank.unit_ff.mean())
    mean_plate = np.full(6, bank.plate_ff.mean())
    keep = {
        "mismatch": dict(unit_ff=bank.unit_ff, plate_ff=mean_plate),
        "plates": dict(unit_ff=mean_unit, plate_ff=bank.plate_ff),
        "offset": dict(offset_mv=bank.offset_mv),
        "gain": dict(gain_table=bank.gain_table, sum_ff=bank.sum_ff),
        "bit_charge": dict(bit_charge_ac=bank.bit_charge_ac),
        "kickback": dict(kickback_mv=bank.kickback_mv),
        "bit_offset": dict(bit_offset_mv=bank.bit_offset_mv),
    }
    if term not in keep:
        raise ParameterError(f"no DNL term {term}")
    base = dict(unit_ff=mean_unit, plate_ff=mean_plate, cf_ff=bank.cf_ff,
                vref2_v=bank.vref2_v, vrefp_v=bank.vrefp_v, vrefn_v=bank.vrefn_v)
    base.update(keep[term])
    return Bank(**base)


TERMS = ("mismatch", "plates", "offset", "gain", "bit_charge", "kickback", "bit_offset")


def cap_geometry(path, name):
    """Width and length (um) of one cap_cmim instance in a SPICE file."""
    pattern = re.compile(CAP_LINE.format(name=re.escape(name)), re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(Path(path).read_text())
    if len(found) != 1:
        raise ParameterError(f"expected one {name} in {path}, found {len(found)}")
    width, length = (float(value) for value in found[0])
    return width, length


def mim_ff(width_um, length_um):
    return width_um * length_um * AREA_FF_PER_UM2 + 2 * (width_um + length_um) * PERIMETER_FF_PER_UM


def pedestal_fc(bank, root="."):
    """Charge that the pedestal steps onto SUM, scaled to the corner by the units' own value."""
    unit = mim_ff(*cap_geometry(Path(root) / "spice/capbank.spice", "xc1"))
    pedestal = mim_ff(*cap_geometry(Path(root) / "spice/channel.spice", "xcped"))
    return bank.unit_ff.mean() * pedestal / unit * (bank.vrefp_v - bank.vrefn_v)


def signoff_inputs(default_folder):
    """Run folder, header, netlist and corner settings that signoff hands a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ParameterError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = Path(os.environ.get("SIGNOFF_DIR", default_folder))
    folder.mkdir(parents=True, exist_ok=True)
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "SEED", "CAP", "RES")
    corner = {name.lower(): os.environ.get(f"SIGNOFF_{name}", "") for name in names}
    return folder, header, netlist, corner
