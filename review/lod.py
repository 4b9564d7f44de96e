"""Bias ratios of alolin_rfcore with the drawn diffusion context"""

import argparse
import sys
from pathlib import Path

MAIN_CURRENT = 1.6e-3
REPLICA_CURRENT = 18e-6
UNIT = "M3a"


def read_context(path):
    """Rows of the layout script's context file, keyed by device."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, fingers, first, active, width, length, sa, sd = line.split()
        devices[name] = {
            "fingers": int(fingers), "first": int(first), "active": int(active),
            "w": float(width), "l": float(length), "sa": float(sa), "sd": float(sd),
        }
    return devices


def finger_context(device):
    """SA and SB of each active finger, counted to the diffusion edges as BSIM4 does."""
    pitch = device["l"] + device["sd"]
    last = device["fingers"] - 1
    result = []
    for index in range(device["first"], device["first"] + device["active"]):
        result.append((device["sa"] + index * pitch, device["sa"] + (last - index) * pitch))
    return result


def fingers(prefix, device, drain, gate, context):
    lines = []
    for number, (sa, sb) in enumerate(finger_context(device)):
        if not context:
            sa = sb = 0.0
        lines.append(f"x{prefix}{number} {drain} {gate} 0 0 sky130_fd_pr__nfet_01v8 "
                     f"w={device['w']:g} l={device['l']:g} nf=1 sa={sa:.3f} sb={sb:.3f} sd={device['sd']:.3f}")
    return lines


def mirror(tag, diode, mirrored, feed, context):
    """A diode fed with its current and a mirrored device at the diode's gate and drain voltage."""
    gate = f"{tag}_gate"
    drain = f"{tag}_drain"
    lines = [f"* {tag}", f"i{tag} 0 {gate} {feed:.6g}"]
    lines += fingers(f"{tag}_diode", diode, gate, gate, context)
    lines += [f"e{tag} {tag}_copy 0 {gate} 0 1", f"v{tag} {tag}_copy {drain} 0"]
    lines += fingers(f"{tag}_mirror", mirrored, drain, gate, context)
    return lines


def deck(devices):
    main, bias = devices["M1"], devices["Mb1"]
    unit, replica = devices[UNIT], devices["M3r"]
    bias_feed = MAIN_CURRENT * bias["active"] / main["active"]
    lines = ["alolin_rfcore bias ratios with and without the drawn SA and SB", "", ".param vdd = 1.8", "",
             "* signoff runs only decks that hold the cell, so it sits here idle with every port at 0",
             "xcore 0 0 0 0 0 0 0 0 0 0 0 alolin_rfcore", ""]
    for context, suffix in ((False, "plain"), (True, "lod")):
        lines += mirror(f"main_{suffix}", bias, main, bias_feed, context)
        lines += mirror(f"aux_{suffix}", replica, unit, REPLICA_CURRENT, context)
        lines.append("")
    main_nominal = main["active"] / bias["active"]
    aux_nominal = unit["active"] / replica["active"]
    lines += [
        ".control",
        "op",
        f"let main_plain = i(vmain_plain) / {bias_feed:.6g}",
        f"let main_lod = i(vmain_lod) / {bias_feed:.6g}",
        f"let aux_plain = i(vaux_plain) / {REPLICA_CURRENT:.6g}",
        f"let aux_lod = i(vaux_lod) / {REPLICA_CURRENT:.6g}",
        f"let main_nominal = {main_nominal:.6g}",
        f"let aux_nominal = {aux_nominal:.6g}",
        "let main_shift_pct = (main_lod / main_plain - 1) * 100",
        "let aux_shift_pct = (aux_lod / aux_plain - 1) * 100",
        "let main_off_nominal_pct = (main_lod / main_nominal - 1) * 100",
        "let aux_off_nominal_pct = (aux_lod / aux_nominal - 1) * 100",
        "let main_gate_mv = v(main_lod_gate) * 1000",
        "let aux_gate_mv = v(aux_lod_gate) * 1000",
        "print main_nominal main_plain main_lod main_shift_pct main_off_nominal_pct main_gate_mv",
        "print aux_nominal aux_plain aux_lod aux_shift_pct aux_off_nominal_pct aux_gate_mv",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("context", help="diffusion context written by the layout script")
    parser.add_argument("deck", help="deck to write")
    args = parser.parse_args()

    # Write the deck from the drawn context
    try:
        devices = read_context(args.context)
        text = deck(devices)
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"lod: cannot read {args.context}: {error}")
    Path(args.deck).parent.mkdir(parents=True, exist_ok=True)
    Path(args.deck).write_text(text)
    for name in ("M1", "Mb1", UNIT, "M3r"):
        pairs = [f"{sa:.2f}/{sb:.2f}" for sa, sb in finger_context(devices[name])]
        if len(pairs) > 12:
            pairs = pairs[:3] + ["..."] + pairs[-3:]
        pairs = ", ".join(pairs)
        print(f"lod: {name} SA/SB per finger (um): {pairs}", file=sys.stderr)


if __name__ == "__main__":
    main()
