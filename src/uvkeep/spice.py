"""SPICE and CDL subcircuit lines: one reader for the whole package (LVS, extraction,
benches and the block's reference all bind or check ports by it)."""


def subckt_ports(text, name):
    """Port list of the .subckt line of `name` in a SPICE/CDL text (continuations joined,
    case-insensitive keyword and name), or None when there is no such subcircuit."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower():
            return [t for t in tok[2:] if "=" not in t]
    return None


def check_port_order(text, name, pins):
    """Empty list when the .subckt line of `name` lists exactly `pins` in that order,
    else the reasons it does not."""
    ports = subckt_ports(text, name)
    if ports is None:
        return [f"no .subckt {name} line"]
    if ports != list(pins):
        return [f".subckt {name} ports {' '.join(ports)} differ from the declared order "
                f"{' '.join(pins)}"]
    return []
