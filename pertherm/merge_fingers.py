# ------------------------------------------------------------------------------------------
# merge_fingers.py   extracted netlist with parallel fingers merged
# ------------------------------------------------------------------------------------------
"""Join the parallel MOS fingers of a flat extracted netlist into one device each."""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(ValueError):
    pass


def value(text: str) -> float:
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line: str) -> dict:
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        raise NetlistError(f"not a MOS instance of the kit: {line.strip()!r}")
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"parameter without a value: {item!r} in {line.strip()!r}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in {line.strip()!r}")
    return {"name": fields[0], "drain": fields[1], "gate": fields[2], "source": fields[3],
            "bulk": fields[4], "model": fields[5], "params": params}


# ---- Merge ----
# Fingers are parallel when model, gate, bulk, length and the pair of diffusion nets agree
# (drain and source in either order). Each diffusion net keeps the sum of its own areas and
# perimeters, so the merged device carries the drawn junctions.
def merge(devices: list[dict]) -> list[dict]:
    groups: dict[tuple, dict] = {}
    for device in devices:
        params = device["params"]
        length = round(value(params["l"]), 12)
        key = (device["model"], device["gate"], device["bulk"], length,
               frozenset((device["drain"], device["source"])))
        group = groups.get(key)
        if group is None:
            group = groups[key] = {
                "name": device["name"], "drain": device["drain"], "gate": device["gate"],
                "source": device["source"], "bulk": device["bulk"], "model": device["model"],
                "l": length, "w": 0.0, "ng": 0, "area": {}, "perimeter": {},
                "extra": {k: v for k, v in params.items()
                          if k not in ("w", "l", "ng", "m", "ad", "as", "pd", "ps")},
            }
        fingers = int(value(params.get("ng", "1"))) * int(value(params.get("m", "1")))
        group["w"] += value(params["w"]) * int(value(params.get("m", "1")))
        group["ng"] += fingers
        for net, area, perimeter in ((device["drain"], "ad", "pd"), (device["source"], "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(params.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params.get(perimeter, "0"))
    return list(groups.values())


def format_mos(group: dict) -> str:
    drain, source = group["drain"], group["source"]
    if drain == source:
        ad = as_ = group["area"][drain] / 2
        pd = ps = group["perimeter"][drain] / 2
    else:
        ad, as_ = group["area"][drain], group["area"][source]
        pd, ps = group["perimeter"][drain], group["perimeter"][source]
    extra = " ".join(f"{k}={v}" for k, v in group["extra"].items())
    return (f"{group['name']} {drain} {group['gate']} {source} {group['bulk']} {group['model']} "
            f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g} "
            f"w={group['w']:.6g} l={group['l']:.6g} ng={group['ng']}" + (f" {extra}" if extra else ""))


def merge_netlist(text: str, generator: str) -> str:
    head, devices, rest = [], [], []
    subckts = 0
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            raise NetlistError("continuation lines are not read; the extracted netlist has none")
        if stripped.lower().startswith(".subckt"):
            subckts += 1
            head.append(line)
        elif re.match(r"^[Xx]\S*\s", stripped) and any(m in stripped.split()[5:6] for m in MOS_MODELS):
            devices.append(parse_mos(stripped))
        elif re.match(r"^[Xx]", stripped):
            raise NetlistError(f"an instance that is not one of the kit's MOS: {stripped!r}")
        elif subckts == 0:
            head.append(line)
        else:
            rest.append(line)
    if subckts != 1:
        raise NetlistError(f"expected one flat subcircuit, found {subckts}")
    if not devices:
        raise NetlistError("no MOS devices")
    if not any(line.strip().lower().startswith(".ends") for line in rest):
        raise NetlistError("no .ends")
    merged = merge(devices)
    note = [f"* Generated by {generator} from the extracted netlist: {len(devices)} fingers joined "
            f"into {len(merged)} devices, capacitances unchanged."]
    return "\n".join(note + head + [format_mos(group) for group in merged] + rest) + "\n"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args()
    try:
        text = merge_netlist(args.source.read_text(), "pertherm/merge_fingers.py")
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
