#!/usr/bin/env python3
"""Wrap a routed notoru_ctrl netlist so that the RTL testbenches compile against it."""
import argparse
import re
import sys
from pathlib import Path

PORT = re.compile(r"^\s*(input|output)\s+(\[\d+:\d+\]\s+)?(\w+)\s*;", re.M)
FLOP = re.compile(r"^\s*(\w+)\s+\\(\S+?)(?:\[(\d+)\])?\$_\w+\s+\((.*?)\);", re.M | re.S)
OUTPUT_PIN = re.compile(r"\.(QN?)\(")
REFERENCE = re.compile(r"\bdut\.(\w+(?:\.\w+)*)")


class WrapError(Exception):
    pass


def top_module(text, name):
    """The text of one module, from its header to endmodule."""
    start = re.search(rf"^module\s+{name}\s*\(", text, re.M)
    if not start:
        raise WrapError(f"no module {name} in the netlist")
    end = text.find("endmodule", start.end())
    if end < 0:
        raise WrapError(f"module {name} has no endmodule")
    return text[start.start():end]


def ports(module):
    found = [(direction, (width or "").strip(), name) for direction, width, name in PORT.findall(module)]
    if not found:
        raise WrapError("the netlist's module declares no ports")
    return found


def flops(module):
    """Register name to {bit: (instance, output pin)}; a scalar register has bit None."""
    table = {}
    for cell, register, bit, body in FLOP.findall(module):
        # The flow's tie repair names each flop's tie cell after the flop.
        if ".CLK(" not in body:
            continue
        pin = OUTPUT_PIN.search(body)
        if not pin:
            raise WrapError(f"flop {register} has no Q or QN connection")
        instance = f"{register}[{bit}]" if bit else register
        suffix = re.search(rf"\\{re.escape(instance)}(\$_\w+)", module).group(1)
        table.setdefault(register, {})[int(bit) if bit else None] = (instance + suffix, pin.group(1))
    return table


def references(bench_texts):
    names = set()
    for text in bench_texts:
        names.update(REFERENCE.findall(text))
    return sorted(names)


def register_for(name, table):
    """The flops behind a testbench name, directly or in exactly one submodule."""
    if name in table:
        return name
    head, _, leaf = name.rpartition(".")
    depth = name.count(".") + 1
    matches = [r for r in table if r.startswith(head + ".") and r.count(".") == depth and r.rsplit(".", 1)[1] == leaf]
    if not head:
        matches = [r for r in table if r.count(".") == 1 and r.rsplit(".", 1)[1] == leaf]
    if len(matches) != 1:
        raise WrapError(f"{name}: {len(matches)} registers match ({', '.join(matches) or 'none'})")
    return matches[0]


def value_of(bits):
    """A Verilog expression for the register, most significant bit first."""
    if list(bits) == [None]:
        instance, pin = bits[None]
        return f"{'~' if pin == 'QN' else ''}routed.\\{instance} .{pin}", ""
    if None in bits:
        raise WrapError("a register is both scalar and a vector")
    width = max(bits) + 1
    parts = []
    for bit in range(width - 1, -1, -1):
        if bit not in bits:
            raise WrapError(f"bit {bit} of {bits[min(bits)][0]} is not in the netlist")
        instance, pin = bits[bit]
        parts.append(f"{'~' if pin == 'QN' else ''}routed.\\{instance} .{pin}")
    return "{" + ", ".join(parts) + "}", f"[{width - 1}:0] "


def scope_tree(names):
    """Nested dictionary of scopes under dut, with the signals as leaves."""
    tree = {}
    for name in names:
        node = tree
        parts = name.split(".")
        for part in parts[:-1]:
            node = node.setdefault(part, {})
        node[parts[-1]] = name
    return tree


def wrap(netlist_text, bench_texts):
    module = top_module(netlist_text, "notoru_ctrl")
    port_list = ports(module)
    table = flops(module)
    port_names = {n for _, _, n in port_list}
    names = [n for n in references(bench_texts) if n not in port_names]

    values, widths = {}, {}
    for name in names:
        register = register_for(name, table)
        values[name], widths[name] = value_of(table[register])

    # The netlist under its new name
    renamed = re.sub(r"^module\s+notoru_ctrl\s*\(", "module notoru_ctrl_routed(", netlist_text, count=1, flags=re.M)

    # Probe scopes below the wrapper
    lines = ["module notoru_ctrl #(", "    parameter int TAPS = 48", ") ("]
    lines.append(",\n".join(f"    {d} wire {w + ' ' if w else ''}{n}" for d, w, n in port_list))
    lines.append(");")
    connections = ", ".join(f".{n}({n})" for _, _, n in port_list)
    lines.append(f"    notoru_ctrl_routed routed ({connections});")

    tree = scope_tree(names)
    extra = []
    for scope, node in sorted(tree.items()):
        if isinstance(node, dict):
            extra.extend(scope_modules(scope, node, widths, values, lines))
        else:
            lines.append(f"    wire {widths[node]}{scope} = {values[node]};")
    lines.append("endmodule")
    return renamed + "\n" + "\n".join(lines) + "\n\n" + "\n".join(extra)


def scope_modules(scope, node, widths, values, top_lines):
    """Modules for one scope under dut. Each signal is an input, wired from the flops at the top."""
    modules = []

    def flatten(node, path):
        for key, value in sorted(node.items()):
            if isinstance(value, dict):
                yield from flatten(value, path + [key])
            else:
                yield path + [key], value

    def build(node, path):
        name = "notoru_gate_" + "_".join(path)
        ports_here, body = [], []
        for key, value in sorted(node.items()):
            if isinstance(value, dict):
                child, _ = build(value, path + [key])
                pairs = [("__".join(p[len(path) + 1:]), n) for p, n in flatten(value, path + [key])]
                connections = ", ".join(f".{port}({key}__{port})" for port, _ in pairs)
                body.append(f"    {child} {key} ({connections});")
                ports_here.extend((f"{key}__{port}", n) for port, n in pairs)
            else:
                ports_here.append((key, value))
        declarations = ",\n".join(f"    input wire {widths[n]}{port}" for port, n in ports_here)
        modules.append(f"module {name} (\n{declarations}\n);\n" + "\n".join(body) + "\nendmodule\n")
        return name, ports_here

    top_name, top_ports = build(node, [scope])
    for port, name in top_ports:
        top_lines.append(f"    wire {widths[name]}probe__{port} = {values[name]};")
    connections = ", ".join(f".{port}(probe__{port})" for port, _ in top_ports)
    top_lines.append(f"    {top_name} {scope} ({connections});")
    return modules


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args()
    try:
        text = wrap(Path(args.netlist).read_text(), [Path(b).read_text() for b in args.benches])
    except (WrapError, OSError) as error:
        print(f"gate_wrapper: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
