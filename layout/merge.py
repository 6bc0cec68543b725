import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SIZES = ("w", "ad", "as", "pd", "ps")


def parse_params(words):
    params = {}
    for word in words:
        if "=" not in word:
            raise ValueError(f"not a parameter: {word}")
        name, value = word.split("=", 1)
        params[name.lower()] = value
    return params


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError("a continuation line starts the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


# Magic writes every finger as a device of its own, and ngspice evaluates each at every iteration.
# Parallel fingers become one device of the schematic's w and ng again, with Magic's junctions and
# every one of its capacitors, and dummies shorted on all terminals go.
def merge(text):
    out = []
    groups = {}
    order = []
    in_subckt = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            in_subckt = True
        elif head == ".ends":
            if not in_subckt:
                raise ValueError(".ends without .subckt")
            for key in order:
                out.append(device_line(groups[key]))
            groups, order, in_subckt = {}, [], False
        elif head.startswith("x") and in_subckt:
            model_at = next((i for i, w in enumerate(words) if "=" in w), len(words)) - 1
            if model_at < 2:
                raise ValueError(f"no model in: {line}")
            nets, model = words[1:model_at], words[model_at]
            params = parse_params(words[model_at + 1:])
            if len(set(nets)) == 1:
                continue
            if model in MOS:
                if len(nets) != 4:
                    raise ValueError(f"a MOS needs four nets: {line}")
                add_finger(groups, order, words[0], nets, model, params)
                continue
        out.append(line)
    if in_subckt:
        raise ValueError("the netlist ends inside a subcircuit")
    return "\n".join(out) + "\n"


def add_finger(groups, order, name, nets, model, params):
    drain, gate, source, bulk = nets
    for needed in SIZES + ("l",):
        if needed not in params:
            raise ValueError(f"{name} has no {needed}")
    key = (model, params["l"], gate, bulk, frozenset((drain, source)))
    if key not in groups:
        groups[key] = {"name": name, "nets": nets, "model": model, "params": dict(params),
                       "sums": {p: 0.0 for p in SIZES}, "ng": 0}
        order.append(key)
    group = groups[key]
    swapped = drain != group["nets"][0]
    for size in SIZES:
        # A finger drawn the other way round gives its source sizes to the group's drain.
        target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(size, size) if swapped else size
        group["sums"][target] += number(params[size])
    group["ng"] += int(number(params.get("ng", "1")))


def device_line(group):
    params = dict(group["params"])
    for size in SIZES:
        params[size] = f"{group['sums'][size]:.6g}"
    params["ng"] = str(group["ng"])
    words = [group["name"], *group["nets"], group["model"]] + [f"{k}={v}" for k, v in params.items()]
    return " ".join(words)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge.py EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as f:
        text = f.read()
    merged = merge(text)
    with open(argv[2], "w") as f:
        f.write("* Written by layout/merge.py from " + argv[1] + "\n" + merged)


if __name__ == "__main__":
    main(sys.argv)
