#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# symbol_parameters.py  parameters of an xschem symbol's template
# ------------------------------------------------------------------------------

import re
import sys


def parameters(text):
    match = re.search(r'template="([^"]*)"', text)
    if not match:
        return []
    pairs = re.findall(r"(\w+)=(\S+)", match.group(1))
    return [f"{name}={value}" for name, value in pairs if name != "name"]


if __name__ == "__main__":
    with open(sys.argv[1]) as handle:
        print(" ".join(parameters(handle.read())))
