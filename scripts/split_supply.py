#!/usr/bin/env python3
"""Leaf netlist with one supply a gate

Usage: python3 scripts/split_supply.py LEAF.spice OUT.spice

Writes the leaf as the subcircuit LEAF_apart: each pull-up network takes its VDD from a source
of its own, named after the gate's output net, so that a bench can read the charge that goes
into every net. Bulks, dummy gates and anything else stay on the VDD port. A .control block
sets LEAF_groups to the list of output nets.
"""
import re
import sys


def main():
    source, target = sys.argv[1:3]
    lines = open(source).read().splitlines()
    header = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    name = lines[header].split()[1]
    ports = lines[header].split()[2:]

    # devices: name, four terminals, model
    devices = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 5 and fields[0].upper().startswith("X") and fields[5].startswith("sg13_lv_"):
            devices.append({"index": index, "name": fields[0], "nodes": fields[1:5],
                            "kind": fields[5], "fields": fields})
    nmos_nets = set()
    for device in devices:
        if device["kind"] == "sg13_lv_nmos":
            nmos_nets.update(device["nodes"][0:3:2])

    # follow a pull-up stack from its supply end to the net that the NMOS side also drives
    def output_of(net, seen):
        while net not in nmos_nets and net not in ports:
            step = [d for d in devices if d["kind"] == "sg13_lv_pmos" and d["name"] not in seen
                    and net in (d["nodes"][0], d["nodes"][2])]
            if not step:
                return None
            device = step[0]
            seen.add(device["name"])
            drain, _, src, _ = device["nodes"]
            net = src if drain == net else drain
        return net

    groups = []
    for device in devices:
        if device["kind"] != "sg13_lv_pmos":
            continue
        drain, gate, src, bulk = device["nodes"]
        if (drain == "VDD") == (src == "VDD"):
            continue
        inner = drain if src == "VDD" else src
        out = output_of(inner, {device["name"]})
        if out is None or out in ("VDD", "VSS"):
            continue
        position = 3 if src == "VDD" else 1
        device["fields"][position] = f"VDD_{out}"
        lines[device["index"]] = " ".join(device["fields"])
        if out not in groups:
            groups.append(out)

    lines[header] = lines[header].replace(f".subckt {name}", f".subckt {name}_apart", 1)
    end = max(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    sources = [f"V{out} VDD_{out} VSS {{vdd}}" for out in groups]
    lines = lines[:end] + sources + lines[end:]
    lines += [".control", f"set {name}_groups = ( {' '.join(g.lower() for g in groups)} )", ".endc"]
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"split_supply: {name}_apart with {len(groups)} gate supplies written to {target}")


if __name__ == "__main__":
    main()
