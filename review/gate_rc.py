"""Gate resistance of alolin_rfcore from its two extractions"""

import re
import sys

BUDGETS = (("g", "M1", 2.0), ("ga", "M3", 3.0), ("vcas", "M2", 5.0))
FIGURE = re.compile(r"\b(re_\w+)=(\S+?),?(?=\s|$)")


def figures(path):
    with open(path) as handle:
        text = handle.read()
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if not found:
        sys.exit(f"gate_rc: no figures in {path}")
    return found


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: gate_rc.py CAPACITANCE_ONLY RESISTANCE")
    baseline, extracted = figures(sys.argv[1]), figures(sys.argv[2])

    # Print each gate's resistance against its budget
    missed = 0
    for port, device, budget in BUDGETS:
        key = f"re_{port}"
        if key not in baseline or key not in extracted:
            sys.exit(f"gate_rc: no Re(Z) at {port}")
        resistance = extracted[key] - baseline[key]
        verdict = "within" if resistance <= budget else "over"
        missed += resistance > budget
        print(f"gate resistance {device} at {port}: {resistance:.2f} ohm ({verdict} {budget:g} ohm; "
              f"Re(Z) {extracted[key]:.3f} with rc, {baseline[key]:.3f} with c only)")
    print(f"gate resistance: {len(BUDGETS) - missed} of {len(BUDGETS)} within budget")


if __name__ == "__main__":
    main()
