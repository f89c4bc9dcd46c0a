"""Design file of the cell"""

import tomllib
from pathlib import Path

from rioloop.blocks.pwl_cell import DESIGN, MIRRORS

MOS = ("ix_diode", "ix_copy_a", "ix_copy_b", "ix_cascode_b", "ix_keeper",
       "ir_diode", "ir_diode_cascode", "ir_copy", "ir_copy_cascode",
       "il_diode", "il_diode_cascode", "il_copy", "il_copy_cascode",
       "ih_diode", "ih_diode_cascode", "ih_tail", "ib_diode", "ib_bias_n", "ib_bias_p",
       "rect_a_diode", "rect_a_copy",
       "rect_b_diode", "rect_b_diode_cascode", "rect_b_copy", "rect_b_copy_cascode",
       "turn_diode", "turn_copy", "out_cascode", "out_gate_source", "out_gate_upper", "out_gate_lower",
       "holder_bias_diode", "holder_bias_copy", "holder_reference_copy",
       "holder_follower", "holder_replica", "holder_shunt", "cascode_bias_p",
       "ib_shift", "shift_bias", "shift_a_source", "shift_a_sink", "shift_b_source", "shift_b_sink", "bleed")

PMOS = {"ix_diode", "ix_copy_a", "ix_copy_b", "ix_cascode_b", "rect_a_diode", "rect_a_copy", "turn_diode", "turn_copy",
        "holder_bias_diode", "holder_bias_copy", "holder_reference_copy", "cascode_bias_p",
        "shift_bias", "shift_a_source", "shift_b_source", "bleed", "out_gate_source"}

# Devices drawn twice from one entry, as name_1 and name_2
PAIRED = ("out_cascode", "bleed")

# Each level shift is this many rppd segments of resistor.shift in series
SHIFT_SEGMENTS = 2


def kind(name):
    return "pmos" if name in PMOS else "nmos"


# Devices that only the cascoded breakpoint mirrors have
MATCHING_CASCODES = ("ir_diode_cascode", "ir_copy_cascode", "il_diode_cascode", "il_copy_cascode")
MATCHINGS = ("cascode", "plain")

# Gates of the output cascodes, and the devices that only the stack of VCG has
CASCODE_GATES = ("VDD", "VREF", "VCG")
OUTPUT_GATE_STACK = ("out_gate_source", "out_gate_upper", "out_gate_lower")

# The diode of each input mirror is K times its copy.
RATIOS = (("ix_diode", "ix_copy_a"), ("ix_diode", "ix_copy_b"),
          ("ir_diode", "ir_copy"), ("ir_diode_cascode", "ir_copy_cascode"),
          ("il_diode", "il_copy"), ("il_diode_cascode", "il_copy_cascode"))

# The mirrors that set the breakpoints or copy the input are drawn on a common centroid, where each drain strip
# serves two fingers.
CENTROID_MIRRORS = tuple(name for devices in MIRRORS.values() for name in devices)

# The HV devices take no shorter channel, and the PCells draw no narrower finger.
MIN_LENGTH_UM = 0.45
MIN_FINGER_UM = 0.3


class DesignError(ValueError):
    pass


def width(device):
    return device["fingers"] * device["finger_w"]


def load(path=DESIGN):
    path = Path(path)
    try:
        design = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"design file {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path} is not valid TOML: {error}") from None
    check(design, path)
    return design


def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise DesignError(f"{where} must be a positive number, not {value!r}")


def check(design, path="design"):
    cell = design.get("cell")
    if not isinstance(cell, dict) or set(cell) != {"name", "ratio", "units", "matching", "output_cascode_gate"}:
        raise DesignError(f"{path}: [cell] takes exactly name, ratio, units, matching and output_cascode_gate")
    if cell["matching"] not in MATCHINGS or cell["output_cascode_gate"] not in CASCODE_GATES:
        raise DesignError(f"{path}: cell.matching is one of {MATCHINGS} and cell.output_cascode_gate one of {CASCODE_GATES}")
    for key in ("ratio", "units"):
        if not isinstance(cell[key], int) or isinstance(cell[key], bool) or cell[key] < 1:
            raise DesignError(f"{path}: cell.{key} must be a whole number of at least 1, not {cell[key]!r}")

    # every MOS device of the topology, and nothing else
    devices = design.get("device", {})
    wanted = [name for name in MOS if (cell["matching"] == "cascode" or name not in MATCHING_CASCODES)
              and (cell["output_cascode_gate"] == "VCG" or name not in OUTPUT_GATE_STACK)]
    missing = [name for name in wanted if name not in devices]
    unknown = [name for name in devices if name not in wanted]
    if missing or unknown:
        raise DesignError(f"{path}: devices missing {missing}, unknown {unknown}")
    for name, device in devices.items():
        if set(device) != {"fingers", "finger_w", "l"}:
            raise DesignError(f"{path}: device.{name} takes exactly fingers, finger_w and l")
        for key, value in device.items():
            _positive(value, f"{path}: device.{name}.{key}")
        if not isinstance(device["fingers"], int):
            raise DesignError(f"{path}: device.{name}.fingers must be a whole number")
        if device["l"] < MIN_LENGTH_UM or device["finger_w"] < MIN_FINGER_UM:
            raise DesignError(f"{path}: device.{name} is below {MIN_LENGTH_UM} um length or {MIN_FINGER_UM} um finger")
        if name in CENTROID_MIRRORS and device["fingers"] % 2:
            raise DesignError(f"{path}: device.{name} has {device['fingers']} fingers, and a common-centroid mirror "
                              "takes an even count")

    # mirror ratios
    for diode, copy in RATIOS:
        if diode not in devices:
            continue
        one, other = devices[diode], devices[copy]
        if one["finger_w"] != other["finger_w"] or one["l"] != other["l"] or one["fingers"] != cell["ratio"] * other["fingers"]:
            raise DesignError(f"{path}: {diode} must be {cell['ratio']} times {copy} in fingers, with the same finger and length")

    # passives
    for table, name in (("resistor", "holder_reference"), ("resistor", "shift"), ("capacitor", "holder_compensation")):
        part = design.get(table, {}).get(name)
        if not isinstance(part, dict) or set(part) != {"w", "l"}:
            raise DesignError(f"{path}: {table}.{name} needs exactly w and l")
        for key, value in part.items():
            _positive(value, f"{path}: {table}.{name}.{key}")
    return design
