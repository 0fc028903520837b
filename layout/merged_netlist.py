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


# SCHEMATIC NAMES
# A leaf whose schematic is flat gets the schematic's device and net names wherever they follow
# from its ports, so that benches can probe inside it (@m.xb.xm0...[vds], v(xk1.s0)) on either
# view. Starting from the port nets, a schematic device whose size and known nets fit exactly one
# extracted device names it and every net on it, and the walk repeats until nothing new is named.
# Parallel resistors and capacitors count as one, by units and by area.

def kind(model, values):
    if "fet" in model:
        return ("mos", model, float(values["w"]), float(values["l"]), int(values.get("count", 1)))
    if "res_high_po" in model:
        width = re.search(r"_(\d)p(\d+)$", model)
        width = float(f"{width[1]}.{width[2]}") if width else values["w"]
        return ("res", float(width), float(values["l"]), int(values.get("count", 1)))
    if "cap_mim" in model:
        return ("cap", float(values["area"] if "area" in values else values["w"] * values["l"]))
    return None


def schematic_devices(path, cell):
    text = re.sub(r"\n\+", " ", open(path).read())
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        return None
    ports = body[1].split()
    devices = []
    for line in body[2].splitlines():
        if not line[:1].lower() == "x":
            continue
        nets, model, values = parse(line.split("*")[0])
        if not model.startswith("sky130_fd_pr__"):
            return None
        count = values.get("m", 1)
        if "fet" in model:
            fingers = values.get("nf", 1)
            values = {"w": values["w"] / fingers, "l": values["l"], "count": count * fingers}
            nets = nets[:4]
        elif "res" in model:
            values = {**values, "count": count}
            nets = nets[:2]
        else:
            values = {"area": values["w"] * values["l"] * count}
        devices.append((line.split()[0], nets, kind(model, values)))
    return ports, devices


def extracted_devices(lines):
    # parallel resistors and capacitors grouped, MOS already merged
    groups = collections.OrderedDict()
    for index, line in enumerate(lines):
        nets, model, values = parse(line)
        if "fet" in model:
            groups[("mos", index)] = [nets[:4], model, dict(values, count=values.get("m", 1)), [index]]
            continue
        nets = nets[:2]
        key = (model, tuple(sorted(nets)), values.get("l"), values.get("w"))
        if "cap" in model:
            key = (model, tuple(nets))
        group = groups.setdefault(key, [nets, model, dict(values, count=0, area=0.0), []])
        group[2]["count"] += 1
        group[2]["area"] += values.get("w", 0) * values.get("l", 0)
        group[3].append(index)
    return [(nets, kind(model, values), indices) for nets, model, values, indices in groups.values()]


def same_kind(first, second):
    # sizes within 1 %, as the generators snap them to their grid
    if first is None or second is None or len(first) != len(second) or first[0] != second[0]:
        return False
    for a, b in zip(first[1:], second[1:]):
        if isinstance(a, float) and isinstance(b, float):
            if abs(a - b) > 0.01 * max(abs(a), abs(b)):
                return False
        elif a != b:
            return False
    return True


def fits(schematic_nets, extracted_nets, device_kind, names, images):
    pairs = [list(zip(schematic_nets, extracted_nets))]
    if device_kind[0] == "mos":
        swapped = [extracted_nets[2], extracted_nets[1], extracted_nets[0], extracted_nets[3]]
        pairs.append(list(zip(schematic_nets, swapped)))
    elif device_kind[0] == "res":
        pairs.append(list(zip(schematic_nets, reversed(extracted_nets))))
    for turned, pairing in enumerate(pairs):
        local_names, local_images = dict(names), dict(images)
        for s, e in pairing:
            if local_names.setdefault(e, s) != s or local_images.setdefault(s, e) != e:
                break
        else:
            return pairing, turned
    return None


def schematic_names(lines, path, cell):
    found = schematic_devices(path, cell)
    if not found:
        return {}, {}
    ports, schematic = found
    extracted = extracted_devices(lines)
    # ports, and inner nets that the layout labels with their schematic names
    known = {net.lower() for _, nets, _ in schematic for net in nets} | {port.lower() for port in ports}
    names = {net.lower(): net.lower() for nets, _, _ in extracted for net in nets if net.lower() in known}
    images = dict(names)
    unnamed = set(range(len(extracted)))
    devices = {}
    progress = True
    while progress:
        progress = False
        for name, nets, device_kind in schematic:
            if name in devices:
                continue
            lower = [net.lower() for net in nets]
            matches = []
            for index in unnamed:
                extracted_nets, extracted_kind, _ = extracted[index]
                if not same_kind(extracted_kind, device_kind):
                    continue
                found = fits(lower, [net.lower() for net in extracted_nets], device_kind, names, images)
                if found:
                    matches.append((index, *found))
            if len(matches) != 1:
                continue
            index, pairing, turned = matches[0]
            if any(names.get(e, s) != s or images.get(s, e) != e for s, e in pairing):
                continue
            for s, e in pairing:
                names[e], images[s] = s, e
            devices[name] = (extracted[index][2], turned and device_kind[0] == "mos")
            unnamed.discard(index)
            progress = True
    return devices, names


def rename(lines, devices, names):
    # A group's extra units get a suffix, and every named net takes its schematic name. A MOS
    # named across its drain and source is turned round, so that its vds reads as the schematic's.
    label = {}
    for name, (indices, turned) in devices.items():
        for count, index in enumerate(indices):
            label[index] = (name if count == 0 else f"{name}_{count}", turned)
    swaps = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    renamed = []
    for index, line in enumerate(lines):
        words = line.split()
        if index in label:
            words[0], turned = label[index]
            if turned:
                words[1], words[3] = words[3], words[1]
                words = [swaps[word.split("=")[0]] + "=" + word.split("=")[1] if word.split("=")[0] in swaps
                         else word for word in words]
        for position in range(1, len(words)):
            word = words[position]
            if "=" not in word and names.get(word.lower(), word.lower()) != word.lower():
                words[position] = names[word.lower()]
        renamed.append(" ".join(words))
    return renamed


def main():
    cell, source, target = sys.argv[1:4]
    schematic = sys.argv[4] if len(sys.argv) > 4 else None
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
    devices = merge(devices)
    if schematic:
        named, names = schematic_names(devices, schematic, cell)
        if named:
            devices = rename(devices, named, names)
            head, tail = rename(head, {}, names), rename(tail, {}, names)
            print(f"merged_netlist: {len(named)} devices named from {schematic}")
    with open(target, "w") as netlist:
        netlist.write("\n".join(head + devices + tail) + "\n")


if __name__ == "__main__":
    main()
