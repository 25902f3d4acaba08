"""The name = value lines that tcl/path.tcl and tcl/short.tcl write for the benches' post scripts"""
import re


def read_fields(text, required):
    """Every field of an OpenSTA file, each given once, with each name of required among them. A line of any
    other form, a name given twice or a missing name raises ValueError."""
    fields = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"unread line in the OpenSTA file: '{line}'")
        name, value = match.groups()
        if name in fields:
            raise ValueError(f"the OpenSTA file gives {name} twice")
        fields[name] = value
    for name in required:
        if name not in fields:
            raise ValueError(f"the OpenSTA file has no {name}")
    return fields
