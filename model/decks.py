"""Decks of the model bench"""

import os
import re

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

LO_NODES = [f"lo{k}" for k in range(8)]
BASEBAND_NODES = ["bb_ip", "bb_in", "bb_qp", "bb_qn"]


class DeckError(Exception):
    """A deck that cannot be built from the project's files."""


def absolute_includes(lines):
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() in (".include", ".inc", ".lib") and len(words) in (2, 3):
            path = words[1].strip("\"'")
            if not os.path.isabs(path):
                path = os.path.join(ROOT, path)
            if not os.path.isfile(path):
                raise DeckError(f"missing include {path}")
            line = " ".join([words[0], path] + words[2:])
        out.append(line)
    return out


PARAMETER = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


def parameters(line):
    """Name and value text of each assignment on a .param line, in order."""
    words = line.split(";", 1)[0].split(None, 1)
    if not words or words[0].lower() != ".param":
        return []
    return [(match.group(1).lower(), match.group(2)) for match in PARAMETER.finditer(words[1] if len(words) > 1 else "")]


def deck_lines(path):
    """The deck's lines after its title up to its .control block, continuation lines joined."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        head = words[0].lower() if words else ""
        if head in (".control", ".end"):
            return body, head == ".control"
        owners = [index for index, text in enumerate(body) if text.strip() and not text.lstrip().startswith("*")]
        if line.startswith("+") and owners:
            body[owners[-1]] += " " + line[1:].strip()
        else:
            body.append(line)
    return body, False


def chain_circuit(path=None, overrides=None):
    """The chain bench's circuit and analysis lines, without its title, saves and control block.

    overrides replaces the value of a .param assignment, as a row's parameter would.
    """
    path = path or os.path.join(ROOT, "benches", "chain.sp")
    overrides = {name.lower(): value for name, value in (overrides or {}).items()}
    body, control = deck_lines(path)
    if not control:
        raise DeckError(f"{path} has no .control block")
    out = []
    found = set()
    for line in body:
        words = line.split()
        head = words[0].lower() if words else ""

        # Own saves only, so the records stay the model's
        if head == ".save":
            continue
        assignments = parameters(line)
        if assignments and any(name in overrides for name, _ in assignments):
            found.update(name for name, _ in assignments if name in overrides)
            line = ".param " + " ".join(f"{name}={overrides.get(name, value)}" for name, value in assignments)
        out.append(line)
    missing = sorted(set(overrides) - found)
    if missing:
        raise DeckError(f"{path} has no .param for {', '.join(missing)}")
    if not any(line.split() and line.split()[0].lower() == ".tran" for line in out):
        raise DeckError(f"{path} has no .tran line")
    return absolute_includes(out)


def chain_parameter_names(path=None):
    path = path or os.path.join(ROOT, "benches", "chain.sp")
    body, _ = deck_lines(path)
    return [name for line in body for name, _ in parameters(line)]


def chain_value(name, path=None):
    """A numeric .param of the chain bench, such as flo."""
    path = path or os.path.join(ROOT, "benches", "chain.sp")
    body, _ = deck_lines(path)
    for line in body:
        for found, value in parameters(line):
            if found == name.lower():
                try:
                    return float(value)
                except ValueError:
                    break
    raise DeckError(f"{path} gives no numeric .param {name}")


def resistor_paths(branches, prefix):
    """ngspice names of each unit's head and body resistors, by branch."""
    paths = {}
    for name, branch in sorted(branches.items()):
        paths[name] = [(unit, f"@r.{prefix}.{unit}.rhead[resistance]", f"@r.{prefix}.{unit}.rbody[resistance]")
                       for unit in branch.resistors]
    return paths


def unit_echo(branches, prefix, target="units.txt"):
    """Control lines that write every resistor unit's value as drawn in this run."""
    lines = []
    first = True
    for name, units in resistor_paths(branches, prefix).items():
        for unit, head, body in units:
            lines.append(f"let unit_ohm = {head} + {body}")
            redirect = ">" if first else ">>"
            lines.append(f'echo "{name} {unit} $&unit_ohm" {redirect} {target}')
            first = False
    return lines


def lo_record(branches, lo_prefix, core_prefix, target="lo.dat"):
    """Control lines that save and write the LO phases and each branch's switch conductance.

    Every model run writes this record the same way: columns lo0 to lo7, and g_BRANCH_NODE,
    the summed gds of the branch's switches towards each sum node, on the run's time base.
    Returns the save lines and the lines that write the record after the run.
    """
    saves = [f"v({lo_prefix}{node})" for node in LO_NODES]
    writes = [f"let {node} = v({lo_prefix}{node})" for node in LO_NODES]
    columns = list(LO_NODES)
    for name, branch in sorted(branches.items()):
        for node in ("sum_p", "sum_n"):
            terms = [f"@m.{core_prefix}.{device}.m{branch.switch_model}[gds]" for device in branch.switches[node]]
            saves += terms
            writes.append(f"let g_{name}_{node} = " + " + ".join(terms))
            columns.append(f"g_{name}_{node}")
    lines = ["save " + " ".join(saves[start:start + 16]) for start in range(0, len(saves), 16)]
    return lines, writes + [f"wrdata {target} " + " ".join(columns)]


def chain_deck(header, netlist, branches, overrides=None,
               title="gosweave model bench, chain with edge and branch records"):
    """The chain bench's circuit with the records the model reads, from the same run."""
    top = "xdut"
    wave = ["v(rfout)", "v(load)"] + [f"v({top}.{node})" for node in BASEBAND_NODES]
    saves, writes = lo_record(branches, f"{top}.", f"{top}.xcore")
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += chain_circuit(overrides=overrides)
    lines += [
        "",
        "* LO and tone frequencies for the read-out",
        "vmodel_flo model_flo 0 {flo}",
        "vmodel_fbb model_fbb 0 {fbb}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(wave + ["v(model_flo)", "v(model_fbb)"]),
    ]
    lines += saves
    lines += [
        "run",
        "",
        "* Hand the window to the read-out",
        "let flo = v(model_flo)[0]",
        "let fbb = v(model_fbb)[0]",
        'echo "flo_hz = $&flo" > wave_info.txt',
        'echo "fbb_hz = $&fbb" >> wave_info.txt',
        "wrdata wave.dat " + " ".join(wave),
        "",
        "* LO edges and switch conductances",
    ]
    lines += writes
    lines += ["", "* Resistor units as drawn in this run"]
    lines += unit_echo(branches, f"{top}.xcore")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe_core(netlist, branch_names):
    """The core subcircuit again, as core_probe, with its branch nodes brought out as ports."""
    import core_netlist
    lines = core_netlist.core_text(netlist)
    header = [lines[0]]
    body = lines[1:]
    while body and body[0].startswith("+"):
        header.append(body.pop(0))
    words = " ".join(line.lstrip("+") for line in header).split()
    ports = [word for word in words[2:] if "=" not in word]
    defaults = [word for word in words[2:] if "=" in word]
    names = [name for name in branch_names if name not in ports]
    return [" ".join([".subckt", "core_probe"] + ports + names + defaults)] + body[:-1] + [".ends core_probe"]


def block_deck(header, netlist, branch_names, flo, bins,
               title="gosweave model bench, driver transfer, branch capacitance and switch curve"):
    """Block runs at the run's corner for the model: transfer and branch-node capacitance.

    The core is held with lo0 to lo3 high for the transfer, so each sum node sees one branch
    of every quad, as it does at any instant of the running LO. The branch-node capacitance is
    read with every switch off.
    """
    fbb = flo / 16
    branch_ports = " ".join(branch_names)
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'benches', 'offcore.inc')}",
        f".include {os.path.join(ROOT, 'benches', 'sources.inc')}",
        f".param flo={flo:.9e}",
        ".param bb_cm=0.35",
    ]
    lines += probe_core(netlist, branch_names)
    lines += [
        "",
        "* Supplies",
        "vdda vdda 0 {vdd}",
        "",
        "* Static LO state",
    ]
    for k, node in enumerate(LO_NODES):
        level = "{vclk}" if k < 4 else "0"
        lines.append(f"v{node} {node} 0 {level}")
    lines += [
        "",
        "* Baseband DAC at its common mode, buffers and bias",
        "xdac_ip bbi_p dac level={bb_cm}",
        "xdac_in bbi_n dac level={bb_cm}",
        "xdac_qp bbq_p dac level={bb_cm}",
        "xdac_qn bbq_n dac level={bb_cm}",
        "xbias vdda ib_drv ib_bip ib_bin ib_bqp ib_bqn vdda 0 bias",
        "xbuf_ip bbi_p bb_ip bb_ip vdda ib_bip vdda 0 bbbuf",
        "xbuf_in bbi_n bb_in bb_in vdda ib_bin vdda 0 bbbuf",
        "xbuf_qp bbq_p bb_qp bb_qp vdda ib_bqp vdda 0 bbbuf",
        "xbuf_qn bbq_n bb_qn bb_qn vdda ib_bqn vdda 0 bbbuf",
        "",
        "* Core, driver and off-core network, as in the upconverter",
        f"xcore lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_ip bb_in bb_qp bb_qn sum_p sum_n 0 {branch_ports} core_probe",
        "xdriver sum_p sum_n rfout vdda ib_drv vdda 0 driver",
        "xoffcore rfout load 0 offcore fc={flo}",
        "cw_rfout rfout 0 50f",
        "",
        "* Unit currents into the sum nodes and the branch nodes",
        "iin_p 0 sum_p dc 0 ac 0",
        "iin_n 0 sum_n dc 0 ac 0",
    ]
    for name in branch_names:
        lines.append(f"iin_{name} 0 {name} dc 0 ac 0")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "",
        "* Transfer from each sum node",
    ]
    for side in ("p", "n"):
        other = "n" if side == "p" else "p"
        lines += [
            f"alter iin_{side} acmag = 1",
            f"alter iin_{other} acmag = 0",
            f"ac lin {bins} {fbb:.9e} {bins * fbb:.9e}",
            f"wrdata transfer_{side}.dat v(rfout) v(sum_p) v(sum_n)",
        ]
    lines += [
        "alter iin_n acmag = 0",
        "",
        "* Branch-node capacitance with every switch off",
        "alter vlo0 dc = 0",
        "alter vlo1 dc = 0",
        "alter vlo2 dc = 0",
        "alter vlo3 dc = 0",
    ]
    frequency = 8 * fbb
    first = True
    for name in branch_names:
        lines += [
            f"alter iin_{name} acmag = 1",
            f"ac lin 1 {frequency:.9e} {frequency:.9e}",
            f"let farad = imag(1/v({name}))/(2*pi*{frequency:.9e})",
            f'echo "{name} $&farad" {">" if first else ">>"} branch_farad.txt',
            f"alter iin_{name} acmag = 0",
        ]
        first = False
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def switch_deck(header, unit_line, vclk, title="gosweave model bench, switch unit against its gate voltage"):
    """One switch device with its source at the baseband common mode, gate swept to vclk.

    unit_line is the device as the core's netlist has it, with its nodes renamed to sw_d,
    sw_g, sw_s and 0. The gate-channel capacitance is read fully on.
    """
    words = unit_line.split()
    positional = [word for word in words[1:] if "=" not in word]
    model = positional[-1]
    device = f"@m.{words[0]}.m{model}"
    lines = [
        title,
        f".include {header}",
        ".param bb_cm=0.35",
        f"vsw_g sw_g 0 {vclk:.6g}",
        "vsw_s sw_s 0 {bb_cm}",
        "vsw_d sw_d 0 {bb_cm + 0.005}",
        unit_line,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"let channel_farad = abs({device}[cgs]) + abs({device}[cgd])",
        'echo "channel_farad $&channel_farad" > channel.txt',
        f"dc vsw_g 0 {vclk:.6g} 0.005",
        "let switch_siemens = -i(vsw_d)/0.005",
        "wrdata switch.dat switch_siemens",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lo_path_deck(header, netlist, branches, flo, settle, periods, step=10e-12,
                 title="gosweave model yield sample, LO path with the core as its load"):
    """The LO path of the upconverter driving the core, baseband and sum nodes at 0.35 V.

    It writes the same LO record as the chain deck, so its edges and switch conductances are
    read by the same functions. The resistor units are read as drawn.
    """
    saves, writes = lo_record(branches, "", "xload.xcore")
    stop = settle + periods / flo
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice', 'johnson.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'sources.inc')}",
        f".include {os.path.join(ROOT, 'benches', 'lo_path.inc')}",
        f".param flo={flo:.9e}",
        "",
        "* Supplies",
        "vdda vdda 0 {vdd}",
        "vclk vclk 0 {vclk}",
        "",
        "* Counter reset released at 1 ns, as the sequencer's cnt_run would, from 50 ohm",
        "* Held running from time zero instead, the counter starts wherever the operating point",
        "* leaves it, and a few mismatch samples stayed in an illegal loop for 40 ns.",
        "vrun run_src 0 pwl(0 0 1n 0 1.1n {vdd})",
        "rrun run_src run 50",
        "",
        "* LO path with the core as its load",
        "xlo vdda run ck ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdda vdda vclk 0 lo_path"
        " freq={flo}",
        "xload lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 lo_load",
        "",
        "* A 10 ps step cap kept the edge times within 0.05 ps of a 4 ps run. 20 ps moved them",
        "* by up to 10 ps.",
        f".tran 1p {stop:.9e} {settle - 1e-9:.9e} {step:.3e}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    lines += saves
    lines += ["run", "", "* LO edges and switch conductances"]
    lines += writes
    lines += ["", "* Resistor units as drawn in this run"]
    lines += unit_echo(branches, "xload.xcore")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
