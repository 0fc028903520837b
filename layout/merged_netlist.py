import collections
import re
import sys

TERMINALS = ("ad", "as", "pd", "ps")


def parse(line):
    words = line.split()
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = float(value[:-1]) * 1e3 if value.endswith("k") else float(value)
    nets = [word for word in words[1:] if "=" not in word]
    return nets[:-1], nets[-1], values


def merge(lines):
    # Fingers that share every net, model and size become one device with m and mult set to
    # their count. Junction areas are summed first, because Magic books a whole diffusion on
    # one finger, then split evenly, so ngspice's multiplication restores each net's total.
    groups = collections.OrderedDict()
    others = []
    for line in lines:
        nets, model, values = parse(line)
        if "nfet" not in model and "pfet" not in model:
            others.append(line)
            continue
        drain, gate, source, body = nets
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", 0), values.get("ad", 0)
            values["pd"], values["ps"] = values.get("ps", 0), values.get("pd", 0)
        key = (model, drain, gate, source, body, values["w"], values["l"])
        group = groups.setdefault(key, {"count": 0, **{name: 0.0 for name in TERMINALS}})
        group["count"] += 1
        for name in TERMINALS:
            group[name] += values.get(name, 0.0)

    merged = []
    for index, ((model, drain, gate, source, body, width, length), group) in enumerate(groups.items()):
        count = group["count"]
        sizes = " ".join(f"{name}={group[name] / count:.6g}" for name in TERMINALS)
        merged.append(f"XM{index} {drain} {gate} {source} {body} {model} {sizes} w={width:g} l={length:g}"
                      f" mult={count} m={count}")
    return merged + others


def schematic_devices(path, cell):
    # the cell's own MOS lines, with their size per finger and finger count
    text = re.sub(r"\n\+", " ", open(path).read())
    inside = False
    devices = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0][0] in "Xx" and ("fet" in line):
            nets, model, values = parse(line)
            fingers = values.get("nf", 1) * values.get("m", 1)
            devices.append((words[0], nets, model, values["w"] / values.get("nf", 1), values["l"], fingers))
    return devices


def named(merged, devices):
    # A merged device that is exactly one schematic device, by nets, model, size and finger count,
    # takes its name and terminal order, so that a bench can probe it as on the schematic.
    result = []
    for line in merged:
        nets, model, values = parse(line)
        if "fet" not in model:
            result.append(line)
            continue
        drain, gate, source, body = nets
        matches = [device for device in devices
                   if device[2] == model and device[1][1] == gate and device[1][3] == body
                   and {device[1][0], device[1][2]} == {drain, source}
                   and abs(device[3] - values["w"]) < 1e-3 and abs(device[4] - values["l"]) < 1e-3
                   and round(device[5]) == round(values["m"])]
        if len(matches) != 1:
            result.append(line)
            continue
        name, (d, g, s, b) = matches[0][0], matches[0][1]
        if d != drain:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        sizes = " ".join(f"{key}={values[key]:.6g}" for key in TERMINALS)
        count = round(values["m"])
        result.append(f"{name} {d} {g} {s} {b} {model} {sizes} w={values['w']:g} l={values['l']:g}"
                      f" mult={count} m={count}")
    return result


def main():
    cell, source, target = sys.argv[1:4]
    text = open(source).read().replace("#", "_h")
    text = re.sub(rf"(?m)^\.subckt {cell}_flat\b", f".subckt {cell}", text)
    text = re.sub(r"\n\+", " ", text)
    head, devices, tail = [], [], []
    for line in text.splitlines():
        if line.startswith("X"):
            devices.append(line)
        elif devices:
            tail.append(line)
        else:
            head.append(line)
    if not any(line.split()[:2] == [".subckt", cell] for line in head) or not devices:
        sys.exit(f"merged_netlist: no {cell} devices in {source}")
    with open(target, "w") as netlist:
        merged = merge(devices)
        if len(sys.argv) > 4:
            merged = named(merged, schematic_devices(sys.argv[4], cell))
        netlist.write("\n".join(head + merged + tail) + "\n")


if __name__ == "__main__":
    main()
